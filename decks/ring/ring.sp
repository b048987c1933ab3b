* Broscil ring deck: @STAGES_COUNT@ stages of @CELL@ @PIN@ (side @SIDE@) on structure @STRUCTURE@, load @LOAD@

* ---- models
.lib cornerMOSlv.lib mos_@PROCESS@
.temp @TEMPERATURE@

* ---- cell netlists, from signoff extract
@NETLISTS@

* ---- one stage's load: @LOAD@
.subckt wire drive far
@WIRE@
.ends

* ---- parameters
* Stage 0 is the enable NAND; every stage has its own supply source vstage_K on node
* supply_K, which also holds its tied inputs. Stage K drives near_K, whose wire ends at
* far_K, the next stage's input. The enable rises at @ENABLE@ s.
.param vdd=@VDD@

* ---- supplies and enable
vss VSS 0 0
venable enable 0 pwl(0 0 @ENABLE@ 0 @ENABLE_TOP@ {vdd})
@SUPPLIES@

* ---- stages
@STAGES@

* ---- analysis
* Gear integration with trtol=1, as in the arc deck, and reltol=1e-4: against 1e-5,
* sg13g2_buf_4 on structure 1 with its lumped load moved 0.028 % in period and ran 1.6
* times faster.
.options method=gear trtol=1 reltol=1e-4

.control
set numdgt=12

* ---- quiescent current, enable low
op
@QUIESCENT@

* ---- oscillation
* The window holds @PERIODS@ periods of up to three times the estimate, but the transient
* stops at the end of the estimated period in which the far end that feeds the NAND has
* risen @PERIODS@ times, so a ring costs the periods it runs. The step is at most @STEP@ s.
save @SAVED@
@OSCILLATION@

* ---- measures
@MEASURES@
.endc

.end
