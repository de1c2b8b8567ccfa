# Design failures

Each failure met on the way, with its cause and fix. Figures are from the schematic (no layout yet).

## 2026-12-23 zebin_core: the maximum-selection cell rang; OUT wandered by about 60 mV at tt
Cause: the winner-take-all cell has a local loop (input drain -> follower -> common gate G -> input
device). With 10u/8u selection devices (three gates on G, about 0.75 pF) and 5 uA of follower bias,
G's pole (follower gm over the gate load, ~13 MHz) lay below the drain node's loop crossing
(~80 MHz): the cell oscillated, and the buffer's output carried it (a 20 us transient at VDD/2 read
53 mV between OUT and the pin; the scan bench, run at that time in a scratch copy, read 70 mV).
Fix: in design/zebin_core.sp the selection devices became 3u/8u (deep strong inversion: small gate
area, and a low gm/ID, so their mismatch still refers to the input at a fifth of itself) and the
followers' pull-down 10 uA (two units); the loop is stable, and pm at tt reads 66 to 70 degrees, scan
0.144 mV (runs: `signoff sim signoff/zebin.toml pm --corner tt`, `make`).

## 2026-12-23 zebin_fold: the input stage gave 92 uS where its pairs have 128 uS
Cause: the summing stage's cascodes sat on VBNC, which put IA and IB at about 0.45 V; the selection's
output devices (Vov ~0.7 V) were then in triode, and their gm (and so the stage's) fell by a quarter.
Fix: a replica stack in design/zebin_bias.sp (selection output device under a summing-stage cascode)
gives VBNF, on which design/zebin_fold.sp's cascodes now sit, so IA and IB sit at the output devices'
own Vgs; gm at tt 125 uS mean, ripple 3.1% over 0.1 V to 3.2 V (run:
`signoff sim signoff/zebin.toml gm --corner tt`).

## 2026-12-23 benches/gm.sp: gm read 47 uS, half the stage's
Cause: the servo held X's operating point but left X free for AC; X's open-loop swing (about
1,800 V/V in the linear analysis) reached IA and IB through the cascodes' output conductance.
Fix: X is grounded for AC by a 1 F bench capacitor; the servo still sets the operating point
(run: `signoff sim signoff/zebin.toml gm --corner tt`, 125 uS).

## 2026-12-23 zebin_lvsh, zebin_tsw: at channel close, TG1's PMOS conducted before the shunt opened
ONB crossed 2.5 V 2.10 ns after IN rose, while the shunt's gate fell below 0.5 V only at 2.51 ns (tt).
Cause: ON was taken as NOT ONB, so ONB moved first on both edges, while the shunt's inverter follows ON.
Fix: design/zebin_lvsh.sp takes ON = NOT A and ONB = NOT B (each edge moves the NMOS side first on
closing and last on opening); design/zebin_tsw.sp's shunt inverter PMOS went from L = 4 um to 8 um.
The shunt's gate now falls 0.8 to 1.1 ns before ONB at tt, ss, ff and sf (run: a scratch unit deck
of zebin_lvsh and zebin_tsw in ngspice, not kept); in the whole circuit, scan.bbm_ns reads about
21 ns at tt (run: `make`).

## 2026-12-23 benches/leak.sp: the DC sweep read 8.3 nA at one point (pin 0.05 V, ss at 85 C, 3.6 V)
Its neighbours read 0.09 nA. Cause: with every channel off, BUS floats at DC, and the whole
circuit's operating point needed source stepping; single points converged with a current residue at
the probe, and tighter tolerances made the operating point fail outright. Fix: the bench became a
stepped transient (37 levels a run, 4 us holds, read over the last quarter of each hold); 0.18 nA
(run: `signoff sim signoff/zebin.toml leak --corner ss_3v0_m40`).

## 2026-12-23 benches/leak.sp: the staircase never held the pin at 0 V or at VDD
Each hold sat one step high, so the worst points (the rails) were never read; ff read 1.76 nA.
Cause: an off-by-one in the staircase expression. Fix: hold k sits at k steps; 2.40 nA at ff
(run: `signoff sim signoff/zebin.toml leak --corner ff_3v6_85`).

## 2026-12-24 zebin_core: the p pair left saturation at cm = 0.1 V, ff; gm ripple 9.8 %
At ff, 3.6 V, 85 C the fold cascodes' gate (then VBNC, set from NMOS overdrives) put the p drains at
0.546 V while the tail sat at 0.673 V: the p pair had Vsd 0.127 V against Vdsat 0.144 V and gm fell
from 134.6 uS to 123.7 uS at the bottom edge. Cause: the drain level tracked the NMOS overdrive, which
is largest at ff and hot, while the p pair's headroom is |Vtp|, which is least there.
Fix: design/zebin_bias.sp generates VBNP, the fold cascodes' own gate, as a PMOS source-follower
replica (|Vtp| at low density) under an NMOS cascode replica, so the p drains sit about 0.13 V below
the p pair's saturation edge at every corner (0.39 / 0.53 / 0.67 V at ff / tt / ss); the NMOS unit
sinks got twice the width (half the overdrive) so the fold sinks keep 0.12 V of margin under them.
The n pair went from 40 um to 46 um to match its gm to the p pair's. gm ripple 4.4 / 5.4 / 8.5 %
at tt / ss / ff (run: `signoff sim signoff/zebin.toml gm --corner CORNER`, schematic; the extracted
core gives the same to three digits at tt).

## 2026-12-24 zebin_out: the output sink carried 113 uA at OUT = VDD - 0.2 V, ff, against 60 planned
Cause: the 12:1 sink mirror had no cascode; its output sat at Vds 3.4 V against 0.57 V on the diode,
and the hv NMOS's channel-length modulation nearly doubled the current; XO1 and the summing stage's
output cascode left saturation.
Fix: design/zebin_out.sp mirrors through a wide-swing cascode (the diode taken at the replica
cascode's drain), so the sink and its diode sit at equal Vds; the sink ratio went to 10:1 (50 uA at
tt) for the supply current. At ff, cm = VDD - 0.2 V the output device carries 72 uA (67 uA at
cm = 0.2 V; read from the operating point in a copy of the pm deck, schematic), and the loop gain
at 1 Hz is 86 dB (run: `signoff sim signoff/zebin.toml pm --corner ff_3v6_85`, extracted core;
phase margin 62.6 deg there with the nulling resistor at 7 kOhm).

