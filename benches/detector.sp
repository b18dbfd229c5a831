detector decision, offset, clock-to-EARLY delay and power

* EDGE TIMING
* offset and preset are DIVCLK minus CLK at the sources, in seconds. pol=1 turns DIVCLK
* into a falling edge at the decision, for the symmetry check.
.param offset=-10p preset=100p pol=0
.param tedge=15p t1=0.5n t2=2.5n t3=4.5n t4=6.5n
.param low={vdd*pol} high={vdd*(1-pol)}

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vddload 0 {vdd}
Vdummy vdummy 0 {vdd}

* CLOCK AND INPUTS
Vclk clksrc 0 pwl(0 0 {t1-tedge/2} 0 {t1+tedge/2} {vdd} {t2-tedge/2} {vdd} {t2+tedge/2} 0
+ {t3-tedge/2} 0 {t3+tedge/2} {vdd} {t4-tedge/2} {vdd} {t4+tedge/2} 0)
Rclk clksrc clk {1k*rscale}
Vclkb clkbsrc 0 pwl(0 {vdd} {t1-tedge/2} {vdd} {t1+tedge/2} 0 {t2-tedge/2} 0 {t2+tedge/2} {vdd}
+ {t3-tedge/2} {vdd} {t3+tedge/2} 0 {t4-tedge/2} 0 {t4+tedge/2} {vdd})
Rclkb clkbsrc clkb {1k*rscale}
Vdiv divsrc 0 pwl(0 {low} {t1+preset-tedge/2} {low} {t1+preset+tedge/2} {high} {t2-tedge/2} {high} {t2+tedge/2} {low}
+ {t3+offset-tedge/2} {low} {t3+offset+tedge/2} {high} {t4-tedge/2} {high} {t4+tedge/2} {low})
Rdiv divsrc divclk {1k*rscale}
Vdivb divbsrc 0 pwl(0 {high} {t1+preset-tedge/2} {high} {t1+preset+tedge/2} {low} {t2-tedge/2} {low} {t2+tedge/2} {high}
+ {t3+offset-tedge/2} {high} {t3+offset+tedge/2} {low} {t4-tedge/2} {low} {t4+tedge/2} {high})
Rdivb divbsrc divclkb {1k*rscale}
C1 clk 0 {cwire*cscale}
C2 divclk 0 {cwire*cscale}
C3 divclkb 0 {cwire*cscale}
C6 clkb 0 {cwire*cscale}

* DEVICE UNDER TEST
Xdut clk divclk divclkb early vdd 0 detector

* DUMMY DETECTOR
* Wired as Xdetdummy in the core, so each clock pin carries the other detector's clock or input gate.
* It has its own supply to keep it out of the power figure.
Xdummy divclk clk clkb earlydummy vdummy 0 detector
N3 earlydummyb earlydummy 0 0 nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N4 earlydummyb earlydummy vdummy vdummy pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
C7 earlydummy 0 {cwire*cscale}
C8 earlydummyb 0 {cwire*cscale}

* LOGIC INPUT LOAD
N1 earlyb early 0 0 nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N2 earlyb early vddload vddload pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
C4 early 0 {cwire*cscale}
C5 earlyb 0 {cwire*cscale}

.options method=trap
* The step is held to 0.8 ps because with 1 ps about half the runs abort at the last time point.
.tran 0.5p 8.6n 0 0.8p

.control
set num_threads=1
op
let supply_v = v(vdd)
print supply_v

* BALANCE POINT
* Bisection on the source offset, 12 runs from a bracket of +-20 ps, EARLY preset low by the
* first edge. Control vectors live in one plot only, so running values are kept in variables.
alterparam preset = 100e-12
set lo = -20e-12
set hi = 20e-12
set count = 0
while $count < 12
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam offset = $mid
  reset
  run
  meas tran supply_v find v(vdd) at=0.1n
  meas tran early_end_v find v(early) at=8.4n
  if early_end_v > supply_v/2
    set lo = "$mid"
  else
    set hi = "$mid"
  end
  let next = $count + 1
  set count = "$&next"
