.subckt ring_model N1 N2 N3 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 VDD VSS
+ period_center=250p period_per_lsb=0.024p fine_center=512 cnode=150f idrive=1m stiffness=8

* FINE CODE TO STAGE SPEED
* Time scales with 1/idrive at a fixed node capacitance, so the drive follows 1/period of the fitted line exactly.
Bcode CODE VSS V = u(v(FINE0)-v(VDD)/2) + 2*u(v(FINE1)-v(VDD)/2) + 4*u(v(FINE2)-v(VDD)/2)
+ + 8*u(v(FINE3)-v(VDD)/2) + 16*u(v(FINE4)-v(VDD)/2) + 32*u(v(FINE5)-v(VDD)/2)
+ + 64*u(v(FINE6)-v(VDD)/2) + 128*u(v(FINE7)-v(VDD)/2) + 256*u(v(FINE8)-v(VDD)/2)
+ + 512*u(v(FINE9)-v(VDD)/2)
Bspeed SPEED VSS V = period_center / (period_center + period_per_lsb*(v(CODE) - fine_center))

* STAGES
* Each stage slews its node towards the rail opposite its input with a limited current, as a saturated
* inverter does, so the nodes swing rail to rail and the injection switch meets the ring's own node.
* The sharp thresholds bend the slope against the fine code with the time step, so the loop bench fits
* the slope at the step of the run that uses the model.
B1 VSS N1 I = idrive*v(SPEED)*tanh(stiffness*(v(VDD)/2*(1 - tanh(20*(v(N3) - v(VDD)/2)/v(VDD))) - v(N1))/v(VDD))
B2 VSS N2 I = idrive*v(SPEED)*tanh(stiffness*(v(VDD)/2*(1 - tanh(20*(v(N1) - v(VDD)/2)/v(VDD))) - v(N2))/v(VDD))
B3 VSS N3 I = idrive*v(SPEED)*tanh(stiffness*(v(VDD)/2*(1 - tanh(20*(v(N2) - v(VDD)/2)/v(VDD))) - v(N3))/v(VDD))
C1 N1 VSS {cnode}
C2 N2 VSS {cnode}
C3 N3 VSS {cnode}

.ends
