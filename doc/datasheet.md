# ZEBIN datasheet

## Description

ZEBIN is the analog input path of a 3.3 V microcontroller's 12-bit ADC on IHP SG13G2. It takes one
of four pins, through secondary ESD protection and a T-switch channel mux, to a rail-to-rail
unity-gain buffer that drives the ADC's 5 pF sampling capacitor. The buffer's input stage is a pair
of complementary differential pairs whose currents pass a maximum-current selection in each branch
(after Eltawil and Soliman, "A Low-Voltage Low-Power Rail-to-Rail Constant gm Transconductance
Amplifier", sections II.A-II.C), so its gm moves by less than 9 % from 0.1 V to VDD-0.1 V. A small
synchronous block, zebin_ctrl, selects the channel with a break before make and tells you when the
output has settled.

ZEBIN has no trim: every offset figure on this page is untrimmed. All devices are sg13_hv MOS, the
resistors rppd and the capacitors cap_cmim. The input stage, zebin_core, is drawn; every other block
is a schematic with estimated wire loads.

## Pins

The top level, zebin (design/zebin.sp):

| Pin | Direction | Type | Range and notes |
|---|---|---|---|
| PAD0-PAD3 | in | analog | 0 V to VDD, from a source of 10 kOhm or less. Each pin has an rppd of about 3 kOhm and two clamps; you provide the primary protection (the kit's pad and diodevdd_2kv / diodevss_2kv). An unselected pin sees an open switch with its middle node grounded. |
| SW0-SW3 | in | digital, VCORE domain | 0 V or VCORE; 1 closes the channel. At most one high: drive them from zebin_ctrl's sw[3:0]. Every channel stays open while VCORE is absent at power-up, and a channel that is on opens within 1 us when VCORE is lost. |
| OUT | out | analog | 0.2 V to VDD-0.2 V with the loop's gain held; drives the ADC's 5 pF sampling capacitor. |
| VDD | supply | power | 3.0 V to 3.6 V; 204 uA at tt, 269 uA at most (ff, 3.6 V, 85 C). |
| VSS | supply | ground | 0 V. |
| VCORE | supply | power | 1.08 V to 1.32 V, the logic's supply; feeds the level shifters' input side only. |

The control logic, zebin_ctrl (rtl/zebin_ctrl.sv), runs on VCORE:

| Pin | Direction | Type | Range and notes |
|---|---|---|---|
| clk | in | digital | 50 MHz; SETTLE = 100 clocks gives 2 us from a switch closing to rdy. |
| rst_n | in | digital | Low resets at once (sw = 0 before any clock); the release takes two clocks. Hold it low while VCORE rises. |
| en | in | digital | High requests channel ch; low opens every switch at the next clock. |
| ch[1:0] | in | digital | The requested channel, 0 to 3. |
| sw[3:0] | out | digital | One-hot or zero (1 = closed); to SW0-SW3. A new channel or a rising en opens every switch for one clock first. |
| rdy | out | digital | High while the connected channel is ch and SETTLE clocks have passed; low at once when en falls or ch changes. |

Offset sign everywhere: offset = OUT minus the pin's source.

## Default conditions

Unless a row says otherwise: VDD 3.3 V and VCORE 1.2 V, 27 C, process tt; the pin driven from 10
kOhm with 10 ns edges; OUT loaded by 5 pF (a 57.7 um square cap_cmim); the other pins at VDD/2, each
through 10 kOhm; the three test common modes 0.2 V, VDD/2 and VDD-0.2 V; clk 50 MHz. Figures hold at
three corners:

| Corner | Process | VDD | Temperature | Resistors, capacitors | VCORE |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical | 1.2 V |
| ss_3v0_m40 | ss | 3.0 V | -40 C | wcs | 1.08 V |
| ff_3v6_85 | ff | 3.6 V | 85 C | bcs | 1.32 V |

The leakage row is taken at 85 C and 3.6 V at every corner. Seven crossings of these ranges (slow
and hot, fast and cold at low supply, sf and fs, passives against transistors) were run once outside
CI; every row held there except the supply current at ff, 3.0 V, 85 C (261 uA), a row that the
specification sets at typical only (the record "ZEBIN crossings", made by `make crossings`).

## Results

Every figure is from the CI run (`make test`) on commit 468f25e (repeated on c9a8a9c with the
same figures) unless its row says otherwise, and
is the worst over the corners and common modes of its row. "Extracted core" means zebin_core from
its extracted layout (capacitance only) with every other block from its schematic; "schematic" means
every block from its schematic.

| Row | Limit | Value | Where | Netlist | Run |
|---|---|---|---|---|---|
| Input offset sigma, worst cm (30 samples a cm) | <= 2.5 mV | 1.30 mV | tt, cm 0.2 V | extracted core | CI 468f25e |
| Input offset sigma, schematic | <= 2.5 mV | 1.44 mV | tt, cm VDD-0.2 V | schematic | CI 468f25e |
| Offset sigma at the hand-over cm (30 samples a corner) | <= 2.5 mV | 1.14 mV | ss | extracted core | CI 468f25e |
| Offset step across the hand-over, sigma (printed) | (2.5 mV) | 1.54 mV | tt | extracted core | CI 468f25e |
| gm ripple, cm 0.1 V to VDD-0.1 V | <= 15 % | 8.53 % | ff | extracted core | CI 468f25e |
| gm ripple, schematic | <= 15 % | 8.54 % | ff | schematic | CI 468f25e |
| gm ripple, each of 10 mismatch samples | <= 15 % | 8.41 % | tt, sample 5 | extracted core | CI 468f25e |
| Settling of 0.5 V steps to 0.5 mV | <= 1000 ns | 352 ns | ss | extracted core | CI 468f25e |
| Settling across the hand-over, VDD-0.7 V to VDD-1.2 V | <= 1000 ns | 708 ns | ss | extracted core | CI 468f25e |
| Phase margin into 5 pF, three cm | >= 55 deg | 62.6 deg | ff, cm VDD-0.2 V | extracted core | CI 468f25e |
| Loop gain-bandwidth, from the model bench's block run | <= 9 MHz | 6.33 MHz | ff (4.66 MHz ss, 5.31 MHz tt) | extracted core | CI 468f25e |
| Pad leakage, channel off and on | <= 5 nA | 2.50 nA | ff, 85 C, 3.6 V | schematic | CI 468f25e |
| Pin current with VCORE absent | <= 5 nA | 1.54 nA | ff | schematic | CI 468f25e |
| Channel open after VCORE is lost (VCORE falls in 1 us) | <= 10 us | 0.83 us | ff | schematic | CI 468f25e |
| Supply current at typical, worst cm | <= 250 uA | 204 uA | tt | extracted core | CI 468f25e |
| HBM +1 kV: node above VDD | <= 1.0 V | 0.88 V | ss | schematic | CI 468f25e |
| HBM -1 kV: node below VSS | >= -1.0 V | -0.76 V | ss | schematic | CI 468f25e |
| Whole circuit scanned by the logic, error at rdy | <= 0.8 mV | 0.011 mV | tt | extracted core | CI 468f25e |
| Whole circuit scanned by the logic, error at rdy, every corner | <= 0.8 mV | 0.086 mV | ff | extracted core | CI 468f25e |
| Scan with rail pins at ss, -40 C, 3.6 V | <= 0.8 mV | 0.008 mV | ss, 3.6 V | extracted core | CI 468f25e |
| Break-before-make gap in the scan | >= 1 ns | 17.5 ns | ss | extracted core | CI 468f25e |
| Break-before-make gap, 10 mismatch samples | >= 1 ns | 18.06 ns | tt, sample 4 | schematic | CI 468f25e |
| Start-up after a 1 us or 100 us supply ramp | <= 10 us | 1.23 us | tt, 1 us ramp | extracted core | CI 468f25e |
| Stretch: crosstalk, off pin 1 Vpp 1 MHz | <= -66 dB | -89.3 dB | ss | schematic, estimated route coupling | CI 468f25e |
| Model against transistors, settling (model_settling) | <= 15 % | 13.6 % | ff (10.7 % ss, 12.0 % tt) | model, fitted from extracted-core block runs | CI 468f25e |
| Stretch: THD, 2 Vpp 10 kHz at VDD/2 (thd) | <= -60 dB | -85.9 dB | ss (-96.2 dB tt) | model, fitted from extracted-core block runs | CI 468f25e |
| Logic: failures of its self-checking bench (logic_bench) | 0 | 0 | Icarus, the model at tt | RTL with the model | CI 468f25e |
| Logic: unknown outputs after reset (logic_reset) | 0 | 0 | Icarus | RTL | CI 468f25e |
| Logic flow: routing violations (flow_violations) | 0 | 0 | stock OpenROAD flow, 50 MHz | routed logic | CI 468f25e |
| Logic flow: worst slack at the slow corner, 5 % derate (flow_slack_slow) | >= 0 ns | 0.336 ns (hold; setup 10.97 ns) | slow_1p08V_125C | routed logic | CI 468f25e |
| Logic flow: worst slack at the fast corner, 5 % derate (flow_slack_fast) | >= 0 ns | 0.113 ns (hold; setup 11.46 ns) | fast_1p32V_m40C | routed logic | CI 468f25e |

Other figures of the same run, with no row: the loop's unity-gain frequency is 4.7 to 6.7 MHz, and
the input stage's gm is 126.7 uS on average at tt. The supply current at the other corners, 269 uA
at ff (3.6 V, 85 C) and 154 uA at ss (3.0 V, -40 C), comes from `signoff sim signoff/zebin.toml idd`
outside CI on the same commit, extracted core. The model's parameters at each corner (Ron, gm of
each pair, hand-over, slew, GBW, poles) are printed by the model bench beside its figure; the
README's results list them.

## Curves

`make curves` runs the benches below into build/curves/ (about 11 minutes on two cores) and draws
these pictures with scripts/curves.py, which generates them; do not edit them by hand. Every curve
is from schematic blocks with the extracted core, at the default conditions unless its caption says
otherwise. The pictures here come from `make curves` on commit 44d3541, whose circuit (design/) is the
one of the CI run on 468f25e; its runs gave that run's figures (gm
ripple 8.53 % at ff, settling 352 ns and 708 ns at ss, phase margin 62.6 deg at ff, leakage 2.50 nA,
offset sigma 1.30 mV at cm 0.2 V).

