# ZEBIN

ZEBIN is the analog input path of a 3.3 V microcontroller's 12-bit ADC, on IHP SG13G2: four pins,
each with secondary ESD protection, a T-switch channel mux, and a rail-to-rail unity-gain buffer that
drives the ADC's 5 pF sampling capacitor. The buffer's input stage is a pair of complementary
differential pairs whose currents pass a maximum-current selection in each branch (after Eltawil and
Soliman, "A Low-Voltage Low-Power Rail-to-Rail Constant gm Transconductance Amplifier", sections
II.A-II.C), so its gm is that of whichever pair carries its full tail current, from rail to rail.
ZEBIN has no trim. Supply 3.0 to 3.6 V, -40 to 85 C, sources of 10 kOhm. All devices are sg13_hv
MOS, resistors rppd, capacitors cap_cmim.

Every analog block is a hand-written SPICE subcircuit in design/; the control logic is SystemVerilog
in rtl/ and acts in the whole-circuit bench through ngspice's d_cosim on Icarus. The input stage,
zebin_core, is drawn (layout/zebin_core.py, the kit's PCells) and its extracted netlist is what the
main configuration simulates; every other block is simulated from its schematic with estimated wire
loads. model/zebin.sv is the real-number SystemVerilog model for the chip's simulations; its
parameters are fitted, at each corner, from block runs of the transistors inside its own command
bench, which also compares its settling with the transistors'. The control logic has a
self-checking bench around the model, a reset test in Icarus, and goes through the kit's stock
OpenROAD flow (flow/). doc/datasheet.md is the datasheet: pins, conditions, results, curves and the
error budget for a 12-bit input.

## Block diagram

```
 bench: 10k source -> bond pad + primary diodes (kit) ; VDD {vdd}, VCORE {vcore}
 PADk --[zebin_esd: rppd 3k, ggNMOS, gate-tied PMOS]-- NODEk --[zebin_tsw: TG1 -MIDk- TG2; MID->VSS off]--+
   (x4)                                                                                                  BUS
 zebin_ctrl (rtl/, VCORE): clk rst_n en ch[1:0] -> sw[3:0] rdy                                          |
 swk --[zebin_lvsh: 0/VCORE -> 0/VDD, ON ONB; channel off while VCORE is absent]--> zebin_tsw gates       v
 zebin_buf: zebin_bias (beta multiplier, start-up) -> VBN VBNC VBP VBPC VBNF VBNP
            INP --> zebin_core: n pair + p pair (cascoded tails); p pair folded (drains on VBNP, a
                    |Vtp| replica) and unfolded; IA = max(In(INP), Ip(INM)), IB = max(In(INM), Ip(INP))
                    in two winner-take-all cells, each losing drain clamped near the winner's level
                --> zebin_fold: IA, IB into cascodes and a PMOS mirror: X = IB - IA (X falls as INP rises)
                --> zebin_out: follower from X into an NMOS common source on VSS, cascoded 50 uA PMOS
                    source (its bias filtered to VDD), Miller Cc 4.13 pF + rppd 7.5 kOhm
                    -> OUT (= INM) -> 5 pF
```

![zebin_core layout](doc/zebin_core_layout.png)

The drawn input stage (209.6 um x 286.6 um, 42 devices; picture made by layout/zebin_core.py, `make
layout`): from the bottom, the selection cells' sinks and output copies, their followers and
follower sinks, their clamps and clamp replicas, the fold sinks and cascodes, the n pair with its
tail, the n-side sense mirrors (PMOS), the clamp replicas' PMOS, the unfold sources with the p tail,
and the p pair in its own n-well on TP. Every matched group is interleaved finger by finger (common-centroid where its
finger count allows) with a dummy finger at each end, and centred on one vertical line. Each row has a tap row below it, and a
second one above it where its fingers are taller than 18 um (LU.a, LU.b); Metal3 tracks run above
and below each row, each matched pair's two side by side between shield tracks, and nets in more
than one bus meet on the Metal2 spines at the left, so most of the 2.9 pF of extracted wiring is in
those tracks and spines.

| Block | File | Ports |
|---|---|---|
| zebin_esd (x4) | design/zebin_esd.sp | PAD NODE VDD VSS |
| zebin_tsw (x4) | design/zebin_tsw.sp | NODE BUS ON ONB VDD VSS |
| zebin_lvsh (x4) | design/zebin_lvsh.sp | IN ON ONB VCORE VDD VSS |
| zebin_bias | design/zebin_bias.sp | VDD VSS VBN VBNC VBP VBPC VBNF VBNP |
| zebin_core (drawn) | design/zebin_core.sp, layout/zebin_core.py | INP INM IA IB VDD VSS VBN VBNC VBP VBPC VBNP |
| zebin_fold | design/zebin_fold.sp | IA IB X VDD VSS VBNF VBPC |
| zebin_out | design/zebin_out.sp | X OUT VDD VSS VBP |
| zebin_buf (level) | design/zebin_buf.sp | INP INM OUT VDD VSS |
| zebin (top level) | design/zebin.sp | PAD0-3 SW0-3 OUT VDD VSS VCORE |
| zebin_ctrl | rtl/zebin_ctrl.sv | clk rst_n en ch[1:0] -> sw[3:0] rdy |

Offset sign everywhere: vos = OUT minus the pin's source.

## Results

Made by the CI run `.ci/run` (`make test`) on a clean clone of commit ac4b5cf on 2026-12-25, with
../shared beside it and an empty HOME: exit 0 in 1,072 s (17.9 min) on 8 cores; signoff/zebin.toml
took 890 s, signoff/zebin_schematic.toml 47 s, signoff/zebin_core.toml 77 s, and each configuration's
lock check passed against the locked limits. signoff/zebin.toml **SIGNOFF OPEN**: every row met
except those listed in signoff/pending (noise, hbm_oxide_pos), the five planted faults caught;
signoff/zebin_schematic.toml **SIGNOFF PASS**; signoff/zebin_core.toml **SIGNOFF PASS** (DRC zero,
LVS matched, the planted layout fault caught). Only SIGNOFF PASS is signed off. The commits after
ac4b5cf change documents and the HBM decks' lists of saved nets only; the same CI run on f96fb45
(exit 0 in 1,060 s) and on 34a37ec (exit 0 in 1,174 s) printed every row's figure again to the
digit.

In signoff/zebin.toml the input stage is its **extracted** layout (capacitance only, with its
n-wells' junctions added) and every other block its **schematic**; signoff's table calls such a row
"met on the schematic" because not every block is drawn. The model rows come from the real-number
**model** (parameters fitted at that corner from block runs of the same netlists), the logic rows
from the RTL in Icarus and from the routed logic. Corners: tt 3.3 V 27 C; ss 3.0 V -40 C (res, cap
wcs); ff 3.6 V 85 C (res, cap bcs).

Each row's limit, worst value and corner, its range over the corners and its netlist are in the
datasheet's Results (doc/datasheet.md), with the figures that have no row (supply current at ff and
ss, the loop's unity-gain frequency, the model's slew).

The model, model/zebin.sv, is a unity-gain follower written as its equations, one line an equation:

    C_IN dvbus/dt = (vsrc - vbus) / (RSRC + RESD + Ron(vbus))         the pin through the closed T-switch
    w  = 1 / (1 + exp(-(vbus - VHO) / VHW))                            0: p pair passes, 1: n pair
    e  = vbus - out + vos(w)                                           vos by side: the hand-over step
    i1 = clamp(gm(w) e, -SR_DN(w) CC, +SR_UP(w) CC)                    slew by side and direction
    CC dvint/dt = i1;  out = vint through (1 + s/wz) / (1 + s/wp)^K    the fitted zero and poles by side

A figure by side is its p side's value plus w times the step to its n side's, and Ron(v) = 1 /
(GN_SW (VDD - VTN_SW - v) + GP_SW (v - VTP_SW)), each term where it is positive. The K equal poles
hold every pole past the Miller integrator once (the output stage's, the summing stage's fold and
mirror, the n pair's mirrors and the selection cells' drains); the model holds no other state for
them, since a pole held twice rings. It covers what the specification lists (mux on-resistance, gm against common
mode, slew, offset by side and bandwidth) and nothing more: its output is not held to OUT's range of
0.2 V to VDD-0.2 V, and the selection's change of side is instant, so the transistors' bump of 6 to 9
mV after the step across the hand-over is not in it.

The model bench fits each parameter at its corner and prints it. Its block runs (model/blocks/, the
extracted core) are the pin's rppd and T-switch swept from 0 to VDD; the input stage's gm and
selection against common mode; the closed channel and buffer's offset, input delay and loop gain at
five common modes; and the follower's 0.5 V steps each way and 20 mV steps on each side. The zero and
the K poles of each side are fitted to its 20 mV step, each point weighted by 1/(|1 - y| + 0.025),
0.025 being the 0.5 mV band over the 20 mV step; K is the count from 1 to 6 of least weighted error
over both sides. The slew rates are each step's mean slope from 20 % to 80 % of its swing. The
figures below are the model bench's in the CI run on ac4b5cf (model; its block runs on the extracted
core and the other blocks' schematics):

| Parameter (model name, printed name) | tt | ss | ff |
|---|---|---|---|
| Pin rppd (kOhm) (RESD, resd_kohm) | 3.01 | 3.28 | 2.74 |
| T-switch, n side (uS/V) (GN_SW, gn_sw_us) | 517 | 737 | 411 |
| T-switch, n side's threshold (V) (VTN_SW, vtn_sw_v) | 1.12 | 1.16 | 1.10 |
| T-switch, p side (uS/V) (GP_SW, gp_sw_us) | 198 | 217 | 197 |
| T-switch, p side's threshold (V) (VTP_SW, vtp_sw_v) | 0.64 | 0.80 | 0.62 |
| Pin, BUS and buffer input capacitance (pF) (CIN, cin_pf) | 0.461 | 0.466 | 0.455 |
| Input gm, p pair (uS) (GM_P, gm_p_us) | 126 | 122 | 136 |
| Input gm, n pair (uS) (GM_N, gm_n_us) | 128 | 116 | 142 |
| Offset, p side (uV) (VOS_P, vos_p_uv) | -3.5 | -0.6 | -2.6 |
| Offset, n side (uV) (VOS_N, vos_n_uv) | -3.5 | -0.8 | -8.9 |
| Hand-over common mode (V) (VHO, vho_v) | 2.37 | 2.02 | 2.72 |
| Hand-over width (mV) (VHW, vhw_mv) | 12.3 | 5.0 | 16.1 |
| Slew up, p side (V/us) (SR_UP_P, sr_up_p_vus) | 2.72 | 2.21 | 3.73 |
| Slew down, p side (V/us) (SR_DN_P, sr_dn_p_vus) | 3.08 | 2.45 | 4.37 |
| Slew up, n side (V/us) (SR_UP_N, sr_up_n_vus) | 2.81 | 2.25 | 3.88 |
| Slew down, n side (V/us) (SR_DN_N, sr_dn_n_vus) | 2.86 | 2.29 | 4.04 |
| Compensation capacitance as the loop sees it (pF) (CC, cc_pf) | 4.26 | 4.66 | 3.86 |
| Zero, p side (MHz) (FZ_P, fz_p_mhz) | 7.04 | 5.19 | 9.00 |
| Poles, p side (MHz) (FP_P, fp_p_mhz) | 30.9 | 21.7 | 34.1 |
| Zero, n side (MHz) (FZ_N, fz_n_mhz) | 6.65 | 4.74 | 8.18 |
| Poles, n side (MHz) (FP_N, fp_n_mhz) | 25.7 | 18.1 | 28.0 |
| Pole count (K, poles) | 5 | 4 | 5 |

VDD and RSRC are the corner's supply and the specification's 10 kOhm. Beside the parameters the same
runs print: the switch's on-resistance at VDD/2, 2.18 / 2.73 / 1.91 kOhm (ron_kohm); the loop's
gain-bandwidth at VDD/2, 4.76 / 4.17 / 5.67 MHz (gbw_mhz, row model_gbw); the step fit's largest
error, 1.5 to 2.9 % of the 20 mV step (step_fit_p_pct, step_fit_n_pct). Model and transistors on
the settle bench's four steps and on a 20 mV step on each side, through the pin (model/blocks/step.sp,
the whole circuit on transistors):

