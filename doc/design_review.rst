Design review
=============

Each finding of the plan's reviews, and of our own runs on the library and the drawn blocks,
is kept here with the case that fails, how much it matters, what we changed (or why nothing),
and the test or run that covers it. A finding whose part is not built yet names the test or run
that will cover it, and its state says so. Severity is one of: breaks a row (a binding row fails
on a correct-looking design), false pass (a broken design would pass), false fail (a sound
design would fail), budget (CPU time or current), or usability.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - O1
     - Every dump, reset and hold switch is a transmission gate, but the path had no complement
       controls. A dump driven from HOLD or RST leaves a Gm copy open in the 0.5 µs dead time
       (about 30 mV on 1 pF, −28 dB).
     - breaks a row
     - Complementary control ports (INTx, INTx_B, RSTx, RSTx_B). The dump switch is driven by
       INTx_B, so the copy is never open.
     - ``tests/frame_timing.test`` 4.1, 4.2, 4.3, 4.3b, 4.3c; the integ bench
     - timing covered, integ bench not built
   * - O2
     - ``shield_crosstalk`` had no victim in any layout, so it read about 0 µV with or without
       the shield.
     - false pass
     - The fixture ``shield_xtalk_*`` carries a victim wire outside each shield, each ending on
       its own 1 pF MiM. The fault ``shield_removed`` deletes the shield from a copy.
     - ``[[fault]] shield_removed``; the row at 18 points; ``tests/shield_xtalk.test``
     - covered
   * - O3, L2
     - The short integ record reached 57 % of full scale, and seed 1 began with fifteen equal
       chips, so compression and chip-edge errors went unseen.
     - false pass
     - The record is a whole frame at 90 % of full scale or more, and seeds with a first-16
       run over 4 are refused.
     - ``tests/frame_timing.test`` 2.4, 2.5, 3.7, 3.8, 3.9; the integ bench
     - timing covered
   * - O4
     - The offset figure depended on the window by up to 8×.
     - false pass
     - One window with PHI held at +1 after a whole reset, starting on a CHOP edge (U3).
     - the offset bench; a hand check of I_os·Tc/C
     - not built
   * - O5
     - The three-tone set at 100 mV a tone overdrives the Gm, and full scale was quoted, not
       computed.
     - breaks a row
     - Full scale is the tones' sum, 200 mV peak differential. The timing script computes the
       largest window integral (2.747 µV·s).
     - ``tests/frame_timing.test`` 3.1, 3.3, 3.4, 5.1, 5.2
     - covered
   * - L1
     - Error and PSRR rows never see mismatch on a matched extraction, and window 0 started
       with no reset.
     - false pass
     - Stretch rows ``integ_error_mismatch`` and ``psrr_ac_mismatch``. A whole reset before
       window 0 in every record.
     - the two stretch rows; ``tests/frame_timing.test`` 4.4, 4.5, 4.6, 4.11
     - timing covered, rows not built
   * - L3
     - The chip rate is half the real band's Nyquist rate, so tones f and 200 kHz − f alias.
     - none for the path
     - The timing stays the documents'. The script prints the alias coherence, and the OMP
       study reports each tone's margin and repeats at 400 kHz chips.
     - ``tests/frame_timing.test`` 1.2, 5.6 to 5.9; the OMP study
     - timing covered, study not run
   * - L4
     - Register file: one falling edge closed the read latch and started precharge, WA and WD
       had to be held through the high phase, and an unwritten word could be read.
     - breaks a row
     - Inputs registered at the rising edge, precharge from a delayed clock, inputs changing
       0.3 ns after each rising edge, every word written before it is read.
     - the pattern bench at 18 points; a test of the read-latch margin
     - not built
   * - L5
     - Locked rows covered the OTA with the path, and schematic rows are judged as
       ``ROW/schematic``.
     - false pass
     - Locked rows name cells by generator prefix and block.
     - ``signoff lock`` in every run
     - covered
   * - B1
     - The path's transient benches cost at least three times the plan's CPU.
     - budget
     - CI runs the short form; the full conditions run by ``make characterise``. Each bench
       prints its frame cost.
     - CI wall time in every closing note
     - open until the path benches exist
   * - B2
     - Register-file runs and Liberty characterisation had no CI budget.
     - budget
     - Pattern at three corners in CI; Liberty by ``make views``; signoff's ``arcs``
       re-simulates the committed Liberty.
     - CI time; the one-arc test
     - not built
   * - B3
     - A 6-window record reads optimistic and depends on the seed (31 to 55 dB for one error
       that reads 40 dB over whole frames).
     - false pass
     - The error is taken over a whole frame of 16 windows.
     - ``tests/frame_timing.test`` 3.7, 6.2; the integ bench
     - timing covered
   * - B4
     - The noiseless transient cannot see noise (about −43 dB from the output branches).
     - false pass
     - The integ bench adds noise from ``.noise`` in two parts (see S2, G2, T3).
     - ``tests/gm_benches.test`` gm-hand-1.1 (the Gm's chip-weighted ``noise_db`` against the
       hand figure at tt, −50.46 against −50.61 dB); the integ bench
     - covered for the Gm, integ bench not built
   * - B5
     - Build steps far over three hours; the library's benches in no step.
     - budget
     - One generator and its bench an issue.
     - the issues themselves
     - covered for the library

