import math

GAIN = 8
LSB = 16.0

# DETECTOR SIGNAL AT -25 DBM
power = 10 ** (-25 / 10) * 1e-3
responsivity = {"tt": 4700, "ss": 2660}
signal = {corner: value * power * 1e3 for corner, value in responsivity.items()}
print("detector signal at -25 dBm: tt %.2f mV, ss %.2f mV" % (signal["tt"], signal["ss"]))

# rppd segment, w 1 um and l 4 um, from ladder_segment.py
segment_tt, segment_ss, segment_ff = 1097.669, 1217.094, 990.4836
low_amplitude, low_power, high_amplitude = 10 ** (-1 / 20), 10 ** (-1 / 10), 10 ** (1 / 20)

# SS_HOT_LOW FLOOR
for label, lsb in [("LSB 16 mV (span tracks rppd)", LSB),
                   ("LSB with fixed current, res_wcs 125C: %.2f mV" % (LSB * segment_ss / segment_tt), LSB * segment_ss / segment_tt)]:
    for spread, factor in [("nominal detector", 1), ("quad -1 dB (20log)", low_amplitude), ("quad -1 dB (10log)", low_power)]:
        amplified = GAIN * signal["ss"] * factor
        steps = amplified / lsb
        print(f"ss_hot_low G=8, {label}, {spread}: {amplified:.1f} mV = {steps:.2f} LSB -> guaranteed codes {math.floor(steps)}; "
              f"G needed for 4: {4 * lsb / (signal['ss'] * factor):.2f}")

# FF_COLD_HIGH CEILING
# ff/tt square-law ratios at 20u and 80u from square_law.py, device only
for ratio in [1.269, 1.371]:
    strongest = signal["tt"] * ratio * high_amplitude
    for label, lsb in [("LSB 16", LSB),
                       ("fixed current res_bcs -40C LSB %.2f" % (LSB * segment_ff / segment_tt), LSB * segment_ff / segment_tt)]:
        print(f"ff_cold_high (resp. tt x {ratio}) +1 dB detector: {strongest:.1f} mV; {label}: G max for <=15 LSB = {15 * lsb / strongest:.2f}")

# PLAN FIGURES
print("Ut^2 scaling check of the plan figures: 4700/2660 = %.3f, (398.15/300.15)^2 = %.3f; ff by same law: %.0f V/W"
      % (4700 / 2660, (398.15 / 300.15) ** 2, 4700 * (300.15 / 233.15) ** 2))
print("first code at ss, G=8, LSB 16: P = %.2f uW = %.1f dBm" % (2 / 2660 * 1e3, 10 * math.log10(2 / 2660)))

# SINK HEADROOM
# Ideal weak-inversion saturation, 1 - exp(-Vds / Ut) at 125 C
thermal_voltage = 1.380649e-23 * 398.15 / 1.602177e-19
for vds in [0.010, 0.058, 0.1, 0.15]:
    print("Vds %.3f V: weak-inversion sink current fraction %.3f" % (vds, 1 - math.exp(-vds / thermal_voltage)))

# CI TIME
# Measured run times were 15.2 s for 240 cycles of one comparator and 0.38 s for a run of 3 cycles
per_cycle = 15.2 / 240
print("threshold_sigma by ramp (240 cyc): 40 samples %.0f s; x15 comparators %.0f s" % (40 * 15.2, 15 * 40 * 15.2))
print("bisection 10 steps x 0.38 s: 40 samples %.0f s; x15 %.0f s" % (40 * 10 * 0.38, 15 * 40 * 10 * 0.38))
print("missing_codes_mismatch, 64 samples/code (1024 cycles) x 15 comparators x 40 samples: %.1f h (comparators only, schematic)"
      % (1024 * 15 * per_cycle * 40 / 3600))
