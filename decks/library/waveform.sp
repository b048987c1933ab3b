* Broscil waveform deck: three stages of @CELL@, @RELATED@ to @OUTPUT@, side @SIDE@, @LOAD@ F a stage

* ---- models
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMPERATURE@

* ---- cell netlist, from signoff extract
@NETLIST@

* ---- parameters
.param vdd=@VDD@ load=@LOAD@

* ---- supplies and input
* The first stage takes a straight ramp; the second stage's output, driven by the first
* and driving a third stage of its own kind, is the edge that is measured.
vdd VDD 0 {vdd}
vss VSS 0 0
vinput stage_1 0 pwl(@SOURCE@)

* ---- stages
@STAGES@
cload_1 stage_2 0 {load}
cload_2 stage_3 0 {load}
cload_3 stage_4 0 {load}

* ---- analysis
.tran @STEP@ @TSTOP@ 0 @STEP@

* ---- the measured output's two edges
@MEASURES@

.end