Second review: the path, before it is built
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - S1
     - With an NMOS input pair and every node at 0 V, reset ties each input to its output at
       0 V. The pair stays off, the first-stage outputs rise to VDD and the PMOS second stage
       stays off, so the OTA latches. A bench started from a solved operating point never sees
       it.
     - breaks every path row
     - A start-up device that conducts only while the output common mode is low. Every path
       bench starts from VDD ramped from 0 V with every capacitor discharged.
     - ``tests/ota_sizing.test`` (the sized devices, flat, return to VCM from the latched
       state at tt, ss and ff, and a copy without the device stays latched);
       ``tests/ota_schematic.test`` ota-startup-latched-tt and ota-startup-gate; the start-up
       copy inside the ``ota_ac`` bench, which withholds the rows' figures unless it lands
       within 50 mV of VCM from a VDD ramp; the integ bench's ramp start
     - covered on the OTA schematic, integ bench not built
   * - S2
     - The plan weighted the integrator's output noise by the current weight
       \|Tc·sinc(πfTc)\|², which gives V²·s², so 2 mV rms of noise reads −100 dB.
     - false pass
     - Noise that passes through the chopper is taken as current at the virtual ground and
       weighted per window (G2). The OTA's own noise is added once as a sampled variance (T3).
     - ``tests/gm_sizing.test`` gm-noise-1.1 to 1.5; ``noise_db`` against the hand figure
     - weighting covered, bench not built
   * - G1
     - The planned mirror copies are slow. One pole of 10 ns reads 46 dB on its own, and the
       library's 1:1:1 mirror at 0.2 µA has 24 to 26 ns (38 dB).
     - breaks a row
     - The signal reaches the choppers through fast nodes only (a common-gate divider). With
       CHOP on the chip grid the delay turns into a gain, and the budget moves to the clocks
       (U2).
     - ``tests/gm_sizing.test`` gm-delay-2.1 to 2.8 (10 ns unchopped 45.6 dB, 3 ns 56 dB,
       3 ns chopped on the grid 68 dB, each against numpy); the Gm bench's ``delay_ns``
     - hand model covered, bench not built
   * - G2
     - Holding the chopper at +1 in the noise weight piles flicker onto low frequencies. The
       mirror's noise reads 6.8 dB high, so a path on budget fails.
     - false fail
     - Each window's own chip transform from a fixed f_low = 10 Hz, averaged over 16 windows.
     - ``tests/gm_sizing.test`` gm-noise-1.1 to 1.5 (white noise gives Tc·Si/(2C²) with
       either weight; 1/f reads lower with the chips)
     - covered
   * - G3
     - A reset that clamps both inputs and outputs to VCM runs the OTA open loop on its
       offset and leaves 0.3 to 0.5 V on the caps.
     - breaks a stretch row, eats swing
     - Reset in unity feedback (a switch across each cap).
     - ``tests/ota_schematic.test`` ota-reset-plant-3mv at tt, ss and ff (3.000, 2.999 and
       3.000 mV held after reset)
     - covered on the OTA schematic
   * - E1
     - A flipped-voltage-follower Gm with a 10:1:1 mirror met neither −52 dB of distortion nor
       of noise at all three corners, with 60 ns of delay.
     - risk to a row
     - Replaced by the common-gate divider and chopper stabilisation (E2, E3).
     - the Gm sizing script against the Gm benches
     - open

