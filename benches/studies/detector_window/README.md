# Detector quad: transient windows and M1's RF model

These runs chose the windows of the response, power and mismatch benches (`benches/detector_quad`), and checked two simplifications: the short mismatch window (D17), and M1 simulated with the plain model. The first sections below were run on the schematic netlist, before the quad had a layout. The last section is on the netlist extracted from the layout, which `settling.toml` and `settled.toml` now take, and it set the windows the benches use today. Every run has one ngspice thread.

| Script | Runs |
|---|---|
| `settling.sh` | the response bench to 400 ns and the power bench with 200 ns levels, at all six corners (`settling.toml`), then `settling.py` |
| `run.sh [CORNERS]` | the mismatch bench and its settled copy on 40 samples at each corner given (default `ss_hot_low`), then `compare.py`, and `windows.py`, which reads the settled runs as the bench would at shorter windows; the response bench at tt with M1 at rfmode 0 and 1 (`nqs.toml`, schematic), then `nqs.py` |

Both scripts run from any folder and write into `build/studies/detector_window`. The settled mismatch deck and the NQS netlist are made there from the bench deck and from `build/netlist/detector_quad.spice`, so the cells must be built first. The results below came from `settling.sh` and `run.sh ss_hot_low,ff_hot_low` on the first sizes of the quad (RL 77 um, commit cdfe624), and from `CORES=8 run.sh ss_hot_low,ss_cold_low` on the sizes of commit 5c011cc (RL 83.1 um), which the last section gives.

## Settling

The RF source starts at the peak of its sine. A sine that starts from zero puts charge on VB in its first half period, and VB, which is shared by the four detectors, takes over 150 ns to return. At -60 dBm that left the level 0.15 % short at 140 ns, so we changed every bench to the peak start, which removes the slow part.

We read settling as the time after which the 25-period average of OUT - REF stays within 0.1 % of its value at the end of a much longer run. The hot corners at low supply are the slowest, with a time constant near 15 ns.

| Corner | Response at -40 dBm: settled after (ns) | Power steps: slowest level settled after (ns) |
|---|---|---|
| tt | 79 | 78 |
| ss_hot_low | 119 | 123 |
| ff_cold_high | 51 | 51 |
| ss_cold_low | 60 | 61 |
| ff_hot_low | 124 | 131 |
| ff_hot_high | 70 | 74 |

The response bench therefore ends its average 145 ns after the RF starts (tstop 150 ns). There the worst error against the 400 ns value is 0.051 %, at ff_hot_low. The power bench holds each level for 140 ns. Its worst error at the end of a level is 0.074 %, on the -60 dBm level at ff_hot_low, and every other level is within 0.036 %. The plan had assumed about 100 ns and 80 ns, which fall short at ss_hot_low and ff_hot_low.

## D17: short mismatch window

The mismatch bench stops 55 ns after the RF starts (tstop 56 ns, 5-period averages). Its settled copy differs only in tstop, which is 251 ns. Both ran through `signoff sim --samples 40`, so each sample N is drawn with `.option seed=N`, and `compare.py` checks that the two sets hold the same seeds 1 to 40. A detector's 3 sigma in the short window must be within 0.05 dB of the settled one.

ss_hot_low, the corner that D17 names:

| Detector | Short mean (dB) | Short 3 sigma (dB) | Settled mean (dB) | Settled 3 sigma (dB) | Difference of 3 sigma (dB) | Largest sample difference (dB) |
|---|---|---|---|---|---|---|
| dev_a_db | -0.0065 | 0.1426 | -0.0036 | 0.1272 | +0.0154 | 0.0345 |
| dev_b_db | -0.0018 | 0.1329 | -0.0045 | 0.1279 | +0.0050 | 0.0338 |
| dev_c_db | -0.0023 | 0.1597 | -0.0014 | 0.1526 | +0.0071 | 0.0435 |
| dev_d_db | +0.0100 | 0.1537 | +0.0090 | 0.1562 | -0.0025 | 0.0305 |

ff_hot_low, which settles slowest:

