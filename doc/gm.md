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
figures. The Gm's own choppers stay at the minimum gate (`gm_chopper` role, 0.42/0.84 µm):
1.5/3 µm gates read 0.1 dB better on the frame at ss and ff, within the bench's repeatability
of the figure, and load CHOP three times as much.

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
  currents).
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

FIGURES_TABLE

The chip-weighted noise is within 0.3 dB of the white figure at every corner, so the flicker
noise is gone, and it agrees with the hand analysis within 0.1 dB. Gm agrees within 0.1 %.
The delay is 0.2 to 0.4 ns longer than the hand's, the copy choppers' share, and flat from
1 kHz to 200 kHz within 0.01 ns.

A frame of `tb_gm_window` costs 97 to 100 CPU s at reltol 1e-5 (ss, tt, ff). A run at
reltol 1e-6 read 47.86 dB at ss against 47.85 dB and took 148 s. The three corners and the
three planted cases are six frames, about 600 CPU s, and the `.ac` and `.noise` runs add about
60 s, so `make test` grows by about 5 minutes of wall time on two cores.

## Planted timing cases

`tests/faults/gm_timing_plants.tcl` (a deliberate test bug) makes copies of the frame's
controls and of the deck: CHOP and CHOPB 0.25 µs later (off the chip grid), PHI and PHIB
10 ns later, and copy B's un-chopper on a CHOP of its own 1 ns late.

PLANTS_TABLE

PHI 10 ns behind CHOP does not fail 46 dB. At the edges that PHI and CHOP share, the Gm's own
5.5 ns delay and the PHI lag cancel for as long as they overlap, so the path sees 4.5 ns of
skew. The numpy model of the path agrees (`python3 tests/window_integral_check.py delay
0x00FB 108 5.5e-9 4 10e-9`: 59.4 dB against 61.1 dB without the lag, and 45.6 dB with a Gm of
no delay). The case stays in as a known miss. Copy B's un-chopper 1 ns late adds an error
term of 54 dB, as the fourth review's 53.9 dB predicts.

## What is missed, and what was tried

TARGETS_TABLE

ATTEMPTS
