# dryphase

dryphase is a Python library of layout primitives for the IHP SG13G2 process and the RF blocks we build from them. Its reference block is a true time delay element at 2.4 to 2.5 GHz for full-duplex cancellers, after "Multi-band RF Time Delay Element Based on Frequency Translation". Passive 25% mixers move the signal to baseband, an RC low-pass with a 3-bit cmim bank delays it, sign cells set the carrier phase in 45° steps, and an npn13G2 CML divider makes the clock.

This release holds the first signal-path cells, switch_quad and sign_cell, the delay bank delay_bank and the cmim_array that it is drawn from, the bias mirrors nmos_mirror and pmos_mirror, the divider's hbt_pair, the guard ring generator, and a layout checker for guard rings and dummies. The clock path, with the CML divider and the phase generator, is drawn at schematic level. It also holds the models of the delay element's signal path, the measurement code that its benches will use, and the design point that the switch-level study fixed for it (design note "Delay element", section "Design point").

## Running it

On a fresh machine with the tools below, from the top of a clone:

```
make
make test
```

`make` first makes the project's own virtual environment under `build/venv` with the `python3` on PATH and installs the package and its test extra there, because the system's Python may refuse pip. Every Python step of the Makefile, the planted faults and the benches' post scripts then run with `build/venv/bin/python`. `make` builds every layout and netlist from source and runs sign-off of the primitives and of the clock path. `make test` does the same, runs the tests, and prints `signoff/pending`. `.ci/run` installs Debian's `python3-venv` where `python3` lacks venv and calls `make test`.

## What it needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, benches over corners, planted faults |
| Magic | device layouts from the kit's generators |
| KLayout's Python module `klayout` | placement, wiring, pins and the GDS |
| xschem | schematics, netlisted as the LVS reference |
| ngspice | benches and tests, with the kit's models |
| IHP SG13G2 under `PDK_ROOT` | models, generators, rules (`PDK_ROOT` defaults to /opt/pdk) |
| python3 with venv, and PyPI for numpy, klayout and pytest | the library and its tests, in `build/venv` |

`signoff` is a tool that the project needs and does not contain. A cell is signed off only when the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that everything that fails is listed in `signoff/pending`, and the release is not signed off.

Every tool that the plan names is used as named. None is replaced.

## Cells

| cell | what it is | signed-off instance |
|---|---|---|
| switch_quad | four sg13_lv_nmos switches of one width, two gate nets | 54 µm each at 0.13 µm, 10 fingers of 5.4 µm (the up-conversion set) |
| sign_cell | straight switches on A, crossed switches on B, each in two segments with their own enables, every switch in series with its own rppd | each segment 32.4 µm, 6 fingers of 5.4 µm, with 225 Ω of rppd on segment 0 and 50 Ω on segment 1 at tt |
| cmim_array | one cmim unit in a shared array, the units grouped onto top-plate pins over one bottom plate, inside a ring of narrow dummy strips | the plan's first cut of the bank, groups of 13, 1, 2 and 4 units of 24.45 µm, so C_d = (13 + k) × 0.9006 pF |
| delay_bank | the 3-bit switched cmim bank of one baseband pair, cmim_array's units with a switch row for each binary group | 9 fixed units of 19.27 µm, and 1, 2 and 4 units behind switches of 2, 4 and 8 fingers of 2.7 µm, so C_d = (9 + k) × 0.5601 pF |
| nmos_mirror | sg13_lv_nmos reference and output of one unit, interdigitated about a common centroid | 1:4, units of 12 µm / 4 µm in 2 fingers, the divider tail bias |
| pmos_mirror | the same in sg13_lv_pmos, in an ntap ring | 1:4, units of 40 µm / 2 µm in 4 fingers |
| hbt_pair | a common-centroid differential pair of npn13G2 units inside a ring of dummy units | 4 + 4 units, one switching pair of a divider latch |
| guard_ring | closed ptap or ntap ring with Metal1 around a box | used by every cell |
| clock_phases | the second phase generator: the eight mixer phases from the divider's quadrature outputs, through two clock_converters, like-edge up windows and interlocked down windows, schematic only | not signed off (design note "Delay element", section "Clock path") |
| clock_converter | CML-to-CMOS converter with a pre-amplifier and AC-coupled cross-coupled inverters, complementary outputs, schematic only | not signed off |
| divider | master-slave CML divide-by-2 on two cml_latch cells of two hbt_pairs each, with two clocked_tails cells and a replica bias, schematic only | not signed off (design note "Delay element", section "Clock path") |
| clock_path | the divider and clock_phases, from clk_p and clk_n to the eight switch gates, schematic only | not signed off |

