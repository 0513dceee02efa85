# Transconductor and choppers on the schematic

The transconductor (`xschem/gm.sch`) and the copy chopper (`xschem/chopper.sch`) are drawn
from the library's cells only, with the sizes that `design/gm_sizing.tcl` writes into
`design/sizes/gm.tcl` (doc/gm_sizing.md). `tclsh design/gm_schematic.tcl` writes both
schematics and their symbols from that file and from the library's roles in `cells/`, so a
new sizing is a new schematic; a test reads the committed schematics back from their labels
and fails when an instance, a cell or a net differs from the sizes file.

`gm.sch` holds the input chopper, the degenerated pair with its replica bias, the
common-gate divider with one share for each copy, each copy's un-chopper (four gates of its
own at the copy's output, all on one CHOP net), the PMOS output sources and a MOS CMFB for
each copy. `chopper.sch` is one copy's chopper, four transmission gates of the library's
chopper size (two straight on PHI, two crossed on PHIB), and that copy's two dump switches to
VCM, on INTx_B, so a copy is never left open. The path places it twice.

`chopper.sch` has no switch on INTx. While the dump conducts, the PHI gates still join the
copy to the virtual ground, so the held sample keeps integrating and fails `integ_error`. The
benches' ideal integrate switches stand in for the missing gate.

| port of gm | what it is |
|---|---|
| VDD, VSS | supply |
| INP, INN | input, through the input chopper |
| VCM | 0.9 V, the CMFB reference |
| IBIAS | 1 µA into the tail mirror's diode |
| CHOP, CHOPB | the stabilisation clock, to the input chopper and both un-choppers |
| GMAP, GMAN, GMBP, GMBN | copy A's and copy B's outputs, after their un-choppers |
| NBA, NBB | the OTAs' 1 µA bias currents (out of the PMOS bias row) |

| port of chopper | what it is |
|---|---|
| INP, INN | the copy's outputs |
| OUTP, OUTN | the integrator's virtual grounds |
| PHI, PHIB | the chip clock |
| DUMP, DUMPB | INTx_B and INTx: the copy is dumped to VCM while DUMP is high |
| VCM, VDD, VSS | dump level and supply |

Two library limits changed the cells, not the circuit. A `mirror_id` ratio step is at most
16, so the PMOS bias row is split into the row proper (16 16 8 8 16 16 units) and the two
feeds (9 steps of 10 fingers each, 90 fingers as before), and the divider's 17 units to VDD are
two outputs of 8 and 9 units. The device count and every m are unchanged, and so are the hand
figures. The Gm's own choppers stay at the minimum gate (`gm_chopper` role, 0.42/0.84 µm). They
switch gates and a copy's own drains, not the virtual ground that the `chopper` role's
1.5/3 µm gate is sized for; 1.5/3 µm gates read 0.1 dB better on the frame and load CHOP
three and a half times as much. The CMFB tails are 62.5 nA, not the hand analysis' 42 nA
(below).

## Benches

Every bench is an xschem schematic (`xschem/tb_gm_*.sch`, netlisted by `make benches`) run by
`tclsh benches/gm_bench.tcl DECK CORNER OUTDIR ?INCLUDE …?`, which puts the corner's models,
temperature and vdd after the title line, with one ngspice thread, and prints the run's CPU
seconds. The integrators are ideal and bench-only: 1 pF a side on a differential virtual
ground (an ideal amplifier whose output common mode is VCM), so the copy's CMFB holds the
virtual grounds' common mode, with ideal integrate and reset switches standing in for the
integrator still to come.

- `tb_gm_ac`: CHOP and PHI held, both copies into virtual grounds held at VCM by 0 V sources.
  Prints `gm_a_us`, `gm_b_us`, `ab_gain_pct`, `delay_ns` (−phase/2πf at 121 kHz),
  `delay_1k_ns`, `delay_200k_ns` and `current_ua` (VDD and IBIAS, without the OTAs' bias
  currents). This bench and the noise bench solve an operating point, because ngspice cannot
  start `.ac` or `.noise` from a transient; only the frame starts from 0 V.
- `tb_gm_window`: the integ record of `design/frame_timing.tcl` (`build/timing/integ`, whole
  frame, 16 windows, full scale) from VDD ramped up from 0 V with every capacitor discharged.
  The post script `benches/gm_window.tcl` fits the gain alone, scales the residual by 16/15
  and prints `error_db`, with the noise variance added when it is given. For diagnosis only it
  prints `error_gb_db` (offset fitted too), `error_gbt_db` and `delay_ns` (and a time shift
  within ±100 ns), `residual_db` (the transient alone), `gain_ratio` (g against Gm/C) and the
  copy's common mode at the end of each window (`cm_end_mv_w0` …).
