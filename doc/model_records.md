# ZEBIN model records

These records are too long for CI, so they come from the real-number model (model/zebin.sv) and not
from the transistors. The model takes its parameters from the thd bench: that bench runs the model
bench's block runs at the named corner and fits every parameter in the same command. `make
model-linearity` and `make model-spectrum` repeat both steps. Set `MODEL_CORNER` to choose another
corner (default tt).

## Results

| Figure | Corner | Value | Source | Command |
|---|---|---|---|---|
| Linearity, 0.2 V to VDD-0.2 V in 10 mV steps, 3 us a step: worst deviation from the best straight line | tt | 0.0082 uV (0.00001 LSB at 12 bits) | from the model | `make model-linearity` (tt) |
| Same run: gain error | tt | -0.0062 ppm | from the model | as above |
| Same run: offset, OUT minus the source, lowest and highest | tt | -3.53 uV, -3.51 uV | from the model | as above |
| THD of a 2 Vpp 10 kHz sine at VDD/2 through 10 kOhm, 64 whole cycles | tt | -95.7 dB | from the model | `make model-spectrum` (tt) |
| Same run: 2nd, 3rd, 4th and 5th harmonics | tt | -97.4, -108.4, -103.4, -108.2 dBc | from the model | as above |

The block runs and the fit came from the thd bench at tt (`signoff sim signoff/zebin.toml thd
--corner tt`, the first step of both make targets, extracted core), on commit ac4b5cf; its THD was
-95.7 dB over four cycles. The second steps, `python3 model/records.py linearity` and `spectrum` on
that run's folder, took 19 s and 147 s of Icarus on one core each (`make model-linearity`, then `make
model-spectrum`, run folder build/model/tt). A run of the same targets on the working tree before
that commit, whose signal path was the same, printed the same figures to the digits shown. The offset range is the two sides' fitted offsets
(-3.51 and -3.53 uV) and nothing else: the model has no finite DC gain. The 64-cycle THD equals
the thd bench's 4-cycle figure (-95.71 dB) to the printed digit: the model reaches its periodic state
within the first cycle, so each further cycle repeats the first; the long record confirms this rather
than adding resolution.

## THD at each corner

The thd bench at each corner, each from that corner's whole fit (`signoff sim signoff/zebin.toml
thd --corner CORNER`, extracted core, the model bench's thd runs of the CI run on ac4b5cf): -95.7 dB at
tt, -84.1 dB at ss and -98.3 dB at ff. At ss the two pairs' gm differ most (121.8 against 115.8 uS),
so the loop's delay steps by about 2 ns where the sine crosses the hand-over; that step, some 0.12 mV
at 10 kHz, sets the figure.

## THD over mismatch

`make thd-mismatch` runs the thd bench at tt on 10 fixed-seed mismatch samples (`signoff sim
signoff/zebin.toml thd --corner tt --samples 10 -j 2`), each sample's model fitted from its own
block runs (its offsets either side of the hand-over, its slew and its zero and poles among them),
then prints one table (`python3 model/records.py mismatch`). Run as `make thd-mismatch MM_JOBS=4`
on commit ac4b5cf, extracted core, 4 ngspice runs at a time; every sample printed its THD, each
sample's command took 88 to 94 s. An earlier run on the working tree before that commit, 2 at a
time, printed the same table.

| Sample | THD (dB) | Offset 0.1 V below the hand-over (uV) | 0.1 V above (uV) | Step (uV) |
|---|---|---|---|---|
| tt_sample_1 | -93.2 | 551 | 518 | -32 |
| tt_sample_2 | -89.3 | 1628 | 1628 | -0 |
| tt_sample_3 | -64.4 | 971 | -622 | -1594 |
| tt_sample_4 | -60.3 | -251 | 2199 | 2450 |
| tt_sample_5 | -64.2 | -381 | 1182 | 1562 |
| tt_sample_6 | -76.9 | -388 | -749 | -362 |
| tt_sample_7 | -88.7 | -365 | -448 | -84 |
| tt_sample_8 | -93.9 | -6 | -37 | -31 |
| tt_sample_9 | -72.8 | 181 | 767 | 586 |
| tt_sample_10 | -64.6 | -271 | 1224 | 1495 |

Worst -60.3 dB (sample 4, a 2.45 mV step), median -74.9 dB; no sample over the stretch row's -60 dB,
but sample 4 clears it by 0.3 dB. The step's sigma over these samples is 1.16 mV. THD follows the
step: the four samples with steps of 1.49 mV or more are between -60 and -65 dB, the samples under
0.1 mV between -88 and -94 dB. The nominal thd row (-95.7 dB at tt in the run above) is a circuit
with no step; a part's THD at 10 kHz is set by its own hand-over step. The offsets are those of
the previous record (commit 56dcb35) to the microvolt, since the buffer's offsets are the same block
run; each THD moved by at most 1.5 dB with the model by its equations, each sample now with its own
slew, zero and poles.

## Limits of these records

The model's first stage has no finite DC gain, so its static error is only its offset. The offset
steps from the p pair's to the n pair's at the hand-over, and the linearity figure is that step and
nothing more. The transistors' own linearity, with their finite gain, is not in this record. The
spectrum's harmonics come from two terms: the T-switch's Ron(v) against the input capacitance, and
the hand-over's changes of offset, gm and of the zero and poles. The slew limit is not reached by a
10 kHz sine (0.063 V/us against 2.2 V/us or more), and the model has no other nonlinearity.

The model's settling agrees with the transistors' on time, not on every detail of the waveform (the
model bench in the CI run on ac4b5cf, extracted core): the four settle
steps end within 4.5 % at tt, 5.9 % at ss and 7.5 % at ff. The model leaves the slew more abruptly
than the transistors, whose first stage eases off over the last 100 to 150 mV, so at ff it finishes
the step down on the n side 18 ns early and the steps up on the p side 18 ns late. The selection's
change of side is instant in the model: the transistors' bump of 6 to 9 mV after the step across the
hand-over, which ends well inside its settling time, is not in it. On the 20 mV steps the model
overshoots by 0 to 0.93 mV where the transistors overshoot by 0 to 1.62 mV.
