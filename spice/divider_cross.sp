.subckt divider_cross P N CK VDD VSS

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
