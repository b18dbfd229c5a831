ring model against the transistor ring, free running

.include $header
.include $netlist
.include $root/benches/ring_model.sp

Vdd vdd 0 {vdd}

* CODE
$fine_sources

* RING MODEL AND ITS LOADS
Xring n1 n2 n3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vdd 0 ring_model
+ period_center=$period_center period_per_lsb=$period_per_lsb fine_center=$fine_center
+ cnode={$cnode*cscale} idrive=$idrive
Xinj n2 n3 0 n1 0 injsw
Cclk n1 0 {$clkbuf_load*cscale}

.ic v(n1)={vdd} v(n2)=0 v(n3)={vdd/2}
.options method=trap
.tran $step $stop 0 $step

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata $wave v(n3)
echo loop_run_complete
.endc

.end
