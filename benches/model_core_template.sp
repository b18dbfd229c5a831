whole transistor core with its codes held and injection on, for the detector's balance

.include $header
.include $netlist
.include $root/spice/ring.sp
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
* One stage is mid-swing so that the ring starts at once. The operating point of the whole core does not
* converge with every ring node near the top of its swing.
.ic v(xcore.n1)={vdd} v(xcore.n2)=0 v(xcore.n3)={vdd/2}

.options method=trap
.tran $step $stop 0 $step $uic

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
