reference deck: ring oscillator at one bank code, loaded by its neighbours in the core
* CI's unit of CPU time: the ring bench's 5 ns ring deck at tt as it stood at commit adcc5b6 (coarse 23,
* fine 382, trap at 1 ps, its neighbours held as in the ring bench), with that commit's cells. Frozen: it is
* never changed with the design. benches/reference/reference.py fills in the model card and the kit's buffer
* HB1xp67 (read from the kit at run time), and runs it. Generated from that commit's ring deck; not a product file.

* HEADER (tt)
.include $models
.option seed=1
.temp 25
.param vdd=0.7
.param cscale=1.0
.param rscale=1.0
.param cwire=0.15f

* CELLS
* The cells of bench ring
* ringstage
.subckt ringstage IN OUT VDD VSS
N1 OUT IN VSS VSS nmos_slvt l=20n nfin=44 asej={44*1.46e-15} adej={44*1.46e-15} psej={2*(44*27n+54n)} pdej={2*(44*27n+54n)}
N2 OUT IN VDD VDD pmos_slvt l=20n nfin=48 asej={48*1.46e-15} adej={48*1.46e-15} psej={2*(48*27n+54n)} pdej={2*(48*27n+54n)}
C1 OUT VSS {cwire*cscale}
.ends ringstage

* bankcell
.subckt bankcell N EN VBP VDD VSS cbank=0.1f nswitch=1 npullup=1
C1 N X {cbank*cscale}
N1 X EN VSS VSS nmos_lvt l=20n nfin={nswitch} asej={nswitch*1.46e-15} adej={nswitch*1.46e-15} psej={2*(nswitch*27n+54n)} pdej={2*(nswitch*27n+54n)}
N2 X VBP VDD VDD pmos_rvt l=20n nfin={npullup} asej={npullup*1.46e-15} adej={npullup*1.46e-15} psej={2*(npullup*27n+54n)} pdej={2*(npullup*27n+54n)}
C2 X VSS {cwire*cscale}
.ends bankcell

* cellbias
.subckt cellbias VBPC VBPF VDD VSS
N1 VBPF VBPF VDD VDD pmos_rvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)}
R1 VBPF VSS {1e6*rscale}
N2 VBPC VBPC VDD VDD pmos_rvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)}
R2 VBPC VSS {50k*rscale}
C1 VBPF VSS {20f*cscale}
C2 VBPF VSS {cwire*cscale}
C3 VBPC VSS {20f*cscale}
C4 VBPC VSS {cwire*cscale}
.ends cellbias

* codebuf
$kit
.subckt codebuf IN OUT VDD VSS
X1 VSS VDD IN OUT HB1xp67_ASAP7_75t_R
C1 OUT VSS {cwire*cscale}
.ends codebuf

* refbuf
.subckt refbuf REF REFB VDD VSS
N1 MID REF VSS VSS nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)}
N2 MID REF VDD VDD pmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)}
C1 MID VSS {cwire*cscale}
N3 REFB MID VSS VSS nmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={2*(12*27n+54n)} pdej={2*(12*27n+54n)}
N4 REFB MID VDD VDD pmos_slvt l=20n nfin=12 asej={12*1.46e-15} adej={12*1.46e-15} psej={2*(12*27n+54n)} pdej={2*(12*27n+54n)}
C2 REFB VSS {cwire*cscale}
.ends refbuf

* pulsegen
.subckt pulsegen_delay IN OUT VDD VSS
N1 OUT IN LOW VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N2 LOW IN VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N3 OUT IN HIGH VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N4 HIGH IN VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
C1 LOW VSS {cwire*cscale}
C2 HIGH VSS {cwire*cscale}
C3 OUT VSS {cwire*cscale}
.ends pulsegen_delay

.subckt pulsegen REFB INJ_EN PULSE VDD VSS
XD1 REFB W1 VDD VSS pulsegen_delay
XD2 W1 W2 VDD VSS pulsegen_delay
XD3 W2 DLYB VDD VSS pulsegen_delay
N1 PB REFB S1 VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N2 S1 DLYB S2 VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N3 S2 INJ_EN VSS VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N4 PB REFB VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N5 PB DLYB VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N6 PB INJ_EN VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
C1 PB VSS {cwire*cscale}
C2 S1 VSS {cwire*cscale}
C3 S2 VSS {cwire*cscale}
N7 PULSE PB VSS VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N8 PULSE PB VDD VDD pmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)}
C4 PULSE VSS {cwire*cscale}
.ends pulsegen

