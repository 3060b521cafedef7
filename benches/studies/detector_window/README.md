# Detector quad: transient windows and M1's RF model

These runs chose the windows and time steps of the response, power and mismatch benches (`benches/detector_quad`), and checked three simplifications: the mismatch bench's fitted final value against settled runs (D17), the benches without their 0.5 pF loads, and M1 simulated with the plain model. They run on the netlist extracted from the layout, except the RF model's comparison, which runs on the schematic. Every run has one ngspice thread.

| Script | Runs |
|---|---|
| `settling.sh` | the response bench to 161 ns and the power bench with 100 ns levels, at all six corners (`settling.toml`), then `settling.py`, which reads each detector's settling and the error at the benches' own end and level length |
| `run.sh [CORNERS]` | the mismatch bench and its settled copy (fit over 60 to 81 ns) on 40 samples at each corner given (default `ss_hot_low`), then `compare.py`, and `windows.py`, which reads the settled runs with the bench's 14 ns fit ending earlier or later; each transient bench at its own time step and at 2.5 ps at the first corner given (`fine.toml`), then `steps.py`; the response bench at tt with M1 at rfmode 0 and 1 on the schematic (`qs.toml`, `nqs.toml`), then `nqs.py` |

Both scripts run from any folder and write into `build/studies/detector_window`. The decks are made there from the benches' own, and the NQS netlist from `build/netlist/detector_quad.spice`, so the cells must be built first. The figures below come from `CORES=4 bash benches/studies/detector_window/settling.sh` and `CORES=4 bash benches/studies/detector_window/run.sh ss_hot_low` at commit c462775. The RF model's part of `run.sh` stopped there on a negative reading, explained below, and was run again from the script as it now stands.

## Settling

The RF starts at 1 ns, from a delayed sine that begins at its peak. Settling is read as the time after which the five-period average of OUT - REF stays within 0.1 % of its value at the end of the long run. The detected path settles with a time constant of about 5 ns, and the rest is the bias, which the filter on the cascodes' gates (RVC and CVC) keeps to a few hundredths of a percent.

| Corner | Response at -40 dBm: settled to 0.1 % after (ns), detectors 1 to 4 | Error at the bench's end, 55 ns after the RF start, worst detector (%) | Settled value (V/W) |
|---|---|---|---|
| tt | 36, 39, 43, 44 | 0.045 | 7530.5, 7363.6, 7362.7, 7600.7 |
| ss_hot_low | 41, 43, 47, 47 | 0.035 | 4200.8, 4109.0, 4107.4, 4240.7 |
| ff_cold_high | 33, 39, 43, 50 | 0.089 | 12054.3, 11804.5, 11804.7, 12176.9 |
| ss_cold_low | 31, 34, 37, 38 | 0.075 | 6579.6, 6419.7, 6421.9, 6639.9 |
| ff_hot_low | 41, 44, 48, 49 | 0.061 | 5318.4, 5215.5, 5211.2, 5373.7 |
| ff_hot_high | 25, 29, 32, 35 | 0.064 | 4061.8, 3992.0, 3990.2, 4115.8 |

The response bench therefore ends its average at 56 ns. Each power level settles to 0.1 % within 28 to 52 ns of its start. At the bench's level length of 50 ns the worst reading is 0.105 % short, on the -25 dBm level at ff_cold_high, and every other level is within 0.076 %. flat_db read from the long run with every level cut short moves from its 100 ns value by 0.0058 dB at most at 50 ns (ff_cold_high), 0.0073 dB at 40 ns and 0.036 dB at 30 ns. The levels last 50 ns, which keeps every level's own reading near 0.1 % as well.

## D17: the mismatch window

The mismatch bench stops 25 ns after the RF starts and reads each detector's final value from a fit of a + b exp(-t / tau) to its five-period averages from 12 to 26 ns (`detection.fitted_drop`). Its settled copy fits from 60 to 81 ns instead. Both ran through `signoff sim --samples 40` at ss_hot_low, the corner whose deviations settle last.

| Detector | Bench mean (dB) | Bench 3 sigma (dB) | Settled mean (dB) | Settled 3 sigma (dB) | Difference of 3 sigma (dB) | Largest sample difference (dB) |
|---|---|---|---|---|---|---|
| dev_a_db | +0.0644 | 0.2913 | +0.0533 | 0.3006 | -0.0093 | 0.0359 |
| dev_b_db | -0.1614 | 0.3004 | -0.1597 | 0.3047 | -0.0044 | 0.0103 |
| dev_c_db | -0.0831 | 0.2822 | -0.0896 | 0.2864 | -0.0042 | 0.0136 |
| dev_d_db | +0.1742 | 0.2481 | +0.1897 | 0.2530 | -0.0049 | 0.0320 |