switch_quad is the double-balanced quad of the mixers.

| port | connects |
|---|---|
| a_p, a_n | one side of the quad, the baseband or RF pair |
| b_p, b_n | the other side |
| lo_p | gates of the straight switches a_p to b_p and a_n to b_n |
| lo_n | gates of the crossed switches a_p to b_n and a_n to b_p |
| vss | substrate ring |

sign_cell sits between a baseband pair and an up-conversion path. With every enable low it is open and draws no current. The decoder enables segment 1 on even phase codes and segment 0 on odd codes, never both (design note "Delay element", section "Design point"). Each switch has its own rppd between its baseband terminal and the switch, so a segment's path is its switch and its resistor in series.

| port | connects |
|---|---|
| bb_p, bb_n | baseband pair |
| path_p, path_n | up-conversion path pair |
| a0, a1 | segment 0 and segment 1 of the straight switches bb_p to path_p and bb_n to path_n |
| b0, b1 | segment 0 and segment 1 of the crossed switches bb_p to path_n and bb_n to path_p |
| vss | substrate ring |

cmim_array is the array that delay_bank is drawn from. Its signed-off instance is the plan's first cut of the bank, with the fixed group and the three binary groups on pins of their own.

| port | connects |
|---|---|
| top0 | top plates of the 13 fixed units |
| top1, top2, top3 | top plates of the 1, 2 and 4 units of bank bits 0, 1 and 2 |
| bottom | the shared Metal5 bottom plate |
| vss | substrate ring |

A unit is 1.5 fF/µm² × 24.45² µm² plus 0.04 fF/µm of edge, 900.6 fF in the kit's cmim model. The top plates are on TopMetal1, with the group pins on the plate of each group's first unit.

delay_bank holds the baseband capacitance of one I or Q pair of the delay element. The fixed group is always across the pair. Each binary group is across the pair while its delay input is at vdd, and floats while it is at 0 V.

| port | connects |
|---|---|
| bb_p | top plates of the 9 fixed units, and the sources of the three switches |
| bb_n | the shared Metal5 bottom plate of all 16 units |
| delay0, delay1, delay2 | gates of the switches in front of the 1, 2 and 4 units of bank bits 0, 1 and 2 |
| vss | substrate rings and the switches' bulk |

The switches are on the bb_p side of the pair, between bb_p and the top plates of their groups, and bb_n is the bottom plate. They float at the baseband common mode of 0 V (architecture, "Baseband, delay and the sign cells"). A unit is 1.5 fF/µm² × 19.27² µm² plus 0.04 fF/µm of edge, 560.08 fF in the kit's cmim model. Each switch is sg13_lv_nmos at 0.13 µm with two 2.7 µm fingers per unit of its group, so every group has the same R × C.

The mirrors take a reference current at ref and deliver ratio times it at out. The generator takes the ratio, the unit's width and length, and its fingers.

| port | nmos_mirror | pmos_mirror |
|---|---|---|
| ref | reference current in, drain and gates | reference current out, drain and gates |
| out | output current in | output current out |
| vss | sources and substrate ring | |
| vdd | | sources, well and ntap ring |

hbt_pair is one switching pair of a CML latch in the divider. At the signed-off 400 µA tail each unit carries 50 µA.

| port | connects |
|---|---|
| collector_p, collector_n | collectors of the A units and of the B units |
| base_p, base_n | bases of the A units and of the B units |
| emitter | emitters of all live units, to the tail |
| vss | substrate ring, and every terminal of the dummy units |

## How a layout is made

`python -m dryphase build CELL` draws a cell into `build/gds/CELL.gds`. A generator parameter can be changed with `--set`, for example `--set width=40 --set fingers=8 --set name=quad_40`. Sizes past the kit's limits are refused before Magic runs.

Each device comes from the kit's Magic generator (`magic::gencell sg13g2::sg13_lv_nmos`), run in batch in its own folder under `build/magic`. We turn off the generator's Metal2 via stubs (viasrc, viadrn and viagate), because on a lone device they break M2.d and M1.b. The device labels are dropped, and klayout.db adds the wiring: a Metal2 band and Via1 on the lower part of one terminal's strips and the upper part of the other's, Metal2 risers to 2 µm Metal3 buses below and above the row, and a Metal1 bar over the gate contacts of each gate net. Each device has a dummy gate of its own length on both sides, a GatPoly stripe just outside its Activ, so that the outer fingers of every switch see the same poly neighbours as the inner ones. A lone device already fails LU.b, so every cell has a ptap guard ring.

