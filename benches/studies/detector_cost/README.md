# Detector quad: cost of its sign-off simulations

The detector quad is signed off on the netlist that Magic extracts from its layout, and on that netlist its transient benches cost several times what they cost on the schematic, so CI no longer ends within 60 minutes on two cores (design review L16 and L17, `doc/ci_time.md`). This study measures that cost and what sets it, so that the same command can judge the redesign. It counts the elements of both netlists, times the response deck per simulated ns on each, fits the settling time constant of every detector with and without its 0.5 pF loads, since that constant sets the windows of the transient benches, and costs every bench of `signoff/detector_quad.toml` in core-seconds as a full sign-off runs it.

## Running it

    benches/studies/detector_cost/run.sh [OUT]

The cells must be built first (`make setup cells`). The script runs from any folder, extracts the quad with `signoff extract`, and writes into OUT, by default `build/studies/detector_cost` under the project's root. It prints the table and leaves it in `OUT/cost.md`, with the user CPU of every timed run in `OUT/runs.csv` and each run's deck and log in `OUT/runs`. Two ngspice runs go at a time, each on one thread. Any failed simulation, deck or parse stops it with a non-zero exit.

| Variable | Default | Sets |
|---|---|---|
| `SETTLE_NS` | 300 | length of the settling runs, which must exceed three time constants |
| `REPEATS` | 3 | runs of each short and long deck, and of each small-signal bench, whose median is taken |

## Method

`signoff sim` writes and runs every bench of the configuration at tt and ss_hot_low, through a configuration in `OUT/study` whose transient decks stop after 1 ns and print the stop that the bench has. Each timed run is such a deck, with its models, corner and cells as signoff wrote them, and only the stop of `tran` changed. The mismatch bench's deck is its first sample's. The times are the user CPU of ngspice alone, so signoff's own extraction, the post scripts and a fault's rebuild are left out.

| Part | How |
|---|---|
| Elements | MOS, R, C and kit device cards of `build/netlist/detector_quad.spice` and `build/extracted/detector_quad.spice` |
| Step cost | user CPU of the response deck at 40 ns less that at 1 ns, over 39 ns, on both netlists at both corners, and at tt on the extracted netlist with the wire resistors of VSS shorted, with every wire resistor shorted and with no wire capacitors |
| Settling | the response deck on the extracted netlist to `SETTLE_NS`, with a 0.5 pF capacitor on each OUT and REF (added where the deck has none) and without, V(OUTk) - V(REFk) averaged over each RF period from the RF start, and a + b exp(-t/tau) fitted by least squares, where a tau past a third of the record fails |
| Runs in CI | each row's corners times its samples and sweep points, joined per bench, and each fault's row again |
| Bench cost | one run of each bench at each corner, measured where the response's step cost predicts at most 10 minutes, or else its own 1 ns run plus its own step cost times the rest of its length |

A bench's cost in CI is its runs times the cheaper and the dearer of the two corners' runs. Timings on this machine vary by about 20 % from run to run, so ratios read from one run deserve that much doubt.

## Before the redesign

`benches/studies/detector_cost/run.sh` made the table below at commit 10df213, the quad before the redesign, in a clean clone of that commit with this folder added and the quad built there (`python -m modcellkit build blocks`). It took 30 minutes of wall time and 3597 s of user CPU on two cores, while other work shared the machine.

