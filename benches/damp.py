#!/usr/bin/env python3
"""Damping angle of integ_ni on its own, from $SIGNOFF_DIR/damp.txt (ngspice wrdata: time and
value of v(xni.c2), i(vlq)), written by benches/integ_ni_damp.sp.

The drive is I_I = 10 uA + 5 uA*cos(2*pi*f0*(t - 5 us)) from 5 us, f0 = 9.6 MHz.
I_Q = Is*exp(V(c2)/V_T) (V_T = nf*k*T/q at $SIGNOFF_TEMP, nf = 1.018). Over the whole cycles
from 8 us to the end, the fundamentals' phases give damping_signed_deg = phase(I_I) -
phase(I_Q) - 90 (positive: I_Q lags by more than 90, an excess phase that grows the loop;
negative: a loss) and damping_deg, its magnitude; pin_lag_deg is the lag of the pin current
behind the state (the pin sinks 8*(2*I_DC - I_Q), so a pin without lag reads -180). Exits
non-zero, printing no figure, on a missing file or too few cycles.
"""
import os
import sys

import numpy as np

from sine_fit import fundamental, whole_cycles

F0 = 9.6e6
T_DRIVE = 5e-6


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(run, "damp.txt")
    if not os.path.exists(path):
        print("damp.py: no waveform file %s" % path, file=sys.stderr)
        return 1
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    vt = 1.018 * 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    d = np.loadtxt(path)
    t = d[:, 0]
    tu, n = whole_cycles(t, F0, 8e-6)
    if tu is None:
        print("damp.py: only %d cycles" % n, file=sys.stderr)
        return 1
    vq = np.interp(tu, t, d[:, 1])
    iq = np.exp((vq - vq.mean()) / vt)
    pin = -np.interp(tu, t, d[:, 3])
    # I_I = DC + amp*cos(w (t - T_DRIVE))
    ph_i = np.degrees(-2 * np.pi * F0 * T_DRIVE)
    ph_q = fundamental(tu, iq, F0)[1]
    ph_p = fundamental(tu, pin, F0)[1]
    signed = (ph_i - ph_q - 90 + 180) % 360 - 180
    lag = (ph_q - ph_p + 180) % 360 - 180
    print("damping_signed_deg = %.4g" % signed)
    print("damping_deg = %.4g" % abs(signed))
    print("pin_lag_deg = %.4g" % lag)
    return 0


if __name__ == "__main__":
    sys.exit(main())
