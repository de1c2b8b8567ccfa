# ZEBIN datasheet

## Description

ZEBIN is the analog input path of a 3.3 V microcontroller's 12-bit ADC on IHP SG13G2. It takes one
of four pins, through secondary ESD protection and a T-switch channel mux, to a rail-to-rail
unity-gain buffer that drives the ADC's 5 pF sampling capacitor. The buffer's input stage is a pair
of complementary differential pairs whose currents pass a maximum-current selection in each branch
(after Eltawil and Soliman, "A Low-Voltage Low-Power Rail-to-Rail Constant gm Transconductance
Amplifier", sections II.A-II.C), so its gm moves by at most 9 % from 0.1 V to VDD-0.1 V. A small
synchronous block, zebin_ctrl, selects the channel with a break before make and tells you when the
output has settled. A change onto a pin near the hand-over (about VDD-0.95 V) can still be outside
the 0.5 mV band at rdy on some parts at the slow corner and 85 C.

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
| VDD | supply | power | 3.0 V to 3.6 V; 236 uA at tt, 312 uA at most (ff, 3.6 V, 85 C). |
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
kOhm with 10 ns edges, each pin loaded by 5 pF (cap_cmim) of pad, package and board; OUT loaded by 5
pF (a 57.7 um square cap_cmim); the other pins at VDD/2, each through 10 kOhm; the three test common
modes 0.2 V, VDD/2 and VDD-0.2 V; clk 50 MHz. Figures hold at three corners:

| Corner | Process | VDD | Temperature | Resistors, capacitors | VCORE |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 27 C | typical | 1.2 V |
| ss_3v0_m40 | ss | 3.0 V | -40 C | wcs | 1.08 V |
| ff_3v6_85 | ff | 3.6 V | 85 C | bcs | 1.32 V |

The leakage row is taken at 85 C and 3.6 V at every corner. Seven crossings of these ranges (slow
and hot, fast and cold at low supply, sf and fs, passives against transistors) were run once outside
CI; every row held there except the supply current at ff, 3.0 V, 85 C (301 uA), a row that the
specification sets at typical only (the record "ZEBIN crossings", made by `make crossings`).

## Results

Every figure is from the CI run (`make test`) on commit ac4b5cf unless its row says otherwise, and is
the worst over the corners and common modes of its row. "Extracted core" means zebin_core from its
extracted layout (capacitance only, with its n-wells' junctions) and every other block from its
schematic; "schematic" means every block from its schematic. Range is the lowest to the highest
value over the row's corners, common modes or samples, in the Value's unit. The printed name is the row's
name in signoff's output and in signoff/pending. Rows marked unmet miss their limit and stand in
signoff/pending with their reasons.

| Row (printed name) | Limit | Value | Where | Range | Netlist |
|---|---|---|---|---|---|
| Input offset sigma, worst cm (30 samples a cm) (offset_sigma) | <= 2.5 mV | 1.39 mV | tt, cm VDD-0.2 V | 1.16 to 1.39 | extracted core |
| Input offset sigma, schematic (offset_sigma_schematic) | <= 2.5 mV | 1.34 mV | tt, cm VDD-0.2 V | 0.92 to 1.34 | schematic |
| Input offset without mismatch, three cm (printed) (offset_nominal) | (-2.5 to 2.5 mV) | -3.6 uV | tt, cm VDD/2 | -3.6 to -3.2 uV | extracted core |
| Offset sigma at the hand-over cm (30 samples a corner) (handover_offset) | <= 2.5 mV | 1.22 mV | ss | 1.10 to 1.22 | extracted core |
| Offset step across the hand-over, sigma (printed) (handover_step) | (2.5 mV) | 1.24 mV | ff | 1.15 to 1.24 | extracted core |
| gm ripple, cm 0.1 V to VDD-0.1 V (gm_ripple) | <= 15 % | 8.97 % | ff | 5.47 (tt) to 8.97 | extracted core |
| gm ripple, schematic (gm_ripple_schematic) | <= 15 % | 8.97 % | ff | 5.47 to 8.97 | schematic |
| gm ripple of the drawn core alone (core_gm_ripple) | <= 15 % | 8.97 % | ff | 5.47 to 8.97 | extracted core |
| gm ripple, each of 10 mismatch samples (gm_ripple_mismatch) | <= 15 % | 9.83 % | tt, sample 6 | 3.54 to 9.83 | extracted core |
| Settling of 0.5 V steps to 0.5 mV (settling) | <= 1000 ns | 504 ns | ss | 374 to 504 | extracted core |
| Settling across the hand-over, VDD-0.7 V to VDD-1.2 V (settling_handover) | <= 1000 ns | 479 ns | ss | 366 to 479 | extracted core |
| Settling of steps that end 20 and 50 mV past each cell's hand-over, both ways, with 5 pF on the pin; with the pad's own capacitance alone, a 0.5 V step down to 20 mV below the hand-over takes over 1000 ns at ss (settling_near_handover) | <= 1000 ns | 859 ns | ss (440 ns tt) | 440 to 859 | extracted core |
| The same, 6 mismatch samples at ss, with 5 pF on the pin; with the pad's own capacitance alone, a 0.5 V step down to 20 mV below the hand-over takes over 1000 ns at ss (settling_near_handover_mismatch) | <= 1000 ns | 935 ns | ss, sample 6 | 679 to 935 | extracted core |
| Phase margin into 5 pF, three cm (phase_margin) | >= 55 deg | 61.9 deg | ff, cm VDD-0.2 V | 61.9 to 81.1 | extracted core |
| Loop gain-bandwidth, from the model bench's block run (model_gbw) | 3.7 to 9 MHz | 4.17 MHz | ss (4.76 MHz tt, 5.67 MHz ff) | 4.17 to 5.67 | extracted core |
| Output noise, 1 Hz to 10 times the closed-loop bandwidth, worst cm (unmet) (noise) | <= 120 uV rms | 179 uV rms | ff (157 tt, 134 ss) | 134 to 179 | extracted core |
| Supply rejection at 1 kHz, three cm, zebin_buf alone, INP from 10 kOhm (psrr_1khz) | >= 60 dB | 96.2 dB | ff, cm VDD-0.2 V | 96.2 to 106.2 | extracted core |
| Supply rejection at 1 MHz, three cm, zebin_buf alone, INP from 10 kOhm (psrr_1mhz) | >= 30 dB | 35.1 dB | ff, cm VDD-0.2 V | 35.1 to 53.3 | extracted core |
| Pad leakage, channel off and on (leakage) | <= 5 nA | 2.36 nA | ff, 85 C, 3.6 V | 0.19 to 2.36 | extracted core |
| Pin current with VCORE absent (pins at 0.2 V and VDD-0.2 V; larger with a pin at 0 V) (vcore_absent) | <= 5 nA | 1.54 nA | ff | 0.00006 to 1.54 | extracted core |
| Channel open after VCORE is lost (VCORE falls in 1 us) (vcore_brownout) | <= 10 us | 0.84 us | ff | 0.74 to 0.84 | extracted core |
| Supply current at typical, worst cm (supply_current) | <= 250 uA | 236 uA | tt | tt only | extracted core |
| HBM +1 kV into the unpowered part, VDD held by the kit's rail clamp alone: node above VDD (hbm_high) | <= 1.0 V | 0.88 V | ss | 0.76 to 0.88 | extracted core |
| HBM -1 kV into the unpowered part: node below VSS (hbm_low) | >= -1.0 V | -0.77 V | ss | -0.77 to -0.69 | extracted core |
| HBM +1 kV into the powered part (supply that cannot sink, 100 nF on VDD): node above VDD (hbm_powered_high) | <= 1.0 V | 0.88 V | ss | 0.76 to 0.88 | extracted core |
| HBM -1 kV into the powered part: node below VSS (hbm_powered_low) | >= -1.0 V | -0.76 V | ss | -0.76 to -0.68 | extracted core |
| HBM +1 kV, unpowered: worst gate-oxide voltage of any device (unmet) (hbm_oxide_pos) | <= 3.3 V | 6.40 V | ss (6.37 V tt, 6.11 V ff) | 6.11 to 6.40 | extracted core |
| HBM -1 kV, unpowered: worst gate-oxide voltage of any device (hbm_oxide_neg) | <= 3.3 V | 0.77 V | ss | 0.69 to 0.77 | extracted core |
| HBM +1 kV, unpowered: largest drain-source voltage of a device under 0.6 um (hbm_vds_pos) | <= 5.3 V | 3.07 V (XO1) | ff | 1.11 to 3.07 | extracted core |
| HBM -1 kV, unpowered: largest drain-source voltage of a device under 0.6 um (hbm_vds_neg) | <= 5.3 V | 0.007 V | ff | 0.006 to 0.007 | extracted core |
| Whole circuit scanned by the logic, error at rdy (function_tt) | <= 0.8 mV | 0.081 mV | tt | tt only | extracted core |
| Whole circuit scanned by the logic, error at rdy, every corner (function) | <= 0.8 mV | 0.144 mV | ss | 0.081 to 0.144 | extracted core |
| Scan with rail pins at ss, -40 C, 3.6 V (function_rails_ss) | <= 0.8 mV | 0.145 mV | ss, 3.6 V | one corner | extracted core |
| Break-before-make gap in the scan (break_before_make) | >= 1 ns | 16.2 ns | ss | 16.2 to 17.4 | extracted core |
| Break-before-make gap, 10 mismatch samples (break_before_make_mismatch) | >= 1 ns | 17.21 ns | tt, sample 4 | 17.21 to 17.29 | schematic (level shifters and switches alone) |
| Shunt order: least of TG1 opening to the shunt closing and the shunt opening to TG1 closing (shunt_margin) | >= 0 ns | 1.28 ns | ff | 1.28 to 1.39 | schematic (level shifters and switches alone) |
| Start-up after a 1 us or 100 us supply ramp (startup) | <= 10 us | 2.68 us | ss, 1 us ramp | 0 to 2.68 | extracted core |
| Stretch: crosstalk, off pin 1 Vpp 1 MHz (crosstalk) | <= -66 dB | -90.4 dB | ss | -90.41 to -90.40 | extracted core, estimated route coupling |
| Model against transistors, settling (model_settling) | <= 15 % | 7.54 % | ff (4.49 % tt, 5.86 % ss) | 4.49 to 7.54 | model, fitted from extracted-core block runs |
| Stretch: THD, 2 Vpp 10 kHz at VDD/2 (thd) | <= -60 dB | -84.1 dB | ss (-95.7 dB tt) | -98.3 (ff) to -84.1 | model, each corner's whole fit from extracted-core block runs |
| Logic: failures of its self-checking bench (logic_bench) | 0 | 0 | Icarus, the model at tt | - | RTL with the model |
| Logic: unknown outputs after reset (logic_reset) | 0 | 0 | Icarus | - | RTL |
| Logic flow: routing violations (flow_violations) | 0 | 0 | stock OpenROAD flow, 50 MHz | - | routed logic |
| Logic flow: worst slack at the slow corner, 5 % derate (flow_slack_slow) | >= 0 ns | 0.336 ns (hold; setup 10.97 ns) | slow_1p08V_125C | - | routed logic |
| Logic flow: worst slack at the fast corner, 5 % derate (flow_slack_fast) | >= 0 ns | 0.113 ns (hold; setup 11.46 ns) | fast_1p32V_m40C | - | routed logic |

The crosstalk figure covers the IP alone: the T-switches, the bus and an estimated coupling of the
routes inside the IP (two hand-entered capacitors until the top level is drawn and extracted). Coupling
in the package, the bond wires and the board is outside it and adds to it.

Other figures of the same run, with no row: the loop's unity-gain frequency is 4.8 to 6.4 MHz, and
the input stage's gm is 126.1 uS on average at tt. The model bench's slew block reads 2.7 to 3.1
V/us at tt and 2.2 to 2.5 V/us at ss (20 % to 80 % of a 0.5 V swing; the same run's model bench).
Over 10 mismatch samples at tt, the model's THD is -60.3 dB at worst (sample 4) and -74.9 dB at the
median (`make thd-mismatch` on ac4b5cf, doc/model_records.md). In the unpowered +1 kV zap the kit's
rail clamp holds VDD at 5.52 to 5.54 V while it carries about 0.6 A, and the largest drain-source
voltage of any device is 6.37 V, on the ESD NMOS (hbm_pos at tt, its log); the oxide row's analysis
is in signoff/pending. The supply current at the other corners, 312 uA at ff (3.6 V, 85 C) and 176
uA at ss (3.0 V, -40 C), comes from `signoff sim signoff/zebin.toml idd` outside CI on 9be3d67,
extracted core, whose bias and output stage are those of ac4b5cf. The model is a unity-gain follower
written as its equations (the pin's RC through Ron(v); gm, offset, slew and a zero with K equal
poles for each side of the hand-over); its parameters at each corner (Ron's law, input capacitance,
gm and offset of each side, hand-over, slew each way, CC, zero, poles and their count) are printed
by the model bench beside its figure, and the README's results list them.

## Curves

`make curves` runs the benches below into build/curves/ and draws these pictures with
scripts/curves.py, which generates them; do not edit them by hand. Every curve is from schematic
blocks with the extracted core, at the default conditions unless its caption says otherwise. The
pictures here come from `make curves` on commit 56dcb35, whose circuit (design/) and benches are those
of the CI run on 9be3d67; its runs gave that run's figures (gm ripple 8.97 % at ff, settling 504 ns and
859 ns at ss, phase margin 61.9 deg at ff, leakage 2.36 nA, noise 179 uV rms at ff, supply rejection
35.1 dB at 1 MHz). On 56dcb35 the noise run's unmet row stopped make before the supply-rejection
run, which was then run by its own command from the Makefile; `make plots` on 9be3d67 drew every picture,
with that commit's gm reader, which takes the sweep's coarse and fine passes.

![gm against common mode](curve_gm.png)

Input-stage gm against the common mode at the three corners (make curves, run build/curves/gm:
`signoff sim signoff/zebin.toml gm`). The dip 0.9 V to 1.0 V below VDD is the hand-over from the p
pair to the n pair, swept there in 5 mV steps; the ripple is 5.5 % at tt and 9.0 % at ff.

![Step response](curve_settle.png)

The output's change after each of the settle bench's first four 0.5 V steps, at the three corners
(make curves, run build/curves/settle: `signoff sim signoff/zebin.toml settle --samples 0`). The fourth
step crosses the input stage's hand-over.

![Settling error](curve_settle_error.png)

The same runs as the settling error, |OUT - final| against time, with the 0.5 mV band dashed: every
one of these steps is inside the band by 504 ns. The steps that end just past a cell's hand-over
(not drawn) take up to 859 ns at ss with 5 pF on the pin; with the pad's own capacitance alone, a
0.5 V step down to 20 mV below the hand-over takes over 1000 ns at ss.

![Loop gain](curve_loop.png)

Loop gain T = -v(OUT)/v(INM) and its phase into 5 pF at the three common modes at tt, and the other
corners' case of least phase margin, 61.9 deg at ff, cm VDD-0.2 V (make curves, run build/curves/pm:
`signoff sim signoff/zebin.toml pm`). The unity-gain frequency is 4.8 MHz at ss to 6.4 MHz at ff.

![Output noise](curve_noise.png)

OUT's noise density at cm = VDD/2 at the three corners, the 10 kOhm source's own noise included in
the density but left out of the legend's integrated figures, which are the worst of the three common
modes (make curves, run build/curves/noise: `signoff sim signoff/zebin.toml noise`).

![Supply rejection](curve_psrr.png)

VDD's ripple over OUT's against frequency, zebin_buf alone, INP from 10 kOhm, the follower into 5
pF: the three common modes at tt, and each other corner at its common mode of least rejection at 1
MHz (make curves, run build/curves/psrr: `signoff sim signoff/zebin.toml psrr`). Through a pin, VDD
also couples onto the pin's node through zebin_esd's PMOS clamps, and the rejection at 1 MHz falls
below 30 dB at cm VDD-0.2 V at ff.

![Leakage against pin voltage](curve_leak.png)

Current into PAD0 against the pin's source voltage at ff, 85 C, 3.6 V, channel 0 off (rising sweep)
and on (falling sweep), each point the largest over the last quarter of a 4 us hold; the kit's
primary diodes are outside the figure (make curves, run build/curves/leak: `signoff sim
signoff/zebin.toml leak --corner ff_3v6_85`).

![Offset histogram](curve_offset.png)

Offset of 30 mismatch samples at each of the three common modes at tt, with signoff's sigma of each
(make curves, run build/curves/offset: `signoff sim signoff/zebin.toml offset --samples 30`).

## Layout

![zebin_core layout](zebin_core_layout.png)

The drawn input stage, zebin_core: 209.6 um x 286.6 um (60,056 um^2 by signoff), 42 devices, 2.94 pF
of extracted wiring; the picture is made by layout/zebin_core.py (`make layout`). From the bottom:
the selection cells' sinks, followers and clamps, the fold sinks and cascodes, the n pair with its
tail, the n-side sense mirrors, the clamp replicas' PMOS, the unfold sources with the p tail, and the
p pair in its own n-well. Matched groups are interleaved with end dummies about one centre line,
and each matched pair's tracks and spines run side by side between shields. DRC is clean and LVS
matches (CI run on 9be3d67). Most of the wiring is in the shielded tracks and the spines at the left:
the selection drains carry 145-170 fF each, which costs 13-16 deg of phase margin against the
schematic and is paid for by the compensation; shorter drain routes are not drawn yet.

## Error budget for a 12-bit input

One LSB is VDD/4096: 0.806 mV at 3.3 V (0.732 mV at 3.0 V, 0.879 mV at 3.6 V). The budget adds the
random terms in root sum of squares, at 1 and at 3 sigma, and the systematic terms linearly, each at
its worst corner; it is in mV and in LSB at 3.3 V. Every figure is from the CI run on 9be3d67.

| Term | Kind | Figure | Where | mV | LSB |
|---|---|---|---|---|---|
| Offset, sigma | random | 1.39 mV | tt, cm VDD-0.2 V, extracted core | 1.39 | 1.72 |
| Offset step at the hand-over, sigma | random | 1.24 mV | ff, extracted core | 1.24 | 1.53 |
| Output noise, rms (the row is unmet) | random | 179 uV | ff, extracted core | 0.179 | 0.22 |
| Random terms, RSS at 1 sigma | | | | 1.87 | 2.32 |
| Random terms, RSS at 3 sigma | | | | 5.60 | 6.95 |
| Settling error at rdy (scan, every corner; the nominal circuit, at the scan's pins) | systematic | 0.144 mV | ss, extracted core | 0.144 | 0.18 |
| Leakage through the 10 kOhm source | systematic | 2.36 nA x 10 kOhm | ff, 85 C, 3.6 V | 0.024 | 0.03 |
| Crosstalk from an off pin, 1 Vpp at 1 MHz | systematic | -90.4 dB: 30 uVpp | ss | 0.015 (peak) | 0.02 |
| Supply ripple, 10 mVpp at 1 MHz (the buffer alone; larger through a pin) | systematic | 35.1 dB: 0.18 mVpp | ff, cm VDD-0.2 V | 0.088 (peak) | 0.11 |
| Systematic terms, added | | | | 0.271 | 0.34 |
| **Total at 1 sigma** | | | | **2.14** | **2.65** |
| **Total at 3 sigma** | | | | **5.87** | **7.29** |

The untrimmed offset is larger than 1 LSB: 1.39 mV sigma is 1.7 LSB, so one part in a few hundred is
off by 4.2 mV (5.2 LSB) or more, and ZEBIN has no trim to take it out. It meets the specification's
limit of 2.5 mV sigma with margin, but if you need better than about 5 LSB of absolute accuracy,
calibrate the offset in the system, for example by converting a known voltage through a spare pin.
Such a calibration removes the offset at one common mode only: the offset moves with the common
mode, and jumps by 1.24 mV sigma where the input stage hands over from the p pair to the n pair near
VDD-0.95 V, so that step stays as a local error in the transfer curve.

The budget counts the step beside the offset, which is pessimistic for one conversion: the offset at
any one input is the offset sigma alone, and the step matters when you compare conversions on either
side of the hand-over. The noise is the buffer's own, integrated to ten times its closed-loop
bandwidth; the ADC's sampling capacitor sees it once a conversion, and averaging conversions reduces
it where the offset terms stay. Its row is unmet (at most 120 uV rms is half the 12-bit quantisation
noise): the figure here is the one measured. The systematic terms overlap: the scan's error at rdy
already holds the nominal circuit's offset and its own pin's leakage at that corner, so adding
leakage again counts it twice. The supply term assumes 10 mVpp of 1 MHz ripple on VDD; at 1 kHz the
rejection is 96 dB or more, and 10 mVpp leaves under 0.2 uVpp.

Not in the budget: the ADC's own errors, and sources above 10 kOhm (leakage error grows with the
source: 5 nA, the leakage limit, through 100 kOhm would be 0.5 mV).