cmim_array takes one 24.45 µm unit from `magic::gencell sg13g2::cap_cmim` and places it in rows of five at a 25.69 µm pitch, filled in snake order so that the units of each group are neighbours. TopMetal1 straps join each group's plates. The 1.24 µm gap between units is TM1.b less the generator's 0.2 µm inset of TopMetal1 on each side, since the shared Metal5 plate leaves MIM.c only at the array's edge. Around the units runs a ring of 2 µm MIM strips at the same gap, with the unit's Vmim pattern. Their top plates are tied to the bottom plate through TopVia1, so they are shorted dummies that LVS drops. A ring of full dummy units would have taken the delay element's area over its 0.1 mm² stretch row (design review R10).

delay_bank draws cmim_array with groups of 9, 1, 2 and 4 units of 19.27 µm in rows of six, and one switch row for each bit from the row generator behind switch_quad, each row inside its own ring. The rows are turned a quarter clockwise and stand left of the array, with the bb_p bus on the left, the bus of the group's plates towards the array, and each row at the height of its group's first unit. Via stacks on the plate buses reach TopMetal2, which runs straight over the dummy strips to that first unit and drops through TopVia2 onto its TopMetal1 plate. The 2-unit group's line ends on its plate, and the 1-unit group's passes over it to the next unit. A TopMetal2 spine over the bb_p buses joins the switches' sources and feeds the fixed group the same way, and bb_p is labelled on it. The pins of cmim_array and of the rows are cleared, since they name inner nets, and Metal1 straps join the rows' rings to the array's.

hbt_pair is built from the kit's own npn13G2 cell. Magic reads it from the kit's GDS library after `gds readonly true` and writes it out again, because the kit's Magic npn generators give GDS that the kit's DRC deck refuses. The library holds one size, an emitter of 0.07 × 0.9 µm, so the generator takes only the units per side, which must be even. The cell keeps its labels on the TEXT layer, since the deck knows the device by them.

The live units fill two core rows in the pattern A B B A over B A A B, so each column holds one unit of each side and both sides share the core's centre. A ring of dummy units surrounds the core. The upper two rows are mirrored top to bottom, so the core rows face each other with their collectors, and every A unit has a B unit mirrored across the middle line. A Metal2 bar joins the emitter pads of each core row, the bars meet at the centre, and the emitter tap leaves along the middle line. Both sides therefore see the same emitter resistance. Its extraction holds no resistance, so the pair's offset figures below are device mismatch only. Bases and collectors run on Metal3 tracks beside each core row, each net on the inner track in one row and on the outer track in the other. Metal2 straps over the right dummy column join the rows and carry the pins. A dummy has its emitter strapped to its base strip and its base joined to its collector on Metal1, with a lead into the ptap ring.

The mirrors use the same row as the switches, with one device a unit and every gate on one bar. The row is mirror-symmetric, for example out, out, ref, out, out for 1:4, so that reference and output share a centroid. Where a ratio would leave half a unit on each side, every unit is split into two devices of half its fingers. Metal2 straps on both sides of each reference device join the gate bar to the ref bus. The source bus is tied to the ring's lower side. Devices are spaced so that the dummy gates of two neighbours, each of the gate's length, keep the poly space between them. pmos_mirror has one NWell over the whole ring.

sign_cell uses the same row with 6-finger switches and puts their resistors below it. Every resistor is built from one rppd unit, 5.5 µm wide and 0.79 µm long, from `magic::gencell sg13g2::rppd` with `bar 0` and `guard 0`. By hand from the kit's model a unit is 260 Ω/sq × 0.79 / 5.506 plus 35 Ω·µm / 5.5 µm at each end, 50.03 Ω at tt. Segment 0 takes four units in series and two in parallel, 4.5 units, and segment 1 one unit. One shape for both keeps their ratio over corners, since the end resistance does not follow the sheet resistance (design review D8). We chose the width for three reasons. It leaves the length 58% above the 0.5 µm minimum of Rppd.e, where 4 µm would have put it on the minimum. The ends make a quarter of the unit, so by the same model a unit moves by 7.5% between tt and the kit's resistor corners, against 10% for the sheet. And two units lying on their side fit under one switch at its own pitch of 4.36 µm, which wider units, being longer, would not.

