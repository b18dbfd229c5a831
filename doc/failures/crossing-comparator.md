# Slow crossing comparator in the divider

## Cause

The first crossing clock stage was a current comparator with NMOS inputs on N3 and N2. The ring nodes cross near 0.19 VDD (0.13 V at tt), where those devices are barely on, and the stage took 37 ps from the crossing to CKL. The last flop then came out 11 ps slower than the flop replica, which sees a fast DREF edge at mid-supply.

With PMOS inputs and a plain current-mirror load, the delay from the crossing to CKL still grew from 29.0 ps at 5.7 GHz to 35.1 ps at 2.95 GHz. The ring edges slow down with the period, which brings back part of the period-dependent offset that DR2 removes (Design review, Findings, DR2). Larger input devices (2 to 8 fins) hardly helped, because the delay is set by the slope of the input difference. All figures come from the divider bench, schematic-level ngspice.

## Fix

The comparator has PMOS inputs, which have nearly 0.6 V of gate drive at the crossing. Its first stage is regenerative, with diode loads and a cross-coupled NMOS pair of the same size, and a mirror stage follows. Its delay moves by 1.3 ps between 2.9 and 5.6 GHz.
