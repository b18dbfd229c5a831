.subckt detector CLK INP INN EARLY VDD VSS

* CLOCKED TAIL
N1 TAIL CLK VSS VSS nmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={2*(12*27n+54n)} pdej={2*(12*27n+54n)} ; 12 fins move the balance point from 8.4 to 6.8 ps after CLK
C1 TAIL VSS {cwire*cscale}

* INPUT PAIR
N2 XP INP TAIL VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N3 XN INN TAIL VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
C2 XP VSS {cwire*cscale}
C3 XN VSS {cwire*cscale}

* HOLD PATH
* The late input completes its full swing while the latch is still regenerating, and it turns
* off the input device of the side that is winning. N20 ties XP to XN so that side keeps a
* path to ground through the other input device.
N20 XP VDD XN VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}

* REGENERATIVE LATCH
N4 OUTA OUTB XP VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N5 OUTB OUTA XN VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N6 OUTA OUTB VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N7 OUTB OUTA VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
C4 OUTA VSS {cwire*cscale}
C5 OUTB VSS {cwire*cscale}

* PRECHARGE
N8 OUTA CLK VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N9 OUTB CLK VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N10 XP CLK VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N11 XN CLK VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}

* SR LATCH
* OUTA and OUTB drive the same pins of their NAND gates to keep the two latch loads equal.
N12 EARLY OUTA VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N13 EARLY LATEB VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N14 EARLY LATEB SA VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N15 SA OUTA VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N16 LATEB OUTB VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N17 LATEB EARLY VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N18 LATEB EARLY SB VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N19 SB OUTB VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
C6 EARLY VSS {cwire*cscale}
C7 LATEB VSS {cwire*cscale}
C8 SA VSS {cwire*cscale}
C9 SB VSS {cwire*cscale}

.ends
