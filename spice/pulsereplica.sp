.subckt pulsereplica REFB DREF VDD VSS

* HALF WIDTH CHAIN
* The switch pulls the N2/N3 crossing 3 to 7 ps ahead of the pulse centre. These two cells, the gate
* and the driver are sized so that DREF rises with that crossing when the ring sits on the injection null.
XD1 REFB W1 VDD VSS pulsereplica_delay
XD2 W1 DLY VDD VSS pulsereplica_delay

* GATE
N1 PB DLY S1 VSS nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)} ; 6 fins against the pulse gate's 4 pull DCLK in, because the core balanced 3.5 to 4.3 ps late of the null
N2 S1 VDD S2 VSS nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)} ; as N1
N3 S2 VDD VSS VSS nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)} ; as N1
N4 PB DLY VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)} ; only the falling edge of PB is timed, so one fin keeps its load small
N5 PB VDD VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)} ; off, drain load only
N6 PB VDD VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)} ; off, drain load only
C1 PB VSS {cwire*cscale}
C2 S1 VSS {cwire*cscale}
C3 S2 VSS {cwire*cscale}

* DRIVER
N7 DREF PB VSS VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N8 DREF PB VDD VDD pmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)} ; the pulse driver's size, which gives back more of the gate's gain at ss than at tt and ff, as the core's offsets ask
C4 DREF VSS {cwire*cscale}

* DUMMY SWITCH
N9 VSS DREF VSS VSS nmos_slvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={2*(24*27n+54n)} pdej={2*(24*27n+54n)} ; gate load of the injection switch

.ends

.subckt pulsereplica_delay IN OUT VDD VSS
N1 OUT IN LOW VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N2 LOW IN VSS VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N3 OUT IN HIGH VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N4 HIGH IN VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
C1 LOW VSS {cwire*cscale}
C2 HIGH VSS {cwire*cscale}
C3 OUT VSS {cwire*cscale}
.ends