The units of a switch fill two columns and up to three rows below it. Metal1 and Metal2 join the heads of neighbouring units, and the switch's lower band comes down in Metal2 to its first unit. The last unit's outlet drops in Metal2 to one of two Metal3 buses below the block, bb_p above bb_n, each with its pin at the middle. The Metal1 joins carry the current past the heads' Via1. With Metal2 joins alone, `signoff sim signoff/primitives.toml sign --corner tt` gave 260.97 Ω on odd codes instead of 253.29 Ω. Magic writes the rppd without EXTBlock, and Magic's own extraction needs it to see the resistor, so the generator adds it over the unit as the kit's PCell does. The units sit closer than the 0.31 µm space of pSD and EXTBlock, so one box of each covers the whole block.

`python -m dryphase check GDS...` reads each GDS and reports every device group without a closed guard ring and every row or array without its dummies. The groups are MOS rows, HBT arrays, MIM arrays and rows of resistors, which are poly under the kit's PolyRes or RES marker and never count as gates or dummies. Each device of a MOS row, the gates on one Activ, needs a dummy gate of its own on both sides, so a dummy between two close devices counts for one of them only. Each line names the cell, the group and its box in µm, and the command exits non-zero on any finding or on a file that it cannot judge. `make test` runs it on every cell.

The schematics under `xschem/` are drawn apart from the generators and netlisted by `make` into `build/netlist/CELL.spice`, the LVS reference.

## Results

All figures below are from the extracted layout unless marked as schematic. The extraction carries wire resistance (`parasitics = "rc"`) for every cell but cmim_array and hbt_pair, which are extracted with capacitance only.

On-resistance of one switch of switch_quad, gate at vdd and 10 mV across, printed by `signoff sim signoff/primitives.toml switch --corner tt,slow_hot,slow_cold,fast_cold` (add `--schematic` for the second column):

| corner | extracted | schematic | stretch row, at most 13 Ω |
|---|---|---|---|
| tt | 13.92 Ω | 11.53 Ω | missed |
| slow_hot (ss, 1.14 V, 85 °C) | 16.95 Ω | 14.57 Ω | missed |
| slow_cold (ss, 1.14 V, -40 °C) | 14.28 Ω | 11.90 Ω | missed |
| fast_cold (ff, 1.26 V, -40 °C) | 12.14 Ω | 9.75 Ω | met |

The row is a stretch row and gates nothing. About 2.4 Ω of the extracted figure is contact, via and strip resistance, which we keep in the figure because the mixer sees it. At tt the bench agrees within 2% with a hand calculation from the switch's conductance at its operating point, which `python3 -m pytest tests/test_switch_bench.py` checks on the schematic.

Straight switch of the sign cell with its rppd, from bb_p to path_p with its segment alone on, gate at vdd and 10 mV across, printed by `signoff sim signoff/primitives.toml sign --corner tt,slow_hot,slow_cold,fast_cold` (add `--schematic` for the schematic columns):

| corner | odd code, segment 0, extracted | schematic | even code, segment 1, extracted | schematic |
|---|---|---|---|---|
| tt | 253.29 Ω | 244.05 Ω | 76.54 Ω | 69.11 Ω |
| slow_hot | 274.38 Ω | 264.73 Ω | 85.12 Ω | 77.61 Ω |
| slow_cold | 272.01 Ω | 263.24 Ω | 81.13 Ω | 73.81 Ω |
| fast_cold | 235.32 Ω | 226.54 Ω | 70.26 Ω | 62.94 Ω |

The two sign cell rows ask for the design point's figures within 10%, 223.4 to 273.0 Ω on odd codes and 65.9 to 80.5 Ω on even codes. Each figure is a 32.4 µm switch at switch_quad's extracted 752 Ω·µm, 23.2 Ω, plus its rppd at tt. They are our own stretch targets, not rows of the specification. At tt the extracted cell sits 2.1% above the odd figure and 4.6% above the even one. It misses the odd row at slow_hot by 1.4 Ω and the even row at slow_hot and slow_cold.

`signoff extract signoff/primitives.toml sign_cell` writes each of the 28 units as an rppd of 5.5 µm by 0.79 µm with `postsim=1`. With it the kit's model leaves 4.5 Ω·µm of contact at each end to the extraction, which draws the contacts, vias and joins as wires.

