Design review
=============

This document carries every case of the design review of the first architecture (R1 to R12)
and of a second review of the revised plan (N1 to N6), each with its fix and the test or run
that covers it, the cases found while the primitives were built (P1 to P5), and a review of the
delay element's design point (D1 to D12), the clock path's cases (C1, C3 to C5, D2 and K1 to K9),
a review of the divider (V1 to V7), a review of the bank's unit and fixed group (B1 to B9),
the fourth review's cases (F1 to F5), the probe's findings on the second phase generator (E1 to
E5) and a review of that generator (G1 to G8).
Only the primitives, the models and the clock path's schematic are built so far, so most cases of
the reviews name the part that will carry their test, which has not run.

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
     - ``tests/test_model.py::test_review_deck_figures`` holds the switch-level model, which
       carries both loadings, to the review deck's -12.60 and -18.08 dB. In the switch-level
       study a 10.8 µm odd segment is almost all switch, so at equal C_d code 1's delay moved by
       1.295 times from fast_cold to slow_hot against 1.196 for code 0
       (``python3 studies/signal_path/levers.py``). The first design point gave both segments
       32.4 µm in series with rppd, 213.9 Ω on segment 0 and 50 Ω on segment 1, and the built
       sign_cell has 4.5 and 1 units of one 50 Ω rppd shape. With its extracted paths of 253.3 and
       76.5 Ω at tt, ``python3 studies/signal_path/design_point.py`` puts code 1 within 1.1% of
       code 0 at the calibrated codes of all three corners. The envelope_delay row of the delay
       bench and the calibration will carry it and do not exist yet.
   * - R3
     - high
     - The bank could not reach 2.5 ns at fast_cold, because the output network and the gap
       shorten τ by 10 to 15%, and its first step was 7.7%.
     - C_d is about 15 pF per pair, and C_unit and N_fixed come from the switch-level model at
       all three corners.
     - ``python3 studies/signal_path/design_point.py`` sets C_unit to 0.3515 pF, a 15.25 µm
       square, and N_fixed to 17. Codes 0 and 1 then reach 2.423 to 2.577 ns at the calibrated
       codes of tt, slow_hot and fast_cold, with steps of at most 5.67%, and 2.422 to 2.578 ns
       with cmim 10% either side of nominal. slow_hot uses code 0 and fast_cold code 7, so the bank
       had no room to spare (D1). The built delay_bank has 9 fixed units of 0.56 pF, chosen for
       room by ``python3 studies/signal_path/bank_room.py``, and with its extracted figures
       ``design_point.py`` calibrates codes 0 and 1 to 2.450 to 2.566 ns at the three corners.
       cmim_array keeps the first cut's 0.9006 pF unit and N_fixed of 13 as its own signed-off
       instance. The calibration and the envelope_delay row at fast_cold with the
       bank_unit_halved fault have not run.
   * - R4
     - high
     - A four-phase 25% up-conversion leaves the third harmonic at 1/3 (9.5 dB), and the output
       capacitor bought little rejection for its cost in gain and flatness.
     - Only the down-conversion phases keep a gap. The switch-level study of release 0.2 sizes
       gain, flatness and the third harmonic together at every corner and must find a point
       with margin before layout.
     - ``python3 studies/signal_path/levers.py`` compares the levers at three corners. Plain
       25% phases with real edges give 8.83 dB at the worst corner. The design point stretches
       the up-conversion phases to 27% and puts 50 Ω of rppd in each even path, and
       ``design_point.py`` gives 11.80 dB worst at slow_hot with code 0 at -14.63 dB.
       ``python3 studies/signal_path/transistor_level.py`` gives 12.68 dB or better on codes 0
       and 1 with the kit's switches (D12). The third_harmonic row of the phase bench is not
       built.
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
     - ``tests/test_measure.py::test_codes_either_side_of_agreement`` puts two codes 0.1° either
       side of the boundary, ``test_step_of_other_sign_counts_every_code`` and
       ``test_eight_codes_stepping_back`` count a design that steps the wrong way, and
       ``tests/test_model.py::test_codes_step_by_45_degrees_of_lag`` finds no disagreement
       between the two models. A lone code needs about 25.7° to count, because the common
       offset takes up an eighth of its deviation. ``test_lone_code_past_agreement`` keeps that
       as a listed miss. The model_phase row is not built.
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
       signoff/primitives.toml``. delay_bank draws the same array with its switches in 10990 µm²,
       so the I and Q banks come to 0.022 mm². The layout checker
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
       9.54 dB. ``tests/test_model.py::test_four_phase_path_reads_the_staircase_limit`` reads
       9.542 dB through ``dryphase.measure`` on the model's four-phase path, and
       ``test_single_mixer_image_and_third_harmonic_by_hand`` gives W1 = M1, W3 = M3 and 1/3 on
       one mixer. ``tests/test_measure.py::test_balanced_staircase_third_harmonic`` holds the
       measurement to 20 log10 3. The phase bench will carry it.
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
       by the old tones and 2.49% by the new at code 0.
       ``tests/test_measure.py::test_parabola_off_the_carrier`` reads the true flatness of a
       parabola with its vertex 5 MHz off the carrier through ``dryphase.measure``. The delay
       bench will carry it.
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
       -18.08 dB, codes 3 and 7 at -18.29 dB. At the design point odd codes sit 4.0 to 4.3 dB
       below even codes. ``python3 studies/signal_path/gain_spread.py`` finds 3.96 dB at best,
       with an ideal even-code attenuation that leaves code 0 at -15 dB, so the stretch row
       stays a known miss. The locked pending list takes no row of ours for it.
       The phase bench will carry it.
   * - N6
     - medium
     - The clock port accepts 0.3 to 0.6 V peak differential, but no bench states its clock
       amplitude, and the supply rows cannot tell a divider that runs at the wrong rate.
     - Phase and delay benches at 0.3 V, the supply bench at 0.3 and 0.6 V, and no supply
       figures unless LO0 has exactly half the clock's periods (Supply bench).
     - ``python3 studies/review/clock_rate.py``: on the supply budget the 12 mA row passes a
       stopped divider and any LO rate up to 3.16 GHz. The clock bench of
       ``signoff/clock_path.toml`` runs at 0.3 and 0.6 V, prints half_rate, and prints no supply
       current unless every LO0 period lies within 2% of twice the clock's and their mean within
       0.5%. ``tests/test_divider.py`` and ``tests/test_clock.py`` plant LO0 at half the clock, at
       a free-running 2.21 GHz and at one cycle more in the record, and the planted fault
       divider_unclocked fails the half_rate row. The delay element's supply bench will carry
       the same check.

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

