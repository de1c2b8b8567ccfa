ZEBIN design review
===================

The findings of the design review of the architecture (R1-R12), of the second design review
(cases 1-3) and of the review of the first cut (R13-R19), with what answers each. Figures are those
of the CI run named in the README's results unless a row names another run; "schematic" and
"extracted" say which netlist made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 35 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Sign chain unstated: INM tied to OUT could latch OUT to a rail
     - serious
     - X = IB - IA falls as INP rises (zebin_fold); OUT rises as X falls (zebin_out)
     - pm checks negative feedback at 1 Hz before it prints a margin; rows function_tt, function
   * - R2
     - Bias could not reach the buffer; pm bench had no bias
     - serious
     - zebin_bias inside zebin_buf; every buffer bench checks that the reference started
     - pm, gm, offset, handover, settle, idd, startup (no figure without a started reference)
   * - R3
     - gm bench closed its loop through X or OUT, which cannot reach the rails
     - moderate
     - INP at cm; a bench servo of explicit sign sets INM; X held for AC; probes at IA, IB
     - gm prints vid_max_mv; rows gm_ripple, gm_ripple_schematic, core_gm_ripple
   * - R4
     - Slew too low for the scan's 2.6 V channel change
     - serious
     - 15 uA tails into 3.75 pF; the model bench's slew block reads 3.7 to 4.1 V/us at tt and 2.6
       to 2.8 V/us at ss, below the plan's 4.5 and 3 V/us; the scan's worst channel change still
       settles within the 2 us dwell at ss, so the plan's figure is not chased
     - rows settling, function, function_rails_ss; the model bench prints sr_*_vus at every corner
   * - R5
     - rdy rose one clock after the switch closed, while OUT still slewed
     - serious
     - rdy after SETTLE = 100 clocks; the scan bench reads OUT when rdy rises
     - rows function_tt, function; row logic_bench (rdy no earlier than 2000 ns after the switch
       closes, the model's OUT within 0.8 mV when rdy rises)
   * - R6
     - Level shifters undefined while VCORE is absent
     - serious
     - a VCORE detector in the VDD domain holds every channel off; its long pull-up (about 0.1 uA
       while VCORE is there) opens a channel within 1 us of a VCORE brown-out
     - rows vcore_absent, vcore_brownout (project row, every corner)
   * - R7
     - Break-before-make judged only in RTL; the shunt could ground a pin before TG1 opened
     - serious
     - one dead clock; the level shifter moves ON first on closing and last on opening; skewed shunt
     - rows break_before_make (scan) and break_before_make_mismatch (bbm, 10 samples); crossings sf, fs
   * - R8
     - HBM: drain junctions cannot carry ~10 mA; reverse-only pad diodes
     - serious
     - rppd of about 3 kOhm; clamps as repeated instances below imax; kit ESD diodes as primary
     - rows hbm_high, hbm_low
   * - R9
     - Phase margin budgeted for p2 only
     - serious
     - fast internal nodes; p2 at about 3 GBW; nulling resistor of 7 kOhm (lead at ff)
     - row phase_margin at every corner and common mode; planted fault circuit_cc_bypasses_rz
   * - R10
     - CI time; a second configuration including the same lock would run it twice
     - minor
     - each lock in one configuration; the schematic rows in a small configuration of their own
     - the CI log's run and bench times
   * - R11
     - gm ripple terms add; tails and slope factor
     - moderate
     - cascoded tails; the p pair's body at its source; the n pair in moderate inversion
     - rows gm_ripple, gm_ripple_schematic, core_gm_ripple, gm_ripple_mismatch
   * - R12
     - With equal tails every mid common mode is a crossover: selection can be bimodal
     - moderate
     - the unfold sources sit 2 % above the fold sinks, so the p side wins mid-range by about
       0.3 uA; mismatch can still hand mid-range to the n side (one branch in 1 of 30 samples at tt,
       `signoff sim signoff/zebin.toml handover --corner tt --samples 30`, extracted core), and the
       offset rows sample both outcomes
     - rows offset_sigma, handover_offset (the sample's own last hand-over)
   * - case 1
     - After a pin at a rail, the next channel is not settled when rdy rises (ss, -40 C, 3.6 V)
     - serious
     - the scan visits pins at 0 V and VDD and judges the dwell after each
     - row function_rails_ss
   * - case 2
     - rdy unsafe as a level; a repeated request could hang a user
     - serious
     - rdy a level, forced low while en is low or ch differs from the connected channel
     - row logic_bench: ctrl_bench reads rdy at the edge after a changed, a repeated and a dropped
       request, directed and 80 random (fixed seed); planted fault logic_rdy_stale_on_change
   * - case 3
     - With the clock stopped at power-up, reset may not open the switches
     - serious
     - asynchronous clear of sw, state and rdy, synchronous release
     - row logic_reset: ctrl_reset drives rst_n from 1 and from x to 0 with the clock stopped low
       and high, then running; any X or Z output, or a closed switch in reset, counts
   * - R13
     - Fold cascodes' gate set the p drains from NMOS thresholds: p pair out of saturation at
       cm = 0.1 V, ff; 8 of the 9.8 % ripple
     - serious
     - VBNP from a |Vtp| replica: p drains about 0.13 V inside saturation at every corner;
       NMOS unit sinks at half the overdrive (doc/failures.md)
     - rows gm_ripple (8.5 % at ff, schematic), gm_ripple_schematic, core_gm_ripple
   * - R14
     - The offset steps across the selection's sharp hand-over; the three test common modes never
       see it
     - serious
     - handover bench: offset at each sample's own last hand-over, and the step across it; a
       softer hand-over spreads the step over a wider common mode without making it smaller, and
       the step is the two paths' offset difference, so the pairs' area sets it; the n pair grew
       15 % for gm, and at 1.5 mV sigma (30 samples, tt, extracted core) the step needs no more area
     - rows handover_offset, handover_step (printed)
   * - R15
     - settle's steps never cross the hand-over
     - moderate
     - a fourth step, VDD - 0.7 V to VDD - 1.2 V
     - row settling_handover
   * - R16
     - xtalk read -166 dB with no route coupling
     - moderate
     - estimated route coupling in the top level from the planned routing (grounded Metal2 shields)
     - row crosstalk (stretch): about -89 dB at tt
   * - R17
     - Output sink 12:1 with no cascode: 113 uA at OUT = VDD - 0.2 V, ff
     - serious
     - wide-swing cascoded sink at 10:1; 72 uA at that point, loop gain 86 dB (doc/failures.md)
     - row phase_margin; pm prints a0_db at each common mode
   * - R18
     - Supply current 224 uA at tt (10 % margin), 295 uA at ff
     - moderate
     - bias branches at 2.5 uA, output sink at 50 uA and cascoded; the corner maximum is stated
       in the README
     - row supply_current
   * - R19
     - Project files named their own history; no review table; file headers were essays
     - minor
     - files stand alone; this table; comments rewritten as labels, benches described in the README
     - reading