![gm against common mode](curve_gm.png)

Input-stage gm against the common mode at the three corners (make curves, run build/curves/gm:
`signoff sim signoff/zebin.toml gm`, schematic blocks with the extracted core). The step 0.9 V to
1.0 V below VDD is the hand-over from the p pair to the n pair; the ripple is 4.4 % at tt, 5.4 % at
ss and 8.5 % at ff.

![Step response](curve_settle.png)

The output's change after each of the settle bench's four 0.5 V steps, at the three corners (make
curves, run build/curves/settle: `signoff sim signoff/zebin.toml settle`, schematic blocks with the
extracted core). The fourth step crosses the input stage's hand-over.

![Settling error](curve_settle_error.png)

The same runs as the settling error, |OUT - final| against time, with the 0.5 mV band dashed. The
step across the hand-over leaves a slow tail near 0.5 mV at ss (708 ns to the band), while the other
steps are inside it by 352 ns at every corner.

![Loop gain](curve_loop.png)

Loop gain T = -v(OUT)/v(INM) and its phase into 5 pF at the three common modes at tt, and the other
corners' case of least phase margin, 62.6 deg at ff, cm VDD-0.2 V (make curves, run build/curves/pm:
`signoff sim signoff/zebin.toml pm`, schematic blocks with the extracted core). The unity-gain
frequency is 4.7 MHz at ss to 6.7 MHz at ff.

