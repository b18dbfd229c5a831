.subckt refbuf REF REFB VDD VSS

* INPUT STAGE
N1 MID REF VSS VSS nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)} ; 12 fins load REF with about 1 fF, like a core clock pin
N2 MID REF VDD VDD pmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)}
C1 MID VSS {cwire*cscale}

* OUTPUT STAGE
N3 REFB MID VSS VSS nmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={2*(12*27n+54n)} pdej={2*(12*27n+54n)}
N4 REFB MID VDD VDD pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={2*(12*27n+54n)} pdej={2*(12*27n+54n)}
C2 REFB VSS {cwire*cscale}

.ends
