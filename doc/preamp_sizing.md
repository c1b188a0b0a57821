# Preamplifier OTA sizing report

This report is written by `make report` from the sizing (`rockbed.sizing.preamp`), the device tables and the ngspice runs named below. Do not edit it by hand.

## The OTA

The OTA is a two-stage Miller amplifier. An nfet_01v8_lvt pair in weak inversion feeds a pfet_01v8_lvt mirror, and a pfet_01v8_lvt common-source stage with an nfet current sink drives `out`. Cc runs from the first stage's output to `out`, with no nulling resistor. The reference current into `ibias` is mirrored to the tail, the sink and the reset cell's sink.

| Group | Device | W per finger (um) | L (um) | Fingers |
|---|---|---|---|---|
| pair | nfet_01v8_lvt | 20 | 2 | 12 |
| load | pfet_01v8_lvt | 50 | 12 | 6 |
| tail | nfet_01v8_lvt | 20 | 12 | 12 |
| bias | nfet_01v8_lvt | 20 | 12 | 1 |
| second | pfet_01v8_lvt | 50 | 12 | 4 |
| sink | nfet_01v8_lvt | 20 | 12 | 4 |
| switch | pfet_01v8_lvt | 1 | 1.5 | 1 |

The pair's fingers count one side, and both sides are drawn A B B A with a dummy at each end. The switch is the reference side's reset switch from `inp` to `vref`, which sits in that side's pseudoresistor cell and not in the OTA cell.

| Capacitor | Units | Unit side (um) | Typical value |
|---|---|---|---|
| C1 | 204 | 6.92 | 20.4 pF |
| C2 | 2 | 6.92 | 200 fF |
| Cc | 29 | 15.66 | 14.5 pF |
| Cin (pair gate, tables) |  |  | 1.85 pF |

`vref` is 0.620 V and the reference current is 0.5 uA.

## Predicted against simulated at typical

The OTA's simulated figures come from one ngspice run at tt, 27 C, 1.2 V (`.op`, then an open-loop `.ac` with the feedback network as load), made by `make report` on 2026-12-26 01:32 UTC. f_L comes from the ac bench on the whole schematic, and the feedback chain's R from direct runs of the chain cell and of the reset cell at the same point.

| Figure | Predicted | Simulated | Error | Within 15 % |
|---|---|---|---|---|
| bias.id | 5.000e-07 | 5.000e-07 | 0.0 % | yes |
| bias.gm | 1.080e-05 | 1.082e-05 | 0.2 % | yes |
| sink.id | 2.042e-06 | 2.042e-06 | 0.0 % | yes |
| sink.gm | 4.388e-05 | 4.397e-05 | 0.2 % | yes |
| tail.id | 5.846e-06 | 5.851e-06 | 0.1 % | yes |
| tail.gm | 1.270e-04 | 1.274e-04 | 0.3 % | yes |
| pair_in.id | 2.923e-06 | 2.925e-06 | 0.1 % | yes |
| pair_in.gm | 7.826e-05 | 7.965e-05 | 1.8 % | yes |
| load_in.id | 2.923e-06 | 2.925e-06 | 0.1 % | yes |
| load_in.gm | 4.533e-05 | 4.538e-05 | 0.1 % | yes |
| second.id | 2.042e-06 | 2.042e-06 | 0.0 % | yes |
| second.gm | 3.141e-05 | 3.142e-05 | 0.0 % | yes |
| pair_out.id | 2.923e-06 | 2.926e-06 | 0.1 % | yes |
| pair_out.gm | 7.826e-05 | 7.966e-05 | 1.8 % | yes |
| load_out.id | 2.923e-06 | 2.926e-06 | 0.1 % | yes |
| load_out.gm | 4.533e-05 | 4.539e-05 | 0.1 % | yes |
| pole1_hz | 90.8 | 90.3 | 0.6 % | yes |
| gbw_hz | 8.131e+05 | 8.275e+05 | 1.7 % | yes |
| pole2_hz | 3.434e+05 | 3.454e+05 | 0.6 % | yes |
| zero1_hz | 3.448e+05 | 3.235e+05 | 6.6 % | yes |
| gain_db | 79.1 | 79.3 | 0.2 % | yes |
| f_high_hz | 7.65e+03 | 8.13e+03 | 5.9 % | yes |
| idd_a | 8.388e-06 | 8.393e-06 | 0.1 % | yes |
| noise_uv | 3.06 | 3.11 | 1.7 % | yes |
| f_low_hz | 0.00315 | 0.00304 | 3.6 % | yes |
| chain.r_ohm | 2.526e+14 | 2.580e+14 | 2.1 % | yes |
| chain.r_reset_ohm | 4.998e+08 | 4.800e+08 | 4.1 % | yes |

The worst figure is zero1_hz at 6.6 %. The gains and currents are summed over each group's fingers. Poles and zeros are in Hz, and a positive zero lies in the right half plane. The second pole is taken as one over the sum of the time constants of the poles after the dominant one, less those of the left-half-plane zeros after the first zero, which sets the phase that the loop sees. The simulated figures come from a least-squares fit of one pole, one pole pair, one more pole and one zero to the simulated open-loop response up to 1 MHz, which stays within 0.31 dB and 1.3 degrees of it. The gain-bandwidth is the gain at 10000 Hz times that frequency, in the prediction and the run alike.

## Input common-mode window

At each point `vref` must keep the tail, both pair devices and the second stage saturated (VDS at least 2 ID/gm, from the tables), less a 3-sigma mismatch margin of 1.3 mV from the kit's threshold mismatch of the pair and the load. The table gives every corner, supply and temperature of the lock, 125 C included.

The common window is 0.540 to 0.700 V, and `vref` is set to its centre on a 5 mV step.

| Point | Lowest vref (V) | Highest vref (V) | vref inside |
|---|---|---|---|
| tt 1.08 V -20 C | 0.518 | 0.855 | yes |
| tt 1.2 V -20 C | 0.517 | 0.974 | yes |
| tt 1.32 V -20 C | 0.516 | 1.094 | yes |
| tt 1.08 V 27 C | 0.492 | 0.901 | yes |
| tt 1.2 V 27 C | 0.491 | 1.020 | yes |
| tt 1.32 V 27 C | 0.490 | 1.139 | yes |
| tt 1.08 V 85 C | 0.462 | 0.935 | yes |
| tt 1.2 V 85 C | 0.461 | 1.055 | yes |
| tt 1.32 V 85 C | 0.460 | 1.175 | yes |
| tt 1.08 V 125 C | 0.442 | 0.927 | yes |
| tt 1.2 V 125 C | 0.441 | 1.047 | yes |
| tt 1.32 V 125 C | 0.440 | 1.167 | yes |
| ss 1.08 V -20 C | 0.535 | 0.792 | yes |
| ss 1.2 V -20 C | 0.534 | 0.911 | yes |
| ss 1.32 V -20 C | 0.533 | 1.031 | yes |
| ss 1.08 V 27 C | 0.509 | 0.838 | yes |
| ss 1.2 V 27 C | 0.508 | 0.957 | yes |
| ss 1.32 V 27 C | 0.507 | 1.076 | yes |
| ss 1.08 V 85 C | 0.479 | 0.891 | yes |
| ss 1.2 V 85 C | 0.478 | 1.010 | yes |
| ss 1.32 V 85 C | 0.477 | 1.129 | yes |
| ss 1.08 V 125 C | 0.459 | 0.924 | yes |
| ss 1.2 V 125 C | 0.458 | 1.044 | yes |
| ss 1.32 V 125 C | 0.457 | 1.163 | yes |
| ff 1.08 V -20 C | 0.501 | 0.918 | yes |
| ff 1.2 V -20 C | 0.500 | 1.037 | yes |
| ff 1.32 V -20 C | 0.499 | 1.156 | yes |
| ff 1.08 V 27 C | 0.475 | 0.945 | yes |
| ff 1.2 V 27 C | 0.474 | 1.065 | yes |
| ff 1.32 V 27 C | 0.473 | 1.185 | yes |
| ff 1.08 V 85 C | 0.445 | 0.932 | yes |
| ff 1.2 V 85 C | 0.444 | 1.052 | yes |
| ff 1.32 V 85 C | 0.443 | 1.172 | yes |
| ff 1.08 V 125 C | 0.425 | 0.924 | yes |
| ff 1.2 V 125 C | 0.424 | 1.044 | yes |
| ff 1.32 V 125 C | 0.423 | 1.164 | yes |
| sf 1.08 V -20 C | 0.496 | 0.700 | yes |
| sf 1.2 V -20 C | 0.495 | 0.819 | yes |
| sf 1.32 V -20 C | 0.494 | 0.938 | yes |
| sf 1.08 V 27 C | 0.470 | 0.746 | yes |
| sf 1.2 V 27 C | 0.469 | 0.865 | yes |
| sf 1.32 V 27 C | 0.468 | 0.984 | yes |
| sf 1.08 V 85 C | 0.440 | 0.798 | yes |
| sf 1.2 V 85 C | 0.439 | 0.918 | yes |
| sf 1.32 V 85 C | 0.438 | 1.037 | yes |
| sf 1.08 V 125 C | 0.420 | 0.832 | yes |
| sf 1.2 V 125 C | 0.419 | 0.951 | yes |
| sf 1.32 V 125 C | 0.418 | 1.071 | yes |
| fs 1.08 V -20 C | 0.540 | 0.957 | yes |
| fs 1.2 V -20 C | 0.539 | 1.077 | yes |
| fs 1.32 V -20 C | 0.538 | 1.197 | yes |
| fs 1.08 V 27 C | 0.514 | 0.942 | yes |
| fs 1.2 V 27 C | 0.513 | 1.062 | yes |
| fs 1.32 V 27 C | 0.512 | 1.182 | yes |
| fs 1.08 V 85 C | 0.484 | 0.929 | yes |
| fs 1.2 V 85 C | 0.483 | 1.049 | yes |
| fs 1.32 V 85 C | 0.482 | 1.169 | yes |
| fs 1.08 V 125 C | 0.464 | 0.921 | yes |
| fs 1.2 V 125 C | 0.463 | 1.041 | yes |
| fs 1.32 V 125 C | 0.462 | 1.161 | yes |
| ll 1.08 V -20 C | 0.518 | 0.855 | yes |
| ll 1.2 V -20 C | 0.517 | 0.974 | yes |
| ll 1.32 V -20 C | 0.516 | 1.094 | yes |
| ll 1.08 V 27 C | 0.492 | 0.901 | yes |
| ll 1.2 V 27 C | 0.491 | 1.020 | yes |
| ll 1.32 V 27 C | 0.490 | 1.139 | yes |
| ll 1.08 V 85 C | 0.462 | 0.935 | yes |
| ll 1.2 V 85 C | 0.461 | 1.055 | yes |
| ll 1.32 V 85 C | 0.460 | 1.175 | yes |
| ll 1.08 V 125 C | 0.442 | 0.927 | yes |
| ll 1.2 V 125 C | 0.441 | 1.047 | yes |
| ll 1.32 V 125 C | 0.440 | 1.167 | yes |
| hh 1.08 V -20 C | 0.518 | 0.855 | yes |
| hh 1.2 V -20 C | 0.517 | 0.974 | yes |
| hh 1.32 V -20 C | 0.516 | 1.094 | yes |
| hh 1.08 V 27 C | 0.492 | 0.901 | yes |
| hh 1.2 V 27 C | 0.491 | 1.020 | yes |
| hh 1.32 V 27 C | 0.490 | 1.139 | yes |
| hh 1.08 V 85 C | 0.462 | 0.935 | yes |
| hh 1.2 V 85 C | 0.461 | 1.055 | yes |
| hh 1.32 V 85 C | 0.460 | 1.175 | yes |
| hh 1.08 V 125 C | 0.442 | 0.927 | yes |
| hh 1.2 V 125 C | 0.441 | 1.047 | yes |
| hh 1.32 V 125 C | 0.440 | 1.167 | yes |

### The other polarity

A pfet_01v8_lvt pair of the same size, body on its common source, with a pfet tail of the bias unit's size and the quietest nfet mirror that holds the load factor (W 2 um, L 20 um, 6 fingers, factor 1.48) was evaluated at the same points. Its common window runs from 0.694 V up to 0.302 V, so no fixed `vref` fits it, and 0 of 84 points have no window of their own. Its pair and load noise at 85 C reaches 4.9 uVrms, against 3.6 uVrms for the nfet pair and its load. The nfet pair is therefore built. The pfet pair's PSRR was not predicted.

