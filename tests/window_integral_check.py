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

  python3 tests/window_integral_check.py delay SEED PHASE_DEG TAU_S PERIODS PHI_LATE_S
      prints error_db = the integrated-sample error (gain alone fitted, N/(N-1)) of the
      path with a one-pole Gm of TAU_S between an input chopper and an un-chopper on
      CHOP (PERIODS whole periods a chip, high for the first half period after every chip
      boundary; 0: no CHOP), PHI late by PHI_LATE_S, over the 16 windows of the frame
      (tones 61 and 121 kHz at 0.1 V, Tc 36.5 us, Tm 30.9 us, 5 us chips), by a time
      step of 0.05 ns and an FFT convolution with the pole's impulse response.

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


def delay_error(seed, phase_deg, tau, periods, phi_late):
    chips = np.asarray(lfsr(seed, 100), dtype=float)
    tchip, tc, tm, dt = 5e-6, 36.5e-6, 30.9e-6, 0.05e-9
    half = tchip / (2 * periods) if periods else None
    ph = np.deg2rad(phase_deg)

    def r(t):
        return 0.1 * np.cos(2 * np.pi * 61e3 * t + ph) + 0.1 * np.cos(2 * np.pi * 121e3 * t + ph)

    def phi(t):
        return chips[np.clip(np.floor(t / tchip).astype(int), 0, len(chips) - 1)]

    def chop(t):
        if not periods:
            return np.ones_like(t)
        return np.where(np.floor(t / half + 1e-9).astype(int) % 2 == 0, 1.0, -1.0)

    xs, ys = [], []
    for m in range(16):
        a = m * tm
        lead = 50 * tau if tau > 0 else 0.0
        start = a - max(lead, 1e-6)
        n = int(round((a + tc - start) / dt))
        t = start + (np.arange(n) + 0.5) * dt
        u = chop(t) * r(t)
        if tau > 0:
            k = np.arange(min(n, int(60 * tau / dt) + 1))
            h = (1 - np.exp(-dt / tau)) * np.exp(-k * dt / tau)
            size = 1 << int(np.ceil(np.log2(n + len(h))))
            z = np.fft.irfft(np.fft.rfft(u, size) * np.fft.rfft(h, size), size)[:n]
        else:
            z = u
        inside = t >= a
        y = np.sum((phi(t - phi_late) * chop(t) * z)[inside]) * dt
        x = np.sum((phi(t) * r(t))[inside]) * dt
        xs.append(x)
        ys.append(y)
    xs, ys = np.asarray(xs), np.asarray(ys)
    g = np.dot(xs, ys) / np.dot(xs, xs)
    residual = np.sum((ys - g * xs) ** 2) * 16 / 15
    return 10 * np.log10(np.sum((g * xs) ** 2) / residual)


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
    elif mode == "delay":
        if len(argv) != 7:
            raise SystemExit("delay needs SEED PHASE_DEG TAU_S PERIODS PHI_LATE_S")
        seed = int(argv[2], 0)
        phase, tau = float(argv[3]), float(argv[4])
        periods, late = int(argv[5]), float(argv[6])
        print(f"error_db = {delay_error(seed, phase, tau, periods, late):.4f}")
    elif mode == "lfsr":
        seed = int(argv[2], 0)
        count = int(argv[3])
        print("chips = " + " ".join(str(c) for c in lfsr(seed, count)))
    else:
        raise SystemExit(f"unknown mode {mode}")


if __name__ == "__main__":
    main(sys.argv)
