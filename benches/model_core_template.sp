whole transistor core with its codes held and injection on, for the detector's balance

.include $header
.include $netlist
.include $ring
.include $root/spice/ilcm_core.sp

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE
Vref ref_src 0 $ref_wave
Rref ref_src ref {100*rscale}

* CONTROLS
$controls

* CORE
Xcore ref inj_en div_sync ratio0 ratio1 ratio2 ratio3 ratio4
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ refb divclk early clkout vdd 0 ilcm_core

* START
* The whole core has no operating point at ff, nor at tt with the ring nodes near the top of their swing.
* From the mid-swing start whose operating point converges at tt, the bank X nodes leave the period
* drifting by several ps for over 10 ns. The deck therefore starts from uic with the ring nodes near the
* top, and the crossings of the first 1.5 ns, while the bias and code nets settle, are left out.
.ic v(xcore.n1)={0.92*vdd} v(xcore.n2)={0.88*vdd} v(xcore.n3)={0.9*vdd}

.options method=trap klu
.tran $step $stop 0 $step uic

.control
set num_threads=1
save v(ref) v(xcore.n2) v(xcore.n3) v(xcore.pulse) v(xcore.dclk) v(divclk) v(early) v(div_sync)
run
set wr_singlescale
set wr_vecnames
wrdata $wave v(ref) v(xcore.n2) v(xcore.n3) v(xcore.pulse) v(xcore.dclk) v(divclk) v(early) v(div_sync)
echo model_run_complete
.endc

.end
