.subckt injsw A B PULSE GATE VSS

* SWITCH PAIR
N1 A PULSE MID VSS nmos_slvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={2*(24*27n+54n)} pdej={2*(24*27n+54n)} ; beta about 0.5 at 4 GHz
N2 MID GATE B VSS nmos_slvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={2*(24*27n+54n)} pdej={2*(24*27n+54n)} ; open while N1 is low, so the other crossing is never injected
C1 MID VSS {cwire*cscale}

.ends
