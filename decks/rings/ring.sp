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

* ---- ring levels with the enable low, a guess for the operating point
@NODESETS@

* ---- stages
@STAGES@

* ---- analysis
* Gear integration, trtol=1 and reltol=1e-5, as in the arc deck. With reltol=1e-4,
* halving the step moved sg13g2_mux2_1 on structure 9 by 0.074 % in IA; with 1e-5, by
* 0.013 %, at 1.5 times the time.
.options method=gear trtol=1 reltol=1e-5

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
