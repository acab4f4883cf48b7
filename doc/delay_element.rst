Delay element
=============

The delay element moves its RF input current down to baseband with a four-phase passive
mixer, delays it in an RC low-pass on the I and Q pairs, and moves it back up through four
mixers whose signs come from the sign cells, as in "Multi-band RF Time Delay Element Based on
Frequency Translation", sections II and III. Its sizes, ports and benches are planned in the
dryphase architecture. This note holds the design point that the switch-level study fixed, and
the rules that the block's cells and benches must follow beyond that plan. Each rule names the
case of the design review that it came from.

Design point
------------

The plan's first cut does not meet the third-harmonic row, and its odd codes cannot be
calibrated to 2.5 ns at every corner. The switch-level study in ``studies/signal_path/`` fixed
the sizes and clock timing below. It runs ``dryphase.model.SignalPath``, the switch-level model
of the whole path. Every switch takes the extracted on-resistance of switch_quad from the README,
per µm of width at each corner, and the bank's unit capacitance comes from the ``bank`` bench. Two properties
of the kit's switch go in as well. It conducts only from a fraction of the supply upwards, 0.406
of 1.2 V at tt, 0.447 of 1.14 V at slow_hot and 0.360 of 1.26 V at fast_cold
(``python3 studies/signal_path/gate_threshold.py``). It also hangs 0.65 fF/µm on its nodes when
off and 1.09 fF/µm on each side when on (``python3 studies/signal_path/node_capacitance.py``),
which at the design point puts 41, 188, 167 and 331 fF on each side of the RF, baseband, path
and output nodes. A path whose sign cell conducts carries 49 fF more, because its live switch is
on and sits on the path's side of its series resistor.

Each point was judged against targets that keep a margin on the specification at tt, slow_hot
and fast_cold. Code 0 gain must be -15 dB or better and the third-harmonic rejection of every
code 11 dB or better. At the best bank code for each corner and parity, codes 0 and 1 must lie
within ±4% of 2.5 ns, also with cmim 10% above and below nominal. The bank's step must be at
most 6% and the flatness of codes 0 and 1 at most 4%.

.. list-table:: Sizes
   :header-rows: 1

   * - Part
     - Plan's first cut
     - First design point
     - As built
   * - up-conversion switch
     - 54 µm
     - 54 µm
     - 27 µm
   * - down-conversion switch
     - 14 µm
     - 14 µm
     - 14 µm
   * - sign cell, segment 1 (even codes)
     - 97.2 µm
     - 32.4 µm in series with 50 Ω of rppd
     - 32.4 µm in series with one 50 Ω rppd unit
   * - sign cell, segment 0 (odd codes)
     - 10.8 µm
     - 32.4 µm in series with 213.9 Ω of rppd
     - 32.4 µm in series with 4.5 units, 225 Ω
   * - C_unit
     - 0.9006 pF, 24.45 µm square
     - 0.3515 pF, 15.25 µm square
     - 0.56 pF, 19.27 µm square
   * - N_fixed
     - 13
     - 17, so C_d is 5.97 to 8.44 pF at tt
     - 9, so C_d is 5.04 to 8.96 pF at tt
   * - output capacitor
     - none
     - none
     - none

The first design point is the subject of this section. The clock path halved the up-conversion
switches and widened their windows (section "Clock path"), and the baseband cells took a new bank
and the odd segment's rppd as 4.5 units of the even one's (section "Baseband cells"), which also
gives the point as built.

All switches are sg13_lv_nmos at 0.13 µm. The rppd values are at tt and move with the kit's
sheet resistance. On an even code the decoder enables segment 1 and on an odd code segment 0, so
each resistor is in series with its own segment's switches only.

The clock path must deliver these phases at the switch gates. The windows are measured between
the gate's 50% points and the edges from 0 to 100% of the swing. For these linear ramps the
20 to 80% edges are 12 ps for the up-conversion and 9 ps for the down-conversion phases.

.. list-table:: Clock at the switch gates
   :header-rows: 1

   * - Phases
     - Window
     - Edges
     - Gap
   * - up-conversion, LO0 to LO270
     - 27% of the period, 110.2 ps ± 3 ps, so neighbours overlap
     - 20 ps
     - none
   * - down-conversion, LO0 to LO270
     - 86.0 ps
     - 15 ps
     - 16 ps at 50%, 8.1 to 8.9 ps with both gates below 0.3 V

The up-conversion window has the tightest tolerance. In the model the worst third harmonic falls
by about 0.2 dB and slow_hot's delay grows by about 1% for each picosecond that the window is
short, with the bank codes held. 8 ps short, which is plain 25% phases, leaves 9.86 dB, past the
third-harmonic row, and puts code 0 at 2.771 ns at slow_hot, past the envelope_delay row (``design_point.py``, design review
D2).

The switch gates draw 3.77 mA at tt, as in the plan, scaled from its 71 fF of gate charge per
54 µm. The sign cells carry no clock.

Figures at the design point
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Printed by ``python3 studies/signal_path/design_point.py --first``. Delays and flatness are read through
``dryphase.measure`` from the model's response at the delay bench's four tones. The bank code is
the one nearest 2.5 ns for the corner and parity.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 gain
     - Worst third harmonic
     - Bank code, even / odd
     - Delay, code 0 / 1
     - Flatness, code 0 / 1
     - Largest step
     - Gain spread
   * - tt
     - -14.60 dB
     - 11.97 dB, code 6
     - 3 / 3
     - 2.469 / 2.468 ns
     - 2.89 / 2.37%
     - 5.66%
     - 4.20 dB
   * - slow_hot
     - -14.63 dB
     - 11.80 dB, code 3
     - 0 / 0
     - 2.577 / 2.529 ns
     - 3.21 / 2.71%
     - 5.63%
     - 4.03 dB
   * - fast_cold
     - -14.61 dB
     - 12.11 dB, code 6
     - 7 / 7
     - 2.423 / 2.435 ns
     - 2.76 / 2.45%
     - 5.67%
     - 4.34 dB

Every target holds at every corner. The smallest margins are 0.37 dB of gain, 0.80 dB of
third-harmonic rejection and 0.79 percentage points of flatness, all at slow_hot, 0.86 points
of delay at fast_cold and 0.33 points of step at fast_cold. With cmim 10% below or above
nominal the calibrated delays stay within 2.422 to 2.578 ns at all three corners' resistances.
The phase error in the model is at most 3.34°, and every code lags by about 13° more than its
step, much as the reference reports for its own parasitics.

The bank has little room. slow_hot needs code 0 and fast_cold code 7, because the resistance
that the baseband sees and cmim both move by about 10% the same way between those corners, and
a bank with steps of at most 6% spans only 24/17. A fourth bank bit or a finer unit would buy
that room back. The design review's D1 lists the moves that use the room up.

Levers tried
~~~~~~~~~~~~

Printed by ``python3 studies/signal_path/levers.py``. Each row starts from the first cut with
the clock timing of the design point at 25% up-conversion phases and N_fixed of 17, except the
first, which keeps N_fixed of 13. Before it is judged, rppd in series with the odd segment is
set so that code 1's delay equals code 0's at tt, where the segment alone is faster, and C_unit
is centred so that the bank reaches 2.5 ns at all three corners as nearly as it can. The figures
are the worst of the three corners, and the last column names the targets that any corner
misses.

.. list-table::
   :header-rows: 1

   * - Lever
     - Code 0 gain
     - Third harmonic
     - Delay off 2.5 ns
     - Flatness
     - Largest step
     - Targets missed
   * - first cut, N_fixed 13
     - -13.50 dB
     - 8.80 dB
     - 2.89%
     - 3.70%
     - 7.46%
     - third harmonic, step
   * - N_fixed 17
     - -13.50 dB
     - 8.80 dB
     - 6.14%
     - 3.56%
     - 5.71%
     - delay, third harmonic
   * - up-conversion 27%
     - -14.24 dB
     - 9.86 dB
     - 7.52%
     - 3.94%
     - 5.73%
     - delay, third harmonic
   * - up-conversion 30%
     - -15.75 dB
     - 11.42 dB
     - 11.27%
     - 4.22%
     - 5.76%
     - delay, flatness, gain
   * - up-conversion a third
     - -17.18 dB
     - 14.52 dB
     - 14.69%
     - 4.02%
     - 5.78%
     - delay, flatness, gain
   * - up-conversion edges 60 ps
     - -13.64 dB
     - 7.45 dB
     - 9.04%
     - 3.57%
     - 5.70%
     - delay, third harmonic
   * - output 0.5 pF
     - -14.75 dB
     - 10.57 dB
     - 10.28%
     - 7.82%
     - 5.67%
     - delay, flatness, third harmonic
   * - output 0.9 pF, 100 Ω paths
     - -16.44 dB
     - 13.69 dB
     - 2.30%
     - 5.24%
     - 5.50%
     - flatness, gain
   * - even paths with 50 Ω rppd
     - -13.92 dB
     - 9.70 dB
     - 2.50%
     - 3.26%
     - 5.57%
     - third harmonic
   * - 27% and 50 Ω rppd
     - -14.65 dB
     - 11.38 dB
     - 3.16%
     - 3.09%
     - 5.62%
     - none
   * - as above, odd segment 108 µm with rppd
     - -14.77 dB
     - 10.02 dB
     - 2.66%
     - 3.04%
     - 5.42%
     - third harmonic
   * - sign segments 32.4 µm
     - -13.66 dB
     - 9.15 dB
     - 5.06%
     - 3.56%
     - 5.77%
     - delay, third harmonic
   * - down-conversion 28 µm
     - -13.22 dB
     - 8.80 dB
     - 5.89%
     - 4.14%
     - 5.70%
     - delay, flatness, third harmonic
   * - down-conversion gap 12 ps at 50%
     - -13.39 dB
     - 8.80 dB
     - 6.12%
     - 3.59%
     - 5.71%
     - delay, third harmonic
   * - up-conversion 72 µm
     - -13.61 dB
     - 9.06 dB
     - 7.13%
     - 4.17%
     - 5.70%
     - delay, flatness, third harmonic
   * - design point
     - -14.63 dB
     - 11.80 dB
     - 3.14%
     - 3.21%
     - 5.67%
     - none

Three things decided the point. Plain 25% phases stay near the staircase limit, and with real
edges they fall below it, 8.80 dB at the worst corner, because a switch conducts only once its
gate passes about 0.4 of the supply and the conducting window shrinks. Up-conversion phases
stretched to 27 or 30% put I and Q on the output together and lift the rejection, but the
overlap shorts the two pairs through the output node and costs gain, -15.75 dB at 30%.
Resistance in the paths keeps the pairs apart. With 50 Ω of rppd in each even path, 27% phases
give 11.38 dB at -14.65 dB, where either lever alone misses. An output capacitor also buys
rejection, but it tilts the group delay, 7.8% of flatness at 0.5 pF.

Node capacitance decided the sizes. The switches' own capacitance on the path and output nodes
acts like a small output capacitor, which helps the third harmonic and costs gain and flatness.
Narrower sign-cell segments take capacitance off the baseband and path nodes. 32.4 µm segments
alone give 0.35 dB more rejection than the first cut's wide ones for 0.16 dB of gain, and with
rppd in series they keep the pairs apart as well. A 28 µm down-conversion switch buys 0.28 dB of
gain, but its capacitance on the RF node takes flatness past 4%, and a 72 µm up-conversion
switch loses gain.

The odd codes decided the rest. A narrow odd segment is almost all switch, so its delay moves
more over the corners than the even path's, 1.295 against 1.196 from fast_cold to slow_hot at
equal C_d for the first cut. With rppd in series the two move alike, 1.194 for the odd path and
1.222 for the even path at the design point, and both parities reach 2.5 ns at the same ends of
the bank.

