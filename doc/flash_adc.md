# 4-bit flash converter, rules ahead of the build

The converter is not built yet. This note holds the rules that its build must keep, beyond the plan's Milestone 0.4 (16-segment rppd ladder, 15 StrongARM comparators with PMOS input pairs clocked at 20 MHz, bubble correction and a registered one-hot to binary encoder in sg13g2_stdcell). They come from the second review of the plan (C1 to C3) and from the review of this note (R1 to R8), both in `doc/design_review.rst`, and each row named here stands in `signoff/pending` until it is met.

## Detector interface

The converter takes one detector's OUT and REF. OUT and REF sit between 0.21 V and 0.42 V over corners, as the detector's `op` bench reads them (`doc/detector_quad.md`, Output levels). The offset of OUT - REF at zero drive has a sigma of 14 to 18 mV. The plan's detected signal at -25 dBm, the top of the square-law range, was 14.9 mV at tt (4700 V/W) and 8.4 mV at ss_hot_low (2660 V/W); the sized quad's schematic reads more (`doc/detector_quad.md`), and the converter's gain is checked against the quad's figures when the converter is built. REF is driven by a source follower of a few microamps, so it can't supply a ladder current and can't make a voltage above itself. REF is a port of flash_adc and draws no DC current.

## Signal path

- **Gain stage.** A closed-loop gain of 9.5 within 5 % over the converter's corners, set by a ratio of matched passives, amplifies OUT - REF ahead of the comparators. An open-loop gm R stage is not enough, because gm / I_D alone moves by 1.39 times between ff_cold_high and ss_hot_low. Its bandwidth is at least 2 MHz at every corner, and it settles from the comparators' kickback within the 25 ns track phase.
- **Null.** The gain stage is nulled at zero drive (RF off), the way six-port calibration removes static imbalance (SPARX, 2 Six-Port Receiver Principle), so the 50 mV of 3 sigma offset doesn't use up its output range. After the null the zero lies 0.5 LSB past the first threshold, within 0.25 LSB. The null is repeated at every calibration of the receiver, because the offset of a 3 sigma detector moves by about 12 mV between corners.
- **Ladder.** The ladder's zero tap is held at the gain stage's zero level, and both ends are made inside flash_adc, never by ideal sources in a bench. The zero level is placed so that the bottom of the ladder stays at 0.15 V or more at every corner, which leaves its current sink more than 4 U_T of headroom at 125 C. The span current is a reference voltage across an rppd resistor matched to the ladder, so the LSB of 16 mV does not follow the rppd spread of plus or minus 10 %.
- **Comparators and logic.** The comparator's own threshold sigma, latch included, is designed to 1.7 mV or less, so that 40 samples read it under 2 mV with margin. Bubble correction is a three-input majority, which keeps a code over a swapped pair of thresholds.

## Rows

| Row | Holds | Where | Why |
|---|---|---|---|
| `square_law_codes` | at least 4 codes between zero drive and -25 dBm for a detector 1 dB below the quad mean at ss_hot_low, and no full scale for one 1 dB above it at ff_cold_high | combined bench of quad and converter | C3, R1 |
| `ladder_span` | LSB of 16 mV within 5 % | the three converter corners | R2 |
| `ladder_sink` | sink current at the bottom tap at least 95 % of nominal | ss_hot_low | R3 |
| `ref_tracking` | transition voltages move by at most 0.25 LSB while REF moves over 0.21 to 0.42 V, the quad's range from its `op` bench, with one null at 0.315 V | tt | C1, R7, D19 |
| `threshold_sigma` | clocked threshold sigma of the extracted comparator at most 2 mV from 40 samples, found by bisection at each comparator's tap level, at least at both ladder ends | the three converter corners | C2, R4, R5 |
| `threshold_position` | offset of each of the 15 comparators in its place, without mismatch, in one run | the three converter corners | R5 |
| `missing_codes_mismatch` | no missing code in 40 mismatch samples, from the sampled thresholds through a bit-exact model of the logic and one full transient a corner, ramp steps of 0.25 LSB or less | before every release | C2, R6 |
| `gain_bandwidth` | small-signal bandwidth of the gain stage at least 2 MHz, and kickback settled within 25 ns | the three converter corners | R8 |

The locked `missing_codes` row keeps the plan's ramp of 4 samples a code in CI, which is a step of 0.25 LSB.

## Figures behind the rules

| Figure | Value | Made by |
|---|---|---|
| Offset sigma of a 1 um x 0.13 um sg13_lv_nmos pair, 20 uA tail, 40 seeds at tt | 15.2 mV (mean -5.1 mV) | `benches/studies/run_latch_pair_sigma.sh` at commit bf07931 |
| Detector output at -25 dBm, 4700 V/W (tt) and 2660 V/W (ss_hot_low) | 14.9 mV and 8.4 mV | the plan's budget, 3.16 uW times the responsivity |
| Threshold difference sigma of neighbouring comparators with 5.5 mV each | 7.7 mV, so P(swap) = Q(16 / 7.7) = 1.9 % per neighbour pair | Gaussian arithmetic |
| Gain window for `square_law_codes`, quad spread included | 8.54 to about 10.5 | arithmetic of the review of this note (R1), from the figures above and a ff/tt square-law ratio of 1.27 to 1.37 |

The review's other figures came from throwaway decks that are not kept in the project, so they are quoted in `doc/design_review.rst` as the review's and not as ours.
