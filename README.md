# bottomplate-kit

Analog layout primitives and blocks on SKY130 (sky130A, 1.8 V devices `nfet_01v8`,
`pfet_01v8`, `cap_mim_m3_1`), for integrators that sit beside logic and pick up its clock.
Shielding, symmetry and supply rejection are the point.

1. **Primitive library** (`lib/`, package `bpk`). Magic Tcl generators, each writing a Magic
   cell, an xschem symbol and a SPICE netlist. The netlist is written from the parameters,
   never from the layout, so LVS compares two descriptions.
2. **One path of a parallel segmented compressive-sensing front-end**: a chopper-stabilised
   transconductor, a Bernoulli ±1 chopper and a ping-pong integrator with two-stage OTAs,
   built only from the primitives and laid out in a guard ring with shielded chip-clock lines.
   The hand sizing is done, and the OTA and the transconductor with its choppers are drawn
   and measured on the schematic. The integrator, the whole path and the layout are not
   built yet.
3. **A two-port 8 × 8 register file** on an 8T bitcell (not built yet).
4. **Views**: LEF, Verilog-A, Verilog, Liberty, datasheet (not built yet).

The design review's findings, and the test or run that covers each, are in
`doc/design_review.rst`.

## Commands

| command | what it does |
|---|---|
| `make signoff` | builds every cell, netlist and bench from source, then signs off each configuration |
| `make test` | the project's tests (tcltest), ending in `N passed, N failed` |
| `make cells` | every listed cell into `build/` |
| `make cell GEN=… NAME=… OUT=… ARGS="…"` | one cell of your own size into a folder of your own (below) |
| `make benches` | the xschem benches netlisted into `build/benches/` |
| `make timing` | frame timing, chip sequences and control waveforms into `build/timing/` |
| `make gmid` | gm/Id tables of the kit's devices (`design/gmid/`, committed) |
| `make sizing` | hand sizing into `design/sizes/`, then the path's current and error budgets |
| `make update-views` | fresh symbols and netlists into `views/`, which signoff compares with the next build |
| `make lock` | copies the locked specification |
| `make characterise` | the full conditions (`cspath_full`, `regfile_full`), not run by CI |

Every target runs on a fresh machine. `make` installs what is missing (apt, pip) first and
fails, naming it, on what it cannot install.

## Sign-off

The project is judged by the machine's `signoff` command, configured in `signoff/NAME.toml`
(`primitives`, `cspath` and `regfile` in CI, `cspath_full` and `regfile_full` by
`make characterise`). `make signoff` prints each configuration's run and its spec table (the
figures at every corner), then the open items, and ends with one verdict line for each
configuration, the last line of that configuration's run. **Only `SIGNOFF PASS` is signed
off.** `SIGNOFF OPEN` means that everything that fails is on `signoff/pending`, the one list
of what is not met or not built. `make signoff JOBS=2` gives signoff two cores (all of them by
default). The locked specification (`signoff/*.limits.toml`) is a copy that is never edited.

## Generators

| generator | draws | parameters |
|---|---|---|
| `bpk::tgate` | NMOS and PMOS in parallel between A and B, EN and ENB gate tracks, p-tap VSS and n-tap VDD rails | `-wn -wp` (total, µm), `-l`, `-nf` |
| `bpk::guardring` | a closed p-tap ring, an n-tap ring in n-well, or an n-tap ring over deep n-well, li and metal1 strapped | `-type ptap\|ntap`, `-dnw 0\|1`, `-w -h` (inner box), `-width` |
| `bpk::guardring_fixture` | a ring round a device as it is used: the library's transmission gate from 10 × 6 µm up, one transistor whose body is the ring in smaller rings | the ring's, and `-device mos\|tgate`, `-fw -fl` |
| `bpk::diffpair_cc` | matched devices A and B over two rows (ABBA… over BAAB…), dummies at every row end; a half turn maps the cell onto itself with A and B exchanged | `-type n\|p`, `-w` (a finger), `-l`, `-nf` (a device, a multiple of 8), `-dummies`, `-pattern` |
| `bpk::mirror_id` | a reference and k outputs interdigitated in one row, symmetric about its centre, dummies at both ends, one gate bar | `-type n\|p`, `-w`, `-l`, `-ratio {r0 … rk}`, `-unit` (fingers a ratio step, even), `-dummies` |
| `bpk::capmim_array` | equal `cap_mim_m3_1` units in common-centroid groups, a ring of dummy units, bottom plates out on the west edge and top plates on the east | `-w -l` (unit, 2 to 20 µm), `-rows -cols`, `-groups {n …}`, `-dummies 0–2`, `-tie` |
| `bpk::shield_route` | a P/N pair with grounded shield wires on both sides, optional shield planes above and below tied by via stacks, bends, ports at both ends | `-path` or `-length`, `-layer m2\|m3`, `-width`, `-space`, `-swidth`, `-planes 0\|1`, `-tie` |
| `bpk::shield_route_fixture` | a route with a MiM load on P and N at both ends (bottom plates on SHIELD), so lvs sees a cut or a short anywhere along it | the route's, and `-load` |
| `bpk::shield_xtalk` | the path's cross-section with a victim wire outside each shield, each ending on its own 1 pF MiM load | `-length`, `-vspace`, `-vwidth`, `-loadw`, `-loadl`, `-loadunits` |

