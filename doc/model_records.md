# ZEBIN model records

These records are too long for CI, so they come from the real-number model (model/zebin.sv) and not
from the transistors. The model takes its parameters from the thd bench: that bench runs the blocks
at the named corner and fits the parameters in the same command. `make model-linearity` and
`make model-spectrum` repeat both steps. Set `MODEL_CORNER` to choose another corner (default tt).

## Results

| Figure | Corner | Value | Source | Command |
|---|---|---|---|---|
| Linearity, 0.2 V to VDD-0.2 V in 10 mV steps, 3 us a step: worst deviation from the best straight line | tt | 0.27 uV (0.0003 LSB at 12 bits) | from the model | `make model-linearity` (tt) |
| Same run: gain error | tt | -0.19 ppm | from the model | as above |
| Same run: offset, OUT minus the source, lowest and highest | tt | 1.71 uV, 2.21 uV | from the model | as above |
| THD of a 2 Vpp 10 kHz sine at VDD/2 through 10 kOhm, 64 whole cycles | tt | -96.2 dB | from the model | `make model-spectrum` (tt) |
| Same run: 2nd, 3rd, 4th and 5th harmonics | tt | -99.2, -106.3, -102.4, -106.5 dBc | from the model | as above |

The block runs and the fit came from the thd bench at tt (`signoff sim signoff/zebin.toml thd
--corner tt`, the first step of both make targets), run by `make model-linearity` and `make
model-spectrum` on commit 468f25e (the model of the CI run named in the README). The staircase took
169 s and the long spectrum 1,290 s of Icarus, on one core each.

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
