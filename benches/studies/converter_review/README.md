# Converter review decks

These are the decks and scripts with which the review of `doc/flash_adc.md` showed its findings R1 to R8 (`doc/design_review.rst`). They are kept as the record of that review, and they are not benches of any signed-off cell. Each writes its files into the folder it runs in, so run it from a scratch folder with `PDK=ihp-sg13g2`, `OMP_NUM_THREADS=1` and the kit's `.spiceinit` beside it.

| Script | Shows |
|---|---|
| `sqlaw.py` | square-law coefficient and gm / I_D of one NMOS at 10 uA at tt, ss_hot_low and ff_cold_high (R1) |
| `rppd.py` | one rppd segment, w 1 um and l 4 um, over the resistor corners (R2) |
| `sink.cir` | a 20 uA NMOS mirror's output current against its drain voltage at ss, 125 C, 1.08 V (R3) |
| `mkcmp.py`, `thr.py`, `runcm.sh` | a PMOS-input StrongARM, schematic only, and its threshold sigma over 40 instances against input level and corner (R4, R5) |
| `stat40.py` | spread of a sigma read from 40 samples (R5) |
| `bubble_mc.py` | missing codes of 4000 converters with AND and majority bubble logic (R6) |
| `window.py` | gain window, LSB, sink headroom and CI time arithmetic (R1 to R3, R5, R6) |