- `tb_gm_noise`: `.noise` of copy A's current into the held virtual grounds, sensed by
  noiseless H sources, every device's spectrum written apart. `benches/gm_noise.tcl` weights
  each device by the sign its noise sees on the way to the cap: CHOP × PHI for devices between
  the input chopper and the un-chopper, PHI alone for the un-choppers, the copy choppers and
  the dump switches, each window's transform averaged over the 16 windows from 10 Hz (the hand
  analysis' weighting). This is exact for stationary device noise. It prints `noise_db`
  against the record's signal, `noise_white_db` (the density at 1 MHz, the chip weight) and
  `noise_v2`, the window variance that `gm_window.tcl` adds.

`tests/gm_benches.test` (in `make test`) runs all three at tt, ss and ff, and the planted
timing cases at tt, two ngspice runs at a time, and writes every figure to
`build/gm/summary.txt`. The benches judge no row yet, so they are run there and not from
`signoff/cspath.design.toml`. In the configuration the transconductor would be a cell of its
own with its layout rows pending, and the rows these figures feed (`integ_error`,
`supply_current`) are judged on the whole path.

## Figures at three corners

From `tclsh tests/gm_benches.test` (the decks of `make benches`, reltol 1e-5, one thread).
The hand figures are those of `tclsh design/gm_sizing.tcl`.