Design point
------------

The design point of the switch-level study changes the plan: stretched up-conversion phases,
rppd in series with the sign-cell segments, exclusive segments, a smaller unit and more fixed
units. A review given only the specification, the plan and the design note's section "Design
point" reran the figures and worked these cases in the switch-level model. It ran no transistor
level and read nothing else of the project. It worked on the point before its down-conversion
gap went from 12 to 16 ps, and reran every figure of the section as it then stood. D12 came
from the transistor-level check that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 30 30

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - D1
     - high
     - The bank has no room at the corners. slow_hot calibrates to code 0 and fast_cold to
       code 7, so any further shift of delay goes straight to the output. Up-conversion window
       ±4 ps, 30 ps edges, threshold ±0.05 of the supply, rppd ±10%, or node capacitance ±30%
       each take a calibrated delay past ±4%, and some pairs of them past the envelope_delay
       row.
     - The bank is chosen again for the largest margin to the specification's ±10% over tt,
       slow_hot, fast_cold and the six crossings, each with the clock bench's measured windows
       and edges, with the window at both ends of its ±4 ps tolerance and at the measured window
       ±4 ps, and with the extraction's increment. 9 fixed units of 0.56 pF keep 5.82 points,
       where the bank that the clock path left misses by 7.2 points at fast_cold. The ends are
       still used, slow_hot and slow_cold at code 0 or 1 and fast_cold at code 7, but with the
       measured windows at 1.0% long and 2.0% short. The bank stays 3 bits.
     - The table "Codes 0 / 1 with the measured windows" in the design note "Delay element",
       section "Baseband cells", printed by ``python3 studies/signal_path/bank_room.py``. The
       calibration and the envelope_delay row will carry it on the block.
   * - D2
     - high
     - The up-conversion window has no tolerance and no bench observes it. The worst third
       harmonic falls by about 0.2 dB for each picosecond that the window is short, and 8 ps
       short, which is plain 25% phases, fails the third-harmonic row.
     - The design note now gives the window as 110.2 ps ± 3 ps for the clock path. The supply
       bench should print the up-conversion window and overlap, which is for the clock path's
       issue.
     - ``design_point.py`` prints the window 8 and 4 ps short and 4 ps long: 9.86, 10.73 and
       12.69 dB against 11.80 dB, and 2.771 ns at slow_hot when 8 ps short.
   * - D3
     - high
     - With 12 ps at 50% and 15 ps edges the down_phase_gap row had 4.1 to 4.9 ps of margin,
       which a few picoseconds of skew would use up.
     - The gap is now 16 ps at 50%, 8.1 to 8.9 ps below 0.3 V, for 0.11 dB of gain.
     - ``design_point.py`` and the gap row of ``levers.py``.
   * - D4
     - medium
     - mixer_switch_quarter_image is no longer caught. A quarter-width up-conversion switch,
       modelled as its differential pair at 2.5 times the resistance, left 35.5 dB of image
       rejection at slow_hot, and 30.35 dB at four times. The odd-segment rppd dilutes the
       imbalance.
     - The design is not made worse. The fault stays in signoff/pending as an expected miss,
       as mixer_switch_quarter already is for the gain row.
     - The reviewer's model run. The fault runs with the phase bench.
   * - D5
     - medium
     - The plan has even codes keep segment 0 on. Built that way, the even path falls from 76
       to 57.5 Ω at tt and fast_cold code 0 reaches only 2.113 ns at code 7.
     - The design note makes the segments exclusive by parity, and the transistor-level deck
       drives them so. The built sign_cell has its rppd and schematic, and its bench turns one
       segment on at a time. A decoder test that one segment is on comes with the delay
       element's schematic.
     - ``studies/signal_path/transistor_level.py`` with exclusive_segments at 1, and the sign
       bench of ``signoff run signoff/primitives.toml``. The decoder test is not written.
   * - D6
     - medium
     - The plan calls equation (5) the model of the model_delay row. At the point it runs 6 to 9%
       long on even codes and 25 to 26% on odd codes, so the row would fail on code 1.
     - The model_delay row's pending reason now says that its bench compares with the
       switch-level model.
     - ``design_point.py`` prints both models. The model_delay row will carry it.
   * - D7
     - medium
     - The two 32.4 µm segments were scaled from different extracted figures, 842 and 714 Ω·µm.
       With segment 1 at segment 0's figure, fast_cold code 0 fell to 2.354 ns, 5.8% short.
     - Every switch took switch_quad's extracted 752 Ω·µm, and the point was balanced again.
       The rebuilt sign cell's segments with their rppd are now extracted, 76.5 and 253.3 Ω at
       tt, 4.6 and 2.1% above the figures scaled from switch_quad, and the point as built takes
       them at each corner.
     - ``signoff sim signoff/primitives.toml sign`` and ``python3
       studies/signal_path/design_point.py``.
   * - D8
     - medium
     - The 50 and 205 Ω resistors can drift apart in ratio, because end resistance does not
       scale with sheet resistance. Odd rppd 10% low against even, with node capacitance 30%
       high, put fast_cold code 1 at 2.214 ns.
     - Both resistors are built from one rppd unit of 5.5 µm by 0.79 µm, 50 Ω at tt, one unit on
       segment 1 and 4.5 units on segment 0, so their ratio holds. The extracted paths, switch
       and rppd together, are 3.31, 3.22 and 3.35 times apart at tt, slow_hot and fast_cold,
       which the switches' own spread sets.
     - ``signoff sim signoff/primitives.toml sign``, and ``tests/test_switch_bench.py``, which
       holds both paths to the switch and the rppd by hand.
   * - D9
     - low
     - The plan's third-harmonic table came from a model with zero threshold and contradicts
       the levers table, for ramped edges in particular.
     - The design note's levers table replaces it. The plan is not ours to edit.
     - ``python3 studies/signal_path/levers.py``.
   * - D10
     - low
     - The plan's budgets speak of up-conversion phases driven apart and 2 × 18 pF of bank,
       and edges given from 0 to 100% cannot be measured on a real waveform.
     - The design note gives the edges also as 20 to 80%. The clock path's issue redoes the
       driver budget for overlapping phases. The bank is now at most 2 × 8.31 pF.
     - The design note's clock table.
   * - D11
     - low
     - Small slips: the first cut's even path in the levers was 97.2 µm alone, where the plan
       uses both segments, and two figures were rounded wrongly.
     - Mended. The first cut's even path is 108 µm.
     - ``levers.py``.
   * - D12
     - medium
     - At transistor level the design point's code 0 third harmonic sits 0.87 to 1.03 dB above
       the switch-level model, past the 1 dB agreement at fast_cold by 0.025 dB. Before the
       model carried the live segment's capacitance, code 1 also sat 0.66 to 0.76 dB below the
       model and its delay 3.3 to 3.9% short.
     - The live segment's on-state and its terminal behind the rppd now sit on the path node,
       which brought code 1 within 0.29 dB and the delay within 1.2%. For code 0 none found.
       Channel capacitance switched with the clock, the kit's conductance curve, a threshold
       moved by the nodes' -40 mV and node capacitance 30% either way each moved both codes the
       same way. The model errs low on code 0, the safe side of the third-harmonic row, and the
       case stays a listed miss.
     - ``python3 studies/signal_path/transistor_level.py``, and with ``--first-cut``, where both
       codes agree within 0.49 dB.