| Figure, transistors / model | tt | ss | ff |
|---|---|---|---|
| Step 1, 0.2 to 0.7 V (ns) (tr1_ns, md1_ns) | 341.8 / 348.5 | 414.2 / 436.8 | 245.8 / 263.8 |
| Step 2, VDD/2 - 0.25 V to VDD/2 + 0.25 V (ns) (tr2_ns, md2_ns) | 338.0 / 348.6 | 412.7 / 436.9 | 245.4 / 263.9 |
| Step 3, VDD-0.2 V to VDD-0.7 V (ns) (tr3_ns, md3_ns) | 351.5 / 335.7 | 425.7 / 439.5 | 238.7 / 220.8 |
| Step 4, VDD-0.7 V to VDD-1.2 V, across the hand-over (ns) (tr4_ns, md4_ns) | 330.4 / 332.5 | 399.5 / 421.0 | 259.4 / 249.0 |
| Overshoot of steps 1 to 3, largest (mV) (tr1_ov_mv.., md1_ov_mv..) | 0.03 / 0 | 0.02 / 0 | 0.46 / 0.004 |
| Overshoot of step 4 (mV) (tr4_ov_mv, md4_ov_mv) | 6.47 / 0 | 5.98 / 0 | 8.90 / 0 |
| Overshoot of the 20 mV step, p side (mV) (trp_ov_mv, mdp_ov_mv) | 0 / 0 | 0 / 0 | 0.19 / 0 |
| Overshoot of the 20 mV step, n side (mV) (trn_ov_mv, mdn_ov_mv) | 0.37 / 0 | 0.01 / 0 | 1.62 / 0.93 |
| Settling error against transistors, model_settling (%) (err_pct) | 4.49 | 5.86 | 7.54 |

