#!/usr/bin/env python3
"""Unity-gain frequency of integ_inv on its own, from $SIGNOFF_DIR/gain.txt (ngspice wrdata:
time and i(vlo), the x8 pin), written by benches/integ_inv_gain.sp.

The drive sinks I_Q = 10 uA + 5 uA*cos(2*pi*f0*t) from 'in'. The pin sinks 8*(2*I_DC - I_I), so
over the whole cycles from 5.5 us to the end the fundamental of -i(vlo)/8 has I_I's amplitude,
and ugf_mhz = f0*|I_I(f0)|/5 uA. Exits non-zero, printing no figure, on a missing file or too
few cycles.
"""
import os
import sys

import numpy as np

from sine_fit import fundamental, whole_cycles

F0 = 9.6e6
AMP = 5e-6


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "gain.txt")
    if not os.path.exists(path):
        print("ugf.py: no waveform file %s" % path, file=sys.stderr)
        return 1
    d = np.loadtxt(path)
    t = d[:, 0]
    tu, n = whole_cycles(t, F0, 5.5e-6)
    if tu is None:
        print("ugf.py: only %d cycles" % n, file=sys.stderr)
        return 1
    ii = -np.interp(tu, t, d[:, 1]) / 8
    print("ugf_mhz = %.4g" % (F0 * fundamental(tu, ii, F0)[0] / AMP / 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
