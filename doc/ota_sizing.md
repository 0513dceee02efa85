# The integrator's OTA: topology and hand sizing

Each integrator of the path uses one fully differential two-stage OTA with Miller
compensation. The OTA is sized by `design/ota_sizing.tcl` from gm/Id tables that
`design/gmid_tables.tcl` measures on the kit's own models, and every device and switch is a
cell of the primitive library. The script writes `design/sizes/ota.tcl`, which names each
device's generator, parameters and connections, so the schematic and the layout read the
same sizes. `make sizing` runs it and `make gmid` rebuilds the tables. The schematic drawn from these sizes, its benches and its figures at three corners are in the
note *The integrator's OTA: schematic and benches*.

## Topology

The first stage is an NMOS input pair (`diffpair_cc`) with its tail from the bias mirror and
PMOS loads. At 1.62 V a 0.9 V input common mode leaves too little room for a PMOS pair and
its tail, so the pair is NMOS. The second stage is a PMOS common-source pair (the driver)
with NMOS current sinks. The two drivers have separate gates, which a `mirror_id` cannot
give, so they are drawn as a PMOS `diffpair_cc` with its common source on VDD. A Miller
capacitor (`capmim_array`, two groups) joins each output to its first-stage output, with the
bottom plate on the output so its substrate capacitance lands on the low-impedance node.

All NMOS current sources copy one reference, the 1 µA that the path's bias block sends into
`IBIAS` (node NB). The reference is two fingers of 1 µm, so every NMOS source runs at
0.5 µA/µm and its size follows from its current. Every finger in the OTA is 1 µm wide, which
is the width of the gm/Id tables, so no width scaling enters the analysis.

The common-mode feedback is continuous and built from MOS only. Two NMOS pairs compare each
output with VCM. The output-side drains of both pairs meet in the diode of the load mirror
(CMO), which sets the current of the first-stage loads. The VCM-side drains meet in a second
PMOS diode (CMV). For a symmetric pair the sum of the output-side currents stays at one tail
current whatever the differential swing, so the loop reads only the common mode. When the
output common mode rises, CMO carries more current, the loads pull the first-stage outputs
up, and the drivers pull less.

### Start-up

With every node at 0 V the input pair is off, and the OTA can sit with its first-stage
outputs at VDD and its drivers off. We detect this state in the CMFB. When the outputs are
low, the VCM sides carry the whole CMFB current, about twice their share in operation. A PMOS
copy of CMV at 3/5 feeds node SU against a 1 µA sink from the bias mirror. SU rises only
when the VCM sides carry more than 5/3 of their normal current, which happens when the output
common mode is about 0.1 V below VCM. SU then turns on two NMOS devices that pull both
first-stage outputs down, the drivers conduct, and the outputs rise. In operation SU sits
below 50 mV and the start-up devices are off. The start-up devices act on both first-stage
outputs alike, so they move only the common mode.

### Reset

Reset is unity feedback through a transmission gate across each integrating capacitor
(`reset_p` from OUTP to INN, `reset_n` from OUTN to INP). The capacitors then hold no charge,
and the residual at the output after reset is the OTA's own offset.

## Ports

| port | function |
|---|---|
| INP, INN | inputs (the virtual grounds) |
| OUTP, OUTN | outputs, in phase with INP and INN respectively |
| VCM | output common-mode reference, 0.9 V |
| IBIAS | 1 µA bias current in (node NB, the reference diode) |
| RST, RST_B | reset controls, VDD-level, complementary |
| VDD, VSS | supply |

## Sizing

The script evaluates each device at each corner from its current density: a density gives
the gm/Id at that corner, and the tables give gm, gds, Cgg and Vdsat there. Currents are
fixed by the mirrors over the corners, so gm moves with the process while the current does
not. The loop gain is the two-stage half circuit with the Miller capacitor, solved on a
frequency sweep. The script picks the smallest Miller capacitor that gives 65° at every
corner and draws it as a unit size on a 0.1 µm step, so the capacitor shrinks the
unity-gain frequency as little as the phase margin allows. The MiM's corner values come from
the kit's cap parameters (low at ff, high at ss).

