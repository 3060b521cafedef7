import os
import subprocess
import sys

import numpy as np

CORNERS = [("tt", "mos_tt", 27), ("ss_hot_low", "mos_ss", 125), ("ff_cold_high", "mos_ff", -40)]


def simulate(deck, output):
    with open("square_law.sp", "w") as file:
        file.write(deck)
    if os.path.exists(output):
        os.remove(output)
    result = subprocess.run(["ngspice", "-b", "square_law.sp"], capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    if result.returncode or not os.path.exists(output):
        sys.exit(f"square_law.py: ngspice failed or wrote no {output}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")


coefficients = {}
for width in ["20u", "80u"]:
    for name, library, temperature in CORNERS:
        output = f"square_law_{name}_{width}.txt"
        simulate(f"""* square law
.lib cornerMOSlv.lib {library}
.temp {temperature}
vg g 0 0.3
vd d 0 0.6
x1 d g 0 0 sg13_lv_nmos w={width} l=0.13u ng=4
.control
dc vg 0.1 0.6 0.0005
wrdata {output} -i(vd)
quit
.endc
.end
""", output)

        # A detector's rectified current is I k2 a^2 / 4 for an RF amplitude a, so at the same
        # RF voltage per watt its responsivity scales with k2 = I'' / I (1/V^2).
        data = np.loadtxt(output)
        gate, current = data[:, 0], data[:, 1]
        j = np.argmin(abs(current - 10e-6))
        step = gate[1] - gate[0]
        k2 = (current[j + 4] - 2 * current[j] + current[j - 4]) / (4 * step) ** 2 / current[j]
        gm_over_id = (current[j + 1] - current[j - 1]) / (2 * step) / current[j]
        coefficients[(width, name)] = k2
        print(width, name, "Vg@10uA=%.3f" % gate[j], "gm/I=%.1f /V" % gm_over_id, "k2=(I''/I)=%.0f /V^2" % k2)

    tt, ss, ff = (coefficients[(width, name)] for name, _, _ in CORNERS)
    print(width, "ratio tt/ss = %.3f" % (tt / ss), " ff/tt = %.3f" % (ff / tt), " ff/ss = %.3f" % (ff / ss))
