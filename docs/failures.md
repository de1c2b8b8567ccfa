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