Clock path
----------

The plan's third review found C1 to C5 before the clock path was drawn. Once ``clock_phases``
existed, a review given only the specification, the plan and the schematics worked the cases K1
to K8 by hand calculation and its own ngspice runs. It read the first drawing, whose converters
had a 100 µA tail and whose down-conversion gap was one inverter delay. The present drawing
changed the converter (K1), the stretch (K2, K6) and the down-conversion phases (K3). Since the
divider joined the phase generator in ``clock_path``, the bench starts at clk_p and clk_n, and
each row gives what ``signoff run signoff/clock_path.toml`` and its crossings printed with the
divider, unless it says that ideal sines stood in for it.

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 30 30

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - C1
     - high
     - 20 ps edges into 54 µm switches cost more current than the block may draw.
     - The point was chosen again with 27 µm switches, 30% windows and edges of up to 40 ps. The
       model holds -15.00 dB and 11.63 dB at all three corners there.
     - ``python3 studies/clock_path/drivers.py`` and ``point.py``. The phase generator draws
       13.16 mA at tt against 9.0 mA, and the whole clock path 14.76 mA against the block's 12 mA,
       so neither current row is met (listed under clock_path in signoff/pending).
   * - C3
     - high
     - slow_hot calibrates to code 0, the bank's end. A window 3 ps short, still inside the
       clock's own tolerance, puts it about 3% longer with no code left, and the bank was to be
       chosen without the clock's measured windows.
     - The bank was chosen after the clock path, from the windows and edges that its bench
       measured at each corner and crossing with 0.3 V of clock, and again with the window at
       118.4 and 126.4 ps and 4 ps either side of the measured one. With 9 units of 0.56 pF
       slow_hot's code 0 sits 1.0% long with the measured 117.7 ps windows and 4.2% long at
       113.7 ps, the worst of the 45 cases.
     - ``python3 studies/signal_path/bank_room.py``, the design note "Delay element", section
       "Baseband cells".
   * - C4
     - medium
     - The plan had the clock switch the divider's tails, taken from nmos_mirror, whose 12 µm by
       4 µm unit has its output gates tied together. Such a tail can neither follow 4.9 GHz nor
       take two clocks in antiphase, so the latches would free-run.
     - ``clocked_tails`` gives each latch two tails of 48 µm by 0.26 µm with gates of their own
       and 0.33 kΩ of rppd under each, the clock through a 17 µm cmim and the bias through
       10.4 kΩ of rppd from a replica of their length. The block's 50 µA reference feeds the
       replica directly. The divider follows the clock from 0.07 V at every corner and
       crossing, and without it its outputs free-run at 2.46 to 4.32 GHz.
     - ``signoff run signoff/clock_path.toml``, rows half_rate and divider_skew, and the planted
       fault divider_unclocked, whose tails lose their clock and fail half_rate.
       ``python3 studies/clock_path/divider.py`` outside CI.
   * - C5
     - medium
     - A window made of a rise delay less a fall delay moves at sf and fs, and slow_cold has the
       least headroom.
     - The divider meets C5. It divides from 0.03 V of clock at slow_cold, where its emitter node
       comes down to 0.149 V, and from 0.05 V or less at every corner and crossing. The phase
       generator does not. Its windows were meant to start and end on rising converter outputs,
       but they follow the converters' duty cycle (K7), and the converters follow the divider's
       swing. With 0.3 and 0.6 V of clock the window is 136.1 and 138.2 ps at sf and 128.1 ps at
       fs with 0.6 V, where with 0.3 V a down-conversion pulse stops short of 80% of the supply.
       The gap is -6.6 and -30.3 ps at slow_cold. The wcs and bcs passives move the window by up
       to 7 ps, through the divider's loads.
     - ``signoff sim signoff/clock_path_crossings.toml clock --samples 0`` for the whole path and
       ``python3 studies/clock_path/divider.py`` for the divider alone, both outside CI.
   * - D2
     - high
     - The up-conversion window had no tolerance and no bench.
     - The bench prints each window, and the row up_window holds it to 122.4 ± 4 ps. Not met:
       97.6 to 139.6 ps over corners, crossings and both clock amplitudes.
     - ``signoff run signoff/clock_path.toml``, row up_window.
   * - K1
     - high
     - At slow_hot the first converters never switched. Their 2 µm PMOS diode put the mirror
       node at 0.42 V and the input pair in triode, and the output stayed between 0 and 0.39 V.
     - The tail is now four units, 200 µA, with an 8 µm pair and 4 µm loads, and the converters
       switch at every corner and crossing run.
     - ``signoff sim signoff/clock_path.toml clock``.
   * - K2
     - high
     - A narrow pulse loses about 20 ps in each stage of a driver at slow_hot, so the first
       drawing's up-conversion pulses died there.
     - late is now three inverters after prompt, so the window leaves the NAND wider and the
       driver takes it back down, and the driver's first two stages are larger. The up-conversion
       phases reach the gates at every corner, at 112.1 ps at slow_hot. Forming the window in the
       last stage, which the review proposed, would cost current that the block does not have.
     - The same bench.
   * - K3
     - high
     - The first drawing's down-conversion gap was one inverter delay and read -8.3 ps at tt and
       -17.6 ps at fast_cold at 0.3 V.
     - Each down-conversion phase is now on while the up-conversion phase of its angle is the
       only one on, so the gap is the up-conversion overlap. Not met: 15.8 ps at tt and 3.2 ps at
       fast_cold with 0.3 V of clock, but -48.9 ps at slow_hot with 0.6 V, where the
       up-conversion windows shrink to 97.6 ps.
     - ``signoff run signoff/clock_path.toml``, row down_gap.
   * - K4
     - high
     - The first drawing drew 10.74 mA at tt, with 4.0 mA in converters, buffers and gates
       against a budget of 1.2 mA.
     - None yet. The present drawing draws 13.16 mA at tt and 13.96 mA at fast_cold at 1.2 V,
       with 8.47 mA in the drivers at tt.
     - ``signoff run signoff/clock_path.toml``, rows current and supply_current.
   * - K5
     - high
     - Three mismatch seeds of the first drawing moved the up-conversion windows from 81 to
       136 ps, because a window is the difference of two converters' delays of about 167 ps.
     - None yet. Faster converters would shrink it. In the present drawing 4 of the 8 samples at
       tt lose a down-conversion pulse, and the others show skews of up to 6.1 ps and 9.4 ps. The
       divider's own I and Q stay within 2.61 ps of quadrature on the same samples.
     - ``signoff run signoff/clock_path.toml``, the mismatch rows.
   * - K6
     - medium
     - The window of the first drawing was 105.1 to 112.7 ps over corners and process, with a
       stretch of one inverter delay.
     - The stretch is now three inverters less the driver's loss, and the windows are 97.6 to
       139.6 ps, wider in spread than before.
     - The crossings and the bench.
   * - K7
     - medium
     - The converters' duty cycle reaches the switches once it passes 75% less one inverter delay
       over the period.
     - Not met. With ideal sines of 0.3 V in place of the divider, the converters ran at 61% at
       tt, 41% at slow_hot and 65% at fast_cold, and late's three inverters took about 100 ps at
       tt and 147 ps at slow_hot. So at tt each window
       starts on the next converter's falling output, and at slow_hot it ends on its own
       converter's falling output. No row holds the duty cycle.
     - Probes of prompt, late and the NAND's output in the bench's tt, slow_hot and fast_cold runs,
       outside CI.
   * - K8
     - low
     - Every tail and the divider's 1:4 output hang on the one reference gate.
     - None needed. The reference gate moved by under 1 mV at tt in the review's run.
     - The review's run.
   * - K9
     - high
     - The converters' duty cycle reaches the windows (K7), and late cannot be both short enough
       for slow_hot's 41% and long enough for the overlap that the down-conversion gap needs.
     - None in this drawing. One scratch try took prompt from a NAND latch, set by a pulse on its
       own converter's rising output and reset by the opposite converter's pulse, with late one
       inverter after prompt. On the bench it gave windows of 126.0 ps at tt and 125.6 ps at
       fast_cold, but gaps of only 0.4 and 2.1 ps and 15.21 and 16.96 mA. At slow_hot the latch ran
       at 69%, because its reset reaches prompt through one NAND more than its set, and no
       up-conversion pulse reached the gates. A latch with equal set and reset paths, sized for
       current, is the next try.
     - The scratch runs only. Not in the tree.

