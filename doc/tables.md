# Device tables

rockbed sizes from tables that it writes itself from ngspice. There is one table for each of nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt at each corner of the lock, and one table of the MOS-bipolar pseudoresistor element at each corner. `make tables` (`rockbed tables`) builds all 28 files into `build/tables/`, named `DEVICE_CORNER.npz` and `element_CORNER.npz`. Nothing in them is fitted: every number is an ngspice figure at a grid point, and the lookup interpolates between grid points and never beyond them.

## How a corner is swept

Each corner of the lock (tt, ss, ff, sf, fs, ll, hh) is one ngspice process that loads its section of the kit's combined library once and runs with one thread. The seven processes run side by side. In the kit's combined library the ll and hh sections use the tt transistor parameters, so their device tables equal tt's. We build them anyway, so that every corner name of the lock has its table.

All devices of a corner are instances of one circuit, generated from `templates/device_tables.sp.j2`. Every instance is one finger (nf = 1) with its source and body on ground and its own 0 V source in the drain, which senses its drain current. Each instance has a contacted diffusion of 0.29 um at both ends (AD = AS = W x 0.29 um, PD = PS = 2(W + 0.29 um)), so the junction leakage and capacitance of a real finger are in the figures.

One DC sweep of a gate index drives every gate at once. Each family maps the index to its own gate voltage, and the sweep is repeated at every VDS and temperature (`option temp`). The deck sets gmin to 1e-15 S, as the benches do, and abstol to 1e-18 A. With the default abstol of 1e-12 A the element's femtoamp currents did not converge, and one point came out with the wrong sign.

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

The element is a pfet_01v8_lvt with its gate on one diffusion (a) and its well on the other (b), as in figure 2.3 of "Design of integrated front chip in 0.35 um CMOS for cellular signal recording systems based on diamond arrays". The voltage across it, v = V(a) - V(b), runs from -0.3 to 0.3 V through 0, 1, 2, 3, 5, 7, 10, 15, 20, 25, 35, 50, 75, 100, 125, 150, 200, 250 and 300 mV of either sign. It is tabled at widths of 0.42, 0.7, 1 and 2 um and lengths of 4, 6, 8, 12 and 20 um. `current` is the current into a, and `r_inc` is dV/dI from two more sweeps 0.1 mV either side of each point.

Its incremental resistance at 1 mV, W 0.42 um and L 20 um, in ohm, from the full build of the `make bench-tables` run below:

| Corner | 27 C | 85 C | 125 C |
|---|---|---|---|
| tt | 3.7e+11 | 9.4e+09 | 1.5e+09 |
| ss | 6.8e+12 | 1.0e+11 | 1.0e+10 |
| ff | 2.2e+10 | 9.9e+08 | 2.3e+08 |
| sf | 2.5e+13 | 2.3e+11 | 1.7e+10 |
| fs | 5.1e+09 | 3.8e+08 | 1.2e+08 |

The gate offset above the diffusions, the shunt capacitance to the well and the junction conductance are not in this table yet.

## Lookup

```python
from rockbed.tables import DeviceTable, ElementTable

nfet = DeviceTable.load("nfet_01v8_lvt", "fs")
gm = nfet.lookup("gm", 2.0, 20.0, 0.4, 0.4, 85)        # L, width per finger, VGS, VDS, temperature
vgs = nfet.vgs_for_current(375e-9, 2.0, 20.0, 0.4, 85)  # the VGS that gives this ID
r = ElementTable.load("fs").lookup("r_inc", 0.42, 20.0, 0.001, 85)
```

For a pfet every voltage and current is a magnitude. The corner and the temperature must be table keys. The lookup is multilinear over log L, log width, VGS and VDS. The extensive quantities are taken per micron of width, and those that span decades (`id`, `gm`, `gds`, `gmbs` and the noise densities) are interpolated as asinh(x/s), with s far below any figure of interest. Between two nodes this is a geometric mean, which follows an exponential exactly, and it stays finite where ID passes through zero at VDS = 0.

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
- The element's incremental resistance at 1 mV matches an AC run of one element within 1 % at 27 and 85 C (`test_element_resistance_at_1_mv_matches_ngspice`).

## Tests

`tests/cases/tables/` holds a small table written by the same generator (`make case-table`, `rockbed tables --grid small`): tt, 27 and 85 C, a few sizes. Its files say so in their `meta` field, and a test rebuilds it and compares every array. The unit tests read it, so they run without the full set. Two tests read the full set in `build/tables/`, which `make` builds before pytest. They check one point at fs, 85 C and that every device has a table at every corner.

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
