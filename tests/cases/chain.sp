* Chain test: eight stages of sg13g2_inv_1 and sg13g2_nand2_2 in turn, @LABEL@

* ---- models
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMPERATURE@

* ---- cell netlists, from signoff extract
@NETLISTS@

* ---- parameters: the supply and each net's load, load_NET
.param vdd=@VDD@
@LOADS@

* ---- supplies and input
* The input rises at @START_1@ s and falls at @START_2@ s in the driver waveform
* @WAVEFORM@, scaled so that its lower-to-upper time is @SLEW@ s.
vdd VDD 0 {vdd}
vss VSS 0 0
vin in 0 pwl(@SOURCE@)

* ---- stages, each NAND2's B tied high
xu1 n1 in VDD VSS sg13g2_inv_1
xu2 n2 n1 VDD VDD VSS sg13g2_nand2_2
xu3 n3 n2 VDD VSS sg13g2_inv_1
xu4 n4 n3 VDD VDD VSS sg13g2_nand2_2
xu5 n5 n4 VDD VSS sg13g2_inv_1
xu6 n6 n5 VDD VDD VSS sg13g2_nand2_2
xu7 n7 n6 VDD VSS sg13g2_inv_1
xu8 out n7 VDD VDD VSS sg13g2_nand2_2

* ---- stage loads
cload_n1 n1 0 {load_n1}
cload_n2 n2 0 {load_n2}
cload_n3 n3 0 {load_n3}
cload_n4 n4 0 {load_n4}
cload_n5 n5 0 {load_n5}
cload_n6 n6 0 {load_n6}
cload_n7 n7 0 {load_n7}
cload_out out 0 {load_out}

* ---- analysis
.tran @STEP@ @TSTOP@ 0 @STEP@

* ---- each stage's delay, each net's slew and the path's delay on both edges, and each
* net's level before the next edge; names start with the input's edge
@MEASURES@

.end