Review of the built library
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - P1
     - ``tgate_ron`` was measured at VDD/2, which is not the worst point of a 1:2 switch. At
       ss, 0 °C, 1.62 V the chopper's 1/2 µm switch reads 206 kΩ at 0.854 V.
     - false pass
     - The row takes the worst over 0.8 to 1.0 V, the bench sweeps the input, and the chopper
       switch is resized.
     - the row at 18 points (130.4 kΩ at 0.865 V at ss, 0 °C, 1.62 V for the new
       1.5/3 µm switch); ``tests/tgate_ron.test`` tgate-ron-worst-either-order
     - covered
   * - P2
     - ``mirror_ratio_error`` held every drain at the gate voltage with nominal models, so it
       read 8e-10 % and could catch only a wrong finger count.
     - false pass
     - The outputs are held at VCM, and the row's cell is the path's bias mirror. A stretch
       row prints the 40-sample mismatch.
     - both rows at 18 points (worst 0.082 %); ``tests/mirror_ratio.test``
       mirror-ratio-second, the mirror-ratio-skew cases, mirror-mismatch-pelgrom,
       mirror-mismatch-factor-two
     - error covered; the stretch mismatch reads 2.20 % at 3σ against 1 %
   * - P3
     - The ``tgate_ron`` hand check accepted a ratio of 0.5 to 2 while its hand figure read
       15 % low, so a bench that halved the resistance passed.
     - false pass
     - A tolerance that a factor of 2 either way fails.
     - ``tests/tgate_ron.test`` tgate-ron-second (against 1/(gds_n + gds_p) at the worst
       point, within 3 %) and tgate-ron-planted-factor-two
     - covered
   * - P4
     - Our own ring and route checks caught 16 of 26 harmful single-shape faults. A ring's
       port label moved off its metal and a 0.3 µm cut across a shield plane both survived.
     - false pass
     - Every ring and route size is judged by signoff's lvs inside a fixture that holds a
       device. The ring check confirms each port's node, and the route check reads the
       planes.
     - the fixtures at drc, lvs and pex (30 of 30); ``tests/layout/guardring.test``
       guardring-fault-m09 to m20, each by the ring check and by lvs on the fixture's copy;
       ``tests/layout/shield_route.test`` shield-fault-m30-plane-check and -fixture
     - covered, all six survivors caught
   * - P5
     - A designer's own size lands in our ``build/`` and fails the next ``rebuilt``, and a
       generated symbol needs a search path and a manual include.
     - usability
     - An output folder for one-off cells, symbols that bring their netlist, a user xschemrc
       and a README section.
     - ``tests/own_cell.test`` (a size built with ``make cell``, placed with kit symbols,
       netlisted by xschem and simulated; nothing lands in ``views/`` or ``build/views``)
     - covered

Third review: the revised measure
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - T1
     - A fitted time shift forgives a pure 60 ns delay (30.9 dB reads over 300 dB).
     - false pass
     - ``integ_error`` fits the gain alone. The time-shifted figure is printed for diagnosis
       only.
     - ``tests/gm_window_post.test`` gm-post-1.3 (a 60 ns input delay reads 30.08 dB with the
       gain alone fitted)
     - covered in the window post script
   * - T2
     - A fitted time shift also absorbs chopper timing faults of either sign.
     - false pass
     - No time shift in the row.
     - ``tests/gm_window_post.test`` gm-post-1.4
     - covered in the window post script
   * - T3
     - Chip-weighting the OTA's own output noise over-reads it by the sum of squared chip
       steps in a window (about 18×).
     - false fail
     - Chip weighting only for current noise that passes through the chopper. The OTA's and
       reset switches' noise is added once as the sampled hold-state variance with 2kT/C.
     - a behavioural integrator with white noise at the OTA input reads its sampled variance
       within 20 %
     - not built
   * - T4
     - Fitting on 16 windows biases the figure high (45.0 dB reads 45.56 dB).
     - false pass
     - The residual is scaled by N/(N − 1).
     - ``tests/gm_sizing.test`` gm-measure-3.1; ``tests/gm_window_post.test`` gm-post-1.5 (an
       uncorrelated 45.5 dB error reads under 46 dB on average over 200 seeds)
     - covered
   * - T5
     - One gain and offset for both integrators while other static errors count in full.
     - inconsistent measure
     - Only the gain is fitted. The budget holds the A/B gain difference (0.2 %) and static
       offsets (0.3 mV).
     - ``tests/path_budget.test`` budget-terms-2.1 to 2.4; the offset-planted OTA copy
       through the integ bench
     - budget covered, bench not built

Exploratory runs E2 and E3
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - E2
     - A low-delay Gm (degenerated pair into a common-gate divider) met the delay budget but
       read 42.3 to 45.6 dB with noise, because a class-A output share carries more DC than
       the peak signal and its flicker corner is near 50 kHz.
     - risk to a row
     - Chopper stabilisation removes flicker. Wide tails restore linearity.
     - the Gm sizing script's noise and linearity terms; ``tests/gm_benches.test``
       gm-target-3.1 to 3.3
     - open: see E3
   * - E3
     - With flicker removed and wide tails, the white floor at ss still reads −48.8 dB against
       the −50 dB budget.
     - risk to a row
     - A Gm-tracking bias or class-AB shares, chosen in the Gm sizing.
     - ``design/gm_sizing.tcl`` at ss (−48.78 dB); ``tests/gm_benches.test`` gm-target-3.3
       (the schematic reads −48.68 dB at ss), gm-plant-4.1 (CHOP 0.25 µs off the grid reads
       worse, 50.21 against 56.62 dB)
     - open: the ss noise misses −50 dB by 1.3 dB, a known miss; a Gm-tracking share bias
       (−50.2 dB in the hand analysis) or class-AB shares (−52.4 dB) is the next change