end
let balance = ($lo + $hi)/2
set balance = "$&balance"
alterparam offset = $balance
reset
run
meas tran supply_v find v(vdd) at=0.1n
let half = supply_v/2
set half = "$&half"
meas tran skew_rise_s trig v(clk) val=$half rise=2 targ v(divclk) val=$half rise=2
let detector_offset_ps = skew_rise_s*1e12
print detector_offset_ps
set offset_rise = "$&detector_offset_ps"

* DECISIONS AROUND THE BALANCE POINT
* The first edge presets EARLY to the opposite of the expected answer, so every case must toggle.
set wrong = 0
set tcq_1ps = 0
set tcq_10ps = 0
foreach step -10e-12 -2e-12 -1e-12 1e-12 2e-12 10e-12
  if $step < 0
    set expected = 1
    alterparam preset = 100e-12
  else
    set expected = 0
    alterparam preset = -100e-12
  end
  let offset_now = $balance + $step
  set offset_now = "$&offset_now"
  alterparam offset = $offset_now
  reset
  run
  meas tran supply_v find v(vdd) at=0.1n
  let half = supply_v/2
  set half = "$&half"
  meas tran early_min_v min v(early) from=4.7n to=8.6n
  meas tran early_max_v max v(early) from=4.7n to=8.6n
  let decision = -1
  if early_min_v > half
    let decision = 1
  end
  if early_max_v < half
    let decision = 0
  end
  if decision <> $expected
    let sum = $wrong + 1
    set wrong = "$&sum"
  end
  if $expected = 1
    meas tran tcq_s trig v(clk) val=$half rise=2 targ v(early) val=$half td=4.4n rise=1
  else
    meas tran tcq_s trig v(clk) val=$half rise=2 targ v(early) val=$half td=4.4n fall=1
  end
  let step_ps = $step*1e12
  let tcq_ps = tcq_s*1e12
  echo "balance $&step_ps ps: EARLY $&decision, expected $expected, CLK to EARLY $&tcq_ps ps"
  if abs(step_ps) < 1.5
    if tcq_ps > $tcq_1ps
      set tcq_1ps = "$&tcq_ps"
    end
  end
  if abs(step_ps) > 5
    if tcq_ps > $tcq_10ps
      set tcq_10ps = "$&tcq_ps"
    end
  end
end
let detector_wrong = $wrong
let detector_clk_to_early_1ps_ps = $tcq_1ps
let detector_clk_to_early_10ps_ps = $tcq_10ps
print detector_wrong
print detector_clk_to_early_1ps_ps
print detector_clk_to_early_10ps_ps

* POWER OVER ONE REFERENCE PERIOD
meas tran detector_charge_c integ i(vdd) from=4.4n to=8.4n
let detector_power_uw = -detector_charge_c*supply_v/4e-9*1e6
print detector_power_uw

* PIN LOADS
* Charge drawn over the last CLK and DIVCLK rising edges, with the bench wire on each pin.
meas tran clk_charge_c integ i(vclk) from=4.45n to=4.7n
meas tran div_charge_c integ i(vdiv) from=4.45n to=4.7n
let detector_clk_cin_ff = -clk_charge_c/supply_v*1e15
let detector_inp_cin_ff = -div_charge_c/supply_v*1e15
print detector_clk_cin_ff detector_inp_cin_ff

* SYMMETRY CHECK
* Same bisection with DIVCLK falling at the decision. Here EARLY high means DIVCLK was still high.
alterparam pol = 1
alterparam preset = 100e-12
set lo = -20e-12
set hi = 20e-12
set count = 0
while $count < 12
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  alterparam offset = $mid
  reset
  run
  meas tran supply_v find v(vdd) at=0.1n
  meas tran early_end_v find v(early) at=8.4n
  if early_end_v > supply_v/2
    set hi = "$mid"
  else
    set lo = "$mid"
  end
  let next = $count + 1
  set count = "$&next"
end
let mid = ($lo + $hi)/2
set mid = "$&mid"
alterparam offset = $mid
reset
run
meas tran supply_v find v(vdd) at=0.1n
let half = supply_v/2
set half = "$&half"
meas tran skew_fall_s trig v(clk) val=$half rise=2 targ v(divclk) val=$half fall=2
let detector_fall_offset_ps = skew_fall_s*1e12
let detector_skew_ps = $offset_rise - detector_fall_offset_ps
print detector_fall_offset_ps
print detector_skew_ps
.endc

.end
