ring oscillator at one bank code, with its real neighbours and injection off

.include $header
.include $netlist
.include $ring

* SUPPLIES
Vring vring 0 {vdd+$dvdd}
Vlogic vlogic 0 {vdd+$dvdd}

* CODE DRIVERS
* The codes are static, so one buffer drives every high bit and one every low bit.
Vcode1 code1_src 0 {vdd+$dvdd}
Rcode1 code1_src code1_in {1k*rscale}
Xcode1 code1_in code_1 vlogic 0 codebuf
Vcode0 code0_src 0 0
Rcode0 code0_src code0_in {1k*rscale}
Xcode0 code0_in code_0 vlogic 0 codebuf

* BIAS AND RING
Xbias vbpc vbpf vring 0 cellbias
Xring n1 n2 n3 code_$coarse0 code_$coarse1 code_$coarse2 code_$coarse3 code_$coarse4 code_$coarse5
+ code_$fine0 code_$fine1 code_$fine2 code_$fine3 code_$fine4 code_$fine5 code_$fine6 code_$fine7 code_$fine8 code_$fine9
+ vbpc vbpf vring 0 ring

* INJECTION PATH
* REF and INJ_EN low keep PULSE low through the real pulse generator, so the switch only loads the ring.
Vref ref_src 0 0
Rref ref_src ref {100*rscale}
Xrefbuf ref refb vlogic 0 refbuf
Xpulse refb code_0 pulse vlogic 0 pulsegen
Xsw n2 n3 pulse n1 0 injsw

* OUTPUT AND DIVIDER
Xclk n1 clkout vlogic 0 clkbuf
Cspine clkout 0 {100f*cscale}
Xcross n3 n2 divck vlogic 0 divider_cross ; the divider's input comparator, all that loads N2 and N3

* START
* The ring bench's start, which leaves every off cell's X node near its running level.
.ic v(n1)={$start_n1*vdd} v(n2)={$start_n2*vdd} v(n3)={$start_n3*vdd}

.options method=trap
.tran $step $stop 0 $step

.control
run
meas tran ring_charge integ i(vring) from=$settle to=$stop
set wr_singlescale
wrdata $wave v(n1)
wrdata ${wave}.nodes v(n1) v(n2) v(n3)
echo model_run_complete
.endc

.end
