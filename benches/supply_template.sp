ring and injection on a rippled supply, codes frozen

.include $header
.include $netlist
.include $ring

* SUPPLY
* Every block of the deck shares the rippled node. The sine holds at vdd until the ripple starts.
Vdd vdd 0 sin({vdd} 2.5m 20meg $ripple_start)

* CODE DRIVERS
Vcoarse0 coarse0_src 0 {vdd*$coarse0}
Rcoarse0 coarse0_src coarse0_in {1k*rscale}
Xcoarse0 coarse0_in coarse0 vdd 0 codebuf
Vcoarse1 coarse1_src 0 {vdd*$coarse1}
Rcoarse1 coarse1_src coarse1_in {1k*rscale}
Xcoarse1 coarse1_in coarse1 vdd 0 codebuf
Vcoarse2 coarse2_src 0 {vdd*$coarse2}
Rcoarse2 coarse2_src coarse2_in {1k*rscale}
Xcoarse2 coarse2_in coarse2 vdd 0 codebuf
Vcoarse3 coarse3_src 0 {vdd*$coarse3}
Rcoarse3 coarse3_src coarse3_in {1k*rscale}
Xcoarse3 coarse3_in coarse3 vdd 0 codebuf
Vcoarse4 coarse4_src 0 {vdd*$coarse4}
Rcoarse4 coarse4_src coarse4_in {1k*rscale}
Xcoarse4 coarse4_in coarse4 vdd 0 codebuf
Vcoarse5 coarse5_src 0 {vdd*$coarse5}
Rcoarse5 coarse5_src coarse5_in {1k*rscale}
Xcoarse5 coarse5_in coarse5 vdd 0 codebuf
Vfine0 fine0_src 0 {vdd*$fine0}
Rfine0 fine0_src fine0_in {1k*rscale}
Xfine0 fine0_in fine0 vdd 0 codebuf
Vfine1 fine1_src 0 {vdd*$fine1}
Rfine1 fine1_src fine1_in {1k*rscale}
Xfine1 fine1_in fine1 vdd 0 codebuf
Vfine2 fine2_src 0 {vdd*$fine2}
Rfine2 fine2_src fine2_in {1k*rscale}
Xfine2 fine2_in fine2 vdd 0 codebuf
Vfine3 fine3_src 0 {vdd*$fine3}
Rfine3 fine3_src fine3_in {1k*rscale}
Xfine3 fine3_in fine3 vdd 0 codebuf
Vfine4 fine4_src 0 {vdd*$fine4}
Rfine4 fine4_src fine4_in {1k*rscale}
Xfine4 fine4_in fine4 vdd 0 codebuf
Vfine5 fine5_src 0 {vdd*$fine5}
Rfine5 fine5_src fine5_in {1k*rscale}
Xfine5 fine5_in fine5 vdd 0 codebuf
Vfine6 fine6_src 0 {vdd*$fine6}
Rfine6 fine6_src fine6_in {1k*rscale}
Xfine6 fine6_in fine6 vdd 0 codebuf
Vfine7 fine7_src 0 {vdd*$fine7}
Rfine7 fine7_src fine7_in {1k*rscale}
Xfine7 fine7_in fine7 vdd 0 codebuf
Vfine8 fine8_src 0 {vdd*$fine8}
Rfine8 fine8_src fine8_in {1k*rscale}
Xfine8 fine8_in fine8 vdd 0 codebuf
Vfine9 fine9_src 0 {vdd*$fine9}
Rfine9 fine9_src fine9_in {1k*rscale}
Xfine9 fine9_in fine9 vdd 0 codebuf

* BIAS AND RING
Xbias vbpc vbpf vdd 0 cellbias
Xring n1 n2 n3 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vbpc vbpf vdd 0 ring

* INJECTION PATH
Vref ref_src 0 $ref_wave
Rref ref_src ref {100*rscale}
Xrefbuf ref refb vdd 0 refbuf
Vinj inj_src 0 {vdd}
Rinj inj_src inj_in {1k*rscale}
Xinjbuf inj_in inj_en vdd 0 codebuf
Xpulse refb inj_en pulse vdd 0 pulsegen
Xsw n2 n3 pulse n1 0 injsw

* OUTPUT AND DIVIDER INPUT
Xclk n1 clkout vdd 0 clkbuf
Cspine clkout 0 {100f*cscale}
Xcross n3 n2 divck vdd 0 divider_cross

* START
.ic v(n1)={$start_n1*vdd} v(n2)={$start_n2*vdd} v(n3)={$start_n3*vdd}

.options method=trap
.tran $step $stop 0 $step

.control
run
set wr_singlescale
set wr_vecnames
wrdata $wave v(ref) v(n2) v(n3) v(clkout) v(vdd)
echo supply_run_complete
.endc

.end
