# Chopper switch and bias mirror

## Chopper switch

The chopper is a set of transmission gates on each side of the integrator's virtual ground,
driven by PHI and PHIB. It carries the Gm copy's current, a few tens of nanoamps, so we size
it for on-resistance and nothing else. A wider switch only adds charge at every chip edge.

The virtual ground stays within 0.8 to 1.0 V of ground, about VCM = 0.9 V, and there both
devices of the switch sit close to threshold. The NMOS sees its source near 0.9 V, so body
effect lifts its threshold to about 0.88 V, and the PMOS threshold is about 0.93 V. The
on-resistance therefore peaks inside the range, near 0.85 V at 1.62 V, and at 1.98 V the worst
point is the top of the range. The bench (`xschem/tb_tgate_ron.sch`) sweeps the input over
0.8 to 1.0 V in 1 mV steps with A and B at ±1 mV around it, and prints the worst
on-resistance (`ron_kohm`) and where it was (`ron_worst_vin`).

The former chopper size, 1/2 µm, read 206.2 kΩ at 0.855 V at ss, 0 °C, 1.62 V, over the
200 kΩ limit. The chopper is now `tgate_n1p5_p3p0_l0p15` (1.5/3 µm, L = 0.15 µm).

| condition | 1/2 µm (kΩ at V) | 1.5/3 µm (kΩ at V) |
|---|---|---|
| ss, 0 °C, 1.62 V (worst) | 206.2 at 0.855 | 130.4 at 0.865 |
| tt, 0 °C, 1.62 V | 79.0 at 0.858 | 50.7 at 0.868 |
| ss, 0 °C, 1.80 V | 45.4 at 0.956 | 28.0 at 0.969 |
| ff, 85 °C, 1.98 V (best) | 2.43 at 1.000 | 1.52 at 1.000 |

The 1.5/3 µm figures are from `signoff run -j 2 signoff/primitives.toml` (extracted, 18
points). The 1/2 µm figures are from `signoff sim` on a copy of the bench that places the
1/2 µm cell.

### Charge injection

We estimate the channel charge of each device as W·L·Cox·(Vgs − Vth) at an input of 0.9 V,
with Vth taken from the ngspice operating point (schematic netlist) and Cox = 8.33 fF/µm²
for the NMOS (toxe 4.148 nm). The PMOS is below threshold at 0.9 V in both sizes, so its
channel holds almost no charge.

| condition | size | NMOS Vgs − Vth | NMOS channel charge | PMOS Vsg − \|Vth\| |
|---|---|---|---|---|
| tt, 27 °C, 1.8 V | 1/2 µm | 0.003 V | 0.004 fC | −0.015 V |
| tt, 27 °C, 1.8 V | 1.5/3 µm | 0.024 V | 0.046 fC | −0.025 V |
| ff, 0 °C, 1.98 V | 1/2 µm | 0.202 V | 0.25 fC | −0.019 V |
| ff, 0 °C, 1.98 V | 1.5/3 µm | 0.227 V | 0.43 fC | −0.029 V |

The resize costs about 1.7 times the channel charge at ff, 0 °C, 1.98 V, because the wider
device also has a slightly lower threshold. The gate overlap grows with the width as well. A
gate edge of VDD couples about 0.38 fC through the overlap of the new switch, where the old
one coupled 0.25 fC (NMOS 0.245 fF/µm and PMOS 0.052 fF/µm, opposite in sign). Even if all
of the 0.43 fC reached the 1 pF integrating capacitor, it would be 0.43 mV against a full
scale of about 0.82 V. In the chopper it mostly cancels, because at every PHI edge one switch
at each virtual-ground node turns off as its partner turns on and takes up the charge. What
is left is the mismatch of the two switches and the skew of their edges.

## Bias mirror

The transconductor takes its two copies from a common-gate divider, so no mirror carries
signal in the path. The mirror that the library's rows measure is the path's bias mirror,
`mirror_id_n_w0p5_l20p0_r1x1x1x1_u4`. It takes the 1 µA IBIAS reference into a
diode-connected NMOS and gives three 1 µA branches, one each for the Gm, OTA A and OTA B,
which scale them in their own mirrors. The four branches use 4 µA of the 10 µA bias budget.

The outputs' drains sit at 0.9 V in the path, while the reference's drain sits at its own
gate voltage, so channel-length modulation shows up as a ratio error. We keep it small in two
ways. L is 20 µm, the longest that the kit's nfet_01v8 models cover. The device is 2/20 µm
(four fingers of 0.5 µm), which puts the reference's gate at 0.81 to 0.89 V at 1 µA, close to
VCM. The former 1:1:1 at 4/2 µm read +3.5 % with its outputs at 0.9 V.

| corner | ratio error (worst output) | reference Vgs |
|---|---|---|
| tt, 0 / 85 °C | 0.041 / 0.042 % | 0.855 / 0.848 V |
| ss, 0 / 85 °C | 0.008 / 0.010 % | 0.888 / 0.885 V |
| ff, 0 / 85 °C | 0.082 / 0.081 % | 0.823 / 0.812 V |

The supply does not change these figures, since the drains are held at 0.9 V (`signoff run
-j 2 signoff/primitives.toml`, extracted, 18 points).

### Mismatch

The kit models mismatch as a threshold shift of 3.356 mV·µm over the square root of each
instance's area, times a geometry factor on delvto (1.455 for a 0.5 × 20 µm finger). The
extraction holds one instance a finger, so a finger has σ(Vth) = 1.54 mV and a device of four
fingers 0.77 mV. With gm/Id = 6.0 /V at tt, Pelgrom gives σ = 6.0 × √2 × 0.77 mV = 0.66 % for
output 1 against the reference.

| source | mean | σ | mean ± 3σ |
|---|---|---|---|
| `signoff run -j 2 signoff/primitives.toml`, 40 samples at tt | 0.086 % | 0.73 % | −2.12 to +2.29 % |
| `tests/mirror_ratio.test`, its own 40 samples at tt | 0.018 % | 0.82 % | |
| Pelgrom, from the kit's constants | | 0.66 % | |

The two 40-sample figures differ because the test extracts the cell itself and the devices
draw their samples in another order, and 40 samples give σ within about 11 %. The stretch row
asks for 1 % at 3σ, which this mirror misses. At a fixed current in strong inversion σ falls
only as 1/L, whatever W/L is chosen, so 1 % would need about twice the length, two 20 µm
devices in series a finger, which the generator does not draw. For a bias current 2 % at 3σ
is far below the process spread that the blocks must take anyway.