The listed sizes are in `cells/*.tcl`, three or more a generator: the size that the path uses,
smaller ones and larger ones. Rings and routes are signed off inside their fixtures. The transconductor's own sizes (`cells/gm.tcl`: its bias and divider mirrors, CMFB pairs and long single-finger gates) are listed and signed off with the library as well. Each size
that the path uses has a role there:

| role | cell |
|---|---|
| chopper switch (PHI) | `tgate_n1p5_p3p0_l0p15` |
| the Gm's input chopper and un-choppers (CHOP) | `tgate_n0p42_p0p84_l0p15` |
| dump switch | `tgate_n2p0_p4p0_l0p15_nf2` |
| OTA input pair | `diffpair_cc_n_w1p0_l1p0_nf8` |
| bias mirror | `mirror_id_n_w0p5_l20p0_r1x1x1x1_u4` |
| integration caps | `capmim_array_4x4_g4_4_4_4_w11p0_l11p0` |
| PHI/PHIB route | `shield_route_m2pl_w0p2_s0p2_300um_b1` |
| crosstalk fixture | `shield_xtalk_m2pl_w0p2_s0p2_100um` |

Rule values are read from the kit's Magic technology file by rule name (`lib/rules.tcl`).
Rules that Magic checks only through CIF layers are named there with their rule ids.

Every MOS row lies within the kit's latch-up reach of a tap contact (LU.2 from a p-tap, LU.3
from an n-tap, both 14.915 µm, summed from the grow steps of the technology file's DRC
layers). A generator adds taps where its rails fall short and refuses a size that its taps
still cannot reach, naming the option and the rule. For example, `bpk::tgate -nf 16 -l 2.0`
builds NMOS fingers up to 14.04 µm, and a long mirror row's limit falls with its number of
drain tracks (27.51 µm with one output, 24.71 µm with eight). Inside a p-tap ring the metal1
hole must be at least 0.14 µm² (met1.7), and shield planes wider than 3 µm keep the wide-metal
spacing between legs (met3.3d, met4.5b).

## The library's figures

All from `signoff run signoff/primitives.toml`, extracted, at the 18 points (tt, ss, ff ×
0 and 85 °C × 1.62, 1.80 and 1.98 V), except the stretch rows (40 Monte Carlo samples at tt).