| pfet pair | Point | Lowest vref (V) | Highest vref (V) |
|---|---|---|---|
| highest lower end | fs 1.08 V 125 C | 0.694 | 0.808 |
| lowest upper end | sf 1.08 V -20 C | 0.076 | 0.302 |

## Noise at 85 C

Input-referred noise from 10 Hz to 10 kHz at 1.2 V, on both sides, referred through (C1 + C2 + Cin)/C1. Thermal density is taken flat from the tables' 1 kHz value, and flicker as S(1 kHz)(1 kHz/f)^a with a from the 10 Hz and 1 kHz values. The pseudoresistors' line is still the budget's, not a figure of the sized chain. The load noise factor is 1 + gm3/gm1.

| Point | Pair thermal | Pair flicker | Load thermal | Load flicker | Pseudoresistors (budget) | Total (uVrms) | Load factor |
|---|---|---|---|---|---|---|---|
| tt 1.2 V 85 C | 2.88 | 1.38 | 1.71 | 0.39 | 2.00 | 4.16 | 1.61 |
| ss 1.2 V 85 C | 2.87 | 1.35 | 1.69 | 0.40 | 2.00 | 4.14 | 1.62 |
| ff 1.2 V 85 C | 2.87 | 1.36 | 1.67 | 0.37 | 2.00 | 4.12 | 1.59 |
| sf 1.2 V 85 C | 2.84 | 1.36 | 1.69 | 0.41 | 2.00 | 4.11 | 1.63 |
| fs 1.2 V 85 C | 2.89 | 1.34 | 1.64 | 0.35 | 2.00 | 4.12 | 1.58 |

The pair and its load were chosen from these candidates, smallest gate area first. For each pair the loads that hold the noise factor are tried at the centre of the window, quietest first, and the second stage takes the load's W and L. A load must keep the predicted PSRR at the design target of 60 dB or more at every point, reach the typical open-loop gain target, keep 1 dB over the 66 dB target at every point and leave a window. Only where no load holds the PSRR target at the centre does `vref` move down, into the part of the window where it holds. Of the loads within 0.05 uVrms of the quietest that holds, the smallest that also reaches the 60 dB CMRR aim is taken. The total noise budget is 4.2 uVrms. When no pair meets that too, the quietest of the rest is taken.

| Fingers per side | L (um) | Load | Thermal | Flicker | Total (uVrms) | Typical gain (dB) | Worst gain (dB) | Worst PSRR (dB) | Worst CMRR (dB) | Misses |
|---|---|---|---|---|---|---|---|---|---|---|
| 8 | 2 | W 20 L 12 | 3.33 | 1.77 | 4.27 | 78.1 | 73.5 | 62.9 | 60.5 | noise budget |
| 12 | 2 | W 50 L 12 | 3.38 | 1.44 | 4.18 | 79.3 | 74.3 | 63.2 | 66.7 | none |

The loads tried for the chosen pair, with the noise factor at 85 C and their worst predicted figures over every point:

| Load W (um) | L (um) | Noise factor | Total (uVrms) | Worst gain (dB) | Worst PSRR (dB) | Worst CMRR (dB) | vref (V) | Misses |
|---|---|---|---|---|---|---|---|---|
| 5 | 20 | 1.27 | 4.01 | none | none | none | none | typical gain |
| 10 | 20 | 1.36 | 4.08 | none | none | none | none | typical gain |
| 5 | 12 | 1.33 | 4.09 | none | none | none | none | typical gain |
| 20 | 20 | 1.45 | 4.13 | 70 | 52.2 | 60 | 0.565 | psrr |
| 10 | 12 | 1.42 | 4.15 | 68.3 | 49.3 | 58.6 | 0.555 | psrr |
| 100 | 20 | 1.64 | 4.17 | 74.6 | 64.6 | 67.2 | 0.625 | none |
| 50 | 20 | 1.57 | 4.17 | 73.2 | 60.3 | 64.4 | 0.6 | none |
| 100 | 12 | 1.69 | 4.17 | 75.4 | 67.5 | 68.7 | 0.64 | none |
| 50 | 12 | 1.63 | 4.18 | 74.3 | 63.2 | 66.7 | 0.62 | none (chosen) |
| 5 | 8 | 1.38 | 4.18 | 64.7 | 43.1 | 51.6 | 0.545 | worst gain, psrr |
| 20 | 12 | 1.52 | 4.19 | 71.9 | 57.2 | 62.7 | 0.585 | psrr |
| 50 | 8 | 1.67 | 4.21 | none | none | none | none | none |
| 10 | 8 | 1.48 | 4.21 | none | none | none | none | none |
| 20 | 8 | 1.57 | 4.22 | none | none | none | none | none |
| 20 | 4 | 1.65 | 4.34 | none | none | none | none | none |
| 10 | 4 | 1.57 | 4.4 | none | none | none | none | none |
| 5 | 4 | 1.47 | 4.46 | none | none | none | none | none |
| 50 | 4 | 1.72 | none | none | none | none | none | noise factor |
| 100 | 4 | 1.76 | none | none | none | none | none | noise factor |
| 100 | 8 | 1.72 | none | none | none | none | none | noise factor |

## Open-loop gain, f_H and supply current

Open-loop gain from the tables (gm over the node conductances) and from the `openloop` bench run with `signoff sim` on the schematic (63 points, run by `make report` on 2026-12-26 01:32 UTC). f_H is beta gm1/(2 pi Cc) with beta = C2/(C1 + C2 + Cin), at the lock corner's own capacitance and over the kit's low, nominal and high MIM values. The supply current counts the reference, the tail and the second stage.

| Point | Gain, tables (dB) | Gain, ngspice (dB) | f_H (Hz) | f_H, low MIM | f_H, high MIM | Supply (uA) |
|---|---|---|---|---|---|---|
| tt 1.08 V -20 C | 77.7 | 78 | 8452 | 9487 | 7572 | 8.30 |
| tt 1.2 V -20 C | 78.7 | 78.8 | 8468 | 9506 | 7586 | 8.30 |
| tt 1.32 V -20 C | 79.1 | 79.2 | 8482 | 9522 | 7598 | 8.30 |
| tt 1.08 V 27 C | 78.3 | 78.6 | 7649 | 8589 | 6850 | 8.39 |
| tt 1.2 V 27 C | 79.1 | 79.3 | 7655 | 8596 | 6855 | 8.39 |
| tt 1.32 V 27 C | 79.6 | 79.7 | 7660 | 8603 | 6860 | 8.39 |
| tt 1.08 V 85 C | 78.8 | 79 | 6713 | 7540 | 6010 | 8.45 |
| tt 1.2 V 85 C | 79.5 | 79.7 | 6715 | 7543 | 6012 | 8.46 |
| tt 1.32 V 85 C | 79.8 | 80 | 6717 | 7545 | 6014 | 8.46 |
| ss 1.08 V -20 C | 77.3 | 77.6 | 8380 | 9406 | 7508 | 8.25 |
| ss 1.2 V -20 C | 78.4 | 78.6 | 8397 | 9426 | 7522 | 8.25 |
| ss 1.32 V -20 C | 79.0 | 79.1 | 8411 | 9442 | 7535 | 8.25 |
| ss 1.08 V 27 C | 77.9 | 78.4 | 7612 | 8547 | 6817 | 8.36 |
| ss 1.2 V 27 C | 79.1 | 79.2 | 7619 | 8556 | 6824 | 8.36 |
| ss 1.32 V 27 C | 79.5 | 79.7 | 7625 | 8562 | 6828 | 8.36 |
| ss 1.08 V 85 C | 78.6 | 79.1 | 6684 | 7507 | 5985 | 8.43 |
| ss 1.2 V 85 C | 79.5 | 79.8 | 6687 | 7511 | 5987 | 8.43 |
| ss 1.32 V 85 C | 79.9 | 80.2 | 6689 | 7514 | 5989 | 8.43 |
| ff 1.08 V -20 C | 78.0 | 78.2 | 8518 | 9562 | 7631 | 8.35 |
| ff 1.2 V -20 C | 78.7 | 78.8 | 8531 | 9577 | 7642 | 8.35 |
| ff 1.32 V -20 C | 79.1 | 79.3 | 8544 | 9592 | 7653 | 8.35 |
| ff 1.08 V 27 C | 78.5 | 78.7 | 7685 | 8630 | 6882 | 8.42 |
| ff 1.2 V 27 C | 79.1 | 79.2 | 7690 | 8636 | 6887 | 8.42 |
| ff 1.32 V 27 C | 79.5 | 79.6 | 7696 | 8643 | 6892 | 8.42 |
| ff 1.08 V 85 C | 77.8 | 78.6 | 6742 | 7573 | 6036 | 8.48 |
| ff 1.2 V 85 C | 78.5 | 79.2 | 6744 | 7576 | 6038 | 8.48 |
| ff 1.32 V 85 C | 78.7 | 79.6 | 6747 | 7579 | 6040 | 8.49 |
| sf 1.08 V -20 C | 74.3 | 75.5 | 8481 | 9516 | 7599 | 8.36 |
| sf 1.2 V -20 C | 77.7 | 78.1 | 8515 | 9557 | 7628 | 8.36 |
| sf 1.32 V -20 C | 78.7 | 78.8 | 8531 | 9576 | 7642 | 8.36 |
| sf 1.08 V 27 C | 77.2 | 77.3 | 7680 | 8622 | 6878 | 8.43 |
| sf 1.2 V 27 C | 78.4 | 78.8 | 7688 | 8633 | 6885 | 8.43 |
| sf 1.32 V 27 C | 79.3 | 79.4 | 7696 | 8642 | 6892 | 8.43 |
| sf 1.08 V 85 C | 77.8 | 78.4 | 6744 | 7575 | 6039 | 8.49 |
| sf 1.2 V 85 C | 79.2 | 79.5 | 6749 | 7581 | 6043 | 8.49 |
| sf 1.32 V 85 C | 79.8 | 80 | 6751 | 7583 | 6044 | 8.50 |
| fs 1.08 V -20 C | 78.3 | 78.4 | 8393 | 9422 | 7518 | 8.23 |
| fs 1.2 V -20 C | 78.9 | 79 | 8408 | 9440 | 7532 | 8.23 |
| fs 1.32 V -20 C | 79.2 | 79.4 | 8422 | 9455 | 7544 | 8.24 |
| fs 1.08 V 27 C | 78.3 | 78.7 | 7616 | 8553 | 6821 | 8.35 |
| fs 1.2 V 27 C | 78.9 | 79.3 | 7623 | 8561 | 6826 | 8.35 |
| fs 1.32 V 27 C | 79.2 | 79.6 | 7628 | 8567 | 6831 | 8.35 |
| fs 1.08 V 85 C | 76.7 | 77.8 | 6679 | 7503 | 5980 | 8.42 |
| fs 1.2 V 85 C | 77.2 | 78.3 | 6682 | 7506 | 5982 | 8.42 |
| fs 1.32 V 85 C | 77.5 | 78.6 | 6684 | 7509 | 5984 | 8.42 |
| ll 1.08 V -20 C | 77.7 | 78 | 9487 | 9487 | 7572 | 8.30 |
| ll 1.2 V -20 C | 78.7 | 78.8 | 9506 | 9506 | 7586 | 8.30 |
| ll 1.32 V -20 C | 79.1 | 79.2 | 9522 | 9522 | 7598 | 8.30 |
| ll 1.08 V 27 C | 78.3 | 78.6 | 8589 | 8589 | 6850 | 8.39 |
| ll 1.2 V 27 C | 79.1 | 79.3 | 8596 | 8596 | 6855 | 8.39 |
| ll 1.32 V 27 C | 79.6 | 79.7 | 8603 | 8603 | 6860 | 8.39 |
| ll 1.08 V 85 C | 78.8 | 79 | 7540 | 7540 | 6010 | 8.45 |
| ll 1.2 V 85 C | 79.5 | 79.7 | 7543 | 7543 | 6012 | 8.46 |
| ll 1.32 V 85 C | 79.8 | 80 | 7545 | 7545 | 6014 | 8.46 |
| hh 1.08 V -20 C | 77.7 | 78 | 7572 | 9487 | 7572 | 8.30 |
| hh 1.2 V -20 C | 78.7 | 78.8 | 7586 | 9506 | 7586 | 8.30 |
| hh 1.32 V -20 C | 79.1 | 79.2 | 7598 | 9522 | 7598 | 8.30 |
| hh 1.08 V 27 C | 78.3 | 78.6 | 6850 | 8589 | 6850 | 8.39 |
| hh 1.2 V 27 C | 79.1 | 79.3 | 6855 | 8596 | 6855 | 8.39 |
| hh 1.32 V 27 C | 79.6 | 79.7 | 6860 | 8603 | 6860 | 8.39 |
| hh 1.08 V 85 C | 78.8 | 79 | 6010 | 7540 | 6010 | 8.45 |
| hh 1.2 V 85 C | 79.5 | 79.7 | 6012 | 7543 | 6012 | 8.46 |
| hh 1.32 V 85 C | 79.8 | 80 | 6014 | 7545 | 6014 | 8.46 |

