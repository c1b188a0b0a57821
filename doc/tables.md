# Device tables

rockbed sizes from tables that it writes itself from ngspice. There is one table for each of nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt at each corner of the lock, and one table of the held-off pseudoresistor element at each corner. `make tables` (`rockbed tables`) builds all 28 files into `build/tables/`, named `DEVICE_CORNER.npz` and `element_CORNER.npz`. Nothing in them is fitted: every number is an ngspice figure at a grid point, and the lookup interpolates between grid points and never beyond them.

## How a corner is swept

Each corner of the lock (tt, ss, ff, sf, fs, ll, hh) has two ngspice decks, one for the devices and one for the element. Each deck is one process that loads its section of the kit's combined library once and runs with one thread. The seven device decks run side by side, and the short element decks queue behind them on the eighth core. In the kit's combined library the ll and hh sections use the tt transistor parameters, so their device tables equal tt's. We build them anyway, so that every corner name of the lock has its table.

All devices of a corner are instances of one circuit, generated from `templates/device_tables.sp.j2` like the element deck. Every instance is one finger (nf = 1) with its source and body on ground and its own 0 V source in the drain, which senses its drain current. Each instance has a contacted diffusion of 0.29 um at both ends (AD = AS = W x 0.29 um, PD = PS = 2(W + 0.29 um)), so the junction leakage and capacitance of a real finger are in the figures.

One DC sweep of a gate index drives every gate at once. Each family maps the index to its own gate voltage, and the sweep is repeated at every VDS and temperature (`option temp`). The deck sets gmin to 1e-15 S, as the benches do, and abstol to 1e-18 A. With the default abstol of 1e-12 A femtoamp currents did not converge, and one point came out with the wrong sign.

| Axis | nfet_01v8_lvt | pfet_01v8_lvt | nfet_03v3_nvt |
|---|---|---|---|
| L (um) | 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.85, 1, 1.4, 2, 3, 4, 6, 8, 12, 20 | as nfet_01v8_lvt | 0.5, 0.55, 0.6, 0.61, 0.7, 0.8, 0.9 |
| Width per finger (um) | 0.42, 0.7, 1, 2, 3, 4, 5, 7, 10, 20, 50, 100 | 0.42, 0.5, 0.6, 0.7, 1, 1.5, 2, 3, 4, 5, 6, 7, 10, 20, 50, 100 | 0.42, 0.5, 0.6, 0.7, 0.85, 1, 2, 4, 5, 10, 20, 50, 100 |
| VGS (V) | 0 to 1.32 in 20 mV steps | VSG, 0 to 1.32 in 20 mV steps | -0.6 to 1.32 in 30 mV steps |
| VDS (V) | 0, 0.001, 0.005, 0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.6, 1.2 | VSD, the same points | the same points |
| Temperature (C) | -20, 27, 85, 125 | the same | the same |

The temperatures are every temperature that a corner or a row of the lock names. Every width bin of the models has at least one width of the grid. The grid is denser where the models move fast. The pfet_01v8_lvt threshold rises by about 50 mV from 3 to 7 um of width and wiggles below 0.7 um, and the native's falls by 30 mV from 0.42 to 0.7 um.

## What a table holds

| Name | Meaning | Unit |
|---|---|---|
| `id` | drain terminal current, junction leakage included, positive in the device's own sense (source to drain for the pfet) | A |
| `gm`, `gds`, `gmbs` | small-signal conductances from ngspice's operating point | S |
| `cgg` | total gate capacitance | F |
| `cgs`, `cgd`, `cgb` | gate trans-capacitances, stored positive (`cgs` is -dQg/dVs) | F |
| `vth` | threshold from ngspice's operating point | V |
| `ft` | gm/(2 pi cgg) | Hz |
| `sid_thermal_10hz`, `sid_thermal_1khz` | white drain-current noise density, every noise source of the device but its flicker | A^2/Hz |
| `sid_flicker_10hz`, `sid_flicker_1khz` | flicker drain-current noise density | A^2/Hz |

Noise is read from ngspice's per-device noise summary, one `.noise` run per bias point. Such a run costs far more than a DC point, so the noise densities have a grid of their own. It uses every fifth gate step (VGS every 0.1 V for the lvt devices and 0.15 V for the native), VDS of 0.05, 0.2, 0.6 and 1.2 V, and the same lengths, widths and temperatures. Each device's noise current reaches the noise output through a 1 V/A sense of the drain source. A 1 Mohm resistor read the same way gives 4kT/R to 0.1 % (`tests/cases/noise_sense.sp`).

