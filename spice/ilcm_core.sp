.subckt ilcm_core REF INJ_EN SYNC RATIO0 RATIO1 RATIO2 RATIO3 RATIO4
+ COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5
+ FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9
+ REFB DIVCLK EARLY CLKOUT VDD VSS

* REFERENCE AND INJECTION
Xrefbuf REF REFB VDD VSS refbuf
Xinjbuf INJ_EN INJ_EN_B VDD VSS codebuf
Xpulse REFB INJ_EN_B PULSE VDD VSS pulsegen
Xinj N2 N3 PULSE N1 VSS injsw

* RING
Xring N1 N2 N3 C0 C1 C2 C3 C4 C5 F0 F1 F2 F3 F4 F5 F6 F7 F8 F9 VBPC VBPF VDD VSS ring
Xbias VBPC VBPF VDD VSS cellbias

* CODE DRIVERS
Xc0 COARSE0 C0 VDD VSS codebuf
Xc1 COARSE1 C1 VDD VSS codebuf
Xc2 COARSE2 C2 VDD VSS codebuf
Xc3 COARSE3 C3 VDD VSS codebuf
Xc4 COARSE4 C4 VDD VSS codebuf
Xc5 COARSE5 C5 VDD VSS codebuf
Xf0 FINE0 F0 VDD VSS codebuf
Xf1 FINE1 F1 VDD VSS codebuf
Xf2 FINE2 F2 VDD VSS codebuf
Xf3 FINE3 F3 VDD VSS codebuf
Xf4 FINE4 F4 VDD VSS codebuf
Xf5 FINE5 F5 VDD VSS codebuf
Xf6 FINE6 F6 VDD VSS codebuf
Xf7 FINE7 F7 VDD VSS codebuf
Xf8 FINE8 F8 VDD VSS codebuf
Xf9 FINE9 F9 VDD VSS codebuf
Xr0 RATIO0 R0 VDD VSS codebuf
Xr1 RATIO1 R1 VDD VSS codebuf
Xr2 RATIO2 R2 VDD VSS codebuf
Xr3 RATIO3 R3 VDD VSS codebuf
Xr4 RATIO4 R4 VDD VSS codebuf
Xsync SYNC SYNC_B VDD VSS codebuf

* DIVIDER AND DETECTOR
Xdiv N2 N3 R0 R1 R2 R3 R4 SYNC_B DIVCLK DIVCLKB VDD VSS REFB divider
Xrep REFB DREF VDD VSS pulsereplica
Xflop DREF DCLK DCLKB VDD VSS flopreplica
Xdet DCLK DIVCLK DIVCLKB EARLY VDD VSS detector

* DETECTOR CLOCK BALANCE
* The dummy detector mirrors Xdet, so DCLK and DIVCLK each carry one detector clock and one input
* gate, and DCLKB and DIVCLKB one input gate each, whatever the detector's sizes.
Xdetdummy DIVCLK DCLK DCLKB EARLYDUMMY VDD VSS detector
N4 EARLYDUMMYB EARLYDUMMY VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)} ; logic input load, as on EARLY
N5 EARLYDUMMYB EARLYDUMMY VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
C1 EARLYDUMMYB VSS {cwire*cscale}

* OUTPUT
Xclk N1 CLKOUT VDD VSS clkbuf
Cspine CLKOUT VSS {100f*cscale}
.ends
