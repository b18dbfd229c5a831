transistor divider clocked by the ring model, for the divider model's clock-to-output

.include $header
.include $netlist
.include $root/benches/ring_model.sp

Vdd vdd 0 {vdd}

* CODES AND SYNC
$fine_sources
$ratio_sources
Vsync sync_src 0 pwl(0 {vdd} 3n {vdd} 3.015n 0)
Rsync sync_src sync {1k*rscale}

* RING MODEL AND DIVIDER
Xring n1 n2 n3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vdd 0 ring_model
+ period_center=$period_center period_per_lsb=$period_per_lsb fine_center=$fine_center
+ cnode={$cnode*cscale} idrive=$idrive
Xinj n2 n3 0 n1 0 injsw
Cclk n1 0 {$clkbuf_load*cscale}
Xdiv n2 n3 ratio0 ratio1 ratio2 ratio3 ratio4 sync divclk divclkb vdd 0 0 divider
Xdet 0 divclk divclkb early vdd 0 detector
Xdetdummy divclk 0 0 earlydummy vdd 0 detector ; the core's dummy detector clocks from DIVCLK

* START
* The operating point fails at ff on the divider's code inputs, so the run starts from the ring's
* initial state with uic. SYNC holds the divider until 3 ns and the delay is read after 6 ns.
.ic v(n1)={vdd} v(n2)=0 v(n3)={vdd/2}
.options method=trap
.tran $step $stop 0 $step uic

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata $wave v(n2) v(n3) v(divclk)
echo loop_run_complete
.endc

.end
