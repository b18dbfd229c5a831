.subckt ringstage IN OUT VDD VSS

* INVERTER
* Single devices rather than stacked pairs: the stack raised the supply sensitivity from 0.15 to 0.17 %/mV,
* while injection high-passes the flicker noise that the longer channel would have cut.
N1 OUT IN VSS VSS nmos_slvt l=20n nfin=44 asej={44*1.46e-15} adej={44*1.46e-15} psej={2*(44*27n+54n)} pdej={2*(44*27n+54n)} ; 4.0 GHz with about 160 fF on each node
N2 OUT IN VDD VDD pmos_slvt l=20n nfin=48 asej={48*1.46e-15} adej={48*1.46e-15} psej={2*(48*27n+54n)} pdej={2*(48*27n+54n)} ; 10% wider than the NMOS for equal edges

* WIRE LOAD
C1 OUT VSS {cwire*cscale}

.ends