* injsw
.subckt injsw A B PULSE GATE VSS
N1 A PULSE MID VSS nmos_slvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={2*(24*27n+54n)} pdej={2*(24*27n+54n)}
N2 MID GATE B VSS nmos_slvt l=20n nfin=24 asej={24*1.46e-15} adej={24*1.46e-15} psej={2*(24*27n+54n)} pdej={2*(24*27n+54n)}
C1 MID VSS {cwire*cscale}
.ends injsw

* clkbuf
.subckt clkbuf IN OUT VDD VSS
N1 A IN VSS VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N2 A IN VDD VDD pmos_slvt l=20n nfin=5 asej={5*1.46e-15} adej={5*1.46e-15} psej={2*(5*27n+54n)} pdej={2*(5*27n+54n)}
C1 A VSS {cwire*cscale}
N3 B A VSS VSS nmos_slvt l=20n nfin=14 asej={14*1.46e-15} adej={14*1.46e-15} psej={2*(14*27n+54n)} pdej={2*(14*27n+54n)}
N4 B A VDD VDD pmos_slvt l=20n nfin=16 asej={16*1.46e-15} adej={16*1.46e-15} psej={2*(16*27n+54n)} pdej={2*(16*27n+54n)}
C2 B VSS {cwire*cscale}
N5 C B VSS VSS nmos_slvt l=20n nfin=36 asej={36*1.46e-15} adej={36*1.46e-15} psej={2*(36*27n+54n)} pdej={2*(36*27n+54n)}
N6 C B VDD VDD pmos_slvt l=20n nfin=48 asej={48*1.46e-15} adej={48*1.46e-15} psej={2*(48*27n+54n)} pdej={2*(48*27n+54n)}
C3 C VSS {cwire*cscale}
N7 OUT C VSS VSS nmos_slvt l=20n nfin=108 asej={108*1.46e-15} adej={108*1.46e-15} psej={2*(108*27n+54n)} pdej={2*(108*27n+54n)}
N8 OUT C VDD VDD pmos_slvt l=20n nfin=140 asej={140*1.46e-15} adej={140*1.46e-15} psej={2*(140*27n+54n)} pdej={2*(140*27n+54n)}
C4 OUT VSS {cwire*cscale}
.ends clkbuf

* divider
.subckt divider_cross P N CK VDD VSS
N1 A N VDD VDD pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N2 B P VDD VDD pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N3 A A VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N4 B B VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N5 A B VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N6 B A VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N7 OUT A VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N8 DB B VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N9 DB DB VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N10 OUT DB VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N11 CK1 OUT VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N12 CK1 OUT VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N13 CK2 CK1 VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N14 CK2 CK1 VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N15 CK CK2 VSS VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N16 CK CK2 VDD VDD pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
C1 A VSS {cwire*cscale}
C2 B VSS {cwire*cscale}
C3 DB VSS {cwire*cscale}
C4 OUT VSS {cwire*cscale}
C5 CK1 VSS {cwire*cscale}
C6 CK2 VSS {cwire*cscale}
.ends divider_cross

.subckt divider_flop D RB CK RST Z VDD VSS
N1 P1 D VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N2 P1 RB VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N3 X CK P1 VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N4 X D S1 VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N5 S1 RB VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N6 Y CK VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N7 Y X S2 VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N8 S2 CK VSS VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N9 Y RST VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N10 Z Y VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N11 Z CK S3 VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N12 S3 Y VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
C1 P1 VSS {cwire*cscale}
C2 X VSS {cwire*cscale}
C3 S1 VSS {cwire*cscale}
C4 Y VSS {cwire*cscale}
C5 S2 VSS {cwire*cscale}
C6 S3 VSS {cwire*cscale}
.ends divider_flop

.subckt divider_count D RB CK Q VDD VSS
X1 D RB CK VSS Z VDD VSS divider_flop
N1 Q Z VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N2 Q Z VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
C1 Z VSS {cwire*cscale}
.ends divider_count

