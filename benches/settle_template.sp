settling run: behavioural ring and divider, transistor injection and detector path, ilcm_ctrl in d_cosim

.include $header
.include $netlist
.include $root/benches/ring_model.sp

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE
* A 250 MHz clock from a driver of 100 ohm with 15 ps edges. Its delay sets the start phase.
Vref ref_src 0 pulse(0 {vdd} $ref_delay 15p 15p 1.985n 4n)
Rref ref_src ref {100*rscale}

* INJECTION PATH
Xrefbuf ref refb vdd 0 refbuf
Xinjbuf inj_en inj_en_b vdd 0 codebuf
Xpulse refb inj_en_b pulse vdd 0 pulsegen
Xinj n2 n3 pulse n1 0 injsw

* RING MODEL
Xring n1 n2 n3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vdd 0 ring_model
+ period_center=$period_center period_per_lsb=$period_per_lsb fine_center=$fine_center
+ cnode={$cnode*cscale} idrive=$idrive
Cclk n1 0 {$clkbuf_load*cscale}

* DETECTOR PATH
Xrep refb dref vdd 0 pulsereplica
Xflop dref dclk dclkb vdd 0 flopreplica
Xdet dclk divclk divclkb early vdd 0 detector
Xdetdummy divclk dclk dclkb earlydummy vdd 0 detector ; as in the core, so DCLK and DIVCLK carry equal loads

* LOGIC AND DIVIDER MODEL
Bcross crossing 0 V = v(n3) - v(n2) + v(vdd)/2
Ain [refb crossing early] [d_clk_ref d_crossing d_early] in_bridge
.model in_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
Actrl [d_early d_crossing d_clk_ref]
+ [d_divclkb d_divclk d_cal_fail d_lol d_lock d_div_sync d_inj_en
+  d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+  d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+  d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0] control
.model control d_cosim simulation="ivlng" sim_args=["settle_cosim.vvp"] delay=$logic_delay
Aout [d_divclkb d_divclk d_cal_fail d_lol d_lock d_div_sync d_inj_en
+  d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+  d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+  d_coarse5 d_coarse4 d_coarse3 d_coarse2 d_coarse1 d_coarse0]
+ [divclkb_logic divclk_logic cal_fail lol lock div_sync inj_en_logic
+  ratio4 ratio3 ratio2 ratio1 ratio0
+  fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+  coarse5 coarse4 coarse3 coarse2 coarse1 coarse0] out_bridge
.model out_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

* The logic drives the transistor blocks through 1 kohm. Bridges straight onto gates stalled ngspice.
Rdivclk divclk_logic divclk {1k*rscale}
Rdivclkb divclkb_logic divclkb {1k*rscale}
Rinj_en inj_en_logic inj_en {1k*rscale}

* START
.ic v(n1)={vdd} v(n2)=0 v(n3)={vdd/2}

.options method=trap
.tran $step $stop 0 $step

.control
set num_threads=1
save v(ref) v(n2) v(n3) v(pulse) v(inj_en) v(div_sync) v(lock) v(lol) v(early) v(divclk)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(fine9)
$run_lines
set wr_singlescale
set wr_vecnames
wrdata $wave v(ref) v(n2) v(n3) v(pulse) v(inj_en) v(div_sync) v(lock) v(lol) v(early) v(divclk)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(fine9)
echo loop_run_complete
.endc

.end