## The element table

The element is a pfet_01v8_lvt whose gate is held off. Diffusion b and the well are at 0 V, diffusion a is at v = V(a) - V(b), and the gate sits at an offset above b. A positive offset holds the channel off, which is how the pseudoresistor works. A negative offset turns it on. The closed reset switch is the same device with its gate on vss and its channel at vref, so the same table serves for it, open and closed. The design reads an offset of 0.78 V at a 1.32 V supply and -0.54 to -0.66 V for the closed switch.

| Axis | Points |
|---|---|
| Width per finger (um) | 0.42, 0.7, 1, 2, 5, 10 |
| L (um) | 0.5, 0.7, 1, 1.5, 2, 4, 6, 8, 12, 20 |
| Gate offset (V) | -0.7 to 0.8 in 50 mV steps |
| v (V) | 0, 1, 2, 3, 5, 7, 10, 15, 20, 25, 35, 50, 75, 100, 125, 150, 200, 250 and 300 mV of either sign |
| v of the capacitances (V) | 0, 1, 5, 50 and 300 mV of either sign |
| Temperature (C) | -20, 27, 85, 125 |

| Name | Meaning | Unit |
|---|---|---|
| `current` | channel current out of diffusion b | A |
| `r_inc` | dv/d`current`, from two more sweeps 0.1 mV either side of each point | ohm |
| `g_junction` | junction conductance of a to the well, d(well current)/dv from the same sweeps | S |
| `c_well` | capacitance from a to the well, Im(I)/omega of the well current in an AC run at 1 kHz | F |
| `c_gate` | capacitance from a to the gate, from the gate current in the same run | F |

The element has a deck of its own. In the device deck every element point would solve all 539 devices as well. Diffusion b, the well and the gate each have their own 0 V source, so the channel, junction and gate currents are read apart. One DC sweep steps v inside the gate offset, and it is repeated with v 0.1 mV lower and higher and at every temperature. An AC run needs an operating point of its own, so the capacitances have the coarser v axis, which makes 1116 AC runs a corner. The capacitances are flat from 1 Hz to 1 kHz. The element deck of one corner takes about 12 s on its own, and in `make tables` it mostly runs while the device decks do.

A held-off element at -20 C carries as little as 1e-26 A at 1 mV. With the device deck's abstol of 1e-18 A the sweeps either side gave an `r_inc` of either sign there, so the element deck sets abstol to 1e-30 A. It costs no time. The build refuses a table with an `r_inc` that is not positive.

Incremental resistance at v = 1 mV, in ohm:

| Corner, temperature | Offset (V) | W 0.42 um, L 20 um | W 5 um, L 1 um |
|---|---|---|---|
| fs, 85 C | 0.54 | 4.6e+13 | 4.9e+11 |
| ff, 85 C | 0.54 | 1.6e+14 | 2.1e+12 |
| fs, 85 C | 0.78 | 1.2e+16 | 1.2e+14 |
| tt, 125 C | 0.54 | 8.2e+13 | 6.3e+11 |
| sf, -20 C | -0.54 | 3.3e+08 | 1.9e+06 |

Note these when reading the table:

- `g_junction` includes the 1e-15 S that ngspice places across each junction for gmin, so at -20 C it reads about 1.0e-15 S.
- BSIM4 swaps the roles of the two diffusions where v changes sign, and in the on state the capacitances jump there. At W 5 um, L 1 um, an offset of -0.55 V, tt and 85 C, `c_gate` is 15.2 fF at v = -1 mV and 9.5 fF at +1 mV, and `c_well` is 14.3 fF and -0.4 fF. The table holds the v < 0 side at v = 0, so an on-state lookup between 0 and 1 mV is off by up to that jump. Held off, the jump is about 1 %.
- The model's trans-capacitances are not reciprocal, and `c_gate` or `c_well` can be slightly negative, for example `c_gate` of -0.009 fF at W 0.42 um, L 20 um, an offset of 0.54 V, fs and 85 C.
- Between offset nodes `r_inc` is within 2.5 % of ngspice. Where it passes about 1e19 ohm, the sweeps either side and an AC run disagree by up to 16 %, and `current`, interpolated as asinh(x/1e-22 A) per micron, can be off by 30 %. Such points lie far past any design figure.

## Lookup

