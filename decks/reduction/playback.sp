* Broscil Ceff playback: @DRIVER@ @RELATED@ to @OUTPUT@, output @EDGE@, into @LOAD_NAME@, slew @SLEW@ s

* ---- models
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMPERATURE@

* ---- cell netlists, from signoff extract
@NETLISTS@

* ---- parameters
* The related pin moves rail to rail in the driver waveform @WAVEFORM@, the characteriser's
* input edge, scaled so that its lower-to-upper time is the slew.
.param vdd=@VDD@

* ---- supplies and input
vdd VDD 0 {vdd}
vss VSS 0 0
vrelated related 0 pwl(@SOURCE@)
@SIDES@

* ---- driver and its load
xdrive @DRIVER_NODES@ @DRIVER@
@LOAD@

* ---- analysis
.tran @STEP@ @TSTOP@ 0 @STEP@
.meas tran input when v(related)=@IN_V@ @DIR_IN@=1
.meas tran output when v(drive)=@OUT_V@ @DIR_OUT@=1

* ---- load pin
@LOAD_MEASURES@

.end