At ff the transistors' steps 3 and 4 end on a ring about as high as the 0.5 mV band (step 3 rings
0.46 mV past its final value), so their settling times move by tens of nanoseconds with a fraction
of a degree of phase margin: with the output driver at 0.6 um (61.2 deg against 61.9) the same
bench read 261.8 and 214.3 ns for them and 16.06 % in all (doc/failures.md).

The drawn core: 209.6 um x 286.6 um (area 60,056 um^2 by signoff), 2.94 pF of extracted wiring; the
project's own rule check on it (scripts/rules.py, same CI run) finds no LU.b violation (worst N+
point 14.3 um from a substrate tie) and no wide-metal spacing violation (least space beside a wide
Metal2-5 line 0.50 um; no Metal1 pair over a run of 1 um; no TopMetal2). The kit's DRC deck, which
signoff runs, judges LU.b on whole shapes and does not judge two wide lines against each other; the
project's script measures every point and every pair (tests/test_rules.py holds cases of both).
`make caps` (same run) prints each matched pair's extracted capacitance: every pair matched to
ground and to each other, and three cross-couplings outside 10 % or 0.5 fF (signoff/pending).

`make crossings` (doc/crossings.md) ran each block's shortest bench at the seven crossing corners on
9be3d67's circuit, 77 runs in 16 min on 3 cores, zebin_core extracted and the other blocks
schematic, without mismatch: every row held except supply_current, 301 uA at ff, 3.0 V, 85 C, a row
that the specification sets at typical only. The least margins there: gm ripple 9.49 % and phase
margin 61.7 deg (ff), settling 495 ns (ss, 3.0 V, 85 C), HBM 0.91 V above VDD (ss, -40 C, bcs),
shunt-before-make 0.67 ns (fs, 3.6 V, -40 C), pin current with VCORE absent 1.54 nA (pins at 0.2 V
and VDD-0.2 V; larger with a pin at 0 V). After the level shifters and T-switches went to the rated
0.6 um and the HBM benches to the unpowered zap, bbm, hbm_pos and hbm_neg were rerun at the seven
crossings (`python3 scripts/crossings.py --benches bbm,hbm_pos,hbm_neg --merge`, merged into
doc/crossings.md with the run named there): break before make 15.7 ns least (ss, 3.0 V, 85 C), the
shunt's margin 0.945 ns least (fs), hbm_high 0.90 V and hbm_low -0.79 V at worst; the gate-oxide
row, unmet at the corners, reads 5.40 to 7.06 V there.