Over every point and MIM value f_H spans 5980 to 9592 Hz, centred geometrically near 7574 Hz.

## The feedback network

Each OTA input has C2 back to its driven node and, across C2, a pseudoresistor. On the feedback side they run from `inn` to `out`, and on the reference side from `inp` to `vref`. In normal operation both chains are held off, and the feedback chain with C2 sets the lower corner f_L. In reset the feedback chain's gates move to the level of a replica, so that the chain conducts at about a gigaohm and `out` returns to `vref`, and a pfet switch brings `inp` to `vref`. No switch touches `inn`.

### The pseudoresistor

Each pseudoresistor is a chain of 2 pfet_01v8_lvt elements, W 0.42 um and L 20 um, in series. In normal operation the feedback chain's gates (`vpr`) sit on vdd, and the reference chain's gates are on vdd at all times, so every element is held off. The gate offset above the diffusions is smallest at the lowest supply. At 1.08 V, with the diffusions at `vref` (0.620 V), the offset is 0.460 V, above the 0.3 V that the specification asks for.

Each chain has an n-well of its own, tied to its driven end, and the reference side's switch shares its chain's well. The replica of the reset cell has a third well, on `vref`. Each well's junction to the substrate then loads `out` or `vref`, which are driven, and not an OTA input. The sizing works out each well's area and perimeter from its rows as the cells draw them, and the benches place the wells as diodes.

| Side | Devices | Well node | Well area (um2) | Well perimeter (um) |
|---|---|---|---|---|
| feedback | chain from inn to out | `out` | 55.1 | 84.9 |
| reference | chain and switch from inp to vref | `vref` | 58.9 | 89.7 |
| reset replica | diode-connected copies on vref | `vref` | 326.9 | 490.6 |

The node of each well is the one that the study of the n-well diodes chose from runs of the whole block with every well on each candidate node ("n-well diodes of the pseudoresistors", section "Choice"). The sizing reads that choice.

The chain was picked in two steps. A pre-screen on the element tables takes chains of 2 to 4 elements at each length, at 85 C, at every section and at the lowest and highest supply. A chain fits when its f_L stays under 10 Hz and its R above 60 Gohm, which the pseudoresistor's noise budget needs. The chains that fit then go to the feedback-network run in order of gate area, and the first whose f_L stays under 15 Hz at 85 C is kept. The network run tried 2 x L 20 um, 1.06 Hz (highest f_L at 85 C).

| Elements | W (um) | L (um) | Gate area (um2) | Lowest R, 85 C | Highest f_L, 85 C (Hz) | Fits |
|---|---|---|---|---|---|---|
| 2 | 0.42 | 20 | 16.80 | 787 Gohm | 1.01 | yes (chosen) |
| 3 | 0.42 | 20 | 25.20 | 801 Gohm | 0.993 | yes |
| 4 | 0.42 | 20 | 33.60 | 809 Gohm | 0.984 | yes |

The element figures below are at 1.08 V, where the offset is smallest, at every section and temperature. r is one element's incremental resistance at 1 mV across it, c its capacitance from the input diffusion to the well, and g that diffusion's junction conductance. R is the feedback chain and the junction of its input diffusion in parallel, which set f_L. The open switch column is the reference side's switch, which sits beside that side's chain and not in the feedback path. The table's f_L is 1/(2 pi R C2) with C2 at its nominal 200 fF. The network's f_L comes from the feedback-network ngspice run of `make size` that wrote the sizing on 2026-12-26 01:21 UTC. That run holds C2, the feedback chain and C1 with the OTA input kept at `vref`, as an ideal amplifier keeps it, and f_L is the worse of the two signs of the element voltage (1 mV either way).