| Quantity | Value | Basis |
|---|---|---|
| MOS instances, schematic / extracted | 48 / 112 | sg13_lv_nmos and sg13_lv_pmos cards |
| MOS fingers, schematic / extracted | 112 / 112 | ng times m of each instance |
| R elements, schematic / extracted | 0 / 1741 | wire resistors and Magic's 1e15 ohm ties to ground |
| R elements on VSS, schematic / extracted | 0 / 1267 | either end on a piece of VSS |
| C elements, schematic / extracted | 0 / 1681 |  |
| Kit resistors, schematic / extracted | 38 / 38 | rhigh, rppd, rsil |
| Kit capacitors, schematic / extracted | 4 / 4 | cap_cmim, cap_rfcmim |
| Nodes, schematic / extracted | 45 / 550 | inside the cell, ports included |
| Step cost, schematic (s/ns, tt / ss_hot_low) | 0.170 / 0.160 | response deck, user CPU of 40 ns less 1 ns over the difference, median of 3 |
| Step cost, extracted (s/ns, tt / ss_hot_low) | 1.26 / 0.966 | as above |
| Extracted over schematic (tt / ss_hot_low) | 7.40 / 6.03 |  |
| Step cost, extracted, VSS wire resistors shorted (s/ns, tt) | 0.532 | against 1.26 s/ns as extracted |
| Step cost, extracted, every wire resistor shorted (s/ns, tt) | 0.453 | against 1.26 s/ns as extracted |
| Step cost, extracted, wire capacitors removed (s/ns, tt) | 0.616 | against 1.26 s/ns as extracted |
| Settling tau with 0.5pF loads, tt (ns, detectors 1 to 4) | 40.1, 38.6, 41.6, 36.3 | 295 ns from the RF start in 1-period windows, rms residual at most 2.11 % of the step |
| Settling tau with 0.5pF loads, ss_hot_low (ns, detectors 1 to 4) | 47.3, 45.6, 48.9, 43.1 | 295 ns from the RF start in 1-period windows, rms residual at most 2.52 % of the step |
| Settling tau without loads, tt (ns, detectors 1 to 4) | 29.4, 28.6, 31.3, 26.5 | 295 ns from the RF start in 1-period windows, rms residual at most 0.43 % of the step |
| Settling tau without loads, ss_hot_low (ns, detectors 1 to 4) | 30.2, 29.2, 32.1, 27.0 | 295 ns from the RF start in 1-period windows, rms residual at most 0.56 % of the step |
| Slowest tau with loads (ns, tt / ss_hot_low) | 41.6 / 48.9 | detector 3 / 3 |
| Slowest tau without loads (ns, tt / ss_hot_low) | 31.3 / 32.1 | detector 3 / 3 |
| `response`, one run (s, tt / ss_hot_low) | 351 / 360 | measured, 290 ns |
| `response` in CI (core-s) | 4,206 to 4,321 | 12 runs (rows 6, fault replica_shorted 6) at the cheaper and at the dearer corner's cost |
| `power`, one run (s, tt / ss_hot_low) | 2,547 / 2,895 | tt estimated, 2245 ns at the bench's own 1.13 s/ns plus its 1 ns run; ss_hot_low estimated, 2245 ns at the bench's own 1.29 s/ns plus its 1 ns run |
| `power` in CI (core-s) | 15,280 to 17,371 | 6 runs (rows 6) at the cheaper and at the dearer corner's cost |
| `mismatch`, one run (s, tt / ss_hot_low) | 209 / 222 | measured, 161 ns, sample 1 |
| `mismatch` in CI (core-s) | 50,138 to 53,302 | 240 runs (rows 240) at the cheaper and at the dearer corner's cost |
| `op`, one run (s, tt / ss_hot_low) | 0.680 / 0.740 | measured, small-signal, median of 3 |
| `op` in CI (core-s) | 4.08 to 4.44 | 6 runs (rows 6) at the cheaper and at the dearer corner's cost |
| `sparam`, one run (s, tt / ss_hot_low) | 0.860 / 0.840 | measured, small-signal, median of 3 |
| `sparam` in CI (core-s) | 10.1 to 10.3 | 12 runs (rows 6, fault termination_halved_s11 6) at the cheaper and at the dearer corner's cost |
| `video`, one run (s, tt / ss_hot_low) | 23.1 / 22.6 | measured, small-signal, median of 3 |
| `video` in CI (core-s) | 135 to 139 | 6 runs (rows 6) at the cheaper and at the dearer corner's cost |
| `noise`, one run (s, tt / ss_hot_low) | 1.18 / 1.15 | measured, small-signal, median of 3 |
| `noise` in CI (core-s) | 6.90 to 7.08 | 6 runs (rows 6) at the cheaper and at the dearer corner's cost |
| All benches in CI (core-s) | 69,781 to 75,154 | sum of the rows above |
| All benches on two cores (minutes) | 582 to 626 | the limit is 60 minutes for the whole of CI |
| Rows with no bench | iq_imbalance, iq_phase | not simulated |
| Faults that simulate nothing | termination_halved_lvs | their rebuild and extraction are not counted |