The model's long records (doc/model_records.md) are make targets outside CI.

## CI budget

Seconds of each bench in the CI run above, from the bench-time report that `make test` prints after
each configuration (ngspice on one thread a deck run, the whole command for a command bench), with
the rows that each bench serves. signoff/zebin.toml:

| Bench | Seconds (runs) | Rows |
|---|---|---|
| handover | 872.0 (90 runs) | handover_offset, handover_step |
| gm | 740.4 (13 runs) | gm_ripple, gm_ripple_mismatch |
| scan | 544.1 (4 runs) | function_tt, function, break_before_make, function_rails_ss |
| settle | 352.3 (9 runs) | settling, settling_handover, settling_near_handover, settling_near_handover_mismatch |
| model | 338.8 (3 runs) | model_settling, model_gbw |
| thd | 311.1 (3 runs) | thd |
| offset | 189.8 (93 runs) | offset_sigma, offset_nominal |
| startup | 157.4 (6 runs) | startup |
| bbm | 136.0 (13 runs) | break_before_make_mismatch, shunt_margin |
| leak | 133.6 (3 runs) | leakage |
| xtalk | 120.3 (3 runs) | crosstalk |
| hbm_src_neg | 97.1 (3 runs) | hbm_powered_low |
| hbm_src_pos | 87.1 (3 runs) | hbm_powered_high |
| flow | 57.1 (1 run) | flow_violations, flow_slack_slow, flow_slack_fast |
| vcore_brownout | 38.1 (3 runs) | vcore_brownout |
| vcore_off | 29.6 (3 runs) | vcore_absent |
| hbm_pos | 29.3 (3 runs) | hbm_high, hbm_oxide_pos, hbm_vds_pos |
| hbm_neg | 27.8 (3 runs) | hbm_low, hbm_oxide_neg, hbm_vds_neg |
| noise | 15.6 (3 runs) | noise |
| ctrl_bench | 14.5 (1 run) | logic_bench |
| psrr | 11.6 (9 runs) | psrr_1khz, psrr_1mhz |
| pm | 11.0 (9 runs) | phase_margin |
| idd | 10.4 (1 run) | supply_current |
| ctrl_reset | 0.0 (1 run) | logic_reset |

signoff/zebin_schematic.toml: offset 106.1 s (90 runs), gm 86.4 s (3 runs), for
offset_sigma_schematic and gm_ripple_schematic. signoff/zebin_core.toml: gm 166.6 s (3 runs) for
core_gm_ripple of the drawn core alone (its own configuration re-runs the gm sweep on the extracted
core). The five planted faults took 304 s of signoff/zebin.toml's 890 s wall time.
signoff/zebin.toml's bench seconds sum to 4,325 s against its spec check's 586 s of wall time: 7.4
runs at a time on average. Against the run on 31319ab the four HBM benches went from 546 to 241 s
(the unpowered zap runs in about 10 s; the powered ones lost their stall on the kit clamp's antenna
diode), and the start-up fault took the faults from 221 to 304 s of wall time. The two long benches,
handover and gm, are the first to slim when a bench is added: handover runs 30 samples at each
corner for two rows, gm its sweep on 10 mismatch samples besides the three corners.

## Benches

Each bench prints its figures as "name = value" lines; everything else goes to the log. Unless a row
says otherwise, a source drives its pin through a 10 kOhm bench resistor, the supplies ramp up from
0 V before anything is read (the reference, a beta multiplier, also has a zero-current state), and
OUT drives the ADC's 5 pF sampling capacitor (a 57.7 um square cap_cmim). A bench that uses the
buffer prints no figure if the reference did not start (VBN below 0.5 V).