Ramped up-conversion edges cost rejection in the kit's switch rather than buying it. The
architecture's table assumed that conductance follows the gate ramp from 0 V. The kit's device
starts at about 0.4 of the supply, and a 60 ps edge then narrows the conducting window more
than it smooths it. The down-conversion gap costs gain, 0.11 dB when it widens from 12 to 16 ps
at 50%. We take 16 ps, which leaves 8 ps below 0.3 V for the down_phase_gap row and its skew
(design review D3).

Transistor-level check
~~~~~~~~~~~~~~~~~~~~~~

``python3 studies/signal_path/transistor_level.py`` builds the signal path from the kit's
sg13_lv_nmos switches at the design point's sizes, cap_cmim units for C_d, resistors of the
rppd values scaled by the kit's rppd sheet resistance at each corner, and ideal PWL clock phases
with the design point's windows, gap and edges. It runs codes 0 and 1 at tt, slow_hot and
fast_cold at the model's bank codes, reads every figure through ``dryphase.measure``, and prints
the switch-level model beside it, fed with the deck's own switch resistances. With
``--first-cut`` it runs the plan's first cut instead.

.. list-table:: Design point, transistor level and the deck less the model
   :header-rows: 1

   * - Corner, code
     - Gain
     - Third harmonic
     - Envelope delay
     - Lag
   * - tt, 0
     - -14.463 dB, +0.072 dB
     - 13.057 dB, +0.997 dB
     - 2.301 ns, -1.09%
     - 14.45°
   * - tt, 1
     - -18.400 dB, +0.255 dB
     - 13.606 dB, +0.172 dB
     - 2.399 ns, -0.09%
     - 53.14°
   * - slow_hot, 0
     - -14.539 dB, +0.011 dB
     - 12.796 dB, +0.869 dB
     - 2.417 ns, -1.20%
     - 14.56°
   * - slow_hot, 1
     - -18.352 dB, +0.167 dB
     - 12.681 dB, +0.284 dB
     - 2.456 ns, -0.49%
     - 53.22°
   * - fast_cold, 0
     - -14.419 dB, +0.127 dB
     - 13.263 dB, +1.025 dB
     - 2.249 ns, -0.79%
     - 14.43°
   * - fast_cold, 1
     - -18.457 dB, +0.312 dB
     - 14.411 dB, +0.005 dB
     - 2.371 ns, +0.40%
     - 53.30°

The deck holds codes 0 and 1 at -14.54 dB or better and at 12.68 dB of third-harmonic
rejection or better. The delays are shorter than in the tables above because the deck's switches
are the schematic's, without the extracted wiring, at the same bank codes. Gain agrees with the
model within 0.32 dB and delay within 1.2%. The third harmonic agrees within 0.29 dB on code 1
and sits 0.87 to 1.03 dB above the model on code 0, so fast_cold code 0 misses the 1 dB
agreement by 0.025 dB. The miss is on the safe side of the third-harmonic row.

Two causes came out of the comparison and are in the model. The switches' own capacitance on
the RF, baseband, path and output nodes took the model from 0.1° of lag at code 0 to within
0.25° of the deck's 12.3 to 13.7° on the plan's first cut, and its third harmonic from 0.6 to
1.5 dB below the deck to within 0.5 dB, in a scratch run without it. On the design point the
rppd resistors left code 1 0.66 to 0.76 dB above the deck and its delay 3.3 to 3.9% long, until
the live segment's on-state and its terminal behind the resistor went onto the path node, 49 fF
a side. A scratch run of the deck's phase runs at tt, with each feature of the point taken away
in turn, showed that the rppd and the narrower segments, not the overlap or the gap, made the
difference.

We did not find what leaves code 0 of the design point about 1 dB above the model. These changes,
tried in a scratch copy of the model, each moved codes 0 and 1 the same way and did not close it:
the switches' channel capacitance switched with the clock with its charge kept across each
edge, the kit's conductance curve in place of the straight line from the threshold, the threshold
moved by the -40 mV at which the deck's signal nodes settle, and node capacitances 30% up or
down. The case stays a listed miss in this note and in the design review (D12).

On the plan's first cut, ``transistor_level.py --first-cut`` gives -13.35 to -13.43 dB at code 0
and 9.24 to 9.54 dB of third-harmonic rejection there, and agrees with the model within 0.26 dB
of gain, 0.49 dB of third harmonic and 3.4% of delay at all six points.

The deck needs 200 carrier periods, 81.6 ns, before its windows. The operating point at t = 0
has no clock edges, so the signal nodes start tens of mV away from the level that the edges pump
them to, and they settle through the 5 kΩ bleed resistors with a time constant of about 10 ns.
The script reads the phase runs at 40.8, 61.2 and 81.6 ns and stops if the tail left is 1e-3 of
W1 or more. At half the time step the figures at tt, code 0, moved by 0.015 dB or less and the
delay by 0.02%. The deck cannot measure image rejection, which reads 120 to 130 dB, the
simulator's floor for a path without mismatch.

One run at a time on one thread, the deck simulated at 0.96 s per simulated ns for the phase
runs and 0.98 s for the delay runs at the design point, and at 0.84 and 0.88 s on the first cut.
Each study ran four at once, and the two studies shared the eight cores. This is the first measured point of the CI budget, which the plan put at
1.1 to 1.5 s for the merged extraction of the whole block. The study of the design point took
1537 s of wall time.

Gain spread
~~~~~~~~~~~

Odd codes sit 4.0 to 4.3 dB below even codes at the design point.
``python3 studies/signal_path/gain_spread.py`` searched the levers that are left. The odd
segment's rppd already sits near the value that lifts the odd codes most, and any other value
would need parity-switched fixed capacitance to keep their delay. An even-code attenuation from
the decoder may take the even codes down only 0.37 dB before code 0 reaches -15 dB at slow_hot.
Even with that attenuation taken as ideal, the least spread is 3.96 dB against the stretch row's
1 dB, so neither lever is part of the point. The row stays a known miss. signoff/pending
cannot hold a row of ours for it, because the locked list lets the project add only rows whose
reason starts with 'tool:', so this section and the design review's N5 carry it until the
phase bench prints the figure. (N5)

Models
~~~~~~

``dryphase.model`` holds two models. ``equation5`` is equation (5) of the reference with a
first-order baseband low-pass, and gives the lag of each code and the envelope delay at any
offset. With the time constant taken as the mean resistance that a pair sees
(``looking_in_resistance``) times C_d, it reproduces the reference's operating point. With the
review's ideal switches, 13 Ω up-conversion switches, 15 pF and plain 25% phases it gives
2.527 and 2.632 ns on codes 0 and 1, where the switch-level model gives 2.506 and 2.580 ns, 0.8
and 2.0% less. At the design point it gives 2.673 to 2.788 ns on even codes and 3.185 to 3.321 ns on
odd codes, 8.2 to 10.3% and 30.8 to 31.3% above the switch-level model, because the overlapping phases
couple I and Q and the node capacitance shifts the poles. The model_delay row should therefore
hold the benches to the switch-level model.

``SignalPath`` is the switch-level model. It is linear between clock edges and solves each
interval exactly in its modes, so all eight codes at one corner, with their carrier terms and
the four delay tones, take about 0.2 s. The model has no feedthrough, because nothing but the input
drives it, and a balanced path gives it no image.

Clock path
----------

The design point above asks for 20 ps edges into 54 µm up-conversion switches, and those edges
cost more current than the block may draw. We chose the point again for a clock that 11 mA can
buy, and drew the divider and a phase generator for it at transistor level. ``clock_path`` joins
them, from clk_p and clk_n to the eight switch gates. The first phase generator missed its
current and its down-conversion gap, so we drew a second one on the plan's five rules. It holds
the gap at every corner, crossing, amplitude and sample, but draws more current than the first.
This section gives the point, the divider and both generators, and what they miss.

Drivers
~~~~~~~

``python3 studies/clock_path/drivers.py`` drives four switch gates and 50 fF of wiring, our
estimate for the layout, through three sg13_lv inverters tapered by 3, from an ideal pulse of 27%
of the period. The current includes the gates' own charge.

.. list-table:: Up-conversion drivers, 20 to 80% rise / fall and current at 1.2 V
   :header-rows: 1

   * - Switches, last NMOS
     - tt
     - slow_hot
     - fast_cold
   * - 4 × 54 µm, 60 µm
     - 20.3 / 21.0 ps, 2.52 mA
     - 30.6 / 32.9 ps, 2.20 mA
     - 14.7 / 15.0 ps, 2.71 mA
   * - 4 × 27 µm, 40 µm
     - 21.6 / 21.8 ps, 1.70 mA
     - 38.1 / 38.3 ps, 1.47 mA
     - 15.7 / 15.7 ps, 1.83 mA
   * - 4 × 27 µm, 30 µm
     - 24.4 / 24.9 ps, 1.41 mA
     - does not swing the gates
     - 17.7 / 17.9 ps, 1.52 mA

A pulse of 27% of the period loses 8 to 13 ps of its window in such a chain at tt and 30 to 35 ps
at slow_hot, and chains with a last NMOS below 40 µm no longer swing the gates there. Four
54 µm phases take 10 mA before anything else of the block, so we halved the up-conversion
switches.

Design point for the clock
~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 studies/clock_path/point.py`` runs the switch-level model with each candidate's edges
at their own corner, down-conversion edges of 20 ps with a 16 ps gap at 50%, and the sizes of the
design point otherwise. It prints code 0 gain and the worst third harmonic of the eight codes.

.. list-table:: Candidates, code 0 gain / worst third harmonic
   :header-rows: 1

   * - Switches, window
     - tt
     - slow_hot
     - fast_cold
   * - 27 µm, 27%
     - -14.37 / 10.58 dB
     - -14.47 / 9.13 dB
     - -14.34 / 11.16 dB
   * - 27 µm, 29%
     - -14.80 / 12.39 dB
     - -14.76 / 10.71 dB
     - -14.80 / 13.11 dB
   * - 27 µm, 30%
     - -15.00 / 13.53 dB
     - -14.93 / 11.63 dB
     - -14.99 / 14.39 dB
   * - 54 µm, 27%
     - -14.61 / 11.65 dB
     - -14.58 / 10.60 dB
     - -14.65 / 12.09 dB

We chose 27 µm up-conversion switches with windows of 30% of the period, 122.4 ps between 50%
points, edges of at most 40 ps from 20 to 80%, and 14 µm down-conversion switches. The point
holds code 0 at -15.00 dB or better and the third harmonic at 11.63 dB or better at all three
corners. A window 4 ps short leaves 10.71 dB at slow_hot, so the window's tolerance is ±4 ps.

The wider windows and slower edges lengthen slow_hot's delay. With the bank of the design point,
slow_hot's code 0 sits at 2.966 ns, past the envelope_delay row. Balanced again as
``levers.py`` balances, with 226.7 Ω on the odd segment and C_unit of 0.3183 pF, the calibrated
delays are 2.517 / 2.518 ns at tt, 2.699 / 2.586 ns at slow_hot on code 0 and 2.302 / 2.331 ns
at fast_cold on code 7 for codes 0 / 1. They are inside the specification's ±10% but not inside
our ±4%, so the bank needed more room, which the section "Baseband cells" gives it (D1).

``python3 studies/clock_path/transistor_level.py`` runs the balanced point at transistor level
with the signal path study's deck, ideal clock phases of 122.4 ps and each corner's driver edges,
at codes 0 to 7 and the model's bank codes. The delay runs take codes 0 and 1 only, because the
delay rows are judged on those.

