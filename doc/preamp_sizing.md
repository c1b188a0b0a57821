# Preamplifier OTA sizing report

This report is written by `make report` from the sizing (`rockbed.sizing.preamp`), the device tables and the ngspice runs named below. Do not edit it by hand.

## The OTA

The OTA is a two-stage Miller amplifier. An nfet_01v8_lvt pair in weak inversion feeds a pfet_01v8_lvt mirror, and a pfet_01v8_lvt common-source stage with an nfet current sink drives `out`. Cc, in series with a native nulling resistor Rz, runs from the first stage's output to `out`. The reference current into `ibias` is mirrored to the tail, the sink and Rz's replica.

| Group | Device | W per finger (um) | L (um) | Fingers |
|---|---|---|---|---|
| pair | nfet_01v8_lvt | 20 | 4 | 16 |
| load | pfet_01v8_lvt | 5 | 8 | 6 |
| tail | nfet_01v8_lvt | 20 | 12 | 12 |
| bias | nfet_01v8_lvt | 20 | 12 | 1 |
| second | pfet_01v8_lvt | 5 | 8 | 4 |
| sink | nfet_01v8_lvt | 20 | 12 | 4 |
| switch | pfet_01v8_lvt | 1 | 1 | 1 |

The pair's fingers count one side, and both sides are drawn A B B A with a dummy at each end. The switch is the reset switch across each pseudoresistor, which sits in the feedback network and not in the OTA cell.

| Capacitor | Units | Unit side (um) | Typical value |
|---|---|---|---|
| C1 | 200 | 6.92 | 20 pF |
| C2 | 2 | 6.92 | 200 fF |
| Cc | 24 | 15.66 | 12 pF |
| Cin (pair gate, tables) |  |  | 5.24 pF |

`vref` is 0.540 V and the reference current is 0.5 uA.

## Predicted against simulated at typical

The simulated figures come from one ngspice run at tt, 27 C, 1.2 V (`.op`, then an open-loop `.ac` with the feedback network as load), made by `make report` on 2026-12-24 03:22 UTC.

| Figure | Predicted | Simulated | Error | Within 15 % |
|---|---|---|---|---|
| bias.id | 5.000e-07 | 5.000e-07 | 0.0 % | yes |
| bias.gm | 1.080e-05 | 1.082e-05 | 0.2 % | yes |
| sink.id | 2.024e-06 | 2.025e-06 | 0.0 % | yes |
| sink.gm | 4.360e-05 | 4.368e-05 | 0.2 % | yes |
| tail.id | 5.740e-06 | 5.780e-06 | 0.7 % | yes |
| tail.gm | 1.243e-04 | 1.259e-04 | 1.2 % | yes |
| pair_in.id | 2.870e-06 | 2.890e-06 | 0.7 % | yes |
| pair_in.gm | 7.597e-05 | 7.709e-05 | 1.5 % | yes |
| load_in.id | 2.870e-06 | 2.890e-06 | 0.7 % | yes |
| load_in.gm | 2.689e-05 | 2.702e-05 | 0.5 % | yes |
| second.id | 2.024e-06 | 2.025e-06 | 0.0 % | yes |
| second.gm | 1.861e-05 | 1.862e-05 | 0.0 % | yes |
| pair_out.id | 2.870e-06 | 2.890e-06 | 0.7 % | yes |
| pair_out.gm | 7.597e-05 | 7.710e-05 | 1.5 % | yes |
| load_out.id | 2.870e-06 | 2.890e-06 | 0.7 % | yes |
| load_out.gm | 2.689e-05 | 2.703e-05 | 0.5 % | yes |
| pole1_hz | 94.5 | 93 | 1.7 % | yes |
| gbw_hz | 9.551e+05 | 9.694e+05 | 1.5 % | yes |
| pole2_hz | 8.681e+05 | 8.645e+05 | 0.4 % | yes |
| zero1_hz | -1.406e+05 | -1.354e+05 | 3.8 % | yes |
| gain_db | 80.2 | 80.3 | 0.2 % | yes |
| f_high_hz | 7.92e+03 | 7.96e+03 | 0.5 % | yes |
| idd_a | 9.264e-06 | 9.318e-06 | 0.6 % | yes |
| noise_uv | 3.44 | 3.42 | 0.8 % | yes |

The worst figure is zero1_hz at 3.8 %. The gains and currents are summed over each group's fingers. Poles and zeros are in Hz, and a positive zero lies in the right half plane. With the nulling resistor the poles after the dominant one are a complex pair and a real pole close to it, so the second pole is taken as one over the sum of their time constants, which sets the phase that the loop sees. The simulated figures come from a least-squares fit of one pole, one pole pair, one more pole and one zero to the simulated open-loop response up to 1 MHz, which stays within 0.03 dB and 0.4 degrees of it. The gain-bandwidth is the gain at 10000 Hz times that frequency, in the prediction and the run alike.

## Input common-mode window

At each point `vref` must keep the tail, both pair devices and the second stage saturated (VDS at least 2 ID/gm, from the tables), less a 3-sigma mismatch margin of 3.1 mV from the kit's threshold mismatch of the pair and the load. The table gives every corner, supply and temperature of the lock, 125 C included.

The common window is 0.526 to 0.557 V, and `vref` is set to its centre on a 5 mV step.

