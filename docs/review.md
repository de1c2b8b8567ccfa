# Design review: findings and how each is answered

The project's own table of the findings of the design review of the architecture (ZEBIN design review,
R1-R12) and of the second review of the plan (cases 1-3). For each: the bench, row or test that shows
it answered, with the figure and its run, or what is still open and why. Figures are from the CI run of 2026-12-23
(`make test`, SIGNOFF OPEN), unless a line names another run. All figures are from the
schematic (no layout yet); "tt" is the locked typical corner (3.3 V, 27 C).

## First review (R1-R12)

| Id | Finding | Answer in the design | Shown by | Status |
|---|---|---|---|---|
| R1 | Sign chain unstated; INM tied to OUT could latch OUT to a rail | X = IB - IA falls as INP rises (zebin_fold); PMOS common source: OUT rises as X falls (zebin_out) | pm: checks that the loop gain at 1 Hz is real and above 1 (negative feedback) before it prints a margin; scan and offset: OUT follows the pin | answered at tt and at every corner: pm prints a margin only after its DC sign check (loop gain at 1 Hz 85 to 133 dB, real and positive); scan 0.005 mV at tt |
| R2 | Bias could not reach the buffer | zebin_bias lives inside zebin_buf; every bench uses it and checks that it started (VBN above 0.5 V) | pm, gm, offset, settle, idd, startup (each stops with no figure if the reference did not start) | answered: every buffer bench checked the start and printed its figure at every corner |
| R3 | gm bench loop through X or OUT cannot reach the rails | gm bench: INP at cm, a bench servo of explicit sign moves INM so that the output stage's current balances (X at its quiescent voltage); X grounded for AC; zero-volt probes at IA, IB | gm: gm.vid_max_mv, the largest INP - INM the servo needed | answered: gm.vid_max_mv 0.0017 mV at tt; ripple 3.1 % (tt), 9.0 % (ss), 9.8 % (ff) |
| R4 | Slew too low for the scan's 2.6 V channel change | IT = 15 uA into Cc = 3.75 pF: SR = 4 V/us at tt by design (below the plan's 4.5 V/us); settling and the scan's dwells are met | settle (settling row); scan with pins at the rails, at ss, 3.0 V and at ss, 3.6 V (row function_rails_ss) | partly: SR is 4 V/us by design at tt, below the plan's 4.5 V/us, and is not measured by a bench of its own (the model's block runs will give it); the rows it serves are met: settling 317 ns worst, scan 0.006 mV at ss, 3.6 V with rail pins |
| R5 | rdy one clock after the switch closed | zebin_ctrl: rdy after SETTLE = 100 clocks (2 us at 50 MHz); the scan bench reads OUT when rdy rises | scan (rows function_tt, function) | answered: function_tt 0.005 mV, function 0.071 mV worst (ff) |
| R6 | Level shifters undefined while VCORE is absent | zebin_lvsh: a VCORE detector in the VDD domain forces ON low (channel off) while VCORE is below a threshold | vcore_off (project row vcore_absent, at most 5 nA) | answered for VCORE absent at power-up: vcore_off 1.54 nA worst (ff); open for a VCORE brown-out with a channel on (the detector rises by leakage only: 0.6 ms at ff, over 100 ms at tt and ss, scratch runs), listed in signoff/pending |
| R7 | Break-before-make judged only in RTL; shunt could ground a pin before TG1 opens | one dead clock in zebin_ctrl; the level shifter moves ON first on closing and last on opening; the shunt's gate is a skewed inverter of ON (zebin_tsw) | scan: scan.bbm_ns (project row break_before_make, at least 1 ns) | answered at the three corners: scan.bbm_ns 17.5 to 18.3 ns; the crossing sf/fs at 3.6 V, VCORE 1.08 V, -40 C was run only on a scratch unit deck of zebin_lvsh and zebin_tsw (the shunt opens 0.8 to 1.1 ns before ONB falls), not on the whole circuit: listed with the crossings in signoff/pending |
| R8 | HBM: drain junctions cannot carry ~10 mA; pad diodes | rppd of about 3 kOhm; clamps as repeated instances, each below the junction model's limit; primary = the kit's diodevdd_2kv / diodevss_2kv, rail clamp from the kit's IO library | hbm_pos, hbm_neg (rows hbm_high, hbm_low) | answered: +0.88 V and -0.76 V worst (ss), rail rise about 0.72 V printed beside; clamps at most 0.24 mA an instance |
| R9 | Phase margin budgeted for p2 only | fast internal nodes: selection devices of small gate area with 10 uA followers, folded p side on cascodes; p2 at ~3.5 GBW; rppd nulling resistor | pm (row phase_margin) at every corner | answered: 63.2 deg worst (ff, cm = VDD-0.2), 72.8 deg best |
| R10 | CI time; one configuration | one configuration of kind models holds every locked row; the faults (not built yet) will aim at short benches | the CI log: time of the whole run | answered for now: the whole CI run took 6.3 minutes on 8 cores (sign-off 372 s; bench times in the log); the model, logic and layout parts are still to come |
| R11 | gm ripple terms add; tails and slope factor | cascoded tails from one reference; p pair's body tied to its source (no body effect); n pair in moderate inversion | gm (row gm_ripple) at every corner | answered: 9.8 % worst (ff) against 15 % |
| R12 | n-p tail difference at VDD/2 makes selection bimodal | both tails from one reference; the tail difference's term is bounded by the selection (offset is then the mean of the two pairs' plus the difference over 2 gm) | offset (row offset_sigma, 30 samples at each common mode) | answered at tt: 1.28 to 1.51 mV sigma (worst at cm = VDD-0.2) against 2.5 mV |

## Second review of the plan (cases 1-3)

| Case | What was found | Answer | Shown by | Status |
|---|---|---|---|---|
| 1 | After a pin at a rail, the next channel is not settled when rdy rises (ss, -40 C, 3.6 V) | The scan bench visits a pin at 0 V and one at VDD and judges the dwell that follows each (not the rail dwell itself: the buffer's range is 0.2 V to VDD - 0.2 V); a project row runs the scan at ss, -40 C, 3.6 V | scan: rows function_tt, function and function_rails_ss | fixed in the bench and shown: function_rails_ss 0.006 mV at ss, -40 C, 3.6 V; the buffer needed no change (slew and X recovery fit in the dwell: the slowest judged dwell settled 1.38 us after its switch closed at tt, in a scratch run made with the first cut of the pad-side blocks) |
| 2 | rdy unsafe as a level; a repeated request could hang a user | rdy is a level: forced low combinationally while en is low or ch differs from the connected channel; a repeated request keeps it high (rtl/zebin_ctrl.sv) | shown in a scratch Icarus run only; the check in ctrl_bench (a changed and a repeated request, rdy read on the next clock) is not built yet and is on the pending list | built in the RTL; its bench pending |
| 3 | With the clock stopped at power-up, reset may not open the switches | sw, state and rdy cleared asynchronously by rst_n, released through a two-flop synchroniser; rst_n must be held low while VCORE rises (rtl/zebin_ctrl.sv) | shown in a scratch Icarus run only; the check in ctrl_reset (sw = 0 with rst_n low before any clock edge) is not built yet and is on the pending list | built in the RTL; its test pending |