## 2026-12-24 benches/handover.sp: the sweep found no hand-over in 2 of 8 samples
A first version looked for the n side taking over between VDD - 1.5 V and VDD - 0.5 V. Cause: over
mid-range both pairs carry their full tails, so mismatch alone picks the winner, and in those samples
the n side had won already near 1.1 V. Fix: the bench sweeps 0.2 V to VDD - 0.2 V and takes each cell's
last change to the n side; all samples then give a figure (run: `signoff sim signoff/zebin.toml
handover --corner tt --samples 8`).

## 2026-12-24 benches/handover.sp: the step across the hand-over read 0.01 mV in every sample
Cause: the second pass changed the pin source with `alter @VSRC[pwl]`, which `reset` undid, so the
"below" and "above" levels were the same voltage. Fix: the source's breakpoints are parameters, set
by `alterparam` before `reset`; the step then read -1.9 to +1.2 mV over 8 samples at tt.

## 2026-12-24 zebin_core: settling across the hand-over took 857 ns at ss (limit 1000 ns)
With the n and p branch currents equal over mid-range, the winner-take-all cell's losing input node
slid down only with the few tenths of a uA between them, about 0.6 us after the step, and OUT took
a 1 mV kick as it went. Fix: design/zebin_core.sp's unfold sources are 2 % wider than the fold sinks,
so the p side wins mid-range decisions by about 0.3 uA: 485 ns at ss (schematic core, nulling
resistor 6 kOhm); with the extracted core and 7 kOhm the CI run reads 708 ns at ss. The cost is a gm dip just
before the hand-over at the top (ripple 8.5 % at ff against 6.4 % without it; 5 % above, 12 % ripple)
(runs: `signoff sim signoff/zebin.toml settle --corner ss_3v0_m40`, and gm at the three corners).

## 2026-12-24 benches/pm.sp: phase margin read 0 deg at ss MOS with bcs passives, cm = 0.2 V
The loop gain jumped by 30 to 70 dB between 30 and 100 kHz and crossed 0 dB at 42 kHz (a crossing
run outside CI, with the extracted core). Cause: the loop break, 1 GH from OUT to INM at DC and 1 F
injecting the signal, spans some 20 decades of impedance, and the AC solution lost its precision
there. Fix: the test signal is injected by a source in series at INM, a gate, so -v(out)/v(inm) is
the loop gain at every frequency with no break elements; the same run reads 67.9 deg and a smooth
curve (run: `signoff sim crossings/zebin_crossings.toml pm --corner x_ss_rcbcs`).

## 2026-12-24 benches/hbm_circuit.inc: no HBM figure at ss (locked corner) after the bias repairs
The operating point before the pulse failed ("timestep too small", node vdd) at ss_3v0_m40 and at
the crossing ss MOS with bcs passives (CI run on a clean clone, `make test`). Cause: with the kit's
rail clamp on VDD, the solver did not find the reference's started state from a cold guess. Fix: a
nodeset on the reference's two nodes, as the pm and gm benches have; +0.882 V at ss, +0.906 V and
-0.783 V at the crossing (runs: a copy of the failed deck; `signoff sim crossings/zebin_crossings.toml
hbm_pos --corner x_ss_rcbcs`, hbm_neg likewise).

## 2026-12-24 zebin_lvsh: after a VCORE brown-out the channel stayed on for 0.6 ms at ff, over 100 ms at tt
With a channel on when VCORE is lost, both latch inputs fall, the latch holds, and only an off
PMOS's leakage raised the detector node X (first cut, unit runs outside CI). Cause: the detector had
no pull-up current, to keep the level shifter free of static current. Fix: design/zebin_lvsh.sp's
XPL is a long PMOS (0.3 um / 100 um) with its gate on VCORE: about 0.1 uA while VCORE is there,
three times that once it is lost. The channel opens 0.72 to 0.83 us after VCORE starts a 1 us fall,
with VCORE at 0.22 to 0.31 V (new bench vcore_brownout, project row; runs: `signoff sim
signoff/zebin.toml vcore_brownout --corner CORNER` at the three corners, schematic). Supply current
at tt 203.7 uA; bbm 18.06 ns over 10 samples at tt, 18.08 and 18.24 ns at the fs and sf crossings
at 3.6 V, -40 C, VCORE 1.08 V (`signoff sim crossings/zebin_crossings.toml bbm --corner x_sf_3v6_m40`).

## 2026-12-24 benches/ctrl_reset.sv: unknown = 7992 on the unchanged zebin_ctrl
Cause: Icarus 13's $isunknown returns 1 on a concatenation whose bits are all known: {sw, rdy} =
00000 counted as unknown at every sample. Fix: benches/ctrl_reset.sv reduces {sw, rdy} with XOR and
compares the result with 1'bx (ctrl_bench does the same); unknown = 0, and 368 with the reset made
synchronous in a copy (run: `sh scripts/ctrl_sim.sh ctrl_reset build/hb/reset`).

## 2026-12-24 benches/ctrl_reset.sv: unknown = 3, "rst_n low and sw = 0100" at 2453 ns
Cause: the 1 ns sampler ran in the same time step as rst_n's fall, ahead of the asynchronous
clear's update. Fix: benches/ctrl_reset.sv samples 0.25 ns off every bench edge; unknown = 0 (run:
`sh scripts/ctrl_sim.sh ctrl_reset build/hb/reset`).

## 2026-12-24 model bench: model_settling 57.0 % at tt (first model)
Cause: the output as one pole with p2 taken from the loop's phase margin settles the p-side steps
in 198 ns against 260 ns; the transistors' loop has a nulling zero near 4-8 MHz and further poles,
and a slow closed-loop component (about 30 ns) that a two-pole loop lacks; the hand-over step
(450 ns) has a late bump that the model lacks. Fix: none kept; see the next notes (run: `signoff sim
signoff/zebin.toml model --corner tt`).

