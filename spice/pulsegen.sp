.subckt pulsegen REFB INJ_EN PULSE VDD VSS

* WIDTH CHAIN
XD1 REFB W1 VDD VSS pulsegen_delay ; three stacked one-fin cells give a pulse of about 43 ps
XD2 W1 W2 VDD VSS pulsegen_delay
XD3 W2 DLYB VDD VSS pulsegen_delay

* GATE
N1 PB REFB S1 VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)} ; REFB sits next to the output, so the leading edge does not wait for the stack
N2 S1 DLYB S2 VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N3 S2 INJ_EN VSS VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N4 PB REFB VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N5 PB DLYB VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N6 PB INJ_EN VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
C1 PB VSS {cwire*cscale}
C2 S1 VSS {cwire*cscale}
C3 S2 VSS {cwire*cscale}

* DRIVER
N7 PULSE PB VSS VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N8 PULSE PB VDD VDD pmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)}
C4 PULSE VSS {cwire*cscale}

.ends

.subckt pulsegen_delay IN OUT VDD VSS
N1 OUT IN LOW VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N2 LOW IN VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N3 OUT IN HIGH VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N4 HIGH IN VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
C1 LOW VSS {cwire*cscale}
C2 HIGH VSS {cwire*cscale}
C3 OUT VSS {cwire*cscale}
.ends
