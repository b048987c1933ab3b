* Broscil arc deck: @CELL@ @RELATED@ to @OUTPUT@, side @SIDE@, slew @SLEW@ s, load @LOAD@ F

* ---- models
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMPERATURE@

* ---- cell netlist, from signoff extract
@NETLIST@

* ---- parameters
* The related pin moves rail to rail in the driver waveform @WAVEFORM@, scaled so that its
* lower-to-upper time is the slew; each edge lasts @EDGE_1@ s and @EDGE_2@ s.
.param vdd=@VDD@ slew=@SLEW@ load=@LOAD@

* ---- supplies and inputs
vdd VDD 0 {vdd}
vss VSS 0 0
vrelated @RELATED@ 0 pwl(@SOURCE@)
@SIDES@

* ---- circuit
xcell @PORTS@ @CELL@
cload @OUTPUT@ 0 {load}

* ---- analysis
* Gear integration: the trapezoidal rule leaves a numerical supply current of tens of nA
* that decays over tens of ns after an edge, so the supply never returns to leakage.
* trtol=1 and reltol=1e-5 resolve internal nodes that switch faster than the output:
* with the defaults, sg13g2_mux2_1 S at 5 ps and 0.47 pF moved 4.7 ps when the step was
* cut from 40 ps to 1 ps; with these, 0.18 ps.
.options method=gear trtol=1 reltol=1e-5
.tran @STEP@ @TSTOP@ 0 @STEP@

* ---- first edge: related pin moves from @START_NAME@
* Delay and transition are measured as differences: ngspice prints six digits, which past
* 100 ns would leave absolute times on a 1 ps grid. The absolute output time only checks
* that the output does not move before its input edge starts.
.meas tran input_1 when v(@RELATED@)=@IN_1_V@ @DIR_IN_1@=1
.meas tran output_1 when v(@OUTPUT@)=@OUT_1_V@ @DIR_OUT_1@=1
.meas tran delay_1 trig v(@RELATED@) val=@IN_1_V@ @DIR_IN_1@=1 targ v(@OUTPUT@) val=@OUT_1_V@ @DIR_OUT_1@=1
.meas tran transition_1 trig v(@OUTPUT@) val=@FROM_1_V@ @DIR_OUT_1@=1 targ v(@OUTPUT@) val=@TO_1_V@ @DIR_OUT_1@=1
.meas tran level_1 find v(@OUTPUT@) at=@SETTLED_1@
.meas tran supply_1 integ i(vdd) from=@T0@ to=@T1@
.meas tran settled_1 find i(vdd) at=@SETTLED_1@
.meas tran peak_1 min i(vdd) from=@T0@ to=@T1@

* ---- second edge: related pin returns
.meas tran input_2 when v(@RELATED@)=@IN_2_V@ @DIR_IN_2@=1 td=@T1@
.meas tran output_2 when v(@OUTPUT@)=@OUT_2_V@ @DIR_OUT_2@=1 td=@T1@
.meas tran delay_2 trig v(@RELATED@) val=@IN_2_V@ td=@T1@ @DIR_IN_2@=1 targ v(@OUTPUT@) val=@OUT_2_V@ td=@T1@ @DIR_OUT_2@=1
.meas tran transition_2 trig v(@OUTPUT@) val=@FROM_2_V@ td=@T1@ @DIR_OUT_2@=1 targ v(@OUTPUT@) val=@TO_2_V@ td=@T1@ @DIR_OUT_2@=1
.meas tran level_2 find v(@OUTPUT@) at=@SETTLED_2@
.meas tran supply_2 integ i(vdd) from=@T1@ to=@TSTOP@
.meas tran settled_2 find i(vdd) at=@SETTLED_2@
.meas tran peak_2 min i(vdd) from=@T1@ to=@TSTOP@

.end