## 2026-12-24 model bench: model_settling 34.6 % at tt (second model)
Cause: one zero and two poles fitted to the loop's 20 mV step in the time domain fixed the p-side
tail, but a tanh pair rounds the end of the slew too much, and the n side's step does not fit two
poles (10 % of the step). Fix: pairs as a linear range clamped at the tail; one zero and three
poles per side, fitted to the 20 mV step of each side in model/fit.py (run: as above).

## 2026-12-24 model bench: model_settling 36.1 % at tt, 50.3 % at ss, 37.4 % at ff (third model)
Cause: on the three steps of the settling row the model is within 16.5 % (tt), 12.6 % (ss), 14.2 %
(ff); the transistors' n-side step undershoots by 16 mV after slewing, which the model does not. The
hand-over step settles in 450 ns (tt), 708 ns (ss) against the model's 288 ns and 352 ns: after the
slew the two selection cells change to the p side about 70 ns apart, and the p side's 2 % excess
(0.3 uA over gm, 2.4 mV) shows on OUT as a 1.3 mV bump in the meantime. Fix: each selection cell is
a decision state driven by its current difference, with the flip time from a block run
(model/blocks/flip.sp); this gives the change of side in time (429 ns against about 400 ns at tt)
but only a 0.25 mV bump. Not met (run: `signoff sim signoff/zebin.toml model --corner CORNER`).

## 2026-12-24 model bench: a fourth model, the starved cell's speed fitted on a block step, left the hand-over step unchanged
Cause: a cell whose two inputs both vanish during slewing was made to move faster (rate over its own
current I0), with I0 fitted to the buffer's 0.3 V step across the hand-over; the buffer alone shows
only a 0.3 mV bump and a -0.3 mV dip, so the fit went to its bound (no effect) at all three corners
(err_pct 35.9 % tt). Fix: removed the mechanism and its block step again (run: as above).

## 2026-12-24 model bench: hand-over width 424 mV at ff
Cause: the 10 %-90 % levels of the selection node were taken from its whole sweep; at ff the node
keeps moving far below the hand-over, so the span reached down to about 1 V. Fix: model/fit.py takes
the levels within 0.1 V of the hand-over; 7.8 mV at ff (run: `signoff sim signoff/zebin.toml model
--corner ff_3v6_85`).

## 2026-12-24 model bench: step 4 had no bump with two-drain selection cells (tt 260 ns against 450.5 ns, 42.3 %)
Cause: during the slew both cells climbed at the same small excess, so they crossed together; the
transistors' cells are moved by the n mirrors' and the p folds' transients. Fix: kept the cell (EKV
sink devices, a follower gate, drain capacitances from the flip block's climb) and added the
mechanisms of the next notes (run: the model bench's fit and model run again on the block runs of
`signoff sim signoff/zebin.toml model --corner tt`).

## 2026-12-24 model bench: tails taken from the slew rates put the step-4 bump on the wrong side (tt 571 ns against 450.5 ns)
Cause: IT_N and IT_P estimated as CC times the slew rate misplace the p side's excess, so branch B
crossed about 90 ns after A. Fix: model/bench.py takes the tails and the unfold current from the
cells' currents in the flip block (run: as above).

## 2026-12-24 model bench: the n mirror as a state of its own broke step 3 (tt 377 ns against 245.5 ns)
Cause: the mirror's pole was counted twice; the n side's small-step fit already held it. Fix: the
small-step fit takes the mirror's pole (BM, VTM, CM from the flip block's starving pulse) as a known
pole; step 3 at 12.0 % (run: as above).

## 2026-12-24 model bench: the tail node's charge into the folds met tt but not ss or ff (tt 12.0, ss 28.8, ff 17.8 %)
Cause: with the tail's charge (CT) and the folds' overfill (CF, EFMAX), the fold node stayed
overfull through the whole slew, so branch B crossed at the slew's end. Fix: the fold's decay GF,
from the p drain's decay while the flip block's pulse holds (run: `signoff sim signoff/zebin.toml
model --corner ss_3v0_m40`).

## 2026-12-24 model bench: ss and ff used the tt tail (ss 29.2, ff 14.2 %)
Cause: model/bench.py no longer wrote IT into the parameter list, so the model kept its default, and
the excess current was 33 % high at ss. Fix: IT written again (ss 19.3, ff 16.4 %; run: as above
at each corner).

## 2026-12-24 model bench: the p side's excess as its design value left ff at 16.4 %
Cause: the unfold's excess is 0.41, 0.27 and 0.70 uA at tt, ss and ff, not 2 % of the tail. Fix:
model/bench.py measures it on branch B while the flip block pushes INP over INM (both of its pair
inputs starve and only the excess flows): tt 12.0 %, ff 13.6 %, ss 20.6 % (run: `signoff sim
signoff/zebin.toml model --corner CORNER`).

## 2026-12-24 model bench: tried and dropped: extra fold capacitance below the fold level, the cell sinks' channel-length modulation, a collapsing fold node
The first fitted to 0 fF at every corner (the sink's triode law already slows the drain there); the
second could not be fitted (the flip block's climb rates follow the common-mode step's own
settling); the third made every step worse (tt 39.0, ss 55.7, ff 44.3 %), its refill rule holding
the p drain wrongly. None is in the model.

## 2026-12-24 model bench: model_settling 20.6 % at ss (step 4: 562 ns against 708 ns); tt 12.0 %, ff 13.6 %
Cause: at the start of the step across the hand-over the fold nodes sit collapsed, deepest at ss
(0.10 V against a 0.67 V level), and absorb the p tail's charge; the model's fold cascode was an
on/off switch that could not collapse, so both branches handed over about 150 ns early. Fix:
model/zebin.sv's fold cascode follows a device law (BC, VTC, fitted by model/bench.py from the flip
block's fold node at two levels) and its node can fall to EFMIN (the flip block's start), with the p
drain riding on the node while the cascode is held in triode: ss 10.7 %, tt 12.0 %, ff 13.6 % (run:
`signoff sim signoff/zebin.toml model --corner CORNER`).

