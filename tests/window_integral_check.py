#!/usr/bin/env python3
"""Independent numeric cross-checks of design/frame_timing.tcl (numpy only).

  python3 tests/window_integral_check.py integral F_HZ AMP_V PHASE_DEG W0_S TC_S TCHIP_S CHIP...
      prints x_numeric_vs = the integral of AMP*cos(2 pi F t + PHASE)*Phi(t)
      over W0 .. W0+TC, by the midpoint rule on 2**21 points (Phi: chip j
      over j*TCHIP .. (j+1)*TCHIP, held outside the chips).
  python3 tests/window_integral_check.py lfsr SEED COUNT
      prints chips = the COUNT chips of SEED after 16 warm-up clocks, from a
      stage-by-stage model of the Fibonacci LFSR x^16+x^14+x^13+x^11+1
      (stage 1 input, stage 16 output, seed bit 15 = stage 1, bit 0 = stage 16).

Written apart from the Tcl code on purpose: a shared mistake would not be caught.
"""
import sys

import numpy as np

POINTS = 2 ** 21
TAPS = (16, 14, 13, 11)
WARMUP = 16


def integral(f, amp, phase_deg, w0, tc, tchip, chips):
    chips = np.asarray(chips, dtype=float)
    h = tc / POINTS
    t = w0 + (np.arange(POINTS) + 0.5) * h
    j = np.clip(np.floor(t / tchip).astype(int), 0, len(chips) - 1)
    r = amp * np.cos(2 * np.pi * f * t + np.deg2rad(phase_deg))
    return float(np.sum(r * chips[j]) * h)


def lfsr(seed, count):
    if not 0 < seed <= 0xFFFF:
        raise SystemExit(f"seed {seed} is not 1 .. 0xFFFF")
    stages = {k: (seed >> (16 - k)) & 1 for k in range(1, 17)}
    out = []
    for clock in range(WARMUP + count):
        bit = stages[16]
        feedback = 0
        for k in TAPS:
            feedback ^= stages[k]
        for k in range(16, 1, -1):
            stages[k] = stages[k - 1]
        stages[1] = feedback
        if clock >= WARMUP:
            out.append(1 if bit else -1)
    return out


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    mode = argv[1]
    if mode == "integral":
        if len(argv) < 9:
            raise SystemExit("integral needs F_HZ AMP_V PHASE_DEG W0_S TC_S TCHIP_S and chips")
        f, amp, phase, w0, tc, tchip = (float(v) for v in argv[2:8])
        chips = [int(v) for v in argv[8:]]
        if any(c not in (1, -1) for c in chips):
            raise SystemExit("chips must be +1 or -1")
        print(f"x_numeric_vs = {integral(f, amp, phase, w0, tc, tchip, chips):.12e}")
    elif mode == "lfsr":
        seed = int(argv[2], 0)
        count = int(argv[3])
        print("chips = " + " ".join(str(c) for c in lfsr(seed, count)))
    else:
        raise SystemExit(f"unknown mode {mode}")


if __name__ == "__main__":
    main(sys.argv)