| Point | Lowest vref (V) | Highest vref (V) | vref inside |
|---|---|---|---|
| tt 1.08 V -20 C | 0.504 | 0.705 | yes |
| tt 1.2 V -20 C | 0.504 | 0.825 | yes |
| tt 1.32 V -20 C | 0.503 | 0.944 | yes |
| tt 1.08 V 27 C | 0.480 | 0.735 | yes |
| tt 1.2 V 27 C | 0.479 | 0.855 | yes |
| tt 1.32 V 27 C | 0.478 | 0.974 | yes |
| tt 1.08 V 85 C | 0.451 | 0.773 | yes |
| tt 1.2 V 85 C | 0.450 | 0.893 | yes |
| tt 1.32 V 85 C | 0.450 | 1.013 | yes |
| tt 1.08 V 125 C | 0.432 | 0.799 | yes |
| tt 1.2 V 125 C | 0.432 | 0.918 | yes |
| tt 1.32 V 125 C | 0.431 | 1.038 | yes |
| ss 1.08 V -20 C | 0.520 | 0.645 | yes |
| ss 1.2 V -20 C | 0.520 | 0.764 | yes |
| ss 1.32 V -20 C | 0.519 | 0.884 | yes |
| ss 1.08 V 27 C | 0.496 | 0.675 | yes |
| ss 1.2 V 27 C | 0.495 | 0.794 | yes |
| ss 1.32 V 27 C | 0.495 | 0.914 | yes |
| ss 1.08 V 85 C | 0.467 | 0.713 | yes |
| ss 1.2 V 85 C | 0.467 | 0.833 | yes |
| ss 1.32 V 85 C | 0.466 | 0.952 | yes |
| ss 1.08 V 125 C | 0.449 | 0.739 | yes |
| ss 1.2 V 125 C | 0.448 | 0.858 | yes |
| ss 1.32 V 125 C | 0.447 | 0.978 | yes |
| ff 1.08 V -20 C | 0.488 | 0.764 | yes |
| ff 1.2 V -20 C | 0.488 | 0.884 | yes |
| ff 1.32 V -20 C | 0.487 | 1.003 | yes |
| ff 1.08 V 27 C | 0.464 | 0.795 | yes |
| ff 1.2 V 27 C | 0.463 | 0.914 | yes |
| ff 1.32 V 27 C | 0.462 | 1.034 | yes |
| ff 1.08 V 85 C | 0.435 | 0.824 | yes |
| ff 1.2 V 85 C | 0.434 | 0.944 | yes |
| ff 1.32 V 85 C | 0.434 | 1.064 | yes |
| ff 1.08 V 125 C | 0.416 | 0.808 | yes |
| ff 1.2 V 125 C | 0.416 | 0.929 | yes |
| ff 1.32 V 125 C | 0.415 | 1.049 | yes |
| sf 1.08 V -20 C | 0.484 | 0.557 | yes |
| sf 1.2 V -20 C | 0.482 | 0.676 | yes |
| sf 1.32 V -20 C | 0.482 | 0.796 | yes |
| sf 1.08 V 27 C | 0.459 | 0.588 | yes |
| sf 1.2 V 27 C | 0.458 | 0.707 | yes |
| sf 1.32 V 27 C | 0.457 | 0.827 | yes |
| sf 1.08 V 85 C | 0.430 | 0.626 | yes |
| sf 1.2 V 85 C | 0.429 | 0.746 | yes |
| sf 1.32 V 85 C | 0.428 | 0.865 | yes |
| sf 1.08 V 125 C | 0.411 | 0.652 | yes |
| sf 1.2 V 125 C | 0.410 | 0.771 | yes |
| sf 1.32 V 125 C | 0.410 | 0.891 | yes |
| fs 1.08 V -20 C | 0.526 | 0.854 | yes |
| fs 1.2 V -20 C | 0.525 | 0.974 | yes |
| fs 1.32 V -20 C | 0.524 | 1.094 | yes |
| fs 1.08 V 27 C | 0.501 | 0.840 | yes |
| fs 1.2 V 27 C | 0.500 | 0.961 | yes |
| fs 1.32 V 27 C | 0.500 | 1.081 | yes |
| fs 1.08 V 85 C | 0.472 | 0.815 | yes |
| fs 1.2 V 85 C | 0.472 | 0.935 | yes |
| fs 1.32 V 85 C | 0.471 | 1.055 | yes |
| fs 1.08 V 125 C | 0.454 | 0.799 | yes |
| fs 1.2 V 125 C | 0.453 | 0.920 | yes |
| fs 1.32 V 125 C | 0.453 | 1.040 | yes |
| ll 1.08 V -20 C | 0.504 | 0.705 | yes |
| ll 1.2 V -20 C | 0.504 | 0.825 | yes |
| ll 1.32 V -20 C | 0.503 | 0.944 | yes |
| ll 1.08 V 27 C | 0.480 | 0.735 | yes |
| ll 1.2 V 27 C | 0.479 | 0.855 | yes |
| ll 1.32 V 27 C | 0.478 | 0.974 | yes |
| ll 1.08 V 85 C | 0.451 | 0.773 | yes |
| ll 1.2 V 85 C | 0.450 | 0.893 | yes |
| ll 1.32 V 85 C | 0.450 | 1.013 | yes |
| ll 1.08 V 125 C | 0.432 | 0.799 | yes |
| ll 1.2 V 125 C | 0.432 | 0.918 | yes |
| ll 1.32 V 125 C | 0.431 | 1.038 | yes |
| hh 1.08 V -20 C | 0.504 | 0.705 | yes |
| hh 1.2 V -20 C | 0.504 | 0.825 | yes |
| hh 1.32 V -20 C | 0.503 | 0.944 | yes |
| hh 1.08 V 27 C | 0.480 | 0.735 | yes |
| hh 1.2 V 27 C | 0.479 | 0.855 | yes |
| hh 1.32 V 27 C | 0.478 | 0.974 | yes |
| hh 1.08 V 85 C | 0.451 | 0.773 | yes |
| hh 1.2 V 85 C | 0.450 | 0.893 | yes |
| hh 1.32 V 85 C | 0.450 | 1.013 | yes |
| hh 1.08 V 125 C | 0.432 | 0.799 | yes |
| hh 1.2 V 125 C | 0.432 | 0.918 | yes |
| hh 1.32 V 125 C | 0.431 | 1.038 | yes |

### The other polarity

A pfet_01v8_lvt pair of the same size, body on its common source, with a pfet tail of the bias unit's size and the quietest nfet mirror that holds the load factor (W 1 um, L 20 um, 6 fingers, factor 1.35) was evaluated at the same points. Its common window runs from 0.802 V up to 0.293 V, so no fixed `vref` fits it, and 2 of 84 points have no window of their own. Its pair and load noise at 85 C reaches 6.0 uVrms, against 4.1 uVrms for the nfet pair and its load. The nfet pair is therefore built. PSRR of the two was not compared; it waits on the `psrr` bench of the whole block.

| pfet pair | Point | Lowest vref (V) | Highest vref (V) |
|---|---|---|---|
| highest lower end | fs 1.08 V 125 C | 0.802 | 0.783 |
| lowest upper end | sf 1.08 V -20 C | 0.160 | 0.293 |

## Noise at 85 C

Input-referred noise from 10 Hz to 10 kHz at 1.2 V, on both sides, referred through (C1 + C2 + Cin)/C1. Thermal density is taken flat from the tables' 1 kHz value, and flicker as S(1 kHz)(1 kHz/f)^a with a from the 10 Hz and 1 kHz values. The pseudoresistors' line is still the budget's, not a figure of the sized chain. The load noise factor is 1 + gm3/gm1.

| Point | Pair thermal | Pair flicker | Load thermal | Load flicker | Pseudoresistors (budget) | Total (uVrms) | Load factor |
|---|---|---|---|---|---|---|---|
| tt 1.2 V 85 C | 3.40 | 1.02 | 1.66 | 0.98 | 2.00 | 4.51 | 1.36 |
| ss 1.2 V 85 C | 3.39 | 0.99 | 1.71 | 1.06 | 2.00 | 4.53 | 1.37 |
| ff 1.2 V 85 C | 3.39 | 1.00 | 1.62 | 0.89 | 2.00 | 4.46 | 1.34 |
| sf 1.2 V 85 C | 3.37 | 1.00 | 1.72 | 1.10 | 2.00 | 4.53 | 1.38 |
| fs 1.2 V 85 C | 3.43 | 0.99 | 1.60 | 0.82 | 2.00 | 4.47 | 1.33 |