On the isolated quad (commit fe5895f, the same command) the bench and its settled copy on seeds 1 to 40 at ss_hot_low agree as well: the means of the four detectors are -0.0003, +0.0062, -0.0339 and +0.0257 dB against +0.0006, +0.0062, -0.0335 and +0.0244 dB, the 3 sigma differ by 0.0058 dB at most, and one sample by 0.0135 dB at most.

`windows.py` reads the settled runs with the bench's 14 ns fit ending elsewhere, and compares each detector's mean less and plus 3 sigma with the settled bounds:

| Fit ends at (ns) | Largest bound difference (dB) |
|---|---|
| 21 | 0.0498 |
| 26 | 0.0204 |
| 31 | 0.0165 |
| 36 | 0.0155 |

At the bench's 26 ns every bound is within 0.021 dB of the settled one, against D17's 0.05 dB, and within 0.0067 dB on the isolated quad at fe5895f (21 ns: 0.0192, 31 ns: 0.0055, 36 ns: 0.0053 dB). A plain average ending at 26 ns read up to 0.059 dB off on the same kind of run without mismatch, which is why the bench fits. The fit holds only because the bias no longer rings after the RF starts: on the quad without the filter on the cascodes' gates it read up to 0.058 dB off (design review R17-4).

## Time step

Each transient bench at its own time step against the same bench at 2.5 ps and ngspice's default trtol of 7, at ss_hot_low (`steps.py`):

| Bench | Time step | Figure | Runs | Largest difference, c462775 | Largest difference, fe5895f | Limit |
|---|---|---|---|---|---|---|
| response | 5 ps | resp_m40 | 1 | 0.016 % | 0.039 % | 0.1 % |
| mismatch | 10 ps (trtol 30 at fe5895f) | each detector's deviation | 40 | 0.0020 dB | 0.0004 dB | 0.01 dB |
| power | 5 ps | flat_db | 1 | 0.0060 dB | 0.0146 dB | 0.01 dB |

The shields of the isolated quad (commit fe5895f, `CORES=3 bash benches/studies/detector_window/run.sh ss_hot_low`) put more of the gates' RF current into wiring capacitance to VSS. At 10 ps and trtol 7 the mismatch bench then took 6144 steps where it had taken 4012, its step held by the truncation error, so it runs at trtol 30 (3847 steps), checked here against 2.5 ps at trtol 7. The power bench at 5 ps now reads flat_db 0.0146 dB under its 2.5 ps value (0.0069 against 0.0215 dB), past this study's 0.01 dB. The row allows 1 dB and reads 0.061 dB at worst, so the bench stays at 5 ps and the miss is listed. Its step is held by tmax (the response bench took 11,492 steps for 56 ns), so 4 ps would cost about a quarter more. `steps.py` exits non-zero on it, so `run.sh` stopped there and the RF model's runs were not repeated at fe5895f.

At 10 ps the response reads about 0.4 % low, so the spread, a ratio of detectors in one run, is the only figure that takes the longer step. The benches run at vntol 1e-12. At the kit's vntol of 1e-9 the -60 dBm level of the extracted quad read 3.7 % high at 5 ps, 11 % at 2.5 ps and 40 % at 1.25 ps, and reltol moved it irregularly, because the nodes near 0 V converge to vntol alone and the level is a drop of a few microvolts. At vntol 1e-12 it agrees within 0.1 % from 10 ps down to 2.5 ps and with reltol 1e-9. `tests/test_detector_transient.py` holds the -60 dBm level against reltol 1e-9 on the schematic and on the extracted quad.

## Loads

The transient benches leave the 0.5 pF loads off OUT and REF. `test_loads_change_no_settled_value` runs the response bench at tt for 150 ns with and without them: on the extracted quad the two agree within 0.1 % (7528.3 against 7528.8 V/W for detector 1 in a run of ours). On the schematic the loaded reading is 0.16 % lower, because its load node carries more of the carrier than after extraction and, with OUT held by 0.5 pF, the follower rectifies it. That case is kept as a listed miss (xfail).

## RF model

The response bench on the schematic at tt, with M1 at rfmode 0 and 1, the RF switched on at 6 ns:

| Detector | rfmode=0 (V/W) | rfmode=1 (V/W) | Ratio |
|---|---|---|---|
| 1 to 4 | 8161.57 | 9373.24 | 1.148 |

The NQS model reads 15 % higher (the quad before the cascodes read 5 % higher). If it is the closer model, the benches under-read responsivity, on the safe side of the 1000 V/W row. The RF model does not start a transient at its operating point: a lone M1 at rfmode 1 carries 2.0733 uA in the first nanosecond against 2.0595 uA at its operating point, and gets there after about 4 ns. With the bench's own start at 1 ns the NQS run read -2066 V/W, so this comparison starts the RF at 6 ns.

## Before the cascodes

The quad's first layout had a drain node of about 65 fF and a video pole near 5 MHz, so its benches ran 290 ns (response), eight levels of 280 ns (power) and 161 ns (mismatch), chosen by these scripts at commit ae7462b (design review L16). The tables of those runs are in this file's history.
