from math import erfc, sqrt

import numpy as np

LSB = 16.0
CODES = 16

rng = np.random.default_rng(12345)


def codes(thresholds, inputs, logic):
    rows = len(inputs)
    high, low = np.ones((rows, 1), int), np.zeros((rows, 1), int)
    thermometer = np.hstack([high, (inputs[:, None] > thresholds[None, :]).astype(int), low])

    # A, majority of three neighbours, then one-hot
    if logic == "A":
        corrected = (thermometer[:, :-2] + thermometer[:, 1:-1] + thermometer[:, 2:] >= 2).astype(int)
        corrected = np.hstack([high, corrected, low])
        hot = corrected[:, :-1] & (1 - corrected[:, 1:])

    # B, three-input AND of t(k-1), t(k) and not t(k+1)
    else:
        hot = np.zeros((rows, CODES), int)
        for k in range(CODES):
            below = thermometer[:, k - 1] if k >= 1 else np.ones(rows, int)
            hot[:, k] = below & thermometer[:, k] & (1 - thermometer[:, k + 1])

    # OR encoder, where several hot lines merge their codes
    code = np.zeros(rows, int)
    for k in range(CODES):
        code |= np.where(hot[:, k] == 1, k, 0)
    return code


def missing_fraction(sigma, steps, logic, converters=4000):
    inputs = np.arange(-LSB, 16 * LSB + LSB, LSB / steps) + LSB / (2 * steps)
    missing = 0
    for _ in range(converters):
        thresholds = np.arange(1, CODES) * LSB + rng.normal(0, sigma, CODES - 1)
        if set(range(CODES)) - set(codes(thresholds, inputs, logic)):
            missing += 1
    return missing / converters


# RAMP
for logic in "AB":
    for sigma in [5.5, 2.0]:
        for steps in [4, 64]:
            fraction = missing_fraction(sigma, steps, logic)
            print(f"mode {logic} sigma {sigma} mV, {steps} samples/code: fraction of converters with a missing code = {fraction:.4f}")

# NEIGHBOUR SWAP
for sigma in [5.5, 2.0]:
    swap = 0.5 * erfc(16 / (sigma * sqrt(2)) / sqrt(2))
    print("sigma", sigma, "P(swap) per pair %.4g" % swap, " 1-(1-p)^14 = %.4g" % (1 - (1 - swap) ** 14))
