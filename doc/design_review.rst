ZEBIN design review
===================

The findings of the design review of the architecture (R1-R12), of the second design review (cases
1-3), of the review of the first cut (R13-R19), of the review of the signed-off circuit (R20-R33),
of the review of the plan beyond the specification (P2, P5), of the review after the hand-over
repairs (R34, R35, R40-R42, R45, R46, and Q4, Q5 of the review of their repairs), and of the reading
of the datasheet (D1), with what answers each. Figures are those of the CI run named in the README's
results unless a row names another run; "schematic" and "extracted" say which netlist made them.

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
     - 15 uA tails into Cc (4.13 pF since the compensation was retuned for the drawn core); the
       model bench's slew block reads 2.8 to 3.2 V/us at tt and 2.2 to 2.5 V/us at ss, below the
       plan's 4.5 and 3 V/us; the scan's worst channel change still settles within the 2 us dwell at
       ss, so the plan's figure is not chased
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
     - VBNP from a \|Vtp\| replica: p drains about 0.13 V inside saturation at every corner;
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
   * - R20
     - A step that ends just past the hand-over settled late (1473, 1066, 969 ns at ss to 2.00,
       1.97, 1.95 V): the losing selection drain climbed 2 V on the 0.3 uA excess
     - serious
     - each selection cell's two drains are clamped by followers (XWA7, XWA8, XWB7, XWB8) from a
       replica of the winning drain (XWA9-XWA12, XWB9-XWB12), so a losing drain sits about 0.3 V
       under the winner and the winner changes within the linear settling; the model has the clamp
       as a follower law
     - settle's four steps 20 and 50 mV past each cell's own hand-over (found by a DC sweep at the
       corner); rows settling_near_handover (every corner) and settling_near_handover_mismatch (6
       samples at ss)
   * - R21
     - Output noise 155 uV rms at tt (129 ss, 183 ff), dominated by the output sink's bias chain
     - serious
     - the output source's bias is filtered (rppd and cap_cmim, about 400 kHz, returned to VDD):
       under 10 uV; what remains is the input stage (86-99 uV), the nulling resistor (46 uV) and the
       output follower (56 uV), schematic at tt. Three attempts are recorded (doc/failures.md); the
       row stays unmet and pending (157 / 134 / 179 uV at tt / ss / ff in the CI run on 9be3d67,
       extracted core, with the 7.5 kOhm nulling resistor), and noise enters the datasheet's error
       budget
     - row noise (pending)
   * - R22
     - Supply rejection 14.6 dB at 1 MHz: Cc held X to OUT while the PMOS driver's source moved with VDD
     - serious
     - the output stage drives OUT with an NMOS on VSS behind a follower from X, its PMOS source's
       bias filtered to VDD; returning Cc into a fold cascode's source rang, and a separate return
       stage cost 246 uA and doubled the noise (doc/failures.md)
     - rows psrr_1khz, psrr_1mhz (every corner, three common modes): at least 96.2 and 35.1 dB in
       the CI run on 9be3d67
   * - R23
     - gm's 50 mV grid missed the dip at the hand-over (5.83 % against 4.38 % printed at tt)
     - moderate
     - gm finds the hand-over on its coarse pass, then sweeps 100 mV either side in 5 mV steps
     - rows gm_ripple, gm_ripple_schematic, core_gm_ripple, gm_ripple_mismatch
   * - R24
     - The fold mirror's output cascode XMA2 in triode at ff
     - serious
     - VBNF holds IA and IB near 1.0 V; the output source's cascode replica XO7 resized; every
       signal-path device saturated at the three corners and common modes, except the output
       source's cascode XO5 at OUT = VDD-0.2 V, whose stack has only 0.2 V (stated beside it). The
       least margin, `make op` on 31319ab (schematic): 25 / 21 / 36 mV at tt / ss / ff, XTN1, the n
       tail's sink under its cascode, at VDD/2
     - the operating-point record, `make op` (records/op.toml, outside CI; doc/failures.md)
   * - R25
     - Matching in the drawn core ended at the pairs; extracted coupling asymmetric (INP-DNM 6.16 fF
       against INM-DNP 0.49 fF)
     - serious
     - every matched row in common-centroid groups with end dummies, mirrored about one centre line,
       tracks and spines in shielded mirrored pairs, wells drawn around their devices;
       scripts/matched_caps.py prints each matched pair's extracted capacitance. Three cross
       couplings stay outside 10 % or 0.5 fF (listed in signoff/pending). The shielded tracks put
       145-170 fF on the selection drains, which cost 13-16 deg of phase margin; the nulling
       resistor and Cc were retuned for it (doc/failures.md), and shorter drain routes are not
       drawn yet
     - `make caps` in CI; row offset_nominal prints the extracted core's offset without mismatch
   * - R26
     - The p pair's n-well and the reference's XP8 well were in neither netlist
     - moderate
     - the drawn core is simulated from Magic's netlist with each n-well's junction added by
       scripts/wells.py (the kit's ddnwpsub junction); XP8's well as a labelled estimate in zebin_bias;
       settle and pm moved by under 1 % at tt (doc/failures.md)
     - every row of signoff/zebin.toml and zebin_core.toml simulates that netlist
   * - R27
     - THD with a hand-over step of 2 sigma passes -60 dB; the step's terms unknown
     - moderate
     - the step's terms found by one-sigma threshold shifts (doc/failures.md): the fold sinks and
       unfold sources, the cheap terms, were enlarged (sum 1.72 to 1.55 mV); the pairs and the sense
       mirrors remain, and the sense nodes' pole is already near 10 GBW. In the CI run on 9be3d67
       the step's sigma is 1.24 mV (ff); over 10 samples the model's THD is -60.2 dB at worst,
       0.24 dB inside the stretch row, where a sample's step is 2.45 mV
     - row handover_step (printed, every corner); `make thd-mismatch` (doc/model_records.md)
   * - R28
     - No circuit fault moved a figure of the model itself
     - moderate
     - planted fault circuit_rref_short (the reference resistor at two thirds of its squares): the
       supply current reads 425 uA and the model's fit moves with it (gm 191 uS, GBW 7.9 MHz, THD
       -95.1 dB against 126 uS, 5.2 MHz, -96.6 dB at tt); model_gbw gains its lower bound of 3.7 MHz
       from the settling budget
     - row supply_current catches the fault; row model_gbw
   * - R29
     - The HBM bench's supply sank the pulse; the rail clamp carried almost nothing; gate oxides saw
       7.2-7.8 V
     - serious
     - the locked rows keep the supply through its pad and bond wire (hbm_pos, hbm_neg); two more
       benches feed VDD through a bench diode that sinks at most 1 mA, so the kit's rail clamp
       carries the pulse (about 480 mA), and print the absolute peaks and the worst gate-oxide
       voltage. The oxide voltage misses the kit's 3.3 V rating (8.16 V at tt), which the
       specification's own 3.6 V supply exceeds at rest: an IP rail clamp or a series element is the
       fix, not built; the positive pulse at ff does not finish (doc/failures.md)
     - benches hbm_src_pos, hbm_src_neg; rows hbm_oxide_pos, hbm_oxide_neg (pending with their
       figures)
   * - R30
     - Bench pins had almost no capacitance
     - moderate
     - 5 pF (cap_cmim) of pad, package and board at each pin in scan, settle and xtalk; the
       crosstalk tests take the pin's pole into their known answers
     - rows function_tt, function, settling, settling_handover, settling_near_handover, crosstalk
   * - R31
     - Crosstalk is set by two hand-entered capacitors
     - minor
     - the datasheet states the figure's scope: estimated route coupling inside the IP, with package
       and bond-wire coupling outside it; extraction of the top level replaces the estimate once it is
       drawn
     - row crosstalk (stretch); datasheet
   * - R32
     - Leakage is the PMOS clamps' junctions at pin 0 V
     - minor
     - no change for four channels: the HBM margin is worth more
     - row leakage
   * - R33
     - The datasheet stated runs that were not made as described
     - moderate
     - curves and crossings rerun on one named commit; each statement names its run
     - reading
   * - P2
     - A 0.8 mV hand-over step needs about 4x the one-sided area and moves DNP's pole under 10 GBW
     - moderate
     - only the cheap terms cut (R27); THD over mismatch a recorded make target and a datasheet figure
     - row handover_step; `make thd-mismatch`
   * - P5
     - CI time: the new rows add about 150 CPU-minutes
     - moderate
     - the slow decks made shorter, each compared once with its longer form: handover's sweep
       narrowed to VDD-1.4 to VDD-0.6 V (the same figures on two samples at tt), offset averaged over
       5-6 us (within 0.8 uV of 7-8 us at ss and ff), scan at steps of at most 5 ns (err_mv alike,
       bbm_ns 0.15 ns shorter at tt), thd fitted from the static blocks alone (0.02 dB at tt, 0.3 dB
       at ss). The first CI run with every new row still took 2132 s for signoff/zebin.toml: gm now
       reads its operating values from DC sweeps and one AC run a point on a 100 mV coarse grid,
       handover and offset are DC, settle and xtalk take steps of at most 5 ns (doc/failures.md);
       no sample count cut. The CI run on 31319ab took 1,005 s in all, signoff/zebin.toml 825 s
     - the CI log's bench-time report; README, CI budget
   * - R34
     - model_settling 64.8 % at ff: the model held the selection cells' drain pole as a state while
       the step fit's three equal poles held it too; it rang near 9 MHz after the slew (overshoot
       14-33 mV against the transistors' 0.02-8.9 mV)
     - serious
     - model/zebin.sv is the follower of the architecture's "The model", one line an equation: the
       pin's RC through Ron(v), the logistic hand-over, the side's offset, slew-limited current into
       CC, a zero and K equal poles by side, no other state; 24 parameters, each printed by the
       model bench; the step fit weighted at the 0.5 mV band's scale, K fitted from 1 to 6, slew
       read over 20-80 % of the swing (doc/failures.md)
     - row model_settling at every corner; the bench prints each step's model and transistor
       settling times and the 20 mV steps' overshoot
   * - R35
     - THD at ss and ff mixed tt's slew and poles with that corner's gm and hand-over
     - minor
     - the thd bench fits the whole model at each corner; `make thd-mismatch` and the model's
       records rerun (doc/model_records.md)
     - row thd (stretch); `make thd-mismatch`
   * - R40
     - The locked HBM rows were read with a 1 Ohm ideal supply; the powered clamp bench started
       with the clamp's RC timer charged, so the clamp half-triggered
     - serious
     - hbm_pos and hbm_neg zap the unpowered part: every node from 0 V (uic), VDD held by the kit's
       rail clamp alone through its pad path (1 Ohm, 2 nH), a 2 us window limited by step count,
       every corner; hbm_src_pos and hbm_src_neg keep a supply that cannot sink, with the board's
       100 nF on VDD, and have rows of their own; the ff powered run finishes (the clamp's antenna
       diode stall, doc/failures.md)
     - rows hbm_high, hbm_low, hbm_powered_high, hbm_powered_low
   * - R41
     - 7.5 V across L = 0.45 um NMOS (the off level shifters' drivers, the off T-switches' skew
       inverter) against the kit's 5.3 V minimum BVDSS; silent in a model without snapback
     - serious
     - every device of zebin_lvsh and zebin_tsw at the rated 0.6 um with W/L kept, racing devices
       lengthened together; scripts/stress.py reads every MOS device of the IP from the flattened
       netlist: the one device left shorter, the output driver XO1 (0.5 um), sees at most 3.07 V,
       since OUT does not follow VDD in a zap, and the largest Vds of any length (printed,
       vds_all_v) is the ESD NMOS's
     - rows hbm_vds_pos, hbm_vds_neg; bbm; row shunt_margin
   * - R42
     - The oxide rows judged gate-to-body of conducting devices and left out the ESD devices
     - serious
     - scripts/stress.py reads gate-to-source and gate-to-drain of every device, ESD devices
       included, and gate-to-body while the channel is off (the gate less than 1.0 V past its
       channel side); the rows read the unpowered zaps at every corner. Negative: met. Positive:
       unmet, about 6.4 V, while the kit's rail clamp holds VDD at 5.5 V at 0.6 A; the pending row
       gives the figures, the worst device and what would meet the rating (a rail clamp four to
       eight times the kit cell's)
     - rows hbm_oxide_pos (signoff/pending), hbm_oxide_neg
   * - R45
     - No planted fault touched start-up: without its start-up device the reference stayed off
       and startup gave no figure, which a fault run takes for a crash
     - moderate
     - a planted patch leaves XS3 out; startup gives the window after the ramp (25 us), a lower
       bound that fails the row, when the reference stays off (its test case holds that answer)
     - fault circuit_no_startup, caught by row startup
   * - R46
     - Comments that the operating point contradicts (XO1's gm/ID, XCA's current, the clamps'
       drop at ss); two empty files at the project's root
     - minor
     - `make op` prints each device's gm/ID and each cell's losing drain under its winner; the
       comments of XO1, XCA, XMB1, XFS, XO2, XWA9 and the clamps' drop now give its figures; the
       files removed
     - `make op`; reading
   * - Q4
     - Lengthening the level shifters and T-switches moves the skew inverter against the drivers,
       and the shunt's order was judged only at the crossings (0.668 ns at fs)
     - moderate
     - the racing devices lengthened together (XN4 with TG1 and the drivers); a shunt_margin row
       at the three corners; the crossings' bbm rerun (least 0.945 ns, fs)
     - row shunt_margin; `make crossings` (doc/crossings.md)
   * - Q5
     - The oxide and Vds figures were asked of the unpowered zap while only the powered benches
       computed them; one Vds row would have spanned two benches
     - moderate
     - hbm_pos and hbm_neg print oxide_v, vds_v and vds_all_v through scripts/stress.py, each worst
       device named in the run's log; one Vds row a polarity
     - rows hbm_vds_pos, hbm_vds_neg, hbm_oxide_pos, hbm_oxide_neg
   * - D1
     - Four datasheet figures held only under conditions they did not name
     - moderate
     - each names its own: 5 pF on each pin, zebin_buf alone, the nominal circuit at the scan's pins,
       pins at 0.2 V and VDD-0.2 V
     - reading the benches