| Detector | Short mean (dB) | Short 3 sigma (dB) | Settled mean (dB) | Settled 3 sigma (dB) | Difference of 3 sigma (dB) | Largest sample difference (dB) |
|---|---|---|---|---|---|---|
| dev_a_db | -0.0057 | 0.1369 | -0.0036 | 0.1307 | +0.0062 | 0.0291 |
| dev_b_db | +0.0007 | 0.1124 | -0.0015 | 0.1021 | +0.0102 | 0.0283 |
| dev_c_db | -0.0043 | 0.0979 | -0.0035 | 0.0978 | +0.0000 | 0.0383 |
| dev_d_db | +0.0090 | 0.0966 | +0.0084 | 0.0989 | -0.0023 | 0.0264 |

The largest difference of 3 sigma is 0.0154 dB at ss_hot_low and 0.0102 dB at ff_hot_low, so the short window meets D17 at both. A single sample moves by up to 0.044 dB, because the four detectors settle at slightly different rates. The short window mostly widens the spread, which errs on the safe side. The other four corners settle faster and were not compared.

## M1 with rfmode=1

`run.sh` sets `rfmode=1` on the four M1 only (the kit's `sg13g2_lv_nmos_psp_rf`, with NQS, gate and substrate resistance). Replicas, bias and followers keep the plain model. The response bench at tt and -40 dBm read:

| Detector | rfmode=0 (V/W) | rfmode=1 (V/W) | Ratio |
|---|---|---|---|
| 1 | 6751.31 | 7096.51 | 1.0511 |
| 2 | 6751.31 | 7096.51 | 1.0511 |
| 3 | 6751.31 | 7096.51 | 1.0511 |
| 4 | 6751.31 | 7096.51 | 1.0511 |

The RF model reads 5.1 % (0.43 dB) higher, and OUT - REF at zero drive moved by less than 0.5 nV. Both runs settle alike within the 150 ns window. The benches keep rfmode 0, the model our standard nmos layout extracts to. If the RF model is the closer one, they under-read responsivity by about 5 %, which is on the safe side of the 1000 V/W bar.

## Rerun on the sized quad

`CORES=8 bash benches/studies/detector_window/run.sh ss_hot_low,ss_cold_low` at commit 5c011cc, whose `blocks/detector_quad.json` is the sizing code's (RL 83.1 um). ss_cold_low has the widest spread of the six corners, so it was added to the corner that D17 names.

ss_hot_low, seeds 1 to 40:

| Detector | Short mean (dB) | Short 3 sigma (dB) | Settled mean (dB) | Settled 3 sigma (dB) | Difference of 3 sigma (dB) | Largest sample difference (dB) |
|---|---|---|---|---|---|---|
| dev_a_db | -0.0079 | 0.1487 | -0.0048 | 0.1315 | +0.0173 | 0.0369 |
| dev_b_db | -0.0005 | 0.1322 | -0.0034 | 0.1269 | +0.0053 | 0.0362 |
| dev_c_db | -0.0023 | 0.1607 | -0.0013 | 0.1524 | +0.0083 | 0.0463 |
| dev_d_db | +0.0101 | 0.1570 | +0.0090 | 0.1597 | -0.0027 | 0.0325 |

ss_cold_low, seeds 1 to 40:

| Detector | Short mean (dB) | Short 3 sigma (dB) | Settled mean (dB) | Settled 3 sigma (dB) | Difference of 3 sigma (dB) | Largest sample difference (dB) |
|---|---|---|---|---|---|---|
| dev_a_db | -0.0141 | 0.3189 | -0.0135 | 0.3150 | +0.0038 | 0.0123 |
| dev_b_db | -0.0004 | 0.3129 | -0.0008 | 0.3148 | -0.0019 | 0.0133 |
| dev_c_db | +0.0031 | 0.2905 | +0.0030 | 0.2875 | +0.0030 | 0.0160 |
| dev_d_db | +0.0090 | 0.3189 | +0.0090 | 0.3210 | -0.0021 | 0.0120 |

The largest difference of 3 sigma is 0.0173 dB at ss_hot_low and 0.0038 dB at ss_cold_low, within the 0.05 dB of D17. The other four corners were not compared on these sizes.

M1 with rfmode=1 at tt and -40 dBm read 6473.28 V/W against 6149.57 V/W with rfmode 0 on every detector, a ratio of 1.0526 (0.45 dB).

## On the extracted quad

The laid-out quad settles about twice as slowly as its schematic, because its drain nodes carry about 65 fF of wiring and the video pole falls from about 11 MHz to 5 MHz (design review L16). The windows above, chosen on the schematic, no longer held, so they were chosen again from runs of the extracted netlist at commit ae7462b.

The response bench to 405 ns (`settling.toml`, `signoff sim ... response` at all six corners), read with `settling.settle`:

| Corner | Settled to 0.1 % after (ns), detectors 1 to 4 | Value 400 ns after the RF start, detector 1 (V/W) | Error at 285 ns, worst detector (%) |
|---|---|---|---|
| tt | 242, 233, 235, 217 | 5867.4 | 0.029 |
| ss_hot_low | 258, 246, 248, 230 | 3376.2 | 0.057 |
| ff_cold_high | 189, 188, 189, 177 | 8908.9 | 0.002 |
| ss_cold_low | 238, 232, 233, 216 | 5853.3 | 0.024 |
| ff_hot_low | 239, 217, 219, 199 | 3487.3 | 0.046 |
| ff_hot_high | 153, 133, 134, 120 | 2777.8 | 0.006 |

The response bench now ends its average 285 ns after the RF starts (tstop 290 ns). Each power level lasts 280 ns. The power bench with 320 ns levels was started at ss_hot_low and ff_hot_low and stopped unfinished, to leave the cores to CI, so the levels rest on the response's settling and on the schematic runs above, where every level settled within 7 ns of the response.

The mismatch bench's window was read from 40 runs to 251 ns at ss_hot_low on the same seeds as the bench (`signoff sim benches/studies/detector_window/settled.toml mismatch --corner ss_hot_low --samples 40`, then `windows.py`, at commit ae7462b). `windows.py` forms each run's deviations as the bench would at an earlier end time, from the 5-period average that ends there, and compares every detector's mean less and plus 3 sigma with the settled values. D17 compared only the 3 sigma, and the review of the layout showed that the mean moves too (L16).

| End (ns) | Detector | Mean - 3 sigma (dB) | Mean + 3 sigma (dB) | 3 sigma (dB) | Largest bound difference (dB) |
|---|---|---|---|---|---|
| 56 | dev_a_db | -0.2422 | +0.0353 | 0.1387 | 0.2663 |
| 56 | dev_b_db | -0.2314 | +0.1566 | 0.1940 | 0.1608 |
| 56 | dev_c_db | -0.6755 | -0.3929 | 0.1413 | 0.4252 |
| 56 | dev_d_db | +0.4949 | +0.7729 | 0.1390 | 0.5065 |
| 160 | dev_a_db | +0.0238 | +0.2050 | 0.0906 | 0.0023 |
| 160 | dev_b_db | -0.2986 | -0.0064 | 0.1461 | 0.0022 |
| 160 | dev_c_db | -0.2687 | -0.0460 | 0.1113 | 0.0217 |
| 160 | dev_d_db | +0.0894 | +0.2896 | 0.1001 | 0.0231 |
| 251 | dev_a_db | +0.0242 | +0.2073 | 0.0915 | 0.0000 |
| 251 | dev_b_db | -0.2967 | -0.0042 | 0.1463 | 0.0000 |
| 251 | dev_c_db | -0.2502 | -0.0243 | 0.1130 | 0.0000 |
| 251 | dev_d_db | +0.0674 | +0.2665 | 0.0995 | 0.0000 |

| End (ns) | Largest bound difference (dB) |
|---|---|
| 56 | 0.5065 |
| 100 | 0.1437 |
| 120 | 0.0794 |
| 140 | 0.0432 |
| 160 | 0.0231 |
| 180 | 0.0121 |

At 56 ns, the end chosen on the schematic, detector 4's bounds sat 0.51 dB above their settled values. From 140 ns on every bound is within 0.05 dB, so the bench now ends at 161 ns (160 ns after the RF starts), 0.023 dB at worst. The other five corners were not compared on the extracted quad. ss_hot_low settles slowest of the six in the response runs above.
