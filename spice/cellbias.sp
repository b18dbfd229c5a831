.subckt cellbias VBP VDD VSS

* BIAS DIODE
N1 VBP VBP VDD VDD pmos_rvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)} ; each pull-up fin mirrors an eighth of the reference
R1 VBP VSS {1e6*rscale} ; about 0.47 uA, so a pull-up fin carries 60 to 100 nA in subthreshold

* DECOUPLING
C1 VBP VSS {20f*cscale} ; holds VBP against the X swing coupled through the pull-up gates
C2 VBP VSS {cwire*cscale}

.ends
