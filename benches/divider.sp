divider count after SYNC, and clock-to-Q of the last flop against the flop replica

.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/wireload.sp
.include ../spice/divider.sp
.include ../spice/flopreplica.sp
.include ../spice/pulsereplica.sp
.include ../spice/detector.sp
.param vdd=0.7 cscale=1 rscale=1

* SETTINGS
.param ratio=16 cring=12.5f
.param tsync=1.2n tstop=22n
.csparam ratio={ratio}
.param b0={ratio-2*floor(ratio/2)} b1={floor(ratio/2)-2*floor(ratio/4)} b2={floor(ratio/4)-2*floor(ratio/8)}
.param b3={floor(ratio/8)-2*floor(ratio/16)} b4={floor(ratio/16)-2*floor(ratio/32)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}
Vrep vrep 0 {vdd}

* STAND-IN RING
* Three stacked inverters with a fixed load take the place of the banked ring. cring sets the frequency
* (12.5 fF gives 4.0 GHz at tt, 2.6 GHz at ss and 5.9 GHz at ff).
Xs1 n3 n1 vdd 0 bench_stage
Xs2 n1 n2 vdd 0 bench_stage
Xs3 n2 n3 vdd 0 bench_stage
* The run starts from this state with uic, because the ring and the latches have no operating point
* that converges at every corner.
.ic v(n1)=0 v(n2)=0.7 v(n3)=0

* CONTROL INPUTS
Vsync syncsrc 0 pwl(0 0 0.2n 0 0.215n {vdd} {tsync} {vdd} {tsync+15p} 0)
Rsync syncsrc sync {1k*rscale}
Vr0 r0src 0 {vdd*b0}
Vr1 r1src 0 {vdd*b1}
Vr2 r2src 0 {vdd*b2}
Vr3 r3src 0 {vdd*b3}
Vr4 r4src 0 {vdd*b4}
Rr0 r0src ratio0 {1k*rscale}
Rr1 r1src ratio1 {1k*rscale}
Rr2 r2src ratio2 {1k*rscale}
Rr3 r3src ratio3 {1k*rscale}
Rr4 r4src ratio4 {1k*rscale}
C1 sync 0 {cwire*cscale}

* REFERENCE PATH
Vref refsrc 0 pulse(0 {vdd} 1n 15p 15p 1.985n 4n)
Rref refsrc refb {1k*rscale}
Xprep refb dref vdd 0 pulsereplica
C2 refb 0 {cwire*cscale}

* DEVICES UNDER TEST
Xdiv n2 n3 ratio0 ratio1 ratio2 ratio3 ratio4 sync divclk divclkb vdiv 0 divider
Xrep dref dclk dclkb vrep 0 flopreplica

* DETECTOR LOAD
Xdet dclk divclk divclkb early vdd 0 detector
N1 earlyb early 0 0 nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N2 earlyb early vdd vdd pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
C3 early 0 {cwire*cscale}
C4 earlyb 0 {cwire*cscale}

.subckt bench_stage IN OUT VDD VSS
N1 OUT IN NS VSS nmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)}
N2 NS IN VSS VSS nmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)}
N3 OUT IN PS VDD pmos_slvt l=20n nfin=9 asej={9*1.46e-15} adej={9*1.46e-15} psej={2*(9*27n+54n)} pdej={2*(9*27n+54n)}
N4 PS IN VDD VDD pmos_slvt l=20n nfin=9 asej={9*1.46e-15} adej={9*1.46e-15} psej={2*(9*27n+54n)} pdej={2*(9*27n+54n)}
C1 NS VSS {cwire*cscale}
C2 PS VSS {cwire*cscale}
C3 OUT VSS {cring*cscale}
.ends

.options method=trap
.tran 1p {tstop} 0 1p uic

.control
set num_threads=1
run

