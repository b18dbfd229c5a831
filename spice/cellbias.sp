.subckt cellbias VBP VDD VSS

* BIAS DIODE
N1 VBP VBP VDD VDD pmos_rvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)} ; each pull-up fin mirrors an eighth of the reference
* At 1 Mohm a pull-up fin carried about 60 nA, the largest coarse cells' X nodes took over 80 ns to reach
* their running level at ss, and the ring's period crept 1.5% while they did.
R1 VBP VSS {50k*rscale} ; about 7 uA, so a pull-up fin carries about 0.9 uA and an off cell's X settles within a reference cycle

* DECOUPLING
C1 VBP VSS {20f*cscale} ; holds VBP against the X swing coupled through the pull-up gates
C2 VBP VSS {cwire*cscale}

.ends