On the response deck the extracted quad costs 1.0 to 1.3 s of one core per simulated ns, 6.0 to 7.4 times the schematic, and more than the 0.6 to 0.7 s/ns that `doc/ci_time.md` assumed. ss_hot_low costs no more per ns than tt there, and its whole runs of the other transient benches cost 6 to 14 % more. Of the extracted netlist's 1741 resistors, 1267 lie on VSS, which Magic splits into 196 pieces. Shorting those alone brought the step cost to 0.53 s/ns, and shorting every wire resistor to 0.45 s/ns, while removing all 1681 wire capacitors left 0.62 s/ns. The rest of the gap to the schematic's 0.17 s/ns lies in the 112 fingers, which the extracted netlist holds as separate devices where the schematic has 48 instances, and in the capacitors.

Without its loads each detector settles as one pole of 27 to 32 ns, within 0.6 % rms. With the 0.5 pF loads a second time constant joins it, so a single exponential leaves 2 to 2.5 % rms and reads 36 to 49 ns. Detector 3 is the slowest at both corners.

The mismatch bench's 240 runs are about 71 % of the total and the power bench's six runs about 22 %. An earlier run of the same command at the same commit, on a quieter machine, read each transient run 16 to 23 % lower (response 281 s and mismatch 162 s at tt, 461 to 482 minutes in all), with the same element counts and settling fits.

## After the redesign

`taskset -c 2,3 benches/studies/detector_cost/run.sh` made the table below in the working tree of commit c462775, the fast quad of issue 17, with the changes that commit 0f21058 then took in: the window study, two tests, and a refactor of the quad's layout script whose GDS is XOR-identical to c462775's, so the quad simulated is c462775's. It took 13 minutes of wall time on two pinned cores, while a clean-clone CI and other simulations shared the other cores.