The pair and its load were chosen from these candidates, smallest gate area first. A candidate must reach the typical open-loop gain target, keep 1 dB over the 66 dB target at every point, and have a window. The total noise budget is 4.2 uVrms. When no candidate meets that too, the quietest of the rest is taken.

| Fingers per side | L (um) | Load | Thermal | Flicker | Total (uVrms) | Typical gain (dB) | Worst gain (dB) | Misses |
|---|---|---|---|---|---|---|---|---|
| 8 | 2 | W 5 L 8 | 3.24 | 1.94 | 4.27 | 75.6 | 65.1 | worst gain, noise budget |
| 12 | 2 | W 5 L 8 | 3.27 | 1.68 | 4.18 | 75.5 | 64.7 | worst gain |
| 8 | 3 | W 5 L 8 | 3.43 | 1.78 | 4.35 | 78.5 | 65.7 | worst gain, noise budget |
| 16 | 2 | W 3 L 4 | 3.33 | 2.18 | 4.46 | 74.3 | none | typical gain, noise budget |
| 8 | 4 | W 5 L 8 | 3.6 | 1.69 | 4.46 | 80.4 | 65.9 | worst gain, noise budget |
| 12 | 3 | W 5 L 8 | 3.49 | 1.58 | 4.32 | 78.3 | 65.3 | worst gain, noise budget |
| 16 | 3 | W 3 L 4 | 3.59 | 2.22 | 4.67 | 76.8 | 69 | noise budget |
| 12 | 4 | W 5 L 8 | 3.7 | 1.55 | 4.48 | 80.2 | 66.8 | worst gain, noise budget |
| 16 | 4 | W 5 L 8 | 3.83 | 1.5 | 4.57 | 80.1 | 67.2 | noise budget (chosen) |

## Open-loop gain, f_H and supply current

Open-loop gain from the tables (gm over the node conductances) and from the `openloop` bench run with `signoff sim` on the schematic (63 points, run by `make report` on 2026-12-24 03:22 UTC). f_H is beta gm1/(2 pi Cc) with beta = C2/(C1 + C2 + Cin), at the lock corner's own capacitance and over the kit's low, nominal and high MIM values. The supply current counts the reference, the tail and the second stage.

| Point | Gain, tables (dB) | Gain, ngspice (dB) | f_H (Hz) | f_H, low MIM | f_H, high MIM | Supply (uA) |
|---|---|---|---|---|---|---|
| tt 1.08 V -20 C | 78.2 | 78.7 | 8546 | 9409 | 7783 | 9.16 |
| tt 1.2 V -20 C | 79.5 | 79.8 | 8561 | 9427 | 7795 | 9.16 |
| tt 1.32 V -20 C | 80.1 | 80.3 | 8569 | 9437 | 7802 | 9.16 |
| tt 1.08 V 27 C | 78.6 | 79.3 | 7909 | 8715 | 7198 | 9.26 |
| tt 1.2 V 27 C | 80.2 | 80.4 | 7921 | 8730 | 7208 | 9.26 |
| tt 1.32 V 27 C | 80.6 | 80.8 | 7924 | 8733 | 7210 | 9.27 |
| tt 1.08 V 85 C | 78.6 | 79.5 | 7115 | 7845 | 6471 | 9.38 |
| tt 1.2 V 85 C | 80.2 | 80.6 | 7122 | 7855 | 6477 | 9.39 |
| tt 1.32 V 85 C | 80.6 | 81 | 7124 | 7857 | 6479 | 9.39 |
| ss 1.08 V -20 C | 76.5 | 77.7 | 8464 | 9317 | 7710 | 9.11 |
| ss 1.2 V -20 C | 79.4 | 79.9 | 8495 | 9354 | 7736 | 9.12 |
| ss 1.32 V -20 C | 80.3 | 80.5 | 8508 | 9370 | 7747 | 9.12 |
| ss 1.08 V 27 C | 78.4 | 78.8 | 7846 | 8645 | 7141 | 9.21 |
| ss 1.2 V 27 C | 79.9 | 80.5 | 7858 | 8660 | 7151 | 9.22 |
| ss 1.32 V 27 C | 80.8 | 81 | 7865 | 8669 | 7157 | 9.22 |
| ss 1.08 V 85 C | 78.5 | 79.5 | 7051 | 7775 | 6414 | 9.33 |
| ss 1.2 V 85 C | 80.5 | 80.9 | 7063 | 7789 | 6423 | 9.33 |
| ss 1.32 V 85 C | 81.0 | 81.4 | 7065 | 7792 | 6425 | 9.33 |
| ff 1.08 V -20 C | 78.2 | 78.8 | 8611 | 9482 | 7842 | 9.21 |
| ff 1.2 V -20 C | 79.5 | 79.6 | 8624 | 9498 | 7853 | 9.21 |
| ff 1.32 V -20 C | 79.8 | 80 | 8630 | 9504 | 7858 | 9.21 |
| ff 1.08 V 27 C | 78.6 | 79.2 | 7972 | 8785 | 7255 | 9.31 |
| ff 1.2 V 27 C | 79.8 | 80.1 | 7979 | 8794 | 7261 | 9.31 |
| ff 1.32 V 27 C | 80.2 | 80.5 | 7982 | 8798 | 7263 | 9.31 |
| ff 1.08 V 85 C | 78.2 | 79 | 7159 | 7895 | 6511 | 9.42 |
| ff 1.2 V 85 C | 79.3 | 79.9 | 7160 | 7897 | 6512 | 9.42 |
| ff 1.32 V 85 C | 79.7 | 80.3 | 7161 | 7898 | 6512 | 9.42 |
| sf 1.08 V -20 C | 67.2 | 68.3 | 8469 | 9310 | 7724 | 9.22 |
| sf 1.2 V -20 C | 78.9 | 79.1 | 8619 | 9488 | 7850 | 9.23 |
| sf 1.32 V -20 C | 79.9 | 80.4 | 8634 | 9507 | 7863 | 9.23 |
| sf 1.08 V 27 C | 71.8 | 73.8 | 7903 | 8699 | 7199 | 9.33 |
| sf 1.2 V 27 C | 79.3 | 80 | 7983 | 8796 | 7265 | 9.33 |
| sf 1.32 V 27 C | 80.5 | 81 | 7995 | 8811 | 7276 | 9.33 |
| sf 1.08 V 85 C | 75.4 | 77.1 | 7130 | 7858 | 6488 | 9.43 |
| sf 1.2 V 85 C | 79.7 | 80.6 | 7160 | 7895 | 6513 | 9.43 |
| sf 1.32 V 85 C | 81.1 | 81.5 | 7168 | 7905 | 6519 | 9.43 |
| fs 1.08 V -20 C | 78.5 | 78.8 | 8488 | 9348 | 7729 | 9.10 |
| fs 1.2 V -20 C | 79.3 | 79.4 | 8494 | 9355 | 7733 | 9.10 |
| fs 1.32 V -20 C | 79.6 | 79.7 | 8499 | 9361 | 7738 | 9.10 |
| fs 1.08 V 27 C | 78.6 | 79 | 7848 | 8650 | 7141 | 9.20 |
| fs 1.2 V 27 C | 79.4 | 79.7 | 7850 | 8653 | 7143 | 9.20 |
| fs 1.32 V 27 C | 79.7 | 80.1 | 7853 | 8656 | 7145 | 9.20 |
| fs 1.08 V 85 C | 77.5 | 78.1 | 7044 | 7768 | 6406 | 9.31 |
| fs 1.2 V 85 C | 78.4 | 78.9 | 7045 | 7770 | 6407 | 9.31 |
| fs 1.32 V 85 C | 78.7 | 79.3 | 7046 | 7772 | 6407 | 9.31 |
| ll 1.08 V -20 C | 78.2 | 78.7 | 9409 | 9409 | 7783 | 9.16 |
| ll 1.2 V -20 C | 79.5 | 79.8 | 9427 | 9427 | 7795 | 9.16 |
| ll 1.32 V -20 C | 80.1 | 80.3 | 9437 | 9437 | 7802 | 9.16 |
| ll 1.08 V 27 C | 78.6 | 79.3 | 8715 | 8715 | 7198 | 9.26 |
| ll 1.2 V 27 C | 80.2 | 80.4 | 8730 | 8730 | 7208 | 9.26 |
| ll 1.32 V 27 C | 80.6 | 80.8 | 8733 | 8733 | 7210 | 9.27 |
| ll 1.08 V 85 C | 78.6 | 79.5 | 7845 | 7845 | 6471 | 9.38 |
| ll 1.2 V 85 C | 80.2 | 80.6 | 7855 | 7855 | 6477 | 9.39 |
| ll 1.32 V 85 C | 80.6 | 81 | 7857 | 7857 | 6479 | 9.39 |
| hh 1.08 V -20 C | 78.2 | 78.7 | 7783 | 9409 | 7783 | 9.16 |
| hh 1.2 V -20 C | 79.5 | 79.8 | 7795 | 9427 | 7795 | 9.16 |
| hh 1.32 V -20 C | 80.1 | 80.3 | 7802 | 9437 | 7802 | 9.16 |
| hh 1.08 V 27 C | 78.6 | 79.3 | 7198 | 8715 | 7198 | 9.26 |
| hh 1.2 V 27 C | 80.2 | 80.4 | 7208 | 8730 | 7208 | 9.26 |
| hh 1.32 V 27 C | 80.6 | 80.8 | 7210 | 8733 | 7210 | 9.27 |
| hh 1.08 V 85 C | 78.6 | 79.5 | 6471 | 7845 | 6471 | 9.38 |
| hh 1.2 V 85 C | 80.2 | 80.6 | 6477 | 7855 | 6477 | 9.39 |
| hh 1.32 V 85 C | 80.6 | 81 | 6479 | 7857 | 6479 | 9.39 |