.. list-table:: Transistor level, worst of the eight codes
   :header-rows: 1

   * - Corner
     - Even codes' gain
     - Odd codes' gain
     - Worst third harmonic
     - Delay, code 0 / 1
   * - tt
     - -14.84 dB
     - -18.89 dB
     - 13.76 dB, codes 2 and 6
     - 2.303 / 2.416 ns
   * - slow_hot
     - -14.94 dB
     - -18.76 dB
     - 12.63 dB, codes 2 and 6
     - 2.411 / 2.433 ns
   * - fast_cold
     - -14.82 dB
     - -18.98 dB
     - 14.15 dB, codes 2 and 6
     - 2.113 / 2.247 ns

Gain and third harmonic hold the point's targets at every code and corner. Gain agrees with the
model within 0.20 dB and delay within 4.4%. The third harmonic at codes 0 and 4 lies 1.1 dB
above the model at tt and 2.2 dB above it at slow_hot, on the safe side, as D12 found for the
first design point. The deck's switches are the schematic's, so its delays are shorter than the
extracted block's, and fast_cold's code 0 at bank code 7 is already 2.113 ns, past the
envelope_delay row. That is the room the bank lacks (D1). The settling tail was 5.3e-8 of W1, and
half the time step moved code 0 at tt by 0.001 dB of gain and 0.014 dB of third harmonic. The 89
runs took 3537 s of wall time with five ngspice processes, at 1.78 s per simulated ns for the
phase runs and 1.21 s for the delay runs while other studies shared the cores.

Window range
~~~~~~~~~~~~

``python3 studies/clock_path/window_range.py`` finds how far the up-conversion windows may move
before the gain or third-harmonic row fails. It runs the point as built in the signal path
study's deck, with 27 µm up-conversion switches in 5 fingers, the sign cell's 50 and 225 Ω of
rppd and 9 fixed units of 0.56 pF. The bank codes are those that the design point calibrates to
at 122.4 ps, 3 / 3 at tt, 0 / 1 at slow_hot and 6 / 6 at fast_cold. Every gate is an ideal pulse
with the clock bench's slowest edges, 30, 40 and 23 ps from 20 to 80% at tt, slow_hot and
fast_cold, and the down-conversion windows are the point's 86.0 ps. The switches are the
schematic's, with no wiring on the nodes.

The script first runs every code at slow_hot on the short side and code 0 at every corner on the
long side. It then steps on a 2 ps grid near each end and takes the crossing between the two grid
windows that straddle the floor. Each end, rounded into the range to 0.1 ps, is checked at all
eight codes and all three corners.

.. list-table:: Up-conversion windows where the rows hold
   :header-rows: 1

   * - Rows
     - Short end
     - Long end
   * - specification, -16 dB and 10 dB
     - 109.6 ps, third harmonic of codes 2 and 6 at slow_hot
     - 145.1 ps, code 0 gain at slow_hot
   * - our targets, -15 dB and 11 dB
     - 114.7 ps, third harmonic of codes 2 and 6 at slow_hot
     - 117.2 ps, code 0 gain at slow_hot

.. list-table:: The ends, code 0 gain / worst third harmonic of the eight codes
   :header-rows: 1

   * - End
     - tt
     - slow_hot
     - fast_cold
   * - 109.6 ps
     - -14.47 / 11.00 dB
     - -14.75 / 10.01 dB
     - -14.32 / 11.53 dB
   * - 114.7 ps
     - -14.66 / 12.02 dB
     - -14.91 / 11.000 dB
     - -14.52 / 12.53 dB

The short end is the third harmonic of codes 2 and 6 at slow_hot, and the long end is the gain of
code 0 at slow_hot, not at fast_cold. Code 0 at fast_cold crosses -16 dB at 147.9 ps, and at
147.8 ps slow_hot is already at -16.11 dB and tt at -16.00 dB. At 114.7 ps slow_hot's third
harmonic rounds to 11.000 dB but lies just under it, so our targets' short end is between 114.7
and 114.8 ps. Our targets leave 2.5 ps, and the point's 122.4 ps is not among them, because
slow_hot's code 0 gain is -15.17 dB there. The specification's rows leave 35.5 ps, 12.8 ps short
of the point and 22.7 ps past it.

The long ends are not yet checked at all eight codes. That check stopped when ngspice failed on
one run, fast_cold code 4 at 117.2 ps, which ran cleanly alone afterwards. The gain row is judged
on code 0, which the search ran at every corner. The third harmonic rose with the window in every run,
and it was 11.36 dB or better at 116.45 ps at slow_hot and 13.50 dB or better at 125.9 ps at every
corner, so we do not expect it to bind the long ends.

Each run carries the three input phases in turn, after a lead-in of 80 periods for the common
mode and 40 periods after each phase step for the baseband. Reading every window 10 periods
earlier moves gain by at most 0.026 dB and the third harmonic by 0.013 dB. The short ends come
from a run of both sides, 136 runs in 2199 s of wall time with four ngspice processes at 0.70 s
per simulated ns. The long ends come from ``--side long``.

Divider
~~~~~~~

``divider`` is the master-slave CML divide-by-2 of the plan, drawn in xschem from two
``cml_latch`` cells, two ``clocked_tails`` cells and a replica. The master gives I and the slave
gives Q, a quarter period later. Every device is the kit's, placed by us.

.. list-table::
   :header-rows: 1

   * - Part
     - What it does
   * - cml_latch, two
     - A track pair and a cross-coupled hold pair on one level, each an hbt_pair of 4 + 4 npn13G2
       units, share two rppd loads of 0.75 kΩ, 2 µm wide and 5.5 µm long.
   * - clocked_tails, two
     - The tails of one latch, sg13_lv_nmos of 48 µm by 0.26 µm in 12 fingers, each with a gate of
       its own and 0.33 kΩ of rppd, 3 µm wide and 3.5 µm long, from its source to vss. Each gate
       takes the clock through a 17 µm cmim of about 0.43 pF and its bias through 10.4 kΩ of rppd
       from the replica. The master's track tail and the slave's hold tail take clk_p, the other
       two clk_n.
   * - replica
     - An sg13_lv_nmos diode of 8 µm by 0.26 µm in two fingers over 1.94 kΩ of rppd, 0.5 µm wide
       and 3.5 µm long. It is a sixth of one tail in width and in conductance, so each tail idles
       near 300 µA.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Connection
   * - clk_p, clk_n
     - The 4.9 GHz clock, 0.3 to 0.6 V peak differential, on a common level of its own. The
       cmim block its DC level.
   * - divider_bias
     - Takes 50 µA sourced into it, the block's reference from the port ibias, and sits at the
       replica's gate voltage. Nothing else may load it.
   * - i_p, i_n, q_p, q_n
     - I from the master and Q from the slave, for AC-coupled converters.
   * - vdd, vss
     - vdd_divider of the clock path, and ground.

In the clock path, the port ibias of ``clock_path`` goes straight to the divider's divider_bias.
The nmos_mirror of ``clock_phases`` and its divider_bias port go, since the self-biased
converters need no bias from it. Until ``clock_path`` is rewired this way, its clock bench runs the
divider without bias, so the clock-path figures below are those of the earlier divider.

The clock moves the tails' gates around the replica's voltage, so each tail carries more current
while its clock is high and little while it is low. A mirror unit of 12 µm by 4 µm could do
neither at 4.9 GHz (design review C4). A bare tail's current rises faster than its gate voltage,
so the earlier divider, with 24 µm tails straight on vss, drew 1.60 / 2.38 mA at tt with 0.3 /
0.6 V of clock and 1.77 / 2.84 mA at fast_cold. The rppd under each tail makes its current follow
the gate nearly linearly, so what one tail gains while its clock is high the other loses, and the
sum moves little with the amplitude. The wide tails keep the gain that the resistor takes
away, so the divider still divides from weak clocks, and the larger cmim makes up for their gate
capacitance. The bias branch is the replica alone, 50 µA where the nmos_mirror and the PMOS
diode drew 0.25 mA.

We chose the sizes on the divider bench, with the 50 µA sourced straight into the replica, each
try a run of ``signoff sim`` on a deck of the edited cells, with fast_cold at its own 1.26 V.
Those decks are not in the tree.

.. list-table:: Tries, current at 0.3 / 0.6 V of clock
   :header-rows: 1

   * - Drawing
     - What it gave
   * - earlier divider, bias straight into the replica
     - 1.44 / 2.23 mA at tt. The bias alone was not enough.
   * - 24 µm tails on vss with a 7 or 5 µm cmim
     - 1.28 / 1.71 and 1.20 / 1.45 mA at tt, with 0.26 and 0.23 V of swing at 0.3 V. Neither
       divided at fast_cold with 0.05 V, and the current still followed the clock.
   * - 24 µm tails idling at 200 µA over 0.17 to 0.42 kΩ, 0.55 kΩ loads
     - 0.85 / 1.14 to 0.79 / 0.90 mA at tt, flat enough, but only 0.15 to 0.18 V of swing at 0.3 V.
   * - 24 µm tails idling at 300 µA over 0.20 kΩ, 0.78 kΩ loads
     - 1.18 / 1.33 mA at tt and 1.23 / 1.48 mA at fast_cold, with 0.29 V of swing at slow_hot and
       0.3 V. The current still rose by a fifth at fast_cold.
   * - the same over 0.33 kΩ
     - 1.14 / 1.19 mA at tt, the flattest, but 0.258 V of swing at slow_cold with 0.3 V.
   * - 48 µm tails over 0.33 kΩ, 14 µm cmim, 0.78 kΩ loads
     - 0.274 V of swing at slow_cold with 0.3 V, and the emitter node down to 0.137 V there.
   * - the same with 6 + 6 HBT units
     - 0.213 V of swing at slow_hot with 0.3 V, and no division there at 0.07 V.

The 17 µm cmim and 0.75 kΩ loads of the drawing gave the most swing at the slow corners for the
least loss of emitter headroom. Before the bias changed, the loads and tails were chosen on the
clock bench. With loads of 0.85 kΩ the old converters gave up-conversion windows of 141.8 ps at
tt, and tails of 12 µm by 0.13 µm moved I and Q apart by up to 4.1 ps on the 8 mismatch samples.

``python3 studies/clock_path/divider.py`` runs ``signoff sim signoff/divider.toml divider``,
the divider alone with the four old converters as its load, at each corner and crossing for
clock amplitudes from 0 to 0.6 V peak differential. It runs the current again at 1.2 V for every
corner, and the 8 fixed-seed mismatch samples at tt. With no clock the divider free-runs. The
lowest dividing clock is the smallest amplitude of the list (0.01, 0.02, 0.03, 0.05, 0.07, 0.1 V
and up) from which every larger one gives I at exactly half the clock. The current includes the
50 µA of bias, which the bench draws from vdd_divider. Swing is half the peak-to-peak of I.