| Bench | Drives and loads | Prints (figures, with units and meaning) |
|---|---|---|
| scan | The whole circuit, each pin with the kit's bond pad and primary diodes and 5 pF of pad, package and board. Pins 0-3 at 0.2, 1.2, 2.1 V and VDD-0.2 V; later pin 0 goes to 0 V and pin 3 to VDD. The control logic (SETTLE = 100) runs in Icarus with the bench's sequencer: clock 50 MHz, rst_n low until 2 us, each switch select through 1 kOhm. Channel order 0 3 0 1 2 3, then 0 2 3 1. Steps of at most 5 ns. | `err_mv` (mV): worst \|OUT - selected pin's source\| at the rising edges of rdy; the two dwells with a pin at a rail are left out. `bbm_ns` (ns): least time from one channel's T-switch gate falling through VDD/2 to the next one's rising through VDD/2, over the 9 channel changes. The run is void (an Error line) if the expected channel is not the one closed at an rdy. |
| offset | The whole circuit, channel 0 on, pin 0 at the common mode cm, the other pins at VDD/2; an operating point (the reference's start checked). | `vos_mv` (mV): OUT minus pin 0's source. The sign is OUT minus the pin source, as everywhere; the offset rows take its sigma over 30 mismatch samples, and offset_nominal prints it with no mismatch. |
| handover | The whole circuit, channel 0 on, at DC. Pass 1 sweeps pin 0 from VDD-1.4 V to VDD-0.6 V in 2 mV steps to find where each selection cell's winner last changes to the n side (void if that lies within 0.1 V of the sweep's ends); pass 2 takes three operating points, the pin 0.1 V below the lower cell's change, midway between the two and 0.1 V above the upper one. | `vos_mv` (mV): offset at the hand-over. `step_mv` (mV): offset above less offset below. `below_mv`, `above_mv` (mV): the offsets 0.1 V either side. `cm_v` (V): the hand-over's common mode. |
| gm | The input stage with its own reference, loaded by the summing stage through zero-volt probes at IA and IB, and the output stage with OUT held at VDD/2. INP at the common mode; a servo of explicit sign moves INM to hold X at its quiescent voltage, and X is grounded for AC. Common mode 0.1 V to VDD-0.1 V in 100 mV steps; then, around the hand-over that this coarse pass finds (each cell's last change of winner to the n side), 100 mV either side in 5 mV steps. | `ripple_pct` (%): (max - min)/mean of gm = \|d(IA - IB)/dVid\| at 1 kHz over both passes. `mean_us`, `min_us`, `max_us` (uS): gm's mean and extremes. `vid_max_mv` (mV): the largest \|INP - INM\| the servo needed, which should be small against n UT. `ho_v` (V): the hand-over. |
| settle | The whole circuit, channel 0 on, 5 pF of pad, package and board at each pin. A first pass, a DC sweep of pin 0 from VDD-1.3 V to VDD-0.8 V in 2 mV steps, finds each selection cell's hand-over (its last change of winner to the n side). Pin 0 then steps 0.2 to 0.7 V, VDD/2-0.25 to VDD/2+0.25 V, VDD-0.2 to VDD-0.7 V, VDD-0.7 to VDD-1.2 V across the hand-over (3 us a level), then down from 0.5 V above the lower hand-over to 20 and 50 mV below it and up from 0.5 V below the upper one to 20 and 50 mV above it (2 us at the start level, 3 us after the step); 10 ns edges. The other pins at VDD/2. | `t_ns` (ns): worst of the first three steps, each the last time \|OUT - final\| exceeds 0.5 mV, from the edge's start (final: OUT 2.9 us after the edge). `t1_ns`, `t2_ns`, `t3_ns` (ns): each step. `handover_ns` (ns): the fourth step, across the hand-over. `near_ns` (ns): worst of the four steps that end past the hand-over; `down20_ns`, `down50_ns`, `up20_ns`, `up50_ns`: each. `ho_lo_v`, `ho_hi_v` (V): the two cells' hand-overs. |
| pm | The buffer with its own reference, INP at the common mode cm through 10 kOhm. A source in series between OUT and INM injects the test signal; INM is a gate, so the operating point is the closed loop's and -v(OUT)/v(INM) is the loop gain at every frequency. | `pm_deg` (degrees): 180 plus the phase of the loop gain T = -v(OUT)/v(INM) where \|T\| = 1. `ugf_mhz` (MHz): the loop's unity-gain frequency. `a0_db` (dB): T at 1 Hz. No figure unless the supply current is above 100 uA and T at 1 Hz is real and above 1 (negative feedback). |
| noise | The buffer with its own reference, closed as a follower into 5 pF, INP at 0.2 V, VDD/2 and VDD-0.2 V through the 10 kOhm source; .noise on the sparse solver (KLU refuses .noise). The run is void unless the reference started and the reference resistor's noise appears in the summary. | `out_uv` (uV rms): OUT's noise less the source resistor's own, integrated from 1 Hz to 10 times the closed-loop bandwidth found in the same run, worst common mode. `src_uv`: the source resistor's share, printed apart. |
| psrr | The buffer with its own reference, closed as a follower into 5 pF, INP at the common mode cm through 10 kOhm; VDD carries the AC. Void unless the reference started and OUT is within 20 mV of the source. | `psrr_1khz_db`, `psrr_1mhz_db` (dB): VDD's ripple over OUT's at 1 kHz and 1 MHz. |
| leak | The whole circuit at 85 C and 3.6 V at every corner, channels 1-3 off, each pin with the kit's pad model. Pin 0 climbs from 0 V to VDD in 36 steps with channel 0 off, then descends with it on (4 us holds, 100 ns edges); the other pins at VDD/2. | `max_na` (nA): the largest \|current\| into the circuit's PAD0 port over the last quarter of every hold of both runs; the primary diodes are outside the figure. `off_na`, `on_na` (nA): each run alone. The run is void unless channel 0 was off in the first run and on in the second. |
| idd | The whole circuit, channel 0 on. Pin 0 at 0.2 V, VDD/2 and VDD-0.2 V, 5 us each; the other pins at VDD/2. | `i_ua` (uA): the worst of the mean VDD currents over the last 1 us of each level. `i1_ua`, `i2_ua`, `i3_ua` (uA): each level. `icore_ua` (uA): the worst VCORE current, which feeds the level shifters' input side. |
| startup | The whole circuit; VDD and VCORE ramp up over 1 us or 100 us, and channel 0 turns on with VCORE. All pins at VDD/2. | `t_us` (us): the last time \|OUT - final\| exceeds 0.5 mV, from the ramp's end (0 if OUT was already within the band; final: OUT 25 us after the ramp's end; the whole 25 us window, a lower bound that fails the row, if the reference did not start). `vbn_v` (V): the reference's NMOS gate voltage at the end. |
| vcore_off | The whole circuit, each pin with the kit's pad model. VDD ramps over 20 us; VCORE stays at 0 V until 100 us, then ramps over 10 us; no channel is requested. Pins 0 and 2 at 0.2 V, pins 1 and 3 at VDD-0.2 V, so two channels closed together would pass about 140 uA. | `max_na` (nA): the largest \|current\| into any PAD port over 50-100 us (VCORE absent) and 160-200 us (VCORE present). `absent_na`, `present_na` (nA): each window. `on_max_v` (V): the highest T-switch gate voltage over the whole run, ramps included. |
| hbm_pos | The whole circuit unpowered, as an HBM test zaps it: VDD, VCORE, the selects and the pins start at 0 V and every node from zero (uic, no operating point). VDD has no source; the kit's rail clamp (sg13g2_Clamp_N43N43D4R with its RC trigger) holds it through 1 Ohm and 2 nH, its pad, ring metal and bond wire. Each pin with the kit's bond pad and primary diodes through 10 kOhm to 0 V. 100 pF charged to +1 kV discharges at 10 ns through 1.5 kOhm and 7.5 uH into pin 0; 2 us, at most 10000 steps (void if it stops short). Post: scripts/stress.py reads every MOS device of the IP from the flattened netlist and the saved nets. | `over_v` (V): the peak of the node after the secondary clamp above the circuit's own VDD pin. `node_peak_v`, `vdd_peak_v` (V): absolute peaks; `vdd_over_supply_v` (V): VDD's peak over the corner's supply. `clamp_peak_ma` (mA): the rail clamp's current. `vds_v` (V): the largest \|Vd - Vs\| of any device shorter than 0.6 um (0 where none is; the log says so); `vds_all_v` (V): the same over every device. `oxide_v` (V): the largest \|Vg - Vs\| or \|Vg - Vd\| of any device, and \|Vg - Vb\| while its channel is off (gate less than 1.0 V past its channel side). Each worst device is named in the log. |
| hbm_neg | As hbm_pos, charged to -1 kV. | `min_v` (V): the lowest voltage of the node after the secondary clamp against the circuit's own VSS pin. `vdd_peak_v`, `vdd_low_v`, `vdd_over_supply_v`, `clamp_peak_ma`, `vds_v`, `vds_all_v`, `oxide_v`: as for hbm_pos. |
| hbm_src_pos | The powered part: VDD fed from a supply that cannot sink (a bench diode that passes at most 1 mA backwards), the supply's 1 Ohm and 5 nH, the board's 100 nF on VDD, the kit's rail clamp as in hbm_pos; channel 0 on, pins at VDD/2; started from its operating point; the same pulse, step limit and post. | `over_v`, `node_peak_v`, `vdd_peak_v`, `clamp_peak_ma`, `vds_v`, `vds_all_v`, `oxide_v`: as for hbm_pos; `rail_rise_v` (V): VDD's rise over the supply; `supply_min_ma` (mA): the supply's least current. |
| hbm_src_neg | As hbm_src_pos, charged to -1 kV. | `min_v` (V): as for hbm_neg; the rest as for hbm_src_pos. |
| xtalk | The whole circuit, channel 0 on from 2 us, each pin with the kit's pad model and 5 pF of pad, package and board. All pins at VDD/2; off pin 1 adds a 1 Vpp, 1 MHz sine from 5 us. | `db` (dB): OUT's 1 MHz amplitude over the pin 1 source's, from a least-squares fit of DC, drift, sine and cosine over 20-40 us. `src_vpp` (V): the source's fitted peak-to-peak, 1 V when the fit is right. `out_uvpp` (uV): OUT's 1 MHz peak-to-peak. The run is void unless channel 0 is on and channel 1 off through the window. |
| vcore_brownout | The whole circuit, channel 0 on, pin 0 at 0.2 V and the others at VDD-0.2 V. VDD and VCORE come up; at 60 us VCORE and SW0 fall to 0 V in 1 us (the logic's outputs live on VCORE); VCORE returns at 100 us with SW0 low (logic in reset), and SW0 asks for channel 0 again at 130 us. | `t_us` (us): from the start of VCORE's fall to channel 0's T-switch gate falling through VDD/2. `vcore_at_off` (V): VCORE at that moment. The run is void unless the channel was on at 58 us, off at 125 us and on at 139 us. |
| bbm | Two channels, each a pin through zebin_esd into a zebin_tsw driven by its zebin_lvsh; BUS tied and loaded with 0.5 pF plus the 20 fF wire estimate. SW0/SW1 are 0/VCORE with 0.2 ns edges through 1 kOhm, timed as the logic does: one dead clock of 20 ns, channel 0 to 1 and back. | `bbm_ns` (ns): least time from the old channel's ON falling through VDD/2 to the new one's rising through VDD/2, both directions (`bbm_a_ns`, `bbm_b_ns`). `shunt_margin_ns` (ns): the lesser of the closing channel's shunt opening before its TG1 PMOS conducts and the opening channel's shunt closing after its TG1 NMOS opened. The run is void if a channel never switched. |
| model | Command (model/bench.py settle). Block runs of the transistors at the corner, decks in model/blocks/: the pin's rppd and a closed T-switch swept 0 to VDD (ron); the input stage's selection and gm against common mode (gm); the closed channel and buffer's offset, input delay and loop gain at 0.2 V, VDD/2, 0.1 V either side of the hand-over and VDD-0.2 V (buf); the follower into 5 pF, 0.5 V steps each way and 20 mV steps on each pair's side (slew). model/fit.py fits the model's parameters (the README's Results); then the model (Icarus, model/settle_tb.sv) and the whole circuit on transistors (ngspice, model/blocks/step.sp) take the settle bench's four steps and a 20 mV step on each side. | `err_pct` (%): the worst \|t_model - t_transistor\| / t_transistor over the four steps, each t the last exit from the 0.5 mV band. `err3_pct`, `errho_pct` (%): the three steps of the settling row, and the step across the hand-over. `tr1_ns`..`tr4_ns`, `md1_ns`..`md4_ns`: each step's time, transistors and model. `tr1_ov_mv`..`tr4_ov_mv`, `trp_ov_mv`, `trn_ov_mv` and the model's `md1_ov_mv`.. (mV): each step's largest excursion past its final value, the four steps and the 20 mV steps on the p and n side. Every fitted parameter beside them: `resd_kohm`, `gn_sw_us`, `vtn_sw_v`, `gp_sw_us`, `vtp_sw_v`, `cin_pf`, `gm_p_us`, `gm_n_us`, `vos_p_uv`, `vos_n_uv`, `vho_v`, `vhw_mv`, `sr_up_p_vus`.. (V/us), `cc_pf`, `fz_p_mhz`, `fp_p_mhz`, `fz_n_mhz`, `fp_n_mhz`, `poles`; and the block runs' `ron_kohm` (at VDD/2), `gbw_mhz` (at VDD/2), `pm_*_deg` and `vos_*_uv` at each common mode, `tau_in_ns`, and the step fit's largest error `step_fit_p_pct`, `step_fit_n_pct` (%). |
| thd | Command (model/bench.py thd): the model bench's block runs and fit at the corner (ron, gm, buf, slew), so that each corner's THD comes from that corner's whole model; then the model takes a 2 Vpp 10 kHz sine centred at VDD/2 through 10 kOhm. | `thd_db` (dB): the harmonics 2 to 10 against the fundamental, from model/thd.py's DFT over four whole cycles after one cycle of start. The fitted parameters beside it, as the model bench prints them. |
| ctrl_bench | Command (scripts/ctrl_sim.sh, Icarus): zebin_ctrl (SETTLE = 100, 50 MHz clock) drives the real-number model (model/zebin.sv, typical-corner parameters) with its pins at 0.2, 1.2, 2.1 and 3.1 V; directed requests, then 80 random ones (fixed seed): changes and repeats while settling and ready, a change in the dead clock, en falling and rising. | `failures` (count): failed checks at every clock edge: sw known and one-hot or zero; one dead clock on every new channel or rising en; every switch open the clock after en falls; rdy low at the edge after a change of ch, held on a repeated request, never sooner than 2000 ns after its switch closed; the model's OUT within 0.8 mV of the selected source when rdy rises. The run is void if a directed case was never reached. |
| ctrl_reset | Command (Icarus): zebin_ctrl alone from three power-ups: rst_n from 1 to 0 with the clock stopped low, and from x to 0 with the clock stopped low and high; then the clock runs in reset, reset is released, channel 2 settles, and reset is asserted again with the clock stopped. | `unknown` (count): nanoseconds, from rst_n's first fall, with an X or Z on sw or rdy, or a closed switch while rst_n is low. |
| flow | Command (flow/flow.sh): zebin_ctrl through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform ihp-sg13g2) at 50 MHz, repaired at the slow and fast Liberty corners with a 5 % derate, then timed by OpenSTA with each corner loaded alone (slow_1p08V_125C, fast_1p32V_m40C) and the routed parasitics. | `violations` (count): the detailed router's violations, from its metrics and its report, which must agree. `slack_slow_ns`, `slack_fast_ns` (ns): the worst of setup and hold slack at that corner. |

