.subckt divider N2 N3 RATIO0 RATIO1 RATIO2 RATIO3 RATIO4 SYNC DIVCLK DIVCLKB VDD VSS REFB

* CROSSING CLOCK
Xcross N3 N2 CKL VDD VSS divider_cross

* COUNTER CLOCK
N1 CKCB CKL VSS VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N2 CKCB CKL VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N3 CKC CKCB VSS VSS nmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)}
N4 CKC CKCB VDD VDD pmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)}

* RESTART WINDOW
* SYNC is taken while REFB is low, far from the injected crossing, and the count is held clear until REFB
* rises. The first crossing after that is edge 0, so the reference path, not the logic's clock-to-output,
* picks it. SAMP stays set until SYNC falls, which keeps CLR from pulsing again when REFB falls. With REFB
* held low, CLR simply follows SYNC.
N5 REFN REFB VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)} ; the only load on REFB
N6 REFN REFB VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N65 SAMPN SYNC SN VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N66 SN REFN VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N67 SN SAMP VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N68 SAMPN SYNC VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N69 SAMPN REFN SP VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N70 SP SAMP VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N71 SAMP SAMPN VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N72 SAMP SAMPN VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}

* CLEAR DRIVER
N73 SYNCB REFN VDD VDD pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)} ; release edge
N74 SYNCB SAMP VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N75 SYNCB SAMP CN VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N76 CN REFN VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N77 CLR SYNCB VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N78 CLR SYNCB VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}

* CONTROL INVERSES
N7 R1B RATIO1 VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N8 R1B RATIO1 VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N9 R2B RATIO2 VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N10 R2B RATIO2 VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}

* JOHNSON COUNTER
* Every stage is cleared while SYNCB is low. Feeding back the inverse of stage K = RATIO[4:1] gives N = 2K.
* With RATIO0 high the feedback is the NOR of stages K and K+1, which skips one state for N = 2K+1.
* RATIO3 and RATIO4 are left open, because RATIO2 and RATIO1 already tell K = 6 to 9 apart.
Xq1 D1 SYNCB CKC Q1 VDD VSS divider_count
Xq2 Q1 SYNCB CKC Q2 VDD VSS divider_count
Xq3 Q2 SYNCB CKC Q3 VDD VSS divider_count
Xq4 Q3 SYNCB CKC Q4 VDD VSS divider_count
Xq5 Q4 SYNCB CKC Q5 VDD VSS divider_count
Xq6 Q5 SYNCB CKC Q6 VDD VSS divider_count
Xq7 Q6 SYNCB CKC Q7 VDD VSS divider_count
Xq8 Q7 SYNCB CKC Q8 VDD VSS divider_count
Xq9 Q8 SYNCB CKC Q9 VDD VSS divider_count

* TAP SELECT
* RATIO2 RATIO1 = 10, 11, 00, 01 put Q6, Q7, Q8, Q9 on TAPA and the stage after it on TAPB.
N11 Q6 R1B MA1 VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N12 Q6 RATIO1 MA1 VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N13 Q7 RATIO1 MA1 VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N14 Q7 R1B MA1 VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N15 Q8 R1B MA2 VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N16 Q8 RATIO1 MA2 VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N17 Q9 RATIO1 MA2 VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N18 Q9 R1B MA2 VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N19 MA1 RATIO2 TAPA VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N20 MA1 R2B TAPA VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N21 MA2 R2B TAPA VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N22 MA2 RATIO2 TAPA VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N23 Q7 R1B MB1 VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N24 Q7 RATIO1 MB1 VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N25 Q8 RATIO1 MB1 VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N26 Q8 R1B MB1 VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N27 MB1 RATIO2 TAPB VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N28 MB1 R2B TAPB VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N29 Q9 R2B TAPB VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N30 Q9 RATIO2 TAPB VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}

* FEEDBACK
N31 PF TAPA VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N32 D1 TAPB PF VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N33 D1 RATIO0 PF VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N34 D1 TAPA VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N35 D1 TAPB NF VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N36 NF RATIO0 VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}