Divider
-------

Once ``divider`` and ``clock_path`` existed, a review given only the requirements, the plan and
the schematics worked the cases V1 to V7 with its own ngspice decks of the divider, its bias
branch and the four converters as load, before it read the design note. Those decks are not in
the tree. It found no case in which the divider fails to divide. It divided at exactly half the
clock at every corner and crossing, with a 4.8 and a 5.0 GHz clock, with 100 fF more on each
output, with no kick or a kick of the other sign, and after a 60 mV supply step.

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 30 30

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - V1
     - high
     - The tails take the clock on their gates and their current rises faster than the gate
       voltage, so the swing and current follow the clock's amplitude. The swing goes from
       0.327 to 0.609 V at tt and from 0.352 to 0.722 V at fast_cold between 0.3 and 0.6 V of
       clock, and the current with the bias branch from 1.59 to 2.38 mA at tt. The converters
       follow the swing.
     - Each tail has 0.33 kΩ of rppd under it, so its current follows the gate nearly linearly
       and the latch's two tails trade current instead of both gaining it. The tails are 48 µm
       wide to keep their gain, and the loads 0.75 kΩ. With the bias branch the divider draws
       1.21 / 1.31 mA at tt and 1.21 / 1.33 mA at fast_cold at 1.2 V with 0.3 / 0.6 V of clock,
       and swings 0.290 to 0.426 V at every corner. No clock input buffer is needed.
     - ``python3 studies/clock_path/divider.py``, and ``signoff run signoff/clock_path.toml``
       at 0.3 and 0.6 V, row supply_current, once the clock path feeds divider_bias from ibias.
   * - V2
     - medium
     - I and Q take most of the image-rejection budget under mismatch. The review's
       sensitivities and the kit's mismatch figures put one sigma near 1 ps, about 0.9°, and
       three sigma near 3° against about 3.6° that the 30 dB row leaves the whole path.
     - The divider_skew_mismatch row holds I and Q to 3 ps on 8 samples at tt and is met at
       2.61 ps. The 3 ps is our own figure and is not derived from the image-rejection row yet.
       Loads of four times the area would halve their part.
     - ``signoff run signoff/clock_path.toml``, row divider_skew_mismatch.
   * - V3
     - low
     - Without a clock the divider free-runs with its outputs at 2.59 GHz at slow_hot and 3.23 GHz
       at tt, with enough swing for the converters, so the block would run off the carrier
       without a sign.
     - None. The specification asks for no clock detector, and the block needs its clock.
     - ``python3 studies/clock_path/divider.py``, the runs with no clock.
   * - V4
     - low
     - The bias branch draws 0.25 mA, of which 200 µA only turns the current round, against
       0.2 mA for all bias. At slow_hot the nmos_mirror's output has 0.254 V across it against a
       Vdsat of 0.329 V, so its units give 44.8 µA instead of 48.7 µA and each tail idles at
       221 µA instead of 245 µA.
     - The divider takes the block's 50 µA reference straight into its replica, so the PMOS
       diode and the mirror's output are gone and the bias branch draws 50 µA. The replica has
       an rppd source resistor of six times the tails', so each tail idles near 300 µA.
     - ``python3 studies/clock_path/divider.py``, whose current includes the 50 µA.
   * - V5
     - low
     - The ibias node carries about 7 pF of gate, so after a 20 ns supply ramp the bias settles in
       about 150 ns. With the clock running and no kick the divider locks by 57 ns at tt and
       68 ns at slow_hot.
     - None. The specification sets no wake-up time.
     - The review's power-up runs.
   * - V6
     - low
     - A clock driver that steps its common level from 0 to 0.6 V in 100 ps puts 0.39 V on the
       tails' gates, which decays with about 6 ns through the bias resistors. For about 25 ns the
       divider draws up to 5.4 mA and slips phase, and then recovers.
     - None. The clock port is AC coupled and carries no such step in normal operation.
     - The review's transient runs.
   * - V7
     - low
     - The slow_cold crossing of ``signoff/clock_path_crossings.toml`` uses typical passives. With
       wcs passives the emitter node comes down to 0.124 V with 0.6 V of clock and the free-running
       output to 2.775 GHz, and the divider still divides from 0.1 V.
     - The design note says which passives slow_cold uses. The wcs passives are run against tt
       transistors, as the plan asks.
     - The review's corner runs.