| row | cell | worst | limit | where | least |
|---|---|---|---|---|---|
| `tgate_ron` (worst over inputs 0.8 to 1.0 V) | `tgate_n1p5_p3p0_l0p15` | 130.4 kΩ at 0.865 V | ≤ 200 kΩ | ss, 0 °C, 1.62 V | 1.52 kΩ |
| `mirror_ratio_error` (outputs at 0.9 V) | `mirror_id_n_w0p5_l20p0_r1x1x1x1_u4` | 0.082 % | ≤ 1 % | ff, 0 °C | 0.008 % |
| `cap_ratio_error` | `capmim_array_4x4_g4_4_4_4_w11p0_l11p0` | 0.104 % | ≤ 0.5 % | ff, 0 °C, 1.62 V | 0.081 % |
| `shield_crosstalk` (with the wires' resistance, P stepped in 100 ps) | `shield_xtalk_m2pl_w0p2_s0p2_100um` | 20.3 µV | ≤ 200 µV | ff, 0 °C, 1.98 V | 16.2 µV |
| `diffpair_offset` (stretch, mean ± 3σ, 4 µA tail) | `diffpair_cc_n_w1p0_l1p0_nf8` | −6.10 to +6.70 mV | none | tt | |
| `mirror_ratio_mismatch` (stretch, mean ± 3σ) | `mirror_id_n_w0p5_l20p0_r1x1x1x1_u4` | −2.12 to +2.29 %, missed | ≤ 1 % | tt | |

The former 1/2 µm chopper switch reads 206.2 kΩ at 0.855 V at ss, 0 °C, 1.62 V, which is why
the chopper moved to 1.5/3 µm (`doc/library.md`, with the charge this costs). The crosstalk
figure is for a 100 ps step on P and grows with the edge rate, so a strong kit buffer driving
the route couples more. At the same step a distributed ladder of the route reads 3.1 µV at the
load (`ngspice -b tests/cases/shield_rc_ladder.sp`, finding I5-1 of the review table). The
shield fault's copy reads 6832 to 10552 µV.

## Using the library in your own design

Every listed size has its symbol in `views/xschem` and its netlist in `views/spice`. A symbol
carries its cell's `.subckt` (in its `spice_sym_def` attribute), so a schematic that places it
netlists and simulates with no `.include`. `views/xschemrc` sources the kit's xschemrc and adds
`views/xschem`. Give it to xschem with `--rcfile`, or source it from your own xschemrc.

A size that is not listed is made with `make cell` into a folder of your own:

    make cell GEN=tgate NAME=mytg OUT=$HOME/work/cells ARGS="-wn 0.84 -wp 1.68"

This writes `mag/mytg.mag`, `gds/mytg.gds`, `xschem/mytg.sym` and `spice/mytg.spice` under
`OUT`, with an `xschemrc` that sources `views/xschemrc` and adds the folder's symbols. `GEN` is
any generator of the table above, `ARGS` its options. The name must be lower case (letters,
digits and `_`), and `OUT` must lie outside the project's `build/` and `views/`, because signoff
compares what is there with the committed views. A relative `OUT` is taken from the project's
folder. Inside Magic, `source lib/make_cell.tcl` and then
`bpk::make_cell tgate mytg $HOME/work/cells -wn 0.84 -wp 1.68` does the same.

As an example, we measure the on-resistance of a 0.84/1.68 µm switch. The schematic
`tests/cases/own_tgate_ron.sch` places two copies of it (`own_tgate`) with the kit's corner
symbol and a MiM capacitor, forces 10 µA through each, with the input at 0.2 V on one and
1.6 V on the other:

    cd $HOME/work
    make -C /path/to/bottomplate-kit cell GEN=tgate NAME=own_tgate OUT=$PWD/cells ARGS="-wn 0.84 -wp 1.68"
    cp /path/to/bottomplate-kit/tests/cases/own_tgate_ron.sch .
    xschem -n -s -q -x --rcfile cells/xschemrc -o . -N own_tgate_ron.spice own_tgate_ron.sch
    ngspice -b own_tgate_ron.spice

ngspice prints `ron_low = 1.197937e+03` and `ron_high = 2.535958e+03` (Ω at tt, 27 °C,
1.8 V). The square law gives 720 Ω and 1790 Ω with a threshold of 0.7 V. It reads low because
it leaves out the short channel's series resistance. `tests/own_cell.test` runs these steps.

## The path so far

`make sizing` runs `design/gm_sizing.tcl` (the chopper-stabilised transconductor, about 45 s of
ngspice), `design/ota_sizing.tcl` (the two-stage OTA from the gm/Id tables) and
`design/path_budget.tcl` (the path's supply current and error budget from both sizes files).
Each sizing script writes `design/sizes/NAME.tcl`, which names the library generator and
parameters of every device, so the schematic and the layout read the same sizes. The design
notes are `doc/gm_sizing.md` and `doc/ota_sizing.md`. The path's ports and timing are in
`doc/path_ports.md`.

The OTA (`xschem/ota.sch`, `doc/ota.md`) is drawn from the OTA's sizes file, and signoff
judges its rows on the schematic with the benches `ota_ac` and `ota_step` until the layout
exists. The transconductor and the copy chopper (`xschem/gm.sch`, `xschem/chopper.sch`,
`doc/gm.md`) are written from the transconductor's sizes file by `design/gm_schematic.tcl`,
and their benches `gm_ac`, `gm_window` and `gm_noise` run from `make test`
(`tests/gm_benches.test`), because they judge no row yet.

| figure on the schematic | tt | ss | ff | run |
|---|---|---|---|---|
| OTA DC gain (dB) | 75.89 | 74.71 | 76.44 | `make signoff` |
| OTA phase margin (°) | 68.8 | 70.0 | 67.4 | `make signoff` |
| OTA GBW (MHz, stretch 10) | 9.83 | 7.97 | 11.70 | `make signoff` |
| Gm of each copy (µS) | 0.312 | 0.265 | 0.351 | `tclsh tests/all.tcl gm_benches` |
| window error, transient alone, into ideal integrators with ideal integrate switches, which the drawn chopper lacks (dB) | 56.62 | 53.54 | 52.19 | `tclsh tests/all.tcl gm_benches` |
| chip-weighted noise (dB) | −50.46 | −48.68 | −51.68 | `tclsh tests/all.tcl gm_benches` |
| window error with noise, the same integrators (dB) | 49.41 | 47.28 | 48.83 | `tclsh tests/all.tcl gm_benches` |

## Frame timing

The numbers of the documents' low-frequency prototype (*Mixed-Signal Implementation of Analog
Front-end and ADC for Compressive Sensing*, part "Low-Frequency Prototype with off-the-Shelf
Components"), recomputed by `tclsh design/frame_timing.tcl` (`make timing`). The table
between the markers is the first table of its `-markdown` output
(`tclsh design/frame_timing.tcl -markdown > doc/timing.md`, which also holds the phases,
seeds, full scale, CHOP and alias figures). `tests/frame_timing.test` fails when either is
stale.

<!-- frame timing table: generated, do not edit -->
| quantity | formula | value | unit | documents' table |
|---|---|---:|---|---|
| tones (subcarriers) | input | 100 | tones | 100 |
| subcarrier spacing | input | 2 | kHz | 2 kHz |
| windows a frame, a path | input | 16 | windows | 16 |
| parallel paths | input | 4 | paths | 4 |
| integration time Tc | input | 36.5 | µs | 36.5 µs |
| overlap Tov | input | 5.6 | µs | 5.6 µs |
| frame T | 1/Δf | 500 | µs | 500 µs |
| band | S·Δf | 200 | kHz | 200 kHz |
| lowest tone | Δf/2 | 1 | kHz | - |
| highest tone f_max | (S − 1/2)·Δf | 199 | kHz | - |
| chip rate f_chip | S/T (f_CLK, "Example of Spurious Frequency") | 200 | kHz | - |
| chip | T/S | 5 | µs | - |
| chips a frame | f_chip·T | 100 | chips | - |
| OVR | Tov/Tc | 15.3425 | % | 15.34 % |
| window spacing Tm | Tc − Tov | 30.9 | µs | - |
| frame check | Tc·(M − (M−1)·OVR) | 500 | µs | = T |
| frame check against T | limit ±0.1 % | 0 | % | - |
| Δt | T/M | 31.25 | µs | 31.25 µs |
| f_s, a path (mean rate) | M/T | 32 | kHz | 32 kHz |
| samples a frame | M·N | 64 | samples | - |
| samples against the S Nyquist samples | M·N/S | 0.64 | – | - |
| spur position (not an integer: no window null at f_chip) | f_chip·Tc = f_chip/f0 | 7.3 | – | - |
| real-band Nyquist rate | 2·f_max | 398 | kHz | - |
| chip rate against the real-band Nyquist rate | f_chip/(2·f_max) | 0.5025 | – | - |
<!-- end of the frame timing table -->

## Tools it needs

Magic (with the sky130A rc file), netgen, xschem, ngspice, KLayout, the sky130A kit under
`$PDK_ROOT`, tclsh 8.6 with tcllib (tcltest), Python 3 with numpy (spectra and numeric
cross-checks only), and `signoff`.

## Repository layout

| folder | holds |
|---|---|
| `lib/` | the generators (package `bpk`) |
| `cells/` | the listed sizes and the path's roles |
| `design/` | frame timing, gm/Id tables and reader, hand sizing, sizes files |
| `xschem/` | block schematics (the OTA, the transconductor and its choppers), benches (`tb_*.sch`) and their xschemrc |
| `benches/` | post scripts of benches |
| `views/` | generated symbols and netlists (committed) and the xschemrc for users |
| `signoff/` | configurations, the locked limits and the pending list |
| `tests/` | tcltest suites, with `cases/` (inputs written here), `fixtures/` (from elsewhere) and `faults/` (deliberate test bugs) |
| `doc/` | design notes, the review table, the generated timing tables |
| `build/` | every output, never committed |
