.subckt flopreplica CK Q QB VDD VSS

* CROSSING LEVEL
* CK is compared with VREF in place of the falling ring node. CK has a much faster edge than the ring nodes,
* which cross near 0.19 VDD, so VREF was set to 0.375 VDD to make the delay from the 50% point of CK equal
* the last flop's delay from the crossing of N3 and N2 (tt, 4 GHz).
R1 VDD VREF {25k*rscale}
R2 VREF VSS {15k*rscale}
C1 VREF VSS {10f*cscale} ; holds VREF against kick-back from the comparator

* CROSSING CLOCK
Xcross CK VREF CKL VDD VSS flopreplica_cross

* COUNTER CLOCK LOAD
N1 CKCB CKL VSS VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N2 CKCB CKL VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N3 CKC CKCB VSS VSS nmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)}
N4 CKC CKCB VDD VDD pmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)}
C2 CKC VSS {4f*cscale} ; about the clock load of the nine counter stages

* FLOP
Xflop VDD VDD CKL RST ZL VDD VSS flopreplica_flop

* OUTPUT SPLITTER
* The pass gate stands in for the extra inverter of the other branch, so the two outputs cross near mid-supply.
N5 ZL VDD ZD VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N6 ZL VSS ZD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N7 Q ZD VSS VSS nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)} ; 6 fins, so the detector load moves the delay little
N8 Q ZD VDD VDD pmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)}
N9 QI ZL VSS VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N10 QI ZL VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N11 QB QI VSS VSS nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)}
N12 QB QI VDD VDD pmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)}

* RESET DELAY
* Discharging Y returns Q low about 150 ps after it rises, so every CK edge gives exactly one rising edge.
* CK must stay high for at least 300 ps, or the precharge device fights the reset.
N13 RD1 QI RN1 VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N14 RN1 QI VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N15 RD1 QI RP1 VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N16 RP1 QI VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
C3 RD1 VSS {1f*cscale}
N17 RD2 RD1 RN2 VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N18 RN2 RD1 VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N19 RD2 RD1 RP2 VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N20 RP2 RD1 VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
C4 RD2 VSS {1f*cscale}
N21 RD3 RD2 RN3 VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N22 RN3 RD2 VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N23 RD3 RD2 RP3 VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N24 RP3 RD2 VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
C5 RD3 VSS {1f*cscale}
N25 RST RD3 RN4 VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N26 RN4 RD3 VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N27 RST RD3 RP4 VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N28 RP4 RD3 VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}

* WIRE LOAD
C6 CKL VSS {cwire*cscale}
C7 CKCB VSS {cwire*cscale}
C8 CKC VSS {cwire*cscale}
C9 RST VSS {cwire*cscale}
C10 ZL VSS {cwire*cscale}
C11 ZD VSS {cwire*cscale}
C12 QI VSS {cwire*cscale}
C13 Q VSS {cwire*cscale}
C14 QB VSS {cwire*cscale}
C15 RD1 VSS {cwire*cscale}
C16 RD2 VSS {cwire*cscale}
C17 RD3 VSS {cwire*cscale}
C18 RN1 VSS {cwire*cscale}
C19 RN2 VSS {cwire*cscale}
C20 RN3 VSS {cwire*cscale}
C21 RN4 VSS {cwire*cscale}
C22 RP1 VSS {cwire*cscale}
C23 RP2 VSS {cwire*cscale}
C24 RP3 VSS {cwire*cscale}
C25 RP4 VSS {cwire*cscale}
C26 VREF VSS {cwire*cscale}

.ends

.subckt flopreplica_flop D RB CK RST Z VDD VSS

* SAMPLING STAGE
N1 P1 D VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N2 P1 RB VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N3 X CK P1 VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N4 X D S1 VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N5 S1 RB VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}

* PRECHARGED STAGE
N6 Y CK VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N7 Y X S2 VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)} ; fast evaluation keeps the dip on Z small when D is low
N8 S2 CK VSS VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N9 Y RST VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)} ; returns Q low after the reset delay

* OUTPUT LATCH
N10 Z Y VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N11 Z CK S3 VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N12 S3 Y VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}

* WIRE LOAD
C1 P1 VSS {cwire*cscale}
C2 X VSS {cwire*cscale}
C3 S1 VSS {cwire*cscale}
C4 Y VSS {cwire*cscale}
C5 S2 VSS {cwire*cscale}
C6 S3 VSS {cwire*cscale}

.ends

.subckt flopreplica_cross P N CK VDD VSS

* REGENERATIVE INPUT STAGE
* PMOS inputs, because the ring nodes cross well below mid-supply. The cross-coupled pair cancels the
* diode loads, so A and B flip close to the crossing and the second stage sees a fast edge.
N1 A N VDD VDD pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N2 B P VDD VDD pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N3 A A VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N4 B B VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N5 A B VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N6 B A VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}

* SECOND STAGE
N7 OUT A VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N8 DB B VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N9 DB DB VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N10 OUT DB VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}

* CLOCK DRIVER
N11 CK1 OUT VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N12 CK1 OUT VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N13 CK2 CK1 VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N14 CK2 CK1 VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N15 CK CK2 VSS VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N16 CK CK2 VDD VDD pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}

* WIRE LOAD
C1 A VSS {cwire*cscale}
C2 B VSS {cwire*cscale}
C3 DB VSS {cwire*cscale}
C4 OUT VSS {cwire*cscale}
C5 CK1 VSS {cwire*cscale}
C6 CK2 VSS {cwire*cscale}

.ends