## 2026-12-24 model bench: four wrong rules on the way to the collapsing fold node
A semi-implicit conductance left in the step while the drain's floor held the cascode passed every
corner (ss 3.6 %) only by slowing the collapse threefold; without it tt step 4 read 275 ns against
450 ns. A drain held at a fixed floor while its node refilled left branch A 0.7 V low (tt 535 ns). A
floor that also rode an overfilled node lifted the drain where the transistors' falls below it (ss
426 ns). A drain clamped only from below kept the cascode flipping between held and free each step
(ss 451 ns). Fix: the drain set to the node's floor both ways while the cascode is held, the floor
riding only below the node's level (the entry above).

## 2026-12-24 psrr bench: supply rejection 14.6 dB at 1 MHz at tt (74 dB at 1 kHz)
Cause: the PMOS output driver sat on VDD and the Miller capacitor held X to OUT, so supply ripple
across Cc had to be supplied by the input stage: rejection f/GBW, whatever the sizes. Fix:
design/zebin_out.sp drives OUT with an NMOS on VSS behind an NMOS follower from X, and sources its
50 uA through a cascoded PMOS mirror whose gate filter returns to VDD: psrr_1mhz 39.1 / 39.8 /
37.5 dB and psrr_1khz 98.9 / 99.8 / 96.7 dB, worst at cm = VDD-0.2 V, at tt / ss / ff (run:
`signoff sim signoff/zebin.toml psrr --corner CORNER`, schematic).

## 2026-12-24 zebin_out: the Miller current returned into the summing stage's cascode source rang
Cause: Cc from OUT into IA (the source of XCA) sees 1/gm of a 7.5 uA cascode, about as large as
1/gm1, so above gm_c/(2 pi Cc) (about 4 MHz) the loop gain stays flat near gm1/gm_c and a complex
pole pair near 40 MHz lifts it above 0 dB (closed-loop peak 16.8 dB at tt; with the 7 kOhm nulling
resistor in series, no margin at all). A separate common-gate return biased at 20 uA a side was
stable (phase margin 85-88 deg, rejection 35-38 dB at 1 MHz) but drew 246 uA and raised the noise
to 234-310 uV through its sinks, its mirror and the common-gate devices. Fix: dropped for the NMOS
driver above (scratch decks of the pm, psrr and noise analyses at tt, VDD/2, schematic with the
extracted core; not kept).

## 2026-12-24 zebin_fold: the NMOS driver's X left the fold cascode XCA 0.03-0.12 V at ff
Cause: X sits a follower's and a driver's Vgs above VSS (1.41 V at ff), while VBNF held IA at the
selection output devices' own Vgs (1.30-1.33 V). Fix: design/zebin_bias.sp's XN7 runs at a third of
the selection output's density, so IA sits near 1.0 V and X - IA is 0.34-0.49 V at ff (scratch
operating points at cm 0.2 V and VDD-0.2 V, schematic with the extracted core; not kept).

## 2026-12-24 noise bench: out_uv 137.7 / 117.5 / 158.5 uV at tt / ss / ff against 120 uV
Before the output stage changed: 155 / 129 / 183 uV. Cause: the input stage alone gives 86 uV at
tt and 99 uV at ff (24.5 nV/rtHz input-referred at mid-band, over a closed-loop bandwidth of 8-12
MHz); the nulling resistor gives 46 uV and the follower with its sink 56 uV; the output source's
bias chain, now filtered, under 10 uV. Fix: none yet; the row stands in pending (run: `signoff sim
signoff/zebin.toml noise --corner CORNER`, schematic).

## 2026-12-24 model bench: model_settling 53.5 % at tt after the output stage changed
Steps 1-4: transistors 279 / 261 / 175 / 452 ns, model 185 / 184 / 268 / 513 ns; model_gbw 5.23
MHz. Cause: not found yet; the transistors' step up from 0.2 V is now slower and the step down from
VDD-0.2 V faster, the model the other way round. Fix: none yet (run: `signoff sim
signoff/zebin.toml model --corner tt`, schematic).

## 2026-12-24 zebin_core: hand-over step 1.72 mV sigma from threshold terms alone, against a 1.5 mV budget
Each device's threshold moved by one sigma (hv NMOS 7 mV, hv PMOS 4.5 mV over sqrt(W L / um^2)), the
follower's offset read 0.1 V below and above the hand-over (2.374 V), tt, schematic; terms in
quadrature (beta mismatch left out). Before:

| Device | sigma Vt (mV) | Step per sigma (mV) | Share |
|---|---|---|---|
| XN1, XN2 (n pair) | 0.730 | 0.737 each | 18.4 % each |
| XFA1, XFB1 (fold sinks, 30u/5u) | 0.572 | 0.534 each | 9.6 % each |
| XP1, XP2 (p pair) | 0.503 | 0.510 each | 8.8 % each |
| XSN1-XSN4 (sense mirrors) | 0.503 | 0.310-0.313 each | 3.2-3.3 % each |
| XWA1, XWB1, XWA2, XWB2 (selection inputs, 3u/8u) | 1.429 | 0.271-0.285 each | 2.5-2.7 % each |
| XUA, XUB (unfold sources, 30.6u/5u) | 0.364 | 0.206 each | 1.4 % each |
| every other device | | under 0.015 | |

Sum 1.72 mV (below the hand-over 1.24 mV, above it 1.35 mV); the pairs alone 1.27 mV. Cause: the
fold sinks carry twice the p pair's current at a lower gm/ID, so their threshold error enters the p
side at about the p pair's own weight; the selection inputs, at a fifth, are small devices.
Fix: design/zebin_core.sp's fold sinks 78.8u/14u (78.75u since the 5 nm grid fix below; W trimmed
so the sink still carries 15.5 uA at the longer L), unfold sources 62.7u/10u (15.9 uA, the 0.37 uA excess kept). After:

