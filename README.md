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

RESULTS_TABLE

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
