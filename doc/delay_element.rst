Delay element
=============

The delay element moves its RF input current down to baseband with a four-phase passive
mixer, delays it in an RC low-pass on the I and Q pairs, and moves it back up through four
mixers whose signs come from the sign cells, as in "Multi-band RF Time Delay Element Based on
Frequency Translation", sections II and III. Its sizes, ports and benches are planned in the
dryphase architecture. This note holds only the rules that the block's cells and benches must
follow beyond that plan. Each rule names the case of the design review that it came from.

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

On an odd code each baseband current splits between two paths through the higher odd-code
segment resistance, and odd codes come out 5.5 to 5.7 dB below even codes. The block has no
amplitude trim. Attenuating the even codes to within 1 dB of the odd ones would take code 0
below the -16 dB gain row, and a higher odd-code resistance buys little gain for much longer
odd-code delay. The phase bench reports gain_spread_db for the block as built, with no trim in
its post script, and that stretch row stays a known miss. (N5)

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