| Section | Temp (C) | Offset (V) | r, element | c, element (fF) | g, junction | Open switch | R | f_L, table (Hz) | f_L, network (Hz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 0.460 | 8.03e+19 ohm | 0.246 | 1 fS | 1.13e+18 ohm | 997 Tohm | 7.988e-04 | 8.002e-04 |
| tt | 27 | 0.460 | 1.04e+17 ohm | 0.255 | 3.96 fS | 1.65e+15 ohm | 252 Tohm | 0.00316 | 0.00316 |
| tt | 85 | 0.460 | 318 Tohm | 0.254 | 1.2 pS | 5.58 Tohm | 830 Gohm | 0.959 | 0.964 |
| tt | 125 | 0.460 | 15.7 Tohm | 0.214 | 29.1 pS | 291 Gohm | 34.4 Gohm | 23.2 | 23.3 |
| ss | -20 | 0.460 | 2.31e+21 ohm | 0.259 | 1 fS | 2.49e+19 ohm | 997 Tohm | 7.988e-04 | 8.001e-04 |
| ss | 27 | 0.460 | 1.99e+18 ohm | 0.270 | 3.96 fS | 2.25e+16 ohm | 253 Tohm | 0.00315 | 0.00316 |
| ss | 85 | 0.460 | 4.26e+15 ohm | 0.279 | 1.2 pS | 50 Tohm | 831 Gohm | 0.957 | 0.961 |
| ss | 125 | 0.460 | 175 Tohm | 0.270 | 29.1 pS | 2.09 Tohm | 34.4 Gohm | 23.1 | 23.2 |
| ff | -20 | 0.460 | 2.91e+18 ohm | 0.229 | 1 fS | 5.14e+16 ohm | 996 Tohm | 7.989e-04 | 8.006e-04 |
| ff | 27 | 0.460 | 5.76e+15 ohm | 0.236 | 3.96 fS | 122 Tohm | 247 Tohm | 0.00322 | 0.00329 |
| ff | 85 | 0.460 | 25.5 Tohm | 0.211 | 1.2 pS | 626 Gohm | 818 Gohm | 0.973 | 0.989 |
| ff | 125 | 0.460 | 1.54 Tohm | 0.104 | 29.1 pS | 40.7 Gohm | 34 Gohm | 23.4 | 23.7 |
| sf | -20 | 0.460 | 1.41e+22 ohm | 0.264 | 1 fS | 1.75e+20 ohm | 997 Tohm | 7.988e-04 | 8.001e-04 |
| sf | 27 | 0.460 | 7.98e+18 ohm | 0.276 | 3.96 fS | 1.14e+17 ohm | 253 Tohm | 0.00315 | 0.00315 |
| sf | 85 | 0.460 | 1.19e+16 ohm | 0.287 | 1.2 pS | 190 Tohm | 831 Gohm | 0.957 | 0.961 |
| sf | 125 | 0.460 | 404 Tohm | 0.283 | 29.1 pS | 6.85 Tohm | 34.4 Gohm | 23.1 | 23.2 |
| fs | -20 | 0.460 | 3.72e+17 ohm | 0.222 | 1 fS | 5.97e+15 ohm | 995 Tohm | 7.999e-04 | 8.025e-04 |
| fs | 27 | 0.460 | 1.14e+15 ohm | 0.227 | 3.96 fS | 20.3 Tohm | 227 Tohm | 0.0035 | 0.00377 |
| fs | 85 | 0.460 | 7.37 Tohm | 0.182 | 1.2 pS | 143 Gohm | 787 Gohm | 1.01 | 1.06 |
| fs | 125 | 0.460 | 543 Gohm | 0.033 | 29.1 pS | 11 Gohm | 33.4 Gohm | 23.9 | 24.6 |

Over every section and supply, the highest f_L at each temperature is:

| Temp (C) | f_L, table (Hz) | At | f_L, network (Hz) | At |
|---|---|---|---|---|
| -20 | 7.999e-04 | fs 1.08 V -20 C | 8.025e-04 | fs 1.08 V -20 C, -1 mV |
| 27 | 0.0035 | fs 1.08 V 27 C | 0.00377 | fs 1.08 V 27 C, -1 mV |
| 85 | 1.01 | fs 1.08 V 85 C | 1.06 | fs 1.08 V 85 C, -1 mV |
| 125 | 23.9 | fs 1.08 V 125 C | 24.6 | fs 1.08 V 125 C, -1 mV |

### Reset of the feedback chain

While `rst` is high, the feedback chain's gates (`vpr`) leave vdd and take the gate of a replica, 10 copies of the element, diode-connected with their sources and well on `vref`. A sink of 3 nfets in series, with their gates on `ibias`, draws the replica's current I. Each element of the chain then sits at the replica's gate-to-source voltage, and in weak inversion its resistance at zero bias is about UT k / I for k copies. The replica's gate must never rise above `vref`, because its drains would then forward-bias into the well. The pass nfet therefore connects it to `vpr` only in reset, the hold pfet keeps `vpr` on vdd otherwise, and the tie nfet then holds the replica's gate on `vref` while the sink is switched off. These devices make up the cell `preamp_reset`.

| Group | Device | W (um) | L (um) | Count | Role |
|---|---|---|---|---|---|
| replica | pfet_01v8_lvt | 0.42 | 20 | 10 | diode-connected copies of the element, sources and well on `vref` |
| sink | nfet_01v8_lvt | 0.42 | 20 | 3 | in series, gates on `ibias` |
| sink_switch | nfet_01v8_lvt | 0.42 | 1 | 1 | connects the sink to the replica's gate in reset |
| pass_device | nfet_01v8_lvt | 0.42 | 1 | 1 | passes the replica's gate to `vpr` in reset |
| hold | pfet_01v8_lvt | 0.42 | 20 | 1 | holds `vpr` on vdd otherwise |
| tie | nfet_01v8_lvt | 0.42 | 1 | 1 | ties the replica's gate to `vref` otherwise |

The chain's resistance in reset must lie between 300 Mohm and 10 Gohm from -20 to 85 C. Below that range the pole and zero that it puts into the feedback factor move up towards the crossing of the loop, and at the top of it R C2 reaches 2 ms. The rows at 125 C are reported only. The sink needs VDS above VDSAT, and where it has less, the replica's current falls and R rises. R shift is R over the R with a saturated sink, so it is 1 where the sink has headroom. The table gives every point of the sizing's reset table.

| Point | Replica I (nA) | Gate (V) | r, element | R, chain | R C2 (ms) | Sink VDS (V) | Sink VDSAT (V) | Headroom (mV) | R shift | Against target |
|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.08 V -20 C | 1.06 | 0.217 | 231 Mohm | 462 Mohm | 0.0923 | 0.217 | 0.080 | 137 | 1.000 | inside |
| tt 1.08 V 27 C | 1.09 | 0.320 | 250 Mohm | 500 Mohm | 0.0999 | 0.320 | 0.089 | 232 | 1.000 | inside |
| tt 1.08 V 85 C | 1.13 | 0.441 | 273 Mohm | 547 Mohm | 0.109 | 0.441 | 0.100 | 341 | 1.000 | inside |
| tt 1.08 V 125 C | 1.15 | 0.522 | 281 Mohm | 563 Mohm | 0.113 | 0.522 | 0.109 | 413 | 1.000 | reported only |
| tt 1.2 V -20 C | 1.06 | 0.217 | 231 Mohm | 462 Mohm | 0.0923 | 0.217 | 0.080 | 137 | 1.000 | inside |
| tt 1.2 V 27 C | 1.09 | 0.320 | 250 Mohm | 500 Mohm | 0.0999 | 0.320 | 0.089 | 232 | 1.000 | inside |
| tt 1.2 V 85 C | 1.13 | 0.441 | 273 Mohm | 547 Mohm | 0.109 | 0.441 | 0.100 | 341 | 1.000 | inside |
| tt 1.2 V 125 C | 1.15 | 0.522 | 281 Mohm | 563 Mohm | 0.113 | 0.522 | 0.109 | 413 | 1.000 | reported only |
| tt 1.32 V -20 C | 1.06 | 0.217 | 231 Mohm | 462 Mohm | 0.0923 | 0.217 | 0.080 | 137 | 1.000 | inside |
| tt 1.32 V 27 C | 1.09 | 0.320 | 250 Mohm | 500 Mohm | 0.0999 | 0.320 | 0.089 | 232 | 1.000 | inside |
| tt 1.32 V 85 C | 1.13 | 0.441 | 273 Mohm | 547 Mohm | 0.109 | 0.441 | 0.100 | 341 | 1.000 | inside |
| tt 1.32 V 125 C | 1.15 | 0.522 | 281 Mohm | 563 Mohm | 0.113 | 0.522 | 0.109 | 413 | 1.000 | reported only |
| ss 1.08 V -20 C | 0.76 | 0.131 | 322 Mohm | 644 Mohm | 0.129 | 0.131 | 0.079 | 52 | 1.000 | inside |
| ss 1.08 V 27 C | 0.807 | 0.229 | 339 Mohm | 679 Mohm | 0.136 | 0.229 | 0.087 | 142 | 1.000 | inside |
| ss 1.08 V 85 C | 0.859 | 0.346 | 362 Mohm | 724 Mohm | 0.145 | 0.346 | 0.099 | 246 | 1.000 | inside |
| ss 1.08 V 125 C | 0.896 | 0.425 | 377 Mohm | 754 Mohm | 0.151 | 0.425 | 0.108 | 316 | 1.000 | reported only |
| ss 1.2 V -20 C | 0.76 | 0.131 | 322 Mohm | 644 Mohm | 0.129 | 0.131 | 0.079 | 52 | 1.000 | inside |
| ss 1.2 V 27 C | 0.807 | 0.229 | 339 Mohm | 679 Mohm | 0.136 | 0.229 | 0.087 | 142 | 1.000 | inside |
| ss 1.2 V 85 C | 0.859 | 0.346 | 362 Mohm | 724 Mohm | 0.145 | 0.346 | 0.099 | 246 | 1.000 | inside |
| ss 1.2 V 125 C | 0.896 | 0.425 | 377 Mohm | 754 Mohm | 0.151 | 0.425 | 0.108 | 316 | 1.000 | reported only |
| ss 1.32 V -20 C | 0.76 | 0.131 | 322 Mohm | 644 Mohm | 0.129 | 0.131 | 0.079 | 52 | 1.000 | inside |
| ss 1.32 V 27 C | 0.807 | 0.229 | 339 Mohm | 679 Mohm | 0.136 | 0.229 | 0.087 | 142 | 1.000 | inside |
| ss 1.32 V 85 C | 0.859 | 0.346 | 362 Mohm | 724 Mohm | 0.145 | 0.346 | 0.099 | 246 | 1.000 | inside |
| ss 1.32 V 125 C | 0.896 | 0.425 | 377 Mohm | 754 Mohm | 0.151 | 0.425 | 0.108 | 316 | 1.000 | reported only |
| ff 1.08 V -20 C | 1.42 | 0.303 | 176 Mohm | 353 Mohm | 0.0706 | 0.303 | 0.082 | 221 | 1.000 | inside |
| ff 1.08 V 27 C | 1.43 | 0.410 | 194 Mohm | 388 Mohm | 0.0775 | 0.410 | 0.090 | 320 | 1.000 | inside |
| ff 1.08 V 85 C | 1.43 | 0.533 | 206 Mohm | 411 Mohm | 0.0822 | 0.533 | 0.101 | 432 | 1.000 | inside |
| ff 1.08 V 125 C | 1.34 | 0.592 | 151 Mohm | 303 Mohm | 0.0606 | 0.592 | 0.110 | 482 | 1.000 | reported only |
| ff 1.2 V -20 C | 1.42 | 0.303 | 176 Mohm | 353 Mohm | 0.0706 | 0.303 | 0.082 | 221 | 1.000 | inside |
| ff 1.2 V 27 C | 1.43 | 0.410 | 194 Mohm | 388 Mohm | 0.0775 | 0.410 | 0.090 | 320 | 1.000 | inside |
| ff 1.2 V 85 C | 1.43 | 0.533 | 206 Mohm | 411 Mohm | 0.0822 | 0.533 | 0.101 | 432 | 1.000 | inside |
| ff 1.2 V 125 C | 1.34 | 0.592 | 151 Mohm | 303 Mohm | 0.0606 | 0.592 | 0.110 | 482 | 1.000 | reported only |
| ff 1.32 V -20 C | 1.42 | 0.303 | 176 Mohm | 353 Mohm | 0.0706 | 0.303 | 0.082 | 221 | 1.000 | inside |
| ff 1.32 V 27 C | 1.43 | 0.410 | 194 Mohm | 388 Mohm | 0.0775 | 0.410 | 0.090 | 320 | 1.000 | inside |
| ff 1.32 V 85 C | 1.43 | 0.533 | 206 Mohm | 411 Mohm | 0.0822 | 0.533 | 0.101 | 432 | 1.000 | inside |
| ff 1.32 V 125 C | 1.34 | 0.592 | 151 Mohm | 303 Mohm | 0.0606 | 0.592 | 0.110 | 482 | 1.000 | reported only |
| sf 1.08 V -20 C | 1.12 | 0.060 | 216 Mohm | 432 Mohm | 0.0864 | 0.060 | 0.082 | -22 | 1.048 | inside |
| sf 1.08 V 27 C | 1.24 | 0.159 | 219 Mohm | 438 Mohm | 0.0877 | 0.159 | 0.090 | 69 | 1.000 | inside |
| sf 1.08 V 85 C | 1.29 | 0.280 | 240 Mohm | 480 Mohm | 0.0959 | 0.280 | 0.102 | 179 | 1.000 | inside |
| sf 1.08 V 125 C | 1.31 | 0.362 | 256 Mohm | 511 Mohm | 0.102 | 0.362 | 0.110 | 252 | 1.000 | reported only |
| sf 1.2 V -20 C | 1.12 | 0.060 | 216 Mohm | 432 Mohm | 0.0864 | 0.060 | 0.082 | -22 | 1.048 | inside |
| sf 1.2 V 27 C | 1.24 | 0.159 | 219 Mohm | 438 Mohm | 0.0877 | 0.159 | 0.090 | 69 | 1.000 | inside |
| sf 1.2 V 85 C | 1.29 | 0.280 | 240 Mohm | 480 Mohm | 0.0959 | 0.280 | 0.102 | 179 | 1.000 | inside |
| sf 1.2 V 125 C | 1.31 | 0.362 | 256 Mohm | 511 Mohm | 0.102 | 0.362 | 0.110 | 252 | 1.000 | reported only |
| sf 1.32 V -20 C | 1.12 | 0.060 | 216 Mohm | 432 Mohm | 0.0864 | 0.060 | 0.082 | -22 | 1.048 | inside |
| sf 1.32 V 27 C | 1.24 | 0.159 | 219 Mohm | 438 Mohm | 0.0877 | 0.159 | 0.090 | 69 | 1.000 | inside |
| sf 1.32 V 85 C | 1.29 | 0.280 | 240 Mohm | 480 Mohm | 0.0959 | 0.280 | 0.102 | 179 | 1.000 | inside |
| sf 1.32 V 125 C | 1.31 | 0.362 | 256 Mohm | 511 Mohm | 0.102 | 0.362 | 0.110 | 252 | 1.000 | reported only |
| fs 1.08 V -20 C | 0.903 | 0.384 | 275 Mohm | 550 Mohm | 0.11 | 0.384 | 0.079 | 306 | 1.000 | inside |
| fs 1.08 V 27 C | 0.938 | 0.488 | 291 Mohm | 582 Mohm | 0.116 | 0.488 | 0.087 | 401 | 1.000 | inside |
| fs 1.08 V 85 C | 0.912 | 0.589 | 223 Mohm | 446 Mohm | 0.0892 | 0.589 | 0.099 | 490 | 1.000 | inside |
| fs 1.08 V 125 C | 0.683 | 0.612 | 104 Mohm | 209 Mohm | 0.0418 | 0.612 | 0.108 | 504 | 1.000 | reported only |
| fs 1.2 V -20 C | 0.903 | 0.384 | 275 Mohm | 550 Mohm | 0.11 | 0.384 | 0.079 | 306 | 1.000 | inside |
| fs 1.2 V 27 C | 0.938 | 0.488 | 291 Mohm | 582 Mohm | 0.116 | 0.488 | 0.087 | 401 | 1.000 | inside |
| fs 1.2 V 85 C | 0.911 | 0.589 | 223 Mohm | 446 Mohm | 0.0892 | 0.589 | 0.099 | 490 | 1.000 | inside |
| fs 1.2 V 125 C | 0.683 | 0.612 | 104 Mohm | 209 Mohm | 0.0418 | 0.612 | 0.108 | 504 | 1.000 | reported only |
| fs 1.32 V -20 C | 0.903 | 0.384 | 275 Mohm | 550 Mohm | 0.11 | 0.384 | 0.079 | 306 | 1.000 | inside |
| fs 1.32 V 27 C | 0.938 | 0.488 | 291 Mohm | 582 Mohm | 0.116 | 0.488 | 0.087 | 401 | 1.000 | inside |
| fs 1.32 V 85 C | 0.911 | 0.589 | 223 Mohm | 446 Mohm | 0.0892 | 0.589 | 0.099 | 490 | 1.000 | inside |
| fs 1.32 V 125 C | 0.682 | 0.612 | 104 Mohm | 209 Mohm | 0.0418 | 0.612 | 0.108 | 504 | 1.000 | reported only |

From -20 to 85 C the chain's R runs from 353 Mohm at ff 1.08 V -20 C to 724 Mohm at ss 1.08 V 85 C, inside the target at every point. At 125 C it runs from 209 Mohm at fs 1.08 V 125 C to 754 Mohm at ss 1.32 V 125 C. The replica's gate sits between 0.060 V at sf 1.08 V -20 C and 0.612 V at fs 1.32 V 125 C. The sink has the least headroom at sf 1.08 V -20 C, -22 mV (VDS 0.060 V against VDSAT 0.082 V). R shift differs from 1 at 3 of 60 points, the most at sf 1.08 V -20 C, where it is 1.048.

The sizing checks the tables' reset resistance of the chain against a direct ngspice run of the chain with the reset cell:

| Point | R, tables | R, ngspice | Tables over ngspice | Gate, tables (V) | Gate, ngspice (V) |
|---|---|---|---|---|---|
| tt 1.2 V 27 C | 500 Mohm | 480 Mohm | 1.041 | 0.320 | 0.317 |
| sf 1.08 V -20 C | 432 Mohm | 402 Mohm | 1.073 | 0.060 | 0.056 |

The sizing chose the 10 copies and the stack of 3 from these candidates:

| copies | stack | r_low_ohm | r_low_at | r_high_ohm | r_high_at | rc2_high_s | least_headroom_ut | least_headroom_at | largest_r_shift | largest_r_shift_at | fits | sink_held | problem | replica_current_low_a | replica_current_high_a | chosen |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 4 | 1 | 6.943e+07 | ff 1.08 V -20 C | 1.715e+08 | sf 1.08 V -20 C | 3.429e-05 | -3.21 | sf 1.08 V -20 C | 2.35 | sf 1.08 V -20 C | no | no |  | 1.249e-09 | 4.282e-09 |  |
| 4 | 2 | 1.175e+08 | ff 1.08 V -20 C | 2.234e+08 | ss 1.08 V 85 C | 4.467e-05 | -2.75 | sf 1.08 V -20 C | 1.59 | sf 1.08 V -20 C | no | yes |  | 1.012e-09 | 2.140e-09 |  |
| 4 | 3 | 1.617e+08 | ff 1.08 V -20 C | 3.186e+08 | ss 1.32 V 85 C | 6.371e-05 | -2.35 | sf 1.08 V -20 C | 1.35 | sf 1.2 V -20 C | no | yes |  | 6.808e-10 | 1.422e-09 |  |
| 4 | 4 | 2.037e+08 | ff 1.08 V -20 C | 4.077e+08 | ss 1.32 V 85 C | 8.152e-05 | -1.97 | sf 1.08 V -20 C | 1.23 | sf 1.08 V -20 C | no | yes |  | 4.246e-10 | 1.067e-09 |  |
| 4 | 6 | 2.908e+08 | ff 1.08 V -20 C | 5.892e+08 | ss 1.32 V 85 C | 1.178e-04 | -1.43 | sf 1.08 V -20 C | 1.07 | sf 1.08 V -20 C | no | yes |  | 1.680e-10 | 7.138e-10 |  |
| 4 | 8 | 3.730e+08 | ff 1.08 V -20 C | 7.691e+08 | ss 1.32 V 85 C | 1.538e-04 | -0.882 | sf 1.08 V -20 C | 1.04 | sf 1.2 V -20 C | yes | yes |  | 3.949e-11 | 5.364e-10 |  |
| 6 | 1 | 9.321e+07 | ff 1.08 V -20 C | 1.898e+08 | sf 1.08 V -20 C | 3.794e-05 | -2.94 | sf 1.08 V -20 C | 1.88 | sf 1.08 V -20 C | no | yes |  | 1.657e-09 | 4.298e-09 |  |
| 6 | 2 | 1.617e+08 | ff 1.08 V -20 C | 3.186e+08 | ss 1.32 V 85 C | 6.370e-05 | -2.35 | sf 1.08 V -20 C | 1.35 | sf 1.08 V -20 C | no | yes |  | 1.103e-09 | 2.148e-09 |  |
| 6 | 3 | 2.262e+08 | ff 1.08 V -20 C | 4.508e+08 | ss 1.2 V 85 C | 9.013e-05 | -1.82 | sf 1.08 V -20 C | 1.18 | sf 1.08 V -20 C | no | yes |  | 6.817e-10 | 1.427e-09 |  |
| 6 | 4 | 2.908e+08 | ff 1.08 V -20 C | 5.890e+08 | ss 1.32 V 85 C | 1.178e-04 | -1.43 | sf 1.08 V -20 C | 1.07 | sf 1.2 V -20 C | no | yes |  | 4.251e-10 | 1.071e-09 |  |
| 6 | 6 | 4.126e+08 | ff 1.08 V -20 C | 8.567e+08 | ss 1.32 V 85 C | 1.713e-04 | -0.663 | sf 1.08 V -20 C | 1.03 | sf 1.2 V -20 C | yes | yes |  | 1.681e-10 | 7.164e-10 |  |
| 6 | 8 | 5.332e+08 | ff 1.08 V -20 C | 1.112e+09 | ss 1.32 V 85 C | 2.223e-04 | -0.129 | sf 1.08 V -20 C | 1.01 | sf 1.08 V -20 C | yes | yes |  | 3.951e-11 | 5.383e-10 |  |
| 8 | 1 | 1.175e+08 | ff 1.08 V -20 C | 2.234e+08 | ss 1.08 V 85 C | 4.467e-05 | -2.75 | sf 1.08 V -20 C | 1.59 | sf 1.08 V -20 C | no | yes |  | 2.024e-09 | 4.310e-09 |  |
| 8 | 2 | 2.037e+08 | ff 1.08 V -20 C | 4.077e+08 | ss 1.2 V 85 C | 8.151e-05 | -1.97 | sf 1.08 V -20 C | 1.23 | sf 1.08 V -20 C | no | yes |  | 1.128e-09 | 2.154e-09 |  |
| 8 | 3 | 2.908e+08 | ff 1.08 V -20 C | 5.890e+08 | ss 1.2 V 85 C | 1.178e-04 | -1.43 | sf 1.08 V -20 C | 1.07 | sf 1.08 V -20 C | no | yes |  | 6.822e-10 | 1.431e-09 |  |
| 8 | 4 | 3.730e+08 | ff 1.08 V -20 C | 7.687e+08 | ss 1.32 V 85 C | 1.537e-04 | -0.882 | sf 1.08 V -20 C | 1.04 | sf 1.08 V -20 C | yes | yes |  | 4.253e-10 | 1.074e-09 |  |
| 8 | 6 | 5.332e+08 | ff 1.08 V -20 C | 1.112e+09 | ss 1.2 V 85 C | 2.223e-04 | -0.129 | sf 1.08 V -20 C | 1.01 | sf 1.08 V -20 C | yes | yes |  | 1.681e-10 | 7.182e-10 |  |
| 8 | 8 | 5.894e+08 | fs 1.08 V 85 C | 1.473e+09 | ss 1.2 V 85 C | 2.944e-04 | 0.389 | sf 1.08 V -20 C | 1 | tt 1.08 V -20 C | yes | yes |  | 3.950e-11 | 5.397e-10 |  |
| 10 | 1 | 1.401e+08 | ff 1.08 V -20 C | 2.718e+08 | ss 1.08 V 85 C | 5.435e-05 | -2.59 | sf 1.08 V -20 C | 1.42 | sf 1.08 V -20 C | no | yes |  | 2.170e-09 | 4.318e-09 |  |
| 10 | 2 | 2.480e+08 | ff 1.08 V -20 C | 4.965e+08 | ss 1.08 V 85 C | 9.926e-05 | -1.68 | sf 1.08 V -20 C | 1.13 | sf 1.08 V -20 C | no | yes |  | 1.132e-09 | 2.158e-09 |  |
| 10 | 3 | 3.530e+08 | ff 1.08 V -20 C | 7.244e+08 | ss 1.08 V 85 C | 1.448e-04 | -1 | sf 1.08 V -20 C | 1.05 | sf 1.08 V -20 C | yes | yes |  | 6.825e-10 | 1.433e-09 | yes |
| 10 | 4 | 4.516e+08 | ff 1.08 V -20 C | 9.433e+08 | ss 1.08 V 85 C | 1.886e-04 | -0.467 | sf 1.08 V -20 C | 1.02 | sf 1.08 V -20 C | yes | yes |  | 4.255e-10 | 1.076e-09 |  |
| 10 | 6 | 5.704e+08 | fs 1.08 V 85 C | 1.384e+09 | ss 1.2 V 85 C | 2.766e-04 | 0.273 | sf 1.08 V -20 C | 1 | tt 1.08 V -20 C | yes | yes |  | 1.682e-10 | 7.195e-10 |  |
| 10 | 8 | 6.226e+08 | fs 1.08 V 85 C | 1.826e+09 | ss 1.32 V 85 C | 3.651e-04 | 0.79 | sf 1.08 V -20 C | 1 | tt 1.08 V -20 C | yes | yes |  | 3.952e-11 | 5.407e-10 |  |
| 12 | 1 | 1.617e+08 | ff 1.08 V -20 C | 3.186e+08 | ss 1.2 V 85 C | 6.370e-05 | -2.35 | sf 1.08 V -20 C | 1.35 | sf 1.08 V -20 C | no | yes |  | 2.206e-09 | 4.325e-09 |  |
| 12 | 2 | 2.908e+08 | ff 1.08 V -20 C | 5.889e+08 | ss 1.08 V 85 C | 1.177e-04 | -1.43 | sf 1.08 V -20 C | 1.07 | sf 1.08 V -20 C | no | yes |  | 1.136e-09 | 2.161e-09 |  |
| 12 | 3 | 4.126e+08 | ff 1.08 V -20 C | 8.564e+08 | ss 1.08 V 85 C | 1.712e-04 | -0.663 | sf 1.08 V -20 C | 1.03 | sf 1.32 V -20 C | yes | yes |  | 6.826e-10 | 1.435e-09 |  |
| 12 | 4 | 5.315e+08 | fs 1.08 V 85 C | 1.112e+09 | ss 1.32 V 85 C | 2.223e-04 | -0.129 | sf 1.08 V -20 C | 1.01 | sf 1.2 V -20 C | yes | yes |  | 4.255e-10 | 1.078e-09 |  |
| 12 | 6 | 5.965e+08 | fs 1.08 V 85 C | 1.649e+09 | ss 1.2 V 85 C | 3.298e-04 | 0.601 | sf 1.08 V -20 C | 1 | tt 1.08 V -20 C | yes | yes |  | 1.682e-10 | 7.206e-10 |  |
| 12 | 8 | 6.393e+08 | fs 1.08 V 85 C | 2.173e+09 | ss 1.32 V 85 C | 4.345e-04 | 1.13 | sf 1.08 V -20 C | 1 | tt 1.08 V -20 C | yes | yes |  | 3.951e-11 | 5.415e-10 |  |
| 16 | 1 | 2.037e+08 | ff 1.08 V -20 C | 4.076e+08 | ss 1.08 V 85 C | 8.150e-05 | -1.97 | sf 1.08 V -20 C | 1.23 | sf 1.08 V -20 C | no | yes |  | 2.255e-09 | 4.336e-09 |  |
| 16 | 2 | 3.730e+08 | ff 1.08 V -20 C | 7.686e+08 | ss 1.32 V 85 C | 1.537e-04 | -0.882 | sf 1.08 V -20 C | 1.04 | sf 1.08 V -20 C | yes | yes |  | 1.142e-09 | 2.166e-09 |  |
| 16 | 3 | 5.275e+08 | fs 1.08 V 85 C | 1.111e+09 | ss 1.32 V 85 C | 2.222e-04 | -0.129 | sf 1.08 V -20 C | 1.01 | sf 1.08 V -20 C | yes | yes |  | 6.829e-10 | 1.438e-09 |  |
| 16 | 4 | 5.704e+08 | fs 1.08 V 85 C | 1.472e+09 | ss 1.2 V 85 C | 2.943e-04 | 0.389 | sf 1.08 V -20 C | 1 | tt 1.08 V -20 C | yes | yes |  | 4.256e-10 | 1.080e-09 |  |
| 16 | 6 | 6.344e+08 | fs 1.08 V 85 C | 2.173e+09 | ss 1.2 V 85 C | 4.344e-04 | 1.13 | sf 1.08 V -20 C | 1 | tt 1.08 V -20 C | yes | yes |  | 1.683e-10 | 7.224e-10 |  |
| 16 | 8 | 6.604e+08 | fs 1.08 V 85 C | 2.854e+09 | ss 1.32 V 85 C | 5.706e-04 | 1.67 | sf 1.08 V -20 C | 1 | tt 1.08 V -20 C | yes | yes |  | 3.950e-11 | 5.428e-10 |  |
| 20 | 1 | 2.480e+08 | ff 1.08 V -20 C | 4.964e+08 | ss 1.08 V 85 C | 9.925e-05 | -1.68 | sf 1.08 V -20 C | 1.13 | sf 1.08 V -20 C | no | yes |  | 2.264e-09 | 4.345e-09 |  |
| 20 | 2 | 4.516e+08 | ff 1.08 V -20 C | 9.431e+08 | ss 1.08 V 85 C | 1.886e-04 | -0.467 | sf 1.08 V -20 C | 1.02 | sf 1.08 V -20 C | yes | yes |  | 1.146e-09 | 2.169e-09 |  |
| 20 | 3 | 5.572e+08 | fs 1.08 V 85 C | 1.383e+09 | ss 1.08 V 85 C | 2.765e-04 | 0.273 | sf 1.08 V -20 C | 1 | tt 1.08 V -20 C | yes | yes |  | 6.830e-10 | 1.441e-09 |  |
| 20 | 4 | 6.025e+08 | fs 1.08 V 85 C | 1.825e+09 | ss 1.2 V 85 C | 3.649e-04 | 0.79 | sf 1.08 V -20 C | 1 | tt 1.08 V -20 C | yes | yes |  | 4.257e-10 | 1.082e-09 |  |
| 20 | 6 | 6.505e+08 | fs 1.08 V 85 C | 2.684e+09 | ss 1.32 V 85 C | 5.367e-04 | 1.55 | sf 1.08 V -20 C | 1 | tt 1.08 V -20 C | yes | yes |  | 1.684e-10 | 7.237e-10 |  |
| 20 | 8 | 6.772e+08 | fs 1.08 V 85 C | 3.548e+09 | ss 1.32 V 85 C | 7.094e-04 | 2.07 | sf 1.08 V -20 C | 1 | tt 1.08 V -20 C | yes | yes |  | 3.952e-11 | 5.437e-10 |  |

### The reference side's reset switch

The switch from `inp` to `vref` is a pfet_01v8_lvt of W 1 um and L 1.5 um in the reference chain's well, with its gate on `swg`, which an inverter drives from `rst`. It lies outside the loop, so it is sized for settling and for leakage. Closed at sf, -20 C, where its gate is only `vref` below its source, it must bring `inp` (22.4 pF with C1, C2 and the pair's gate) from 0 V to within 1 mV of `vref` in 1 ms, slewing at its saturated current and then through its on-resistance. Open at the lowest supply, fs and ff, 85 C, it must leave the reference side (chain, switch and input junction) at 60 Gohm or more, the resistance that the pseudoresistors' noise share needs. Its capacitance at `inp` may be at most 0.0002 of the input's, 4.49 fF, because a difference between the two inputs' capacitances sets the common-mode gain. Both the settling and the leakage are read with the switch's threshold three sigma of mismatch to its disadvantage (the threshold shift column). Of the sizes that fit, the fastest is taken.

