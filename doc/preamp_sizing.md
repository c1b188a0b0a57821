# Preamplifier OTA sizing report

This report is written by `make report` from the sizing (`rockbed.sizing.preamp`), the device tables and the ngspice runs named below. Do not edit it by hand.

## The OTA

The OTA is a two-stage Miller amplifier. An nfet_01v8_lvt pair in weak inversion feeds a pfet_01v8_lvt mirror, and a pfet_01v8_lvt common-source stage with an nfet current sink drives `out`. Cc runs from the first stage's output to `out`. The reference current into `ibias` is mirrored to the tail and the sink. There is no nulling resistor yet (see the loop in reset).

| Group | Device | W per finger (um) | L (um) | Fingers |
|---|---|---|---|---|
| pair | nfet_01v8_lvt | 20 | 4 | 16 |
| load | pfet_01v8_lvt | 5 | 8 | 6 |
| tail | nfet_01v8_lvt | 20 | 12 | 12 |
| bias | nfet_01v8_lvt | 20 | 12 | 1 |
| second | pfet_01v8_lvt | 5 | 8 | 4 |
| sink | nfet_01v8_lvt | 20 | 12 | 4 |
| switch | pfet_01v8_lvt | 5 | 1 | 1 |

The pair's fingers count one side; both sides are drawn A B B A with a dummy at each end. The switch is the reset switch of the loop study in the bench, not part of the OTA cell.

| Capacitor | Units | Unit side (um) | Typical value |
|---|---|---|---|
| C1 | 200 | 6.92 | 20 pF |
| C2 | 2 | 6.92 | 200 fF |
| Cc | 24 | 15.66 | 12 pF |
| Cin (pair gate, tables) |  |  | 5.24 pF |

`vref` is 0.540 V and the reference current is 0.5 uA.

## Predicted against simulated at typical

The simulated figures come from one ngspice run at tt, 27 C, 1.2 V (`.op`, then an open-loop `.ac` with the feedback network as load), made by `make report` on 2026-12-24 00:01 UTC.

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
| pole1_hz | 94.6 | 92.8 | 1.9 % | yes |
| gbw_hz | 9.545e+05 | 9.686e+05 | 1.5 % | yes |
| pole2_hz | 1.567e+06 | 1.724e+06 | 9.1 % | yes |
| zero1_hz | 2.468e+05 | 2.415e+05 | 2.2 % | yes |
| gain_db | 80.2 | 80.3 | 0.2 % | yes |
| f_high_hz | 7.92e+03 | 8.7e+03 | 9.0 % | yes |
| idd_a | 8.264e-06 | 8.304e-06 | 0.5 % | yes |
| noise_uv | 3.44 | 3.41 | 0.9 % | yes |

The worst figure is pole2_hz at 9.1 %. The gains and currents are summed over each group's fingers. Poles and zeros are in Hz, and a positive zero lies in the right half plane. The simulated poles and zero come from a least-squares fit of three poles and one zero to the simulated open-loop response up to 3 MHz, which stays within 0.74 dB and 0.9 degrees of it. The gain-bandwidth is the gain at 10000 Hz times that frequency, in the prediction and the run alike.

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

Input-referred noise from 10 Hz to 10 kHz at 1.2 V, on both sides, referred through (C1 + C2 + Cin)/C1. Thermal density is taken flat from the tables' 1 kHz value, and flicker as S(1 kHz)(1 kHz/f)^a with a from the 10 Hz and 1 kHz values. The pseudoresistors are not sized yet, so their line is the budget's. The load noise factor is 1 + gm3/gm1.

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

Open-loop gain from the tables (gm over the node conductances) and from the `openloop` bench run with `signoff sim` on the schematic (63 points, run by `make report` on 2026-12-24 00:01 UTC). f_H is beta gm1/(2 pi Cc) with beta = C2/(C1 + C2 + Cin), at the lock corner's own capacitance and over the kit's low, nominal and high MIM values. The supply current counts the reference, the tail and the second stage.