Bank
----

A review given only the specification, the plan and the design note's "Room in the bank" read
the study behind the bank's unit and fixed group, reran it and worked these cases in the
switch-level model. It ran no transistor level. The bank it read was 10 units of 0.5175 pF, and
B3 moved the choice to 9 units of 0.56 pF. The figures below are for the chosen bank unless the
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 30 30

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - B1
     - high
     - Flatness fails before the delay at the slow corners. At the calibrated code it reaches
       5.01% at slow_hot with a 113.7 ps window and 5.19% at slow_cold, past the delay_flatness
       row. No bank choice moves it much, and a 4-bit bank read 4.93 to 5.09% at slow_cold in the
       review's runs.
     - None in the bank. Flatness is set by the signal path, mostly by the capacitance on the RF
       node, and the study now prints it at the calibrated code of every case. The block's layout
       must keep the RF routing short, and the delay bench's delay_flatness row will judge it on
       the extracted block.
     - ``python3 studies/signal_path/bank_room.py``, the "worst flatness" lines.
   * - B2
     - high
     - Most of the RF node's increment, 20 of its 34 fF a side, is our allowance for routing, and
       each fF moves the calibrated delay by about -0.17% and flatness by about 0.05 points.
     - The study runs the chosen bank with the RF increment halved and 50% larger. It keeps 2.72
       and 4.26 points of delay margin, where 10 units of 0.515 pF keep 0.11 and 2.65, and
       flatness reaches 6.33% with the larger increment. The extracted block replaces the
       allowance.
     - ``bank_room.py``, the two RF cases at the end of its output.
   * - B3
     - medium
     - The window cases at 122.4 ± 4 ps do not bracket the measured windows, which already lie
       outside that tolerance at slow_hot (117.7 ps), slow_cold (116.3 ps) and fast_cold
       (127.1 ps). slow_hot's code 0 fails flatness about 3 ps shorter and the delay row about
       8 ps shorter.
     - The study adds the measured window ±4 ps at every corner and crossing, 45 cases in all.
       The choice moved from 10 units of 0.5175 pF, which then keep 3.75 points, to 9 units of
       0.56 pF, which keep 5.82.
     - ``bank_room.py``.
   * - B4
     - medium
     - The transistor-level deck ran up to 4.4% shorter than the model. With the reviewed bank
       of 10 units of 0.5175 pF, its switches and the rppd's temperature coefficient, a model
       4.4% long takes fast_cold's code 1 from -4.8% to -9.0% at bank code 7.
     - None in the bank. The calibration picks codes on the block itself, so a model error moves
       only the code, except at an end. With the chosen bank fast_cold's code 1 sits at -2.0%
       with the measured windows and -3.7% with them 4 ps long. A fourth bit is a question for the
       plan.
     - The calibration and the delay bench, which do not exist yet.
   * - B5
     - medium
     - The calibration has no clock-amplitude axis. With the windows measured at 0.6 V of clock and
       the 0.3 V codes held, slow_hot's code 0 runs 23.2% long, slow_cold 7.9% and tt 4.3%.
     - None in the bank. The clock path must hold its windows over the clock's amplitude, which
       its up_window rows at 0.3 and 0.6 V already ask and do not meet yet.
     - ``signoff run signoff/clock_path.toml``, rows up_window, listed under clock_path in
       signoff/pending.
   * - B6
     - low
     - The study lumps the bank and leaves out its switches, which shorten code 7 by 0.4 to 0.5%.
     - The design point's run carries each corner's switch as the delay_bank bench measures it.
     - ``python3 studies/signal_path/design_point.py``.
   * - B7
     - low
     - The study scales rppd by the sheet resistance alone, without the kit's temperature
       coefficients.
     - The design point's run takes the sign cell's path resistance at each corner from its
       bench on the extracted layout, which carries them.
     - ``design_point.py``.
   * - B8
     - low
     - The bank switches' drains, about 25 fF on one side, were missing from the increment.
     - Added. The bank now adds 50 fF a side.
     - ``bank_room.py``.
   * - B9
     - low
     - The cell figures in ``design_point.py`` were scaled from widths while its comment said
       they came from the cells' benches.
     - Replaced by the benches' figures.
     - ``design_point.py``.