.subckt divider_out ZL DIVCLK DIVCLKB VDD VSS
N1 ZL VDD ZD VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N2 ZL VSS ZD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N3 DIVCLK ZD VSS VSS nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)}
N4 DIVCLK ZD VDD VDD pmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)}
N5 QI ZL VSS VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N6 QI ZL VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N7 DIVCLKB QI VSS VSS nmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)}
N8 DIVCLKB QI VDD VDD pmos_slvt l=20n nfin=6 asej={6*1.46e-15} adej={6*1.46e-15} psej={2*(6*27n+54n)} pdej={2*(6*27n+54n)}
N9 QID QI DN VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N10 DN QI VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N11 QID QI DP VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N12 DP QI VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
C1 QID VSS {1f*cscale}
C2 ZD VSS {cwire*cscale}
C3 QI VSS {cwire*cscale}
C4 QID VSS {cwire*cscale}
C5 DN VSS {cwire*cscale}
C6 DP VSS {cwire*cscale}
C7 DIVCLK VSS {cwire*cscale}
C8 DIVCLKB VSS {cwire*cscale}
.ends divider_out

.subckt divider N2 N3 RATIO0 RATIO1 RATIO2 RATIO3 RATIO4 SYNC DIVCLK DIVCLKB VDD VSS REFB
Xcross N3 N2 CKL VDD VSS divider_cross
N1 CKCB CKL VSS VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N2 CKCB CKL VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N3 CKC CKCB VSS VSS nmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)}
N4 CKC CKCB VDD VDD pmos_slvt l=20n nfin=8 asej={8*1.46e-15} adej={8*1.46e-15} psej={2*(8*27n+54n)} pdej={2*(8*27n+54n)}
N5 REFN REFB VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N6 REFN REFB VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N65 SAMPN SYNC SN VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N66 SN REFN VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N67 SN SAMP VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N68 SAMPN SYNC VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N69 SAMPN REFN SP VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N70 SP SAMP VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N71 SAMP SAMPN VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N72 SAMP SAMPN VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N73 SYNCB REFN VDD VDD pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N74 SYNCB SAMP VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N75 SYNCB SAMP CN VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N76 CN REFN VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N77 CLR SYNCB VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N78 CLR SYNCB VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N7 R1B RATIO1 VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N8 R1B RATIO1 VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N9 R2B RATIO2 VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N10 R2B RATIO2 VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
Xq1 D1 SYNCB CKC Q1 VDD VSS divider_count
Xq2 Q1 SYNCB CKC Q2 VDD VSS divider_count
Xq3 Q2 SYNCB CKC Q3 VDD VSS divider_count
Xq4 Q3 SYNCB CKC Q4 VDD VSS divider_count
Xq5 Q4 SYNCB CKC Q5 VDD VSS divider_count
Xq6 Q5 SYNCB CKC Q6 VDD VSS divider_count
Xq7 Q6 SYNCB CKC Q7 VDD VSS divider_count
Xq8 Q7 SYNCB CKC Q8 VDD VSS divider_count
Xq9 Q8 SYNCB CKC Q9 VDD VSS divider_count
N11 Q6 R1B MA1 VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N12 Q6 RATIO1 MA1 VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N13 Q7 RATIO1 MA1 VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N14 Q7 R1B MA1 VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N15 Q8 R1B MA2 VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N16 Q8 RATIO1 MA2 VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N17 Q9 RATIO1 MA2 VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N18 Q9 R1B MA2 VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N19 MA1 RATIO2 TAPA VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N20 MA1 R2B TAPA VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N21 MA2 R2B TAPA VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N22 MA2 RATIO2 TAPA VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N23 Q7 R1B MB1 VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N24 Q7 RATIO1 MB1 VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N25 Q8 RATIO1 MB1 VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N26 Q8 R1B MB1 VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N27 MB1 RATIO2 TAPB VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N28 MB1 R2B TAPB VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N29 Q9 R2B TAPB VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N30 Q9 RATIO2 TAPB VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N31 PF TAPA VDD VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N32 D1 TAPB PF VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N33 D1 RATIO0 PF VDD pmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N34 D1 TAPA VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N35 D1 TAPB NF VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N36 NF RATIO0 VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N37 Q1B Q1 VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N38 Q1B Q1 VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N39 PA ARM VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N40 ARMN Q2 PA VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N41 ARMN Q1B PA VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N42 ARMN ARM VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N43 ARMN Q2 NA VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N44 NA Q1B VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N45 PB CLR VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N46 ARM ARMN PB VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N47 ARM CLR VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N48 ARM ARMN VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
Xlast D1 ARM CKL VSS ZL VDD VSS divider_flop
Xout ZL DIVCLK DIVCLKB VDD VSS divider_out
C2 CKL VSS {cwire*cscale}
C3 CKCB VSS {cwire*cscale}
C4 CKC VSS {cwire*cscale}
C5 SYNCB VSS {cwire*cscale}
C6 R1B VSS {cwire*cscale}
C7 R2B VSS {cwire*cscale}
C8 Q1 VSS {cwire*cscale}
C9 Q2 VSS {cwire*cscale}
C10 Q3 VSS {cwire*cscale}
C11 Q4 VSS {cwire*cscale}
C12 Q5 VSS {cwire*cscale}
C13 Q6 VSS {cwire*cscale}
C14 Q7 VSS {cwire*cscale}
C15 Q8 VSS {cwire*cscale}
C16 Q9 VSS {cwire*cscale}
C17 D1 VSS {cwire*cscale}
C18 MA1 VSS {cwire*cscale}
C19 MA2 VSS {cwire*cscale}
C20 TAPA VSS {cwire*cscale}
C21 MB1 VSS {cwire*cscale}
C22 TAPB VSS {cwire*cscale}
C23 PF VSS {cwire*cscale}
C24 NF VSS {cwire*cscale}
C25 Q1B VSS {cwire*cscale}
C26 PA VSS {cwire*cscale}
C27 NA VSS {cwire*cscale}
C28 ARMN VSS {cwire*cscale}
C29 PB VSS {cwire*cscale}
C30 ARM VSS {cwire*cscale}
C31 ZL VSS {cwire*cscale}
C41 REFN VSS {cwire*cscale}
C42 SAMPN VSS {cwire*cscale}
C43 SAMP VSS {cwire*cscale}
C44 SN VSS {cwire*cscale}
C45 SP VSS {cwire*cscale}
C46 CN VSS {cwire*cscale}
C47 CLR VSS {cwire*cscale}
.ends divider