| Quantity | Value | Basis |
|---|---|---|
| MOS instances, schematic / extracted | 41 / 68 | sg13_lv_nmos and sg13_lv_pmos cards |
| MOS fingers, schematic / extracted | 68 / 68 | ng times m of each instance |
| R elements, schematic / extracted | 0 / 815 | wire resistors and Magic's 1e15 ohm ties to ground |
| R elements on VSS, schematic / extracted | 0 / 443 | either end on a piece of VSS |
| C elements, schematic / extracted | 0 / 1817 |  |
| Kit resistors, schematic / extracted | 42 / 42 | rhigh, rppd, rsil |
| Kit capacitors, schematic / extracted | 6 / 6 | cap_cmim, cap_rfcmim |
| Nodes, schematic / extracted | 56 / 436 | inside the cell, ports included |
| Step cost, schematic (s/ns, tt / ss_hot_low) | 0.156 / 0.156 | response deck, user CPU of 40 ns less 1 ns over the difference, median of 3 |
| Step cost, extracted (s/ns, tt / ss_hot_low) | 0.482 / 0.515 | as above |
| Extracted over schematic (tt / ss_hot_low) | 3.09 / 3.30 |  |
| Step cost, extracted, VSS wire resistors shorted (s/ns, tt) | 0.434 | against 0.482 s/ns as extracted |
| Step cost, extracted, every wire resistor shorted (s/ns, tt) | 0.321 | against 0.482 s/ns as extracted |
| Step cost, extracted, wire capacitors removed (s/ns, tt) | 0.359 | against 0.482 s/ns as extracted |
| Settling tau with 0.5pF loads, tt (ns, detectors 1 to 4) | 14.1, 14.0, 14.6, 14.2 | 299 ns from the RF start in 1-period windows, rms residual at most 1.89 % of the step |
| Settling tau with 0.5pF loads, ss_hot_low (ns, detectors 1 to 4) | 18.7, 18.5, 19.3, 18.8 | 299 ns from the RF start in 1-period windows, rms residual at most 1.96 % of the step |
| Settling tau without loads, tt (ns, detectors 1 to 4) | 6.0, 5.9, 6.6, 6.1 | 299 ns from the RF start in 1-period windows, rms residual at most 0.68 % of the step |
| Settling tau without loads, ss_hot_low (ns, detectors 1 to 4) | 6.9, 6.7, 7.5, 6.9 | 299 ns from the RF start in 1-period windows, rms residual at most 0.81 % of the step |
| Slowest tau with loads (ns, tt / ss_hot_low) | 14.6 / 19.3 | detector 3 / 3 |
| Slowest tau without loads (ns, tt / ss_hot_low) | 6.57 / 7.55 | detector 3 / 3 |
| `response`, one run (s, tt / ss_hot_low) | 36.0 / 34.4 | measured, 56 ns |
| `response` in CI (core-s) | 413 to 432 | 12 runs (rows 6, fault replica_shorted 6) at the cheaper and at the dearer corner's cost |
| `power`, one run (s, tt / ss_hot_low) | 206 / 208 | measured, 401 ns |
| `power` in CI (core-s) | 1,233 to 1,246 | 6 runs (rows 6) at the cheaper and at the dearer corner's cost |
| `mismatch`, one run (s, tt / ss_hot_low) | 12.9 / 11.8 | measured, 26 ns, sample 1 |
| `mismatch` in CI (core-s) | 2,839 to 3,108 | 240 runs (rows 240) at the cheaper and at the dearer corner's cost |
| `op`, one run (s, tt / ss_hot_low) | 0.370 / 0.360 | measured, small-signal, median of 3 |
| `op` in CI (core-s) | 2.16 to 2.22 | 6 runs (rows 6) at the cheaper and at the dearer corner's cost |
| `sparam`, one run (s, tt / ss_hot_low) | 0.360 / 0.350 | measured, small-signal, median of 3 |
| `sparam` in CI (core-s) | 4.20 to 4.32 | 12 runs (rows 6, fault termination_halved_s11 6) at the cheaper and at the dearer corner's cost |
| `video`, one run (s, tt / ss_hot_low) | 6.96 / 6.54 | measured, small-signal, median of 3 |
| `video` in CI (core-s) | 39.2 to 41.8 | 6 runs (rows 6) at the cheaper and at the dearer corner's cost |
| `noise`, one run (s, tt / ss_hot_low) | 0.540 / 0.530 | measured, small-signal, median of 3 |
| `noise` in CI (core-s) | 3.18 to 3.24 | 6 runs (rows 6) at the cheaper and at the dearer corner's cost |
| All benches in CI (core-s) | 4,534 to 4,838 | sum of the rows above |
| All benches on two cores (minutes) | 38 to 40 | the limit is 60 minutes for the whole of CI |
| Rows with no bench | iq_imbalance, iq_phase | not simulated |
| Faults that simulate nothing | termination_halved_lvs | their rebuild and extraction are not counted |

The redesign cut the extracted netlist to 68 MOS fingers, 815 resistors (443 on VSS) and 1817 capacitors, and its step cost on the response deck to 0.48 to 0.52 s/ns, 1.9 to 2.6 times less than before. Against the schematic it is still 3.1 to 3.3 times dearer per ns, where issue 17 aimed at 1.5 times (design review R17-5, a listed miss). Shorting every wire resistor would bring it to 0.32 s/ns and removing the wire capacitors to 0.36 s/ns, so neither the resistors nor the capacitors alone hold the rest.

Without loads each detector now settles as one pole of 5.9 to 7.5 ns, against 26.5 to 32.1 ns before, so the windows shrank: the response to 56 ns, each power level to 50 ns and each mismatch run to 26 ns with its final value fitted (`benches/studies/detector_window/README.md`). With the 0.5 pF loads it would read 14 to 19 ns; the benches carry no loads since this redesign, and a test holds that the loads change no settled value (D31).

All benches together now cost 4,534 to 4,838 core-seconds, 38 to 40 minutes on two cores, against 582 to 626 minutes before. The mismatch bench is about 63 % of it, at 11.8 to 12.9 s a run, where the plan's budget allows about 7.5 s (architecture D30, `doc/ci_time.md`).
