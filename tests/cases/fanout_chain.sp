* Chain test: five sg13g2_inv_1 in series, each output with three sg13g2_nand2_2 fanout loads, @LABEL@

* ---- models
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMPERATURE@

* ---- cell netlists, from signoff extract
@NETLISTS@

* ---- parameters: the supply and each net's load, load_NET; an open net's load is 0
.param vdd=@VDD@
@LOADS@

* ---- supplies and input
* The input rises at @START_1@ s and falls at @START_2@ s in the driver waveform
* @WAVEFORM@, scaled so that its lower-to-upper time is @SLEW@ s.
vdd VDD 0 {vdd}
vss VSS 0 0
vin in 0 pwl(@SOURCE@)

* ---- stages
xu1 n1 in VDD VSS sg13g2_inv_1
xu2 n2 n1 VDD VSS sg13g2_inv_1
xu3 n3 n2 VDD VSS sg13g2_inv_1
xu4 n4 n3 VDD VSS sg13g2_inv_1
xu5 out n4 VDD VSS sg13g2_inv_1

* ---- fanout loads, three on each stage output, each B tied high
xf1_1 y1_1 n1 VDD VDD VSS sg13g2_nand2_2
xf1_2 y1_2 n1 VDD VDD VSS sg13g2_nand2_2
xf1_3 y1_3 n1 VDD VDD VSS sg13g2_nand2_2
xf2_1 y2_1 n2 VDD VDD VSS sg13g2_nand2_2
xf2_2 y2_2 n2 VDD VDD VSS sg13g2_nand2_2
xf2_3 y2_3 n2 VDD VDD VSS sg13g2_nand2_2
xf3_1 y3_1 n3 VDD VDD VSS sg13g2_nand2_2
xf3_2 y3_2 n3 VDD VDD VSS sg13g2_nand2_2
xf3_3 y3_3 n3 VDD VDD VSS sg13g2_nand2_2
xf4_1 y4_1 n4 VDD VDD VSS sg13g2_nand2_2
xf4_2 y4_2 n4 VDD VDD VSS sg13g2_nand2_2
xf4_3 y4_3 n4 VDD VDD VSS sg13g2_nand2_2
xf5_1 y5_1 out VDD VDD VSS sg13g2_nand2_2
xf5_2 y5_2 out VDD VDD VSS sg13g2_nand2_2
xf5_3 y5_3 out VDD VDD VSS sg13g2_nand2_2

* ---- stage loads
cload_n1 n1 0 {load_n1}
cload_n2 n2 0 {load_n2}
cload_n3 n3 0 {load_n3}
cload_n4 n4 0 {load_n4}
cload_out out 0 {load_out}

* ---- fanout loads' output loads
cload_y1_1 y1_1 0 {load_y1_1}
cload_y1_2 y1_2 0 {load_y1_2}
cload_y1_3 y1_3 0 {load_y1_3}
cload_y2_1 y2_1 0 {load_y2_1}
cload_y2_2 y2_2 0 {load_y2_2}
cload_y2_3 y2_3 0 {load_y2_3}
cload_y3_1 y3_1 0 {load_y3_1}
cload_y3_2 y3_2 0 {load_y3_2}
cload_y3_3 y3_3 0 {load_y3_3}
cload_y4_1 y4_1 0 {load_y4_1}
cload_y4_2 y4_2 0 {load_y4_2}
cload_y4_3 y4_3 0 {load_y4_3}
cload_y5_1 y5_1 0 {load_y5_1}
cload_y5_2 y5_2 0 {load_y5_2}
cload_y5_3 y5_3 0 {load_y5_3}

* ---- analysis
.tran @STEP@ @TSTOP@ 0 @STEP@

* ---- each stage's delay, each path net's slew and the path's delay on both edges, and
* each net's level before the next edge, the fanout loads' outputs too; names start with
* the input's edge
@MEASURES@

.end