| Device | sigma Vt (mV) | Step per sigma (mV) | Share |
|---|---|---|---|
| XN1, XN2 | 0.730 | 0.737 each | 22.6 % each |
| XP1, XP2 | 0.503 | 0.510 each | 10.8 % each |
| XSN1-XSN4 | 0.503 | 0.310-0.313 each | 4.0-4.1 % each |
| XWA1, XWB1, XWA2, XWB2 | 1.429 | 0.271-0.285 each | 3.1-3.4 % each |
| XFA1, XFB1 | 0.211 | 0.192 each | 1.5 % each |
| XUA, XUB | 0.180 | 0.102 each | 0.4 % each |

Sum 1.55 mV (below 0.99 mV, above 1.35 mV), 0.05 mV over the budget. With the selection inputs also
at 4.2u/11.2u the sum was 1.50 mV and the sampled step fell from 1.16 to 1.01 mV sigma (same 10
seeds, tt, schematic; run: `signoff sim signoff/zebin.toml handover --corner tt --schematic
--samples 10 -j 2`), but the output noise rose from 135.5 to 181-191 uV at tt (next entries), so
the selection stays at 3u/8u. Sense-node poles at tt, cm 2.27 V / 2.47 V (driving-point impedance,
loop broken for AC), before -> after: DNP/DNM 24-25 / 26-27 MHz, unchanged (already under 10 GBW,
so the sense mirrors were not enlarged); DAP/DBP 146 / 100 -> about 107 / 84 MHz; DPP/DPM 425 / 487
-> about 305 / 353 MHz (both read with the larger selection; the sinks and sources alone load them
less). The hand-over stays at 2.373 V. The rest of the step is the pairs (1.27 mV) and the sense
mirrors (0.62 mV); a 0.8 mV step would need both at about 4x their area.

## 2026-12-24 noise bench: selection inputs at 4.2u/11.2u raised out_uv to 181 uV at tt
With the fold sinks and unfold sources enlarged as above and XO7 at 1.8u, out_uv is 135.5 uV at tt;
with the selection devices also at 4.2u/11.2u (XWA12/XWB12 2.8u/11.2u, zebin_bias XN7 4.2u/11.2u)
it is 181.1 uV, worst at cm 0.2 V. Cause: not isolated; the gm and W/L are unchanged, so the larger
gates on G (a lower G pole) are the likely path. Fix: the selection kept at 3u/8u (run: `signoff
sim signoff/zebin.toml noise --corner tt --schematic`, on copies of the tree with one change each).

## 2026-12-24 zebin_core: selection inputs at 6u/16u made the cell ring near 30 MHz
Cause: three 96 um^2 gates on G put its pole near the drain's, as with the 10u/8u devices before
(the driving-point impedance of DPP dipped at 30 MHz, its pole read 33 MHz against 367). Fix: the
selection devices at 4.2u/11.2u (above), no dip (scratch pole deck, tt, schematic).

