# Converter review decks

These decks and scripts are the record of the review of the converter rules in `doc/flash_adc.md`, which showed findings R1 to R8 of `doc/design_review.rst`. They simulate the review's own comparator, mirror and resistor, schematic only, or work the arithmetic behind a finding. They are not benches of any signed-off cell. The design review cites them at commit 360f89e, under the shorter names they had then.

## Running

```
bash benches/studies/converter_review/run.sh [FOLDER]
```

The runner works from any folder and writes into FOLDER, by default `build/studies/converter_review` under the project root. It sets `PDK=ihp-sg13g2` and one thread a run, takes the kit from `PDK_ROOT` (default `/opt/pdk`) and copies the kit's `.spiceinit` beside the decks, which name their model libraries through its source path. Each script prints its results under a header line, and the runner stops with a non-zero exit as soon as a simulation or a script fails. A run takes about 27 minutes, most of it in the four corners of the comparator sweep. At an input level of 0.10 V the ramp of ±12 mV misses some thresholds, so its sigma covers fewer than 40 instances, as the n on its line shows.

| Script | Shows |
|---|---|
| `square_law.py` | square-law coefficient and gm / I_D of a 20 um and an 80 um NMOS at 10 uA at tt, ss_hot_low and ff_cold_high (R1) |
| `ladder_segment.py` | one rppd segment, w 1 um and l 4 um, over the resistor corners (R2) |
| `sink.sp` | a 20 uA NMOS mirror's output current against its drain voltage at ss, 125 C, 1.08 V (R3) |
| `make_comparator.py`, `threshold.py` | a PMOS-input StrongARM and its threshold sigma over 40 instances against input level and corner (R4, R5) |
| `sample_sigma.py` | spread of a sigma read from 40 samples (R5) |
| `bubble_correction.py` | missing codes of 4000 converters with majority (mode A) and AND (mode B) bubble logic (R6) |
| `gain_window.py` | gain window, LSB, sink headroom and CI time arithmetic (R1 to R3, R5, R6) |