.. list-table:: Divider alone, 142 runs, 746 s of wall time with four ngspice processes
   :header-rows: 1

   * - Corner
     - Free-running output
     - Lowest dividing clock
     - Current at 1.2 V, 0.3 / 0.6 V
     - Swing, 0.3 / 0.6 V
     - I/Q skew, 0.3 / 0.6 V
     - Lowest emitter node, 0.3 / 0.6 V
     - Lowest emitter node, any clock
   * - tt
     - 3.167 GHz
     - 0.05 V
     - 1.21 / 1.31 mA
     - 0.301 / 0.399 V
     - 0.25 / 0.21 ps
     - 0.275 / 0.264 V
     - 0.227 V
   * - slow_hot
     - 2.455 GHz
     - 0.01 V
     - 1.19 / 1.26 mA
     - 0.298 / 0.359 V
     - 0.16 / 0.16 ps
     - 0.253 / 0.220 V
     - 0.211 V
   * - fast_cold
     - 4.324 GHz
     - 0.05 V
     - 1.21 / 1.33 mA
     - 0.293 / 0.426 V
     - 0.32 / 0.26 ps
     - 0.277 / 0.298 V
     - 0.239 V
   * - slow_cold
     - 3.836 GHz
     - 0.07 V
     - 1.16 / 1.22 mA
     - 0.294 / 0.358 V
     - 0.17 / 0.13 ps
     - 0.177 / 0.152 V
     - 0.122 V
   * - ff_hot_low
     - 3.528 GHz
     - 0.07 V
     - 1.28 / 1.44 mA
     - 0.295 / 0.412 V
     - 0.28 / 0.25 ps
     - 0.295 / 0.296 V
     - 0.249 V
   * - sf
     - 3.309 GHz
     - 0.05 V
     - 1.20 / 1.30 mA
     - 0.299 / 0.398 V
     - 0.25 / 0.21 ps
     - 0.276 / 0.265 V
     - 0.228 V
   * - fs
     - 3.009 GHz
     - 0.03 V
     - 1.22 / 1.31 mA
     - 0.305 / 0.401 V
     - 0.25 / 0.21 ps
     - 0.275 / 0.263 V
     - 0.226 V
   * - tt, wcs passives
     - 2.657 GHz
     - 0.02 V
     - 1.18 / 1.24 mA
     - 0.305 / 0.374 V
     - 0.20 / 0.17 ps
     - 0.252 / 0.225 V
     - 0.203 V
   * - tt, bcs passives
     - 3.872 GHz
     - 0.07 V
     - 1.23 / 1.38 mA
     - 0.290 / 0.414 V
     - 0.31 / 0.26 ps
     - 0.293 / 0.302 V
     - 0.250 V

The divider draws 1.16 to 1.28 mA with 0.3 V of clock and 1.22 to 1.44 mA with 0.6 V, and at
fast_cold 1.33 mA against the 2.0 mA of the budget. Between the two amplitudes its current grows
by 5 to 13%, where the earlier divider's grew by 49% at tt and 60% at fast_cold. Every corner divides from 0.07 V of
clock or less, and the swing stays between 0.290 and 0.426 V over the port's range. I and Q
stay within 0.32 ps of quadrature without mismatch. On the 8 mismatch samples at tt they stay
within 1.35 / 1.19 ps with 0.3 / 0.6 V of clock, and the current reaches 1.23 / 1.32 mA.

The master's hold-pair emitter node comes lowest at slow_cold. Over the port's range it stays at
0.152 V or above, where the earlier divider reached 0.149 V. Below the port's range it comes
lower, to 0.122 V at 0.05 V of clock and 0.128 V with no clock. We take it that a weak clock
leaves the hold tail conducting while the outputs cross. The divider divides there from 0.07 V
all the same, and the review found it dividing with the node at 0.124 V (V7).

First phase generator
~~~~~~~~~~~~~~~~~~~~~

This subsection and the next describe the first ``clock_phases``, which the second phase
generator replaced. It was drawn in xschem from sg13_lv devices of our own and the nmos_mirror.

.. list-table::
   :header-rows: 1

   * - Part
     - What it does
   * - level_converter, four
     - A differential pair of 8 µm with a 4 µm PMOS mirror load and two inverters turns
       (I_p, I_n), (Q_p, Q_n), (I_n, I_p) and (Q_n, Q_p) into rail-to-rail i, q, ib and qb. Its
       tail is four units of the nmos_mirror's 12 µm / 4 µm device on the mirror's reference
       gate, 200 µA.
   * - phase_buffer, one a converter
     - prompt is the converter's output after two inverters, and late is prompt after three more.
   * - phase_driver_up, four
     - NAND of prompt and the next phase's late, then three inverters of 6, 18 and 24 µm NMOS into
       the gates. Its penultimate node is the port inverse.
   * - phase_driver_down, four
     - NAND3 of the inverse nodes of the other three up-conversion phases, then one inverter of
       10 µm NMOS. It is on while the up-conversion phase of its angle is the only one on, so the
       gap between down-conversion phases is the overlap of the up-conversion ones.
   * - nmos_mirror
     - Takes the 50 µA at ibias. Its 1:4 output is the port divider_bias for the divider.

The up-conversion window is meant to start on one converter's rising output and end on the next
one's, so that the converters' duty cycle does not reach the switches. That holds only while late
is high when prompt rises and prompt is still high when late falls, which asks for a converter
high time H between T/4 plus late's delay and 3T/4 less it. The converters' duty cycle is 61% at
tt, 41% at slow_hot and 65% at fast_cold, and late's three inverters take about 100 ps at tt and
147 ps at slow_hot, so neither bound holds. At tt the window starts when the next converter's
output falls, and at slow_hot it ends when its own converter's output falls. The windows thus
follow the converters' duty cycle less what the driver takes off a narrow pulse. We read this off
the waveforms of the bench's runs at tt and slow_hot, probing prompt, late and the NAND's output.
With late one inverter after prompt the bounds hold at both corners, but the window is then about
110 ps and its overlap too small for the down-conversion gap. A latch that prompt takes from, set
by its own converter's rising output and reset by the opposite one's, would make H half a period;
K9 in the design review gives what one try of it did. The down-conversion gap is the up-conversion
overlap, so break-before-make holds wherever the up-conversion phases overlap by more than the
down-conversion edges.

Figures of the first generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Printed by ``signoff run signoff/clock_path.toml`` on the schematic of ``clock_path``, with the
switch gates of up_quad and down_quad as loads. The bench drives clk_p and clk_n with a 4.9 GHz
sine of 0.3 or 0.6 V peak differential and starts the divider with a 50 ps kick of 200 µA into
i_p. The crossings are printed by ``signoff sim signoff/clock_path_crossings.toml clock
--samples 0``, outside CI. slow_cold there has typical passives. Windows are between 50% points, the edges are the slowest from 20 to
80%, and the current is at 1.2 V. At fs with 0.3 V of clock a down-conversion pulse stops short of
80% of the supply, so the bench printed no phase figure there.

.. list-table::
   :header-rows: 1

   * - Corner, clock
     - Up window, edge
     - Down window, edge
     - Down gap at 0.3 V
     - Divider I/Q skew
     - Current
   * - tt, 0.3 V
     - 136.2 ps, 30.3 ps
     - 67.1 ps, 27.9 ps
     - 15.8 ps
     - 0.36 ps
     - 14.76 mA
   * - tt, 0.6 V
     - 133.5 ps, 30.3 ps
     - 72.1 ps, 26.8 ps
     - 11.2 ps
     - 0.33 ps
     - 15.58 mA
   * - slow_hot, 0.3 V
     - 117.7 ps, 39.9 ps
     - 74.1 ps, 48.9 ps
     - 1.9 ps
     - 0.34 ps
     - 13.96 mA
   * - slow_hot, 0.6 V
     - 97.6 ps, 42.5 ps
     - 116.6 ps, 48.3 ps
     - -48.9 ps
     - 0.32 ps
     - 14.54 mA
   * - fast_cold, 0.3 V
     - 127.0 ps, 22.8 ps
     - 83.4 ps, 20.2 ps
     - 3.2 ps
     - 0.36 ps
     - 15.65 mA
   * - fast_cold, 0.6 V
     - 129.8 ps, 22.9 ps
     - 80.4 ps, 20.1 ps
     - 6.5 ps
     - 0.34 ps
     - 16.64 mA
   * - slow_cold, 0.3 V
     - 116.1 ps, 34.4 ps
     - 86.6 ps, 34.4 ps
     - -6.6 ps
     - 0.35 ps
     - 14.10 mA
   * - slow_cold, 0.6 V
     - 105.8 ps, 35.4 ps
     - 106.8 ps, 35.3 ps
     - -30.3 ps
     - 0.29 ps
     - 15.13 mA
   * - sf, 0.3 V
     - 136.1 ps, 28.0 ps
     - 72.6 ps, 25.0 ps
     - 11.3 ps
     - 0.36 ps
     - 14.78 mA
   * - sf, 0.6 V
     - 138.2 ps, 28.1 ps
     - 69.0 ps, 25.7 ps
     - 14.9 ps
     - 0.33 ps
     - 15.50 mA
   * - fs, 0.3 V
     - not printed
     - not printed
     - not printed
     - 0.36 ps
     - 14.56 mA
   * - fs, 0.6 V
     - 128.1 ps, 32.7 ps
     - 75.3 ps, 28.2 ps
     - 7.1 ps
     - 0.33 ps
     - 15.65 mA
   * - tt, wcs passives, 0.3 V
     - 137.9 ps, 30.4 ps
     - 63.9 ps, 29.0 ps
     - 18.9 ps
     - 0.35 ps
     - 14.70 mA
   * - tt, wcs passives, 0.6 V
     - 139.4 ps, 30.4 ps
     - 60.4 ps, 30.4 ps
     - 22.1 ps
     - 0.31 ps
     - 15.37 mA
   * - tt, bcs passives, 0.3 V
     - 134.6 ps, 30.3 ps
     - 70.0 ps, 27.2 ps
     - 13.1 ps
     - 0.36 ps
     - 14.80 mA
   * - tt, bcs passives, 0.6 V
     - 126.6 ps, 30.1 ps
     - 82.4 ps, 25.8 ps
     - 1.1 ps
     - 0.34 ps
     - 15.69 mA

A window is the shortest of the four phases of its set. The four differ by at most 1.0 ps for
up-conversion and 2.7 ps for down-conversion, both at slow_hot with 0.6 V of clock. LO0 runs at exactly half the clock in every run of the table, and
without mismatch both phase sets stay within 1.4 ps of quadrature wherever they were printed. The divider's swing and common
level follow the clock's amplitude, and the converters follow them. At slow_hot and slow_cold the
larger swing with 0.6 V of clock shortens the up-conversion windows by 10 to 20 ps and turns the
gap far negative. The wcs and bcs passives now move the figures, through the divider's loads and
coupling.

On the 8 mismatch samples at tt, with 0.3 V of clock, samples 3, 4, 7 and 8 lose a
down-conversion pulse, so the bench prints no phase figure for them. The other four give
up-conversion skews of 2.1 to 6.1 ps, down-conversion skews of 5.6 to 9.4 ps, windows 19.3 to
23.1 ps from 122.4 ps, and gaps of -2.2 to 8.9 ps. The divider's I and Q stay within 2.61 ps of
quadrature on all eight, and the current lies between 14.49 and 14.84 mA.

.. list-table:: Current at tt and 1.2 V against the architecture's budget
   :header-rows: 1

   * - Part
     - 0.3 V of clock
     - 0.6 V of clock
     - Budget
   * - converters, phase buffers and gates, on vdd
     - 4.64 mA
     - 4.67 mA
     - 1.2 mA
   * - drivers, on vdd_drive
     - 8.47 mA
     - 8.49 mA
     - 6.8 mA for both phase sets
   * - divider with its bias branch, on vdd_divider
     - 1.60 mA
     - 2.38 mA
     - 1.2 mA, and 0.8 mA for a clock input buffer
   * - bias, the 50 µA reference
     - 0.05 mA
     - 0.05 mA
     - 0.2 mA
   * - in all
     - 14.76 mA
     - 15.58 mA
     - 10.2 mA

