* ZEBIN test stub: xtalk with a set coupling

* Test stub for benches/xtalk.sp (a test input, not the IP; ideal elements on purpose).
* zebin: ON0 follows SW0 and ON1 stays low ({gates} = 1 holds ON0 low, 2 holds ON1 high).
* OUT = PAD0 + {ki} (PAD1 - PAD0) + {kq} (Q - PAD0) + {drift} (t - 20 us) + {a3} sin(2 pi 3 MHz t),
* where Q is PAD1 through a first-order lag whose pole is at 1 MHz (1 kOhm, 159.15 pF): at 1 MHz,
* Q is PAD1 x (1 - j)/2. So OUT's 1 MHz amplitude is |ki + kq (1 - j)/2| times pin 1's; the drift
* (V/s) and the 3 MHz tone are not at 1 MHz.
.subckt zebin PAD0 PAD1 PAD2 PAD3 SW0 SW1 SW2 SW3 OUT VDD VSS VCORE
BON0 ON0 VSS V = {gates} == 1 ? 0 : v(VDD)*min(max((v(SW0) - 0.4*{vcore})/(0.2*{vcore}), 0), 1)
BON1 ON1 VSS V = {gates} == 2 ? v(VDD) : 0
EB B VSS PAD1 VSS 1
RQ B Q 1k
CQ Q VSS 159.1549431p
BOUT OUT VSS V = v(PAD0) + {ki}*(v(PAD1) - v(PAD0)) + {kq}*(v(Q) - v(PAD0))
+ + {drift}*(time - 20u) + {a3}*sin(6.283185307179586*3e6*time)
.ends zebin
