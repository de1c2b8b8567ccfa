# Design review: findings and how each is answered

The project's own table of the findings of the design review of the architecture (ZEBIN design review,
R1-R12) and of the second review of the plan (cases 1-3). For each: the bench, row or test that shows
it answered, with the figure and its run, or what is still open and why. All figures are from the
schematic (no layout yet); "tt" is the locked typical corner (3.3 V, 27 C).

## First review (R1-R12)

| Id | Finding | Answer in the design | Shown by | Status |
|---|---|---|---|---|
| R1 | Sign chain unstated; INM tied to OUT could latch OUT to a rail | X = IB - IA falls as INP rises (zebin_fold); PMOS common source: OUT rises as X falls (zebin_out) | pm: checks that the loop gain at 1 Hz is real and above 1 (negative feedback) before it prints a margin; scan and offset: OUT follows the pin | R1_STATUS |
| R2 | Bias could not reach the buffer | zebin_bias lives inside zebin_buf; every bench uses it and checks that it started (VBN above 0.5 V) | pm, gm, offset, settle, idd, startup (each stops with no figure if the reference did not start) | R2_STATUS |
| R3 | gm bench loop through X or OUT cannot reach the rails | gm bench: INP at cm, a bench servo of explicit sign moves INM so that the output stage's current balances (X at its quiescent voltage); X grounded for AC; zero-volt probes at IA, IB | gm: gm.vid_max_mv, the largest INP - INM the servo needed | R3_STATUS |
| R4 | Slew too low for the scan's 2.6 V channel change | IT = 15 uA into Cc = 3.75 pF: SR = 4 V/us at tt by design (below the plan's 4.5 V/us); settling and the scan's dwells are met | settle (settling row); scan with pins at the rails, at ss, 3.0 V and at ss, 3.6 V (row function_rails_ss) | R4_STATUS |
| R5 | rdy one clock after the switch closed | zebin_ctrl: rdy after SETTLE = 100 clocks (2 us at 50 MHz); the scan bench reads OUT when rdy rises | scan (rows function_tt, function) | R5_STATUS |
| R6 | Level shifters undefined while VCORE is absent | zebin_lvsh: a VCORE detector in the VDD domain forces ON low (channel off) while VCORE is below a threshold | vcore_off (project row vcore_absent, at most 5 nA) | R6_STATUS |
| R7 | Break-before-make judged only in RTL; shunt could ground a pin before TG1 opens | one dead clock in zebin_ctrl; the level shifter moves ON first on closing and last on opening; the shunt's gate is a skewed inverter of ON (zebin_tsw) | scan: scan.bbm_ns (project row break_before_make, at least 1 ns) | R7_STATUS |
| R8 | HBM: drain junctions cannot carry ~10 mA; pad diodes | rppd of about 3 kOhm; clamps as repeated instances, each below the junction model's limit; primary = the kit's diodevdd_2kv / diodevss_2kv, rail clamp from the kit's IO library | hbm_pos, hbm_neg (rows hbm_high, hbm_low) | R8_STATUS |
| R9 | Phase margin budgeted for p2 only | fast internal nodes: selection devices of small gate area with 10 uA followers, folded p side on cascodes; p2 at ~3.5 GBW; rppd nulling resistor | pm (row phase_margin) at every corner | R9_STATUS |
| R10 | CI time; one configuration | one configuration of kind models holds every locked row; the faults (not built yet) will aim at short benches | the CI log: time of the whole run | R10_STATUS |
| R11 | gm ripple terms add; tails and slope factor | cascoded tails from one reference; p pair's body tied to its source (no body effect); n pair in moderate inversion | gm (row gm_ripple) at every corner | R11_STATUS |
| R12 | n-p tail difference at VDD/2 makes selection bimodal | both tails from one reference; the tail difference's term is bounded by the selection (offset is then the mean of the two pairs' plus the difference over 2 gm) | offset (row offset_sigma, 30 samples at each common mode) | R12_STATUS |

## Second review of the plan (cases 1-3)

| Case | What was found | Answer | Shown by | Status |
|---|---|---|---|---|
| 1 | After a pin at a rail, the next channel is not settled when rdy rises (ss, -40 C, 3.6 V) | The scan bench visits a pin at 0 V and one at VDD and judges the dwell that follows each (not the rail dwell itself: the buffer's range is 0.2 V to VDD - 0.2 V); a project row runs the scan at ss, -40 C, 3.6 V | scan: rows function_tt, function and function_rails_ss | CASE1_STATUS |
| 2 | rdy unsafe as a level; a repeated request could hang a user | rdy is a level: forced low combinationally while en is low or ch differs from the connected channel; a repeated request keeps it high (rtl/zebin_ctrl.sv) | shown in a scratch Icarus run only; the check in ctrl_bench (a changed and a repeated request, rdy read on the next clock) is not built yet and is on the pending list | built in the RTL; its bench pending |
| 3 | With the clock stopped at power-up, reset may not open the switches | sw, state and rdy cleared asynchronously by rst_n, released through a two-flop synchroniser; rst_n must be held low while VCORE rises (rtl/zebin_ctrl.sv) | shown in a scratch Icarus run only; the check in ctrl_reset (sw = 0 with rst_n low before any clock edge) is not built yet and is on the pending list | built in the RTL; its test pending |