| W (um) | L (um) | Shift (mV) | Settling, sf -20 C (ms) | Closed | Open, fs and ff 85 C | Reference side | At inp (fF) | Fits |
|---|---|---|---|---|---|---|---|---|
| 0.42 | 0.5 | 71.3 | 1.52 | 5.58 Mohm | 4.98 Gohm | 4.95 Gohm | 0.33 | no |
| 0.42 | 0.7 | 60.3 | 2.89 | 8.9 Mohm | 23 Gohm | 22.3 Gohm | 0.33 | no |
| 0.42 | 1 | 50.4 | 4.17 | 10.9 Mohm | 65.4 Gohm | 60.4 Gohm | 0.33 | no |
| 0.42 | 1.5 | 41.2 | 4.81 | 12.6 Mohm | 152 Gohm | 127 Gohm | 0.33 | no |
| 0.42 | 2 | 35.6 | 6.27 | 13.9 Mohm | 234 Gohm | 180 Gohm | 0.33 | no |
| 0.42 | 4 | 25.2 | 11.2 | 25.3 Mohm | 748 Gohm | 383 Gohm | 0.35 | no |
| 0.7 | 0.5 | 55.2 | 0.452 | 1.77 Mohm | 5.26 Gohm | 5.21 Gohm | 0.51 | no |
| 0.7 | 0.7 | 46.7 | 0.787 | 2.63 Mohm | 18.9 Gohm | 18.3 Gohm | 0.51 | no |
| 0.7 | 1 | 39.0 | 1.1 | 3.18 Mohm | 44.4 Gohm | 41.5 Gohm | 0.51 | no |
| 0.7 | 1.5 | 31.9 | 1.4 | 4.06 Mohm | 93.6 Gohm | 81.3 Gohm | 0.51 | no |
| 0.7 | 2 | 27.6 | 2.18 | 5.02 Mohm | 148 Gohm | 119 Gohm | 0.51 | no |
| 0.7 | 4 | 19.5 | 4.03 | 8.53 Mohm | 417 Gohm | 249 Gohm | 0.56 | no |
| 1 | 0.5 | 46.2 | 0.194 | 787 kohm | 4.15 Gohm | 4.12 Gohm | 0.71 | no |
| 1 | 0.7 | 39.0 | 0.391 | 1.37 Mohm | 15.8 Gohm | 15.3 Gohm | 0.71 | no |
| 1 | 1 | 32.7 | 0.612 | 1.9 Mohm | 38.6 Gohm | 35.9 Gohm | 0.71 | no |
| 1 | 1.5 | 26.7 | 0.812 | 2.52 Mohm | 77.6 Gohm | 67.3 Gohm | 0.71 | yes (chosen) |
| 1 | 2 | 23.1 | 1.47 | 3.4 Mohm | 180 Gohm | 133 Gohm | 0.71 | no |
| 1 | 4 | 16.3 | 2.48 | 5.49 Mohm | 428 Gohm | 231 Gohm | 0.76 | no |
| 2 | 0.5 | 32.7 | 0.1 | 408 kohm | 3.17 Gohm | 3.13 Gohm | 1.36 | no |
| 2 | 0.7 | 27.6 | 0.224 | 792 kohm | 10.7 Gohm | 10.4 Gohm | 1.36 | no |
| 2 | 1 | 23.1 | 0.38 | 1.19 Mohm | 24.4 Gohm | 22.6 Gohm | 1.36 | no |
| 2 | 1.5 | 18.9 | 0.54 | 1.47 Mohm | 108 Gohm | 80.2 Gohm | 1.36 | yes |
| 2 | 2 | 16.3 | 0.699 | 1.82 Mohm | 164 Gohm | 108 Gohm | 1.36 | yes |
| 2 | 4 | 11.6 | 1.38 | 3.1 Mohm | 380 Gohm | 171 Gohm | 1.42 | no |
| 5 | 0.5 | 20.7 | 0.053 | 205 kohm | 8.37 Gohm | 7.91 Gohm | 3.29 | no |
| 5 | 0.7 | 17.5 | 0.112 | 372 kohm | 26.4 Gohm | 22.3 Gohm | 3.29 | no |
| 5 | 1 | 14.6 | 0.182 | 527 kohm | 55.3 Gohm | 40 Gohm | 3.29 | no |
| 5 | 1.5 | 11.9 | 0.294 | 718 kohm | 83.6 Gohm | 53 Gohm | 3.30 | no |
| 5 | 2 | 10.3 | 0.321 | 767 kohm | 118 Gohm | 64.9 Gohm | 3.31 | yes |
| 5 | 4 | 7.3 | 0.639 | 1.34 Mohm | 248 Gohm | 91.4 Gohm | 3.36 | yes |
| 10 | 0.5 | 14.6 | 0.0268 | 98.9 kohm | 6.71 Gohm | 6.17 Gohm | 6.52 | no |
| 10 | 0.7 | 12.3 | 0.0587 | 182 kohm | 19.8 Gohm | 15.7 Gohm | 6.52 | no |
| 10 | 1 | 10.3 | 0.0987 | 262 kohm | 39.4 Gohm | 26 Gohm | 6.52 | no |
| 10 | 1.5 | 8.4 | 0.165 | 390 kohm | 72.3 Gohm | 37.2 Gohm | 6.53 | no |
| 10 | 2 | 7.3 | 0.24 | 536 kohm | 103 Gohm | 44 Gohm | 6.54 | no |
| 10 | 4 | 5.2 | 0.354 | 730 kohm | 161 Gohm | 51.9 Gohm | 6.59 | no |