Over every point and MIM value f_H spans 6406 to 9507 Hz, centred geometrically near 7803 Hz.

## The feedback network

Each OTA input has C2 back to its driven node and, across C2, a pseudoresistor with a reset switch across it. On the feedback side they run from `inn` to `out`, and on the reference side from `inp` to `vref`. In normal operation the switch is open, and the pseudoresistor with C2 sets the lower corner f_L. In reset `rst` closes both switches, and the OTA runs in unity feedback with C1 on its inverting input.

### The pseudoresistor

Each pseudoresistor is a chain of 2 pfet_01v8_lvt elements, W 0.42 um and L 20 um, in series. Their gates are on `vpr`, which is tied to vdd, so every element is held off and no bias branch is needed. The gate offset above the diffusions is smallest at the lowest supply. At 1.08 V, with the diffusions at `vref` (0.540 V), the offset is 0.540 V, above the 0.3 V that the specification asks for.

The chain and its switch share one n-well, tied to the driven end. The well's junction to the substrate then loads `out` or `vref`, which are driven, and not the OTA input. The wells are planned sizes until the layout draws them, and the benches place them as diodes.

| Side | Chain | Well node | Well area (um2) | Well perimeter (um) |
|---|---|---|---|---|
| feedback | inn to out | `out` | 103.1 | 92.1 |
| reference | inp to vref | `vref` | 103.1 | 92.1 |

The chain was picked in two steps. A pre-screen on the element tables takes chains of 2 to 4 elements at each length, at 85 C, at every section and at the lowest and highest supply. A chain fits when its f_L stays under 10 Hz and its R above 60 Gohm, which the pseudoresistor's noise budget needs. The chains that fit then go to the feedback-network run in order of gate area, and the first whose f_L stays under 15 Hz at 85 C is kept. The network run tried 2 x L 20 um, 3.23 Hz (highest f_L at 85 C).

| Elements | W (um) | L (um) | Gate area (um2) | Lowest R, 85 C | Highest f_L, 85 C (Hz) | Fits |
|---|---|---|---|---|---|---|
| 2 | 0.42 | 20 | 16.80 | 257 Gohm | 3.09 | yes (chosen) |
| 3 | 0.42 | 20 | 25.20 | 258 Gohm | 3.09 | yes |
| 4 | 0.42 | 20 | 33.60 | 258 Gohm | 3.09 | yes |

The element figures below are at 1.08 V, where the offset is smallest, at every section and temperature. r is one element's incremental resistance at 1 mV across it, c its capacitance from the input diffusion to the well, and g that diffusion's junction conductance. The switch column is the open switch's own resistance. R is the chain, the open switch and the junctions in parallel, and the table's f_L is 1/(2 pi R C2) with C2 at its nominal 200 fF. The network's f_L comes from the feedback-network ngspice run of `make size` that wrote the sizing on 2026-12-24 03:20 UTC. That run holds C2, the chain, the switch and C1 with the OTA input kept at `vref`, as an ideal amplifier keeps it, and f_L is the worse of the two signs of the element voltage (1 mV either way).