```python
from rockbed.tables import DeviceTable, ElementTable

nfet = DeviceTable.load("nfet_01v8_lvt", "fs")
gm = nfet.lookup("gm", 2.0, 20.0, 0.4, 0.4, 85)        # L, width per finger, VGS, VDS, temperature
vgs = nfet.vgs_for_current(375e-9, 2.0, 20.0, 0.4, 85)  # the VGS that gives this ID
element = ElementTable.load("fs")
r = element.lookup("r_inc", 5.0, 1.0, 0.001, 0.54, 85)  # width per finger, L, v, gate offset, temperature
```

For a pfet every voltage and current is a magnitude. The corner and the temperature must be table keys. The lookup is multilinear over log L, log width, VGS and VDS (log width, log L, the gate offset and v for the element). The extensive quantities are taken per micron of width, and those that span decades (`id`, `gm`, `gds`, `gmbs`, the noise densities, `current` and `g_junction`) are interpolated as asinh(x/s), with s far below any figure of interest, and `r_inc` as its logarithm. Between two nodes this is a geometric mean, which follows an exponential exactly, and it stays finite where ID passes through zero at VDS = 0.

These are refused with an error that names the value:

- an L or width per finger outside the model bins, or under the project minimum L (`rockbed.devices.check_length`, `check_width`);
- any coordinate outside the table's grid, which is never extrapolated;
- a temperature or corner that has no table, and a missing or unreadable file;
- a pfet_01v8_lvt width per finger from 0.54 to 0.555 um, where the ff models make Pclm negative and ngspice stops (0.542 to 0.551 um at L 20 um);
- a native L between 0.6 and 0.61 um. Its two L bins do not meet. ngspice keeps the lower bin up to about 0.601 um, and there the threshold jumps by about 90 mV and the weak-inversion current by more than a factor of 10. The lookup interpolates only between nodes on the same side of 0.6 um.

`rockbed.devices.zeta_at` reads the slope factor ID/(gm VT) at an operating point, and `predict_gm` passes it to `weak_inversion_gm`, the one function for weak-inversion gm.

## Kit facts that the tables show

- The leakage per micron of a pfet_01v8_lvt at L 20 um, VGS 0 and VDS 50 mV is 1.85 times larger at W 0.42 um than at W 5 um at tt, 27 C (`test_leakage_per_micron_differs_with_width_as_ngspice_says`).
- In weak inversion the kit's thermal noise model gives a drain-current density of about 4qID, twice the textbook shot noise 2qID (`test_weak_inversion_thermal_noise_is_twice_the_shot_noise`). In strong inversion at L 1 um, Sid/(4kT gm) is 2.3 (`test_thermal_noise_is_near_four_kt_gamma_gm`, an expected failure). A noise budget built on the textbook factors is therefore low.

## Tests

`tests/cases/tables/` holds a small table written by the same generator (`make case-table`, `rockbed tables --grid small`): tt, 27 and 85 C, a few sizes. Its files say so in their `meta` field, and a test rebuilds it and compares every array. The unit tests read it, so they run without the full set. Two tests read the full set in `build/tables/`, which `make` builds before pytest. They check one point at fs, 85 C and that every device and the element have a table at every corner.

The small element table has widths of 0.42 and 5 um, lengths of 1 and 20 um, gate offsets of -0.55, 0, 0.3, 0.55 and 0.8 V, and the capacitances at 0, 1 and 300 mV of either sign. Three tests read it:

- `test_element_point_matches_ngspice` holds all five quantities within 1 % of an operating point and an AC run of one element (`rockbed.probe.element_small_signal`) at v = 1 mV and 85 C. It does so held off (0.55 V) at both sizes and on (-0.55 V) at W 5 um, L 1 um.
- `test_element_offset_off_the_axis_is_refused` asks for offsets of -0.6 and 0.85 V.
- `test_element_resistance_rises_with_the_offset` checks that `r_inc` rises from 0 to 0.3 V of offset, by a factor between exp(0.3 V/2VT) and exp(0.3 V/VT) as below threshold.

## Build time and accuracy

`make bench-tables` (`python3 -m rockbed.bench_tables`) builds the full set into `build/bench/tables/` and times it. In the same run it compares the tables' ID and gm with direct ngspice operating points (`rockbed.probe`), beside a square-law estimate on the same devices and points. The points sit between the grid nodes in every coordinate. It is a benchmark and gates nothing. Its output on 2026-12-23, from 22:48 to 22:51 UTC, on this project's machine (8 cores, x86_64), with ngspice-45:

