# Design review: findings and what covers them

The project's table of the design review's findings (the plan's review, ids O1–O5, L1–L5,
B1–B5) and of the cases from the second review of the plan. Each row names the test or the
run that covers the finding and its state today. Each issue that builds a part updates its
rows. "Covered" means the named test exists and passes in `make test` or the named sign-off
run; "not built yet" means the part the finding is about does not exist yet.

## First review

| id | finding, in short | covered by | state |
|---|---|---|---|
| O1 | dump, reset and hold switches are transmission gates and need complementary controls; a dump driven from HOLD or RST leaves a Gm copy open | `tests/frame_timing.test`: frame_timing-4.1, 4.2, 4.3, 4.3b, 4.3c (INTx/INTx_B and RSTx/RSTx_B exact complements at every edge; integrate and dump never both open or both closed); the integ bench | timing covered; integ bench not built yet |
| O2 | `shield_crosstalk` had no victim in any layout | the fixture `shield_xtalk_m2pl_w0p2_s0p2_100um` (the path's cross-section, 100 µm, a VICTIM at minimum space outside each shield, each ending on its own 1 pF MiM, bottom plate on SHIELD), the `shield` bench at 18 points, `[[fault]] shield_removed` (caught: 6832 to 10552 µV against 200 µV); the hand check `tests/shield_xtalk.test` shield-fault-hand (Cc/(C_load + Cc)·VDD against the simulated fault copy, within 10 %; C_load the victim's extracted MiM and wiring, 1059 fF) | covered (`signoff run signoff/primitives.toml`: the fixture's drc, lvs and pex pass, spec worst 20.3 µV) |
| O3 / L2 | the short integ record reached 57 % of full scale and seed 1 started with fifteen equal chips | frame_timing-3.7, 3.8, 3.9 (largest \|x\| ≥ 90 % of full scale, a pick below refused), 2.4, 2.5 (a seed with a first-16 run over 4 refused), 2.1, 2.3 (chips against committed fixtures and a second model); the integ bench | timing covered; integ bench not built yet |
| O4 | the offset figure depended on the window by up to 8x | the offset bench (one window with PHI held at +1, after a whole reset); a hand check of I_os·Tc/C | not built yet |
| O5 | the three-tone set at 100 mV a tone overdrives the Gm; 2.6 µV·s was quoted, not computed | frame_timing-5.1 (window integral against numpy), 5.2 (against a fine Tcl sum), 3.1 (200 mV summed over the tones), 3.3, 3.4 (full scale computed: 2.747 µV·s, `tclsh design/frame_timing.tcl`) | covered |
| L1 | error and PSRR rows never see mismatch; window 0 started with no reset | the stretch rows `integ_error_mismatch`, `psrr_ac_mismatch`; frame_timing-4.4, 4.5, 4.6, 4.11 (every integrate phase follows a whole reset) | timing covered; the mismatch rows not built yet |
| L3 | the chip rate is half the real band's Nyquist rate, so f and 200 kHz − f alias | frame_timing-5.6 (61/139 kHz coherence > 0.7: 0.920), 5.7 (61/63 kHz < 0.5: 0.132), 5.8 (400 kHz chips < 0.3: 0.146), 1.2 (398 kHz printed); the OMP study's margins | timing covered; OMP study not run yet |
| L4 | register file: one falling edge closed the latch and started precharge; WA/WD held for the whole high phase; a read of an unwritten word | the pattern bench at 18 points; a test of the read-latch margin figure | not built yet |
| L5 | locked rows covered the OTA with the path; schematic rows are `ROW/schematic` | the lock itself: rows by generator prefix and block; `signoff lock` in every run | covered (`signoff lock` passes in every configuration) |
| B1 | the path's transient benches cost three times the plan's CPU | CI's short form (three corners, a short Monte Carlo); frame cost printed by each bench; CI wall time in each closing note | CI wall time reported; path benches not built yet |
| B2 | register-file runs and Liberty characterisation had no CI budget | pattern at three corners in CI, Liberty by `make views`; the one-arc test | not built yet |
| B3 | a 6-window error record reads optimistic and seed-dependent | frame_timing-3.7, 6.2 (the integ record spans all 16 windows, 8 per integrator); the integ bench over a whole frame | timing covered; integ bench not built yet |
| B4 | the noiseless transient cannot see noise | the integ deck's `.noise` in the integrate state, `noise_db` against the hand figure (see R2-2 for the weight) | not built yet |
| B5 | build steps far over three hours; library benches in no step | the issues themselves, one generator and its bench an issue: `tgate` (tests/tgate_ron.test), `mirror` and `diffpair` (tests/mirror_ratio.test, tests/diffpair_offset.test), `caparray` (tests/capmim_array_ratio.test, tests/layout/capmim_array.test), `shield` (tests/shield_xtalk.test) | covered for the library |

## Second review of the plan (cases found by reading; nothing simulated then)

| id | case | state | rule for the part, and where it is held |
|---|---|---|---|
| R2-1 | the OTA can latch at power-up with its outputs at 0 V: with an NMOS input pair and every capacitor at 0 V, reset ties input to output at 0 V, the pair stays off, the first-stage outputs go to VDD and the PMOS second stage stays off; a bench started from a solved operating point never sees it | sized: `design/ota_sizing.tcl` adds a start-up device driven from the CMFB that acts only while the output common mode is low; `tests/ota_sizing.test` ota-startup-* (the sized devices, flat, from the latched state: back at VCM at tt, ss and ff) and ota-startup-removed-* (a copy without the start-up device stays latched); the OTA schematic and its start-up bench not built yet | the OTA needs a start-up device or CMFB path that works with its input pair off; the integ bench starts with VDD ramped from 0 V and every capacitor discharged, so a latched OTA fails `integ_error`. Held in `signoff/pending` on `cspath:spec:integ_error` and `cspath:spec:ota_dc_gain` |
| R2-2 | the plan weights the integrator's output noise by \|Tc·sinc(πfTc)\|², the weight of current noise before integration, so the result is in V²·s² and noise reads about −100 dB where it is about −43 dB | holds for the plan; not built yet (the integ bench is a later issue) | with the path held integrating, the output noise density is Sv = Si/(2πfC)², and the variance over a window is ∫ Si·Tc²·sinc²(πfTc)/C² df = ∫ Sv·4·sin²(πfTc) df: weight the output noise by 4·sin²(πfTc), and Tc²·sinc²(πfTc)/C² only on current noise referred to the virtual ground. Held in `signoff/pending` on `cspath:spec:integ_error`; the bench's test compares `noise_db` with the hand figure at tt |

## Found while building the library

| id | finding | covered by | state |
|---|---|---|---|
| I3-1 | the kit scales a device's mismatch by its subcircuit parameter `mult`, not by ngspice's instance `m`: a schematic netlist written with `m=8` overstates that device's mismatch by about √8 (one tt_mm sample of the OTA pair's schematic read 11.1 mV where 40 extracted samples give σ 3.35 mV). Extracted netlists, one device a finger, are right, and signoff's mismatch rows run on them | `diffpair_offset` on the extraction | open: a mismatch row judged on a schematic (`ROW/schematic`, or the path's stretch rows before layout) will read high until the schematic netlists state fingers so the kit scales them right |
| I4-1 | the MIM array ties its dummy ring to one bottom-plate port (B1 by default), which adds about 100 fF of substrate capacitance to that plate and about 0.9 fF to C(T1, B1); in the path this loads A+'s bottom plate more than A−'s | `cap_ratio_error` (met with the tie in place) | open for the path layout: choose `-tie` there, or give the dummies a port of their own |
| I5-1 | signoff extracts wire resistance only where a cell's netlist holds devices, so the wires-only crosstalk fixture was judged on capacitance alone (about 1e-6 µV) | the fixture's own 1 pF MiM loads: its lvs matches (2 devices, 5 ports) and its pex holds 9 resistors of wiring; `signoff run signoff/primitives.toml`: worst 20.3 µV at ff, 0 °C, 1.98 V (16.2 to 20.3 µV over 18 points); second simulation `tests/cases/shield_rc_ladder.sp`: 3.1 µV at the load with the shield tied at x = 0 only, as the bench ties the fixture (0.73 µV tied at both ends, as in the path) | covered; signoff's figure is about 6 times the ladder's: its netlist spreads each net's capacitance over four of its pieces by name, not by place, which puts 15 of P's 20.5 fF to SHIELD on the MiMs' bottom-plate pieces (the victims follow them), and lumps the route's shield into one piece 1.85 Ω from the port, where the ladder spreads it along the route; both are pessimistic, and every figure is far under 200 µV |