On the schematic at tt, `python3 -m pytest tests/test_switch_bench.py` holds the bench within 2% of the hand sum of the switch, from its conductance at its own operating point, and the kit's formula for the rppd. It also checks that a sum without the rppd, or with it twice, falls outside.

Capacitance of each group of cmim_array to the bottom plate on the extracted layout, printed by `signoff sim signoff/primitives.toml bank --corner tt,slow_hot,fast_cold`. The cmim corners of the kit are 10% apart:

| corner | top0, 13 units | top1, 1 unit | top2, 2 units | top3, 4 units |
|---|---|---|---|---|
| tt | 11.767 pF | 0.9035 pF | 1.8131 pF | 3.6243 pF |
| slow_hot (cmim wcs) | 12.935 pF | 0.9934 pF | 1.9928 pF | 3.9838 pF |
| fast_cold (cmim bcs) | 10.599 pF | 0.8137 pF | 1.6333 pF | 3.2648 pF |

At tt each group is 0.3 to 0.7% above its units times the hand figure of 900.6 fF, which is the wiring of the straps and plates. `python3 -m pytest tests/test_cmim_array.py` holds the bench to the hand figure within 2%. Our own stretch row bank_unit_capacitance asks for 0.8 to 1.0 pF a unit at every corner.

Capacitance across bb_p and bb_n of delay_bank for each code on the extracted layout, printed by `signoff sim signoff/primitives.toml delay_bank --corner tt,slow_hot,slow_cold,fast_cold --samples 0`. The bench reads the current into bb_n at 1 MHz, so capacitance from bb_p to vss does not count:

| code | hand figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| 0 | 5.0407 pF | 5.0942 pF | 5.5967 pF | 5.5942 pF | 4.5918 pF |
| 1 | 5.6008 pF | 5.6627 pF | 6.2210 pF | 6.2183 pF | 5.1044 pF |
| 2 | 6.1609 pF | 6.2275 pF | 6.8417 pF | 6.8387 pF | 5.6135 pF |
| 3 | 6.7210 pF | 6.7801 pF | 7.4501 pF | 7.4467 pF | 6.1102 pF |
| 4 | 7.2811 pF | 7.3525 pF | 8.0783 pF | 8.0747 pF | 6.6268 pF |
| 5 | 7.8412 pF | 7.9178 pF | 8.6995 pF | 8.6957 pF | 7.1364 pF |
| 6 | 8.4012 pF | 8.4793 pF | 9.3169 pF | 9.3127 pF | 7.6420 pF |
| 7 | 8.9613 pF | 9.0289 pF | 9.9222 pF | 9.9178 pF | 8.1358 pF |
| largest step | 11.11% | 11.158% | 11.154% | 11.154% | 11.163% |
| smallest step | 6.67% | 6.481% | 6.497% | 6.497% | 6.462% |

The hand figure is (9 + k) × 560.08 fF. At tt the extracted layout is 53 fF above it at code 0. That is wiring capacitance in Magic's extraction (`signoff extract signoff/primitives.toml delay_bank`), 37 fF between bb_p and bb_n and 17 fF from bb_p onto the plates of the open groups. The same extraction puts 96 fF from bb_n, the bottom plate, to vss and 14 fF from bb_p. On the schematic, with `--schematic` added, every code is within 0.01% of the hand figure at tt, and 10.0% above and below it at the cmim corners.

Resistance of each bit's switch with its wiring, Re(1 / (Y_k − Y_0)) at 100 MHz with Y_k the admittance from bb_p into bb_n with bit k alone on, printed by the same commands:

| corner | bit 0, 1 unit | bit 1, 2 units | bit 2, 4 units | bit 0, schematic | bit 1, schematic | bit 2, schematic |
|---|---|---|---|---|---|---|
| tt | 139.6 Ω | 70.55 Ω | 35.62 Ω | 121.1 Ω | 60.54 Ω | 30.26 Ω |
| slow_hot | 172.2 Ω | 86.79 Ω | 43.72 Ω | 153.4 Ω | 76.67 Ω | 38.33 Ω |
| slow_cold | 144.9 Ω | 73.23 Ω | 36.97 Ω | 126.6 Ω | 63.26 Ω | 31.62 Ω |
| fast_cold | 120.5 Ω | 61.03 Ω | 30.87 Ω | 102.2 Ω | 51.05 Ω | 25.52 Ω |

