whole core running free at one bank code, injection off

.include $header
.include $netlist
.include $ring
.include $root/spice/ilcm_core.sp

* SUPPLY
Vdd vdd 0 {vdd}

* CONTROLS
* REF, INJ_EN and SYNC are held low, so the core runs free with its divider counting.
$controls

* CORE
Xcore ref inj_en sync ratio0 ratio1 ratio2 ratio3 ratio4
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ refb divclk early clkout vdd 0 ilcm_core

* START
* The same start as the core probe of the loop bench. The operating point of the whole core does not
* converge with every ring node near the top of its swing.
.ic v(xcore.n1)={vdd} v(xcore.n2)=0 v(xcore.n3)={vdd/2}

.options method=trap klu
.tran $step $stop 0 $step

.control
save v(xcore.n1) v(xcore.n3)
run
set wr_singlescale
wrdata $wave v(xcore.n1)
echo core_run_complete
.endc

.end
