.subckt cellbias VBPC VBPF VDD VSS

* FINE BIAS
N1 VBPF VBPF VDD VDD pmos_rvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)} ; each fine pull-up fin mirrors an eighth of the reference
* Fine bits 0 to 4 were trimmed with this pull-up on their X nodes. At 0.9 uA a fin the pull-up shunted
* their X nodes and the bit-5 carry grew to 2.94 MHz at ss.
R1 VBPF VSS {1e6*rscale} ; about 0.47 uA, so a fine pull-up fin carries 60 to 100 nA

* COARSE BIAS
N2 VBPC VBPC VDD VDD pmos_rvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)} ; each coarse pull-up fin mirrors an eighth of the reference
* At 60 nA a fin the largest coarse cells' X nodes took over 80 ns to reach their running level at ss,
* and the ring's period crept 1.5% while they did.
R2 VBPC VSS {50k*rscale} ; about 7 uA, so a coarse pull-up fin carries about 0.9 uA

* DECOUPLING
C1 VBPF VSS {20f*cscale} ; holds VBPF against the X swing coupled through the pull-up gates
C2 VBPF VSS {cwire*cscale}
C3 VBPC VSS {20f*cscale} ; holds VBPC likewise
C4 VBPC VSS {cwire*cscale}

.ends