Every figure meets our own rows in `signoff/primitives.toml`, which hold the steps of the binary bank and the switch sizes of the switch model study. The closest is bit 2 at slow_hot. The extracted switches are 14 to 21% above the schematic. Nearly all of it is the rows' own strips, in Magic's extraction about 10.5 Ω from each drain strip through its contacts and vias to the plate bus, while the stacks and TopMetal2 lines add less than 0.1 Ω. `python3 -m pytest tests/test_delay_bank.py` holds each code on the schematic at tt to the hand figure within 2% and above the code before it, and each switch to 1/gds of the same device at its operating point within 3%. The bench reads about 1.2% above 1/gds, because the drain capacitance of the switch sits on the node between switch and units.

Mirror ratio error, output over four times the 100 µA reference minus one, with the output held at vdd/2. The nominal figures are printed by `signoff sim signoff/primitives.toml mirror --samples 0`, and the mismatch figures, mean minus and plus 3 sigma over 40 samples at tt, by `signoff run signoff/primitives.toml`:

| corner | nmos_mirror | pmos_mirror |
|---|---|---|
| tt | -0.444% | -0.424% |
| slow_hot | -1.549% | -0.703% |
| slow_cold | -0.877% | -0.715% |
| fast_cold | 0.906% | -0.094% |
| tt, 40 samples | -1.345 to 0.591% | -0.938 to 0.112% |

Every figure is inside the specification's ±3%. The mismatch spread, 0.97 and 0.53 percentage points at 3 sigma, is close to the hand figures of 0.89 and 0.47 under "Mirror sizes" below. Sigma estimated from 40 samples has a spread of about 11%, which covers the difference. `python3 -m pytest tests/test_mirror_bench.py` compares the bench's figure at tt on the schematic with one worked from the drain currents of the same operating point, within 0.01 percentage points.

The pair bench drives the pair from a 400 µA ideal tail into 1 kΩ loads, with the bases 0.2 V below vdd as in a latch. A high-gain loop from the collector difference sets the differential input, so one operating point gives the input that balances the collector currents. The loop is clamped to ±50 mV, because without the clamp Newton once settled on a slow_hot sample where a saturated collector turns the loop's sign. Over 40 samples at tt, `signoff run signoff/primitives.toml` gives -5.750 to 5.404 mV for mean minus and plus 3 sigma, against the specification's ±8 mV. By hand, each unit's area varies by 10% in the kit's model, so one side of four units varies by 5% and the difference by 7.1%, which is about 1.8 mV of offset at 27 °C and 5.5 mV at 3 sigma. `python3 -m pytest tests/test_pair_bench.py` opens the loop on one sample, sweeps the input, and finds the same balance point within 0.1 mV.

Both benches were also run at the corner crossings outside CI (`doc/crossings.md`). Every row holds there.

The kit's npn13G2 model prints "The temperature limiting function received NaN" on every pair run. In a plain ngspice deck a unit with every terminal at 0 V prints it, and a biased unit alone does not, so it comes from the dummies, which carry no current.

Cell areas from `signoff run signoff/primitives.toml`: switch_quad 556.4 µm², sign_cell 1485.7 µm², cmim_array 16123 µm², delay_bank 10990 µm², nmos_mirror 1600.8 µm², pmos_mirror 1757.5 µm², hbt_pair 1401.6 µm². The mirrors are wide because each unit keeps a dummy gate of its own 2 or 4 µm length on both sides. The Metal3 buses are 2 µm wide with their pins at the middle. With BUS_WIDTH set to 1 µm in `dryphase/primitives/switches.py` the cells were 20% smaller, but `signoff run signoff/primitives.toml` then gave 15.15 Ω at tt instead of 13.92 Ω. That run was made before the dummy gates were added, and the dummy gates left the on-resistance figures above unchanged to the digit.

### Mirror sizes

In the kit's mismatch models each device instance draws its own threshold shift and mobility factor, with standard deviations of 3.9 mV·µm and 0.5%·µm (NMOS) or 2.2 mV·µm and 0.33%·µm (PMOS) over the square root of its gate area. A unit's current then varies by σ_I = sqrt((g_m/I_D · σ_Vt)² + σ_β²). The reference is one unit and the output averages four, so the ratio error has σ = σ_I · sqrt(1 + 1/4).

