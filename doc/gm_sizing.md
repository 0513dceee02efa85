# Transconductor sizing

The transconductor turns the path's differential input into two matched output currents, one
for each integrator, at about 0.3 µS a copy. It is chopper-stabilised. An input chopper swaps
INP and INN on CHOP (800 kHz, edges on the chip grid), the core amplifies the chopped signal,
and each copy has its own un-chopper that swaps its two output currents back before they go
to the signal chopper at the integrator. Everything between the two choppers, which is all the
transistors of the core, has its offset and flicker noise moved to 800 kHz and its delay
turned into a gain. The sizes live in `design/sizes/gm.tcl`, written by
`tclsh design/gm_sizing.tcl` (`make sizing`), and the schematic and layout are to read them from
there.

## Topology

The input devices are an NMOS pair of 16 µm/0.5 µm a side on separate wide tails (4 µA each,
mirrored from IBIAS). A long NMOS in triode between the two sources sets most of the pair's
transconductance. Its gate VR comes from a replica: a diode-connected device of almost the
same shape carries 1 µA on a source node (SR) that a quarter-size copy of an input device holds
at the pair's source voltage. The triode's conductance then follows that of a saturated device
at 1 µA, so the Gm follows sqrt(µCox) instead of the threshold voltage. Because no DC flows
through the degeneration, the tails keep their headroom (the pair's sources sit at 0.25 to
0.26 V at every corner).

Each pair drain feeds a common-gate divider of 19 units (0.42 µm/2 µm, two fingers a unit).
Seventeen units go to VDD and one goes to each copy, so a copy gets 1/19 of the pair's signal
current. The shared source node carries about 0.8 µA, which keeps its pole near 5 ns. A PMOS
feed supplies the rest of each tail's current (2.8 µA), so the shares run at about 40 nA. Each
copy output has a PMOS source of two single-finger devices in series (0.42 µm/18 µm each, a
`tgate` with its NMOS held off), so it runs at a gm/Id of about 5.6 and adds little noise. Its
current is set by that copy's own CMFB, two NMOS pairs comparing the copy's outputs with VCM,
through a reference stack of the same shape.

The copies' delays match by construction, because both hang off the same divider node. What
can separate them is the un-chopper's clock arrival and each output node's wiring, which the
layout must keep within 0.25 ns.

