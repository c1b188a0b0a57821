* Two fet subcircuits in the kit's form for the mismatch study's tests; only the threshold is drawn
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__nfet_01v8_lvt  d g s b nlowvt_model l = {l} w = {w} nf = {nf}
* + deltox = sw_mm_tox_lv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {0.01*(0.02*8/l+0.98)+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model nlowvt_model.1 nmos level = 54
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt  sky130_fd_pr__pfet_01v8_lvt  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8_lvt  d g s b plowvt_model l = {l} w = {w} nf = {nf}
+ delvto = {-0.01+sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.model plowvt_model.1 pmos level = 54
.ends sky130_fd_pr__pfet_01v8_lvt