The divider has no clock input buffer, since the clock drives its tails through their own
coupling, so its 0.8 mA of budget is free. Its bias branch draws 0.25 mA on its own, 200 µA of
it the nmos_mirror output that only turns the current round. The divider draws 0.4 mA over its
share with 0.3 V of clock and 1.2 mA over with 0.6 V. The drivers and phase gates account for
the rest, and the path exceeds the specification's 12 mA for the whole block by 2.76 mA at tt with 0.3 V of
clock and by up to 4.64 mA at fast_cold, before the signal path draws anything.

The path misses the point, and every row of ``signoff/clock_path.toml`` that it misses is listed
in signoff/pending under clock_path with its figure. The up-conversion windows are 97.6 to
139.6 ps against 122.4 ± 4 ps, because they follow the converters' duty cycle, and the converters
follow the divider's swing. The down-conversion gap is negative at slow_hot with 0.6 V of clock
and at slow_cold, and half of the mismatch samples lose a down-conversion pulse. The divider
meets its own rows, half_rate and divider_skew, at every corner, crossing and sample.

``python3 studies/clock_path/point.py`` also runs the model with the windows and edges that the
bench measured with ideal sines in place of the divider. Code 0 comes out at -16.10 dB at tt,
where the window was 134.5 ps, and slow_hot's third harmonic at 9.45 dB and its calibrated delay
at 3.253 ns, where the window was 112.1 ps. So the point does not hold with the measured clock,
at tt on gain and at slow_hot on third harmonic and delay.

Earlier drawings of the phase generator, each simulated on the bench with ideal sines, failed in
other ways. The first, with a 100 µA converter tail, 2 µm loads and a down-conversion gap of one
inverter delay, drew 10.74 mA at tt, but its converters never switched at slow_hot and its gap
was -8.3 ps at tt. Three drawings that formed the down-conversion window from a delayed start
lost their down-conversion pulses at slow_hot, because every logic stage there takes 45 to 55 ps
against a window of about 80 ps. A NAND3 that waited for the up-conversion output of its own
angle, with its neighbours' inverse nodes, cut the window at slow_hot, because that output rises
a stage after the inverse nodes. The review lists the directions that are left (K1 to K9).

The bench simulates 4.9 ns with a 0.5 ps step, seven output periods to settle and five
recorded, and the divider locks within its first period. Three runs at once on one thread each, on an
otherwise idle machine, took 33.0 s at tt and 34.0 s at slow_hot with 0.3 V of clock and 32.9 s
at fast_cold with 0.6 V, about 6.8 s per simulated ns. The whole ``signoff run
signoff/clock_path.toml`` took 169 s of wall time on eight cores, with its 28 runs and the
planted fault. Run at tt with ngspice choosing its own step from 2 ps, the bench with ideal sines
took 12.2 s, and every window, edge and gap moved by at most 0.13 ps and the current by 0.01%. The
block's benches will need that step.

The bench's post script averages each supply's current over the last four periods of the record.
We added ngspice's own ``meas tran avg`` over the same span to the deck of the tt run with 0.3 V of
clock, and it gave 4.6449, 8.4697, 1.5958 and 0.0500 mA for the gates, drivers, divider and bias
against the post script's 4.6449, 8.4694, 1.5958 and 0.0500 mA. ``tests/test_clock.py`` checks
the same averages on planted currents against their hand sums.

The drivers' current was checked against a hand calculation in ``tests/test_driver_current.py``:
C × V × f over the three inverters' nodes of one up-conversion driver at tt, with each inverter's
gate-drain overlap counted twice, because its two ends swing in opposite directions. The same
test now runs on the second generator's up driver, whose vdd_drive feeds one inverter.

Clock converter
~~~~~~~~~~~~~~~

``clock_converter`` is the converter of the second phase generator. Two of them, one on I and one
on Q, give i, ib, q and qb. Each turns one CML pair of the divider into two complementary
rail-to-rail outputs, and its output crosses half the supply where its input crosses zero. It is
drawn in xschem from sg13_lv devices, rppd and cmim.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in_p, in_n
     - input
     - one CML pair of the divider, i_p and i_n or q_p and q_n
   * - nbias
     - input
     - gate of the nmos_mirror's 50 µA reference, as the level_converter took it
   * - out_p, out_n
     - output
     - rail-to-rail, out_p high while in_p is above in_n
   * - vdd, vss
     - supply
     - 1.2 V and ground

.. list-table::
   :header-rows: 1

   * - Part
     - What it does
   * - pre-amplifier
     - A pair of 8 µm NMOS at 0.13 µm, two fingers, on four nmos_mirror units of nbias, 200 µA,
       with rppd loads of 0.5 µm by 8.2 µm, about 4.4 kΩ. Each side swings by up to about 0.9 V peak to peak.
   * - coupling
     - A cmim of 4 µm by 4 µm on each side into the gain inverter, which 20 kΩ of rppd
       (0.5 µm by 40 µm) from its own output biases at its trip point.
   * - gain inverters
     - 2 µm NMOS and 4 µm PMOS, with cross-coupled inverters of 0.5 / 1 µm between the sides.
   * - square inverters
     - 2 / 4 µm, with cross-coupled inverters of 0.7 / 1.4 µm between the sides.
   * - drive and output inverters
     - 3 / 6 µm and 5 / 10 µm. out_p is the in_p side after four inversions.

The converter takes its tail current from nbias because a self-biased first stage has no gain at
slow_cold. There the sg13_lv devices sit near their threshold at the trip point of an inverter, so
an inverter biased there carries little current and cannot amplify 0.3 V of clock at 2.45 GHz.
A mirrored tail holds the pre-amplifier's current and swing over the corners instead.

The pair's loads charge through the rppd more slowly than the tail pulls them down, so each side
alone, cut at its own mean, would be high for more than half a period. The difference of the two
sides still crosses at exactly half a period. The cross-coupled inverters at two stages hold the
sides complementary, which cancels that common error, and the coupling capacitors take away the
offset between the pair's level and the inverters' trip points.

Converter figures
~~~~~~~~~~~~~~~~~

Printed by ``python3 studies/clock_path/converter.py``, which runs ``signoff sim
signoff/converter.toml converter`` on the schematic at each corner and crossing, and on 8
fixed-seed mismatch samples at tt. The bench ``benches/converter.sp`` drives the real divider as
``benches/divider.sp`` does and loads each converter output with 25 fF. Duty is read at half the
supply, the rising skew is the distance of out_n's rise from half a period after out_p's, the
delay runs from the input's zero crossing to the output's rising 50% point, and the edge is the
slowest from 20 to 80%. Current is that of both converters at the corner's own supply, and the
swing is the divider's I under this load.

.. list-table:: Corners and crossings, 0.3 / 0.6 V of clock
   :header-rows: 1

   * - Corner
     - Duty, worst of i, ib, q, qb
     - Rising skew
     - Edge
     - Current
     - Divider swing
   * - tt
     - 49.82 / 49.28%
     - 0.00 / 0.00%
     - 22.7 / 22.7 ps
     - 2.193 / 2.187 mA
     - 0.351 / 0.655 V
   * - slow_hot
     - 50.31 / 49.90%
     - 0.04 / 0.00%
     - 31.8 / 31.3 ps
     - 1.925 / 1.956 mA
     - 0.313 / 0.531 V
   * - fast_cold
     - 49.72 / 49.54%
     - 0.00 / 0.00%
     - 16.4 / 16.4 ps
     - 2.443 / 2.425 mA
     - 0.368 / 0.763 V
   * - slow_cold
     - 50.46 / 50.29%
     - 0.04 / 0.01%
     - 29.5 / 28.3 ps
     - 1.866 / 1.917 mA
     - 0.340 / 0.623 V
   * - sf
     - 49.95 / 49.42%
     - 0.00 / 0.00%
     - 21.3 / 21.3 ps
     - 2.200 / 2.194 mA
     - 0.347 / 0.647 V
   * - fs
     - 49.75 / 49.21%
     - 0.00 / 0.00%
     - 24.3 / 24.3 ps
     - 2.185 / 2.179 mA
     - 0.356 / 0.663 V
   * - tt, wcs passives
     - 49.96 / 49.33%
     - 0.00 / 0.00%
     - 22.7 / 22.7 ps
     - 2.189 / 2.180 mA
     - 0.373 / 0.652 V
   * - tt, bcs passives
     - 49.76 / 49.31%
     - 0.00 / 0.00%
     - 22.8 / 22.7 ps
     - 2.197 / 2.194 mA
     - 0.318 / 0.630 V

The duty holds within 50 ± 1% and the rising edges within 0.04% of the period of half a period
apart at every corner and crossing, and the edges within 35 ps. The divider swings more than under
the four level_converters (0.327 / 0.609 V at tt), because each of its outputs now drives one
8 µm gate instead of two. At 1.2 V with 0.6 V of clock both converters draw 2.187 mA at tt and
2.279 mA at fast_cold, against our targets of 1.2 and 1.5 mA.

On the 8 mismatch samples at tt the duty ran from 48.94 to 50.85% with 0.3 V of clock and from
48.38 to 50.32% with 0.6 V, the rising skew reached 1.45% of the period, and the rising delays
of the I and Q converters differed by 0.62 to 7.97 ps. The targets of 1% and about 1 ps are not
met there. A pair of 16 µm, square inverters of 4 / 8 µm, rppd loads three times as wide and
cross-coupled inverters twice as wide and twice as long each left the largest difference between 7.2 and 9.5 ps
on the same samples with 0.3 V of clock. Without the gain stage's cross-coupled inverters it was
9.2 ps, and with gain inverters of 3 / 6 µm 6.2 ps for 0.08 mA more. We reran the deck of sample
1 with the inner nodes recorded. The I and Q converters' differential delays there differ by
0.7 ps at the pair's output and by 5.2 ps after the gain inverters, of 8.0 ps at the output, so
the gain stage is where the mismatch is spent. It takes 81 ps at tt, and a faster gain stage is
the next try.

Second phase generator
~~~~~~~~~~~~~~~~~~~~~~

The second ``clock_phases`` follows the plan's rules as far as the kit's speed let us. Its
cells are written by ``python3 xschem/phases.py`` through ``dryphase.schematic``, which draws each
device and instance pin with a label of its net. Every device is an sg13_lv transistor of our own
sizes, apart from the two converters and the nmos_mirror.

.. list-table::
   :header-rows: 1

   * - Part
     - What it does
   * - clock_converter, two
     - The I and Q converters of the subsection "Clock converter", each with complementary outputs.
   * - phase_buffer, four
     - An inverter of 15 / 30 µm (NMOS / PMOS) turns a converter's opposite output into the phase
       signal i, q, ib or qb, and one of 22 / 36 µm inverts it again. All four phase signals rise
       on like edges through the same two stages.
   * - phase_driver_up, four
     - A NAND of the opposite signal's inverse (start, rising where the phase's own signal rises)
       and the next signal's inverse (stop), with 19.2 µm NMOS, a 4.8 µm start PMOS and a 14 µm
       stop PMOS, then an inverter of 20 / 46 µm into the gates. The window is the quarter period
       between two converters' crossings, stretched by the stop path's NAND rise and inverter fall
       against the start path's NAND fall and inverter rise.
   * - phase_driver_down, four
     - A NAND3 of the previous down driver's input node (previous), the phase signal (start) and
       the next signal's inverse (stop), with 26 µm NMOS, 2 µm PMOS on previous and start and a
       52 µm PMOS on stop, then an inverter of 12 / 36 µm. It ends with its up window's
       neighbour starting, and it opens only once the previous down driver's input has risen.
   * - bias
     - ibias is the nmos_mirror's reference, which also sets the converters' pair tails. The
       mirror's 200 µA output sinks through a PMOS diode of four 5 / 1 µm units, and a fifth unit
       feeds 50 µA into the divider's replica.

