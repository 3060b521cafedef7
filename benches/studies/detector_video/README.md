# Detector quad: the video bench against an AM transient

The `video` bench (`benches/detector_quad/video.sp`) reads each detector's bandwidth from a small current injected at M1's drain against OUT - REF into 0.5 pF, with every input at rest (design review L18). This study checks that reading against the detector's response to a modulated carrier, on the netlist extracted from the layout, as issue 17 asks at one corner. The test `test_video_bandwidth_against_am_transient` makes the same comparison on the schematic at tt in every CI run.

## Running it

    python benches/studies/detector_video/am.py [--corner tt] [--netlist build/extracted/detector_quad.spice] [OUT]

The extracted netlist must be built first (`signoff extract signoff/detector_quad.toml detector_quad`, or any signoff run of the quad). The script writes into OUT, by default `build/studies/detector_video`, prints one JSON line and leaves it in `OUT/am_<corner>.json`. An error in ngspice's log or a missing figure stops it with a non-zero exit. Its four runs take about 15 minutes of one core on the extracted quad.

## Method

The video bench gives the bandwidth of detector 1, and a probe in the same deck reads its drop at 1 MHz and at that bandwidth, set on a whole number of carrier periods. The AM deck (`tests/cases/detector/small_am.sp`) drives RFIN1 with a 5 GHz carrier of -30 dBm behind 50 ohm, modulated 50 % deep, with 0.5 pF on every OUT and REF, and reads the component of OUT1 - REF1 at the modulation frequency over whole periods after 100 ns. The ratio of the two amplitudes is compared with the ratio of the bench's two drops.

## Result

`PDK=ihp-sg13g2 python benches/studies/detector_video/am.py` on the quad extracted at commit c462775, run in the working tree of commit 0f21058 (whose layout script draws the same GDS) before the study itself was committed:

| Quantity | Value |
|---|---|
| Bandwidths at tt, detectors 1 to 4 (MHz) | 14.35, 14.13, 13.90, 13.66 |
| Modulation frequencies (Hz) | 1,000,000 and 14,367,816 |
| Bench drops at the two (dB) | -0.017 and -3.005 |
| AM amplitudes of OUT1 - REF1 (mV) | 7.451 and 5.239 |
| Ratio, bench / transient | 0.7089 / 0.7030 |
| Difference | -0.072 dB |

The AM transient reads the roll-off at the bench's bandwidth 0.07 dB deeper than the bench, so the bench's bandwidth is within about 2 % of what a modulated carrier sees. A bandwidth off by a factor of 2 either way would show as 2 to 4 dB. The same script on the schematic netlist (`--netlist build/netlist/detector_quad.spice`), after its helpers moved into the test module, read 15.91 MHz for every detector, ratios 0.7087 and 0.7015, and -0.089 dB. Only tt and detector 1 were run.
