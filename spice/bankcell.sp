.subckt bankcell N EN VBP VDD VSS cbank=0.1f nswitch=1 npullup=1

* BANK CAPACITOR
C1 N X {cbank*cscale}

* SWITCH
N1 X EN VSS VSS nmos_lvt l=20n nfin={nswitch} asej={nswitch*1.46e-15} adej={nswitch*1.46e-15} psej={2*(nswitch*27n+54n)} pdej={2*(nswitch*27n+54n)}

* PULL UP
N2 X VBP VDD VDD pmos_rvt l=20n nfin={npullup} asej={npullup*1.46e-15} adej={npullup*1.46e-15} psej={2*(npullup*27n+54n)} pdej={2*(npullup*27n+54n)} ; sets the DC level of X while the switch is off, and draws its bias current through the switch while on

* WIRE LOAD
C2 X VSS {cwire*cscale}

.ends