The up-conversion windows are formed near the gates and both ends come from like edges, so the
quarter period is the divider's quadrature. The stretch beyond the quarter is the difference of
two gate paths, not a delay cell, and it moves with the ratio of NMOS to PMOS strength. We found
no place for a trim, because the windows stay inside the range where the specification's rows
hold (section "Window range") at every corner, crossing and sample.

A down-conversion window is interlocked on its predecessor. Its NAND3 cannot pull down until the
previous down driver's input has risen, which is the moment that driver starts to pull its gates
down, so a down window always starts a NAND3 fall after the previous one ends. That is the gap
below 0.3 V, 9.4 to 23 ps over the corners. We read the previous driver's input and not its gate,
because both tries that read the gates lost the down pulses: a sense inverter on each gate into
the next NAND3, and a NOR2 of the window and the previous gate as the last stage. The plan asks
for the gates themselves (design review F1). What this leaves open is design review G2: with
50 fF more on the down0 gate alone the gap falls to 1.3 ps at fast_cold and down0 no longer
reaches 80% of the supply at slow_hot, and with 150 fF the gap is -13.3 ps at fast_cold. The row
down_gap_loaded holds that case, printed by ``signoff run signoff/clock_path.toml``.

Figures of the second generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Printed by ``signoff run signoff/clock_path.toml`` on the schematic of ``clock_path`` and the
switch gates of up_quad and down_quad, as for the first generator, while the bench still took a
fixed 0.5 ps step. With ngspice's own step, which the bench now takes, the same run prints every
window, edge and gap within 0.1 ps of these, the gap from 9.42 ps and the current from 16.50 to
18.72 mA. Windows are between 50% points,
the edges the slowest from 20 to 80%, the gap below 0.3 V, the gate swing the lowest pulse top in
percent of the supply, and the duty the largest distance from 50% of i, q, ib and qb. The
current is at 1.2 V, the rest at each corner's own supply.

.. list-table::
   :header-rows: 1

   * - Corner, clock
     - Up windows, edge
     - Down window, edge
     - Gap
     - Gate swing
     - Duty
     - Current
   * - tt, 0.3 V
     - 127.1 to 127.9 ps, 34.3 ps
     - 73.2 ps, 18.5 ps
     - 14.3 ps
     - 102.3%
     - 1.61
     - 17.65 mA
   * - tt, 0.6 V
     - 126.6 to 127.7 ps, 34.3 ps
     - 73.1 ps, 18.5 ps
     - 14.3 ps
     - 102.3%
     - 1.66
     - 17.75 mA
   * - slow_hot, 0.3 V
     - 123.3 to 125.0 ps, 47.4 ps
     - 59.4 ps, 26.6 ps
     - 23.2 ps
     - 91.8%
     - 2.39
     - 16.49 mA
   * - slow_hot, 0.6 V
     - 121.3 to 123.5 ps, 47.8 ps
     - 59.1 ps, 26.8 ps
     - 23.1 ps
     - 91.3%
     - 2.59
     - 16.59 mA
   * - fast_cold, 0.3 V
     - 121.6 to 122.3 ps, 25.1 ps
     - 80.4 ps, 14.9 ps
     - 9.5 ps
     - 102.8%
     - 1.32
     - 18.59 mA
   * - fast_cold, 0.6 V
     - 121.8 to 122.5 ps, 25.1 ps
     - 80.4 ps, 14.9 ps
     - 9.5 ps
     - 102.8%
     - 1.28
     - 18.72 mA

Every pulse reaches its gates, LO0 runs at exactly half the clock in every run, and the two
phase sets stay within 0.70 ps of quadrature. The gap is met everywhere, and so is the gate swing
of 90%. The up windows are inside the specification's 109.6 to 145.1 ps everywhere but miss our
122.4 ± 4 ps by 5.5 ps at tt. The up edges miss our 40 ps at slow_hot, 47.8 ps, and the down
edges our 25 ps there, 26.8 ps. The duty of the phase signals is 1.3 to 2.6 points from 50%,
against our 1%, although the converters alone hold 1% (subsection "Converter figures"): the phase
buffer's first inverter adds its own rise and fall difference.

On the 8 mismatch samples at tt with 0.3 V of clock the gap is 12.97 to 13.84 ps, the up windows
117.6 to 140.0 ps, the up-conversion skew 1.48 to 5.65 ps and the down-conversion skew 0.52 to
4.29 ps, the duty 1.59 to 2.95 points from 50%, and the current 17.61 to 17.70 mA. The skews come
from the converters' I and Q delays, which differ by up to 7.97 ps on the same samples (F3).

.. list-table:: Current at 1.2 V by supply, mA
   :header-rows: 1

   * - Part
     - tt, 0.3 V
     - fast_cold, 0.6 V
     - Budget, tt / fast_cold
   * - converters, bias branch, phase buffers and window gates, on vdd
     - 12.30
     - 13.03
     - 1.8 / 2.2 for converters and gates
   * - drivers, on vdd_drive
     - 4.17
     - 4.35
     - 5.0 / 6.2 for both phase sets
   * - divider, on vdd_divider
     - 1.12
     - 1.29
     - 1.6 / 2.0
   * - reference, 50 µA
     - 0.05
     - 0.05
     - 0.1 / 0.1
   * - in all
     - 17.65
     - 18.72
     - 8.5 / 10.5

The drivers fit their budget and the divider its own, but the gates and buffers on vdd draw seven
times theirs. The kit's lv inverter has a fanout-of-four delay of 70 to 90 ps at tt (chains of
inverters from 1 / 2 µm to 4 / 8 µm on a throwaway deck), close to the quarter period, so every
stage that forms a window must run at a fanout near two to keep its edges inside the window at
slow_hot. The interlocked down windows are 59 ps long there, so their NAND3 must fall and rise
well inside that, which sets the down NAND3 and the large stop PMOS that loads the inverse nodes. The converters draw 2.19 mA of it and the bias branch 0.25 mA.

The crossings, printed by ``signoff sim signoff/clock_path_crossings.toml clock --schematic
--samples 0`` outside CI, keep every pulse too. slow_cold has typical passives.

.. list-table:: Crossings, at each crossing's own supply, current at 1.2 V
   :header-rows: 1

   * - Crossing, clock
     - Up windows, edge
     - Down window, edge
     - Gap
     - Duty
     - Current
   * - slow_cold, 0.3 / 0.6 V
     - 128.9 to 130.8 / 125.4 to 128.3 ps, 42.9 ps
     - 61.4 ps, 22.8 ps
     - 22.7 ps
     - 2.01 / 2.45
     - 16.74 / 16.83 mA
   * - ff_hot_low, 0.3 / 0.6 V
     - 126.1 to 127.4 ps, 33.5 ps
     - 74.0 ps, 19.1 ps
     - 13.5 ps
     - 1.09 / 1.18
     - 18.74 / 18.86 mA
   * - sf, 0.3 / 0.6 V
     - 129.2 to 130.3 ps, 34.3 ps
     - 74.8 ps, 18.2 ps
     - 12.5 ps
     - 1.78 / 1.82
     - 17.60 / 17.71 mA
   * - fs, 0.3 / 0.6 V
     - 124.6 to 126.0 ps, 34.7 ps
     - 71.3 ps, 19.3 ps
     - 15.9 ps
     - 1.23 / 1.30
     - 17.68 / 17.79 mA
   * - tt, wcs passives, 0.3 / 0.6 V
     - 127.7 to 128.8 ps, 34.3 ps
     - 73.1 ps, 18.5 ps
     - 14.3 ps
     - 1.47 / 1.45
     - 17.63 / 17.69 mA
   * - tt, bcs passives, 0.3 / 0.6 V
     - 125.9 to 127.5 ps, 34.3 ps
     - 73.1 ps, 18.5 ps
     - 14.3 ps
     - 1.70 / 1.81
     - 17.66 / 17.81 mA

Between sf and fs the up windows move by 4.3 ps, a share that no per-corner code can see. The
corners move them by 6.6 ps at most, from 121.3 ps at slow_hot to 127.9 ps at tt, and mismatch
takes them from 117.6 to 140.0 ps on the samples at tt. All of it stays inside 109.6 to 145.1 ps.

The bench simulates 4.9 ns. With a fixed 0.5 ps step one run took 49 to 55 s and with ngspice's
own step of up to 2 ps 13 to 15 s, at tt with 0.3 V and at slow_hot and fast_cold with 0.6 V of
clock, six runs at once on one thread each while other runs shared the eight cores. That is
about 10 and 3 s per simulated ns. Every window, edge and gap of the two steps agreed within
0.093 ps, the currents within 0.07% and the gate swing within 0.07 points, so the bench now uses
ngspice's own step. With the fixed step ``signoff run signoff/clock_path.toml`` took 4 min 4 s of
wall time on 8 cores and 26 core-minutes for its 28 runs and the planted fault. With its own
step, and the six runs of down_gap_loaded added, it took 1 min 3 s and 6.8 core-minutes.

Attempts on the current
~~~~~~~~~~~~~~~~~~~~~~~

The specification's supply_current row is missed. Each attempt below was one structure of the
phase generator, sized on throwaway decks with ideal 50% inputs through a 15 / 30 µm inverter and
the bench's switch gates as loads, which are not in the tree. The currents are those of the phase
generator with that input inverter and without the converters and divider, at tt with 1.2 V and at
fast_cold with its own 1.26 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Current, tt / fast_cold
     - Why it was dropped
   * - First generator, mirror-loaded converters and taper-of-three drivers from a NAND
     - 13.16 / 13.96 mA with its converters
     - lost down pulses at fs and on half the mismatch samples, and its gap was -48.9 ps
   * - Like-edge up windows as built, down windows from the signal delayed one more stage, no
       interlock
     - 12.4 / 13.7 mA
     - the down gap came out 14.4 ps at slow_hot but -2.6 ps at tt and -3.8 ps at fast_cold, and
       any sizing that moved one corner moved the others the other way
   * - Interlocked as built, every gate and buffer at 0.65 of its width
     - 10.8 / 12.4 mA
     - the down pulses topped out at 65% of the supply at slow_hot
   * - Interlock in the last stage, a NOR2 of the window and the previous down gate
     - 9.9 / 11.4 mA
     - no down pulse reached 80% of the supply at tt and slow_hot, through the stacked PMOS
   * - Interlocked, the sizing that we drew
     - 13.7 / 15.3 mA
     - kept: it holds the gap and every pulse

The plan's budget assumed drivers close to C × V × f over their nodes, which ours are, but it
left 1.8 mA for the converters and all the window logic. At this kit's speed we see no way to
form 25% windows with 40 ps edges at slow_hot within it. Narrower up-conversion switches would
take about 0.5 mA off the drivers and their gates, but cost third-harmonic rejection at
slow_hot, where the design point below has none to spare, so we did not try them at transistor
level.

Design point with the second generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 studies/signal_path/design_point.py`` runs the point as built with the second
generator's windows, edges and down-conversion windows at each corner, the means over the four
phases from the bench with 0.3 V of clock (``MEASURED_CLOCK`` in ``studies/signal_path/evaluate.py``).

