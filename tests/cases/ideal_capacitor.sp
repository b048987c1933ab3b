* Pin capacitance test: the related pin's source into an ideal capacitor

* ---- parameters
.param vdd=@VDD@ capacitance=@CAPACITANCE@

* ---- supplies and inputs
* The same driver-waveform edges as the arc deck's related pin, its charge taken between
* the same slew thresholds.
vrelated A 0 pwl(@SOURCE@)

* ---- circuit
cpin A 0 {capacitance}

* ---- analysis
.options method=gear
.tran @STEP@ @TSTOP@ 0 @STEP@
.meas tran pin_1 integ i(vrelated) from=@PIN_FROM_1@ to=@PIN_TO_1@
.meas tran pin_2 integ i(vrelated) from=@PIN_FROM_2@ to=@PIN_TO_2@

.end
