# 4-bit flash converter, rules ahead of the build

The converter is not built yet. This note holds the rules that its build must keep, beyond the plan's Milestone 0.4 (16-segment rppd ladder, 15 StrongARM comparators with PMOS input pairs clocked at 20 MHz, bubble correction and a registered one-hot to binary encoder in sg13g2_stdcell). They come from the second review of the plan (cases 1 to 3 in `doc/design_review.rst`), and each stands as a row in `signoff/pending` until it is met.

## Detector interface

The converter takes one detector's OUT and REF as its inputs. OUT and REF sit between 0.25 V and 0.4 V over corners, the offset of OUT - REF at zero drive has a sigma of 14 to 18 mV, and the detected signal over the square-law range (-60 to -25 dBm) is at most about 15 mV at tt and 8 mV at ss_hot_low. REF is driven by a source follower with a bias current of a few microamps, so it can't supply a ladder current and can't make a voltage above itself.

## Rules

- **Ladder references made inside the converter.** Both ends of the ladder are generated in flash_adc and follow the detector's zero level. REF (or the zero level of the gain stage below) is a port of flash_adc and draws no DC current. One way is a unity-gain buffer that holds an inner ladder tap at REF, with equal currents sourced into the top tap and sunk from the bottom tap from one mirror, so the buffer supplies only their mismatch. The ramp bench and the combined bench drive the converter through this port, never through ideal sources on VREFP and VREFN. Row: `ref_tracking`, the zero-drive code unchanged while REF moves over 0.25 to 0.4 V.
- **Resolution over the square-law range.** An offset-nulled gain stage of about 8 sits between OUT - REF and the comparators. It is nulled at zero drive (RF off), the way six-port calibration removes static imbalance (SPARX, 2 Six-Port Receiver Principle), so the 50 mV of 3 sigma offset doesn't use up its output range. A combined bench of quad and converter reads the code against input power up to -25 dBm at every corner of the converter. Row: `square_law_codes`, at least 4 codes between zero drive and -25 dBm at ss_hot_low, without reaching full scale at ff_cold_high.
- **Mismatch of the whole comparator.** A StrongARM's threshold includes its latch. A 1 um x 0.13 um NMOS latch pair reads 15.2 mV of offset sigma (below), which behind a preamplifier gain of 3 adds about 5 mV at the input, so neighbouring thresholds 16 mV apart swap with about 2 % probability each and about one converter in four loses a code. Rows: `threshold_sigma`, the clocked threshold sigma of each extracted comparator, at most 2 mV from 40 mismatch samples (binding, in the project's `signoff/flash_adc.toml`), and `missing_codes_mismatch`, no missing code in any of 40 mismatch samples of the whole converter, run before every release.

## Figures behind the rules

| Figure | Value | Made by |
|---|---|---|
| Offset sigma of a 1 um x 0.13 um sg13_lv_nmos pair, 20 uA tail, 40 seeds at tt | 15.2 mV (mean -5.1 mV) | `benches/studies/run_latch_pair_sigma.sh` at commit bf07931 |
| Detector output at -25 dBm, 4700 V/W (tt) and 2660 V/W (ss_hot_low) | 14.9 mV and 8.4 mV | plan's budget, 3.16 uW times the responsivity |
| Threshold difference sigma of neighbouring comparators with 5.5 mV each | 7.7 mV, so P(swap) = Q(16 / 7.7) = 1.9 % per neighbour pair | Gaussian arithmetic |
