# The integrator's OTA: schematic and benches

The OTA is drawn in `xschem/ota.sch` from the library's cells only, one instance for each
device of the sizes file that `design/ota_sizing.tcl` writes (the design note on the OTA's
topology and hand sizing explains the circuit). `make benches` netlists it as the subcircuit
`ota` into `build/schematic/ota.spice`, which `signoff/cspath.design.toml` gives to signoff
as the OTA's schematic. There is no layout yet, so signoff judges the OTA's rows on the
schematic (the items `ROW/schematic`), and the extracted items stay on the pending list.

| instance | cell | role |
|---|---|---|
| `xpair` | `diffpair_cc_n_w1p0_l1p0_nf8` | input pair |
| `xload` | `mirror_id_p_w1p0_l2p0_r1x2x2_u2` | first-stage loads, CMFB diode CMO |
| `xdriver` | `diffpair_cc_p_w1p0_l0p5_nf48` | second-stage drivers, separate gates |
| `xsink` | `mirror_id_n_w1p0_l1p0_r11x11_u4` | second-stage sinks |
| `xbias` | `mirror_id_n_w1p0_l1p0_r1x4x1x1x1_u2` | reference, tail, CMFB tails, start-up sink |
| `xcmfbp`, `xcmfbn` | `diffpair_cc_n_w1p0_l1p0_nf8` | CMFB pairs |
| `xcmvcm` | `mirror_id_p_w1p0_l2p0_r5x3_u2` | VCM-side diode CMV and its start-up copy |
| `xstartup` | `mirror_id_n_w1p0_l0p5_r1x1_u2` | start-up pull-downs |
| `xmiller` | `capmim_array_2x2_g2_2_w11p9_l11p9` | Miller caps, bottom plates on the outputs |
| `xresetp`, `xresetn` | `tgate_n2p0_p4p0_l0p15_nf2` | reset, unity feedback |

Every cell is in the library's lists and is signed off with it (drc, lvs and pex). The port
`IBIAS` is the net NB of the sizes file. `tests/ota_schematic.test` fails when an instance's
cell or nets differ from the sizes file.

## Benches

Both benches are xschem schematics in `xschem/` whose `.control` blocks print `name = value`.

`ota_ac` runs the OTA open loop with 1 pF from each output to ground. The operating point is
held by 1 GΩ from each output to the opposite input and 1 F from each input to its source.
A guess of the operating point (`.nodeset`, inner nodes included) lets Newton reach it
directly, and the bench prints no figures when the outputs miss VCM by more than 10 mV,
because a failed operating point would otherwise give a plausible but wrong gain. A
second copy carries the path's wiring (20 fF on every output and virtual ground) and the
chopper's open switches, and prints the same figures with the suffix `_path`. A third copy
starts from 0 V: its VDD, VCM and bias are 0 V at the operating point and ramp over 2 µs, so
every node starts at 0 V with every capacitor discharged, and the OTA is in reset. The bench prints the row figures (`gain_db`, `gbw_mhz`, `pm_deg`) only when
that copy ends within 50 mV of VCM, so an OTA that does not start fails its rows.

`ota_step` closes the OTA in a capacitive unity-gain loop (1 pF in and 1 pF across on each
side), releases reset and steps the output by 20 mV differential. The gain is the output step
over the virtual-ground step, 3 µs after the step. It is compared with the gain of an
open-loop copy at 1 Hz. The virtual-ground step is about 3 µV, so the transient runs at
reltol 1e-6 and vntol 1e-10 (the operating point at the default tolerances).

ngspice takes 2.3 to 2.8 s of CPU a corner for `ota_ac` and 1.6 to 2.0 s for `ota_step`.

## Figures on the schematic

Run: `signoff run -j 2 signoff/cspath.toml` and `signoff sim signoff/cspath.toml ota_ac
--schematic` at each corner (tt 1.8 V 27 °C; ss 1.62 V 85 °C, MiM high; ff 1.98 V 0 °C,
MiM low).

| figure | unit | tt | ss | ff | hand, tt |
|---|---|---:|---:|---:|---:|
| DC gain | dB | 75.89 | 74.71 | 76.44 | 77.03 |
| unity-gain frequency, 1 pF a side | MHz | 9.83 | 7.97 | 11.70 | 10.30 |
| phase margin, 1 pF a side | deg | 68.8 | 70.0 | 67.4 | 67.0 |
| unity-gain frequency with the path's loads | MHz | 9.82 | 7.96 | 11.69 | |
| phase margin with the path's loads | deg | 68.6 | 69.8 | 67.1 | |
| supply current, IBIAS included | µA | 53.07 | 53.07 | 53.19 | 53.60 |
| output common mode after start-up, from VCM | mV | +0.32 | +0.72 | +0.16 | |
| start-up node SU after start-up | mV | 42 | 48 | 39 | |
| gain from .ac less gain from the step | dB | −0.0025 | +0.0020 | +0.0064 | |
| reset output with 3 mV planted at INP | mV | 3.000 | 2.999 | 3.000 | |

At the full conditions (`make characterise`, tt, ss and ff at 0 and 85 °C and 1.62, 1.80 and
1.98 V) the least gain is 73.80 dB (ff, 0 °C, 1.62 V), the least phase margin 66.0° (ff,
85 °C, 1.62 V) and the least unity-gain frequency 7.97 MHz (ss, 85 °C, 1.62 V). The step
crosscheck stays within 0.03 dB, the current within 52.7 to 53.5 µA and the start-up within
0.9 mV of VCM.

The unity-gain frequency misses the 10 MHz stretch target at tt and ss, as the hand sizing
predicted for ss. The gain reads about 1.1 dB below the hand figure because the input pair's
drains sit lower than the tables' VDS.

The start-up copy also starts with the start-up pull-downs' gates tied to VSS: from a ramp,
the CMFB holds the loads off while the outputs are low, so the first-stage outputs never
reach the latched state of the design review's case. From that state (first-stage outputs
at VDD, everything else at 0 V, reset closed) the schematic reaches 0.9003 V within 20 µs at
tt, and a copy with the start-up gates tied to VSS stays at 0 V (`tests/ota_schematic.test`).

## Fault

`[[fault]] comp_cap_quarter` applies `tests/faults/comp_cap_quarter.patch` to a copy of the
project. The patch cuts each Miller unit to 5.875 µm, a quarter of its capacitance, and the
schematic's phase margin falls to 33.2 to 39.8° over the three corners, so
`spec:ota_phase_margin/schematic` fails.
