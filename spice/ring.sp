.subckt ring N1 N2 N3 COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 VBPC VBPF VDD VSS
.param cunit=0.69499f ; fine unit cell, 32 LSB

* STAGES
X1 N3 N1 VDD VSS ringstage
X2 N1 N2 VDD VSS ringstage
X3 N2 N3 VDD VSS ringstage

* COARSE BANK
* Capacitors were trimmed on the carries inside the 3.0 to 4.5 GHz band at tt, then scaled with their
* switches so that all cells on reach 3.0 GHz at ff. Pull-ups are binary with the capacitors, one fin for
* about 5 fF, so that every off cell's X settles within about 1 ns at ss (with one fin for 18.6 fF the
* largest cells took 2.5 ns and the ring's period moved 0.8% after a start).
XC0N1 N1 COARSE0 VBPC VDD VSS bankcell cbank=4.97f nswitch=5 npullup=1
XC0N2 N2 COARSE0 VBPC VDD VSS bankcell cbank=4.97f nswitch=5 npullup=1
XC0N3 N3 COARSE0 VBPC VDD VSS bankcell cbank=4.97f nswitch=5 npullup=1
XC1N1 N1 COARSE1 VBPC VDD VSS bankcell cbank=9.59f nswitch=10 npullup=2
XC1N2 N2 COARSE1 VBPC VDD VSS bankcell cbank=9.59f nswitch=10 npullup=2
XC1N3 N3 COARSE1 VBPC VDD VSS bankcell cbank=9.59f nswitch=10 npullup=2
XC2N1 N1 COARSE2 VBPC VDD VSS bankcell cbank=18.81f nswitch=20 npullup=4
XC2N2 N2 COARSE2 VBPC VDD VSS bankcell cbank=18.81f nswitch=20 npullup=4
XC2N3 N3 COARSE2 VBPC VDD VSS bankcell cbank=18.81f nswitch=20 npullup=4
XC3N1 N1 COARSE3 VBPC VDD VSS bankcell cbank=37.28f nswitch=40 npullup=8
XC3N2 N2 COARSE3 VBPC VDD VSS bankcell cbank=37.28f nswitch=40 npullup=8
XC3N3 N3 COARSE3 VBPC VDD VSS bankcell cbank=37.28f nswitch=40 npullup=8
XC4N1 N1 COARSE4 VBPC VDD VSS bankcell cbank=74.23f nswitch=80 npullup=16
XC4N2 N2 COARSE4 VBPC VDD VSS bankcell cbank=74.23f nswitch=80 npullup=16
XC4N3 N3 COARSE4 VBPC VDD VSS bankcell cbank=74.23f nswitch=80 npullup=16
XC5N1 N1 COARSE5 VBPC VDD VSS bankcell cbank=148.1f nswitch=160 npullup=32
XC5N2 N2 COARSE5 VBPC VDD VSS bankcell cbank=148.1f nswitch=160 npullup=32
XC5N3 N3 COARSE5 VBPC VDD VSS bankcell cbank=148.1f nswitch=160 npullup=32