* divider_flop
.subckt divider_flop D RB CK RST Z VDD VSS
N1 P1 D VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N2 P1 RB VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N3 X CK P1 VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N4 X D S1 VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N5 S1 RB VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N6 Y CK VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N7 Y X S2 VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N8 S2 CK VSS VSS nmos_slvt l=20n nfin=3 asej={3*1.46e-15} adej={3*1.46e-15} psej={2*(3*27n+54n)} pdej={2*(3*27n+54n)}
N9 Y RST VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N10 Z Y VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N11 Z CK S3 VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N12 S3 Y VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
C1 P1 VSS {cwire*cscale}
C2 X VSS {cwire*cscale}
C3 S1 VSS {cwire*cscale}
C4 Y VSS {cwire*cscale}
C5 S2 VSS {cwire*cscale}
C6 S3 VSS {cwire*cscale}
.ends divider_flop

* divider_cross
.subckt divider_cross P N CK VDD VSS
N1 A N VDD VDD pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N2 B P VDD VDD pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N3 A A VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N4 B B VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N5 A B VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N6 B A VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N7 OUT A VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N8 DB B VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N9 DB DB VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N10 OUT DB VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N11 CK1 OUT VSS VSS nmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N12 CK1 OUT VDD VDD pmos_slvt l=20n nfin=1 asej={1*1.46e-15} adej={1*1.46e-15} psej={2*(1*27n+54n)} pdej={2*(1*27n+54n)}
N13 CK2 CK1 VSS VSS nmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N14 CK2 CK1 VDD VDD pmos_slvt l=20n nfin=2 asej={2*1.46e-15} adej={2*1.46e-15} psej={2*(2*27n+54n)} pdej={2*(2*27n+54n)}
N15 CK CK2 VSS VSS nmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
N16 CK CK2 VDD VDD pmos_slvt l=20n nfin=4 asej={4*1.46e-15} adej={4*1.46e-15} psej={2*(4*27n+54n)} pdej={2*(4*27n+54n)}
C1 A VSS {cwire*cscale}
C2 B VSS {cwire*cscale}
C3 DB VSS {cwire*cscale}
C4 OUT VSS {cwire*cscale}
C5 CK1 VSS {cwire*cscale}
C6 CK2 VSS {cwire*cscale}
.ends divider_cross

* RING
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


* SUPPLIES
Vring vring 0 {vdd+0.0}
Vlogic vlogic 0 {vdd+0.0}

