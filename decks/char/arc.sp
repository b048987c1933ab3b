* Broscil arc deck: @CELL@ @RELATED@ to @OUTPUT@, side @SIDE@, slew @SLEW@ s, load @LOAD@ F

* ---- models
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMPERATURE@

* ---- cell netlist, from signoff extract
@NETLIST@

* ---- parameters
* The related pin moves rail to rail in a straight ramp whose lower-to-upper time is the slew.
.param vdd=@VDD@ slew=@SLEW@ load=@LOAD@
.param ramp_1=@RAMP_1@ ramp_2=@RAMP_2@ t0=@T0@ t1=@T1@ tstop=@TSTOP@

* ---- supplies and inputs
vdd VDD 0 {vdd}
vss VSS 0 0
vrelated @RELATED@ 0 pwl(0 @START@ {t0} @START@ {t0+ramp_1} @END@ {t1} @END@ {t1+ramp_2} @START@)
@SIDES@

* ---- circuit
xcell @PORTS@ @CELL@
cload @OUTPUT@ 0 {load}

* ---- analysis
.tran @STEP@ @TSTOP@ 0 @STEP@

* ---- first edge: related pin moves from @START_NAME@
.meas tran input_1 when v(@RELATED@)=@IN_1_V@ @DIR_IN_1@=1
.meas tran output_1 when v(@OUTPUT@)=@OUT_1_V@ @DIR_OUT_1@=1
.meas tran lower_1 when v(@OUTPUT@)=@LOWER_1_V@ @DIR_OUT_1@=1
.meas tran upper_1 when v(@OUTPUT@)=@UPPER_1_V@ @DIR_OUT_1@=1
.meas tran supply_1 integ i(vdd) from=@T0@ to=@T1@
.meas tran pin_1 integ i(vrelated) from=@T0@ to=@T1@

* ---- second edge: related pin returns
.meas tran input_2 when v(@RELATED@)=@IN_2_V@ @DIR_IN_2@=1 td=@T1@
.meas tran output_2 when v(@OUTPUT@)=@OUT_2_V@ @DIR_OUT_2@=1 td=@T1@
.meas tran lower_2 when v(@OUTPUT@)=@LOWER_2_V@ @DIR_OUT_2@=1 td=@T1@
.meas tran upper_2 when v(@OUTPUT@)=@UPPER_2_V@ @DIR_OUT_2@=1 td=@T1@
.meas tran supply_2 integ i(vdd) from=@T1@ to=@TSTOP@
.meas tran pin_2 integ i(vrelated) from=@T1@ to=@TSTOP@

.end
