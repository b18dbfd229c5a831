clkbuf edges, duty cycle and power into the 100 fF spine at 4 GHz

.param period=250p tedge=20p

* SUPPLIES
Vdd vdd 0 {vdd}

* RING NODE STAND-IN
Vring ringsrc 0 pulse(0 {vdd} 0 {tedge} {tedge} {period/2-tedge} {period})
Rring ringsrc n1 {1k*rscale}
C1 n1 0 {cwire*cscale}

* DEVICE UNDER TEST AND SPINE
Xdut n1 out vdd 0 clkbuf
Cspine out 0 {100f*cscale}

.options method=trap
.tran 0.5p 3n 0 1p

.control
set num_threads=1
run
meas tran supply_v find v(vdd) at=0.1n
print supply_v
let low = supply_v*0.2
let high = supply_v*0.8
let half = supply_v*0.5
set low = "$&low"
set high = "$&high"
set half = "$&half"

* ONE CYCLE AFTER SETTLING
meas tran up1_s when v(out)=$half td=2n rise=1
let start = up1_s + 10p
set start = "$&start"
meas tran down_s when v(out)=$half td=$start fall=1
meas tran up2_s when v(out)=$half td=$start rise=1
meas tran rise_s trig v(out) val=$low td=2n rise=1 targ v(out) val=$high td=2n rise=1
meas tran fall_s trig v(out) val=$high td=$start fall=1 targ v(out) val=$low td=$start fall=1
let clkbuf_rise_ps = rise_s*1e12
let clkbuf_fall_ps = fall_s*1e12
let clkbuf_duty_pct = 100*(down_s - up1_s)/(up2_s - up1_s)
let clkbuf_period_ps = (up2_s - up1_s)*1e12
print clkbuf_rise_ps clkbuf_fall_ps clkbuf_duty_pct clkbuf_period_ps

* DELAY AND INPUT CHARGE
meas tran delay_s trig v(n1) val=$half td=2n rise=1 targ v(out) val=$half td=2n rise=1
let clkbuf_delay_ps = delay_s*1e12
print clkbuf_delay_ps
meas tran input_charge_c integ i(vring) from=2n to=2.125n
let clkbuf_cin_ff = -input_charge_c/supply_v*1e15
print clkbuf_cin_ff

* SUPPLY POWER OVER FOUR CYCLES
meas tran supply_charge_c integ i(vdd) from=2n to=3n
let clkbuf_power_mw = -supply_charge_c*supply_v/1n*1e3
print clkbuf_power_mw
.endc

.end
