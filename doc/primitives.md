<!-- Written by modcellkit/views/datasheet.py (make datasheet) from `signoff run signoff/primitives.toml` at commit c914473; do not edit. -->

# Primitives

Every figure below comes from `signoff run signoff/primitives.toml` at commit c914473, whose verdict was SIGNOFF OPEN. Areas are the bounding boxes of the layouts. The systematic error is the worst over the six corners of the run, after extraction with rc and without mismatch. The sigma comes from 40 mismatch samples at tt, and the last column is Pelgrom's law with the kit's own mismatch coefficients (`modcellkit/checks/pelgrom.py`).

| Cell | Structure | Area (um2) | Ports | Systematic error (corner) | Sigma, 40 samples | Pelgrom |
|---|---|---|---|---|---|---|
| pair_large | PMOS ABBA pair, finger 1 um, L 0.5 um, 8 fingers a device | 173 | DA, DB, GA, GB, S, VDD, VSS | 8.56 uV (ss_hot_low) | 1375 uV | 1556 uV |
| pair_medium | NMOS ABBA pair, finger 2 um, L 1 um, 8 fingers a device | 192 | DA, DB, GA, GB, S, VSS | -16.6 uV (ff_hot_low) | 1212 uV | 1379 uV |
| pair_small | NMOS ABBA pair, finger 1 um, L 0.5 um, 4 fingers a device | 66 | DA, DB, GA, GB, S, VSS | -25.1 uV (ff_hot_low) | 4228 uV | 3900 uV |
| mirror_large | NMOS mirror 1:1:1:1:1, finger 1 um, L 2 um | 394 | IREF, IOUT1, IOUT2, IOUT3, IOUT4, VSS | 0.14 % (ff_cold_high) | 1.99 % | 2.05 % |
| mirror_medium | NMOS mirror 1:2, finger 2 um, L 2 um | 233 | IREF, IOUT1, VSS | 0.046 % (ff_cold_high) | 1.36 % | 1.64 % |
| mirror_small | NMOS mirror 1:1, finger 1 um, L 1 um | 88 | IREF, IOUT1, VSS | 0.053 % (ff_cold_high) | 4.46 % | 3.74 % |
| resistor_array_large | rppd, 2 um x 8 um segments, 16 in series, taps T0 to T16 | 717 | T0, T1, T2, T3, T4, T5, T6, T7, T8, T9, T10, T11, T12, T13, T14, T15, T16, VSS | -5.52e-05 % (ss_hot_low) | 0.00745 LSB | 0.00848 LSB |
| resistor_array_medium | rhigh, 1 um x 10 um segments, A B B A, 2 a resistor | 198 | A1, A2, B1, B2, VSS | 0.000366 % (ff_hot_high) | 1.66 % | 1.62 % |
| resistor_array_small | rppd, 2 um x 10 um segments, A B B A, 2 a resistor | 290 | A1, A2, B1, B2, VSS | 0.0161 % (ff_cold_high) | 0.36 % | 0.377 % |
| capacitor_array_large | cap_cmim 5 um x 5 um units, 6 x 6 checkerboard in a ring of dummies | 6382 | TA, TB, BOT, VSS | 0.0249 % (ff_cold_high) | 0.0557 % | 0.0667 % |
| capacitor_array_medium | cap_cmim 5 um x 5 um units, 4 x 4 checkerboard in a ring of dummies | 3720 | TA, TB, BOT, VSS | 0.0554 % (ff_cold_high) | 0.0855 % | 0.1 % |
| capacitor_array_small | cap_cmim 5 um x 5 um units, 2 x 2 checkerboard in a ring of dummies | 1769 | TA, TB, BOT, VSS | 0.216 % (ff_cold_high) | 0.193 % | 0.2 % |
| guard_ring_large | ptap ring around a 20 um x 20 um hole | 435 | VSS | none | none | none |
| guard_ring_medium | ptap ring around a 10 um x 10 um hole | 118 | VSS | none | none | none |
| guard_ring_small | ptap ring around a 5 um x 5 um hole | 34 | VSS | none | none | none |

## Mirror compliance

Largest ratio error with every output held at 0.3 V and at 0.6 V instead of the reference's drain voltage, worst over the six corners. These rows are the datasheet's and gate nothing, because a mirror's user judges its own drain voltages.

| Cell | At 0.3 V (corner) | At 0.6 V (corner) |
|---|---|---|
| mirror_large | -5.77 % (ss_cold_low) | 7.65 % (ff_cold_high) |
| mirror_medium | -5.1 % (ss_cold_low) | 12.5 % (ff_cold_high) |
| mirror_small | -7.58 % (ss_cold_low) | 13.6 % (ff_hot_low) |

## Definitions

The errors are the offset V(GA) - V(GB) of a pair, I_OUT / (ratio x I_REF) - 1 of a mirror's worst output with the outputs at the reference's drain voltage, R_A / R_B - 1 of an array, the worst segment against the mean of the ladder, and C_A / C_B - 1 of a capacitor array. A ladder's sigma is that of its middle tap T8 against the endpoint line, in LSB.