.. list-table:: With the measured clock of the second generator
   :header-rows: 1

   * - Corner
     - Code 0 gain
     - Worst third harmonic
     - Bank code, even / odd
     - Delay, code 0 / 1
     - Flatness, code 0 / 1
   * - tt
     - -16.01 dB
     - 13.16 dB
     - 3 / 4
     - 2.444 / 2.542 ns
     - 4.01 / 3.83%
   * - slow_hot
     - -16.19 dB
     - 10.69 dB
     - 0 / 1
     - 2.500 / 2.522 ns
     - 4.28 / 3.91%
   * - fast_cold
     - -15.69 dB
     - 13.31 dB
     - 6 / 6
     - 2.527 / 2.459 ns
     - 4.31 / 3.65%

The third harmonic now meets the specification's 10 dB at every corner, where the first
generator's clock left 9.77 dB at slow_hot, and the delays sit within 2.3% of 2.5 ns. Gain now
misses the specification's -16 dB in the model at tt by 0.01 dB and at slow_hot by 0.19 dB. At
tt the window is 5 ps longer than the point's, and at slow_hot the edges are 43.6 ps from 20 to
80% and the down windows 60 ps. With 122.4 ps windows and the measured edges the model gives
-15.71, -16.11 and -15.72 dB, so at slow_hot it is the edges and down windows, not the window,
that cost the gain. Our targets of -15 dB, 11 dB and 4% flatness are missed at every corner.
The transistor-level window study gave -15.29 dB at slow_hot for a 125.9 ps window with 40 ps
edges and 86 ps down windows, so the block's own phase bench will decide this row.

``python3 studies/signal_path/design_point.py --levers`` moves one lever at a time from the point
with 122.4 ps windows and the measured edges. Down-conversion windows of 86 ps instead of the
measured ones bring slow_hot's gain from -16.11 to -15.45 dB, so the interlock's short down
windows at slow_hot cost 0.66 dB there. Narrower up-conversion switches, which would save driver
current, fail in the model with the same clock. With 20 µm slow_hot gives -16.07 dB, 9.98 dB of
third-harmonic rejection, 5.34% of flatness and 2.777 ns on code 0, and with 14 µm 9.58 dB,
6.84% and 3.146 ns. Lighter gates would also give faster edges, which this run does not see, and
we did not run the narrower switches at transistor level.

Baseband cells
--------------

The design point asks for a 3-bit bank of smaller units behind switches, and sign cells whose
two 32.4 µm segments each have rppd in series. This section chooses the bank's unit and fixed
group for room at every corner and crossing, and gives the two cells as built.

Room in the bank
~~~~~~~~~~~~~~~~

With the point that the clock path left, 17 fixed units of 0.3183 pF, slow_hot calibrates to
code 0 and fast_cold to code 7 (D1). A window a few picoseconds off moves the delay by about 1%
a picosecond (C3), so we chose C_unit and N_fixed again with the clock that the clock bench
measures. ``python3 studies/signal_path/bank_room.py`` runs the switch-level model at tt,
slow_hot and fast_cold and at the crossings of the plan, slow_cold, ff_hot_low (ff at 85 °C and
1.14 V), sf, fs, and tt transistors with wcs and with bcs passives. At each one it takes the
windows and edges that ``signoff sim signoff/clock_path.toml clock --samples 0 --at
clock_vpk=0.3`` and the same run of ``signoff/clock_path_crossings.toml``, to which we added
ff_hot_low, measured. It moves the
up-conversion window to 118.4 and 126.4 ps, the ends of the clock path's tolerance, and to the
measured window less and plus 4 ps, because slow_hot, slow_cold and fast_cold already lie outside
the tolerance (B3). That makes 45 cases. Switch resistance, unit capacitance and the gate
threshold come from the primitives' benches at each crossing (``signoff sim
signoff/crossings.toml switch`` and ``bank``, and the sweep of ``gate_threshold.py``). At fs no
down-conversion pulse reaches 80% of the supply with 0.3 V of clock, so that case takes tt's
down-conversion phases.

The model also carries the extraction's increment. switch_quad's extracted wiring is 0.25 fF per
µm of switch on each terminal net (``signoff extract signoff/primitives.toml switch_quad``), each
rppd end about 1 fF, the bank's switches and bottom plate 50 fF a side, and we allow 20 fF of
routing on each node. That adds 34, 148, 72 and 74 fF to each side of the RF, baseband, path and
output nodes.

For each case and parity the study finds the delay against C_d, and for each candidate the bank
code nearest 2.5 ns and its distance from it. A candidate's margin is 10% less the worst
distance over the cases and both parities.

.. list-table:: Candidates, worst margin to the specification's ±10% over the 45 cases
   :header-rows: 1

   * - C_unit, N_fixed
     - Worst margin
     - Where
   * - 0.3183 pF, 17 (left by the clock path)
     - -7.18 points
     - code 1 at fast_cold, window 131.1 ps, bank code 7, 2.071 ns
   * - 0.5600 pF, 9
     - 5.82 points
     - code 0 at slow_hot, window 113.7 ps, bank code 0, 2.605 ns
   * - 0.5950 pF, 8
     - 5.10 points
     - code 0 at slow_cold, window 112.3 ps, bank code 1, 2.622 ns
   * - 0.5150 pF, 10
     - 3.75 points
     - code 0 at slow_hot, window 113.7 ps, bank code 0, 2.656 ns
   * - 0.4750 pF, 11
     - 2.10 points
     - code 1 at fast_cold, window 131.1 ps, bank code 7
   * - 0.4425 pF, 12
     - 0.65 points
     - code 1 at fast_cold, window 131.1 ps, bank code 7
   * - 0.5575 pF, 9 on even and 10 on odd codes
     - 5.78 points
     - code 0 at slow_cold, measured window, bank code 0

The table below gives three candidates at each corner and crossing with the measured windows.
Each cell holds the bank code, the delay and its distance from 2.5 ns for codes 0 / 1. A bank
code k leaves k codes below it and 7 - k above.

.. list-table:: Codes 0 / 1 with the measured windows: bank code, delay and distance from 2.5 ns
   :header-rows: 1

   * - Corner or crossing
     - 0.3183 pF, 17
     - 0.5600 pF, 9
     - 0.5150 pF, 10
   * - tt
     - 7 / 7, 2.519 / 2.522 ns, +0.8 / +0.9%
     - 5 / 5, 2.581 / 2.584 ns, +3.2 / +3.4%
     - 5 / 5, 2.545 / 2.549 ns, +1.8 / +1.9%
   * - slow_hot
     - 0 / 0, 2.693 / 2.464 ns, +7.7 / -1.4%
     - 0 / 1, 2.524 / 2.543 ns, +1.0 / +1.7%
     - 0 / 1, 2.574 / 2.570 ns, +3.0 / +2.8%
   * - fast_cold
     - 7 / 7, 2.135 / 2.108 ns, -14.6 / -15.7%
     - 7 / 7, 2.477 / 2.449 ns, -0.9 / -2.0%
     - 7 / 7, 2.424 / 2.397 ns, -3.0 / -4.1%
   * - slow_cold
     - 0 / 1, 2.566 / 2.522 ns, +2.6 / +0.9%
     - 0 / 1, 2.404 / 2.470 ns, -3.8 / -1.2%
     - 0 / 1, 2.452 / 2.496 ns, -1.9 / -0.2%
   * - ff_hot_low
     - 7 / 7, 2.418 / 2.252 ns, -3.3 / -9.9%
     - 5 / 6, 2.477 / 2.461 ns, -0.9 / -1.5%
     - 5 / 7, 2.443 / 2.559 ns, -2.3 / +2.4%
   * - sf
     - 7 / 7, 2.546 / 2.533 ns, +1.9 / +1.3%
     - 4 / 4, 2.435 / 2.421 ns, -2.6 / -3.2%
     - 5 / 5, 2.573 / 2.560 ns, +2.9 / +2.4%
   * - fs
     - 7 / 7, 2.423 / 2.463 ns, -3.1 / -1.5%
     - 5 / 5, 2.483 / 2.524 ns, -0.7 / +0.9%
     - 5 / 5, 2.449 / 2.489 ns, -2.1 / -0.5%
   * - tt_slow_passives
     - 4 / 4, 2.479 / 2.556 ns, -0.9 / +2.3%
     - 3 / 3, 2.491 / 2.569 ns, -0.4 / +2.8%
     - 3 / 3, 2.482 / 2.560 ns, -0.7 / +2.4%
   * - tt_fast_passives
     - 7 / 7, 2.239 / 2.169 ns, -10.5 / -13.2%
     - 6 / 7, 2.446 / 2.520 ns, -2.2 / +0.8%
     - 7 / 7, 2.542 / 2.466 ns, +1.7 / -1.4%

We chose 9 fixed units of 0.56 pF, a 19.27 µm square. Its worst case over the 45 cases is 4.2%
long, code 0 at slow_hot with a 113.7 ps window, and with the measured windows every case lies
within 3.8% of 2.5 ns. C_d spans 16/9 of its lowest value, against 24/17 for the old bank, and
its first step is 11%, so a case inside the span calibrates to within about 5.5% of 2.5 ns. The
point left by the clock path misses the ±10% by 7.2 points at fast_cold. It was centred with
122.4 ps windows, and with the 127.1 ps windows and 21.7 ps edges measured there its code 7
gives 2.135 and 2.108 ns.

The room is bought with the step. slow_hot and slow_cold still calibrate to code 0 or 1 and
fast_cold to code 7, but with the measured windows at 1.0% long and 2.0% short, where the old bank
stood at 7.7% and 15.7%. A first run of the study, with the windows moved only to the ends of
the tolerance and without the bank switches' drains in the increment, put ten units of 0.5175 pF
ahead by 6.16 against 5.98 points. Ten units lose at slow_hot once its own short window counts. A fixed group switched by the code's parity gains nothing here, so we did not build one.

The margin rests on the extraction's increment at the RF node, which is mostly our allowance for
routing. With that increment halved the chosen bank keeps 2.72 points, and with it 50% larger
4.26 points, where ten units of 0.515 pF keep 0.11 and 2.65 (B2). Flatness at the calibrated code
is not part of the choice, since no bank moves it much. It reaches 5.01% at slow_hot with a
113.7 ps window and 5.19% at slow_cold, past the delay_flatness row's 5%, and 6.33% with the RF
increment 50% larger (B1).

Delay bank
~~~~~~~~~~

``delay_bank`` is the bank of one baseband pair, built by ``python -m dryphase build
delay_bank``. It draws cmim_array with 9 fixed units and groups of 1, 2 and 4 units of 19.27 µm,
one unit shape in a shared array inside its ring of dummy strips. Each binary group's top plates
sit behind an sg13_lv_nmos switch of 5.4 µm per unit, whose source is bb_p, and the shared
bottom plate is bb_n. The switches float at the baseband common mode of 0 V.

The model carries each group's switch in series with its units (``SignalPath``'s
bank_switch_ohm). With the switches closed instead, the calibrated delays of the built point
below change by at most 0.5%, its flatness by at most 0.05 points and its third harmonic by at
most 0.08 dB (``python3 studies/signal_path/design_point.py --levers``), inside the 1% that we
allowed them. On the extracted layout ``signoff sim signoff/primitives.toml delay_bank --corner
tt,slow_hot,slow_cold,fast_cold --samples 0`` prints:

.. list-table:: delay_bank, extracted
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 7
     - Largest / smallest step
     - Switch of 1 / 2 / 4 units
   * - tt
     - 5.094 pF
     - 9.029 pF
     - 11.16 / 6.48%
     - 139.6 / 70.55 / 35.62 Ω
   * - slow_hot
     - 5.597 pF
     - 9.922 pF
     - 11.15 / 6.50%
     - 172.2 / 86.79 / 43.72 Ω
   * - fast_cold
     - 4.592 pF
     - 8.136 pF
     - 11.16 / 6.46%
     - 120.5 / 61.03 / 30.87 Ω