## Configurations

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/zebin.toml | models | every locked row of the specification, the project's rows, the model, the logic's bench, reset test and flow, and five planted faults (the Miller capacitor bypassing the nulling resistor, caught by phase_margin; the Miller capacitor drawn at half its size, caught by the model bench's model_gbw; rdy kept high after a changed request, caught by logic_bench; the reference resistor at two thirds of its squares, caught by supply_current; the reference's start-up device left out, caught by startup); zebin_core from its extracted layout (capacitance), the other blocks from their schematics |
| signoff/zebin_schematic.toml | models | offset sigma and gm ripple on the schematic of every block |
| signoff/zebin_core.toml | analog | zebin_core alone: DRC, LVS, extraction, gm ripple on the extracted core, the planted layout fault (every tap row drawn short, so PMOS fingers lie beyond 20 um of an n-well tie: caught by DRC, LU.a) |
| crossings/zebin_crossings.toml | models, outside CI | each block's shortest bench at the crossing corners (make crossings, doc/crossings.md) |

## Commands

Two commands do all the set-up and work on a fresh machine with the tools below:

    make          # the main job: the whole circuit at typical (scan bench at tt), its figures printed
    make test     # what CI runs (.ci/run): own tests, rule check, then `signoff run` on each configuration, then the pending list

