* Broscil capacitance deck: @CELL@ pin @RELATED@, side @SIDE@, slew @SLEW@ s, load @LOAD@ F

* ---- models
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMPERATURE@

* ---- cell netlists, from signoff extract
@NETLISTS@

* ---- parameters
* The source moves rail to rail in the driver waveform @WAVEFORM@, scaled so that its
* lower-to-upper time is the slew, into two stages of @DRIVER@, each with a fanout
* of four. The related pin is one of the second stage's four inputs, behind a probe, so
* its edge is a gate's edge at this corner. Every other input's cell and the cell under
* test carry the load on their outputs.
.param vdd=@VDD@ load=@LOAD@

* ---- supplies and inputs
vdd VDD 0 {vdd}
vss VSS 0 0
vsource source 0 pwl(@SOURCE@)
@SIDES@

* ---- two stages, a fanout of four each
@STAGES@
vprobe drive @RELATED@ 0

* ---- circuit
xcell @PORTS@ @CELL@
cload @OUTPUT@ 0 {load}

* ---- probe's charge
* The probe's current charges 1 pF, so v(charge) is the charge in pC; 1 Gohm gives the
* node a DC path, and its 1 ms time constant loses 5e-6 of the charge over a 5 ns window.
fcharge 0 charge vprobe 1
ccharge charge 0 1p
rcharge charge 0 1g

* ---- analysis
.options method=gear trtol=1 reltol=1e-5
.tran @STEP@ @TSTOP@ 0 @STEP@

* ---- first edge: related pin rises
* The charge and the pin's level are read where the output crosses its delay threshold;
* the charge is also read where the pin itself crosses the slew thresholds.
.meas tran output_1 find v(charge) when v(@OUTPUT@)=@OUTPUT_1_V@ @OUTPUT_1_EDGE@=1 td=@T0@
.meas tran held_1 find v(@RELATED@) when v(@OUTPUT@)=@OUTPUT_1_V@ @OUTPUT_1_EDGE@=1 td=@T0@
.meas tran lower_1 find v(charge) when v(@RELATED@)=@LOWER_1_V@ rise=1 td=@T0@
.meas tran upper_1 find v(charge) when v(@RELATED@)=@UPPER_1_V@ rise=1 td=@T0@
.meas tran start_1 find v(charge) at=@T0@
.meas tran end_1 find v(charge) at=@SETTLED_1@
.meas tran pin_1 find v(@RELATED@) at=@SETTLED_1@
.meas tran level_1 find v(@OUTPUT@) at=@SETTLED_1@

* ---- second edge: related pin falls
.meas tran output_2 find v(charge) when v(@OUTPUT@)=@OUTPUT_2_V@ @OUTPUT_2_EDGE@=1 td=@T1@
.meas tran held_2 find v(@RELATED@) when v(@OUTPUT@)=@OUTPUT_2_V@ @OUTPUT_2_EDGE@=1 td=@T1@
.meas tran upper_2 find v(charge) when v(@RELATED@)=@UPPER_2_V@ fall=1 td=@T1@
.meas tran lower_2 find v(charge) when v(@RELATED@)=@LOWER_2_V@ fall=1 td=@T1@
.meas tran start_2 find v(charge) at=@T1@
.meas tran end_2 find v(charge) at=@SETTLED_2@
.meas tran pin_2 find v(@RELATED@) at=@SETTLED_2@
.meas tran level_2 find v(@OUTPUT@) at=@SETTLED_2@

.end