The README gives every code at four corners. At tt code 0 is 53 fF above its 9 units by hand,
the wiring between bb_p and bb_n and onto the open groups' plates. The bottom plate carries 96 fF
to vss and bb_p 14 fF, about 65 fF a side with the switches' sources, where the bank study
allowed 50 fF.

Sign cell
~~~~~~~~~

``sign_cell`` has two segments of six 5.4 µm fingers, and each of its eight switches has its own
rppd on the baseband side. Both resistors are built from one unit, 5.5 µm by 0.79 µm, 50.03 Ω at
tt by the kit's formula, so that their ratio holds over corners (D8). Segment 1 takes one unit and
segment 0 four in series and two in parallel, 225 Ω at tt. The clock point had balanced segment
0 at 226.7 Ω, and 4.5 units is 0.75% less.

.. list-table:: Path resistance, switch and rppd, from ``signoff sim signoff/primitives.toml sign``
   :header-rows: 1

   * - Corner
     - Segment 1, extracted / schematic
     - Segment 0, extracted / schematic
   * - tt
     - 76.54 / 69.11 Ω
     - 253.29 / 244.05 Ω
   * - slow_hot
     - 85.12 / 77.61 Ω
     - 274.38 / 264.73 Ω
   * - fast_cold
     - 70.26 / 62.94 Ω
     - 235.32 / 226.54 Ω

At tt the extracted paths are 4.6% and 2.1% above the 73.2 and 248.2 Ω that the point took from
switch_quad's figure per µm and the rppd values. Our own stretch rows at those figures ±10% are
missed at slow_hot by both paths and at slow_cold by segment 1. The extracted wiring is 19.2 fF
on each bb net and 34.9 fF on each path net.

Design point as built
~~~~~~~~~~~~~~~~~~~~~

``python3 studies/signal_path/design_point.py`` runs the point with these cells. At each corner it
takes the sign cell's two path resistances, the bank's C_unit fitted to its eight codes and its
1-unit switch from the benches above, and the windows and edges that the clock bench measured
with 0.3 V of clock. The wiring on each node is the sign cells' and the bank's extracted figures,
switch_quad's 0.25 fF per µm on the mixers' nets and 20 fF of routing, 34, 130, 68 and 74 fF on
each side of the RF, baseband, path and output nodes. The second table moves only the
up-conversion windows to the 122.4 ps that the clock path's rows ask for.

.. list-table:: As built, with the measured clock
   :header-rows: 1

   * - Corner
     - Code 0 gain
     - Worst third harmonic
     - Bank code, even / odd
     - Delay, code 0 / 1
     - Flatness, code 0 / 1
     - Largest step
     - Gain spread
   * - tt
     - -16.77 dB
     - 15.14 dB
     - 4 / 4
     - 2.466 / 2.450 ns
     - 3.66 / 3.29%
     - 10.17%
     - 4.00 dB
   * - slow_hot
     - -15.77 dB
     - 9.77 dB
     - 0 / 1
     - 2.558 / 2.553 ns
     - 4.78 / 4.32%
     - 10.11%
     - 3.70 dB
   * - fast_cold
     - -16.00 dB
     - 14.60 dB
     - 7 / 7
     - 2.566 / 2.540 ns
     - 4.26 / 3.75%
     - 10.13%
     - 4.10 dB

.. list-table:: As built, with 122.4 ps windows and the measured edges
   :header-rows: 1

   * - Corner
     - Code 0 gain
     - Worst third harmonic
     - Bank code, even / odd
     - Delay, code 0 / 1
     - Flatness, code 0 / 1
   * - tt
     - -15.98 dB
     - 12.23 dB
     - 3 / 3
     - 2.536 / 2.423 ns
     - 4.21 / 3.49%
   * - slow_hot
     - -16.00 dB
     - 10.65 dB
     - 0 / 1
     - 2.467 / 2.495 ns
     - 4.36 / 4.00%
   * - fast_cold
     - -15.73 dB
     - 13.53 dB
     - 6 / 6
     - 2.503 / 2.443 ns
     - 4.24 / 3.61%

The delays hold. Every calibrated delay lies within 2.7% of 2.5 ns, also with cmim 10% either
side at the corner's resistances, and codes 0 and 1 stay within 1.1% of each other at their
codes, so the odd segment's 4.5 units keep the parities together. Three targets of the point are
lost. The largest step is 10.1% against our 6%, which the bank's room bought on purpose. With the
measured clock the code 0 gain is -16.77 dB at tt and -16.002 dB at fast_cold, past the
specification's -16 dB, because the 136.3 and 127.1 ps windows there overlap I and Q, and the
third harmonic is 9.77 dB at slow_hot, past its 10 dB, because the 117.7 ps windows there are
short. With 122.4 ps windows both rows hold, slow_hot's gain by 0.001 dB. Gain then sits at
-15.73 to -16.00 dB against our -15 dB, the third harmonic at 10.65 dB against our 11 dB, and
flatness reaches 4.36% against our 4%.

We looked for a rebalance with ``python3 studies/signal_path/design_point.py --levers``, which
moves one lever at a time from the second table's point.

.. list-table:: One lever at a time, code 0 gain / worst third harmonic / worst flatness
   :header-rows: 1

   * - Lever
     - tt
     - slow_hot
     - fast_cold
   * - as built
     - -15.98 dB / 12.23 dB / 4.21%
     - -16.00 dB / 10.65 dB / 4.36%
     - -15.73 dB / 13.53 dB / 4.24%
   * - down-conversion switches 22 µm
     - -15.82 / 12.22 / 4.83
     - -15.77 / 10.64 / 5.11
     - -15.70 / 13.53 / 4.82
   * - even rppd 40 Ω
     - -15.89 / 12.23 / 4.37
     - -15.92 / 10.65 / 4.69
     - -15.62 / 13.53 / 4.27
   * - up-conversion windows 31%
     - -16.24 / 13.16 / 3.87
     - -16.22 / 11.47 / 4.01
     - -15.97 / 14.47 / 3.92
   * - up-conversion switches 36 µm
     - -16.17 / 12.62 / 4.03
     - -16.12 / 11.04 / 4.28
     - -15.91 / 13.87 / 4.00
   * - down-conversion windows 86 ps
     - -15.60 / 12.23 / 4.48
     - -15.69 / 10.65 / 4.54
     - -15.70 / 13.53 / 4.27
   * - no wiring on the nodes
     - -15.76 / 13.21 / 2.62
     - -15.78 / 11.67 / 2.97
     - -15.04 / 14.33 / 2.77

No lever of the signal path brings gain and third harmonic back together. Each one that buys
gain costs rejection or flatness, and the longer windows that buy rejection cost gain. The
wiring on the nodes costs about 1 dB of rejection and 1.5 points of flatness by itself, and the
down-conversion windows, 67.5 ps at tt against the 86 ps that the point asked for, cost up to
0.4 dB of gain. So we kept the point and its cells as built. What moved is the bank, chosen for
room, and the odd segment's rppd, rounded to 4.5 units. The gain and third-harmonic margins go
back to the clock path, whose windows must come to 122.4 ps and whose down-conversion windows
to 86 ps, and to the block's layout, which must keep the RF and output routing short. The
phase bench of the delay element will judge the rows on the block.

Common mode
-----------

Every signal switch works around 0 V, because its gate swings only to vdd. The source, the
load and the baseband capacitors are all differential, so the block sets that level itself.
out_p and out_n each go to vss through an rppd resistor of 5 kΩ, and every signal node reaches
them through the switches within one carrier period. Together they cost about 0.04 dB of gain.
Without them the signal nodes float, and with the gates held at 1.2 V they charge up through
gate leakage to about 1.1 V, where the switches are almost off. (N2)

The RF ports carry no DC. They are coupled through capacitors outside the block, since a stage
biased at 0.6 V and coupled directly pulls the signal nodes up with it and raises the switch
resistance more than ten times.

.. list-table::
   :header-rows: 1

   * - Port
     - DC condition
   * - rf_p, rf_n
     - AC coupled outside the block
   * - out_p, out_n
     - AC coupled outside the block, 5 kΩ to vss each on chip

Benches drive the block from a floating Norton source and load it with a floating 50 Ω, so
that nothing of the bench holds the signal nodes at 0 V. A missing bleed resistor then fails
gain and delay instead of hiding behind the bench's ground. (N2)

Odd codes and gain spread
-------------------------

On an odd code each baseband current splits between two paths, and odd codes come out 4.0 to
4.3 dB below even codes at the design point. The block has no amplitude trim, and the study
under "Gain spread" above found no lever that brings the spread near 1 dB with code 0 held. The
phase bench reports gain_spread_db for the block as built, with no trim in its post script, and
that stretch row stays a known miss. (N5)

Phase bench
-----------

The phase bench runs with a clock of 0.3 V peak differential, the weakest that the clock port
accepts. (N6)

In a balanced four-phase path the output at three times the carrier follows the conjugate of
the input, so the third harmonic appears wholly in M3 and W3 is zero. The bench reads the
third-harmonic rejection of each code as 20 log10(\|W1\| / (\|W3\| + \|M3\|)), its worst case over
input phase, and reports the worst code. The measurement is tested on an ideal four-phase I/Q
path with plain 25% phases, where it must read 9.54 dB. It is not tested on one 25% mixer, whose
W and M are equal and cannot tell this definition from \|W1\| / \|W3\|. (N1)

Delay bench
-----------

The delay bench runs with a clock of 0.3 V peak differential. (N6)

Its tones sit at ±5 and ±15 MHz around 2.45 GHz, in place of the plan's ±5 and ±10 MHz. In the
200 ns window they hold 487, 489, 491 and 493 whole cycles, against 490 for the LO. Adjacent tones give three pair delays, centred at -10, 0 and
+10 MHz. (N3)

A pair's delay is the mean of the group delay across its 10 MHz. For a parabola this lies above
the curve at the pair's centre by the curvature times (10 MHz)² / 12, the same for all three
pairs. The bench fits the parabola through the three pair delays and removes that offset. It
reports the parabola's mean over 2.44 to 2.46 GHz as envelope_ns, and its range there over that
mean as variation_pct. This is exact for tilt and curvature, also when the peak of the curve
lies off the carrier, which a shifted baseband pole causes. The measurement is tested on a
parabola with its vertex 5 MHz off the carrier, where the largest and smallest of the three pair
delays alone read 10.5% for a true 11.6%. (N3)

Supply bench
------------

The supply bench runs twice, at 0.3 and 0.6 V peak differential, which adds 90 simulated ns to
CI. It counts the periods of LO0 and of the clock over a whole number of clock periods after
start-up, and prints neither idd_ma nor down_gap_ps unless LO0 has exactly half as many. A
divider that stops or runs at another rate then fails both rows. The supply current alone would
pass it, since the budget stays within 12 mA for any LO rate up to 1.29 times the carrier. (N6)

Crossings
---------

Outside CI, the delay element runs at each crossing that the plan lists: slow_cold, ff at 85 °C
and 1.14 V, sf, fs, and passives against transistors. At each one it first calibrates its bank
codes for both code parities there, and then runs the supply, phase and delay benches with those
codes. slow_cold is not among the block's CI corners, and the supply bench has no RF input, so
otherwise the signal path would never run with the clock path at ss, -40 °C and 1.14 V. A
crossing takes about 3,000 simulated ns, 55 to 75 core-minutes at 1.1 to 1.5 s per simulated ns.
A failure is mended and kept as a corner or a row, or listed. (N4)
