.subckt clkbuf IN OUT VDD VSS

* STAGE 1
N1 A IN VSS VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N2 A IN VDD VDD pmos_slvt l=20n nfin=5 asej={5*1.46e-15} adej={5*1.46e-15} psej={2*(5*27n+54n)} pdej={2*(5*27n+54n)} ; 0.6 fF on ring node N1
C1 A VSS {cwire*cscale}

* STAGE 2
N3 B A VSS VSS nmos_slvt l=20n nfin=14 asej={14*1.46e-15} adej={14*1.46e-15} psej={2*(14*27n+54n)} pdej={2*(14*27n+54n)}
N4 B A VDD VDD pmos_slvt l=20n nfin=16 asej={16*1.46e-15} adej={16*1.46e-15} psej={2*(16*27n+54n)} pdej={2*(16*27n+54n)}
C2 B VSS {cwire*cscale}

* STAGE 3
N5 C B VSS VSS nmos_slvt l=20n nfin=36 asej={36*1.46e-15} adej={36*1.46e-15} psej={2*(36*27n+54n)} pdej={2*(36*27n+54n)}
N6 C B VDD VDD pmos_slvt l=20n nfin=48 asej={48*1.46e-15} adej={48*1.46e-15} psej={2*(48*27n+54n)} pdej={2*(48*27n+54n)}
C3 C VSS {cwire*cscale}

* SPINE DRIVER
N7 OUT C VSS VSS nmos_slvt l=20n nfin=108 asej={108*1.46e-15} adej={108*1.46e-15} psej={2*(108*27n+54n)} pdej={2*(108*27n+54n)}
N8 OUT C VDD VDD pmos_slvt l=20n nfin=140 asej={140*1.46e-15} adej={140*1.46e-15} psej={2*(140*27n+54n)} pdej={2*(140*27n+54n)} ; 18 ps rise into 100 fF at ss
C4 OUT VSS {cwire*cscale}

.ends
