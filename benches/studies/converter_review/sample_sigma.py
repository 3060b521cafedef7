import numpy as np

SAMPLES = 40
TRIALS = 200000
LIMIT = 2.0

rng = np.random.default_rng(1)
unit_sigma = rng.normal(size=(TRIALS, SAMPLES)).std(axis=1, ddof=1)

# PASS RATE AGAINST TRUE SIGMA
for sigma in [1.5, 1.6, 1.7, 1.8, 1.9, 2.0]:
    passing = np.mean(unit_sigma * sigma <= LIMIT)
    print(f"true sigma {sigma} mV: P(s<=2 mV) = {passing:.3f}; all 15 comparators pass = {passing ** 15:.3f}")

# SPREAD OF THE READING
print("relative spread of s (1 sigma): %.3f" % unit_sigma.std())
print("95th percentile of s/sigma: %.3f ; 99.66th (=0.95^(1/15)): %.3f"
      % (np.quantile(unit_sigma, 0.95), np.quantile(unit_sigma, 0.95 ** (1 / 15))))
