Design review
=============

This document carries every case of the design review of the first architecture (R1 to R12)
and of a second review of the revised plan (N1 to N6), each with its fix and the test or run
that covers it, and the cases found while the primitives were built (P1 to P5). Only the
primitives are built so far, so most cases of the reviews name the part that will carry their
test, which has not run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - A resistive dump in the sign cell's 0 state took half of the baseband current on even
       codes, and code 0 gain fell to about -18.5 dB against the -16 dB row.
     - The 0 state is open, as in the paper's Figure 5, and the gain budget comes from the
       switch-level model.
     - sign_cell is drawn with no dump and passes LVS against its schematic in ``signoff run
       signoff/primitives.toml``. The gain row of the phase bench will carry the case and has
       not run. The study deck of N1 gives
       -12.60 dB at code 0 with open sign cells.
   * - R2
     - high
     - On odd codes I and Q share the load in the same quarters, so each pair saw about 61 Ω
       against 178 Ω on even codes, and code 1 delay fell to 0.68 to 0.83 of code 0.
     - Odd codes use only the small segment of each sign cell, about 60 Ω. Calibration picks a
       bank code per corner and per code parity, the envelope row is judged on codes 0 and 1,
       and the model carries both loadings.
     - sign_cell is drawn with segments of 10.8 and 97.2 µm on their own enables and passes LVS
       in ``signoff run signoff/primitives.toml``. Its ``sign`` bench gives 66.1 Ω with segment 0
       alone and 7.80 Ω with both at tt after extraction. The envelope_delay row of the delay bench and the calibration will carry
       it and do not exist yet. The study deck gives 2.53 ns at code 0 and 2.61 ns at code 1
       with 60 Ω segments, and 0.85 ns at code 1 with 6 Ω.
   * - R3
     - high
     - The bank could not reach 2.5 ns at fast_cold, because the output network and the gap
       shorten τ by 10 to 15%, and its first step was 7.7%.
     - C_d is about 15 pF per pair, and C_unit and N_fixed come from the switch-level model at
       all three corners.
     - cmim_array is the bank with C_unit of 0.9006 pF and N_fixed of 13. Its ``bank`` bench
       gives 0.9035 pF a unit at tt on the extracted layout, and
       ``tests/test_cmim_array.py`` holds each group to its units times the hand figure within
       2%. The final C_unit and N_fixed come from the switch-level study of release 0.2. The
       calibration and the envelope_delay row at fast_cold with the bank_unit_halved fault
       have not run.
   * - R4
     - high
     - A four-phase 25% up-conversion leaves the third harmonic at 1/3 (9.5 dB), and the output
       capacitor bought little rejection for its cost in gain and flatness.
     - Only the down-conversion phases keep a gap. The switch-level study of release 0.2 sizes
       gain, flatness and the third harmonic together at every corner and must find a point
       with margin before layout.
     - The third_harmonic row of the phase bench, read as in N1, not built. The study deck
       gives 9.54 dB at code 0 and 9.29 dB at codes 3 and 7 with plain 25% phases.
   * - R5
     - high
     - Plain AND gates overlap at 0.6 V, and 10 ps of overlap cut the code-0 delay by 11% and
       gain by 0.9 dB.
     - Break-before-make gates for the down-conversion phases, and the binding down_phase_gap
       row.
     - down_gap_ps of the supply bench, with the clock path of release 0.2. Not built.
   * - R6
     - high
     - With a tone on the LO and mirror pairs around it, LO feedthrough and a 5% resistance
       error in one path read as large flatness.
     - No tone on the LO. Tones with equal starting phases and a second run turned by 90°,
       tested on a planted image and a planted feedthrough. The tone offsets are now those of
       N3.
     - The delay bench and the measurement tests. Neither is written.
   * - R7
     - medium
     - The phase bench's 8 ns slots separated nothing at a 1 MHz offset, so with
       sign_cell_swapped the error read 11.6°, and each parity change biased gain by 0.7 dB.
     - Three runs at input phases of 0°, 90° and 180° solve the wanted response, image and
       feedthrough at the carrier and its third harmonic. Even codes run first, slots follow the
       measured settling, and a binding 30 dB image-rejection row comes from the same runs.
     - The phase bench, the sign_cell_swapped fault and the image-separation test. Not built.
   * - R8
     - medium
     - The common offset taken on Fourier phases, which are negative for a lag, read 180° for
       a good design, and the quadrant test put even codes 0.8° from a boundary.
     - φ_k is the lag, stated once for benches and model. Model agreement counts codes more
       than 22.5° off once the offset is removed, plus the sign of the mean step. Tests put a
       code 0.1° either side of a boundary.
     - The measurement tests and the model_phase row. Not written. The study deck steps by 45°
       of lag per code and is 0.7° off at codes 2 and 6.
   * - R9
     - high
     - CI time came to 145 minutes on 8 cores with a finger-by-finger extraction, and to 49
       minutes merged with four corners.
     - Sign-off on the merged extraction, fixed simulated time per bench, eight mismatch
       samples, and CI corners tt, slow_hot and fast_cold, with slow_cold moved to the
       crossings. The first delay-element issue records the seconds per simulated ns and every
       bench's wall time.
     - The finger merge and its one comparison bench, and that first issue. None has run. N4
       adds crossing runs outside CI, and N6 adds 90 ns of supply bench to CI.
   * - R10
     - medium
     - A ring of full cmim dummies around the bank took the area to 0.11 to 0.13 mm².
     - One shared array with narrow dummy strips, and the smaller C_d of R3.
     - cmim_array has a ring of 2 µm dummy strips and takes 16123 µm² in ``signoff run
       signoff/primitives.toml``, so the I and Q banks come to 0.032 mm². The layout checker
       reports an array without its strips in
       ``tests/test_check.py::test_mim_array_with_strips_on_three_sides_is_reported`` and
       ``test_mim_array_of_full_units_only_is_reported``, and finds nothing on the built array in
       ``tests/test_cells.py::test_checker_finds_rings_and_dummies`` and ``make check``. The
       stretch area row of the delay element has not run.
   * - R11
     - medium
     - A quarter-width up-conversion switch costs about 0.4 dB, so the gain row misses
       mixer_switch_quarter.
     - The design is not made worse. That fault stays listed as a miss, and a second fault with
       the same patch aims at the image-rejection row.
     - The mixer_switch_quarter and mixer_switch_quarter_image faults with the phase bench. Not
       built.
   * - R12
     - low
     - ngspice accepts a current source on a node that does not exist, so a misspelled start-up
       kick lands on a floating net.
     - The kicked net is labelled in the top cell and named in the bench from that label.
     - The divider start-up in every delay-element bench, with the clock path of release 0.2.
       Not built.

