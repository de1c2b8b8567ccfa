# ZEBIN model records

These records are too long for CI, so they come from the real-number model (model/zebin.sv) and not
from the transistors. The model takes its parameters from the thd bench: that bench runs the blocks
at the named corner and fits the parameters in the same command. `make model-linearity` and
`make model-spectrum` repeat both steps. Set `MODEL_CORNER` to choose another corner (default tt).

## Results

| Figure | Corner | Value | Source | Command |
|---|---|---|---|---|
| Linearity, 0.2 V to VDD-0.2 V in 10 mV steps, 3 us a step: worst deviation from the best straight line | tt | 0.0085 uV (0.00001 LSB at 12 bits) | from the model | `make model-linearity` (tt) |
| Same run: gain error | tt | -0.0062 ppm | from the model | as above |
| Same run: offset, OUT minus the source, lowest and highest | tt | -3.53 uV, -3.51 uV | from the model | as above |
| THD of a 2 Vpp 10 kHz sine at VDD/2 through 10 kOhm, 64 whole cycles | tt | -93.5 dB | from the model | `make model-spectrum` (tt) |
| Same run: 2nd, 3rd, 4th and 5th harmonics | tt | -95.2, -118.4, -103.1, -103.2 dBc | from the model | as above |

The block runs and the fit came from the thd bench at tt (`signoff sim signoff/zebin.toml thd
--corner tt`, the first step of both make targets), run by `make model-linearity` and `make
model-spectrum` on commit 9be3d67 (the model of the CI run named in the README). The staircase took
125 s and the long spectrum 989 s of Icarus, on one core each. The 64-cycle THD equals the thd
bench's 4-cycle figure (-93.46 dB) to eight digits: the model reaches its periodic state within the
first cycle at a 0.5 ns step, so each further cycle repeats the first (its first and last four
cycles give the same THD); the long record confirms this rather than adding resolution.

## THD over mismatch

`make thd-mismatch` runs the thd bench at tt on 10 fixed-seed mismatch samples (`signoff sim
signoff/zebin.toml thd --corner tt --samples 10`), each sample's model fitted from its own block
runs (its offsets either side of the hand-over among them), then prints one table (model/records.py
mismatch). Run on commit 56dcb35, extracted core, 2 cores; every sample printed its THD.

| Sample | THD (dB) | Offset 0.1 V below the hand-over (uV) | 0.1 V above (uV) | Step (uV) |
|---|---|---|---|---|
| tt_sample_1 | -92.4 | 551 | 518 | -32 |
| tt_sample_2 | -87.8 | 1628 | 1628 | -0 |
| tt_sample_3 | -64.4 | 971 | -622 | -1594 |
| tt_sample_4 | -60.2 | -251 | 2199 | 2450 |
| tt_sample_5 | -64.2 | -381 | 1182 | 1562 |
| tt_sample_6 | -76.9 | -388 | -749 | -362 |
| tt_sample_7 | -88.6 | -365 | -448 | -84 |
| tt_sample_8 | -92.8 | -6 | -37 | -31 |
| tt_sample_9 | -72.7 | 181 | 767 | 586 |
| tt_sample_10 | -64.5 | -271 | 1224 | 1495 |

Worst -60.2 dB (sample 4, a 2.45 mV step), median -74.8 dB; no sample over the stretch row's -60 dB,
but sample 4 clears it by 0.24 dB. The step's sigma over these samples is 1.16 mV. THD follows the
step: the three samples with steps of 1.5 mV or more are between -60 and -65 dB, the samples under
0.1 mV between -87 and -93 dB. The nominal thd row (-93.5 dB at tt in the CI run) is a circuit with
no step; a part's THD at 10 kHz is set by its own hand-over step.

## Limits of these records

The model's first stage has no finite DC gain, so its static error is only its offset. The offset
steps from the p pair's to the n pair's at the hand-over, and the linearity figure is that step and
nothing more. The transistors' own linearity, with their finite gain, is not in this record. The
spectrum's harmonics come from three terms: the T-switch's Ron(v) against the input capacitance, the
hand-over's changes of gm and offset, and the selection cells' dynamics. The model has no other
nonlinearity.

The model's settling agrees with the transistors' on time, not on every detail of the waveform. On
the step across the hand-over at ss (CI run on 468f25e, model bench, extracted core) the transistors
leave the 0.5 mV band on a +0.5 mV bump at about 700 ns, while the model's last excursion is a -0.25
mV dip at about 600 ns: the selection cells hand over some 50 ns earlier in the model, and its
bump has the other sign. Through the slew the model stays within about 17 mV of the transistors
(read every 50 ns of the 0.5 V steps 3 and 4), and from 300 ns after the edge within 1 mV. Below
about 0.01 mV the transistors keep a slow tail that the model, with no finite DC gain, does not
have.