![Leakage against pin voltage](curve_leak.png)

Current into PAD0 against the pin's source voltage at ff, 85 C, 3.6 V, channel 0 off (rising sweep)
and on (falling sweep), each point the largest over the last quarter of a 4 us hold; the kit's
primary diodes are outside the figure. The current flows out of the pin up to 3.5 V, most at 0 V
(the clamps' junctions to VDD), and into it at VDD (make curves, run build/curves/leak: `signoff sim
signoff/zebin.toml leak --corner ff_3v6_85`, schematic blocks with the extracted core).

![Offset histogram](curve_offset.png)

Offset of 30 mismatch samples at each of the three common modes at tt, with signoff's sigma of each
(make curves, run build/curves/offset: `signoff sim signoff/zebin.toml offset --samples 30`,
schematic blocks with the extracted core).

## Layout

![zebin_core layout](zebin_core_layout.png)

The drawn input stage, zebin_core: 91.8 um x 163.2 um, 30 devices, 705 fF of extracted wiring; the
picture is made by layout/zebin_core.py (`make layout`). From the bottom: the selection cells, the
fold sinks and cascodes, the n pair (ABBA, dummies at both ends) with its tail, the n-side sense
mirrors, the unfold sources and the p tail, and the p pair (ABBA, dummies, its own n-well). DRC is
clean and LVS matches (CI run on commit 468f25e).

## Error budget for a 12-bit input

One LSB is VDD/4096: 0.806 mV at 3.3 V (0.732 mV at 3.0 V, 0.879 mV at 3.6 V). The budget adds the
random terms in root sum of squares, at 1 and at 3 sigma, and the systematic terms linearly, each at
its worst corner; it is in mV and in LSB at 3.3 V.

| Term | Kind | Figure | Where | Run | mV | LSB |
|---|---|---|---|---|---|---|
| Offset, sigma | random | 1.30 mV | tt, cm 0.2 V, extracted core | CI 468f25e | 1.30 | 1.61 |
| Offset step at the hand-over, sigma | random | 1.54 mV | tt, extracted core | CI 468f25e | 1.54 | 1.91 |
| Random terms, RSS at 1 sigma | | | | | 2.02 | 2.50 |
| Random terms, RSS at 3 sigma | | | | | 6.05 | 7.50 |
| Settling error at rdy (scan, every corner) | systematic | 0.086 mV | ff, extracted core | CI 468f25e | 0.086 | 0.11 |
| Leakage through the 10 kOhm source | systematic | 2.50 nA x 10 kOhm | ff, 85 C, 3.6 V, schematic | CI 468f25e | 0.025 | 0.03 |
| Crosstalk from an off pin, 1 Vpp at 1 MHz | systematic | -89.3 dB: 34 uVpp | ss, schematic | CI 468f25e | 0.017 (peak) | 0.02 |
| Systematic terms, added | | | | | 0.128 | 0.16 |
| **Total at 1 sigma** | | | | | **2.14** | **2.66** |
| **Total at 3 sigma** | | | | | **6.17** | **7.66** |

The untrimmed offset is larger than 1 LSB: 1.30 mV sigma is 1.6 LSB, so one part in a few hundred is
off by 3.9 mV (4.8 LSB) or more, and ZEBIN has no trim to take it out. It meets the specification's
limit of 2.5 mV sigma with margin, but if you need better than about 5 LSB of absolute accuracy,
calibrate the offset in the system, for example by converting a known voltage through a spare pin.
Such a calibration removes the offset at one common mode only: the offset moves with the common
mode, and jumps by 1.54 mV sigma where the input stage hands over from the p pair to the n pair near
VDD-1.0 V, so that step stays as a local error in the transfer curve.

The budget counts the step beside the offset, which is pessimistic for one conversion: the offset at
any one input is the offset sigma alone (1.14 mV at the hand-over itself), and the step matters when
you compare conversions on either side of the hand-over. Without the step the total is 1.43 mV (1.8
LSB) at 1 sigma and 4.03 mV (5.0 LSB) at 3 sigma. The systematic terms overlap: the scan's error at
rdy already holds the nominal circuit's offset and its own pin's leakage at that corner, so adding
leakage again counts it twice. All the systematic terms together stay below 0.2 LSB; the random
offset decides the budget.

Not in the budget: noise (ngspice's devices are silent in a transient, and no .noise run was made
for this page), the ADC's own errors, and sources above 10 kOhm (leakage error grows with the
source: 5 nA, the leakage limit, through 100 kOhm would be 0.5 mV).