* FINE BANK
* Bits 0 to 4 are trimmed at tt on simulated carries into bit 5. Bits 5 to 9 are built from
* 1 to 16 copies of one unit cell, each with its own switch, pull-up and X node, so their weights are
* binary at every corner whatever the passives do against the transistors.
XF0N1 N1 FINE0 VBPF VDD VSS bankcell cbank=0.072838f nswitch=1 npullup=1
XF0N2 N2 FINE0 VBPF VDD VSS bankcell cbank=0.072838f nswitch=1 npullup=1
XF0N3 N3 FINE0 VBPF VDD VSS bankcell cbank=0.072838f nswitch=1 npullup=1
XF1N1 N1 FINE1 VBPF VDD VSS bankcell cbank=0.10847f nswitch=1 npullup=1
XF1N2 N2 FINE1 VBPF VDD VSS bankcell cbank=0.10847f nswitch=1 npullup=1
XF1N3 N3 FINE1 VBPF VDD VSS bankcell cbank=0.10847f nswitch=1 npullup=1
XF2N1 N1 FINE2 VBPF VDD VSS bankcell cbank=0.16422f nswitch=1 npullup=1
XF2N2 N2 FINE2 VBPF VDD VSS bankcell cbank=0.16422f nswitch=1 npullup=1
XF2N3 N3 FINE2 VBPF VDD VSS bankcell cbank=0.16422f nswitch=1 npullup=1
XF3N1 N1 FINE3 VBPF VDD VSS bankcell cbank=0.25567f nswitch=1 npullup=1
XF3N2 N2 FINE3 VBPF VDD VSS bankcell cbank=0.25567f nswitch=1 npullup=1
XF3N3 N3 FINE3 VBPF VDD VSS bankcell cbank=0.25567f nswitch=1 npullup=1
XF4N1 N1 FINE4 VBPF VDD VSS bankcell cbank=0.41399f nswitch=1 npullup=1
XF4N2 N2 FINE4 VBPF VDD VSS bankcell cbank=0.41399f nswitch=1 npullup=1
XF4N3 N3 FINE4 VBPF VDD VSS bankcell cbank=0.41399f nswitch=1 npullup=1

XF5N1U1 N1 FINE5 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF5N2U1 N2 FINE5 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF5N3U1 N3 FINE5 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1

XF6N1U1 N1 FINE6 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF6N1U2 N1 FINE6 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF6N2U1 N2 FINE6 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF6N2U2 N2 FINE6 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF6N3U1 N3 FINE6 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF6N3U2 N3 FINE6 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1

XF7N1U1 N1 FINE7 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF7N1U2 N1 FINE7 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF7N1U3 N1 FINE7 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF7N1U4 N1 FINE7 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF7N2U1 N2 FINE7 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF7N2U2 N2 FINE7 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF7N2U3 N2 FINE7 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF7N2U4 N2 FINE7 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF7N3U1 N3 FINE7 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF7N3U2 N3 FINE7 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF7N3U3 N3 FINE7 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF7N3U4 N3 FINE7 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1

XF8N1U1 N1 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N1U2 N1 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N1U3 N1 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N1U4 N1 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N1U5 N1 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N1U6 N1 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N1U7 N1 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N1U8 N1 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N2U1 N2 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N2U2 N2 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N2U3 N2 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N2U4 N2 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N2U5 N2 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N2U6 N2 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N2U7 N2 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N2U8 N2 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N3U1 N3 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N3U2 N3 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N3U3 N3 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N3U4 N3 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N3U5 N3 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N3U6 N3 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N3U7 N3 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF8N3U8 N3 FINE8 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1

XF9N1U1 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N1U2 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N1U3 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N1U4 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N1U5 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N1U6 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N1U7 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N1U8 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N1U9 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N1U10 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N1U11 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N1U12 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N1U13 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N1U14 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N1U15 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N1U16 N1 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U1 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U2 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U3 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U4 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U5 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U6 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U7 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U8 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U9 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U10 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U11 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U12 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U13 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U14 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U15 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N2U16 N2 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U1 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U2 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U3 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U4 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U5 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U6 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U7 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U8 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U9 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U10 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U11 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U12 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U13 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U14 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U15 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1
XF9N3U16 N3 FINE9 VBPF VDD VSS bankcell cbank={cunit} nswitch=2 npullup=1

* FIXED LOAD
* Linear capacitance that holds the bare ring near 11 GHz and lowers the supply sensitivity.
C4 N1 VSS {30f*cscale}
C5 N2 VSS {30f*cscale}
C6 N3 VSS {30f*cscale}

* WIRE LOAD
C1 N1 VSS {cwire*cscale}
C2 N2 VSS {cwire*cscale}
C3 N3 VSS {cwire*cscale}

.ends