* ARMING LATCH
* ARM rises after edge K, when Q2 is high and Q1 low for the first time, and lets the last flop
* follow D1 from then on. Without it DIVCLK would also rise on edge 0. CLR resets it.
N37 Q1B Q1 VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N38 Q1B Q1 VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N39 PA ARM VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N40 ARMN Q2 PA VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N41 ARMN Q1B PA VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N42 ARMN ARM VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N43 ARMN Q2 NA VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N44 NA Q1B VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N45 PB CLR VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N46 ARM ARMN PB VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N47 ARM CLR VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N48 ARM ARMN VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}

* LAST FLOP
Xlast D1 ARM CKL VSS ZL VDD VSS divider_flop

* OUTPUT SPLITTER
Xout ZL DIVCLK DIVCLKB VDD VSS divider_out

* WIRE LOAD
C2 CKL VSS {cwire*cscale}
C3 CKCB VSS {cwire*cscale}
C4 CKC VSS {cwire*cscale}
C5 SYNCB VSS {cwire*cscale}
C6 R1B VSS {cwire*cscale}
C7 R2B VSS {cwire*cscale}
C8 Q1 VSS {cwire*cscale}
C9 Q2 VSS {cwire*cscale}
C10 Q3 VSS {cwire*cscale}
C11 Q4 VSS {cwire*cscale}
C12 Q5 VSS {cwire*cscale}
C13 Q6 VSS {cwire*cscale}
C14 Q7 VSS {cwire*cscale}
C15 Q8 VSS {cwire*cscale}
C16 Q9 VSS {cwire*cscale}
C17 D1 VSS {cwire*cscale}
C18 MA1 VSS {cwire*cscale}
C19 MA2 VSS {cwire*cscale}
C20 TAPA VSS {cwire*cscale}
C21 MB1 VSS {cwire*cscale}
C22 TAPB VSS {cwire*cscale}
C23 PF VSS {cwire*cscale}
C24 NF VSS {cwire*cscale}
C25 Q1B VSS {cwire*cscale}
C26 PA VSS {cwire*cscale}
C27 NA VSS {cwire*cscale}
C28 ARMN VSS {cwire*cscale}
C29 PB VSS {cwire*cscale}
C30 ARM VSS {cwire*cscale}
C31 ZL VSS {cwire*cscale}
C41 REFN VSS {cwire*cscale}
C42 SAMPN VSS {cwire*cscale}
C43 SAMP VSS {cwire*cscale}
C44 SN VSS {cwire*cscale}
C45 SP VSS {cwire*cscale}
C46 CN VSS {cwire*cscale}
C47 CLR VSS {cwire*cscale}

.ends

.subckt divider_out ZL DIVCLK DIVCLKB VDD VSS

* SPLITTER
* The pass gate stands in for the extra inverter of the other branch, so the two outputs cross near mid-supply.
N1 ZL VDD ZD VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N2 ZL VSS ZD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N3 DIVCLK ZD VSS VSS nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)} ; 6 fins, so the detector load moves the delay little
N4 DIVCLK ZD VDD VDD pmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)}
N5 QI ZL VSS VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N6 QI ZL VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N7 DIVCLKB QI VSS VSS nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)}
N8 DIVCLKB QI VDD VDD pmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)}

* REPLICA RESET LOAD
N9 QID QI DN VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)} ; same gate load on QI as the reset chain of the replica
N10 DN QI VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N11 QID QI DP VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N12 DP QI VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
C1 QID VSS {1f*cscale}

* WIRE LOAD
C2 ZD VSS {cwire*cscale}
C3 QI VSS {cwire*cscale}
C4 QID VSS {cwire*cscale}
C5 DN VSS {cwire*cscale}
C6 DP VSS {cwire*cscale}
C7 DIVCLK VSS {cwire*cscale}
C8 DIVCLKB VSS {cwire*cscale}

.ends

.subckt divider_count D RB CK Q VDD VSS

X1 D RB CK VSS Z VDD VSS divider_flop
N1 Q Z VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N2 Q Z VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
C1 Z VSS {cwire*cscale}

.ends
