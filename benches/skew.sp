detector clock skew between two identical reference replica paths loaded as DCLK and as DIVCLK

.param tref=4n tfirst=0.5n tstop=13.5n

* SUPPLIES
Vdd vdd 0 {vdd}

* REFERENCE
* A 250 MHz source with 15 ps edges feeds each path through its own 100 ohm, as in the loop deck.
Vref refsrc 0 pulse(0 {vdd} {tfirst} 15p 15p {tref/2-15p} {tref})
Rref1 refsrc ref1 {100*rscale}
Rref2 refsrc ref2 {100*rscale}
C1 ref1 0 {cwire*cscale}
C2 ref2 0 {cwire*cscale}

* PATH 1 AS DCLK
Xrefbuf1 ref1 refb1 vdd 0 refbuf
Xrep1 refb1 dref1 vdd 0 pulsereplica
Xflop1 dref1 dclk dclkb vdd 0 flopreplica

* PATH 2 AS DIVCLK
Xrefbuf2 ref2 refb2 vdd 0 refbuf
Xrep2 refb2 dref2 vdd 0 pulsereplica
Xflop2 dref2 divclk divclkb vdd 0 flopreplica

* DETECTOR PAIR
Xdet dclk divclk divclkb early vdd 0 detector
Xdetdummy divclk dclk dclkb earlydummy vdd 0 detector

* LOGIC INPUT LOAD
N1 earlyb early 0 0 nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N2 earlyb early vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N3 earlydummyb earlydummy 0 0 nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N4 earlydummyb earlydummy vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
C3 early 0 {cwire*cscale}
C4 earlyb 0 {cwire*cscale}
C5 earlydummy 0 {cwire*cscale}
C6 earlydummyb 0 {cwire*cscale}

.options method=trap
.tran 0.5p {tstop} 0 0.8p

.control
set num_threads=1
run
meas tran supply_v find v(vdd) at=0.1n
print supply_v
let half = supply_v/2
set half = "$&half"

* FOURTH REFERENCE EDGE
* Positive skew means DIVCLK crosses after DCLK.
meas tran skew_rise_s trig v(dclk) val=$half rise=1 td=12.5n targ v(divclk) val=$half rise=1 td=12.5n
meas tran skew_fall_s trig v(dclk) val=$half fall=1 td=12.5n targ v(divclk) val=$half fall=1 td=12.5n
meas tran ref_to_dclk_s trig v(ref1) val=$half rise=1 td=12.5n targ v(dclk) val=$half rise=1 td=12.5n
let skew_rise_ps = skew_rise_s*1e12
let skew_fall_ps = skew_fall_s*1e12
let skew_ps = abs(skew_rise_ps)
if abs(skew_fall_ps) > skew_ps
  let skew_ps = abs(skew_fall_ps)
end
let ref_to_dclk_ps = ref_to_dclk_s*1e12
print skew_rise_ps skew_fall_ps skew_ps ref_to_dclk_ps
.endc

.end
