# Test cases

Inputs that the project writes for its tests.

| Case | Used by | What it is |
|---|---|---|
| logs/ | common/measure.test | ngspice logs, one good and one for each way a log is garbled |
| adder4.v | library/yosys.test | a four-bit adder that Yosys maps to each written Liberty |
| half_adder_foreign.v | library/yosys.test | a half adder in kit cells, one of them (sg13g2_xor2_1) in no Broscil Liberty, which the cell-use check must refuse |
| small.lib | library/libread.test | a small Liberty written for this test: a template, an arc with a `when` and one without, comments and backslash-newlines, and cells whose tables or names are garbled |
| chain.v | library/chain.test | eight stages, sg13g2_inv_1 and sg13g2_nand2_2 in turn, each B tied high, for OpenSTA |
| chain.sp | library/chain.test | the same eight stages as an ngspice deck template: a load parameter load_NET on every stage output, the input in the driver waveform rising then falling, and each stage's delay and slew on both edges |
| fanout_chain.v | library/chain.test | five sg13g2_inv_1 in series, each output also driving three sg13g2_nand2_2 A inputs (B tied high), each NAND output on its own net |
| fanout_chain.sp | library/chain.test | the same chain and fanout loads as an ngspice deck template: a load parameter load_NET on every stage and NAND output (0 for an open one), and every net's level before the next edge, the NAND outputs too |
| chains.tcl | no test; run it after changing it | writes the six chains below, each a .v and a .sp like fanout_chain's; every file says it was generated |
| bare_chain_2, _3, _5 (.v, .sp) | library/chain.test | two, three and five sg13g2_nand2_2 in series, each entered at A with B tied high, on bare nets with one input each; out drives one more sg13g2_nand2_2 A, its output open |
| wide_chain.v, .sp | library/chain.test | five sg13g2_inv_1 in series, each output also driving eight sg13g2_nand2_2 A inputs (B tied high), each NAND output on its own net |
| five_chain.v, .sp | library/chain.test | the same with five sg13g2_nand2_2 A inputs on each output |
| twelve_chain.v, .sp | library/chain.test | the same with twelve sg13g2_nand2_2 A inputs on each output |
| broscil_ramp_typ_1p20V_25C.lib | the main job's waveform report | the Liberty that the main job at 6e5c268 wrote with a straight-ramp input (commit 9905ecf), kept as the chains' before case |
| rings_sample.csv | flows/rings.tcl in CI | f, IA and IQ of CI's sample of rings, written by the main job's ring flow; CI simulates the same rings and compares within 0.1 % |
