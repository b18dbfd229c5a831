.subckt flopreplica CK Q QB VDD VSS

* CROSSING LEVEL
* CK is compared with VREF in place of the falling ring node. CK has a much faster edge than the ring nodes,
* which cross near 0.19 VDD, so VREF was set to 0.375 VDD to make the delay from the 50% point of CK equal
* the last flop's delay from the crossing of N3 and N2 (tt, 4 GHz).
R1 VDD VREF {25k*rscale}
R2 VREF VSS {15k*rscale}
C1 VREF VSS {10f*cscale} ; holds VREF against kick-back from the comparator

* CROSSING CLOCK
Xcross CK VREF CKL VDD VSS divider_cross ; the divider's own comparator, so the replica follows it

* COUNTER CLOCK LOAD
N1 CKCB CKL VSS VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N2 CKCB CKL VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N3 CKC CKCB VSS VSS nmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)}
N4 CKC CKCB VDD VDD pmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)}
C2 CKC VSS {4f*cscale} ; about the clock load of the nine counter stages

* FLOP
Xflop VDD VDD CKL RST ZL VDD VSS divider_flop ; the divider's own last flop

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
