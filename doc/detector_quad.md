<!-- Written by an earlier modcellkit/views/detector.py (make detector-doc) from its sizing and one signoff run, except the paragraph under "Schematic figures", which was changed since to give the extracted quad's worst noise and spread. -->

# Detector quad

The quad holds four square-law detectors for the six-port receiver, with a replica beside each and one shared bias. Each detector couples its 50 ohm input through CC onto the gate of M1, an sg13_lv_nmos in weak inversion whose gate rectifies the RF, so that its drain current rises with input power and its drain falls on the load RL. The replica M1R is the same device on the same bias with no RF, and followers SF and SFR drive OUT and REF. The detected signal is OUT - REF, which falls with input power, and every responsivity is read as -Delta(V(OUT) - V(REF)) / P from the zero-drive value of the same run.

| Element | Device | Size | Role |
|---|---|---|---|
| RT | rppd | 10.0 um x 1.66 um | 50 ohm termination, RFIN to VSS |
| CC | cap_cmim | 26.0 um x 26.0 um | couples RF to the gate, bottom plate on RFIN |
| RG, RGR | rhigh | 0.5 um x 1.0 um | gate feeds from VB |
| M1, M1R, MB | sg13_lv_nmos | 6 fingers of 5.0 um, L 1.0 um | square-law device, replica, bias diode |
| RL, RLR, RB | rhigh | 0.5 um x 83.1 um | drain loads, bias resistor |
| MS | sg13_lv_nmos | 0.5 um, L 4.0 um | holds MB's drain one VGS above VB |
| SF, SFR | sg13_lv_nmos | 2 fingers of 2.0 um, L 1.0 um | followers onto OUT and REF |
| MN and its sinks | sg13_lv_nmos | 2.0 um, L 4.0 um | follower and MS current sinks |
| RBN | rhigh | 0.5 um x 177.6 um | reference of the follower current |

| Port | Direction | Notes |
|---|---|---|
| RFIN1 to RFIN4 | in | 50 ohm RF inputs |
| OUT1 to OUT4 | out | detector outputs, fall with input power |
| REF1 to REF4 | out | replica outputs |
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |

MB mirrors into every M1 and M1R at 1:1. A plain diode would sit at VDS = VB (0.04 to 0.26 V) while M1 sits near 0.5 to 0.8 V, and the sizing code finds that M1 would then carry 1.568 to 2.408 times MB's current. MS therefore lifts MB's drain one VGS above VB, and RB is RL's resistor, so MB and M1 carry one current at one drain voltage, VDD - I RL. RL and RB are the same rhigh, so I_D times RL is (VDD - V(X)) times a resistor ratio, and rhigh's spread cancels in the drain drop.

M1 is simulated as the plain sg13_lv_nmos (rfmode 0), the device our standard nmos layout extracts to. On the sized quad the kit's RF model (rfmode 1, with NQS and gate resistance) read 5.3 % more at tt and -40 dBm (6473 against 6150 V/W, `benches/studies/detector_window`, run at commit 5c011cc), so the benches under-read by about that much if it is the closer model.

## Sizing

`modcellkit/sizing/detector.py` (`make sizing`) writes `blocks/detector_quad.json`. It reads the rhigh and rppd resistances, the drain current of M1, MS and the sink device against VGS, M1's output conductance and gate capacitance, the coupling capacitance and the follower's gain from small ngspice runs of the kit's models at every locked corner. RL and RBN are chosen for 2.005 uA in M1 and 1.5 uA in each follower at tt, and RT for 50 ohm. The responsivity is gm' / 4 times the gate amplitude squared on RL || rds through the follower, with gm' the model's own second derivative and the gate amplitude from the input network at 5 GHz, and the current per detector is two M1 currents, two follower currents and a quarter of the bias. The table sets each prediction against the schematic run below, the worst detector where a bench prints four.

| Figure | tt | ss_hot_low | ff_cold_high | ss_cold_low | ff_hot_low | ff_hot_high |
|---|---|---|---|---|---|---|
| Current per detector (uA), predicted / simulated | 8.26 / 8.322 | 7.03 / 7.327 | 11.16 / 11.19 | 6.18 / 6.115 | 8.68 / 9.449 | 16.69 / 18.23 |
| Responsivity at -40 dBm (V/W), predicted / simulated | 6149 / 6150 | 3404 / 3521 | 9504 / 9449 | 6079 / 6028 | 3791 / 3816 | 3011 / 3005 |
| S11 at 5 GHz (dB), predicted / simulated | -24.9 / -25.27 | -23.1 / -23.25 | -22.4 / -22.57 | -23.2 / -23.33 | -22.4 / -22.49 | -21.8 / -21.71 |
| Video bandwidth (MHz), predicted / simulated | 8.5 / 11.56 | 6.9 / 8.409 | 11.2 / 16.83 | 9.1 / 12.83 | 7.4 / 9.099 | 12.8 / 15.41 |
| Flatness (dB), predicted / simulated | 0.128 / 0.1034 | 0.083 / 0.06006 | 0.173 / 0.175 | 0.203 / 0.0653 | 0.077 / 0.1082 | 0.055 / 0.06566 |
| Spread against the quad mean, 3 sigma (dB), predicted / simulated worst detector | 0.259 / 0.1612 | 0.246 / 0.1671 | 0.252 / 0.1327 | 0.417 / 0.333 | 0.215 / 0.1618 | 0.202 / 0.152 |