### Parasitic capacitance at the input

Cpar is the capacitance that the feedback chain adds at the OTA input, in parallel with C2, so it lowers the gain. It comes from the feedback-network run of `make size` that wrote the sizing on 2026-12-26 01:21 UTC, as the input's capacitance with C2 and the chain, less that of a lone C2, at 1 kHz and at either sign of the element voltage. It must stay within 2 % of C2. The table gives the largest value of each sign over every supply and temperature, and the largest share of C2, at each section.

| Section | Cpar, +1 mV (fF) | At | Cpar, -1 mV (fF) | At | Largest (% of C2) | Against 2 % |
|---|---|---|---|---|---|---|
| tt | 0.461 | 1.08 V 125 C | 0.293 | 1.32 V 85 C | 0.23 | under |
| ss | 0.383 | 1.08 V 125 C | 0.315 | 1.32 V 125 C | 0.19 | under |
| ff | 0.655 | 1.08 V 125 C | 0.269 | 1.32 V 85 C | 0.33 | under |
| sf | 0.372 | 1.08 V 125 C | 0.325 | 1.32 V 125 C | 0.19 | under |
| fs | 0.836 | 1.08 V 125 C | 0.257 | 1.32 V 27 C | 0.42 | under |

The largest Cpar is 0.836 fF, 0.42 % of C2, at fs 1.08 V 125 C with the element at +1 mV, under the 2 % limit.

## Closed-loop gain and the C1 count

The midband gain is set by the count ratio of the C1 and C2 arrays. For each count of C1 units the sizing takes the feedback network's gain from its ngspice run at 204 units, scales it to that count, and takes off the loop's gain error with the OTA's open-loop gain from the tables, at every binding point. The count whose middle lies nearest 40 dB is taken, and both ends must lie at least 0.3 dB inside the 39 to 41 dB row, that is within 39.3 to 40.7 dB.

| C1 units | Lowest (dB) | Highest (dB) | Middle (dB) | Within 39.3 to 40.7 dB |
|---|---|---|---|---|
| 192 | 39.45 | 39.54 | 39.50 | yes |
| 195 | 39.59 | 39.67 | 39.63 | yes |
| 196 | 39.63 | 39.72 | 39.67 | yes |
| 198 | 39.72 | 39.80 | 39.76 | yes |
| 200 | 39.80 | 39.89 | 39.85 | yes |
| 203 | 39.93 | 40.02 | 39.97 | yes |
| 204 (chosen) | 39.97 | 40.06 | 40.02 | yes |
| 205 | 40.01 | 40.10 | 40.06 | yes |
| 207 | 40.10 | 40.19 | 40.14 | yes |
| 208 | 40.14 | 40.23 | 40.18 | yes |
| 209 | 40.18 | 40.27 | 40.22 | yes |
| 210 | 40.22 | 40.31 | 40.26 | yes |
| 212 | 40.30 | 40.39 | 40.34 | yes |
| 215 | 40.42 | 40.51 | 40.47 | yes |
| 216 | 40.46 | 40.55 | 40.50 | yes |

C1 has 204 units, which puts the predicted gain at 39.97 to 40.06 dB, at least 0.3 dB inside the row. A second network run at 204 units picks the same count.

## Phase margin in normal operation and in reset

Cc runs straight from the first stage's output to `out`, with no nulling resistor. Rz is kept only where the `openloop` bench needs it for 45 degrees in reset and 60 in normal operation, and the sizing's run of that bench without Rz (63 points) gave at least 72.2 degrees in reset (ff 1.08 V 85 C) and 87.8 in normal operation (ll 1.32 V 85 C).

The loop gain is taken in reset (the feedback chain at its reset resistance across C2, C1 on the inverting input) and in normal operation (the chain held off, feedback through C2), from the tables' small-signal model and from the `openloop` bench (double injection at the inverting input) run with `signoff sim` on the schematic (63 points, run by `make report` on 2026-12-26 01:32 UTC). The reset column is the chain's resistance in the model. The specification asks for 45 degrees in reset and 60 in normal operation. Margins are in degrees.

