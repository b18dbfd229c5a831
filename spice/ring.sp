.subckt ring N1 N2 N3 COARSE0 COARSE1 COARSE2 COARSE3 COARSE4 COARSE5 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 VBP VDD VSS

* STAGES
X1 N3 N1 VDD VSS ringstage
X2 N1 N2 VDD VSS ringstage
X3 N2 N3 VDD VSS ringstage

* COARSE BANK
* Capacitors were trimmed on the carries inside the 3.0 to 4.5 GHz band at tt, then scaled with their
* switches so that all cells on reach 3.0 GHz at ff.
XC0N1 N1 COARSE0 VBP VDD VSS bankcell cbank=4.97f nswitch=5 npullup=1
XC0N2 N2 COARSE0 VBP VDD VSS bankcell cbank=4.97f nswitch=5 npullup=1
XC0N3 N3 COARSE0 VBP VDD VSS bankcell cbank=4.97f nswitch=5 npullup=1
XC1N1 N1 COARSE1 VBP VDD VSS bankcell cbank=9.59f nswitch=10 npullup=1
XC1N2 N2 COARSE1 VBP VDD VSS bankcell cbank=9.59f nswitch=10 npullup=1
XC1N3 N3 COARSE1 VBP VDD VSS bankcell cbank=9.59f nswitch=10 npullup=1
XC2N1 N1 COARSE2 VBP VDD VSS bankcell cbank=18.81f nswitch=20 npullup=1
XC2N2 N2 COARSE2 VBP VDD VSS bankcell cbank=18.81f nswitch=20 npullup=1
XC2N3 N3 COARSE2 VBP VDD VSS bankcell cbank=18.81f nswitch=20 npullup=1
XC3N1 N1 COARSE3 VBP VDD VSS bankcell cbank=37.28f nswitch=40 npullup=2
XC3N2 N2 COARSE3 VBP VDD VSS bankcell cbank=37.28f nswitch=40 npullup=2
XC3N3 N3 COARSE3 VBP VDD VSS bankcell cbank=37.28f nswitch=40 npullup=2
XC4N1 N1 COARSE4 VBP VDD VSS bankcell cbank=74.23f nswitch=80 npullup=4
XC4N2 N2 COARSE4 VBP VDD VSS bankcell cbank=74.23f nswitch=80 npullup=4
XC4N3 N3 COARSE4 VBP VDD VSS bankcell cbank=74.23f nswitch=80 npullup=4
XC5N1 N1 COARSE5 VBP VDD VSS bankcell cbank=148.1f nswitch=160 npullup=8
XC5N2 N2 COARSE5 VBP VDD VSS bankcell cbank=148.1f nswitch=160 npullup=8
XC5N3 N3 COARSE5 VBP VDD VSS bankcell cbank=148.1f nswitch=160 npullup=8

* FINE BANK
* Capacitors are trimmed on simulated carries at tt, because the wire and junction load on each X node does
* not scale with the bit. Bits 4 to 9 carry 0.36 to 0.42 fF per switch fin, so the switch RC takes the same
* share of each of them at every corner.
XF0N1 N1 FINE0 VBP VDD VSS bankcell cbank=0.072838f nswitch=1 npullup=1
XF0N2 N2 FINE0 VBP VDD VSS bankcell cbank=0.072838f nswitch=1 npullup=1
XF0N3 N3 FINE0 VBP VDD VSS bankcell cbank=0.072838f nswitch=1 npullup=1
XF1N1 N1 FINE1 VBP VDD VSS bankcell cbank=0.10847f nswitch=1 npullup=1
XF1N2 N2 FINE1 VBP VDD VSS bankcell cbank=0.10847f nswitch=1 npullup=1
XF1N3 N3 FINE1 VBP VDD VSS bankcell cbank=0.10847f nswitch=1 npullup=1
XF2N1 N1 FINE2 VBP VDD VSS bankcell cbank=0.16422f nswitch=1 npullup=1
XF2N2 N2 FINE2 VBP VDD VSS bankcell cbank=0.16422f nswitch=1 npullup=1
XF2N3 N3 FINE2 VBP VDD VSS bankcell cbank=0.16422f nswitch=1 npullup=1
XF3N1 N1 FINE3 VBP VDD VSS bankcell cbank=0.25567f nswitch=1 npullup=1
XF3N2 N2 FINE3 VBP VDD VSS bankcell cbank=0.25567f nswitch=1 npullup=1
XF3N3 N3 FINE3 VBP VDD VSS bankcell cbank=0.25567f nswitch=1 npullup=1
XF4N1 N1 FINE4 VBP VDD VSS bankcell cbank=0.41399f nswitch=1 npullup=1
XF4N2 N2 FINE4 VBP VDD VSS bankcell cbank=0.41399f nswitch=1 npullup=1
XF4N3 N3 FINE4 VBP VDD VSS bankcell cbank=0.41399f nswitch=1 npullup=1
XF5N1 N1 FINE5 VBP VDD VSS bankcell cbank=0.69499f nswitch=2 npullup=1
XF5N2 N2 FINE5 VBP VDD VSS bankcell cbank=0.69499f nswitch=2 npullup=1
XF5N3 N3 FINE5 VBP VDD VSS bankcell cbank=0.69499f nswitch=2 npullup=1
XF6N1 N1 FINE6 VBP VDD VSS bankcell cbank=1.2214f nswitch=3 npullup=1
XF6N2 N2 FINE6 VBP VDD VSS bankcell cbank=1.2214f nswitch=3 npullup=1
XF6N3 N3 FINE6 VBP VDD VSS bankcell cbank=1.2214f nswitch=3 npullup=1
XF7N1 N1 FINE7 VBP VDD VSS bankcell cbank=2.2471f nswitch=6 npullup=1
XF7N2 N2 FINE7 VBP VDD VSS bankcell cbank=2.2471f nswitch=6 npullup=1
XF7N3 N3 FINE7 VBP VDD VSS bankcell cbank=2.2471f nswitch=6 npullup=1
XF8N1 N1 FINE8 VBP VDD VSS bankcell cbank=4.2648f nswitch=11 npullup=1
XF8N2 N2 FINE8 VBP VDD VSS bankcell cbank=4.2648f nswitch=11 npullup=1
XF8N3 N3 FINE8 VBP VDD VSS bankcell cbank=4.2648f nswitch=11 npullup=1
XF9N1 N1 FINE9 VBP VDD VSS bankcell cbank=8.2973f nswitch=22 npullup=1
XF9N2 N2 FINE9 VBP VDD VSS bankcell cbank=8.2973f nswitch=22 npullup=1
XF9N3 N3 FINE9 VBP VDD VSS bankcell cbank=8.2973f nswitch=22 npullup=1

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