`make test` builds the co-simulation model of the logic and the core's GDS, extracts the core and
adds its n-wells' junctions (scripts/wells.py) and prints the matched nets' extracted capacitance
(`make caps`, scripts/matched_caps.py), checks the logic through Yosys (no latch), runs the project's
own tests (the bench measurements on stubs, tests/run_tests.py; the scripts' readers and fits,
tests/test_*.py), measures LU.b and the wide-metal spacing rules on the core (scripts/rules.py),
then `signoff run` on each of the three configurations with the bench-time report after each, and
prints signoff/pending. `make op` runs the operating-point record (records/op.toml: every signal-path
device's margin to saturation at the three corners and common modes, schematic), and `make
thd-mismatch` the model's THD over 10 fixed-seed mismatch samples (doc/model_records.md); both run
outside CI. `make crossings` runs each block's shortest bench at every crossing corner
outside CI and writes doc/crossings.md; `make corners` runs every bench at every corner; `make ctrl`
runs the logic's two Icarus benches and `make flow` its flow alone; `make curves` runs the benches
behind the datasheet's curves and draws them.

## Tools the project needs

- **signoff**, the machine's sign-off command (`signoff help`). It is the project's sign-off: it runs
  the benches at the locked corners, draws nothing but checks the drawn core (DRC, LVS, extraction),
  and holds each figure to the specification. Its last line is the verdict, and only **SIGNOFF PASS**
  is signed off; SIGNOFF OPEN means that everything that failed is on the pending list,
  signoff/pending, which CI prints.
- ngspice 45 with XSPICE d_cosim, Icarus Verilog (13), Yosys with read_slang, KLayout (with its
  Python module, which .ci/run installs from PyPI if python3 lacks it), OpenROAD with the stock
  OpenROAD flow scripts at $FLOW_HOME (platform ihp-sg13g2), Python 3 with numpy (installed from
  PyPI by .ci/run if missing), GNU make, and the IHP SG13G2 kit under $PDK_ROOT. `make curves`
  installs matplotlib from PyPI into a virtual environment under build/.

## Layout of the repository

- design/: one block a file (hand-written SPICE subcircuits, sizes explained beside the devices)
- layout/: zebin_core.py, the script that draws the input stage from the kit's PCells (reads sizes
  and nets from design/zebin_core.sp)
- rtl/: the control logic (synthesisable SystemVerilog)
- model/: the real-number model (zebin.sv), its fit and FFT, and the command that runs the block
  runs, the fit and the comparison (model and thd benches)
- flow/: the control logic's flow script, its ORFS configuration and constraints, and its timing
  script
- benches/: plain ngspice decks, one a figure family; benches/scan_seq.sv and scan_cosim.sv are the
  scan bench's own logic (sequencer and co-simulation top)
- signoff/: the locked limits (zebin, zebin_core, zebin_schematic, and zebin_esd, zebin_tsw and
  zebin_bias for the blocks not drawn yet, .limits.toml, copied unchanged),
  the three configurations, pending (what is not met or not built yet)
- crossings/: the configuration of the crossing corners, outside CI
- records/: the operating-point record's configuration, outside CI
- tests/: tests of the benches' own measurements (run_tests.py, stubs in tests/cases/), of the
  scripts (rules, wells, matched capacitance, bench times, curves, the model's fit and records);
  tests/faults/: the planted faults (patches)
- doc/: datasheet.md (pins, conditions, results, curves, the 12-bit error budget), curve_*.png
  (generated by scripts/curves.py from `make curves`), design_review.rst (the review findings and
  what answers each), failures.md (design failures, cause and fix), crossings.md (generated by make
  crossings), the layout picture
- scripts/: the co-simulation build, the RTL lint, the logic's Icarus runs, the flow's figures, the
  rule check, the n-wells' junctions and the matched nets' capacitance of the extracted core, the
  crossings run, the bench-time report, the datasheet's curves, the HBM benches' device stress
  reader (stress.py)