The output node carries the 1 pF of the `ota_ac` testbench, the drivers' and sinks' drains,
the reset switch, the CMFB gates and 20 fF of wiring. The phase margin in reset is worked
out with the output loaded by its own parasitics and the virtual ground (chopper and dump
switches, the Gm copy's output and the input pair's gates). The 1 pF open-loop case is the
harder one, so it sets the capacitor.

The swing is taken at 1.62 V for every corner's devices: the driver and the sink must each
keep Vdsat plus 50 mV. The swing needed is read from the transconductor's sizes file
(`swing_diff_v` in `design/sizes/gm.tcl`), and 0.92 V differential when that file is absent.
Offset is Pelgrom from the kit's own mismatch terms, read from its model files (the change
of `delvto` for one sigma of its `AGAUSS` draw); the kit models threshold mismatch only.
Noise is the white channel noise of the first stage, referred to the input, taken as
4kT·γ·gm with γ = 1.0 because the kit's models give about 1.6 × 2qI in weak inversion. The
noise held on the output is that density over the noise bandwidth of unity feedback
(π/2 times the unity-gain frequency); the reset switch's 2kT/C comes on top.

The script fails on a missed target and names the figure, its corner and the limit: gain
below 55 dB, phase margin below 60°, swing below what the transconductor needs, or more
than 55 µA (the message lists the branches). The 10 MHz unity-gain frequency is a stretch
target and is printed, not enforced.

### Predicted figures

Generated by `tclsh design/ota_sizing.tcl -markdown`:

| figure | unit | tt | ss | ff |
|---|---|---:|---:|---:|
| DC gain | dB | 77.0 | 76.2 | 77.5 |
| unity-gain frequency, 1 pF a side | MHz | 10.30 | 8.29 | 12.19 |
| phase margin, 1 pF a side | deg | 67.0 | 68.4 | 65.4 |
| phase margin in reset | deg | 78.5 | 78.8 | 78.1 |
| swing headroom at 1.62 V, differential | V | 1.150 | 1.125 | 1.164 |
| input noise, white, differential | nV/rtHz | 35.6 | 40.7 | 33.3 |
| OTA noise held on the output | uV | 143.0 | 146.7 | 145.7 |
| input offset, sigma | mV | 2.72 | 2.70 | 2.75 |
| slew rate | V/us | 6.9 | 6.1 | 7.9 |
| gm of a pair device | uS | 39.8 | 36.0 | 41.7 |
| gm of a driver device | uS | 328 | 287 | 356 |
| Miller capacitor | fF | 581 | 658 | 509 |
| start-up acts below VCM by | mV | 95 | 98 | 96 |
| supply current | uA | 53.6 | 53.6 | 53.7 |

| role | cell | connections |
|---|---|---|
| input_pair | `diffpair_cc_n_w1p0_l1p0_nf8` | DA XP, DB XN, GA INP, GB INN, S TAIL, B VSS |
| driver | `diffpair_cc_p_w1p0_l0p5_nf48` | DA OUTP, DB OUTN, GA XP, GB XN, S VDD, B VDD |
| sink | `mirror_id_n_w1p0_l1p0_r11x11_u4` | D0 OUTP, D1 OUTN, G NB, S VSS, B VSS |
| bias | `mirror_id_n_w1p0_l1p0_r1x4x1x1x1_u2` | D0 NB, D1 TAIL, D2 CMT1, D3 CMT2, D4 SU, G NB, S VSS, B VSS |
| load | `mirror_id_p_w1p0_l2p0_r1x2x2_u2` | D0 CMO, D1 XP, D2 XN, G CMO, S VDD, B VDD |
| cmfb_p | `diffpair_cc_n_w1p0_l1p0_nf8` | DA CMO, DB CMV, GA OUTP, GB VCM, S CMT1, B VSS |
| cmfb_n | `diffpair_cc_n_w1p0_l1p0_nf8` | DA CMO, DB CMV, GA OUTN, GB VCM, S CMT2, B VSS |
| cmfb_vcm | `mirror_id_p_w1p0_l2p0_r5x3_u2` | D0 CMV, D1 SU, G CMV, S VDD, B VDD |
| startup | `mirror_id_n_w1p0_l0p5_r1x1_u2` | D0 XP, D1 XN, G SU, S VSS, B VSS |
| reset_p | `tgate_n2p0_p4p0_l0p15_nf2` | A OUTP, B INN, EN RST, ENB RST_B, VDD VDD, VSS VSS |
| reset_n | `tgate_n2p0_p4p0_l0p15_nf2` | A OUTN, B INP, EN RST, ENB RST_B, VDD VDD, VSS VSS |
| miller | `capmim_array_2x2_g2_2_w11p9_l11p9` | T1 XP, B1 OUTP, T2 XN, B2 OUTN |