```
host: 8 cores, AMD EPYC, x86_64, ngspice-45
build: 7 corners (tt ss ff sf fs ll hh), temperatures -20 27 85 125 C, 7 ngspice runs at a time, load average 1.50 before
tables: full grid, 7 corners, temperatures [-20, 27, 85, 125], 539 devices and 20 elements, 7 at a time
tables: sf (sf) done in 118 s
tables: ll (ll) done in 122 s
tables: tt (tt) done in 123 s
tables: ff (ff) done in 123 s
tables: ss (ss) done in 123 s
tables: fs (fs) done in 123 s
tables: hh (hh) done in 123 s
build: 28 tables in /work/main/build/bench/tables, wall 131.0 s, ngspice CPU 481.1 s (children), Python CPU 106.2 s, 8 cores

accuracy: 162 points in 6 ngspice calls (6.0 s), 9 gate levels a device in each of tt 27 C, tt 85 C, ss 85 C, ff 27 C, sf 27 C, fs 85 C.
Every L, width, VGS and VDS lies about 20% to 80% of the way between two table nodes (L and width on a log scale), with VDS 0.1 to 1.2 V and seed 130. VGS and VDS are magnitudes for the pfet.
The square law is ID = (beta/2)(VGS - VTH)^2 above VTH and 0 below, gm = beta (VGS - VTH), with VTH the ngspice vth of each point and beta = mu Cox W/L.
mu Cox is fitted once per device, corner and temperature from the table at width 5 um, VDS 1.2 V, the grid VGS nearest VTH + 0.3 V and L 1 um (nfet_01v8_lvt), L 1 um (pfet_01v8_lvt), L 0.7 um (nfet_03v3_nvt).
It is the saturation form at every point, also where VDS < VGS - VTH (the triode column).
Regions by VGS - VTH: weak below -0.1 V, moderate -0.1 to 0.2 V, strong above. Errors are |model - ngspice| / |ngspice| in percent.

device         region    points triode           table ID        table gm          square ID       square gm
                                        median / worst  median / worst     median / worst  median / worst
nfet_01v8_lvt  weak          16      0       0.861 / 2.83    0.949 / 2.73          100 / 100       100 / 100
nfet_01v8_lvt  moderate      19      0        1.11 / 4.42     1.19 / 7.47         71.0 / 100      22.1 / 100
nfet_01v8_lvt  strong        19      7        1.34 / 6.44     3.67 / 7.27         28.4 / 224      38.2 / 542
pfet_01v8_lvt  weak          12      0       0.501 / 5.93    0.415 / 5.78          100 / 100       100 / 100
pfet_01v8_lvt  moderate      21      0       0.475 / 2.91    0.873 / 4.42         66.8 / 100      47.6 / 100
pfet_01v8_lvt  strong        21     16        4.18 / 6.34     4.92 / 7.17         42.8 / 305      52.6 / 419
nfet_03v3_nvt  weak          21      0        1.84 / 5.81     2.09 / 6.13          100 / 100       100 / 100
nfet_03v3_nvt  moderate      15      0        2.80 / 6.95     2.57 / 7.66         80.3 / 100      76.7 / 100
nfet_03v3_nvt  strong        18     10        3.90 / 6.41     4.72 / 7.88          107 / 452      195 / 1188

mu Cox (uA/V^2):
  nfet_01v8_lvt: tt 27 C 288.0, tt 85 C 214.2, ss 85 C 209.5, ff 27 C 293.9, sf 27 C 286.4, fs 85 C 214.7
  pfet_01v8_lvt: tt 27 C 53.2, tt 85 C 41.9, ss 85 C 46.3, ff 27 C 47.2, sf 27 C 65.0, fs 85 C 33.4
  nfet_03v3_nvt: tt 27 C 401.6, tt 85 C 334.9, ss 85 C 318.1, ff 27 C 421.8, sf 27 C 413.6, fs 85 C 324.1

worst table point of each device:
  nfet_01v8_lvt: ff 27 C, L 0.7733 um, width 7.6918 um, VGS 0.5886 V, VDS 0.1563 V (VGS - VTH +0.118 V, ID 2.2e-05 A): ID 4.42 %, gm 7.47 %
  pfet_01v8_lvt: tt 85 C, L 0.4198 um, width 30.6944 um, VGS 0.7072 V, VDS 0.293 V (VGS - VTH +0.432 V, ID 0.000243 A): ID 5.79 %, gm 7.17 %
  nfet_03v3_nvt: sf 27 C, L 0.5644 um, width 15.5432 um, VGS 0.1862 V, VDS 0.2817 V (VGS - VTH +0.335 V, ID 0.000411 A): ID 4.58 %, gm 7.88 %
```

The tables keep the median error of ID and gm to a few percent in every region. The square law misses weak inversion completely, where the input pair and the pseudoresistor elements work, and is off by tens of percent elsewhere.