Second review
-------------

The study runs are short, use ideal switches wherever the kit's devices are not needed, and sign
nothing off. Each prints its figures when run from the project's root with the command shown.
The rules that they led to are in the design note "Delay element", in the section named in
brackets.

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 30 30

   * - Id
     - Severity
     - Failing case
     - Fix or rule
     - Covered by
   * - N1
     - high
     - In a balanced four-phase path the third harmonic follows the conjugate of the input, so
       it lies wholly in M3 and W3 is zero. A rejection read as \|W1\| / \|W3\| is then
       unbounded and passes the 10 dB row, and a test on one 25% mixer, where W equals M, does
       not notice.
     - The rejection is \|W1\| / (\|W3\| + \|M3\|), tested on an ideal four-phase I/Q path
       in place of one mixer (Phase bench).
     - ``python3 studies/review/signal_path.py``: at code 0 \|W3\| / \|W1\| is below 1e-15
       and \|M3\| / \|W1\| is 0.333, so the old reading exceeds 300 dB where the figure is
       9.54 dB. One mixer gives W1 = M1 and W3 = M3. The phase bench of release 0.2 will carry
       it.
   * - N2
     - high
     - Nothing sets the 0 V common mode that the switches rely on. Floating signal nodes charge
       up through gate leakage, and a stage biased at 0.6 V pulls them up, where the switch
       resistance rises many times and gain and delay leave their limits.
     - Bleed resistors from out_p and out_n to vss, RF ports coupled outside the block, and
       benches with a floating source and load (Common mode).
     - ``python3 studies/review/switch_resistance.py``: 54 µm at tt is 11.5 Ω with its channel
       at 0 V, 131.5 Ω at 0.6 V with the gate at 1.2 V, and 281 Ω with the gate at 1.14 V.
       ``python3 studies/review/common_mode.py``: a floating path settles at 1.10 V without the
       resistors and at 0 V with them. ``signal_path.py`` puts their cost at 0.04 dB. Every
       delay-element bench will carry it.
   * - N3
     - high
     - Delay tones at ±5 and ±10 MHz give pair delays centred at -7.5, 0 and +7.5 MHz, so the
       bench never sees the channel edges. It reads a 6% tilt as 4.5%, which passes the 5%
       row, and the first-order curve as 1.2% for 2.4%.
     - Tones at ±5 and ±15 MHz, pairs centred at -10, 0 and +10 MHz, and flatness read from the
       parabola through the three pair delays (Delay bench).
     - ``python3 studies/review/delay_tones.py``: a pair's delay equals the mean group delay
       across it to 1e-19 s. The new tones read the tilt exactly, but their three points alone
       read 4.70% for 5.33% with the pole 5 MHz off the carrier, and the parabola reads 5.24%.
       The window holds whole cycles of every tone. ``signal_path.py`` gives 2.50% true, 1.26%
       by the old tones and 2.49% by the new at code 0. The delay bench of release 0.2 will
       carry it.
   * - N4
     - medium
     - The crossings run only the supply bench, which has no RF input, and slow_cold is not a
       CI corner of the delay element, so the signal path never runs there.
     - At each crossing the block calibrates its bank codes and runs the supply, phase and
       delay benches, outside CI (Crossings).
     - ``python3 studies/review/switch_resistance.py``: the switch is 11.78 Ω at slow_cold,
       between 9.70 Ω at fast_cold and 14.45 Ω at slow_hot, so the signal path's resistances
       are bracketed but the clock path at slow_cold is not. The crossing runs of release 0.2
       will carry it.
   * - N5
     - low
     - The stretch gain_spread row allows 1 dB "with amplitude trim", but the plan has no trim,
       and odd codes sit 5.5 to 5.7 dB below even codes, not about 3 dB.
     - No trim. An even-code attenuation within 1 dB of the odd codes would put code 0 near
       -17.3 dB, below the binding gain row, so the bench reports the spread as built and the
       stretch row stays a known miss (Odd codes and gain spread).
     - ``python3 studies/review/signal_path.py``: even codes at -12.60 dB, codes 1 and 5 at
       -18.08 dB, codes 3 and 7 at -18.29 dB. A 200 Ω odd-code segment lifts them only to
       -17.1 dB and stretches code 1 delay to 6.3 ns. The phase bench of release 0.2 will carry
       it.
   * - N6
     - medium
     - The clock port accepts 0.3 to 0.6 V peak differential, but no bench states its clock
       amplitude, and the supply rows cannot tell a divider that runs at the wrong rate.
     - Phase and delay benches at 0.3 V, the supply bench at 0.3 and 0.6 V, and no supply
       figures unless LO0 has exactly half the clock's periods (Supply bench).
     - ``python3 studies/review/clock_rate.py``: on the supply budget the 12 mA row passes a
       stopped divider and any LO rate up to 3.16 GHz. The supply bench of release 0.2 will
       carry it.