* CODE DRIVERS
Vcoarse0 coarse0_src 0 {vdd*1}
Rcoarse0 coarse0_src coarse0_in {1k*rscale}
Xcoarse0 coarse0_in coarse0 vlogic 0 codebuf
Vcoarse1 coarse1_src 0 {vdd*1}
Rcoarse1 coarse1_src coarse1_in {1k*rscale}
Xcoarse1 coarse1_in coarse1 vlogic 0 codebuf
Vcoarse2 coarse2_src 0 {vdd*1}
Rcoarse2 coarse2_src coarse2_in {1k*rscale}
Xcoarse2 coarse2_in coarse2 vlogic 0 codebuf
Vcoarse3 coarse3_src 0 {vdd*0}
Rcoarse3 coarse3_src coarse3_in {1k*rscale}
Xcoarse3 coarse3_in coarse3 vlogic 0 codebuf
Vcoarse4 coarse4_src 0 {vdd*1}
Rcoarse4 coarse4_src coarse4_in {1k*rscale}
Xcoarse4 coarse4_in coarse4 vlogic 0 codebuf
Vcoarse5 coarse5_src 0 {vdd*0}
Rcoarse5 coarse5_src coarse5_in {1k*rscale}
Xcoarse5 coarse5_in coarse5 vlogic 0 codebuf
Vfine0 fine0_src 0 {vdd*0}
Rfine0 fine0_src fine0_in {1k*rscale}
Xfine0 fine0_in fine0 vlogic 0 codebuf
Vfine1 fine1_src 0 {vdd*1}
Rfine1 fine1_src fine1_in {1k*rscale}
Xfine1 fine1_in fine1 vlogic 0 codebuf
Vfine2 fine2_src 0 {vdd*1}
Rfine2 fine2_src fine2_in {1k*rscale}
Xfine2 fine2_in fine2 vlogic 0 codebuf
Vfine3 fine3_src 0 {vdd*1}
Rfine3 fine3_src fine3_in {1k*rscale}
Xfine3 fine3_in fine3 vlogic 0 codebuf
Vfine4 fine4_src 0 {vdd*1}
Rfine4 fine4_src fine4_in {1k*rscale}
Xfine4 fine4_in fine4 vlogic 0 codebuf
Vfine5 fine5_src 0 {vdd*1}
Rfine5 fine5_src fine5_in {1k*rscale}
Xfine5 fine5_in fine5 vlogic 0 codebuf
Vfine6 fine6_src 0 {vdd*1}
Rfine6 fine6_src fine6_in {1k*rscale}
Xfine6 fine6_in fine6 vlogic 0 codebuf
Vfine7 fine7_src 0 {vdd*0}
Rfine7 fine7_src fine7_in {1k*rscale}
Xfine7 fine7_in fine7 vlogic 0 codebuf
Vfine8 fine8_src 0 {vdd*1}
Rfine8 fine8_src fine8_in {1k*rscale}
Xfine8 fine8_in fine8 vlogic 0 codebuf
Vfine9 fine9_src 0 {vdd*0}
Rfine9 fine9_src fine9_in {1k*rscale}
Xfine9 fine9_in fine9 vlogic 0 codebuf

* BIAS AND RING
Xbias vbpc vbpf vring 0 cellbias
Xring n1 n2 n3 coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vbpc vbpf vring 0 ring

* INJECTION PATH
* REF and INJ_EN are held low, so the real pulse generator keeps PULSE low and the switch only loads the ring.
Vref ref_src 0 0
Rref ref_src ref {100*rscale}
Xrefbuf ref refb vlogic 0 refbuf
Vinj inj_src 0 0
Rinj inj_src inj_in {1k*rscale}
Xinjbuf inj_in inj_en vlogic 0 codebuf
Xpulse refb inj_en pulse vlogic 0 pulsegen
Xsw n2 n3 pulse n1 0 injsw

* OUTPUT AND DIVIDER
Xclk n1 clkout vlogic 0 clkbuf
Cspine clkout 0 {100f*cscale}
Xcross n3 n2 divck vlogic 0 divider_cross ; the divider's input comparator, all of the divider that N2 and N3 see

* START
* The ring nodes start at 0.74 vdd on average (ringcodes.START), which leaves the X nodes of the off cells near the level that
* they reach while the ring runs. From there the period is within 0.04 ps of its running value after 3 ns at
* tt, ss and ff (from 0.80 vdd it was 0.21 ps slow at ss after 3 ns).
* N2 and N3 start 8% of vdd apart, because with 2% the operating point failed at ff (coarse 42, fine 470).
.ic v(n1)={0.74*vdd} v(n2)={0.7*vdd} v(n3)={0.78*vdd}

.options method=trap
.tran 1p 5n 0 1p

.control
run
meas tran ring_charge integ i(vring) from=3n to=5n
set wr_singlescale
wrdata reference.txt v(n1)
.endc

.end
