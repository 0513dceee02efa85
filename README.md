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
review's findings and what covers each are in `docs/review.md`.

## Commands

    make signoff    # builds every cell, netlist and bench from source, then signs off
    make test       # the project's tests (tcltest); ends in 'N passed, N failed'

Both run on a fresh machine: `make` installs what is missing (apt, pip) first and fails,
naming it, on what it cannot install. Other targets: `make cells` (every primitive cell into
`build/`), `make benches` (xschem benches netlisted), `make timing` (frame timing),
`make sizing` (hand sizing into `design/sizes/`, then the path's current and error budgets),
`make update-views` (copy fresh symbols and netlists into `views/`, which CI compares with
the next build), `make lock` (copy the locked specification), `make characterise` (the full
conditions, not run by CI).

## Sign-off

The project is judged by the machine's `signoff` command, configured in `signoff/NAME.toml`
(`primitives`, `cspath`, `regfile` in CI; `cspath_full`, `regfile_full` by
`make characterise`). Its last line decides: **only `SIGNOFF PASS` is signed off**.
`SIGNOFF OPEN` means that everything that fails is on `signoff/pending`, the one list of what
is not met or not built, which CI prints. The locked specification (`signoff/*.limits.toml`)
is a copy that is never edited.

## Tools it needs

Magic (with the sky130A rc file), netgen, xschem, ngspice, KLayout, the sky130A kit under
`$PDK_ROOT`, tclsh 8.6 with tcllib (tcltest), Python 3 with numpy (spectra and numeric
cross-checks only), and `signoff`.

## Generators

| generator | draws | parameters | cells | figures (run) |
|---|---|---|---|---|
| `bpk::tgate` | NMOS and PMOS in parallel between A and B; EN/ENB gate tracks; p-tap VSS and n-tap VDD rails | `-wn -wp` (total, um), `-l`, `-nf` | `tgate_n0p42_p0p84_l0p15`, `tgate_n1p0_p2p0_l0p15` (the chopper's), `tgate_n2p0_p4p0_l0p15_nf2` | `tgate_ron` worst 149.6 kΩ ≤ 200 at ss, 0 °C, 1.62 V; 2.39 to 149.6 kΩ over the 18 points (`signoff run signoff/primitives.toml`, extracted, 18 points) |
| `bpk::guardring` | closed p-tap ring, n-tap ring in n-well, or n-tap ring over deep n-well, li and metal1 strapped | `-type ptap\|ntap`, `-dnw 0\|1`, `-w -h` (inner box), `-width` | `guardring_{ptap,ntap,ntapdnw}_*`, three sizes each | drc and pex clean (`signoff run signoff/primitives.toml`); lvs open on a tool limit (see `signoff/pending`) |
| `bpk::diffpair_cc` | two matched devices A and B in two rows, row 1 the same both ways (ABBA…), row 2 with A and B exchanged; dummies at every row end; a half turn maps the cell onto itself with A and B exchanged, so both see the same wiring | `-type n\|p`, `-w` (a finger), `-l`, `-nf` (a device, a multiple of 8), `-dummies`, `-pattern` | `diffpair_cc_n_w1p0_l0p5_nf8` (the OTA input pair, provisional until the OTA sizing), `diffpair_cc_n_w0p5_l0p15_nf8`, `diffpair_cc_p_w2p0_l1p0_nf16` | `diffpair_offset` (stretch): mean ± 3σ of 40 samples −9.43 to +10.70 mV at tt; DA and DB extracted wiring equal (`signoff run signoff/primitives.toml`) |
| `bpk::mirror_id` | a reference and k outputs interdigitated in one row, symmetric about its centre, dummies at both ends, one gate bar | `-type n\|p`, `-w`, `-l`, `-ratio {r0 … rk}`, `-unit` (fingers a ratio step, even), `-dummies` | `mirror_id_n_w1p0_l2p0_r1x1x1_u4` (the path's 1:1:1), `mirror_id_n_w0p5_l0p5_r1x4_u2`, `mirror_id_p_w2p0_l1p0_r4x1x1x1_u2` | `mirror_ratio_error` worst 7.9e-10 % ≤ 1 at ss, 0 °C, 1.62 V (`signoff run signoff/primitives.toml`, extracted, 18 points); nominal models, so the figure holds no mismatch |
| `bpk::capmim_array` | equal `cap_mim_m3_1` units, groups in a common-centroid pattern, a ring of dummy units, bottom plates out on the west edge, top plates on the east | `-w -l` (unit, 2 to 20 µm), `-rows -cols`, `-groups {n …}`, `-dummies 0–2`, `-tie` | `capmim_array_4x4_g4_4_4_4_w11p0_l11p0` (the path's four 1 pF groups), `capmim_array_2x2_g2_2_w6p0_l4p0`, `capmim_array_5x5_g1_4_8_12_w8p0_l8p0` | `cap_ratio_error` worst 0.104 % ≤ 0.5 at ff, 0 °C, 1.62 V; 0.081 to 0.104 % (`signoff run signoff/primitives.toml`, extracted, 18 points); about 1040 fF a group at tt |
| `bpk::shield_route` (and the fixture `bpk::shield_xtalk`) | a P/N pair with grounded shield wires on both sides on one layer, optional shield planes above and below tied by via stacks, bends, ports at both ends; the fixture adds a victim wire outside each shield, each ending on its own MiM load (top plate the victim, bottom plate SHIELD) | `-path` or `-length`, `-layer m2\|m3`, `-width`, `-space`, `-swidth`, `-planes 0\|1`, `-tie`; fixture (metal2 only) `-length`, `-vspace`, `-vwidth`, `-loadw`, `-loadl`, `-loadunits` | `shield_route_m2pl_w0p2_s0p2_300um_b1` (the path's PHI/PHIB), `shield_route_m3_w0p3_s0p3_20um_b0`, `shield_route_m3pl_w0p4_s0p3_800um_b2`, `shield_xtalk_m2pl_w0p2_s0p2_100um` (loads 2 × 15.625 × 15.625 µm, 1000.3 fF by the kit's carea and cperi) | `shield_crosstalk` worst 20.3 µV ≤ 200 at ff, 0 °C, 1.98 V (`signoff run signoff/primitives.toml`, extracted with the wires' resistance, 18 points, 16.2 to 20.3 µV); 3.1 µV at the load with the shield tied at x = 0 only, 0.73 µV tied at both ends (`ngspice -b tests/cases/shield_rc_ladder.sp`; signoff's netlist is the more pessimistic: the design review table, finding I5-1); the fault's copy reads 6832 to 10552 µV |

Rule values are read from the kit's Magic technology file by rule name (`lib/rules.tcl`);
those Magic checks only through CIF layers are named there with their rule ids.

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

`lib/` generators, `cells/` the listed sizes, `design/` hand analysis, `xschem/` benches,
`views/` generated symbols and netlists (committed), `signoff/` configurations, the locked
limits and the pending list, `tests/` tcltest suites with `cases/` (inputs written here),
`fixtures/` (from elsewhere) and `faults/` (deliberate test bugs), `docs/`, `build/` (all
outputs; never committed).