| Section | Temp (C) | Offset (V) | r, element | c, element (fF) | g, junction | Open switch | R | f_L, table (Hz) | f_L, network (Hz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 0.540 | 1.09e+21 ohm | 0.243 | 1 fS | 9.27e+18 ohm | 994 Tohm | 8.005e-04 | 0.279 |
| tt | 27 | 0.540 | 9.35e+17 ohm | 0.253 | 3.96 fS | 9.14e+15 ohm | 172 Tohm | 0.00464 | 0.238 |
| tt | 85 | 0.540 | 2e+15 ohm | 0.259 | 1.2 pS | 21.9 Tohm | 509 Gohm | 1.56 | 1.76 |
| tt | 125 | 0.540 | 82.3 Tohm | 0.241 | 29.1 pS | 952 Gohm | 21.1 Gohm | 37.7 | 38 |
| ss | -20 | 0.540 | 3.12e+22 ohm | 0.255 | 1 fS | 2.22e+20 ohm | 994 Tohm | 8.004e-04 | 0.278 |
| ss | 27 | 0.540 | 1.79e+19 ohm | 0.267 | 3.96 fS | 1.34e+17 ohm | 175 Tohm | 0.00456 | 0.238 |
| ss | 85 | 0.540 | 2.69e+16 ohm | 0.279 | 1.2 pS | 208 Tohm | 520 Gohm | 1.53 | 1.73 |
| ss | 125 | 0.540 | 916 Tohm | 0.278 | 29.1 pS | 7.24 Tohm | 21.5 Gohm | 37 | 37.2 |
| ff | -20 | 0.540 | 3.93e+19 ohm | 0.227 | 1 fS | 3.88e+17 ohm | 992 Tohm | 8.025e-04 | 0.279 |
| ff | 27 | 0.540 | 5.18e+16 ohm | 0.235 | 3.96 fS | 627 Tohm | 137 Tohm | 0.00583 | 0.239 |
| ff | 85 | 0.540 | 161 Tohm | 0.229 | 1.2 pS | 2.31 Tohm | 425 Gohm | 1.87 | 2.06 |
| ff | 125 | 0.540 | 8.04 Tohm | 0.169 | 29.1 pS | 126 Gohm | 18.4 Gohm | 43.2 | 43.3 |
| sf | -20 | 0.540 | 1.9e+23 ohm | 0.259 | 1 fS | 1.62e+21 ohm | 994 Tohm | 8.004e-04 | 0.278 |
| sf | 27 | 0.540 | 7.17e+19 ohm | 0.272 | 3.96 fS | 6.99e+17 ohm | 175 Tohm | 0.00455 | 0.238 |
| sf | 85 | 0.540 | 7.47e+16 ohm | 0.286 | 1.2 pS | 812 Tohm | 521 Gohm | 1.53 | 1.72 |
| sf | 125 | 0.540 | 2.11e+15 ohm | 0.288 | 29.1 pS | 24.3 Tohm | 21.6 Gohm | 36.9 | 37.2 |
| fs | -20 | 0.540 | 5.02e+18 ohm | 0.221 | 1 fS | 4.31e+16 ohm | 972 Tohm | 8.190e-04 | 0.279 |
| fs | 27 | 0.540 | 1.02e+16 ohm | 0.228 | 3.96 fS | 101 Tohm | 63.7 Tohm | 0.0125 | 0.246 |
| fs | 85 | 0.540 | 46.3 Tohm | 0.210 | 1.2 pS | 511 Gohm | 257 Gohm | 3.09 | 3.23 |
| fs | 125 | 0.540 | 2.82 Tohm | 0.124 | 29.1 pS | 33 Gohm | 13 Gohm | 61.1 | 60.6 |

Over every section and supply, the highest f_L at each temperature is:

| Temp (C) | f_L, table (Hz) | At | f_L, network (Hz) | At |
|---|---|---|---|---|
| -20 | 8.190e-04 | fs 1.08 V -20 C | 0.279 | fs 1.08 V -20 C, -1 mV |
| 27 | 0.0125 | fs 1.08 V 27 C | 0.246 | fs 1.08 V 27 C, -1 mV |
| 85 | 3.09 | fs 1.08 V 85 C | 3.23 | fs 1.08 V 85 C, -1 mV |
| 125 | 61.1 | fs 1.08 V 125 C | 60.6 | fs 1.08 V 125 C, -1 mV |

### The reset switch

The reset switch is a pfet_01v8_lvt of W 1 um and L 1 um, with its gate on `swg`, which an inverter drives from `rst`. Open, it must hold at least 300 Gohm at the lowest supply, fs and ff, 85 C, where its gate is least above its channel. Its diffusion may add no more than 1 % of C2 to the input. Of the sizes that fit, the one with the lowest on-resistance at sf, -20 C is taken, because that resistance with C1 puts a pole into the reset loop.

| W (um) | L (um) | Open, fs and ff 85 C | Closed, sf -20 C | Diffusion (fF) | Share of C2 | Fits |
|---|---|---|---|---|---|---|
| 1 | 0.5 | 74.1 Gohm | 1.38 Mohm | 0.61 | 0.30 % | no |
| 1 | 0.7 | 241 Gohm | 2.83 Mohm | 0.61 | 0.30 % | no |
| 1 | 1 | 511 Gohm | 4.45 Mohm | 0.60 | 0.30 % | yes (chosen) |
| 1 | 1.5 | 897 Gohm | 6.59 Mohm | 0.60 | 0.30 % | yes |
| 1 | 2 | 1.92 Tohm | 9.71 Mohm | 0.60 | 0.30 % | yes |
| 1 | 4 | 3.91 Tohm | 17.4 Mohm | 0.59 | 0.30 % | yes |
| 2 | 0.5 | 31.5 Gohm | 938 kohm | 1.16 | 0.58 % | no |
| 2 | 0.7 | 96.5 Gohm | 2.11 Mohm | 1.16 | 0.58 % | no |
| 2 | 1 | 201 Gohm | 3.53 Mohm | 1.15 | 0.58 % | no |
| 2 | 1.5 | 1.05 Tohm | 4.66 Mohm | 1.15 | 0.58 % | yes |
| 2 | 2 | 1.5 Tohm | 5.99 Mohm | 1.15 | 0.57 % | yes |
| 2 | 4 | 3.12 Tohm | 11 Mohm | 1.13 | 0.56 % | yes |
| 5 | 0.5 | 84.4 Gohm | 643 kohm | 2.82 | 1.41 % | no |
| 5 | 0.7 | 248 Gohm | 1.3 Mohm | 2.81 | 1.41 % | no |
| 5 | 1 | 486 Gohm | 1.95 Mohm | 2.81 | 1.40 % | no |
| 5 | 1.5 | 691 Gohm | 2.77 Mohm | 2.80 | 1.40 % | no |
| 5 | 2 | 938 Gohm | 2.92 Mohm | 2.78 | 1.39 % | no |
| 5 | 4 | 1.85 Tohm | 5.31 Mohm | 2.74 | 1.37 % | no |
| 10 | 0.5 | 58.9 Gohm | 356 kohm | 5.58 | 2.79 % | no |
| 10 | 0.7 | 166 Gohm | 693 kohm | 5.57 | 2.79 % | no |
| 10 | 1 | 317 Gohm | 1.01 Mohm | 5.56 | 2.78 % | no |
| 10 | 1.5 | 552 Gohm | 1.69 Mohm | 5.54 | 2.77 % | no |
| 10 | 2 | 769 Gohm | 2.38 Mohm | 5.51 | 2.76 % | no |
| 10 | 4 | 1.14 Tohm | 3.11 Mohm | 5.43 | 2.71 % | no |

### Parasitic capacitance at the input

Cpar is the capacitance that the chain and the open switch add at the OTA input, in parallel with C2, so it lowers the gain. It comes from the feedback-network run of `make size` that wrote the sizing on 2026-12-24 03:20 UTC, as the input's capacitance with C2, the chain and the switch, less that of a lone C2, at 1 kHz and at either sign of the element voltage. It must stay within 2 % of C2. The table gives the largest value of each sign over every supply and temperature, and the largest share of C2, at each section.

| Section | Cpar, +1 mV (fF) | At | Cpar, -1 mV (fF) | At | Largest (% of C2) | Against 2 % |
|---|---|---|---|---|---|---|
| tt | 0.842 | 1.08 V 125 C | 0.694 | 1.32 V 125 C | 0.42 | under |
| ss | 0.828 | 1.08 V 125 C | 0.742 | 1.32 V 125 C | 0.41 | under |
| ff | 0.930 | 1.08 V 125 C | 0.637 | 1.32 V 85 C | 0.47 | under |
| sf | 0.835 | 1.08 V 125 C | 0.763 | 1.32 V 125 C | 0.42 | under |
| fs | 1.044 | 1.08 V 125 C | 0.616 | 1.32 V 85 C | 0.52 | under |

The largest Cpar is 1.044 fF, 0.52 % of C2, at fs 1.08 V 125 C with the element at +1 mV, under the 2 % limit.

## Phase margin in normal operation and in reset

Cc is in series with Rz, a native nfet_03v3_nvt of W 0.7 um and L 0.9 um between the first stage's output and Cc. Its gate comes from a diode-connected native replica, whose current is one bias unit (`replica_sink`) shared between the `level` and `feed` pfets.

| Group | Device | W (um) | L (um) | Fingers |
|---|---|---|---|---|
| rz | nfet_03v3_nvt | 0.7 | 0.9 | 1 |
| replica | nfet_03v3_nvt | 1 | 0.9 | 1 |
| level | pfet_01v8_lvt | 5 | 8 | 1 |
| feed | pfet_01v8_lvt | 5 | 8 | 1 |
| replica_sink | nfet_01v8_lvt | 20 | 12 | 2 |

The native widths were chosen on the `openloop` bench, run by `make size` at sf, -20 C, 1.08 V and at three other points where a first search over every corner found the worst margins. Of 9 pairs, the one with the largest worst reset margin among those whose normal margin stays at 60 degrees or more is Rz W 0.7 um and replica W 1 um, with a worst reset margin of 8.1 degrees (sf 1.08 V -20 C) and a worst normal margin of 91.1. The loop model ranks the pairs first, but it takes Rz from the native table at zero body bias and reads the reset margin high, so it does not choose.

| Rz W (um) | Replica W (um) | Worst reset | At | Worst normal |
|---|---|---|---|---|
| 0.5 | 0.7 | 3.8 | fs 1.32 V -20 C | 92.6 |
| 0.5 | 1 | -30.0 | fs 1.32 V -20 C | 93.0 |
| 0.5 | 2 | -53.5 | fs 1.32 V -20 C | 19.7 |
| 0.7 | 0.7 | 6.3 | sf 1.08 V -20 C | 90.9 |
| 0.7 | 1 | 8.1 (chosen) | sf 1.08 V -20 C | 91.1 |
| 0.7 | 2 | 6.0 | fs 1.32 V -20 C | 91.5 |
| 1 | 0.7 | 0.1 | sf 1.08 V 85 C | 90.3 |
| 1 | 1 | 3.0 | sf 1.08 V 85 C | 90.4 |
| 1 | 2 | 8.0 | sf 1.08 V 85 C | 90.7 |

The loop gain is taken in reset (switch closed, unity feedback with C1 on the inverting input) and in normal operation (switch open, feedback through C2), from the tables' small-signal model and from the `openloop` bench (double injection at the inverting input) run with `signoff sim` on the schematic (63 points, run by `make report` on 2026-12-24 03:22 UTC). The specification asks for 45 degrees in reset and 60 in normal operation. Margins are in degrees.

| Point | Rz | Rz gm2 | Switch on | Reset, model | Reset, bench | Normal, model | Normal, bench | Under the limit |
|---|---|---|---|---|---|---|---|---|
| tt 1.08 V -20 C | 160 kohm | 3.35 | 392 kohm | 55.0 | 39.2 | 94.4 | 93.2 | reset, bench |
| tt 1.2 V -20 C | 161 kohm | 3.36 | 392 kohm | 55.5 | 42.5 | 94.4 | 93.4 | reset, bench |
| tt 1.32 V -20 C | 162 kohm | 3.38 | 392 kohm | 55.8 | 45.4 | 94.3 | 93.7 | none |
| tt 1.08 V 27 C | 171 kohm | 3.18 | 193 kohm | 61.2 | 47.1 | 94.2 | 93.0 | none |
| tt 1.2 V 27 C | 172 kohm | 3.20 | 193 kohm | 61.7 | 50.0 | 94.2 | 93.2 | none |
| tt 1.32 V 27 C | 172 kohm | 3.21 | 193 kohm | 61.9 | 52.3 | 94.1 | 93.5 | none |
| tt 1.08 V 85 C | 185 kohm | 3.09 | 123 kohm | 62.3 | 48.4 | 94.1 | 92.7 | none |
| tt 1.2 V 85 C | 186 kohm | 3.11 | 123 kohm | 62.7 | 51.6 | 94.0 | 93.0 | none |
| tt 1.32 V 85 C | 187 kohm | 3.12 | 123 kohm | 62.8 | 53.5 | 94.0 | 93.3 | none |
| ss 1.08 V -20 C | 189 kohm | 4.12 | 1.54 Mohm | 45.2 | 26.3 | 95.6 | 93.7 | reset, bench |
| ss 1.2 V -20 C | 190 kohm | 4.15 | 1.54 Mohm | 46.0 | 28.9 | 95.4 | 94.0 | reset, bench |
| ss 1.32 V -20 C | 191 kohm | 4.16 | 1.54 Mohm | 46.3 | 31.1 | 95.4 | 94.2 | reset, bench |
| ss 1.08 V 27 C | 200 kohm | 3.85 | 435 kohm | 61.4 | 43.4 | 95.2 | 93.6 | reset, bench |
| ss 1.2 V 27 C | 200 kohm | 3.87 | 435 kohm | 61.9 | 46.4 | 95.1 | 93.8 | none |
| ss 1.32 V 27 C | 201 kohm | 3.89 | 435 kohm | 62.3 | 49.0 | 95.1 | 94.0 | none |
| ss 1.08 V 85 C | 214 kohm | 3.69 | 199 kohm | 65.5 | 51.2 | 94.9 | 93.3 | none |
| ss 1.2 V 85 C | 215 kohm | 3.71 | 199 kohm | 66.1 | 53.8 | 94.8 | 93.6 | none |
| ss 1.32 V 85 C | 215 kohm | 3.72 | 199 kohm | 66.3 | 55.6 | 94.8 | 93.8 | none |
| ff 1.08 V -20 C | 138 kohm | 2.74 | 170 kohm | 55.3 | 42.6 | 93.6 | 92.6 | reset, bench |
| ff 1.2 V -20 C | 138 kohm | 2.75 | 170 kohm | 55.7 | 45.9 | 93.5 | 92.9 | none |
| ff 1.32 V -20 C | 139 kohm | 2.76 | 170 kohm | 55.9 | 48.8 | 93.5 | 93.1 | none |
| ff 1.08 V 27 C | 149 kohm | 2.66 | 116 kohm | 57.8 | 44.6 | 93.5 | 92.5 | reset, bench |
| ff 1.2 V 27 C | 150 kohm | 2.68 | 116 kohm | 58.2 | 47.9 | 93.4 | 92.7 | none |
| ff 1.32 V 27 C | 151 kohm | 2.69 | 116 kohm | 58.3 | 50.3 | 93.4 | 92.9 | none |
| ff 1.08 V 85 C | 163 kohm | 2.61 | 88.8 kohm | 58.8 | 41.6 | 93.4 | 92.0 | reset, bench |
| ff 1.2 V 85 C | 164 kohm | 2.63 | 88.8 kohm | 59.1 | 46.6 | 93.3 | 92.4 | none |
| ff 1.32 V 85 C | 164 kohm | 2.64 | 88.8 kohm | 59.2 | 49.8 | 93.3 | 92.7 | none |
| sf 1.08 V -20 C | 140 kohm | 3.16 | 4.53 Mohm | 27.4 | 7.6 | 95.9 | 93.4 | reset, model and bench |
| sf 1.2 V -20 C | 141 kohm | 3.18 | 4.53 Mohm | 28.9 | 9.4 | 93.9 | 92.2 | reset, model and bench |
| sf 1.32 V -20 C | 142 kohm | 3.19 | 4.53 Mohm | 29.0 | 10.8 | 93.8 | 92.5 | reset, model and bench |
| sf 1.08 V 27 C | 153 kohm | 3.04 | 862 kohm | 38.9 | 12.7 | 94.6 | 91.9 | reset, model and bench |
| sf 1.2 V 27 C | 153 kohm | 3.06 | 862 kohm | 40.7 | 17.6 | 93.8 | 91.8 | reset, model and bench |
| sf 1.32 V 27 C | 154 kohm | 3.07 | 862 kohm | 41.0 | 21.6 | 93.7 | 92.1 | reset, model and bench |
| sf 1.08 V 85 C | 167 kohm | 2.97 | 282 kohm | 53.5 | 12.9 | 94.0 | 91.0 | reset, bench |
| sf 1.2 V 85 C | 167 kohm | 2.98 | 282 kohm | 55.0 | 19.6 | 93.6 | 91.1 | reset, bench |
| sf 1.32 V 85 C | 168 kohm | 2.99 | 282 kohm | 55.4 | 26.1 | 93.6 | 91.5 | reset, bench |
| fs 1.08 V -20 C | 183 kohm | 3.46 | 126 kohm | 63.8 | 55.2 | 94.9 | 94.5 | none |
| fs 1.2 V -20 C | 184 kohm | 3.48 | 126 kohm | 63.9 | 55.1 | 94.9 | 94.9 | none |
| fs 1.32 V -20 C | 184 kohm | 3.50 | 126 kohm | 63.9 | 54.6 | 94.9 | 95.2 | none |
| fs 1.08 V 27 C | 193 kohm | 3.29 | 98.1 kohm | 61.9 | 52.9 | 94.7 | 94.3 | none |
| fs 1.2 V 27 C | 194 kohm | 3.31 | 98.1 kohm | 61.9 | 52.3 | 94.7 | 94.6 | none |
| fs 1.32 V 27 C | 195 kohm | 3.33 | 98.1 kohm | 61.9 | 51.2 | 94.7 | 95.0 | none |
| fs 1.08 V 85 C | 206 kohm | 3.18 | 80.8 kohm | 60.8 | 51.3 | 94.6 | 94.3 | none |
| fs 1.2 V 85 C | 208 kohm | 3.21 | 80.8 kohm | 60.8 | 50.1 | 94.5 | 94.6 | none |
| fs 1.32 V 85 C | 208 kohm | 3.22 | 80.8 kohm | 60.7 | 48.4 | 94.5 | 95.0 | none |
| ll 1.08 V -20 C | 160 kohm | 3.35 | 392 kohm | 53.6 | 36.3 | 94.3 | 93.1 | reset, bench |
| ll 1.2 V -20 C | 161 kohm | 3.36 | 392 kohm | 54.1 | 39.5 | 94.2 | 93.3 | reset, bench |
| ll 1.32 V -20 C | 162 kohm | 3.38 | 392 kohm | 54.4 | 42.3 | 94.2 | 93.6 | reset, bench |
| ll 1.08 V 27 C | 171 kohm | 3.18 | 193 kohm | 59.3 | 43.8 | 94.1 | 92.9 | reset, bench |
| ll 1.2 V 27 C | 172 kohm | 3.20 | 193 kohm | 59.9 | 46.7 | 94.0 | 93.2 | none |
| ll 1.32 V 27 C | 172 kohm | 3.21 | 193 kohm | 60.1 | 49.1 | 94.0 | 93.4 | none |
| ll 1.08 V 85 C | 185 kohm | 3.09 | 123 kohm | 60.0 | 45.0 | 94.0 | 92.6 | none |
| ll 1.2 V 85 C | 186 kohm | 3.11 | 123 kohm | 60.5 | 48.3 | 93.9 | 92.9 | none |
| ll 1.32 V 85 C | 187 kohm | 3.12 | 123 kohm | 60.6 | 50.5 | 93.9 | 93.2 | none |
| hh 1.08 V -20 C | 160 kohm | 3.35 | 392 kohm | 56.1 | 42.0 | 94.5 | 93.2 | reset, bench |
| hh 1.2 V -20 C | 161 kohm | 3.36 | 392 kohm | 56.6 | 45.4 | 94.5 | 93.5 | none |
| hh 1.32 V -20 C | 162 kohm | 3.38 | 392 kohm | 56.9 | 48.3 | 94.5 | 93.7 | none |
| hh 1.08 V 27 C | 171 kohm | 3.18 | 193 kohm | 62.7 | 50.1 | 94.3 | 93.1 | none |
| hh 1.2 V 27 C | 172 kohm | 3.20 | 193 kohm | 63.3 | 52.9 | 94.3 | 93.3 | none |
| hh 1.32 V 27 C | 172 kohm | 3.21 | 193 kohm | 63.4 | 55.1 | 94.3 | 93.6 | none |
| hh 1.08 V 85 C | 185 kohm | 3.09 | 123 kohm | 64.2 | 51.5 | 94.2 | 92.8 | none |
| hh 1.2 V 85 C | 186 kohm | 3.11 | 123 kohm | 64.6 | 54.5 | 94.1 | 93.0 | none |
| hh 1.32 V 85 C | 187 kohm | 3.12 | 123 kohm | 64.7 | 56.2 | 94.1 | 93.3 | none |

| Loop | Worst, model | At | Worst, bench | At |
|---|---|---|---|---|
| reset | 27.4 | sf 1.08 V -20 C | 7.6 | sf 1.08 V -20 C |
| normal | 93.3 | ff 1.32 V 85 C | 91.0 | sf 1.08 V 85 C |

Rz gm2 runs from 2.61 to 4.16, against the 2 to 6 that the specification chooses.

The reset margin is under 45 degrees at 6 of 63 points in the model and at 23 of 63 on the bench. In the model: sf at -20 C (1.08, 1.2 and 1.32 V); sf at 27 C (1.08, 1.2 and 1.32 V). On the bench: tt at -20 C (1.08 and 1.2 V); ss at -20 C (1.08, 1.2 and 1.32 V); ss at 27 C (1.08 V); ff at -20 C (1.08 V); ff at 27 C (1.08 V); ff at 85 C (1.08 V); sf at -20 C (1.08, 1.2 and 1.32 V); sf at 27 C (1.08, 1.2 and 1.32 V); sf at 85 C (1.08, 1.2 and 1.32 V); ll at -20 C (1.08, 1.2 and 1.32 V); ll at 27 C (1.08 V); hh at -20 C (1.08 V).

The normal margin holds 60 degrees at every point, in the model and on the bench.

To raise the worst reset margin in the model, these changes were tried, with Rz searched again for each. The first row is the design as sized.

| Design | Worst reset margin | Worst normal margin |
|---|---|---|
| switch W 5 L 1 um | 12.7 | 90.7 |
| switch W 10 L 1 um | 15.7 | 91.1 |
| second stage at twice its current | 12.6 | 91.7 |

None of them reaches 45 degrees.

## Power-up

The `powerup` bench ramps vdd, `vref` and the reference current together, holds `rst` high with vdd, and releases it 2 ms after the ramp ends, once for a fast ramp (1 us) and once for a slow one (10 ms). Ringing is the peak-to-peak of `out` over the last 0.5 ms of reset. Settling is the time from release until `out` stays within 1 mV of its final value, and "inside 1 mV" means that it never left. The bench ran at every corner, at 1.08 and 1.32 V and -20 and 85 C, with `signoff sim` on the schematic (28 points, run by `make report` on 2026-12-24 03:22 UTC).

| Point | Settling, fast (ms) | Settling, slow (ms) | Ringing, fast (mV) | Ringing, slow (mV) |
|---|---|---|---|---|
| tt 1.08 V -20 C | inside 1 mV | inside 1 mV | 0.0002 | 0 |
| tt 1.08 V 85 C | inside 1 mV | inside 1 mV | 0.0001 | 0 |
| tt 1.32 V -20 C | 0.000594 | 0.00059 | 0 | 0 |
| tt 1.32 V 85 C | 0.000756 | 0.00076 | 0.0002 | 0 |
| ss 1.08 V -20 C | inside 1 mV | inside 1 mV | 0.0002 | 0 |
| ss 1.08 V 85 C | inside 1 mV | inside 1 mV | 0 | 0 |
| ss 1.32 V -20 C | 0.000601 | 0.0006 | 0.0001 | 0 |
| ss 1.32 V 85 C | 0.000677 | 0.00068 | 0.0004 | 0 |
| ff 1.08 V -20 C | inside 1 mV | inside 1 mV | 0 | 0 |
| ff 1.08 V 85 C | 0.000832 | 0.00083 | 0 | 0 |
| ff 1.32 V -20 C | inside 1 mV | inside 1 mV | 0.0006 | 0 |
| ff 1.32 V 85 C | 0.000857 | 0.00086 | 0.0001 | 0 |
| sf 1.08 V -20 C | inside 1 mV | inside 1 mV | 0.0004 | 0 |
| sf 1.08 V 85 C | inside 1 mV | inside 1 mV | 0 | 0 |
| sf 1.32 V -20 C | inside 1 mV | inside 1 mV | 0.0016 | 0 |
| sf 1.32 V 85 C | inside 1 mV | inside 1 mV | 0.0004 | 0 |
| fs 1.08 V -20 C | 0.000709 | 0.00071 | 0 | 0 |
| fs 1.08 V 85 C | inside 1 mV | inside 1 mV | 0.0002 | 0 |
| fs 1.32 V -20 C | 0.000746 | 0.00075 | 0 | 0 |
| fs 1.32 V 85 C | 0.00902 | 0.00902 | 0 | 0 |
| ll 1.08 V -20 C | inside 1 mV | inside 1 mV | 0.0008 | 0 |
| ll 1.08 V 85 C | 0.000712 | 0.00071 | 0.0001 | 0 |
| ll 1.32 V -20 C | 0.000598 | 0.0006 | 0.0001 | 0 |
| ll 1.32 V 85 C | 0.000772 | 0.00077 | 0.0002 | 0 |
| hh 1.08 V -20 C | inside 1 mV | inside 1 mV | 0.0002 | 0 |
| hh 1.08 V 85 C | inside 1 mV | inside 1 mV | 0.0001 | 0 |
| hh 1.32 V -20 C | 0.00059 | 0.00059 | 0 | 0 |
| hh 1.32 V 85 C | 0.000741 | 0.00074 | 0.0002 | 0 |

The longest settling after the fast ramp is 0.00902 ms, at fs 1.32 V 85 C. The longest settling after the slow ramp is 0.00902 ms, at fs 1.32 V 85 C. The largest ringing in reset is 0.0016 mV with the fast ramp, at sf 1.32 V -20 C, and 0 mV with the slow one, at tt 1.08 V -20 C.
