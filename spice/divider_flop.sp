.subckt divider_flop D RB CK RST Z VDD VSS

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
N9 Y RST VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)} ; discharges Y in the replica; held off here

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
