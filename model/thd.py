"""ZEBIN THD over whole cycles"""

# Usage: python3 model/thd.py FILE CYCLES [COLUMN]
# FILE: a header line, then rows of numbers; COLUMN (default: the last) holds CYCLES whole cycles
# of the signal, sampled evenly. Prints thd_db.

import math
import sys

import numpy as np

HARMONICS = 10   # the 2nd to the 10th, those below Nyquist


class ThdError(Exception):
    """A record that can't give a THD."""


def thd_db(x, cycles, harmonics=HARMONICS):
    """THD in dB of x, which holds exactly `cycles` whole cycles of its fundamental.

    No window: over whole cycles the fundamental and its harmonics fall on bins cycles*k.
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ThdError("record is not a finite 1-D signal")
    if int(cycles) != cycles or cycles < 1:
        raise ThdError(f"cycles must be a whole number, not {cycles}")
    cycles = int(cycles)
    n = len(x)
    if n < 8 * cycles * 2:
        raise ThdError(f"{n} samples are too few for {cycles} cycles")
    spec = np.fft.rfft(x - np.mean(x))
    p1 = abs(spec[cycles]) ** 2
    if p1 == 0 or p1 < 1e-6 * np.sum(np.abs(spec[1:]) ** 2):
        raise ThdError("no fundamental at the given number of cycles")
    ph = sum(abs(spec[cycles * k]) ** 2 for k in range(2, harmonics + 1) if cycles * k < n // 2)
    if ph == 0:
        return -400.0
    return 10 * math.log10(ph / p1)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: model/thd.py FILE CYCLES [COLUMN]", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            rows = [ln.split() for ln in f.read().splitlines()[1:] if ln.strip()]
        col = int(argv[3]) if len(argv) == 4 else -1
        x = np.array([float(r[col]) for r in rows])
        print(f"thd_db = {thd_db(x, int(argv[2])):.2f}")
    except (OSError, ValueError, IndexError, ThdError) as e:
        print(f"model/thd.py: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
