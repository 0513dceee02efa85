# Path ports and timing

One path (`cspath`) takes a differential input, multiplies it by its chip sequence in two
overlapping windows at once and hands two held differential samples to the ADC of the next
release. The transconductor is chopper-stabilised: its input chopper and its two un-choppers
run on CHOP, a clock locked to the chip grid, so the transconductor's flicker noise, offset and
delay leave the band or turn into a plain gain. Every switch is a transmission gate, so every
digital control comes with its complement. The figures below come from
`tclsh design/frame_timing.tcl` (doc/timing.md), `tclsh design/gm_sizing.tcl` and
`tclsh design/path_budget.tcl`.

## Ports

| port | direction | level | what it does |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | 120.6 µA predicted at ff (two OTAs 107.4 µA, transconductor with its bias 13.2 µA); row 150 µA |
| INP, INN | analog in | common mode 0.9 V, full scale 200 mV peak differential | the transconductor's input, through the input chopper's gates |
| VCM | analog in | 0.9 V | the dump level of an idle copy, the CMFB reference of the transconductor and the OTAs; carries no DC from the divider, whose idle units go to VDD |
| IBIAS | current in | 1 µA into the pin | the only reference; tails, PMOS feeds and the OTAs' 1 µA bias inputs are mirrored from it |
| PHI, PHIB | digital in | VDD level | the chip sequence (200 kHz chip clock), driving both signal choppers at the virtual grounds |
| CHOP, CHOPB | digital in | VDD level | the stabilisation clock, 800 kHz, driving the input chopper and both un-choppers |
| INTA, INTA_B, INTB, INTB_B | digital in | VDD level | integrate (INTx high) and dump to VCM (INTx_B high) of copy A and B; the drawn chopper has no gate on INTx |
| RSTA, RSTA_B, RSTB, RSTB_B | digital in | VDD level | reset of integrator A and B in unity feedback; hold is INTx = RSTx = 0, in which the drawn chopper does not isolate the virtual grounds |
| OUTAP, OUTAN, OUTBP, OUTBN | analog out | ±0.54 V a side around the OTA's output common mode at full scale (1.083 V differential at ff) | the held samples of integrator A (even windows) and B (odd windows); the drawn OTA does not hold the full-scale swing about its output common mode |

## Timing at the pins

| quantity | value | why |
|---|---|---|
| chip | 5 µs, PHI changes on chip boundaries | the documents' prototype (S/T = 200 kHz) |
| CHOP | 800 kHz, 4 periods a chip, 0.625 µs half period | flicker is gone at 800 kHz as at 1 MHz (the ss noise reads −48.78 dB against −48.79 dB) with 20 % fewer edges a frame |
| CHOP phase | rises on every chip boundary, so every CHOP edge is on the chip grid | the Gm's delay then becomes a pure gain (−1.6 to −1.8 % here); a quarter period off the grid the error falls back below 40 dB |
| PHI against CHOP | PHI may lag CHOP's coinciding edge by at most 2 ns at the choppers, at every corner | with the copies' delay mismatch below, the delay term reads 58.4 dB at ss against its 57 dB share |
| CHOP at the two un-choppers | arrival matched within 0.25 ns | a copy's delay, un-chopper clock included, is a gain of 0.32 % a ns at 800 kHz; 0.25 ns apart is 0.08 % between the integrators |
| edges | 1 ns ramps, centred on their nominal times | as every control of the frame |
| integrate, dump, reset | Tc = 36.5 µs windows every 30.9 µs, reset 12 µs ending 0.5 µs before integrate, sample 10 µs after the window | doc/timing.md; every integrate follows a whole reset |
| offset window | the offset bench starts its window on a CHOP edge (weight 0.25 µs at 800 kHz) | the chopped offset's weight is largest there |

A frame holds 800 CHOP edges against 1000 at 1 MHz. The choice costs nothing measurable in
noise: at ss the chip-weighted noise reads −48.78 dB at 800 kHz and −48.79 dB at 1 MHz. The
chopped offset's record rms rises from 0.40 to 0.52 µs of weight (about 2.3 dB more output
offset under mismatch), while the offset bench's window weight halves. CHOP's load is twelve
minimum gates (input chopper and two un-choppers, about 20 fF of gate) plus its shielded route.

The un-chopper is a separate set of four gates at each copy's output, so only the copy's own
drain nodes (about 6 fF each) swap at the CHOP rate. The long wire from the transconductor to
each signal chopper swaps only where PHI flips. Together they leak 89 dB below the signal at
the OTA's 76 dB of gain. A signal chopper driven by PHI XOR CHOP would swap the long wire at
every CHOP edge, which is why it is not used.
