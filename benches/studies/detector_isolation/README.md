# Detector quad: the isolation bench against an AM transient

The `isolation` bench (`benches/detector_quad/isolation.sp`) gives two small-signal figures of the extracted quad, each the worst pair in dB. `rf_coupling_db` is the worst 5 GHz ratio of another gate, a replica gate or VB to the gate of the input driven from 50 ohm. `if_crosstalk_db` is the worst 10 MHz ratio of another detector's OUT - REF to that of the detector whose M1 drain carries a small injected current. This study compares each figure once with a modulated carrier on one input of the same netlist at tt, and the two must agree within 2 dB.

## Running it

The netlist and the bench's log come from one signoff run:

    PDK=ihp-sg13g2 signoff sim signoff/detector_quad.toml isolation --corner tt
    PDK=ihp-sg13g2 .venv-hdl21/bin/python benches/studies/detector_isolation/am.py [--input 1] [--power -40] [--periods 1] [--netlist NETLIST] [--log LOG] [OUT]

By default the script reads `build/signoff/detector_quad.sim.isolation/netlists/detector_quad.spice` and `spec/isolation/tt/run.log` of the same folder. When another signoff run of the quad holds that folder, give signoff its own `--out` and pass the netlist and log from there. Both files are copied into `OUT/<corner>/input<k>/` before anything is read, because a signoff run started meanwhile rewrites them, and the first 12 hex digits of their SHA-256 go into the result. OUT is `build/studies/detector_isolation` unless given.

The script prints the table below, then each figure with its verdict and the pairs' largest disagreement, and leaves them in `OUT/isolation_<corner>_input<k>.json`. It exits non-zero when either figure differs by more than 2 dB, and also when an input is missing, a log line is garbled or absent, ngspice reports an error or the run times out. One modulation period at -40 dBm takes 2.5 to 3 minutes of one core on the extracted quad.

## Method

The deck `am.sp` drives one input and holds the others at rest:

| Quantity | Value |
|---|---|
| Carrier | 5 GHz, -40 dBm available from 50 ohm |
| Modulation | 50 % at 10 MHz |
| Other inputs | 50 ohm to ground |
| Loads | 0.5 pF on every OUT and REF, as in the bench |
| Options | reltol 1e-7, vntol 1e-12, KLU, rshunt 1e12, steps of at most 5 ps |
| Reading window | one modulation period after 100 ns of settling |

Only G1 to G4, GR1 to GR4, VB and the four OUT - REF are written. Each line is read by a coherent DFT over the window, with the window mean taken off first, and the trapezoid on the simulator's own steps (`coherent_average` of `benches/detector_quad/detection.py`). The window holds whole periods of both frequencies, so the AM sidebands at 5 GHz ± 10 MHz and the envelope's 20 MHz harmonic drop out.

For driven input k we compare:

- the 5 GHz line of every other gate, every replica gate and VB over that of Gk, against the log's `pair gk to ...` lines
- the 10 MHz line of every other OUT - REF over that of detector k, against the log's `pair dk to detector j` lines

On each side, the figure of input k is its worst (largest) pair, taken separately on the bench's pairs and on the transient's, so the two sides can name different pairs. The verdict is the difference of the two figures, for `rf_coupling` and for `if_crosstalk`. The largest disagreement among the pairs is printed as well, marked "within" or "beyond" 2 dB, but it does not set the exit status.

Note that a neighbour's 10 MHz line in the transient also holds the RF coupled onto its own gates and detected there, which the bench leaves out. That part scales with the square of the coupling, so the table gives twice the larger of the couplings onto Gj and GRj in dB (`rf squared`). A note is printed for every IF pair beyond 2 dB, and for the pair that carries a failing `if_crosstalk` figure. When the RF path can move that pair by more than 2 dB, the note says the pair cannot agree on that layout. Otherwise it says the transient reads a 10 MHz path that the bench does not drive. A note explains a disagreement and never changes the verdict.

## Why the verdict is on the figures