| Point | Reset R | Reset, model | Reset, bench | Normal, model | Normal, bench | Under the limit |
|---|---|---|---|---|---|---|
| tt 1.08 V -20 C | 462 Mohm | 76.6 | 76.1 | 88.5 | 88.3 | none |
| tt 1.2 V -20 C | 462 Mohm | 76.6 | 76.1 | 88.4 | 88.2 | none |
| tt 1.32 V -20 C | 462 Mohm | 76.6 | 76.1 | 88.4 | 88.2 | none |
| tt 1.08 V 27 C | 500 Mohm | 76.3 | 76.4 | 88.4 | 88.2 | none |
| tt 1.2 V 27 C | 500 Mohm | 76.2 | 76.4 | 88.3 | 88.1 | none |
| tt 1.32 V 27 C | 500 Mohm | 76.2 | 76.4 | 88.3 | 88.1 | none |
| tt 1.08 V 85 C | 547 Mohm | 75.8 | 75.6 | 88.4 | 88.1 | none |
| tt 1.2 V 85 C | 547 Mohm | 75.7 | 75.6 | 88.3 | 88.1 | none |
| tt 1.32 V 85 C | 547 Mohm | 75.7 | 75.4 | 88.3 | 88.0 | none |
| ss 1.08 V -20 C | 644 Mohm | 79.9 | 79.4 | 88.7 | 88.4 | none |
| ss 1.2 V -20 C | 644 Mohm | 79.8 | 79.2 | 88.6 | 88.3 | none |
| ss 1.32 V -20 C | 644 Mohm | 79.8 | 79.2 | 88.5 | 88.3 | none |
| ss 1.08 V 27 C | 679 Mohm | 79.4 | 78.9 | 88.5 | 88.3 | none |
| ss 1.2 V 27 C | 679 Mohm | 79.3 | 79.0 | 88.4 | 88.2 | none |
| ss 1.32 V 27 C | 679 Mohm | 79.3 | 79.2 | 88.4 | 88.1 | none |
| ss 1.08 V 85 C | 724 Mohm | 78.8 | 78.7 | 88.5 | 88.2 | none |
| ss 1.2 V 85 C | 724 Mohm | 78.7 | 78.8 | 88.4 | 88.1 | none |
| ss 1.32 V 85 C | 724 Mohm | 78.7 | 78.8 | 88.3 | 88.1 | none |
| ff 1.08 V -20 C | 353 Mohm | 73.2 | 73.0 | 88.4 | 88.2 | none |
| ff 1.2 V -20 C | 353 Mohm | 73.2 | 73.0 | 88.3 | 88.1 | none |
| ff 1.32 V -20 C | 353 Mohm | 73.2 | 73.2 | 88.3 | 88.1 | none |
| ff 1.08 V 27 C | 388 Mohm | 73.0 | 72.7 | 88.3 | 88.0 | none |
| ff 1.2 V 27 C | 388 Mohm | 73.0 | 72.7 | 88.2 | 88.0 | none |
| ff 1.32 V 27 C | 388 Mohm | 73.0 | 72.7 | 88.2 | 87.9 | none |
| ff 1.08 V 85 C | 411 Mohm | 72.0 | 72.8 | 88.4 | 88.1 | none |
| ff 1.2 V 85 C | 411 Mohm | 72.0 | 72.0 | 88.3 | 88.0 | none |
| ff 1.32 V 85 C | 411 Mohm | 72.0 | 72.0 | 88.3 | 88.0 | none |
| sf 1.08 V -20 C | 432 Mohm | 76.3 | 75.5 | 89.1 | 88.7 | none |
| sf 1.2 V -20 C | 432 Mohm | 76.1 | 75.4 | 88.7 | 88.4 | none |
| sf 1.32 V -20 C | 432 Mohm | 76.0 | 75.4 | 88.6 | 88.4 | none |
| sf 1.08 V 27 C | 438 Mohm | 74.9 | 74.3 | 88.6 | 88.4 | none |
| sf 1.2 V 27 C | 438 Mohm | 74.9 | 74.2 | 88.5 | 88.3 | none |
| sf 1.32 V 27 C | 438 Mohm | 74.9 | 74.6 | 88.4 | 88.2 | none |
| sf 1.08 V 85 C | 480 Mohm | 74.4 | 74.1 | 88.6 | 88.3 | none |
| sf 1.2 V 85 C | 480 Mohm | 74.3 | 74.7 | 88.4 | 88.2 | none |
| sf 1.32 V 85 C | 480 Mohm | 74.3 | 73.9 | 88.4 | 88.2 | none |
| fs 1.08 V -20 C | 550 Mohm | 78.1 | 78.0 | 88.3 | 88.1 | none |
| fs 1.2 V -20 C | 550 Mohm | 78.1 | 77.7 | 88.2 | 88.0 | none |
| fs 1.32 V -20 C | 550 Mohm | 78.1 | 77.7 | 88.2 | 88.0 | none |
| fs 1.08 V 27 C | 582 Mohm | 77.7 | 77.5 | 88.2 | 88.0 | none |
| fs 1.2 V 27 C | 582 Mohm | 77.6 | 77.4 | 88.2 | 87.9 | none |
| fs 1.32 V 27 C | 582 Mohm | 77.6 | 77.8 | 88.1 | 87.9 | none |
| fs 1.08 V 85 C | 446 Mohm | 73.0 | 74.2 | 88.4 | 88.1 | none |
| fs 1.2 V 85 C | 446 Mohm | 73.0 | 73.1 | 88.4 | 88.0 | none |
| fs 1.32 V 85 C | 446 Mohm | 73.0 | 73.1 | 88.3 | 88.0 | none |
| ll 1.08 V -20 C | 462 Mohm | 76.2 | 77.3 | 88.4 | 88.1 | none |
| ll 1.2 V -20 C | 462 Mohm | 76.1 | 77.3 | 88.3 | 88.1 | none |
| ll 1.32 V -20 C | 462 Mohm | 76.1 | 77.3 | 88.3 | 88.0 | none |
| ll 1.08 V 27 C | 500 Mohm | 75.8 | 77.6 | 88.3 | 88.0 | none |
| ll 1.2 V 27 C | 500 Mohm | 75.8 | 77.5 | 88.2 | 87.9 | none |
| ll 1.32 V 27 C | 500 Mohm | 75.7 | 77.5 | 88.1 | 87.9 | none |
| ll 1.08 V 85 C | 547 Mohm | 75.3 | 76.8 | 88.2 | 87.9 | none |
| ll 1.2 V 85 C | 547 Mohm | 75.3 | 76.8 | 88.2 | 87.9 | none |
| ll 1.32 V 85 C | 547 Mohm | 75.3 | 76.7 | 88.1 | 87.8 | none |
| hh 1.08 V -20 C | 462 Mohm | 77.0 | 74.8 | 88.6 | 88.4 | none |
| hh 1.2 V -20 C | 462 Mohm | 77.0 | 74.8 | 88.5 | 88.4 | none |
| hh 1.32 V -20 C | 462 Mohm | 77.0 | 74.9 | 88.5 | 88.3 | none |
| hh 1.08 V 27 C | 500 Mohm | 76.7 | 75.2 | 88.5 | 88.3 | none |
| hh 1.2 V 27 C | 500 Mohm | 76.6 | 75.2 | 88.4 | 88.2 | none |
| hh 1.32 V 27 C | 500 Mohm | 76.6 | 75.2 | 88.4 | 88.2 | none |
| hh 1.08 V 85 C | 547 Mohm | 76.2 | 74.2 | 88.5 | 88.3 | none |
| hh 1.2 V 85 C | 547 Mohm | 76.1 | 74.2 | 88.4 | 88.2 | none |
| hh 1.32 V 85 C | 547 Mohm | 76.1 | 74.0 | 88.4 | 88.2 | none |

| Loop | Worst, model | At | Worst, bench | At |
|---|---|---|---|---|
| reset | 72.0 | ff 1.32 V 85 C | 72.0 | ff 1.32 V 85 C |
| normal | 88.1 | ll 1.32 V 85 C | 87.8 | ll 1.32 V 85 C |

In the model the Miller zero gm2/Cc lies at 277 kHz or more (the least at hh 1.32 V 85 C), and the loop crosses unity at 9.22 kHz at most, in reset or in normal operation.

The reset margin holds 45 degrees at every point, in the model and on the bench.

The normal margin holds 60 degrees at every point, in the model and on the bench.

## Supply and common-mode rejection

The sizing predicts the OTA's PSRR at 100 Hz and CMRR at 1 kHz from its small-signal model at every binding point. Beside them are the `psrr` and `cmrr` benches of the whole block, run with `signoff sim` on the schematic without mismatch (63 points, run by `make report` on 2026-12-26 01:32 UTC). The PSRR row asks for 50 dB at every point, and the design aims at 60 dB. CMRR has a stretch row of 60 dB, which sign-off notes only. The `op` bench of the same run gives the current drawn from `vref` in normal operation, which feeds the wells on `vref` and the reset cell.

| Point | PSRR, model (dB) | PSRR, bench (dB) | CMRR, model (dB) | CMRR, bench (dB) | Drawn from vref (nA) | Under |
|---|---|---|---|---|---|---|
| tt 1.08 V -20 C | 76.4 | 76.3 | 68.3 | 80.1 | 4.86e-05 | none |
| tt 1.2 V -20 C | 77.5 | 77.3 | 69.0 | 79.2 | 4.86e-05 | none |
| tt 1.32 V -20 C | 77.7 | 77.7 | 69.5 | 79.3 | 4.86e-05 | none |
| tt 1.08 V 27 C | 76.4 | 76.4 | 70.6 | 80.2 | 0.000205 | none |
| tt 1.2 V 27 C | 76.9 | 76.9 | 71.3 | 80.3 | 0.000205 | none |
| tt 1.32 V 27 C | 77.0 | 77.1 | 71.8 | 80.6 | 0.000205 | none |
| tt 1.08 V 85 C | 75.7 | 75.8 | 72.7 | 81.6 | 0.0124 | none |
| tt 1.2 V 85 C | 75.9 | 76.1 | 73.2 | 81.5 | 0.0124 | none |
| tt 1.32 V 85 C | 76.0 | 76.2 | 74.1 | 81.6 | 0.0124 | none |
| ss 1.08 V -20 C | 74.6 | 74.1 | 67.0 | 82.0 | 4.55e-05 | none |
| ss 1.2 V -20 C | 77.1 | 76.9 | 67.3 | 78.5 | 4.55e-05 | none |
| ss 1.32 V -20 C | 77.6 | 77.5 | 68.0 | 78.4 | 4.55e-05 | none |
| ss 1.08 V 27 C | 75.6 | 75.6 | 70.5 | 81.0 | 0.000101 | none |
| ss 1.2 V 27 C | 76.7 | 76.7 | 70.9 | 79.8 | 0.000101 | none |
| ss 1.32 V 27 C | 76.9 | 77.0 | 71.4 | 80.1 | 0.000101 | none |
| ss 1.08 V 85 C | 75.4 | 75.5 | 72.1 | 82.1 | 0.0102 | none |
| ss 1.2 V 85 C | 75.8 | 76.0 | 72.7 | 81.6 | 0.0102 | none |
| ss 1.32 V 85 C | 75.9 | 76.1 | 73.2 | 81.6 | 0.0102 | none |
| ff 1.08 V -20 C | 77.2 | 77.0 | 69.3 | 79.7 | 5.89e-05 | none |
| ff 1.2 V -20 C | 77.7 | 77.6 | 70.1 | 79.6 | 5.89e-05 | none |
| ff 1.32 V -20 C | 77.9 | 77.8 | 71.2 | 79.8 | 5.89e-05 | none |
| ff 1.08 V 27 C | 76.7 | 76.7 | 71.2 | 80.6 | 0.000491 | none |
| ff 1.2 V 27 C | 77.0 | 77.0 | 71.7 | 80.5 | 0.000491 | none |
| ff 1.32 V 27 C | 77.1 | 77.2 | 72.7 | 80.7 | 0.000491 | none |
| ff 1.08 V 85 C | 75.7 | 75.9 | 73.1 | 81.3 | 0.0175 | none |
| ff 1.2 V 85 C | 75.9 | 76.1 | 74.0 | 81.0 | 0.0175 | none |
| ff 1.32 V 85 C | 76.0 | 76.2 | 74.5 | 81.1 | 0.0175 | none |
| sf 1.08 V -20 C | 63.1 | 63.5 | 99.6 | 70.2 | 6.58e-05 | none |
| sf 1.2 V -20 C | 76.1 | 75.8 | 69.8 | 83.3 | 6.58e-05 | none |
| sf 1.32 V -20 C | 77.5 | 77.3 | 70.0 | 80.8 | 6.58e-05 | none |
| sf 1.08 V 27 C | 73.0 | 71.3 | 71.7 | 90.1 | 0.000649 | none |
| sf 1.2 V 27 C | 76.3 | 76.3 | 71.5 | 82.5 | 0.000649 | none |
| sf 1.32 V 27 C | 76.9 | 76.9 | 72.1 | 81.9 | 0.000649 | none |
| sf 1.08 V 85 C | 74.4 | 74.5 | 73.4 | 87.1 | 0.0198 | none |
| sf 1.2 V 85 C | 75.8 | 75.9 | 73.3 | 83.1 | 0.0198 | none |
| sf 1.32 V 85 C | 76.0 | 76.2 | 74.0 | 82.8 | 0.0198 | none |
| fs 1.08 V -20 C | 77.4 | 77.2 | 66.8 | 76.8 | 4.51e-05 | none |
| fs 1.2 V -20 C | 77.7 | 77.6 | 67.2 | 77.0 | 4.51e-05 | none |
| fs 1.32 V -20 C | 77.8 | 77.7 | 68.2 | 77.3 | 4.51e-05 | none |
| fs 1.08 V 27 C | 76.7 | 76.7 | 70.3 | 78.6 | 8.81e-05 | none |
| fs 1.2 V 27 C | 76.9 | 77.0 | 71.4 | 78.6 | 8.82e-05 | none |
| fs 1.32 V 27 C | 77.0 | 77.1 | 71.9 | 78.9 | 8.81e-05 | none |
| fs 1.08 V 85 C | 75.5 | 75.7 | 71.8 | 78.2 | 0.00996 | none |
| fs 1.2 V 85 C | 75.7 | 76.0 | 72.6 | 78.8 | 0.00996 | none |
| fs 1.32 V 85 C | 75.8 | 76.0 | 73.0 | 79.0 | 0.00996 | none |
| ll 1.08 V -20 C | 76.9 | 76.7 | 68.2 | 80.0 | 4.86e-05 | none |
| ll 1.2 V -20 C | 78.3 | 78.0 | 68.8 | 79.1 | 4.86e-05 | none |
| ll 1.32 V -20 C | 78.6 | 78.4 | 69.3 | 79.2 | 4.86e-05 | none |
| ll 1.08 V 27 C | 77.1 | 77.0 | 70.5 | 80.1 | 0.000205 | none |
| ll 1.2 V 27 C | 77.7 | 77.7 | 71.1 | 80.2 | 0.000205 | none |
| ll 1.32 V 27 C | 77.9 | 77.9 | 71.6 | 80.4 | 0.000205 | none |
| ll 1.08 V 85 C | 76.5 | 76.6 | 72.5 | 81.5 | 0.0124 | none |
| ll 1.2 V 85 C | 76.8 | 76.9 | 73.0 | 81.4 | 0.0124 | none |
| ll 1.32 V 85 C | 76.9 | 77.1 | 73.9 | 81.5 | 0.0124 | none |
| hh 1.08 V -20 C | 75.9 | 75.8 | 68.4 | 80.2 | 4.86e-05 | none |
| hh 1.2 V -20 C | 76.7 | 76.6 | 69.1 | 79.3 | 4.86e-05 | none |
| hh 1.32 V -20 C | 76.9 | 76.9 | 69.6 | 79.4 | 4.86e-05 | none |
| hh 1.08 V 27 C | 75.7 | 75.7 | 70.7 | 80.3 | 0.000205 | none |
| hh 1.2 V 27 C | 76.1 | 76.1 | 71.5 | 80.4 | 0.000205 | none |
| hh 1.32 V 27 C | 76.2 | 76.2 | 72.0 | 80.6 | 0.000205 | none |
| hh 1.08 V 85 C | 74.9 | 75.0 | 72.8 | 81.6 | 0.0124 | none |
| hh 1.2 V 85 C | 75.0 | 75.2 | 73.4 | 81.5 | 0.0124 | none |
| hh 1.32 V 85 C | 75.1 | 75.3 | 74.3 | 81.7 | 0.0124 | none |

