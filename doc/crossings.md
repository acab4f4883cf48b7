# Corner crossings of the primitives

The specification holds the mirrors and the HBT pair at tt, slow_hot, slow_cold and fast_cold, where process, supply, temperature and the passives move together. Before we count those corners as closed, we run the mirror and pair benches once at the crossings, where they move apart. These runs are outside CI and sign nothing off. Every figure below is from the extracted layouts, after `make layouts netlists`.

## Crossings

The crossing corners are in `signoff/crossings.toml`, which includes the project's configuration and adds five corners. slow_cold is the specification's own corner, so it comes from there.

| corner | MOS | supply | temperature | res and cap | HBT |
|---|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 °C | wcs | wcs |
| ff_hot_low | ff | 1.14 V | 85 °C | bcs | bcs |
| sf | sf | 1.2 V | 27 °C | typical | typical |
| fs | fs | 1.2 V | 27 °C | typical | typical |
| ff_slow_passives | ff | 1.2 V | 27 °C | wcs | bcs |
| ss_fast_passives | ss | 1.2 V | 27 °C | bcs | wcs |

In the two passive crossings the HBT follows the MOS devices, since both are transistors.

## Commands

```
signoff sim signoff/crossings.toml mirror --corner slow_cold,ff_hot_low,sf,fs,ff_slow_passives,ss_fast_passives -j 8 --out build/crossings_mirror_samples
signoff sim signoff/crossings.toml pair --corner slow_cold,ff_hot_low,sf,fs,ff_slow_passives,ss_fast_passives -j 8 --out build/crossings_pair
```

With `--corner`, signoff runs the 40 mismatch samples at each named corner as well as the nominal point. The figures below are from each run's `spec/values.csv`.

## Mirrors

Ratio error in %, against the specification's ±3%. The mismatch columns are mean minus and plus 3 sigma over 40 samples.

| corner | nmos_mirror nominal | nmos_mirror 3 sigma | pmos_mirror nominal | pmos_mirror 3 sigma |
|---|---|---|---|---|
| slow_cold | -0.877 | -1.965 to 0.387 | -0.715 | -1.290 to -0.112 |
| ff_hot_low | -0.768 | -1.541 to 0.110 | -0.362 | -0.839 to 0.132 |
| sf | -0.660 | -1.554 to 0.365 | -0.336 | -0.851 to 0.202 |
| fs | -0.227 | -1.135 to 0.817 | -0.503 | -1.016 to 0.033 |
| ff_slow_passives | -0.002 | -0.918 to 1.051 | -0.241 | -0.759 to 0.298 |
| ss_fast_passives | -0.870 | -1.756 to 0.146 | -0.577 | -1.090 to -0.042 |

The worst crossing is nmos_mirror at slow_cold with mismatch, -1.965%, which leaves 1.035 percentage points to the limit. At the specification's own corners the worst nominal figure is -1.549% at slow_hot.

## HBT pair

Input offset in mV, mean minus and plus 3 sigma over 40 samples, against the specification's ±8 mV.

| corner | offset |
|---|---|
| slow_cold | -4.584 to 4.307 |
| ff_hot_low | -6.794 to 6.385 |
| sf | -5.750 to 5.404 |
| fs | -5.750 to 5.404 |
| ff_slow_passives | -5.668 to 5.327 |
| ss_fast_passives | -5.833 to 5.482 |

The worst crossing is ff_hot_low at -6.794 mV, 1.206 mV inside the limit. The pair's offset grows with temperature, as kT/q times the units' area mismatch. sf and fs give the same figures because the pair holds no MOS device and both use the typical HBT.

## Result

Every row holds at every crossing, so no corner or row is added and nothing is listed in `signoff/pending`.
