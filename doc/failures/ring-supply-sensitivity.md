# Ring supply sensitivity over budget

## Cause

The first ring stage used a stacked pair of 80-fin SLVT devices on each side, to get a longer effective channel against flicker noise. At the 4.0 GHz code the ring bench (schematic-level ngspice) gave 0.169 %/mV between 0.70 and 0.71 V, against a budget of 0.12 %/mV. The stack lowers the gate drive of the upper device, which raises the effective threshold. With ideal loads alone the stacked ring gave 0.152 %/mV and a ring of single devices 0.131 %/mV.

## Fix

The stage now uses single 44-fin and 48-fin devices, and 30 fF of linear capacitance on each node keeps the bank range. The ring bench gives 0.144 %/mV. This still misses the 0.12 %/mV budget, and we do not expect an inverter ring at 0.7 V to meet it without a regulated or current-referenced supply. The failure remains open.