| mirror | unit | gate area | g_m/I_D at 100 µA, tt | σ_Vt | σ of the ratio | 3σ |
|---|---|---|---|---|---|---|
| nmos_mirror | 12 µm / 4 µm | 48 µm² | 4.52 V⁻¹ | 0.56 mV | 0.30% | 0.89% |
| pmos_mirror | 40 µm / 2 µm | 80 µm² | 5.46 V⁻¹ | 0.25 mV | 0.16% | 0.47% |

`python3 studies/mirror/unit_sizes.py` prints this table. It reads the mismatch parameters from the kit and g_m/I_D from an ngspice operating point of one unit at tt. The rest of the ±3% window is kept for the systematic error, which comes from channel-length modulation because the reference's drain sits at its gate voltage and the output's at vdd/2. The same script prints that error for a few candidate units at the four corners. NMOS units with a W/L of 10 reach 5.8 to 6.1% at fast_cold, while the 12 µm / 4 µm unit puts its gate near 0.6 V and stays within -1.50 to 0.98%.

### Clock path

`clock_path` joins the divider and `clock_phases`, from clk_p and clk_n to the eight mixer phases. Both are drawn at schematic level only, and `signoff run signoff/clock_path.toml` drives clk_p and clk_n with 0.3 and 0.6 V peak differential and holds the path to our own rows for the clock's design point and to the specification's 12 mA. The divider divides at every corner and crossing, and its current no longer follows the clock. The second phase generator keeps every pulse and holds the down-conversion gap at 9.4 ps or more below 0.3 V at every corner, crossing, amplitude and mismatch sample, and its up-conversion windows stay inside the range where the specification's gain and third-harmonic rows hold. It misses the current: the path draws 17.65 mA at tt with 0.3 V of clock and 18.72 mA at fast_cold with 0.6 V, against 12 mA. The design note "Delay element", section "Clock path", gives the figures, the attempts and their commands, and every unmet row is listed in `signoff/pending`.

The phase generator's schematics are written by `python3 xschem/phases.py` through `dryphase/schematic.py`, and the written `.sch` and `.sym` files are committed beside it. Edit the script, run it, and commit what it writes.

## Signal-path model

`dryphase.model` holds equation (5) of the reference with a first-order baseband low-pass, and `SignalPath`, a switch-level model of the whole signal path. Its arguments are resistances, capacitances and clock timings, so each corner is one call, and it gives W, M and F at the carrier and its third harmonic, gain, lag and rejections for each code, and the group delay at any offset. The bank's switched units can sit behind their switches, as series branches of their own. All eight codes at one corner take about a quarter of a second. `dryphase.measure` reads the same figures from what a bench writes, and the model's figures go through it too. `python3 -m pytest tests/test_model.py tests/test_measure.py` checks both against hand figures and planted inputs.

The study in `studies/signal_path/` runs the model at tt, slow_hot and fast_cold and fixed the delay element's sizes and clock timing. `python3 studies/signal_path/transistor_level.py` checks the point with the kit's switches and cmim units, and simulated at 0.84 to 0.98 s per simulated ns on one thread a run. `python3 studies/signal_path/bank_room.py` chose the bank's unit and fixed group over the corners and crossings with the clock that the clock bench measures. The design note "Delay element" gives the point, the levers tried, the transistor-level agreement, the bank's room and the commands behind each figure.

## What is still open

Everything not yet met or built is listed in `signoff/pending`, which CI prints.

## Repository

| path | holds |
|---|---|
| `dryphase/` | `kit.py` (kit paths, layers, rules and limits), `magic.py` (the generator runs and the kit's own cells), `draw.py` (wires, vias, pins), `measure.py` (figures read from simulated curves and from the Fourier components that benches write), `clock.py` and `divider.py` (figures of the clock phases and of the divider's outputs), `bank.py` (figures of the delay bank's bench), `table.py` (ngspice's wrdata tables), `model.py` (equation (5) and the switch-level model of the signal path), `primitives/`, `check/` (the layout checker) |
| `xschem/` | schematics and symbols |
| `benches/` | ngspice decks that signoff runs |
| `signoff/` | the configurations of the primitives and of the clock path, the crossing corners, the divider's own bench for studies, copies of the locked limits, and `pending` |
| `doc/` | the design review table, design notes and the corner crossings |
| `studies/` | study scripts outside CI, each printing its figures when run from the top of the clone |
| `tests/` | pytest, with `cases/` for inputs we write and `faults/` for the planted faults |