Mirrors and HBT pair
--------------------

These cases came up while the mirrors, the HBT pair and their benches were built.

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 30 30

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - high
     - The switch row placed devices 1 µm apart and gave each a dummy gate of its own length on
       both sides. With the mirrors' 2 and 4 µm gates, a dummy would reach into the next device's
       Activ and form a transistor.
     - Neighbours are spaced by two dummy gates, their Gat.d space to Activ and the poly space
       between them. The switch cells keep their old spacing, which is wider.
     - ``signoff run signoff/primitives.toml``: DRC is clean and LVS matches 5 devices in each
       mirror. The switch cells were rebuilt and compared shape by shape with the previous
       build, with no difference. That comparison is not a test.
   * - P2
     - high
     - The mirror's systematic error comes from channel-length modulation, because the
       reference drain sits at its gate voltage and the output at vdd/2. NMOS units with a W/L
       of 10, whose gate sits well below 0.6 V, gave 5.8 to 6.1% at fast_cold in
       ``python3 studies/mirror/unit_sizes.py``.
     - Units of 12 µm / 4 µm (NMOS) and 40 µm / 2 µm (PMOS), with the NMOS gate near 0.6 V.
       The same study gives -1.50 to 0.98% for the NMOS unit over the four corners.
     - The nmos_mirror_ratio and pmos_mirror_ratio rows at all four corners, worst -1.549% at
       slow_hot after extraction, and the crossings in ``doc/crossings.md``, worst -1.965% with
       mismatch at slow_cold.
   * - P3
     - medium
     - With a plain linear nulling loop, Newton settled at one slow_hot sample of the pair bench
       on a wrong solution, with base_p lifting a saturated collector, and printed 2221 mV.
     - The loop is clamped to ±50 mV of input.
     - The pair bench at all four corners and 40 samples each on the schematic, with no
       railed point, and ``tests/test_pair_bench.py``, where the loop and an open-loop sweep
       agree within 0.1 mV.
   * - P4
     - medium
     - The kit's DRC deck knows an npn13G2 by its labels on the TEXT layer. With the labels
       stripped, as for the Magic devices, it reported 24 nSDB.e errors.
     - The kit cell keeps its labels.
     - DRC of hbt_pair in ``signoff run signoff/primitives.toml``.
   * - P5
     - low
     - The architecture's guard_ring_removed fault leaves the ring out of the HBT pair, but the
       fault of the first release took it from the switch row.
     - guard_ring_removed now patches hbt_pair, and switch_guard_ring_removed keeps the switch
       row's case.
     - Both faults in ``signoff run signoff/primitives.toml``, each caught with "no closed
       guard ring".
