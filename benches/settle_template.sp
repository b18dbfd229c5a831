settling run: ring and divider in the phase domain, transistor reference and detector path, ilcm_ctrl in d_cosim

.include $header
.include $netlist

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE
* A 250 MHz clock from a driver of 100 ohm with 15 ps edges. Its delay sets the start phase.
Vref ref_src 0 pulse(0 {vdd} $ref_delay 15p 15p 1.985n 4n)
Rref ref_src ref {100*rscale}

* REFERENCE BUFFER AND INJECTION PATH
* The pulse generator only loads REFB and INJ_EN as in the core. Its output drives the switch's gate alone,
* because the switch itself between the model's ideal ring nodes stopped an ss run on a time step.
Xrefbuf ref refb vdd 0 refbuf
Xinjbuf inj_en inj_en_b vdd 0 codebuf
Xpulse refb inj_en_b pulse vdd 0 pulsegen
Nswitch 0 pulse 0 0 nmos_slvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={2*(24*27n+54n)} pdej={2*(24*27n+54n)} ; gate of the injection switch

* RING PHASE
* The ring is a phase in periods of the nominal ring (a sixteenth of the reference period), less the
* time over that period. The period line moves it between injections, and each injection advances it
* by the transistor curve's correction of the first crossing after the window start (null less half a
* period), as in the loop model.
Bcode code 0 V = u(v(fine0)-v(vdd)/2) + 2*u(v(fine1)-v(vdd)/2) + 4*u(v(fine2)-v(vdd)/2)
+ + 8*u(v(fine3)-v(vdd)/2) + 16*u(v(fine4)-v(vdd)/2) + 32*u(v(fine5)-v(vdd)/2)
+ + 64*u(v(fine6)-v(vdd)/2) + 128*u(v(fine7)-v(vdd)/2) + 256*u(v(fine8)-v(vdd)/2)
+ + 512*u(v(fine9)-v(vdd)/2)
Bperiod period 0 V = $period_center_ps + $period_per_lsb_ps*(v(code) - $fine_center)
Bdomain domain 0 V = $domain_start_ps + (1 - (v(held) + $window_phase - floor(v(held) + $window_phase)))*v(period)
Bcorrection correction 0 V = pwl(v(domain), $correction_table)

* The run source keeps the phase still in the operating point, where its capacitor has no other path.
Vrun run 0 pwl(0 0 1p 1)
Bphase 0 phase I = v(run)*(1e12/v(period) - 1e12/$nominal_ps)
+ + v(gate)*u(v(inj_en) - v(vdd)/2)*v(correction)/v(period)*1e12/$window_ps
Cphase phase 0 1
Rphase phase 0 1e15

* The correction is looked up from the phase held at the window's start, because the window moves it.
Bheld 0 held I = 2e11*(v(phase) - v(held))*(1 - v(hold))
Cheld held 0 1
Rheld held 0 1e15
Vgate gate 0 pulse(0 1 $window_start 1p 1p $window_flat 4n)
Vhold hold 0 pulse(0 1 $hold_start 1p 1p $hold_flat 4n)

* Ring nodes for the divider and the measurements, crossing where the phase is a whole period.
Btheta theta 0 V = time*1e12/$nominal_ps + v(phase)
Bn3 n3 0 V = v(vdd)/2*(1 + 0.9*sin(2*pi*v(theta)))
Bn2 n2 0 V = v(vdd)/2*(1 - 0.9*sin(2*pi*v(theta)))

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
* The model's DIVCLKB has the polarity of the last flop's output, and the divider's own output stage
* makes DIVCLK and DIVCLKB from it, so the detector sees the core's edges.
Rzl divclkb_logic zl {1k*rscale}
Czl zl 0 {cwire*cscale}
Xdivout zl divclk divclkb vdd 0 divider_out
Rinj_en inj_en_logic inj_en {1k*rscale}

* START
* The phase starts at zero. Where the operating point fails, as it did at ff while the whole switch sat on
* the model's ring nodes, the run starts from here with uic. Nothing is read in the first 12 ns.
.ic v(phase)=0 v(held)=0

.options method=trap
.tran $step $stop 0 $step

.control
set num_threads=1
save v(ref) v(n2) v(n3) v(gate) v(inj_en) v(div_sync) v(lock) v(lol) v(early) v(divclk) v(divclkb)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(fine9)
$run_lines
set wr_singlescale
set wr_vecnames
wrdata $wave v(ref) v(n2) v(n3) v(gate) v(inj_en) v(div_sync) v(lock) v(lol) v(early) v(divclk) v(divclkb)
+ v(fine0) v(fine1) v(fine2) v(fine3) v(fine4) v(fine5) v(fine6) v(fine7) v(fine8) v(fine9)
echo loop_run_complete
.endc

.end
