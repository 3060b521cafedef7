import os
import re
import subprocess
import sys

CORNERS = [("tt", "res_typ", 27), ("ss_hot_low", "res_wcs", 125), ("ff_cold_high", "res_bcs", -40)]

for name, library, temperature in CORNERS:
    with open("ladder_segment.sp", "w") as deck:
        deck.write(f"""* rppd ladder segment
.lib cornerRES.lib {library}
.temp {temperature}
v1 a 0 0.1
xr a 0 0 rppd w=1u l=4u
.control
op
print 0.1/(-i(v1))
quit
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "ladder_segment.sp"], capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = re.findall(r"^0\.1/\(-i\(v1\)\) = .*$", result.stdout, re.MULTILINE)
    if result.returncode or not found:
        sys.exit(f"ladder_segment.py: no resistance at {name}\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    print(name, found[-1])