| Point | Gain, tables (dB) | Gain, ngspice (dB) | f_H (Hz) | f_H, low MIM | f_H, high MIM | Supply (uA) |
|---|---|---|---|---|---|---|
| tt 1.08 V -20 C | 78.2 | 78.7 | 8546 | 9409 | 7783 | 8.16 |
| tt 1.2 V -20 C | 79.5 | 79.8 | 8561 | 9427 | 7795 | 8.16 |
| tt 1.32 V -20 C | 80.1 | 80.3 | 8569 | 9437 | 7802 | 8.16 |
| tt 1.08 V 27 C | 78.6 | 79.3 | 7909 | 8715 | 7198 | 8.26 |
| tt 1.2 V 27 C | 80.2 | 80.4 | 7921 | 8730 | 7208 | 8.26 |
| tt 1.32 V 27 C | 80.6 | 80.8 | 7924 | 8733 | 7210 | 8.27 |
| tt 1.08 V 85 C | 78.6 | 79.5 | 7115 | 7845 | 6471 | 8.38 |
| tt 1.2 V 85 C | 80.2 | 80.6 | 7122 | 7855 | 6477 | 8.39 |
| tt 1.32 V 85 C | 80.6 | 81 | 7124 | 7857 | 6479 | 8.39 |
| ss 1.08 V -20 C | 76.5 | 77.7 | 8464 | 9317 | 7710 | 8.11 |
| ss 1.2 V -20 C | 79.4 | 79.9 | 8495 | 9354 | 7736 | 8.12 |
| ss 1.32 V -20 C | 80.3 | 80.5 | 8508 | 9370 | 7747 | 8.12 |
| ss 1.08 V 27 C | 78.4 | 78.8 | 7846 | 8645 | 7141 | 8.21 |
| ss 1.2 V 27 C | 79.9 | 80.5 | 7858 | 8660 | 7151 | 8.22 |
| ss 1.32 V 27 C | 80.8 | 81 | 7865 | 8669 | 7157 | 8.22 |
| ss 1.08 V 85 C | 78.5 | 79.5 | 7051 | 7775 | 6414 | 8.33 |
| ss 1.2 V 85 C | 80.5 | 80.9 | 7063 | 7789 | 6423 | 8.33 |
| ss 1.32 V 85 C | 81.0 | 81.4 | 7065 | 7792 | 6425 | 8.33 |
| ff 1.08 V -20 C | 78.2 | 78.8 | 8611 | 9482 | 7842 | 8.21 |
| ff 1.2 V -20 C | 79.5 | 79.6 | 8624 | 9498 | 7853 | 8.21 |
| ff 1.32 V -20 C | 79.8 | 80 | 8630 | 9504 | 7858 | 8.21 |
| ff 1.08 V 27 C | 78.6 | 79.2 | 7972 | 8785 | 7255 | 8.31 |
| ff 1.2 V 27 C | 79.8 | 80.1 | 7979 | 8794 | 7261 | 8.31 |
| ff 1.32 V 27 C | 80.2 | 80.5 | 7982 | 8798 | 7263 | 8.31 |
| ff 1.08 V 85 C | 78.2 | 79 | 7159 | 7895 | 6511 | 8.42 |
| ff 1.2 V 85 C | 79.3 | 79.9 | 7160 | 7897 | 6512 | 8.42 |
| ff 1.32 V 85 C | 79.7 | 80.3 | 7161 | 7898 | 6512 | 8.42 |
| sf 1.08 V -20 C | 67.2 | 68.3 | 8469 | 9310 | 7724 | 8.22 |
| sf 1.2 V -20 C | 78.9 | 79.1 | 8619 | 9488 | 7850 | 8.23 |
| sf 1.32 V -20 C | 79.9 | 80.4 | 8634 | 9507 | 7863 | 8.23 |
| sf 1.08 V 27 C | 71.8 | 73.8 | 7903 | 8699 | 7199 | 8.33 |
| sf 1.2 V 27 C | 79.3 | 80 | 7983 | 8796 | 7265 | 8.33 |
| sf 1.32 V 27 C | 80.5 | 81 | 7995 | 8811 | 7276 | 8.33 |
| sf 1.08 V 85 C | 75.4 | 77.1 | 7130 | 7858 | 6488 | 8.43 |
| sf 1.2 V 85 C | 79.7 | 80.6 | 7160 | 7895 | 6513 | 8.43 |
| sf 1.32 V 85 C | 81.1 | 81.5 | 7168 | 7905 | 6519 | 8.43 |
| fs 1.08 V -20 C | 78.5 | 78.8 | 8488 | 9348 | 7729 | 8.10 |
| fs 1.2 V -20 C | 79.3 | 79.4 | 8494 | 9355 | 7733 | 8.10 |
| fs 1.32 V -20 C | 79.6 | 79.7 | 8499 | 9361 | 7738 | 8.10 |
| fs 1.08 V 27 C | 78.6 | 79 | 7848 | 8650 | 7141 | 8.20 |
| fs 1.2 V 27 C | 79.4 | 79.7 | 7850 | 8653 | 7143 | 8.20 |
| fs 1.32 V 27 C | 79.7 | 80.1 | 7853 | 8656 | 7145 | 8.20 |
| fs 1.08 V 85 C | 77.5 | 78.1 | 7044 | 7768 | 6406 | 8.31 |
| fs 1.2 V 85 C | 78.4 | 78.9 | 7045 | 7770 | 6407 | 8.31 |
| fs 1.32 V 85 C | 78.7 | 79.3 | 7046 | 7772 | 6407 | 8.31 |
| ll 1.08 V -20 C | 78.2 | 78.7 | 9409 | 9409 | 7783 | 8.16 |
| ll 1.2 V -20 C | 79.5 | 79.8 | 9427 | 9427 | 7795 | 8.16 |
| ll 1.32 V -20 C | 80.1 | 80.3 | 9437 | 9437 | 7802 | 8.16 |
| ll 1.08 V 27 C | 78.6 | 79.3 | 8715 | 8715 | 7198 | 8.26 |
| ll 1.2 V 27 C | 80.2 | 80.4 | 8730 | 8730 | 7208 | 8.26 |
| ll 1.32 V 27 C | 80.6 | 80.8 | 8733 | 8733 | 7210 | 8.27 |
| ll 1.08 V 85 C | 78.6 | 79.5 | 7845 | 7845 | 6471 | 8.38 |
| ll 1.2 V 85 C | 80.2 | 80.6 | 7855 | 7855 | 6477 | 8.39 |
| ll 1.32 V 85 C | 80.6 | 81 | 7857 | 7857 | 6479 | 8.39 |
| hh 1.08 V -20 C | 78.2 | 78.7 | 7783 | 9409 | 7783 | 8.16 |
| hh 1.2 V -20 C | 79.5 | 79.8 | 7795 | 9427 | 7795 | 8.16 |
| hh 1.32 V -20 C | 80.1 | 80.3 | 7802 | 9437 | 7802 | 8.16 |
| hh 1.08 V 27 C | 78.6 | 79.3 | 7198 | 8715 | 7198 | 8.26 |
| hh 1.2 V 27 C | 80.2 | 80.4 | 7208 | 8730 | 7208 | 8.26 |
| hh 1.32 V 27 C | 80.6 | 80.8 | 7210 | 8733 | 7210 | 8.27 |
| hh 1.08 V 85 C | 78.6 | 79.5 | 6471 | 7845 | 6471 | 8.38 |
| hh 1.2 V 85 C | 80.2 | 80.6 | 6477 | 7855 | 6477 | 8.39 |
| hh 1.32 V 85 C | 80.6 | 81 | 6479 | 7857 | 6479 | 8.39 |

