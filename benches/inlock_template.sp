whole transistor core from lock: fine-code staircase to the detector's balance, then a step each way

.include $header
.include $netlist
.include $ring
.include $root/spice/ilcm_core.sp

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE
Vref ref_src 0 pulse(0 {vdd} $ref_delay 15p 15p 1.985n 4n)
Rref ref_src ref {100*rscale}

* CONTROLS
* Held codes from drivers of 1 kohm. SYNC falls between the last free crossing and the first
* injected one, so that injected crossing is the divider's edge 0.
$controls
$logic

* CORE
Xcore ref inj_en div_sync ratio0 ratio1 ratio2 ratio3 ratio4
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ refb divclk early clkout vdd 0 ilcm_core

* START
* One stage is mid-swing so that the ring starts at once. The operating point of the whole core does not
* converge with every ring node near the top of its swing.
.ic v(xcore.n1)={vdd} v(xcore.n2)=0 v(xcore.n3)={vdd/2}

.options method=trap klu
.tran $step $stop 0 $step

.control
set num_threads=1
save v(ref) v(xcore.n2) v(xcore.n3) v(clkout) i(vdd) v(early) v(divclk) v(xcore.divclkb) v(div_sync) v(xcore.pulse)
+ $saved
$run_lines
set wr_singlescale
set wr_vecnames
wrdata $wave v(ref) v(xcore.n2) v(xcore.n3) v(clkout) i(vdd) v(early) v(divclk) v(xcore.divclkb) v(div_sync) v(xcore.pulse)
+ $saved
echo loop_run_complete
.endc

.end