* CROSSINGS AFTER SYNC FALLS
* Edge k is the (k+1)th crossing of N3 rising over N2 after SYNC falls.
meas tran supply find v(vdd) at=0.1n
let half = supply/2
let fail = 0
let tsf = -1
meas tran tsf when v(sync)=$&half fall=1
let xd = v(n3)-v(n2)
let nx = 3*ratio+2
let tx = vector(nx)
let k = 0
while k < nx
  let r = k+1
  let tmp = -1
  meas tran tmp when xd=0 rise=$&r td=$&tsf
  if tmp < 0
    let fail = fail+1
  end
  let tx[k] = tmp
  let k = k+1
end
let f_ring_ghz = 1e-9*(nx-1)/(tx[nx-1]-tx[0])

* DIVCLK EDGES
* For each of three rises, the crossing just before it and the clock-to-Q from that crossing.
let dd = v(divclk)-v(divclkb)
let edge = vector(3)
let tcq = vector(3)
let tcqx = vector(3)
let j = 0
while j < 3
  let r = j+1
  let trise = -1
  let tdx = -1
  meas tran trise when v(divclk)=$&half rise=$&r td=$&tsf
  meas tran tdx when dd=0 rise=$&r td=$&tsf
  if trise < 0
    let fail = fail+1
  end
  let n = mean(tx lt trise)*nx-1
  let edge[j] = n
  let tcq[j] = trise-tx[n]
  let tcqx[j] = tdx-tx[n]
  let j = j+1
end
let tfall = -1
meas tran tfall when v(divclk)=$&half fall=1 td=$&tsf
let high_edges = mean(tx lt tfall)*nx-1-edge[0]
let first_edge = edge[0]
let period_min = vecmin(edge[1,2]-edge[0,1])
let period_max = vecmax(edge[1,2]-edge[0,1])
let tcq_last_ps = mean(tcq)*1e12
let tcq_last_cross_ps = mean(tcqx)*1e12
meas tran vsync_max max v(divclk) from=0.5n to=$&tsf
let tlow0 = tfall+20e-12
let tlow1 = tx[edge[1]]
meas tran vlow_max max v(divclk) from=$&tlow0 to=$&tlow1
let divclk_sync_max_mv = vsync_max*1e3
let divclk_low_max_mv = vlow_max*1e3

* REPLICA
* Each replica edge is taken after its own DREF edge, and Q must stay low between its pulses.
let tcqr = vector(3)
let tcqrx = vector(3)
let width = vector(3)
let qlow = vector(3)
let qq = v(dclk)-v(dclkb)
let j = 0
while j < 3
  let r = j+2
  let a = -1
  let b = -1
  let c = -1
  let e = -1
  meas tran a when v(dref)=$&half rise=$&r
  meas tran b when v(dclk)=$&half rise=1 td=$&a
  meas tran c when qq=0 rise=1 td=$&a
  meas tran e when v(dclk)=$&half fall=1 td=$&b
  if e < 0
    let fail = fail+1
  end
  let w0 = e+100e-12
  let w1 = a+3.9e-9
  meas tran vq max v(dclk) from=$&w0 to=$&w1
  let tcqr[j] = b-a
  let tcqrx[j] = c-a
  let width[j] = e-b
  let qlow[j] = vq
  let j = j+1
end
let tcq_replica_ps = mean(tcqr)*1e12
let tcq_replica_cross_ps = mean(tcqrx)*1e12
let tcq_diff_ps = tcq_last_ps-tcq_replica_ps
let replica_width_ps = mean(width)*1e12
let replica_low_max_mv = vecmax(qlow)*1e3

* POWER
let tp0 = tx[edge[0]]
let tp1 = tx[edge[2]]
meas tran idiv avg i(vdiv) from=$&tp0 to=$&tp1
meas tran irep avg i(vrep) from=1n to=17n
let power_uw = -idiv*supply*1e6
let power_replica_uw = -irep*supply*1e6

let measure_failures = fail
print f_ring_ghz first_edge period_min period_max high_edges
print tcq_last_ps tcq_last_cross_ps tcq_replica_ps tcq_replica_cross_ps tcq_diff_ps replica_width_ps
print divclk_sync_max_mv divclk_low_max_mv replica_low_max_mv power_uw power_replica_uw measure_failures
.endc
.end