The far IF pairs disagree on both layouts that were run. They sit near -52 to -59 dB, 20 dB or more below the -30 dB limit, and the transient reads them 2.3 to 3.8 dB louder than the bench. The likely cause is a second 10 MHz path that the bench's current at the M1 drain does not drive. The carrier is detected at the driven gate, and the resulting 10 MHz current reaches VB through RG and moves every detector's OUT - REF. The disagreement grows as the pair gets quieter on every run (+0.79, +2.41 and +3.84 dB at -44, -55 and -59 dB with input 1 driven), which fits an extra line of similar size on every detector, although this study does not separate it. On the nearest pair, which sets the figure, every run so far agrees within 0.81 dB, and the far pairs would need to rise more than 8 dB before they set the figure.

The requirement compares the figures, so the verdict is on them. The pairs stay in the table and in the printout so that their disagreement remains visible.

## Result

We ran the study on the final layout, committed at fe5895f (`git rev-parse --short HEAD`), with the figure verdict of this script in the working tree on top of it. The netlist was daf1606076ef and the log 1fe9ce4d0f73.

    PDK=ihp-sg13g2 signoff sim signoff/detector_quad.toml isolation --corner tt -j 1 --out build/studies/detector_isolation/final
    PDK=ihp-sg13g2 .venv-hdl21/bin/python benches/studies/detector_isolation/am.py build/studies/detector_isolation/final_am --input 4 --netlist build/studies/detector_isolation/final/netlists/detector_quad.spice --log build/studies/detector_isolation/final/spec/isolation/tt/run.log
    PDK=ihp-sg13g2 .venv-hdl21/bin/python benches/studies/detector_isolation/am.py build/studies/detector_isolation/final_am --input 1 --netlist build/studies/detector_isolation/final/netlists/detector_quad.spice --log build/studies/detector_isolation/final/spec/isolation/tt/run.log

The signoff run gave `rf_coupling_db` = -35.42 dB (g4 to gr4) and `if_crosstalk_db` = -40.75 dB (d4 to detector 3) at tt, both from input 4. The two transients ran side by side with one ngspice thread each, and each used 145 core-seconds. Both exited with status 0.

| Input | Figure | Bench pair | .ac (dB) | Transient pair | Transient (dB) | Difference (dB) | Verdict |
|---|---|---|---|---|---|---|---|
| 4 | rf_coupling | g4 to gr4 | -35.42 | g4 to gr4 | -35.41 | +0.01 | within 2 dB |
| 4 | if_crosstalk | d4 to detector 3 | -40.75 | d4 to detector 3 | -41.31 | -0.56 | within 2 dB |
| 1 | rf_coupling | g1 to gr1 | -36.10 | g1 to gr1 | -36.09 | +0.01 | within 2 dB |
| 1 | if_crosstalk | d1 to detector 2 | -44.18 | d1 to detector 2 | -43.39 | +0.79 | within 2 dB |

Input 4 driven:

| Pair | .ac (dB) | Transient (dB) | Difference (dB) | RF squared (dB) |
|---|---|---|---|---|
| g4 to g1 | -54.67 | -54.63 | 0.03 | |
| g4 to g2 | -54.50 | -54.47 | 0.04 | |
| g4 to g3 | -54.48 | -54.44 | 0.03 | |
| g4 to gr1 | -40.31 | -40.29 | 0.02 | |
| g4 to gr2 | -41.02 | -41.00 | 0.03 | |
| g4 to gr3 | -41.05 | -41.03 | 0.03 | |
| g4 to gr4 | -35.42 | -35.41 | 0.01 | |
| g4 to vb | -42.29 | -42.30 | -0.01 | |
| d4 to detector 1 | -53.78 | -51.52 | 2.26 | -80.58 |
| d4 to detector 2 | -53.89 | -51.56 | 2.32 | -81.99 |
| d4 to detector 3 | -40.75 | -41.31 | -0.56 | -82.05 |

Input 1 driven:

| Pair | .ac (dB) | Transient (dB) | Difference (dB) | RF squared (dB) |
|---|---|---|---|---|
| g1 to g2 | -54.03 | -54.00 | 0.04 | |
| g1 to g3 | -54.78 | -54.74 | 0.04 | |
| g1 to g4 | -54.91 | -54.87 | 0.03 | |
| g1 to gr1 | -36.10 | -36.09 | 0.01 | |
| g1 to gr2 | -40.32 | -40.29 | 0.02 | |
| g1 to gr3 | -40.71 | -40.68 | 0.02 | |
| g1 to gr4 | -39.70 | -39.68 | 0.02 | |
| g1 to vb | -40.99 | -41.00 | -0.01 | |
| d1 to detector 2 | -44.18 | -43.39 | 0.79 | -80.59 |
| d1 to detector 3 | -54.50 | -52.09 | 2.41 | -81.36 |
| d1 to detector 4 | -59.21 | -55.37 | 3.84 | -79.35 |

