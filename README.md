# ZEBIN

ZEBIN is the analog input path of a 3.3 V microcontroller's 12-bit ADC, on IHP SG13G2: four pins,
each with secondary ESD protection, a T-switch channel mux, and a rail-to-rail unity-gain buffer that
drives the ADC's 5 pF sampling capacitor. The buffer's input stage is a pair of complementary
differential pairs whose currents pass a maximum-current selection in each branch (after Eltawil and
Soliman, "A Low-Voltage Low-Power Rail-to-Rail Constant gm Transconductance Amplifier", sections
II.A-II.C), so its gm is that of whichever pair carries its full tail current, from rail to rail.
ZEBIN has no trim. Supply 3.0 to 3.6 V, -40 to 85 C, sources of 10 kOhm. All devices are sg13_hv
MOS, resistors rppd, capacitors cap_cmim.

This is the first cut of the whole circuit (issue: "The whole ZEBIN circuit in first-cut transistors,
doing its job at typical"): every analog block as transistors, as a hand-written SPICE subcircuit, and
the control logic in SystemVerilog, acting in the whole-circuit bench through ngspice's d_cosim on
Icarus. No block is drawn yet: every figure below is from the schematic.

## Block diagram

```
 bench: 10k source -> bond pad + primary diodes (kit) ; VDD {vdd}, VCORE {vcore}
 PADk --[zebin_esd: rppd 3k, ggNMOS, gate-tied PMOS]-- NODEk --[zebin_tsw: TG1 -MIDk- TG2; MID->VSS off]--+
   (x4)                                                                                                  BUS
 zebin_ctrl (rtl/, VCORE): clk rst_n en ch[1:0] -> sw[3:0] rdy                                          |
 swk --[zebin_lvsh: 0/VCORE -> 0/VDD, ON ONB; channel off while VCORE is absent]--> zebin_tsw gates       v
 zebin_buf: zebin_bias (beta multiplier, start-up) -> VBN VBNC VBP VBPC VBNF
            INP --> zebin_core: n pair + p pair (cascoded tails); p pair folded and unfolded;
                    IA = max(In(INP), Ip(INM)), IB = max(In(INM), Ip(INP)) in two winner-take-all cells
                --> zebin_fold: IA, IB into cascodes and a PMOS mirror: X = IB - IA (X falls as INP rises)
                --> zebin_out: PMOS common source, Miller Cc 3.75 pF + rppd 4 kOhm -> OUT (= INM) -> 5 pF
```

| Block | File | Ports |
|---|---|---|
| zebin_esd (x4) | design/zebin_esd.sp | PAD NODE VDD VSS |
| zebin_tsw (x4) | design/zebin_tsw.sp | NODE BUS ON ONB VDD VSS |
| zebin_lvsh (x4) | design/zebin_lvsh.sp | IN ON ONB VCORE VDD VSS |
| zebin_bias | design/zebin_bias.sp | VDD VSS VBN VBNC VBP VBPC VBNF |
| zebin_core | design/zebin_core.sp | INP INM IA IB VDD VSS VBN VBNC VBP VBPC |
| zebin_fold | design/zebin_fold.sp | IA IB X VDD VSS VBNF VBPC |
| zebin_out | design/zebin_out.sp | X OUT VDD VSS VBP |
| zebin_buf (level) | design/zebin_buf.sp | INP INM OUT VDD VSS |
| zebin (top level) | design/zebin.sp | PAD0-3 SW0-3 OUT VDD VSS VCORE |
| zebin_ctrl | rtl/zebin_ctrl.sv | clk rst_n en ch[1:0] -> sw[3:0] rdy |

Offset sign everywhere: vos = OUT minus the pin's source.

## Results

Every figure is from the **schematic** (transistors, estimated wire loads; nothing is drawn yet), made
by one CI run, `make test` (`signoff run signoff/zebin.toml`) on a clean clone on 2026-12-23, verdict
SIGNOFF OPEN: every locked transistor row is met at every corner; what is open is on the pending list.
Corners: tt 3.3 V 27 C; ss 3.0 V -40 C (res, cap wcs); ff 3.6 V 85 C (res, cap bcs).

| Row | Limit | Worst value | Where (corner) | Range over corners | Netlist | Status |
|---|---|---|---|---|---|---|
| Input offset sigma, worst cm (30 samples a cm) | <= 2.5 mV | 1.51 mV | tt, cm = VDD-0.2 | 1.28 to 1.51 | schematic | met |
| gm ripple, cm 0.1 V to VDD-0.1 V | <= 15 % | 9.8 % | ff | 3.1 (tt) to 9.8 | schematic | met |
| Settling of 0.5 V steps to 0.5 mV, 5 pF | <= 1000 ns | 317 ns | ss | 247 to 317 | schematic | met |
| Phase margin into 5 pF, three cm | >= 55 deg | 63.2 deg | ff, cm = VDD-0.2 | 63.2 to 72.8 | schematic | met |
| Pad leakage, 85 C, 3.6 V, channel off and on | <= 5 nA | 2.40 nA | ff | 0.18 to 2.40 | schematic | met |
| Supply current at typical, worst cm | <= 250 uA | 224 uA | tt | (tt only) | schematic | met |
| HBM +1 kV: node above VDD | <= 1.0 V | 0.88 V | ss | 0.76 to 0.88 | schematic | met |
| HBM -1 kV: node below VSS | >= -1.0 V | -0.76 V | ss | -0.68 to -0.76 | schematic | met |
| Whole circuit scanned by the logic, at tt (function_tt) | <= 0.8 mV | 0.005 mV | tt | - | schematic | met |
| Whole circuit scanned by the logic, every corner (function) | <= 0.8 mV | 0.071 mV | ff | 0.003 to 0.071 | schematic | met |
| Start-up after a 1 us or 100 us supply ramp | <= 10 us | 0.86 us | ss, 1 us ramp | 0.02 to 0.86 | schematic | met |
| Stretch: crosstalk, off pin 1 Vpp 1 MHz | <= -66 dB | -166 dB | ss | -167.5 to -166.4 | schematic (capacitive paths only) | met |
| Project: break-before-make gap (scan.bbm_ns) | >= 1 ns | 17.5 ns | ss | 17.5 to 18.3 | schematic | met |
| Project: pin current with VCORE absent (vcore_off) | <= 5 nA | 1.54 nA | ff | 0.00006 to 1.54 | schematic | met |
| Project: scan with rail pins at ss, -40 C, 3.6 V (second review, case 1) | <= 0.8 mV | 0.006 mV | ss at 3.6 V | - | schematic | met |
| Model against transistors, settling | <= 15 % | - | - | - | model | not built (pending) |
| Stretch: THD, 2 Vpp 10 kHz, from the model | <= -60 dB | - | - | - | model | not built (pending) |
| Logic: self-checking bench; reset test; flow violations and slack | 0; 0; 0; >= 0 | - | - | - | - | not built (pending) |

Other figures from the same run (printed by the benches, no row): loop unity-gain frequency 3.9 to
5.8 MHz; input-stage gm 125 uS mean at tt; bench times in the CI log (whole sign-off 372 s on 8 cores).

## Commands

Two commands do all the set-up and work on a fresh machine with the tools below:

    make          # the main job: the whole circuit at typical (scan bench at tt), its figures printed
    make test     # what CI runs (.ci/run): own tests, then `signoff run signoff/zebin.toml`, then the pending list

`make test` builds the co-simulation model of the logic, checks the logic through Yosys (no latch),
runs the project's own tests of its bench measurements (tests/run_tests.py), then the sign-off, and
prints signoff/pending. `make corners` runs every bench at every corner, one at a time, outside CI.

## Tools the project needs

- **signoff**, the machine's sign-off command (`signoff help`). It is the project's sign-off: it runs
  the benches at the locked corners and holds each figure to the specification. Its last line is the
  verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is
  on the pending list, signoff/pending, which CI prints.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog (13), Yosys with read_slang, Python 3 (standard
  library), GNU make, and the IHP SG13G2 kit under $PDK_ROOT.

## Layout of the repository

- design/: one block a file (hand-written SPICE subcircuits, sizes explained beside the devices)
- rtl/: the control logic (synthesisable SystemVerilog)
- benches/: plain ngspice decks, one a figure family; benches/scan_seq.sv and scan_cosim.sv are the
  scan bench's own logic (sequencer and co-simulation top)
- signoff/: zebin.limits.toml (the specification's locked limits, copied unchanged), zebin.toml (the
  configuration: cells, benches, project rows), pending (what is not met or not built yet)
- tests/: tests of the benches' own measurements (tests/run_tests.py, stubs in tests/cases/)
- docs/: review.md (the design review findings and how each is shown), failures.md (design failures,
  cause and fix)
- scripts/: the co-simulation build and the RTL lint
