<!-- Written by modcellkit/views/datasheet.py (make datasheet) from `signoff run signoff/primitives.toml` at commit a25ebb4; do not edit. -->

# Primitives

Every figure below comes from `signoff run signoff/primitives.toml` at commit a25ebb4, whose verdict was SIGNOFF OPEN. Areas are the bounding boxes of the layouts, and wiring is the total capacitance of the extracted wiring. The systematic error is the worst over the six corners of the run, after extraction with rc and without mismatch. The sigma comes from 40 mismatch samples at tt, and the last column is Pelgrom's law with the kit's own mismatch coefficients (`modcellkit/checks/pelgrom.py`).

| Cell | Structure | Area (um2) | Wiring (fF) | Ports | Systematic error (corner) | Sigma, 40 samples | Pelgrom |
|---|---|---|---|---|---|---|---|
| pair_large | PMOS pair, units ABBABAAB, finger 1 um, L 0.5 um, 8 fingers a device | 233 | 29.5 | DA, DB, GA, GB, S, VDD, VSS | -0.993 uV (ss_hot_low) | 1708 uV | 1556 uV |
| pair_medium | NMOS pair, units ABBABAAB, finger 2 um, L 1 um, 8 fingers a device | 264 | 40.3 | DA, DB, GA, GB, S, VSS | 1.46 uV (ss_hot_low) | 1427 uV | 1379 uV |
| pair_small | NMOS pair, units ABBABAAB, finger 0.5 um, L 0.5 um, 8 fingers a device | 151 | 26.2 | DA, DB, GA, GB, S, VSS | 2.05 uV (ff_hot_low) | 3079 uV | 3900 uV |
| mirror_large | NMOS mirror 1:1:1:1:1, finger 0.5 um, L 2 um, 8 reference fingers | 1102 | 209.7 | IREF, IOUT1, IOUT2, IOUT3, IOUT4, VSS | 0.0112 % (ss_cold_low) | 1.91 % | 2.06 % |
| mirror_medium | NMOS mirror 1:2, finger 1 um, L 2 um, 8 reference fingers | 513 | 57.9 | IREF, IOUT1, VSS | 0.00172 % (ss_cold_low) | 1.55 % | 1.65 % |
| mirror_small | NMOS mirror 1:1, finger 0.5 um, L 1 um, 8 reference fingers | 207 | 23.4 | IREF, IOUT1, VSS | 0.00416 % (ff_cold_high) | 3.34 % | 3.75 % |
| resistor_array_large | rppd, 2 um x 8 um segments, 16 in series, taps T0 to T16 | 800 | 63.6 | T0, T1, T2, T3, T4, T5, T6, T7, T8, T9, T10, T11, T12, T13, T14, T15, T16, VSS | -5.52e-05 % (ss_hot_low) | 0.00745 LSB | 0.00848 LSB |
| resistor_array_medium | rhigh, 1 um x 10 um segments, A B B A, 2 a resistor | 234 | 14.7 | A1, A2, B1, B2, VSS | 0.000366 % (ff_hot_high) | 1.66 % | 1.62 % |
| resistor_array_small | rppd, 2 um x 10 um segments, A B B A, 2 a resistor | 332 | 22.9 | A1, A2, B1, B2, VSS | 0.0161 % (ff_cold_high) | 0.36 % | 0.377 % |
| capacitor_array_large | cap_cmim 6.2 um x 6.2 um units, 6 x 6 checkerboard in a ring of dummies | 4915 | 191.0 | TA, TB, BOT, VSS | -2.41e-10 % (ss_hot_low) | 0.0452 % | 0.0538 % |
| capacitor_array_medium | cap_cmim 6.2 um x 6.2 um units, 4 x 4 checkerboard in a ring of dummies | 2926 | 99.4 | TA, TB, BOT, VSS | -1.59e-10 % (ff_cold_high) | 0.0748 % | 0.0806 % |
| capacitor_array_small | cap_cmim 6.2 um x 6.2 um units, 2 x 2 checkerboard in a ring of dummies | 1450 | 38.4 | TA, TB, BOT, VSS | 1.27e-12 % (ff_hot_high) | 0.175 % | 0.161 % |
| guard_ring_large | ptap ring 2 um wide with 3 contact rows around a 20 um x 20 um hole | 579 | 0.0 | VSS | none | none | none |
| guard_ring_medium | ptap ring 1 um wide with 2 contact rows around a 10 um x 10 um hole | 145 | 0.0 | VSS | none | none | none |
| guard_ring_small | ptap ring 0.4 um wide with 1 contact row around a 5 um x 5 um hole | 34 | 0.0 | VSS | none | none | none |

## Wiring balance of the pairs

Extracted wiring capacitance of DA against DB and of GA against GB, each the sum of the net's wiring capacitors to every other net. Both are binding rows, the drain within 0.05 % and the gate within 2 %, because a comparator built on the pair turns drain imbalance into clocked offset. The figures are the same at every corner.

| Cell | C_DA / C_DB - 1 | C_GA / C_GB - 1 |
|---|---|---|
| pair_large | -0.00834 % | -0.0277 % |
| pair_medium | 0.0162 % | 0.0758 % |
| pair_small | 0.0126 % | 0.0433 % |

## Coupling of the capacitor arrays' top plates

Capacitance between TA and TB with the extracted wiring, largest over the six corners. Every TopMetal2 line crosses the other capacitor's plates, so a circuit that drives TA and TB with different signals sees this coupling, which the ratio rows cannot.

| Cell | C_TA_TB (corner) |
|---|---|
| capacitor_array_large | 74.1 fF (ss_hot_low) |
| capacitor_array_medium | 31.4 fF (tt) |
| capacitor_array_small | 6.59 fF (tt) |

## Mirror compliance

Largest ratio error with every output held at 0.3 V and at 0.6 V instead of the reference's drain voltage, worst over the six corners. These rows are the datasheet's and gate nothing, because a mirror's user judges its own drain voltages.

| Cell | At 0.3 V (corner) | At 0.6 V (corner) |
|---|---|---|
| mirror_large | -5.52 % (ss_cold_low) | 7.12 % (ff_cold_high) |
| mirror_medium | -5.26 % (ss_cold_low) | 11.8 % (ff_cold_high) |
| mirror_small | -7.3 % (ss_cold_low) | 13.1 % (ff_hot_low) |

## Definitions

The errors are the offset V(GA) - V(GB) of a pair, I_OUT / (ratio x I_REF) - 1 of a mirror's worst output with the outputs at the reference's drain voltage, R_A / R_B - 1 of an array, the worst segment against the mean of the ladder, and C_A / C_B - 1 of a capacitor array. A ladder's sigma is that of its middle tap T8 against the endpoint line, in LSB.