| figure | unit | tt | ss | ff | hand (tt / ss / ff) |
|---|---|---:|---:|---:|---|
| Gm, copy A and copy B | µS | 0.3120 | 0.2645 | 0.3509 | 0.312 / 0.265 / 0.351 |
| A/B gain difference, without mismatch | % | < 1e-10 | < 1e-10 | < 1e-10 | |
| delay at 121 kHz | ns | 5.48 | 5.98 | 5.09 | 5.30 / 5.55 / 5.05 |
| delay at 200 kHz less delay at 1 kHz | ns | 0.000 | −0.001 | 0.000 | |
| window error, transient alone | dB | 56.62 | 53.54 | 52.19 | distortion −71.0 / −71.1 / −60.8, delay −58.7 / −58.4 / −59.0 |
| window error, noise added (the row's reading) | dB | 49.41 | 47.28 | 48.83 | |
| noise, chip-weighted | dB | −50.46 | −48.68 | −51.68 | −50.61 / −48.78 / −51.83 |
| noise, white only (density at 1 MHz) | dB | −50.75 | −48.96 | −51.97 | |
| offset and time shift fitted too (diagnosis) | dB | 56.32 / 56.00 | 53.25 / 52.93 | 51.89 / 51.57 | |
| fitted gain against Gm/C | | 0.9844 | 0.9732 | 0.9823 | 0.983 / 0.982 / 0.984 (delay alone) |
| copy common mode at a window's end, worst | mV | 16.3 | 23.8 | 20.4 | |
| supply current (operating point, frame average) | µA | 13.04, 13.01 | 13.00, 13.00 | 13.07, 13.04 | 13.17 / 13.16 / 13.22 |
| frame cost of `tb_gm_window` | CPU s | 86.0 | 86.4 | 97.5 | |

The chip-weighted noise is within 0.3 dB of the white figure at every corner, so the flicker
noise is gone, and it agrees with the hand analysis within 0.15 dB. Gm agrees within 0.1 %.
The delay is 0.05 to 0.4 ns longer than the hand's, the copy choppers' share, and flat from
1 kHz to 200 kHz within 0.01 ns. `tests/gm_benches.test` compares Gm, delay and noise at tt
with the sizes file, Gm and delay within 30 % and noise within 1.5 dB, so that a factor of 2
either way fails; a planted factor of 2 each way does.

Under device mismatch the copies' gains differ enough to fail `integ_error_mismatch`. Each
copy's share is one 2-finger 0.42/2 µm unit of the divider in weak inversion, and chopping does
not remove a gain difference between the copies.

A frame of `tb_gm_window` costs 86 to 98 CPU s at reltol 1e-5. A run at reltol 1e-6 read
47.86 dB at ss against 47.85 dB at 1e-5 (the 42 nA design) and took 148 s. The three corners and the
three planted cases are six frames, about 560 CPU s, and the `.ac` and `.noise` runs add about
60 s, so `make test` grows by about 5 minutes of wall time on two cores.

## Planted timing cases

`tests/faults/gm_timing_plants.tcl` (a deliberate test bug) makes copies of the frame's
controls and of the deck: CHOP and CHOPB 0.25 µs later (off the chip grid), PHI and PHIB
10 ns later, and copy B's un-chopper on a CHOP of its own 1 ns late.

| case (tt) | transient alone (dB) | noise added (dB) | against the nominal 56.62 / 49.41 dB |
|---|---:|---:|---|
| CHOP 0.25 µs off the chip grid | 50.21 | 47.26 | 6.4 dB worse |
| PHI 10 ns behind CHOP | 54.24 | 48.84 | 2.4 dB worse, does not fail 46 dB |
| copy B's un-chopper clock 1 ns late | 52.23 | 48.17 | the added term alone reads 54.2 dB |

PHI 10 ns behind CHOP does not fail 46 dB. At the edges that PHI and CHOP share, the Gm's own
5.5 ns delay and the PHI lag cancel for as long as they overlap, so the path sees 4.5 ns of
skew. The numpy model of the path agrees (`python3 tests/window_integral_check.py delay
0x00FB 108 5.5e-9 4 10e-9`: 59.4 dB against 61.1 dB without the lag, and 45.6 dB with a Gm of
no delay). The case stays in as a known miss. Copy B's un-chopper 1 ns late adds an error
term of 54 dB, as the fourth review's 53.9 dB predicts.

## What is missed, and what was tried

| target | tt | ss | ff | missed by |
|---|---:|---:|---:|---|
| window error from the transient, at least 53 dB | 56.62 | 53.54 | 52.19 | 0.81 dB at ff |
| window error with noise, at least 48 dB | 49.41 | 47.28 | 48.83 | 0.72 dB at ss |
| noise, at most −50 dB | −50.46 | −48.68 | −51.68 | 1.32 dB at ss |
| chip-weighted noise within 1 dB of white | 0.29 dB | 0.28 dB | 0.29 dB | met |
| supply current, at most 25 µA | 13.0 | 13.0 | 13.1 | met |

The first schematic had the hand analysis' CMFB tails of 42 nA. It read 55.51 / 47.85 / 51.78 dB
from the transient alone (tt / ss / ff) and 49.20 / 45.12 / 48.67 dB with noise. Every attempt
below is one frame of `tb_gm_window` on a copy of the deck, the first three at ss:

| attempt | tt | ss | ff | what it showed |
|---|---:|---:|---:|---|
| reltol 1e-6 instead of 1e-5 | | 47.86 | | numerics are not the limit (148 against 98 CPU s) |
| input zero | | 0.00002 mV rms out | | no error without signal |
| input at half amplitude | | 47.91 | 60.59 (after the CMFB change) | at ss the error is linear in the signal; at ff it is not |
| CHOP held, PHI running | | 46.24 (48.30 with a time shift fitted) | 48.38 (58.57) | at ss the error does not come from chopping |
| Gm's choppers and un-choppers at 1.5/3 µm | | 47.98 | 51.84 | the switches are not the limit |
| CMFB tails 50 nA | 56.24 | 50.21 | 52.02 | |
| CMFB tails 55.6 nA | 56.48 | 51.71 | 52.10 | |
| CMFB tails 62.5 nA (adopted) | 56.62 | 53.54 | 52.19 | |
| CHOP at 400 kHz (2 periods a chip), tails 62.5 nA | | 53.79 | 53.93 | noise −48.59 / −51.55 dB at ss / ff |

At ss the sources fell short of the shares against 42 nA tails, so the CMFB held the virtual
grounds 54 mV low. Each window starts from a reset at VCM, and the copy's gain changed while
the common mode settled over the first 10 µs. Wider tails bring the common mode to within
24 mV and the settling with it. At ff what is left grows with the signal and comes from the
CHOP edges. The shares run at 1.07 times their peak current there, so near the peaks their
delay grows, and the charge each CHOP edge costs is no longer a plain gain.

The ss noise is the hand analysis' class-A floor (doc/gm_sizing.md), and it alone reads
−48.68 dB, so no change to the transient can bring the ss figure with noise to 48 dB. Neither
the topology nor the row is called out of reach yet. The next design change is one for both
misses: share bias that follows Gm (the hand script's lever, −50.17 dB at ss), which also
gives the shares more margin at ff, or class-AB shares (−52.41 dB at ss). CHOP at 400 kHz
meets the transient target at ss and ff with 0.1 dB more noise. It is a change of the path's
timing, so it is left to the timing script and its review.
