* Pin capacitance test: the related pin's ramp into an ideal capacitor

* ---- parameters
.param vdd=@VDD@ capacitance=@CAPACITANCE@
.param ramp_1=@RAMP_1@ ramp_2=@RAMP_2@ t0=@T0@ t1=@T1@

* ---- supplies and inputs
vrelated A 0 pwl(0 0 {t0} 0 {t0+ramp_1} {vdd} {t1} {vdd} {t1+ramp_2} 0)

* ---- circuit
cpin A 0 {capacitance}

* ---- analysis
.tran @STEP@ @TSTOP@ 0 @STEP@
.meas tran pin_1 integ i(vrelated) from=@T0@ to=@T1@
.meas tran pin_2 integ i(vrelated) from=@T1@ to=@TSTOP@

.end
