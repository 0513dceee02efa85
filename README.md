# bottomplate-kit

Analog layout primitives and blocks on SKY130 (sky130A, 1.8 V devices `nfet_01v8`,
`pfet_01v8`, `cap_mim_m3_1`), for integrators that sit beside logic and pick up its clock:
shielding, symmetry and supply rejection are the point.

1. **Primitive library** (`lib/`, package `bpk`): Magic Tcl generators, each writing a Magic
   cell, an xschem symbol and a SPICE netlist (written from the parameters, never from the
   layout, so LVS compares two descriptions).
2. **One path of a parallel segmented compressive-sensing front-end**: transconductor, Bernoulli
   ±1 chopper, ping-pong integrator with two-stage OTAs, built only from the primitives, laid
   out in a guard ring with shielded chip-clock lines (not built yet).
3. **A two-port 8 × 8 register file** on an 8T bitcell (not built yet).
4. **Views**: LEF, Verilog-A, Verilog, Liberty, datasheet (not built yet).

The plan of record and its reasons are in the project's planning documents; the design
review's findings and what covers each are in `doc/design_review.rst`.

## Commands

    make signoff    # builds every cell, netlist and bench from source, then signs off
    make test       # the project's tests (tcltest); ends in 'N passed, N failed'

Both run on a fresh machine: `make` installs what is missing (apt, pip) first and fails,
naming it, on what it cannot install. Other targets: `make cells` (every listed cell into
`build/`), `make cell` (one cell of your own size into a folder of your own, below),
`make benches` (xschem benches netlisted), `make timing` (frame timing),
`make gmid` (gm/Id tables of the kit's devices), `make sizing` (hand sizing of the path's blocks),
`make update-views` (copy fresh symbols and netlists into `views/`, which CI compares with
the next build), `make lock` (copy the locked specification), `make characterise` (the full
conditions, not run by CI).

## Sign-off

The project is judged by the machine's `signoff` command, configured in `signoff/NAME.toml`
(`primitives`, `cspath`, `regfile` in CI; `cspath_full`, `regfile_full` by
`make characterise`). `make signoff` prints each configuration's run and its spec table
(the figures at every corner), then the open items, and ends with one verdict line for each
configuration, which is the last line of that configuration's run. **Only `SIGNOFF PASS` is
signed off.** `SIGNOFF OPEN` means that everything that fails is on `signoff/pending`, the
one list of what is not met or not built. `make signoff JOBS=2` gives signoff two cores (all
of them by default). The locked specification (`signoff/*.limits.toml`) is a copy that is
never edited.

## Tools it needs

Magic (with the sky130A rc file), netgen, xschem, ngspice, KLayout, the sky130A kit under
`$PDK_ROOT`, tclsh 8.6 with tcllib (tcltest), Python 3 with numpy (spectra and numeric
cross-checks only), and `signoff`.

## Generators