## 2026-12-24 zebin_out: output source XO2 and its mirror XO4 in triode at every corner and cm
Vsd 0.053-0.083 V against Vsdsat 0.094-0.145 V (tt, ss, ff). Cause: XO7 at 7.5u/1u set the cascode
gate PCG only 0.07 V under what XO4's saturation needs. Fix: design/zebin_out.sp's XO7 at 1.8u/1u:
XO4 and XO2 0.05-0.06 V over Vsdsat (tt 64, ss 51, ff 21-36 mV at the worst cm); at OUT = VDD-0.2 V
the cascode XO5 enters triode instead, as the stack's 0.2 V cannot hold both (run: `signoff sim
records/op.toml op --corner tt,ss_3v0_m40,ff_3v6_85 --schematic --out build/op`).

## 2026-12-24 zebin_core: the clamps' bias source XWA9/XWB9 in triode
Vsd 0.21 V at tt (2.3 uA), 0.04 V at ss (0.68 uA) against Vsdsat 0.24-0.30 V. Cause: the clamps'
replica stacks three gate-source drops and meets VDD. Fix: none; it biases the clamps, not the
signal path, and the op record prints it without judging it.

## 2026-12-24 HBM benches: a supply behind a smooth-max current source stopped the operating point
Cause: the source's current was written with `**2`; ngspice takes the power's derivative through
log(x), which is not a number for x <= 0, and every node became NaN ("timestep too small" in the
rail clamp's gate diode). Fix: the supply is an ideal source behind a bench diode Dsup (is 1 mA),
which converges and sinks at most 1 mA (run: `signoff sim signoff/zebin.toml hbm_neg --corner tt
--schematic`).

## 2026-12-24 HBM benches: the supply diode dropped 0.22 V at ss, -40 C (rail_rise_v -0.219 V)
Cause: the diode's default temperature law cut its saturation current by decades at -40 C, so VDD
idled at 2.78 V. Fix: eg 0 and xti 0 hold it at 1 mA at every temperature; VDD idles 7 mV above
3.0 V (run: `signoff sim signoff/zebin.toml hbm_neg --corner ss_3v0_m40 --schematic`).

## 2026-12-24 hbm_pos: oxide_in_v 3.30 V where the stub test planted 5.5 V
Cause: the deck's vector d (NODE0 - VDD) took the place of the define's parameter d inside gox(),
so every |Vg - Vd| read |Vg - (NODE0 - VDD)|. Fix: the defines' parameters are named ox_g ... and
mx_a, mx_b (run: `python3 tests/run_tests.py -k hbm`).

## 2026-12-24 HBM benches: the worst gate-oxide voltage exceeds the kit's 3.3 V rating
hbm_pos oxide_v 8.05 V at ss; hbm_neg 4.02 / 3.76 / 4.27 V at tt / ss / ff, all on a T-switch
device. At ff the supply alone (3.6 V) is over the rating. Cause: positive, the kit's rail clamp
carries 485 mA of the pulse at about 9 Ohm, so VDD reaches 7.37 V and NODE0 8.05 V against the
pin-side PMOS gate (ONB0) at 0 V; negative, the secondary clamp lets NODE0 reach -0.7 V against the
NMOS gate (ON0) at VDD. Fix: none yet; the rows hbm_oxide_pos and hbm_oxide_neg stand in pending
(runs: `signoff sim signoff/zebin.toml hbm_pos|hbm_neg --corner CORNER --schematic`).

## 2026-12-24 hbm_pos: no result at tt after 19 min or at ff after 20 min (ss 3 min)
Cause: not found yet; the runs at tt and ff with the kit's rail clamp and the non-sinking supply
were still in their transient when stopped, while ss finished in about 3 min. Fix: none yet (run:
`signoff sim signoff/zebin.toml hbm_pos --corner tt --schematic`, and ff_3v6_85).

## 2026-12-24 settle: steps that end just past the hand-over took 1473, 1066 and 969 ns at ss
Steps down to 2.00, 1.97 and 1.95 V with the hand-over at 2.02 V (runs outside CI). Cause: a losing
selection drain fell into its sink's triode, 2 V under the winner, and climbed back only on the
0.3 uA excess of the unfold sources when the winner changed. Fix: design/zebin_core.sp clamps each
losing drain with a follower (XWA7, XWA8, XWB7, XWB8) from a replica of the winning drain's level
(XWA9-XWA12, XWB9-XWB12), about 0.3 V under the winner; benches/settle.sp takes four steps 20 and
50 mV past each cell's own hand-over: near_ns 481 ns at ss, 361 ns at ff (run: `signoff sim
signoff/zebin.toml settle --corner ss_3v0_m40,ff_3v6_85 --samples 0 --schematic`).

## 2026-12-24 model bench: model_settling 30.1 % at tt after the selection clamps and the NMOS output stage
Steps 1-4: transistors 215 / 206 / 230 / 238 ns, model 268 / 268 / 246 / 256 ns; the small-step fits
found pole-zero doublets at 4.2 MHz (p side) and 1.4 MHz (n side). Cause: the summing stage's PMOS
mirror (XMB1, XMA1) starves while OUT slews up: IB falls to the 3 uA that branch B's clamps pass,
the diode's gate drifts 0.18 V off and returns through 0.42 pF, so at the end of an up step X meets
IA without the mirrored IB. The model passed IB to X at once, and the small steps' missing 13 MHz
pole and 26 MHz zero on IB alone were fitted as doublets. Fix: model/zebin.sv passes IB through a
mirror diode (BMF, VTMF, CMF), which model/bench.py fits from the flip block's YB at the balanced and
the whole current and from the charge that returns it after the feeding pulse (0.420-0.429 pF over
three windows and both pulses at tt); the step fits hold its pole and zero. The figures are tt 21.9 %
(251 / 251 / 213 / 260 ns; fz 14.0 MHz, p2-p4 50 MHz). At ff the model was already too fast
before this change, at 35.0 % (190 / 190 / 202 / 169 ns against 242 / 225 / 214 / 260 ns); after it,
ff reads 35.5 % (173 / 173 / 189 / 168 ns, the p side's step fit 5.5 %) (run: `signoff sim
signoff/zebin.toml model --corner CORNER --schematic`). At ss the figure is 36.0 % (322 / 322 / 298 / 335 ns
against 261 / 237 / 317 / 303 ns); with no ss figure from before (the next entry), the change there is
unknown. The row stands unmet at all three corners.

## 2026-12-24 model bench: no figure at ss_3v0_m40; the command ran past its 8 minutes
Cause: the flip block, run with the default trapezoidal integration, took 389 s at ss (23637
points), against 32 s at tt and 4 s at ff. Fix: model/blocks/flip.sp runs with gear and reltol=1e-4
like the other blocks; a lone ngspice run of the same ss deck then took 5 s (4162 points).

## 2026-12-24 model bench: four rules tried and dropped while the up steps settle late at tt
These were scratch runs of the model on one tt fit, with the new parameters written into the deck. The output
stage was modelled as its own nodes (X, Cc behind the 5.21 kOhm nulling resistor, OUT at 5.32 pF,
and the follower and driver as one device fitted within 1 % from 6 to 200 uA) with one lumped pole
ahead of X. This gave 55.9 % without the summing mirror and 20.6 % with it. X moved as the
transistors' did (1.52 V against 1.55 V in the slew), but the tail after the slew stayed slow. The
n pair's tail collapsing below about 1 V of common mode, as its mirror diodes show at cm 0.2 V,
moved step 1 from 251 to 243 ns and left step 2 the worst. The driver's gate shift beyond its linear
law was added to OUT, since the class-A driver's current falls while OUT rises. With the physical
sign this gave 26.1 % (260 / 260 / 229 / 256 ns); only the reversed sign gave 14.7 %, which has no
physical reading. With TP's capacitance at zero, so that branch A could not hand over to the n side
in the mid-range up step, the figure was 27.5 %. None is in the model.

## 2026-12-24 model settle bench: settling times rounded to whole ns after 10 us
Cause: model/settle_tb.sv wrote its time stamps with four digits, so times from 10 us were
rounded to 1 ns and two 0.5 ns samples shared one time. Fix: seven digits, and the record runs one
sample past the last final-value time (step 2 read 267.73 ns, where it had read 268.00 ns).

## 2026-12-24 hbm_src_pos: no result at ff, 3.6 V, 85 C
With the supply that cannot sink, the positive pulse at ff stalls in the pulse's first nanosecond
(100.5 to 101 ns): at reltol 1e-4 no result after 20 min; at reltol 1e-3 (90 s at tt and ss, with
the 1e-4 run's figures at ss to three digits), 1e-2, trap integration, itl4 = 100, gmin = 1e-10,
without the supply's bond-wire inductance, with 10 pF on the supply diode, with 1 pF on the rail
clamp's gate, and with a 3 or 5 ns pulse edge, none passed 101 ns within 60 to 200 s. Cause: not
found. Fix: the locked HBM rows keep their benches (hbm_pos, hbm_neg: the supply through its pad and
bond wire, which can sink) at every corner; the supply that cannot sink is in hbm_src_pos and
hbm_src_neg, whose oxide rows run at tt and ss (positive) and at every corner (negative); the
positive pulse at ff stands in signoff/pending (runs: `signoff sim signoff/zebin.toml hbm_src_pos
--corner CORNER`, and scratch copies of its deck).

## 2026-12-24 zebin_core layout: off the 5 nm grid, and tall rows too far from their ties
The matched layout failed the kit's DRC deck (`signoff run signoff/zebin_core.toml --only drc,lvs`):
every shape above the fold sinks' row off the 5 nm grid, and LU.a on the unfold sources' fingers;
`make rules` failed LU.b on the fold sinks (worst 27.5 um to a tie; the CI run stopped there).
Cause: the fold sinks' 78.8u in three fingers is 26.267 um a finger, which moved every row above
off the grid; a row of 20.9 or 26.3 um fingers with its tap only below it puts the fingers' far end
22 to 28 um from a tie. The layout had not been through DRC after the term-table resizing.
Fix: the fold sinks 78.75u (26.25 um a finger, 0.06 % less W), and a second tap row above any row
taller than 18 um (layout/zebin_core.py, TALL); DRC and LVS pass, LU.b worst 14.3 um.

## 2026-12-24 phase_margin: 48.9 deg at ff, cm = VDD-0.2 V, with the matched core drawn
The CI run on 74d44bb failed phase_margin (48.9 deg at ff, VDD-0.2 V; 55.4 deg at tt there) where
the schematic gave 63.7 deg. Cause: found by deleting one group of the extracted core's wiring
capacitors at a time from the ff deck (`signoff sim signoff/zebin.toml pm --corner ff_3v6_85` and
copies of its run folder): all of them gave 65.5 deg, DAN and DBN alone 63.2 deg, DNP and DNM 51.4
deg, every other group under 0.5 deg. The winning selection drain (DAN on the n side, DAP on the p
side) carries 145-170 fF of shielded track and spine from four rows; with its cell's gate node it
puts two poles a few times above GBW. Fix: the nulling resistor 7.5 kOhm (w=1u l=30u) and Cc 4.13
pF (52.5 um square), chosen over a grid of nine (Rz 20-35 um, Cc 50-55 um) at the nine pm cases:
least margin 61.9 deg (ff, VDD-0.2 V), unity-gain frequency 4.8-6.4 MHz. Rz 30u with Cc 55 um gave
66.7 deg but the ss near-hand-over step 960 ns; the noise rises by about 8 % (already unmet). A
layout whose selection drains run shorter is the better fix and is not drawn yet.

## 2026-12-24 CI: signoff/zebin.toml alone took 2132 s
The clean-clone CI run on 74d44bb ran past its 30 minutes (bench-time report: gm 3882 s in 13 runs,
handover 2944 s in 90, settle 1321 s in 9, offset 1109 s in 93). Cause: gm rebuilt the circuit
and solved two operating points at each of 104 common modes (2.9 s a point); handover and offset
read DC figures from transients (a sweep at 100 mV/us and 3 us holds; 6 us of power-up); settle
and xtalk took steps of at most 2 ns. Fix: gm takes its operating values from two DC sweeps and
one AC run a point, on a 100 mV coarse grid (the 50 mV grid gave the same ripple within 0.04 % over
the 13 runs), 77 s at tt; handover and offset are DC (13 s and 2 s; the offsets move by 12-33 uV
against the transients' windows, and the hand-over by up to 28 mV, the ramp's lag); settle and
xtalk take steps of at most 5 ns (settle within 2 ns at ss, xtalk within 0.01 dB at tt), 55 s and
49 s. No sample count cut.

## 2026-12-24 model bench: model_settling 65.7 % at ff with the drawn core
The CI run on the retuned compensation (model bench, extracted core) gave 15.4 % at tt and 12.0 %
at ss, but 65.7 % at ff: the model's four steps take 339-393 ns where the transistors take 237-255
ns. On the first CI run with the matched core (phase margin 48.9 deg at ff) it was 53.9-77.1 %.
Cause: not found yet; the fitted loop at ff (GBW 5.67 MHz, its zero and poles) is the first
suspect. The row stays in signoff/pending with its attempts.
The CI run on 9be3d67 (compensation Rz 7.5 kOhm, Cc 4.13 pF) gave 14.6 / 12.1 / 64.8 % at tt / ss /
ff: met at tt and ss, still unmet at ff.

## 2026-12-24 signoff/zebin.toml: offset_nominal held a signed offset to an upper limit alone
The row reads offset.vos_mv, OUT minus the source, which is negative at every common mode (-3.2 to
-3.6 uV); with max = 2.5 and no lower limit, a systematic offset of -5 mV would have printed as
met. Cause: the row copied the sigma row's one-sided limit, where the figure is a sigma and cannot
be negative. Fix: min = -2.5 beside max = 2.5; `signoff sim signoff/zebin.toml offset --corner tt`
then printed -3.64 uV at VDD/2 within both. The other rows' figures, read in the README's bench
table and, where a sign could enter, in the lines that compute them (scan, leak, vcore_off, gm and
the two HBM oxide benches), are each a magnitude, a peak or a one-sided quantity.

## 2026-12-25 model bench: model_settling 64.8 % at ff, the model ringing after the slew
Cause: the model held the selection cells' drain pole (CN = CP = 244 fF on a 25 uS sink, 16.6 MHz)
as a state of its own while the step fit's three poles already held it; the model rang near 9 MHz
after the slew (overshoot 14-33 mV at ff against the transistors' 0.02-8.9 mV), and the fit's three
poles came out equal to nine digits. Fix: model/zebin.sv rewritten as the follower of the
architecture's "The model" (the pin's RC through Ron(v), the logistic hand-over, the side's offset,
slew-limited current into CC, a zero and K equal poles by side, no other state), 24 parameters
against about 60; see the next three notes for the steps to the figure.

## 2026-12-25 model bench: the follower with one zero and three equal poles gave 10.7 / 8.8 / 24.4 %
At tt / ss / ff. Cause: three equal poles cannot hold the loop's excess phase; the fit pushed every
pole together because it wanted more delay (the step fit's largest error 5-9 %). With the old fit's
poles and the fold doublet and mirror pole added as known poles it gave 6.4 % at tt and 14.6 % at
ff. Fix: the pole count K is fitted from 1 to 6 (least weighted cost over both sides), the fit
weighted at the band's scale, in model/fit.py and model/bench.py; 5.5 / 5.6 / 9.5 % (run: a Python
replica of model/zebin.sv's equations, within 0.03 points of Icarus at tt, on the block runs of
`signoff sim signoff/zebin.toml model --corner C`).

## 2026-12-25 model bench: model_settling 9.5 % at ff with K fitted (step 3 at 216 ns against 238.7 ns)
Cause: the slew rate read from 20 % to 60 % of the swing is its fastest part; the hard clamp then
ran at that rate to the end, where the transistors ease off over the last 100-150 mV. Fix: the slew
rate is the mean over 20 % to 80 % of the swing, in model/bench.py; 4.49 / 5.86 / 7.54 % at tt / ss
/ ff (run: `signoff sim signoff/zebin.toml model --corner C` on the working tree of 2026-12-25,
before the CI run that the README names).

## 2026-12-25 model bench: tried and dropped: a tanh limiter, other fit weights, a free GBW
With the slew read over 20-60 %, none brought ff under 9 %: tanh in place of the clamp gave 8.9 % at
ff and 7.7 % at ss; weight floors from 0.01 to 0.1, squared and tail-only weights, and a free GBW in
the step fit all gave 9.5-9.7 % at ff. None is in the model (run: the replica above).

## 2026-12-25 hbm_pos: the unpowered zap had no result at tt after 30 min (stalled at 10.45 ns in 10 fs steps)
Cause: the antenna diode on the kit clamp's gate (dantenna, model darea, with a transit time of
0.7 us, series resistance and breakdown) chatters at ngspice's forward/reverse boundary (-3 n Vt,
-78 mV) while the gate sits near 0 V; the clamp cell alone, its gate to ground through 1 kOhm,
stalls the same way, and without the diode, or without its tt, bv or rs, it runs. This is very
likely the cause of the earlier notes' hbm_pos at tt after 19 min and hbm_src_pos at ff. Fix:
`altermod darea tt=0` before the transient in each benches/hbm_*.sp (a bench part's model: no IP
device uses darea); the clamp gate's lowest voltage is -26 uV to -18 mV, never near forward, where
the transit time would act. hbm_pos takes 11.0 s at tt and hbm_src_pos 9.0 s at ff (run: `signoff
sim signoff/zebin.toml hbm_pos --corner tt`).

## 2026-12-25 hbm_oxide_pos: 6.37 / 6.40 / 6.11 V in the unpowered zap against the 3.3 V rating
Cause: the kit's rail clamp holds VDD at 5.5 V at 0.6 A (about 0.6 V of it across the bench's 1 Ohm
pad path), and NODE0 sits 0.8 V above that while every gate of an unpowered part rests near 0 V.
Fix: none inside the IP. Trial runs outside CI (a configuration kept under build/): without the
1 Ohm pad path 5.78 V at tt; four of the kit's clamps with the IP's VDD on them directly 3.21 /
3.39 / 2.98 V; eight at ss 3.16 V, then limited by zebin_bias XS3, whose gate lags VDD at the
pulse's edge. The row stays in signoff/pending with these figures.

## 2026-12-25 hbm_vds_pos, hbm_vds_neg: 7.5 V across L = 0.45 um NMOS, which no model shows
The powered zap with a half-triggered clamp put 7.5 V across the off level shifters' drivers (XN2,
XNX, XNR) and the off T-switches' XN4 for about 500 ns, against the kit's minimum BVDSS of 5.3 V at
L = 0.45 um; the transistor models have no snapback, so the run was silent. Cause: the first cut took
the kit's minimum length for digital-like devices on the VDD rail. Fix: every device of zebin_lvsh
and zebin_tsw at L = 0.6 um, W scaled to keep W/L, racing devices lengthened together;
scripts/stress.py reads every MOS device of the IP: the one device left under 0.6 um, the output
driver XO1 (0.5 um), sees at most 3.07 V (ff; OUT, its drain, does not follow VDD in the unpowered
zap), and the largest Vds of any length is 6.37 V on the ESD NMOS XE0.XN1 (1 um), whose job it is
(run: `signoff sim signoff/zebin.toml hbm_pos --corner tt,ss_3v0_m40,ff_3v6_85`). bbm after the change: 17.2 ns at tt,
shunt margin 1.28 ns least at the corners and 0.945 ns at the crossings (fs was 0.668 ns).

## 2026-12-25 model bench: model_settling 16.06 % at ff after XO1 went to 0.6 um
The output driver XO1 was lengthened from 0.5 to 0.6 um (W 60 to 72 um) with the switches, before
the zap had been read on it; the clean-clone CI run on 3a422d7 then gave model_settling 4.46 / 5.68
/ 16.06 % (tt / ss / ff). Cause: at ff the transistors' steps 3 and 4 end on a ring of about 0.5 mV,
the band's own size, so a 0.6 deg change of phase margin (61.9 to 61.2 deg) moved their settling
times from 238.7 and 259.4 ns to 261.8 and 214.3 ns while the model's stayed at 220 and 248 ns.
Slew read over 10-90, 20-90, 20-70, 30-80 and 40-90 %, a tanh limiter, a fixed pole count of 2 to
6, and the loop fitted on the 0.5 V steps instead of the 20 mV ones all gave 15.3-40 % at ff (an
offline refit of the CI run's block data, Icarus for the model). Fix: the zap read on XO1 first:
OUT peaks at 3.07 V in the unpowered zap and 3.91 V in the powered one (ff), under the 5.3 V BVDSS,
so XO1 does not see VDD's peak and stays at 0.5 um, held by the rows hbm_vds_pos and hbm_vds_neg;
model_settling 7.54 % at ff again, phase margin 61.9 deg (run: `signoff sim signoff/zebin.toml model
--corner ff_3v6_85`). The ff figure stays sensitive to the last ring's height against the band.