Over every point and MIM value f_H spans 6406 to 9507 Hz, centred geometrically near 7803 Hz.

## The loop in reset and in normal operation

In reset the closed switch puts C1 on the inverting input, and the OTA runs in unity feedback. The table gives the loop's unity-gain frequency and phase margin from the tables' small-signal model and from the `openloop` bench (double injection at the inverting input, same run as above). The Miller zero gm2/(2 pi Cc) lies in the right half plane.

| Point | Switch on | Miller zero (Hz) | Reset crossing (Hz) | Reset margin, tables | Reset margin, ngspice | Normal margin, tables | Normal margin, ngspice |
|---|---|---|---|---|---|---|---|
| tt 1.08 V -20 C | 138 kohm | 2.768e+05 | 2.044e+05 | -32 | -36.9 | 88.9 | 88.4 |
| tt 1.2 V -20 C | 138 kohm | 2.770e+05 | 2.053e+05 | -32.1 | -37 | 88.8 | 88.3 |
| tt 1.32 V -20 C | 138 kohm | 2.770e+05 | 2.057e+05 | -32.1 | -37 | 88.7 | 88.3 |
| tt 1.08 V 27 C | 51.5 kohm | 2.466e+05 | 2.864e+05 | -44.9 | -50.4 | 88.8 | 88.3 |
| tt 1.2 V 27 C | 51.5 kohm | 2.468e+05 | 2.880e+05 | -45.1 | -50.5 | 88.6 | 88.2 |
| tt 1.32 V 27 C | 51.5 kohm | 2.469e+05 | 2.883e+05 | -45.1 | -50.5 | 88.6 | 88.1 |
| tt 1.08 V 85 C | 28.2 kohm | 2.212e+05 | 3.122e+05 | -49.5 | -55.3 | 88.7 | 88.2 |
| tt 1.2 V 85 C | 28.2 kohm | 2.215e+05 | 3.137e+05 | -49.7 | -55.4 | 88.6 | 88.2 |
| tt 1.32 V 85 C | 28.2 kohm | 2.216e+05 | 3.140e+05 | -49.7 | -55.4 | 88.6 | 88.1 |
| ss 1.08 V -20 C | 617 kohm | 2.887e+05 | 9.99e+04 | -13 | -19.2 | 89.2 | 88.6 |
| ss 1.2 V -20 C | 617 kohm | 2.889e+05 | 1.008e+05 | -13.1 | -19.2 | 88.9 | 88.4 |
| ss 1.32 V -20 C | 617 kohm | 2.889e+05 | 1.012e+05 | -13.1 | -19.2 | 88.8 | 88.4 |
| ss 1.08 V 27 C | 133 kohm | 2.561e+05 | 1.977e+05 | -33.1 | -38.2 | 88.9 | 88.4 |
| ss 1.2 V 27 C | 133 kohm | 2.563e+05 | 1.986e+05 | -33.2 | -38.3 | 88.7 | 88.3 |
| ss 1.32 V 27 C | 133 kohm | 2.564e+05 | 1.992e+05 | -33.3 | -38.3 | 88.6 | 88.2 |
| ss 1.08 V 85 C | 48 kohm | 2.291e+05 | 2.700e+05 | -44.6 | -50.1 | 88.8 | 88.3 |
| ss 1.2 V 85 C | 48 kohm | 2.294e+05 | 2.718e+05 | -44.8 | -50.2 | 88.7 | 88.2 |
| ss 1.32 V 85 C | 48 kohm | 2.294e+05 | 2.722e+05 | -44.8 | -50.3 | 88.6 | 88.2 |
| ff 1.08 V -20 C | 48.7 kohm | 2.637e+05 | 3.089e+05 | -45.5 | -51 | 88.8 | 88.3 |
| ff 1.2 V -20 C | 48.7 kohm | 2.640e+05 | 3.103e+05 | -45.7 | -51 | 88.6 | 88.2 |
| ff 1.32 V -20 C | 48.7 kohm | 2.640e+05 | 3.106e+05 | -45.7 | -51.1 | 88.6 | 88.2 |
| ff 1.08 V 27 C | 28.2 kohm | 2.363e+05 | 3.404e+05 | -51 | -56.9 | 88.6 | 88.1 |
| ff 1.2 V 27 C | 28.2 kohm | 2.365e+05 | 3.417e+05 | -51.1 | -57 | 88.5 | 88.1 |
| ff 1.32 V 27 C | 28.2 kohm | 2.366e+05 | 3.421e+05 | -51.2 | -57 | 88.5 | 88 |
| ff 1.08 V 85 C | 19.8 kohm | 2.128e+05 | 3.352e+05 | -52.5 | -58.5 | 88.7 | 88.2 |
| ff 1.2 V 85 C | 19.8 kohm | 2.132e+05 | 3.359e+05 | -52.6 | -58.6 | 88.6 | 88.1 |
| ff 1.32 V 85 C | 19.8 kohm | 2.132e+05 | 3.361e+05 | -52.6 | -58.6 | 88.5 | 88.1 |
| sf 1.08 V -20 C | 1.98 Mohm | 2.986e+05 | 5.37e+04 | -0.966 | -9.84 | 91.6 | 90.5 |
| sf 1.2 V -20 C | 1.98 Mohm | 2.988e+05 | 5.72e+04 | -1.64 | -10.7 | 89 | 88.5 |
| sf 1.32 V -20 C | 1.98 Mohm | 2.988e+05 | 5.74e+04 | -1.66 | -10.8 | 88.9 | 88.4 |
| sf 1.08 V 27 C | 302 kohm | 2.643e+05 | 1.328e+05 | -21.6 | -27.1 | 90 | 89.1 |
| sf 1.2 V 27 C | 302 kohm | 2.645e+05 | 1.377e+05 | -22.4 | -27.8 | 88.8 | 88.4 |
| sf 1.32 V 27 C | 302 kohm | 2.645e+05 | 1.382e+05 | -22.5 | -27.9 | 88.7 | 88.3 |
| sf 1.08 V 85 C | 76.5 kohm | 2.361e+05 | 2.295e+05 | -39.3 | -44.7 | 89.3 | 88.6 |
| sf 1.2 V 85 C | 76.5 kohm | 2.364e+05 | 2.342e+05 | -39.8 | -45.2 | 88.8 | 88.3 |
| sf 1.32 V 85 C | 76.5 kohm | 2.364e+05 | 2.353e+05 | -40 | -45.2 | 88.6 | 88.2 |
| fs 1.08 V -20 C | 31.1 kohm | 2.514e+05 | 3.489e+05 | -50.4 | -55.4 | 88.7 | 88.2 |
| fs 1.2 V -20 C | 31.1 kohm | 2.516e+05 | 3.495e+05 | -50.4 | -55.5 | 88.6 | 88.1 |
| fs 1.32 V -20 C | 31.1 kohm | 2.517e+05 | 3.499e+05 | -50.5 | -55.5 | 88.5 | 88.1 |
| fs 1.08 V 27 C | 21.8 kohm | 2.264e+05 | 3.548e+05 | -53.4 | -59.1 | 88.6 | 88.1 |
| fs 1.2 V 27 C | 21.8 kohm | 2.267e+05 | 3.552e+05 | -53.4 | -59.2 | 88.5 | 88 |
| fs 1.32 V 27 C | 21.8 kohm | 2.267e+05 | 3.555e+05 | -53.4 | -59.2 | 88.5 | 88 |
| fs 1.08 V 85 C | 16.9 kohm | 2.046e+05 | 3.375e+05 | -53.8 | -59.9 | 88.7 | 88.2 |
| fs 1.2 V 85 C | 16.9 kohm | 2.049e+05 | 3.379e+05 | -53.8 | -59.9 | 88.6 | 88.1 |
| fs 1.32 V 85 C | 16.9 kohm | 2.050e+05 | 3.380e+05 | -53.9 | -59.9 | 88.6 | 88.1 |
| ll 1.08 V -20 C | 138 kohm | 3.148e+05 | 2.294e+05 | -32.5 | -35.7 | 88.9 | 88.3 |
| ll 1.2 V -20 C | 138 kohm | 3.150e+05 | 2.304e+05 | -32.6 | -35.7 | 88.8 | 88.2 |
| ll 1.32 V -20 C | 138 kohm | 3.150e+05 | 2.309e+05 | -32.7 | -35.8 | 88.7 | 88.2 |
| ll 1.08 V 27 C | 51.5 kohm | 2.804e+05 | 3.199e+05 | -45.5 | -48.7 | 88.8 | 88.2 |
| ll 1.2 V 27 C | 51.5 kohm | 2.807e+05 | 3.218e+05 | -45.6 | -48.7 | 88.6 | 88.1 |
| ll 1.32 V 27 C | 51.5 kohm | 2.807e+05 | 3.222e+05 | -45.7 | -48.8 | 88.6 | 88.1 |
| ll 1.08 V 85 C | 28.2 kohm | 2.516e+05 | 3.476e+05 | -49.9 | -53.4 | 88.8 | 88.2 |
| ll 1.2 V 85 C | 28.2 kohm | 2.519e+05 | 3.495e+05 | -50 | -53.4 | 88.6 | 88.1 |
| ll 1.32 V 85 C | 28.2 kohm | 2.520e+05 | 3.498e+05 | -50.1 | -53.5 | 88.6 | 88.1 |
| hh 1.08 V -20 C | 138 kohm | 2.453e+05 | 1.829e+05 | -31.4 | -38.2 | 88.9 | 88.5 |
| hh 1.2 V -20 C | 138 kohm | 2.455e+05 | 1.837e+05 | -31.5 | -38.2 | 88.7 | 88.4 |
| hh 1.32 V -20 C | 138 kohm | 2.455e+05 | 1.841e+05 | -31.6 | -38.3 | 88.7 | 88.3 |
| hh 1.08 V 27 C | 51.5 kohm | 2.185e+05 | 2.573e+05 | -44.4 | -52.2 | 88.7 | 88.3 |
| hh 1.2 V 27 C | 51.5 kohm | 2.187e+05 | 2.586e+05 | -44.6 | -52.2 | 88.6 | 88.2 |
| hh 1.32 V 27 C | 51.5 kohm | 2.188e+05 | 2.589e+05 | -44.6 | -52.2 | 88.5 | 88.2 |
| hh 1.08 V 85 C | 28.2 kohm | 1.961e+05 | 2.812e+05 | -49.1 | -57.2 | 88.7 | 88.3 |
| hh 1.2 V 85 C | 28.2 kohm | 1.963e+05 | 2.825e+05 | -49.3 | -57.3 | 88.6 | 88.2 |
| hh 1.32 V 85 C | 28.2 kohm | 1.964e+05 | 2.828e+05 | -49.3 | -57.3 | 88.5 | 88.2 |
