.subckt codebuf IN OUT VDD VSS

X1 VSS VDD IN OUT HB1xp67_ASAP7_75t_R ; smallest kit buffer, four devices, since the codes are static between reference edges

* WIRE LOAD
C1 OUT VSS {cwire*cscale}

.ends