| Figure | Worst, model (dB) | At | Worst, bench (dB) | At |
|---|---|---|---|---|
| PSRR | 63.1 | sf 1.08 V -20 C | 63.5 | sf 1.08 V -20 C |
| CMRR | 66.8 | fs 1.08 V -20 C | 70.2 | sf 1.08 V -20 C |

PSRR holds the 50 dB row at every point, in the model and on the bench.

PSRR holds the 60 dB design target at every point, in the model and on the bench.

CMRR holds the 60 dB stretch row at every point, in the model and on the bench.

The current drawn from `vref` runs from 4.51e-05 nA at fs 1.08 V -20 C to 0.0198 nA at sf 1.2 V 85 C.

### Headroom

The sizing takes VDS - VDSAT of every device from the tables at every point. These are the 5 points with the least headroom, least first, in mV:

| Point | pair_in | pair_out | tail | load_in | load_out | second | sink | bias | Least |
|---|---|---|---|---|---|---|---|---|---|
| fs 1.08 V -20 C | 400 | 396 | 82 | 328 | 332 | 338 | 535 | 405 | tail |
| sf 1.08 V -20 C | 85 | 82 | 125 | 608 | 612 | 348 | 535 | 352 | pair_out |
| fs 1.2 V -20 C | 519 | 515 | 83 | 328 | 332 | 458 | 535 | 405 | tail |
| fs 1.32 V -20 C | 638 | 634 | 84 | 328 | 332 | 578 | 535 | 405 | tail |
| ss 1.08 V -20 C | 178 | 173 | 86 | 554 | 558 | 347 | 535 | 397 | tail |

Every device keeps VDS above VDSAT at every point, by 82 mV at least (tail at fs 1.08 V -20 C).

## Power-up

The `powerup` bench starts from a DC point at a VDD of 0.3 V, with both OTA inputs held at 0 V, and ramps vdd, `vref` and the reference current to their full values, once in 1 us and once in 10 ms. `rst` follows vdd and is released 2 ms after the ramp ends. The same deck first finds two DC operating points, one in normal mode (`rst` low) and one in reset. The reset column is `out` at release less its reset-mode level, the step is `out` 0.1 ms after release less `out` at release, and the error is `out` 1 ms after release less its normal-mode level. We compare with those operating points and not with `out` at the end of the run, because after release `out` decays with f_L and has not settled by then. Ringing is the peak-to-peak of `out` over the last 0.5 ms of reset. The bench ran at every corner, at 1.08 and 1.32 V and -20 and 85 C, with `signoff sim` on the extracted block (28 points, run by `make report` on 2026-12-26 01:32 UTC). The project asks for an error under 10 mV and a reset within 1 mV after both ramps. Sign-off holds the extracted block to both at every corner, supply and temperature, in the rows powerup_error and powerup_reset.

| Point | Error, fast (mV) | Error, slow (mV) | Reset, fast (mV) | Reset, slow (mV) | Step, fast (mV) | Step, slow (mV) | Ringing, fast (mV) | Ringing, slow (mV) |
|---|---|---|---|---|---|---|---|---|
| tt 1.08 V -20 C | 0.872 | 0.845 | -0.0005 | -0.0004 | 1.2 | 1.17 | 0.0235 | 0 |
| tt 1.08 V 85 C | 4.43 | 4.45 | 0.0002 | -0.0002 | 4.39 | 4.41 | 0.202 | 0 |
| tt 1.32 V -20 C | 1.07 | 1.05 | -0.0001 | 1.11e-13 | 1.34 | 1.33 | 0.218 | 0 |
| tt 1.32 V 85 C | 4.66 | 4.6 | 1.11e-13 | -0.0001 | 4.61 | 4.55 | 0.0624 | 0 |
| ss 1.08 V -20 C | 0.0861 | 0.0954 | -0.0345 | -0.0005 | 0.416 | 0.392 | 4.45 | 0 |
| ss 1.08 V 85 C | 2.78 | 2.8 | -0.0517 | -0.0002 | 2.8 | 2.77 | 4.39 | 0 |
| ss 1.32 V -20 C | 0.223 | 0.219 | -0.0046 | -0.0002 | 0.501 | 0.493 | 0.675 | 0 |
| ss 1.32 V 85 C | 2.95 | 2.92 | -0.0028 | -0.0003 | 2.92 | 2.89 | 0.248 | 0.0001 |
| ff 1.08 V -20 C | 2.54 | 2.52 | -0.0003 | -0.0003 | 2.54 | 2.52 | 0.0081 | 0 |
| ff 1.08 V 85 C | 5.82 | 5.81 | 0.0002 | 0.0002 | 5.82 | 5.81 | 0.0143 | 0.0001 |
| ff 1.32 V -20 C | 2.57 | 2.53 | -0.0003 | -0.0003 | 2.83 | 2.8 | 0.0116 | 0 |
| ff 1.32 V 85 C | 6.5 | 6.41 | 1.11e-13 | 1.11e-13 | 6.42 | 6.33 | 0.0512 | 0 |
| sf 1.08 V -20 C | -0.31 | -0.313 | 0.0001 | 0.0001 | -0.0297 | -0.0324 | 0.0838 | 0 |
| sf 1.08 V 85 C | 1.44 | 1.41 | 0.0003 | 0.0002 | 1.43 | 1.4 | 0.0042 | 0.0001 |
| sf 1.32 V -20 C | -0.185 | -0.174 | 0.0002 | 0.0002 | 0.086 | 0.0965 | 0.0002 | 0 |
| sf 1.32 V 85 C | 1.57 | 1.55 | -0.0001 | -0.0001 | 1.55 | 1.54 | 0.0762 | 0 |
| fs 1.08 V -20 C | 4 | 4.08 | -0.0063 | -0.0005 | 4.2 | 4.27 | 2.17 | 0 |
| fs 1.08 V 85 C | 7.03 | 7.1 | -0.0005 | -0.0005 | 7.05 | 7.12 | 0.395 | 0 |
| fs 1.32 V -20 C | 4.22 | 4.25 | -0.0002 | 1.11e-13 | 4.52 | 4.55 | 0.13 | 0 |
| fs 1.32 V 85 C | 8.05 | 8.12 | -0.0003 | -0.0003 | 7.95 | 8.02 | 0.0424 | 0 |
| ll 1.08 V -20 C | 1.04 | 1 | -0.0004 | -0.0004 | 1.38 | 1.35 | 0.0029 | 0 |
| ll 1.08 V 85 C | 5.06 | 5.09 | -0.0002 | -0.0002 | 5.05 | 5.08 | 0.0158 | 0 |
| ll 1.32 V -20 C | 1.27 | 1.25 | 1.11e-13 | 1.11e-13 | 1.54 | 1.52 | 0.135 | 0 |
| ll 1.32 V 85 C | 5.33 | 5.26 | -0.0001 | -0.0001 | 5.3 | 5.24 | 0.0254 | 0 |
| hh 1.08 V -20 C | 0.735 | 0.712 | -0.0011 | -0.0004 | 1.05 | 1.03 | 0.574 | 0 |
| hh 1.08 V 85 C | 3.91 | 3.92 | 0.0043 | -0.0002 | 3.83 | 3.85 | 1.11 | 0 |
| hh 1.32 V -20 C | 0.909 | 0.896 | -0.0001 | 1.11e-13 | 1.18 | 1.16 | 0.119 | 0 |
| hh 1.32 V 85 C | 4.1 | 4.06 | -0.0003 | -0.0001 | 4.02 | 3.97 | 0.0663 | 0 |

The largest error 1 ms after release is 8.12 mV, at fs 1.32 V 85 C with the slow ramp, under the 10 mV limit in every run. The largest distance from the reset-mode level is -0.0517 mV, at ss 1.08 V 85 C with the fast ramp, under the 1 mV limit in every run. The largest step at release is 8.02 mV, at fs 1.32 V 85 C with the slow ramp. The largest ringing in reset is 4.45 mV with the fast ramp, at ss 1.08 V -20 C, and 0.0001 mV with the slow one, at ss 1.32 V 85 C.

## Drawn cells

`make layout` draws these cells from the sizing. Extent is the bounding box of every drawn shape. DRC, LVS and extraction of each cell run in `signoff run`.

| Cell | Extent (um) | Area (um2) |
|---|---|---|
| preamp | 436.4 x 321.7 | 140386 |
| preamp_c1 | 177.1 x 128.5 | 22751 |
| preamp_c2 | 43.3 x 30.4 | 1314 |
| preamp_inv | 1.2 x 3.5 | 4 |
| preamp_ota | 404.5 x 127.2 | 51458 |
| preamp_pair | 80.6 x 28.9 | 2329 |
| preamp_pseudo | 41.1 x 1.7 | 68 |
| preamp_pseudo_ref | 42.9 x 2.2 | 96 |
| preamp_reset | 244.9 x 7.2 | 1760 |

The benches place one n-well diode per pseudoresistor well, with the area and perimeter that the sizing works out from the same row plan as the drawing. The feedback cells' drawn n-wells are these, each tied to the port that the block connects to the node that the sizing names. The hold pfet's well on `vdd` has no diode in the benches, because it sits on the supply.

| Cell | Tied to | Block node | Drawn area (um2) | Planned area (um2) | Drawn perimeter (um) | Planned perimeter (um) |
|---|---|---|---|---|---|---|
| preamp_pseudo | driven | out | 55.1 | 55.1 | 84.9 | 84.9 |
| preamp_pseudo_ref | driven | vref | 58.9 | 58.9 | 89.7 | 89.7 |
| preamp_reset | vref | vref | 326.9 | 326.9 | 490.6 | 490.6 |
| preamp_reset | vdd | vdd | 28.0 | not planned | 44.5 | not planned |

Every drawn well of the 3 planned is within 1 % of its planned area and perimeter, so the benches' diodes take the drawn wells' area and perimeter.

## Extraction

The block's layout was extracted by `signoff extract` into a flat netlist (`build/extracted/preamp.spice`). Cpar was measured on it as the feedback-network run of the sizing measures it, on a copy of the netlist with `inn` brought out as a port. `inn` is held at `vref`, `out` is driven at `vref` and either sign of 1 mV with an AC source, and the other ports are held as in the benches: `vdd` at the point's supply, `vss`, `vin`, `vinref` and `rst` at 0 V, `vref` at 0.620 V and 0.5 uA into `ibias`. The OTA is left in the netlist. Cpar is the capacitance seen at `inn` at 1 kHz less that of a lone schematic C2 driven the same way (`python3 -m rockbed.extracted`, run by `make report` on 2026-12-26 01:32 UTC). The schematic's Cpar is that of the sizing's network run at the same point and sign. The table gives, at each section, the point and sign where the extracted Cpar is the largest share of C2.

| Section | At | Cpar, schematic (fF) | Schematic (% of C2) | Cpar, extracted (fF) | Extracted (% of C2) | Against 2 % |
|---|---|---|---|---|---|---|
| tt | 1.32 V -20 C, -1 mV | 0.279 | 0.14 | 10.088 | 5.05 | over |
| ss | 1.08 V 125 C, +1 mV | 0.383 | 0.19 | 10.248 | 5.13 | over |
| ff | 1.32 V 85 C, -1 mV | 0.269 | 0.13 | 9.987 | 5.00 | over |
| sf | 1.2 V 125 C, +1 mV | 0.345 | 0.17 | 10.209 | 5.11 | over |
| fs | 1.08 V 85 C, +1 mV | 0.418 | 0.21 | 10.245 | 5.12 | over |

The largest Cpar on the extracted netlist is 10.248 fF, 5.13 % of C2, at ss 1.08 V 125 C with the element at +1 mV, over the 2 % limit. The schematic's is 0.383 fF there.

### Gain at the lowest point

The `ac` bench was run with `signoff sim` on the schematic at 63 points (run by `make report` on 2026-12-26 01:32 UTC), and its lowest midband gain is at sf 1.08 V -20 C. The same bench was run at that point on the extracted netlist (run by `make report` on 2026-12-26 01:32 UTC).

| Netlist | Point | Gain (dB) |
|---|---|---|
| schematic | sf 1.08 V -20 C | 39.947 |
| extracted | sf 1.08 V -20 C | 40.042 |

The extracted netlist gives +0.095 dB against the schematic there.
