#!/usr/bin/env python3
"""Frequency of the bandpin bench: pin I's rising mean crossings over the whole cycles of the
run's last 4 us (8 us in the second band), by the tempco bench's rule (at least 20 cycles, an AC
peak of at least 1 uA); prints freq_mhz, or nothing and exits 1 where it can't be read.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from tempco import freq  # noqa: E402  (the tempco bench's window and rules)


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "bandpin.txt")
    try:
        f = freq(path)
    except (OSError, ValueError) as err:
        print("bandpin.py: %s" % err, file=sys.stderr)
        return 1
    print("freq_mhz = %.5g" % (f / 1e6))
    return 0


if __name__ == "__main__":
    sys.exit(main())