| generator | draws | parameters | cells | figures (run) |
|---|---|---|---|---|
| `bpk::tgate` | NMOS and PMOS in parallel between A and B; EN/ENB gate tracks; p-tap VSS and n-tap VDD rails, and a tap column at each end of a row whose fingers the rail cannot reach | `-wn -wp` (total, um), `-l`, `-nf` | `tgate_n0p42_p0p84_l0p15`, `tgate_n1p0_p2p0_l0p15`, `tgate_n1p5_p3p0_l0p15` (the chopper's), `tgate_n2p0_p4p0_l0p15_nf2`, `tgate_n0p42_p20p0_l5p0`, `tgate_n20p0_p0p42_l0p15`, `tgate_n30p0_p30p0_l0p15`, `tgate_n160p0_p320p0_l0p15_nf16` | `tgate_ron`, the worst over inputs 0.8 to 1.0 V: 130.4 kΩ ≤ 200 at 0.865 V at ss, 0 °C, 1.62 V; 1.52 to 130.4 kΩ over the 18 points (`signoff run -j 2 signoff/primitives.toml`, extracted, 18 points); the former 1/2 µm chopper reads 206.2 kΩ at 0.855 V (doc/library.md) |
| `bpk::guardring` | closed p-tap ring, n-tap ring in n-well, or n-tap ring over deep n-well, li and metal1 strapped | `-type ptap\|ntap`, `-dnw 0\|1`, `-w -h` (inner box), `-width` | `guardring_{ptap,ntap,ntapdnw}_*`, three sizes each | drc and pex clean (`signoff run signoff/primitives.toml`); lvs open on a tool limit (see `signoff/pending`) |
| `bpk::diffpair_cc` | two matched devices A and B in two rows, row 1 the same both ways (ABBA…), row 2 with A and B exchanged; dummies at every row end; a half turn maps the cell onto itself with A and B exchanged, so both see the same wiring; tap rails above and below, and a third between the rows where the fingers are longer than the rails can reach | `-type n\|p`, `-w` (a finger, at most 27.58 µm for NMOS and 27.535 µm for PMOS), `-l`, `-nf` (a device, a multiple of 8), `-dummies`, `-pattern` | `diffpair_cc_n_w1p0_l1p0_nf8` (the OTA's input and CMFB pairs), `diffpair_cc_p_w1p0_l0p5_nf48` (the OTA's drivers), `diffpair_cc_n_w1p0_l0p5_nf8`, `diffpair_cc_n_w0p5_l0p15_nf8`, `diffpair_cc_p_w2p0_l1p0_nf16`, `diffpair_cc_n_w16p0_l0p15_nf8`, `diffpair_cc_p_w16p0_l0p15_nf8`, `diffpair_cc_n_w24p0_l0p15_nf16`, `diffpair_cc_p_w20p0_l0p5_nf32` | `diffpair_offset` (stretch) on the OTA's input pair, 4 µA tail: mean ± 3σ of 40 samples −6.10 to +6.70 mV at tt (Pelgrom 2.26 mV σ); DA and DB extracted wiring equal (`signoff run signoff/primitives.toml`) |
| `bpk::mirror_id` | a reference and k outputs interdigitated in one row, symmetric about its centre, dummies at both ends, one gate bar; a tap rail below the drain tracks, and where its reach falls short of the row a second rail above and a tap column at each end | `-type n\|p`, `-w`, `-l`, `-ratio {r0 … rk}`, `-unit` (fingers a ratio step, even), `-dummies` | `mirror_id_n_w0p5_l20p0_r1x1x1x1_u4` (the path's bias mirror), `mirror_id_n_w1p0_l2p0_r1x1x1_u4`, `mirror_id_n_w0p5_l0p5_r1x4_u2`, `mirror_id_p_w2p0_l1p0_r4x1x1x1_u2`, `mirror_id_n_w16p0_l0p15_r1x1_u2`, `mirror_id_p_w16p0_l0p15_r1x1_u2`, `mirror_id_n_w24p0_l0p15_r1x1x1x1x1x1x1x1x1_u2`, `mirror_id_p_w20p0_l0p5_r4x4_u8`, and the OTA's `mirror_id_n_w1p0_l1p0_r11x11_u4`, `mirror_id_n_w1p0_l1p0_r1x4x1x1x1_u2`, `mirror_id_p_w1p0_l2p0_r1x2x2_u2`, `mirror_id_p_w1p0_l2p0_r5x3_u2`, `mirror_id_n_w1p0_l0p5_r1x1_u2` | `mirror_ratio_error`, outputs at 0.9 V: worst 0.082 % ≤ 1 at ff, 0 °C; 0.008 to 0.082 % over the 18 points; `mirror_ratio_mismatch` (stretch): output 1 mean 0.086 %, 3σ 2.20 % over 40 samples at tt, over its 1 % (Pelgrom σ 0.66 %) (`signoff run -j 2 signoff/primitives.toml`, extracted; doc/library.md) |
| `bpk::capmim_array` | equal `cap_mim_m3_1` units, groups in a common-centroid pattern, a ring of dummy units, bottom plates out on the west edge, top plates on the east | `-w -l` (unit, 2 to 20 µm), `-rows -cols`, `-groups {n …}`, `-dummies 0–2`, `-tie` | `capmim_array_4x4_g4_4_4_4_w11p0_l11p0` (the path's four 1 pF groups), `capmim_array_2x2_g2_2_w11p9_l11p9` (the OTA's Miller caps), `capmim_array_2x2_g2_2_w6p0_l4p0`, `capmim_array_5x5_g1_4_8_12_w8p0_l8p0` | `cap_ratio_error` worst 0.104 % ≤ 0.5 at ff, 0 °C, 1.62 V; 0.081 to 0.104 % (`signoff run signoff/primitives.toml`, extracted, 18 points); about 1040 fF a group at tt |
| `bpk::shield_route` (and the fixture `bpk::shield_xtalk`) | a P/N pair with grounded shield wires on both sides on one layer, optional shield planes above and below tied by via stacks, bends, ports at both ends; the fixture adds a victim wire outside each shield, each ending on its own MiM load (top plate the victim, bottom plate SHIELD) | `-path` or `-length`, `-layer m2\|m3`, `-width`, `-space`, `-swidth`, `-planes 0\|1`, `-tie`; fixture (metal2 only) `-length`, `-vspace`, `-vwidth`, `-loadw`, `-loadl`, `-loadunits` | `shield_route_m2pl_w0p2_s0p2_300um_b1` (the path's PHI/PHIB), `shield_route_m3_w0p3_s0p3_20um_b0`, `shield_route_m3pl_w0p4_s0p3_800um_b2`, `shield_xtalk_m2pl_w0p2_s0p2_100um` (loads 2 × 15.625 × 15.625 µm, 1000.3 fF by the kit's carea and cperi) | `shield_crosstalk` worst 20.3 µV ≤ 200 at ff, 0 °C, 1.98 V (`signoff run signoff/primitives.toml`, extracted with the wires' resistance, 18 points, 16.2 to 20.3 µV); 3.1 µV at the load with the shield tied at x = 0 only, 0.73 µV tied at both ends (`ngspice -b tests/cases/shield_rc_ladder.sp`; signoff's netlist is the more pessimistic: the design review table, finding I5-1); the fault's copy reads 6832 to 10552 µV |

Rule values are read from the kit's Magic technology file by rule name (`lib/rules.tcl`);
those Magic checks only through CIF layers are named there with their rule ids.

Every MOS row lies within the kit's latch-up reach of a tap contact (LU.2 from a p-tap,
LU.3 from an n-tap, both 14.915 µm, summed from the grow steps of the technology file's DRC
layers). A generator adds taps where its rails fall short and refuses a size that its taps
still cannot reach, naming the option and the rule. For example, `bpk::tgate -nf 16 -l 2.0`
builds NMOS fingers up to 14.04 µm and PMOS fingers up to 13.995 µm, because a row that
long is out of reach of its end columns. A long mirror row's limit falls with its number
of drain tracks (27.51 µm with one output, 24.71 µm with eight).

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

## Frame timing

The numbers of the documents' low-frequency prototype (*Mixed-Signal Implementation of Analog
Front-end and ADC for Compressive Sensing*, part "Low-Frequency Prototype with off-the-Shelf
Components"), recomputed by `tclsh design/frame_timing.tcl` (`make timing`). The table
between the markers is the first table of its `-markdown` output
(`tclsh design/frame_timing.tcl -markdown > doc/timing.md`, which also holds the phases,
seeds, full scale and alias figures); `tests/frame_timing.test` fails when either is stale.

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

## Layout of the repository

`lib/` generators, `cells/` the listed sizes, `design/` hand analysis, `xschem/` block schematics (the OTA, netlisted into `build/schematic`) and benches,
`views/` generated symbols and netlists (committed), `signoff/` configurations, the locked
limits and the pending list, `tests/` tcltest suites with `cases/` (inputs written here),
`fixtures/` (from elsewhere) and `faults/` (deliberate test bugs), `doc/`, `build/` (all
outputs; never committed).

`views/` generated symbols and netlists (committed) with the xschemrc that finds them,
`signoff/` configurations, the locked limits and the pending list, `tests/` tcltest suites
with `cases/` (inputs written here), `fixtures/` (from elsewhere) and `faults/` (deliberate
test bugs), `doc/`, `build/` (all outputs, never committed).