The supply current includes the 1 µA that arrives through IBIAS (key `bias_in_ua` in the
sizes file), so a path budget that also counts the bias block's output branches must take it
once. The second stage draws about 4 % more than its nominal 44 µA because its sinks sit at
VCM while the reference diode sits at its VGS, and the tail about 4 % less for the opposite
reason.

The sized devices are also run flat at transistor level by `tests/ota_sizing.test` (the
kit's models, no layout): open loop into 1 pF, start-up from the latched state with and
without the start-up devices, the start-up trip point and the input noise. The tests hold
gain within 3 dB, unity-gain frequency within 15 %, phase margin within 5°, the trip within
20 % and the noise floor within 35 % of the hand figures. The noise floor of the flat run
sits above the hand figure because it also holds the second stage, the CMFB and the tail of
the flicker noise.

## Risks left for the schematic

- **Unity-gain frequency at ss.** The stretch target of 10 MHz is met at tt and ff but not at
  ss, where the MiM is high and the pair's gm is low. More current is not available: the OTA
  draws 53.7 µA of its 55 µA. A MOS nulling resistor in series with the Miller capacitor
  would remove the right-half-plane zero and allow a smaller capacitor, but a triode device
  does not track 1/gm of the driver over the corners and needs its own check.
- **Swing margin.** The 1.125 V differential at 1.62 V is headroom only, the drivers and
  sinks each keeping Vdsat plus 50 mV. The CMFB pairs lose the output common mode well inside
  it. Each pair (1 µA tail, weak inversion) switches fully within a few hundred millivolts of
  VCM, and beyond that the sum of the output-side currents no longer follows the common mode,
  which drifts. At the transconductor's full-scale output the lower output reaches VSS and the
  gain falls below 55 dB (ff, 1.62 V). The script's swing check reads the headroom, not the
  CMFB's range. The top of the headroom is set by the driver's Vdsat (about 0.1 V in weak
  inversion), so it cannot grow much by sizing.
- **Offset goes straight to the output.** With unity-feedback reset, the OTA's input offset
  appears at the held output of every window of that integrator. σ 2.7 mV is far above the
  0.3 mV of static output offset in the error budget. Nominal rows see only the systematic
  offset of a symmetric layout, but the mismatch rows (`integ_error_mismatch`,
  `output_offset`) will read it unless the reset stores the offset, for example on a series
  input capacitor.
- **CMFB loop.** The common-mode loop runs through both stages and is not in the hand analysis.
  From the latched state the flat runs overshoot to 1.34 V and settle at VCM within 1 µs
  without ringing, but the schematic needs its own common-mode step.
- **Start-up near operation.** The start-up devices turn on about 0.1 V below VCM. A
  common-mode dip of that size at a reset or chopper edge turns them on briefly. They act on
  the common mode only, so this should not reach the data, but the integ bench is where it
  shows.
- **Parasitics by estimate.** Drain and switch capacitance are taken at 1 fF for each µm of
  finger width, and the MiM's bottom-plate capacitance is left out. Extraction will move the
  second pole, so the phase margin at ff (65.4°) has about 5° to give before the 60° limit.
- **Drain voltages.** The tables are measured at |VDS| = VDD/2. Devices that sit lower (the
  input pair at about 0.4 V) have lower gain than the tables say. The flat runs read
  0.8 to 1.7 dB below the hand gain, well above 55 dB.