| part | cell (generator, parameters) | role |
|---|---|---|
| input_p, input_n | `diffpair_cc -type n -w 1.0 -l 0.5 -nf 8`, both halves tied | one input device each (the library pair ties its sources, so each side is its own cell) |
| degen | `tgate -wn 0.42 -wp 0.42 -l 9.2`, ENB at VDD | triode degeneration between the sources |
| degen_ref | `tgate -wn 0.42 -wp 0.42 -l 10.0`, diode-connected | its replica at 1 µA |
| replica | `mirror_id -type n -w 1.0 -l 0.5 -ratio {1 1}` | holds SR at the pair's source voltage |
| tail | `mirror_id -type n -w 2.0 -l 4.0 -ratio {1 4 4 2 1}` | IBIAS, both tails, the replica's tail, the PMOS bias reference |
| pbias | `mirror_id -type p -w 0.5 -l 2.0 -ratio {16 16 8 8 16 16}` | I_D, VCG stack, CMFB reference, the OTAs' 1 µA bias inputs |
| pfeed | `mirror_id -type p -w 0.5 -l 2.0 -ratio {9 9} -unit 10` | both feeds (45 units of two fingers each, on pbias's gate) |
| divider_p, divider_n | `mirror_id -type n -w 0.42 -l 2.0 -ratio {8 9 1 1}` | the common-gate divider, 17 units to VDD and one share to each copy |
| vcg_upper, vcg_lower | `mirror_id` diodes | the divider's gate, one unit's Vgs above an input-like Vgs |
| source_{a,b}_{p,n,ref}_{hi,lo} | `tgate -wn 0.42 -wp 0.42 -l 18.0`, EN at VSS, ENB at the CMFB node | each copy's output sources and their reference, two in series |
| cmfb_* | `diffpair_cc -type n -w 0.5 -l 2.0 -nf 8`, four, and `mirror_id -ratio {8 1 1 1 1}` tails of 62.5 nA | each copy's output common mode against VCM |
| chop_in, unchop_a, unchop_b | four `tgate -wn 0.42 -wp 0.84 -l 0.15` each | the input chopper and the copies' un-choppers |

## What the script predicts

The script runs the core once a corner in ngspice (op, .ac at 121 kHz and 3 MHz, a DC sweep
of the differential input, .noise with each device's part at 1 MHz), with CHOP held and the
copy outputs held at VCM. Everything that depends on the chopping, the windows and the
record is worked out in Tcl on the integ record of `frame_timing.tcl`:

- Linearity is the window error of the DC curve over the record, the gain alone fitted.
- Delay is a first-order fit (pole and zero) to the two .ac phases, run through an exact
  model of the chopped path. With CHOP on the chip grid each CHOP edge costs 2·τ of charge,
  so a delay of τ is a gain of −4·f_CHOP·τ, and what remains is the window-edge residue plus
  whatever the clock budgets allow (PHI 2 ns behind CHOP, 0.25 ns between the copies).
- Noise is the core's differential output density. Its value at 20 MHz is weighted in closed
  form, and the difference from it, of either sign, is integrated in frequency up to 20 MHz,
  both against each window's transform of CHOP × PHI averaged over the 16 windows, from
  10 Hz.
- Offset uses the kit's mismatch law for the pair, the tails, the PMOS feeds, the shares and the
  output sources. Tail and feed mismatch are referred to the input through the pair's Gm, and the
  resulting output current is weighted by the chopped sign's window integral.

Output of `tclsh design/gm_sizing.tcl`:

| quantity | unit | tt | ss | ff |
|---|---|---:|---:|---:|
| Gm of a copy | µS | 0.312 | 0.265 | 0.351 |
| share DC | nA | 39.5 | 42.6 | 37.6 |
| share DC over the peak signal | ratio | 1.27 | 1.61 | 1.07 |
| integration cap (MiM corner) | pF | 1.000 | 1.115 | 0.890 |
| full-scale output, differential | V | 0.857 | 0.652 | 1.083 |
| integ record, rms | V | 0.360 | 0.274 | 0.455 |
| delay at 121 kHz | ns | 5.30 | 5.55 | 5.05 |
| delay, unchopped (one pole) | dB | −51.1 | −50.7 | −51.5 |
| gain from the delay, CHOP on the chip grid | % | −1.67 | −1.75 | −1.60 |
| delay, chopped, shared by both copies | dB | −61.3 | −60.9 | −61.8 |
| delay with 2 ns PHI skew and 0.25 ns copy mismatch | dB | −58.7 | −58.4 | −59.0 |
| distortion, chopped | dB | −71.0 | −71.1 | −60.8 |
| density at 1 MHz, differential | A²/Hz | 5.99e-26 | 6.58e-26 | 5.71e-26 |
| noise, white at the 20 MHz density | dB | −49.99 | −48.26 | −51.10 |
| noise, CHOP × PHI weight | dB | −50.61 | −48.78 | −51.83 |
| noise, PHI weight only (no CHOP) | dB | −47.24 | −45.54 | −48.48 |
| noise at 1 MHz CHOP | dB | −50.62 | −48.79 | −51.85 |
| shares' part of the noise | % | 67 | 67 | 67 |
| output sources' part | % | 15 | 15 | 16 |
| a share's noise against 2qI | ratio | 1.59 | 1.61 | 1.58 |
| input offset, one sigma | mV | 11.1 | 11.3 | 10.7 |
| output offset, chopped (record rms, one sigma) | mV | 3.44 | 2.77 | 4.09 |
| offset bench, 3 sigma (window from a CHOP edge) | mV | 4.95 | 3.99 | 5.89 |
| supply current with CMFB, bias and IBIAS | µA | 13.17 | 13.16 | 13.22 |

The Gm spread is 1.33 (ff over ss), and the full-scale output at ff is 1.083 V differential,
inside the OTA's swing headroom (1.125 V at ss, 1.164 V at ff) but not inside what its CMFB
holds (doc/ota_sizing.md, "Swing margin"). The density falls from 10 Hz to a minimum near
1 MHz and rises again above a few MHz, where the output stacks' middle node stops cascoding,
so the white figure taken at 20 MHz reads higher than the weighted one. The run takes 35 to
50 s (three ngspice runs, one thread, and the weighting in Tcl).

## The noise floor at ss

The shares and the output sources make up 82 % of the noise. A class-A share must carry more
DC than the peak signal at ff, where Gm is highest, and its channel noise in this kit's model
reads 1.6 × 2qI even at long L. At ss the share then runs at 1.61 times its own peak, while the
signal is 24 % lower, so ss reads −48.8 dB against the −50 dB share. That is where the
exploratory sketch E3 stood (−48.8 dB at ss, 1.40 spread), so the design matches it and does
not beat it. What it adds is a 5 ns delay with no lead (a first sizing with a 20 µm
degeneration had a 15 ns zero that doubled the PHI-skew error), 61 dB of distortion at ff, and
output sources that carry 15 % of the noise instead of about a quarter.
The script prints what each lever gives at ss:

| change | ss noise |
|---|---:|
| as sized | −48.78 dB |
| Gm spread held to 1.23 (ss Gm up, share DC as now) | −49.17 dB |
| share DC tracking Gm (ff's margin of 1.07 at every corner) | −50.17 dB |
| both | −50.57 dB |
| class-AB shares (quiescent a third of the peak) | −52.41 dB |

So the spread alone does not close the gap, while a share bias that follows Gm does, by
0.17 dB, and class-AB shares clear it by 2.4 dB. Neither is in this sizing: the share DC here
is the difference of a tail and a PMOS feed, both mirrored from IBIAS, and a current that
follows Gm needs a voltage to divide by, which the path has only as VCM. With everything else
in the path budget the row still predicts 47.8 dB at ss (`tclsh design/path_budget.tcl`),
because the other terms sit well under their shares.

## Path budget

Output of `tclsh design/path_budget.tcl` with the OTA sizes of `design/sizes/ota.tcl`:

| term | budget (dB) | tt | ss | ff |
|---|---:|---:|---:|---:|
| noise (Gm chip-weighted, OTA held, reset kT/C) | −50.0 | −50.52 | −48.68 | −51.76 |
| Gm distortion | −53.0 | −71.02 | −71.05 | −60.84 |
| delay left by CHOP (2 ns PHI skew, 0.25 ns copy mismatch) | −57.0 | −58.69 | −58.42 | −58.98 |
| A/B gain difference (MiM groups, 0.104 %) | −60.0 | −65.44 | −65.44 | −65.44 |
| static output offsets (0.3 mV allowed for the layout) | −61.0 | −61.91 | −59.53 | −63.95 |
| integrator: leak, settling, charge injection | −57.0 | −85.52 | −84.62 | −85.85 |
| sum | −46.8 | −49.50 | −47.83 | −50.24 |

Supply current is 120.6 µA against the 150 µA row: two OTAs at 53.69 µA each (their sizes
file, bias inputs included) and 13.22 µA for the transconductor, its bias and IBIAS.

## Risks for the schematic

- The ss noise misses its share by 1.2 dB, as above. The row holds only because the other terms
  are small; a schematic that adds noise in the shares or the output sources loses that margin.
- Under mismatch the chopped offset is large: the tails and the PMOS feeds refer about 11 mV to
  the input, and the shares add 5 to 6 nA of their own. That is 2.8 to 4.1 mV rms on the record,
  which reads about 40 dB on `integ_error_mismatch`. The offset bench's window from a CHOP edge
  weighs only 0.25 µs, so `output_offset` sees 4 to 6 mV (3σ) from the Gm before the OTA's own
  offset is added. Larger tails, feeds and shares cut it at the cost of node capacitance and delay.
- The divider's share fraction sets Gm and the share DC is the difference of two mirrored
  currents (4 µA tail less 2.8 µA feed), so a few percent of feed error moves the share DC by
  tens of percent. The schematic must check the share DC at every corner, with ff's margin over
  the peak (1.07 here) the one to watch for distortion.
- VR sits at 1.44 V at ss, leaving the PMOS that feeds the replica diode about 0.18 V at 1.62 V.
- The CMFB is modelled here by an ideal reference current. On the schematic its tails were
  raised from 42 to 62.5 nA, because with 42 nA the sources fell short of the shares at ss and
  the virtual grounds settled 54 mV low within every window, which cost 5 dB of window error
  (doc/gm.md).
- The output stacks' middle nodes lift the density above a few MHz; more capacitance there
  (wiring) moves that rise down towards the CHOP harmonics.
- The input devices are two separate `diffpair_cc` cells because the library pair ties its
  sources; their offset is chopped, but their layout should still be placed as a pair.
- The core was simulated with CHOP held; the chopper's own charge injection, the real CHOP
  edges and the frame cost of 800 CHOP edges are for the Gm bench on the schematic.