## Schematic figures

Every figure below comes from `signoff run signoff/detector_quad.toml` at commit 7545e33, whose verdict was SIGNOFF OPEN. That run is of the schematic of the quad before its cascodes and isolation shields, so these figures, and the output levels below, do not describe the shipped quad. Where a bench prints one figure per detector the worst of the four is shown. After extraction its output noise at 1 MHz reaches 341.9 nV/sqrt(Hz) (ff_cold_high) and its spread bounds reach -0.577 to +0.606 dB (ss_cold_low) (`signoff run signoff/detector_quad.toml` at commit 3851f14).

| Row (limit) | tt | ss_hot_low | ff_cold_high | ss_cold_low | ff_hot_low | ff_hot_high |
|---|---|---|---|---|---|---|
| Responsivity at -40 dBm (V/W) (>= 1000) | 6150 | 3521 | 9449 | 6028 | 3816 | 3005 |
| Flatness, -60 to -25 dBm (dB) (<= 1) | 0.1034 | 0.06006 | 0.175 | 0.0653 | 0.1082 | 0.06566 |
| S11 at 5 GHz (dB) (<= -10) | -25.27 | -23.25 | -22.57 | -23.33 | -22.49 | -21.71 |
| Video bandwidth into 0.5 pF (MHz) (>= 2) | 11.56 | 8.409 | 16.83 | 12.83 | 9.099 | 15.41 |
| Current per detector (uA) (<= 25) | 8.322 | 7.327 | 11.19 | 6.115 | 9.449 | 18.23 |
| Output noise at 1 MHz (nV/sqrt(Hz)), stretch (none) | 230.1 | 215.9 | 233.4 | 178 | 216.8 | 188.6 |
| Spread of detector 1 against the quad mean, mean less and plus 3 sigma of 40 samples (dB) (within -1 to 1) | -0.144 to +0.129 | -0.157 to +0.141 | -0.120 to +0.109 | -0.333 to +0.305 | -0.162 to +0.148 | -0.152 to +0.144 |
| Spread of detector 2 against the quad mean, mean less and plus 3 sigma of 40 samples (dB) (within -1 to 1) | -0.121 to +0.119 | -0.133 to +0.132 | -0.094 to +0.091 | -0.313 to +0.313 | -0.124 to +0.127 | -0.122 to +0.117 |
| Spread of detector 3 against the quad mean, mean less and plus 3 sigma of 40 samples (dB) (within -1 to 1) | -0.146 to +0.143 | -0.163 to +0.158 | -0.118 to +0.111 | -0.287 to +0.294 | -0.112 to +0.104 | -0.123 to +0.113 |
| Spread of detector 4 against the quad mean, mean less and plus 3 sigma of 40 samples (dB) (within -1 to 1) | -0.142 to +0.161 | -0.147 to +0.167 | -0.113 to +0.133 | -0.310 to +0.328 | -0.097 to +0.116 | -0.107 to +0.130 |

## Output levels

The converter takes its input range from these levels (doc/flash_adc.md). They come from the `op` bench of the same run.

| Corner | OUT (V) | REF (V) |
|---|---|---|
| tt | 0.370 to 0.370 | 0.370 to 0.370 |
| ss_hot_low | 0.345 to 0.345 | 0.345 to 0.345 |
| ff_cold_high | 0.371 to 0.371 | 0.371 to 0.371 |
| ss_cold_low | 0.416 to 0.416 | 0.416 to 0.416 |
| ff_hot_low | 0.215 to 0.215 | 0.215 to 0.215 |
| ff_hot_high | 0.313 to 0.313 | 0.313 to 0.313 |

## Studies

- **Transient windows.** The response bench averages up to 145 ns after the RF starts and each power level lasts 140 ns, because the hot corners at low supply settled to 0.1 % only after 119 to 131 ns on the first sizes of the quad (`benches/studies/detector_window`, `settling.sh` at commit cdfe624). The RF starts at the peak of its sine, since a sine from zero pushes the shared VB off for over 150 ns.
- **Short mismatch window (D17).** The mismatch bench stops 55 ns after the RF starts. Against runs to 251 ns on the same 40 seeds, each detector's 3 sigma agreed within 0.0173 dB at ss_hot_low and 0.0038 dB at ss_cold_low (`run.sh` at commit 5c011cc), against the 0.05 dB allowed. The other corners settle faster and were not compared on these sizes.
- **RF on VB.** At 5 GHz VB carries about 8 % of a gate's RF (v(VB) / v(G1) = 0.056 - j0.062 at tt), because RG is 3.56 kohm at tt and VB is held only by the gate capacitance of nine devices. It reaches the other detectors' gates through their RG, about 1 % in amplitude, and the replicas. The response bench drives all four inputs alike and does not show it, and the receiver bench of milestone 0.3 is where input-to-input coupling is judged.