Both figures agree within 2 dB on both inputs, so the study passes on the final layout. Every RF pair agrees within 0.04 dB. The far IF pairs are beyond 2 dB, and the largest disagreement is +2.32 dB (d4 to detector 2) with input 4 driven and +3.84 dB (d1 to detector 4) with input 1 driven. The RF detected on their own gates can move them by 0.81 dB at most, so the script notes a 10 MHz path that the bench does not drive, as on the first run. The 10 MHz line on the driven gate was 0.885 uV and on VB 0.528 uV against 599 uV on OUT4 - REF4, and 0.865 uV and 0.507 uV against 607 uV on OUT1 - REF1. Note that the figure of input 4 reads 0.56 dB quieter in the transient than on the bench, while every other IF pair reads louder. Only tt was run, and inputs 2 and 3 were not driven.

### First run, on an intermediate layout

`benches/studies/detector_isolation/am.py --netlist build/studies/detector_isolation/signoff/netlists/detector_quad.spice --log build/studies/detector_isolation/signoff/spec/isolation/tt/run.log`, after `signoff sim signoff/detector_quad.toml isolation --corner tt -j 1 --out build/studies/detector_isolation/signoff`, in the working tree on top of 68769f4 while the layout was being changed (netlist d3dbe5f19d9f, log fe9b21a68556). Input 1 was driven at tt. ngspice used 180 core-seconds.

| Pair | .ac (dB) | Transient (dB) | Difference (dB) | RF squared (dB) |
|---|---|---|---|---|
| g1 to g2 | -54.78 | -54.75 | 0.04 | |
| g1 to g3 | -55.42 | -55.39 | 0.04 | |
| g1 to g4 | -55.53 | -55.49 | 0.03 | |
| g1 to gr1 | -35.76 | -35.75 | 0.01 | |
| g1 to gr2 | -39.42 | -39.39 | 0.02 | |
| g1 to gr3 | -40.08 | -40.06 | 0.02 | |
| g1 to gr4 | -39.21 | -39.19 | 0.02 | |
| g1 to vb | -40.91 | -40.92 | -0.01 | |
| d1 to detector 2 | -44.15 | -43.34 | 0.81 | -78.79 |
| d1 to detector 3 | -54.30 | -51.89 | 2.41 | -80.11 |
| d1 to detector 4 | -58.85 | -55.05 | 3.80 | -78.37 |

The RF pairs agree within 0.04 dB. The nearest IF pair agrees within 0.81 dB, but the far ones do not. The transient reads detectors 3 and 4 louder than the bench by 2.4 and 3.8 dB, and the RF detected on their gates can account for 0.9 dB at most. Two reruns of the same command ruled out the run itself:

- with `--power -30` the differences were 0.86, 2.51 and 3.90 dB, so the extra line scales with power as the detected one does and is not numerical noise
- with `--periods 2` (100 to 300 ns) they were 0.80, 2.39 and 3.73 dB, so it is not a start-up transient

The transient therefore carries a 10 MHz path that the bench's current at D1 does not drive. The same run put 0.87 uV at 10 MHz on G1 and 0.51 uV on VB, against 608 uV on OUT1 - REF1. VB is shared by every detector, so a detected current at G1 that reaches VB through RG is the likely path, but this study does not separate it. Until the bench drives that path too, it reads the far detectors up to 4 dB quieter than a modulated carrier does on this layout.

The script of that time judged every pair against 2 dB and failed this run on d1 to detector 3 and d1 to detector 4. Read by the figures, the run passes, because `rf_coupling` is g1 to gr1 on both sides (+0.01 dB) and `if_crosstalk` is d1 to detector 2 on both sides (+0.81 dB). These two differences are taken from the table above and not from a new run.
