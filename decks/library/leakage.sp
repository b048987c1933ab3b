* Broscil leakage deck: @CELL@ at @STATE@

* ---- models
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMPERATURE@

* ---- cell netlist, from signoff extract
@NETLIST@

* ---- parameters
.param vdd=@VDD@

* ---- supplies and inputs
vdd VDD 0 {vdd}
vss VSS 0 0
@INPUTS@

* ---- circuit
xcell @PORTS@ @CELL@

* ---- analysis
* Leakage is the power from every source, the inputs' gate current included.
* A two-point sweep of an unconnected source gives .meas an operating point to read.
vsweep sweep 0 0
.dc vsweep 0 1 1
.meas dc supply find i(vdd) at=0
@INPUT_MEASURES@

.end
