# Detector quad: the isolation bench against an AM transient

The `isolation` bench (`benches/detector_quad/isolation.sp`) gives two small-signal figures of the extracted quad. `rf_coupling_db` is the worst 5 GHz ratio of another gate, a replica gate or VB to the gate of the input driven from 50 ohm. `if_crosstalk_db` is the worst 10 MHz ratio of another detector's OUT - REF to that of the detector whose M1 drain carries a small injected current. This study checks both against a modulated carrier on one input of the same netlist at tt, and every pair must agree within 2 dB.

## Running it

The netlist and the bench's log come from one signoff run:

    PDK=ihp-sg13g2 signoff sim signoff/detector_quad.toml isolation --corner tt
    PDK=ihp-sg13g2 .venv-hdl21/bin/python benches/studies/detector_isolation/am.py [--input 1] [--power -40] [--periods 1] [--netlist NETLIST] [--log LOG] [OUT]

By default the script reads `build/signoff/detector_quad.sim.isolation/netlists/detector_quad.spice` and `spec/isolation/tt/run.log` of the same folder. When another signoff run of the quad holds that folder, give signoff its own `--out` and pass the netlist and log from there. Both files are copied into `OUT/<corner>/input<k>/` before anything is read, because a signoff run started meanwhile rewrites them, and the first 12 hex digits of their SHA-256 go into the result. OUT is `build/studies/detector_isolation` unless given.

The script prints the table below and leaves it in `OUT/isolation_<corner>_input<k>.json`. It exits non-zero when either figure disagrees by more than 2 dB, and also when an input is missing, a log line is garbled or absent, ngspice reports an error or the run times out. One modulation period at -40 dBm takes about 3 minutes of one core on the extracted quad.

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

Note that a neighbour's 10 MHz line in the transient also holds the RF coupled onto its own gates and detected there, which the bench leaves out. That part scales with the square of the coupling, so the table gives twice the larger of the couplings onto Gj and GRj in dB (`rf squared`). When it is strong enough to move the line by more than 2 dB, the script says the IF figures cannot agree on that layout. It fails the comparison all the same.

## Result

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

The RF figure agrees within 0.04 dB on every pair. The IF figure does not. The transient reads detectors 3 and 4 louder than the bench by 2.4 and 3.8 dB, and the RF detected on their gates can account for 0.9 dB at most. Two reruns of the same command rule out the run itself:

- with `--power -30` the differences were 0.86, 2.51 and 3.90 dB, so the extra line scales with power as the detected one does and is not numerical noise
- with `--periods 2` (100 to 300 ns) they were 0.80, 2.39 and 3.73 dB, so it is not a start-up transient

The transient therefore carries a 10 MHz path that the bench's current at D1 does not drive. The same run put 0.87 uV at 10 MHz on G1 and 0.51 uV on VB, against 608 uV on OUT1 - REF1. VB is shared by every detector, so a detected current at G1 that reaches VB through RG is the likely path, but this study does not separate it. Until the bench drives that path too, it reads the far detectors up to 4 dB quieter than a modulated carrier does on this layout.