Fourth review: the chopper-stabilised transconductor
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - U1
     - A signal chopper driven by PHI XOR CHOP swaps the long Gm-to-chopper wire 69 times a
       window and leaks across the virtual grounds (57.5 dB at 20 fF).
     - breaks a row
     - Separate un-chopper gates at each Gm copy's output, and a C_p·f_swap/A term in the
       budget.
     - ``tests/path_budget.test`` budget-terms (leak 57.0 dB against the review's 57.5 dB);
       the integ bench with the wire as a lumped capacitor
     - budget covered, bench not built
   * - U2
     - With CHOP on the chip grid a delay is a gain of 0.4 % per ns a copy, so unequal copy
       delays are an A/B gain error, and PHI lagging CHOP by 10 ns reads 45.6 dB.
     - breaks a row
     - Copies' effective delays matched within 0.25 ns, PHI within 2 ns of CHOP, one CHOP net
       routed mirror-symmetric to both un-choppers.
     - ``tests/gm_sizing.test`` gm-delay-2.1 to 2.8; ``tests/frame_timing.test`` 4.14 to 4.18
       (every CHOP edge on the chip grid); ``tests/gm_benches.test`` gm-plant-4.3 (copy B's
       un-chopper clock 1 ns late adds 54.2 dB) and gm-plant-4.2 (PHI 10 ns behind CHOP)
     - covered, except gm-plant-4.2, a known miss: PHI 10 ns late reads 54.24 dB because the
       Gm's own 5.5 ns delay takes up that much of the lag (doc/gm.md)
   * - U3
     - At 76 CPU-s a chopped frame the CI table was three times short, and with CHOP the
       offset window must start on a CHOP edge.
     - budget
     - The frame cost is measured at the Gm bench. CHOP runs at 800 kHz (4 periods a chip),
       which removes flicker as well as 1 MHz does (ss −48.78 against −48.79 dB) with 20 %
       fewer edges.
     - ``tests/gm_sizing.test`` gm-noise-1.6, 1.7 (steering weight, offset window on a CHOP
       edge); ``tests/gm_benches.test`` gm-bench-2.1 (every run prints its frame cost: 85 to
       102 CPU-s a chopped frame of the Gm at reltol 1e-5)
     - covered for the Gm
   * - U4
     - The layout check named only PHI and PHIB, while CHOP and every net it drives switch at
       the virtual ground. 0.17 fF of differential coupling uses the whole offset budget.
     - false pass
     - The check takes its clock nets from the netlist. Faults delete a shield segment beside
       CHOP and beside an internal clock net.
     - the layout check's tests and faults
     - not built

Found while building the library
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - I3-1
     - The kit scales a device's mismatch by its subcircuit parameter ``mult``, not by the
       instance ``m``. A schematic netlist with ``m=8`` overstates mismatch by about √8.
     - false fail on a schematic
     - None in the kit. Extracted netlists, one device a finger, are right, and the mismatch
       rows run on them.
     - ``diffpair_offset`` on the extraction
     - open for rows judged on a schematic
   * - I4-1
     - The MIM array ties its dummy ring to B1, which adds about 100 fF to that bottom plate.
     - risk to the path
     - To be chosen in the path layout with ``-tie``.
     - ``cap_ratio_error`` (met with the tie in place)
     - open
   * - I5-1
     - signoff extracts wire resistance only where a cell's netlist holds devices, so a
       wires-only fixture was judged on capacitance alone.
     - false pass
     - The crosstalk fixture carries its own 1 pF MiM loads. At the same 100 ps step,
       signoff's figure is about 6 times a distributed ladder's (20.3 against 3.1 µV).
     - the fixture's lvs and pex; ``tests/cases/shield_rc_ladder.sp``
     - covered

Found on the drawn blocks
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 26 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - I26-1
     - The drawn chopper has no switch on INTx, so a dumped copy still feeds the virtual
       ground in hold.
     - breaks a row
     - Open: a gate on INTx beside each dump gate.
     - the integ bench
     - open
   * - I26-2
     - The OTA's CMFB pairs lose the output common mode well inside the swing headroom, so at
       full-scale output the lower output reaches VSS.
     - breaks a row
     - Open: a CMFB whose range covers full scale.
     - the integ bench
     - open
   * - I26-3
     - Under mismatch the transconductor's copies differ in gain, which chopping does not
       remove. Each share is one weak-inversion unit.
     - breaks a stretch row
     - Open: more area in the shares.
     - ``integ_error_mismatch``
     - open
