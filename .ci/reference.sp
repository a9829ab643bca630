* ----------------------------------------------------------------------------
* reference.sp   Fixed CPU reference deck for CI, never changed
* ----------------------------------------------------------------------------
* CI prints this deck's CPU time beside its own, so runs on machines of different speed compare.
* PDK_ROOT is replaced by the kit's path when CI runs it; nothing else may change.
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
* the same model files as make models at tt
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice

* ---- 15-stage ring of minimum inverters, 20 fF a stage
.subckt inv a y vdd
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XN y a 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15
C1 y 0 20f
.ends inv
X1  n1  n2  vdd inv
X2  n2  n3  vdd inv
X3  n3  n4  vdd inv
X4  n4  n5  vdd inv
X5  n5  n6  vdd inv
X6  n6  n7  vdd inv
X7  n7  n8  vdd inv
X8  n8  n9  vdd inv
X9  n9  n10 vdd inv
X10 n10 n11 vdd inv
X11 n11 n12 vdd inv
X12 n12 n13 vdd inv
X13 n13 n14 vdd inv
X14 n14 n15 vdd inv
X15 n15 n1  vdd inv
Vdd vdd 0 1.8
.ic v(n1)=0
.temp 25
.options method=trap
.control
set num_threads=1
tran 5p 200n 0 5p uic
meas tran period trig v(n1) val=0.9 rise=5 targ v(n1) val=0.9 rise=15
quit
.endc
.end
