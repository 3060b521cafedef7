import sys

import numpy as np

PERIOD = 50e-9

cycles = int(sys.argv[1])
span = float(sys.argv[2]) if len(sys.argv) > 2 else 0.012
tstop = cycles * PERIOD

data = np.loadtxt("comparator_out.txt", ndmin=2)
time = data[:, 0]
outputs = data[:, 1::2]

# Each decision is read 45 ns into its period, 20 ns after the clock rises. The threshold
# is the ramp's value at the last decision before the first change.
strobes = np.arange(cycles) * PERIOD + 45e-9
ramp = -span + 2 * span * strobes / tstop
thresholds = []
for k in range(outputs.shape[1]):
    decisions = np.interp(strobes, time, outputs[:, k]) > 0
    flips = np.flatnonzero(np.diff(decisions.astype(int)))
    thresholds.append(ramp[flips[0]] * 1e3 if len(flips) else np.nan)
    if k < 3:
        print("comp", k, "decisions", "".join("1" if decision else "0" for decision in decisions), "flips", len(flips))

# SPREAD
thresholds = np.array(thresholds)
print("thresholds mV:", np.round(thresholds, 2))
found = np.sum(~np.isnan(thresholds))
print("mean %.2f sigma %.2f mV (n=%d)" % (np.nanmean(thresholds), np.nanstd(thresholds, ddof=1), found))