Clock converter
---------------

The fourth review worked F1 to F5 on the plan of the second phase generator. F3 is on the
converters, and ``clock_converter`` is the part built for it.

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 30 30

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - F3
     - high
     - At slow_cold with 0.3 V of clock the self-biased first stage has a gain of about 1.5 at
       2.45 GHz, and the converters' duty went to 40 to 71%. Offsets between DC-coupled stages
       turn into edge shifts, and no mismatch was run.
     - A pre-amplifier on a mirrored tail ahead of AC-coupled self-biased inverters, with the two
       sides cross-coupled at two stages. The duty holds within 49.21 to 50.46% at every corner
       and crossing with both clock amplitudes. On 8 mismatch samples at tt it runs from 48.38 to
       50.85%, and the I and Q converters' rising delays differ by up to 7.97 ps, so the
       mismatch part is still open. Both converters draw 2.19 mA at tt against 1.2 mA.
     - ``python3 studies/clock_path/converter.py``, which runs ``signoff sim
       signoff/converter.toml converter`` at the corners and on the samples.

Second phase generator
----------------------

A transistor-level probe written apart from the project tried the second generator's structure
with ideal inputs and found E1 to E5. The fourth review of the plan worked F1 to F5 from it. F3
is in the section "Clock converter" above. A review given only the specification, the plan and
the schematics then worked G1 to G8 on its own decks. Each case below names the run that now
covers it.
The runs are ``signoff run signoff/clock_path.toml`` (the clock bench, three corners, both clock
amplitudes and 8 samples at tt) and ``signoff sim signoff/clock_path_crossings.toml clock
--schematic --samples 0`` (the crossings, outside CI).

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 30 30

   * - Id
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - E1
     - high
     - The up-conversion window may move further than ±4 ps. The probe put the range where the
       specification's rows hold at 109.7 to 148.9 ps with its long end at fast_cold.
     - Redone with our own deck and the cells as built: 109.6 to 145.1 ps, and the long end is
       code 0's gain at slow_hot. Our targets hold only from 114.7 to 117.2 ps, which leaves out
       the point's 122.4 ps, so the plan's 115 to 126 ps and its fast_cold long end are off.
       The windows stay at 117.6 to 140.0 ps everywhere, inside the specification's range, so no
       trim code was added.
     - ``python3 studies/clock_path/window_range.py``, and the rows up_window_short and
       up_window_long with their mismatch rows.
   * - E2
     - high
     - Converters biased at their own trip point lose their gain at slow_cold with 0.3 V of clock.
     - A pre-amplifier on a mirrored tail ahead of the AC-coupled inverters (F3). The phase
       signals switch at every corner and crossing.
     - Row converter_duty, and ``python3 studies/clock_path/converter.py``.
   * - E3
     - high
     - Like edges hold the quarter period, but the overlap moved 5.8 to 25.7 ps in the probe.
     - Both ends of an up window come from like edges through two gate paths of equal depth. The
       windows are 121.3 to 127.9 ps at the three corners and 117.6 to 140.0 ps on the samples.
       The ±4 ps target is missed and listed.
     - Rows up_window, up_window_short, up_window_long and their mismatch rows.
   * - E4
     - high
     - Tapered drivers lose narrow pulses at slow_hot.
     - Each window is formed in the second-to-last stage and driven by one inverter. Every gate
       reaches 91% of the supply or more at slow_hot.
     - Row gate_swing.
   * - E5
     - high
     - Break-before-make by timing fails below 0.3 V.
     - Each down window waits for the previous down driver's input to rise. The gap below 0.3 V
       is 9.4 to 23.2 ps at the corners and 12.90 to 13.77 ps on the samples.
     - Rows down_gap and down_gap_mismatch.
   * - F1
     - high
     - The down window ends on the up stretch's edge, and a trim of the up window eats the gap.
     - The interlock above. It reads the previous driver's input, one stage ahead of the gate,
       not the gate itself as the plan asks (G1).
     - Rows down_gap and down_gap_mismatch, and the crossings.
   * - F2
     - high
     - Stages of a taper have edges about as wide as the pulse at slow_hot.
     - As E4. The up edges are 47.8 ps at slow_hot against our 40 ps, listed.
     - Rows gate_swing and up_edge.
   * - F4
     - high
     - The budget is set at tt, but fast_cold with 0.6 V of clock binds.
     - The divider's current no longer follows the clock (V1), 1.29 mA at fast_cold with 0.6 V.
       The phase generator does not fit: the path draws 18.72 mA there against 12 mA, most of it
       in the converters and window gates (design note "Delay element", section "Attempts on the
       current").
     - Rows supply_current and path_current, listed.
   * - F5
     - high
     - The delay element's CI count.
     - Not this part's, it comes with the block's schematic. The clock bench's own share is the
       time of ``signoff run signoff/clock_path.toml`` in the design note.
     - None yet.
   * - G1
     - high
     - A review given only the specification, the plan and the schematics measured the path on
       its own decks at 17.68 mA at tt and 18.76 mA at fast_cold with 0.6 V of clock at 1.2 V.
       Ahead of the gates the converters, phase buffers and window gates draw three times what
       the drivers do, because each NAND drives its last inverter in one step and the buffers
       drive NAND inputs of up to 78 µm.
     - None in this work, and listed. The review proposes windows formed in the last stage from
       separate tapered pull-up and pull-down chains, per-corner driver segments and narrower
       up-conversion switches. Our attempts are in the design note, "Attempts on the current".
     - Rows supply_current, path_current and current.
   * - G2
     - high
     - The interlock reads the previous driver's input at the NAND's threshold, not the previous
       gate at 0.3 V, so the gap rests on how fast that gate falls. The review put 50 fF more on
       one down gate and the gap at tt fell to 4.0 ps, and with 150 fF it went to -7.2 ps at tt,
       -14.2 ps at sf and -13.3 ps at fast_cold.
     - None yet, listed. A sense of the gate itself cost the down window more than slow_hot could
       spare in our tries. The layout's real wiring on the down gates must be checked against
       this, and the bench's 20 fF estimate is the only load it holds now.
     - Row down_gap_loaded, with 50 and 150 fF more on the down0 gate. With 50 fF the gap is
       1.3 ps at fast_cold and 4.0 ps at tt, and at slow_hot down0 no longer reaches 80% of the
       supply. With 150 fF it is -13.3 ps at fast_cold and -7.2 ps at tt. Listed.
   * - G3
     - high
     - The up windows move with corner and there is no trim. The review measured 111.1 to 114.8 ps
       at slow_hot on the sizing before the stop PMOS went from 16 to 14 µm.
     - With the 14 µm stop PMOS the windows are 121.3 to 127.9 ps at the corners and 124.6 to
       130.8 ps at the crossings, inside the specification's range, so we added no trim. The
       ±4 ps target is missed and listed.
     - Rows up_window, up_window_short and up_window_long.
   * - G4
     - high
     - The windows are not built from rising converter outputs alone. An up window starts on one
       converter's output rising and stops on the other converter's complementary output
       falling, so each converter's rise and fall difference and its stage offsets reach the
       window. On 8 samples the review found 108.6 to 128.1 ps on the earlier sizing.
     - None yet, listed. On the sizing as built the samples give 117.6 to 140.0 ps, inside the
       specification's range, with up-conversion skews up to 5.65 ps against our 3 ps.
     - Rows up_window_mismatch, up_window_short_mismatch, up_window_long_mismatch and
       up_skew_mismatch.
   * - G5
     - medium
     - sf and fs move the windows apart by about 6 ps, which a per-corner code cannot see.
     - 4.3 ps between sf and fs as built, inside the specification's range.
     - ``signoff sim signoff/clock_path_crossings.toml clock``, outside CI.
   * - G6
     - high
     - The up edges miss 40 ps and the down edges 25 ps at slow_hot, and the gate swing has only a
       point or two over 90% there.
     - None, listed. Up 47.8 ps and down 26.8 ps at slow_hot with 0.6 V of clock, and the lowest
       gate top 91.3%.
     - Rows up_edge, down_edge and gate_swing.
   * - G7
     - low
     - The review forced down0 and down180 on at start-up with every phase signal high. The
       generator released after about 270 ps at tt and 370 ps at slow_hot and then ran in order,
       but at slow_hot down0 and down90 overlapped for 163 ps on the way. The interlock looks
       at the previous phase only.
     - None. The bench starts from its operating point with the divider's kick and finds every
       pulse in order from the first recorded period.
     - Row half_rate and the phase rows, at every corner.
   * - G8
     - medium
     - The phase signals' duty sits above 50% and drifts with corner, 51.3 to 52.6% in the review,
       because the stages after the converters' AC coupling are DC coupled.
     - None, listed. 1.28 to 2.59 points from 50% at the corners and 1.59 to 2.95 on the samples.
     - Rows converter_duty and converter_duty_mismatch.
