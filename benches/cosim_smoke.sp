ilcm_ctrl in d_cosim, start sequence and gear-0 steps with early held high

.param vdd=0.7 cscale=1 rscale=1

* STIMULUS
Vref ref_src 0 pulse(0 {vdd} 2n 15p 15p 1.985n 4n)
Rref ref_src clk_ref {100*rscale}
Cref clk_ref 0 {1f*cscale}

Vearly early_src 0 {vdd}
Rearly early_src early {100*rscale}

Vdiv div_src 0 0
Rdiv div_src div_clk {100*rscale}

* INPUT BRIDGES
* Both thresholds sit at mid-supply so that a slow edge never passes through an unknown state,
* which the Verilog side would see as a second clock edge.
Ain [clk_ref div_clk early] [d_clk_ref d_div_clk d_early] in_bridge
.model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* CONTROLLER
Actrl [d_early d_div_clk d_clk_ref]
+ [d_cal_fail d_lol d_lock d_div_sync d_inj_en
+  d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+  d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+  d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0] ilcm
.model ilcm d_cosim simulation="ivlng" sim_args=["build/rtl/ilcm_cosim.vvp"] delay=1p

* OUTPUT BRIDGES
Aout [d_cal_fail d_lol d_lock d_div_sync d_inj_en
+  d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+  d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+  d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0]
+ [cal_fail lol lock div_sync inj_en
+  ratio4 ratio3 ratio2 ratio1 ratio0
+  fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+  coarse5 coarse4 coarse3 coarse2 coarse1 coarse0] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5p t_fall=5p

.tran 1p 200n

.control
set num_threads=1
run

* EDGE COUNTS
* The clock crosses mid-supply shortly after 2 ns + 4 ns*(n-1) on rising edge n.
meas tran inj_en_s when v(inj_en)=0.35 rise=1
meas tran sync_rise_s when v(div_sync)=0.35 rise=1
meas tran sync_fall_s when v(div_sync)=0.35 fall=1
let inj_en_edge = floor((inj_en_s - 2n)/4n) + 1
let sync_rise_edge = floor((sync_rise_s - 2n)/4n) + 1
let sync_fall_edge = floor((sync_fall_s - 2n)/4n) + 1
print inj_en_edge sync_rise_edge sync_fall_edge

* FINE CODE
let fine_code = (v(fine0) gt 0.35) + 2*(v(fine1) gt 0.35) + 4*(v(fine2) gt 0.35)
+ + 8*(v(fine3) gt 0.35) + 16*(v(fine4) gt 0.35) + 32*(v(fine5) gt 0.35)
+ + 64*(v(fine6) gt 0.35) + 128*(v(fine7) gt 0.35) + 256*(v(fine8) gt 0.35)
+ + 512*(v(fine9) gt 0.35)
let coarse_code = (v(coarse0) gt 0.35) + 2*(v(coarse1) gt 0.35) + 4*(v(coarse2) gt 0.35)
+ + 8*(v(coarse3) gt 0.35) + 16*(v(coarse4) gt 0.35) + 32*(v(coarse5) gt 0.35)
let ratio_code = (v(ratio0) gt 0.35) + 2*(v(ratio1) gt 0.35) + 4*(v(ratio2) gt 0.35)
+ + 8*(v(ratio3) gt 0.35) + 16*(v(ratio4) gt 0.35)

* Sampled mid-cycle after edges 15, 16, 17, 18 and 48.
meas tran fine_edge15 find fine_code at=60n
meas tran fine_edge16 find fine_code at=64n
meas tran fine_edge17 find fine_code at=68n
meas tran fine_edge18 find fine_code at=72n
meas tran fine_edge48 find fine_code at=192n
meas tran coarse_end find coarse_code at=192n
meas tran ratio_end find ratio_code at=192n
let fine_steps_per_cycle = (fine_edge48 - fine_edge16)/32
print fine_edge15 fine_edge16 fine_edge17 fine_edge18 fine_edge48 fine_steps_per_cycle
print coarse_end ratio_end

* VERDICT
let smoke_pass = (inj_en_edge eq 4) and (sync_rise_edge eq 12) and (sync_fall_edge eq 13)
+ and (fine_edge15 eq 512) and (fine_edge16 eq 513) and (fine_steps_per_cycle eq 1)
+ and (coarse_end eq 32) and (ratio_end eq 16)
print smoke_pass
.endc

.end
