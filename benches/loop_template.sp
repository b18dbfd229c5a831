closed loop on transistors with ilcm_ctrl in d_cosim

.include $header
.include $netlist
.include $ring
.include $root/spice/ilcm_core.sp

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE
* A 250 MHz clock from a driver of 100 ohm with 15 ps edges. Its delay sets the start phase.
Vref ref_src 0 pulse(0 {vdd} $ref_delay 15p 15p 1.985n 4n)
Rref ref_src ref {100*rscale}

* CORE
Xcore ref inj_en div_sync ratio0 ratio1 ratio2 ratio3 ratio4
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ refb divclk early clkout vdd 0 ilcm_core

* LOGIC
* Both thresholds sit at mid-supply so that a slow edge never passes through an unknown state.
Ain [refb divclk early] [d_clk_ref d_div_clk d_early] in_bridge
.model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Actrl [d_early d_div_clk d_clk_ref]
+ [d_cal_fail d_lol d_lock d_div_sync d_inj_en
+  d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+  d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+  d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0] ilcm
.model ilcm d_cosim simulation="ivlng" sim_args=["ilcm_cosim.vvp"] delay=$logic_delay
Aout [d_cal_fail d_lol d_lock d_div_sync d_inj_en
+  d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+  d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+  d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0]
+ [cal_fail lol lock div_sync_logic inj_en_logic
+  ratio4_logic ratio3_logic ratio2_logic ratio1_logic ratio0_logic
+  fine9_logic fine8_logic fine7_logic fine6_logic fine5_logic fine4_logic fine3_logic fine2_logic fine1_logic fine0_logic
+  coarse5_logic coarse4_logic coarse3_logic coarse2_logic coarse1_logic coarse0_logic] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

* The logic drives the core through 1 kohm. Bridges straight onto gates stalled ngspice.
Rdiv_sync div_sync_logic div_sync {1k*rscale}
Rinj_en inj_en_logic inj_en {1k*rscale}
Rratio4 ratio4_logic ratio4 {1k*rscale}
Rratio3 ratio3_logic ratio3 {1k*rscale}
Rratio2 ratio2_logic ratio2 {1k*rscale}
Rratio1 ratio1_logic ratio1 {1k*rscale}
Rratio0 ratio0_logic ratio0 {1k*rscale}
Rfine9 fine9_logic fine9 {1k*rscale}
Rfine8 fine8_logic fine8 {1k*rscale}
Rfine7 fine7_logic fine7 {1k*rscale}
Rfine6 fine6_logic fine6 {1k*rscale}
Rfine5 fine5_logic fine5 {1k*rscale}
Rfine4 fine4_logic fine4 {1k*rscale}
Rfine3 fine3_logic fine3 {1k*rscale}
Rfine2 fine2_logic fine2 {1k*rscale}
Rfine1 fine1_logic fine1 {1k*rscale}
Rfine0 fine0_logic fine0 {1k*rscale}
Rcoarse5 coarse5_logic coarse5 {1k*rscale}
Rcoarse4 coarse4_logic coarse4 {1k*rscale}
Rcoarse3 coarse3_logic coarse3 {1k*rscale}
Rcoarse2 coarse2_logic coarse2 {1k*rscale}
Rcoarse1 coarse1_logic coarse1 {1k*rscale}
Rcoarse0 coarse0_logic coarse0 {1k*rscale}

* START
* One stage is mid-swing so that the ring starts at once. The whole core's operating point failed at ss
* with both solvers, so the run starts from this state with uic. The reference starts 2 ns later, and the
* lock time is read from the first injected edge.
.ic v(xcore.n1)={vdd} v(xcore.n2)=0 v(xcore.n3)={vdd/2}

.options method=trap klu
.tran $step $stop 0 $step uic

.control
set num_threads=1
save v(ref) v(xcore.n2) v(xcore.n3) v(clkout) i(vdd) v(inj_en) v(div_sync) v(lock) v(lol) v(early) v(divclk)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(fine9)
run
set wr_singlescale
set wr_vecnames
wrdata $wave v(ref) v(xcore.n2) v(xcore.n3) v(clkout) i(vdd) v(inj_en) v(div_sync) v(lock) v(lol) v(early) v(divclk)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(fine9)
echo loop_run_complete
.endc

.end
