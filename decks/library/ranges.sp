* Broscil range chain: @CELL@ @RELATED@ to @OUTPUT@, side @SIDE@, on structure @STRUCTURE@

* ---- models
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMPERATURE@

* ---- cell netlists, from signoff extract
@NETLISTS@

* ---- one stage's wire, from the SPEF of record
.subckt wire drive far
@WIRE@
.ends

* ---- parameters
* The chain is a ring cut open after its enable NAND: the NAND, three stages of the cell
* under test and the NAND again, each driving one copy of the wire. The input pulse
* rises at @T0@ s and falls at @T1@ s in the driver waveform @WAVEFORM@ at @SLEW@ s.
.param vdd=@VDD@

* ---- supplies and input
vdd VDD 0 {vdd}
vss VSS 0 0
vinput in 0 pwl(@SOURCE@)

* ---- stages
@STAGES@

* ---- analysis
.options method=gear
.tran @STEP@ @TSTOP@ 0 @STEP@

* ---- far-end slews
@MEASURES@

.end
