import sys

DEFAULTS = ["mos_tt_mismatch", "27", "1.2", "0.35", "0.012"]
PERIOD = 50e-9

count, cycles, seed = (int(value) for value in sys.argv[1:4])
library, temperature, supply, common_mode, span = sys.argv[4:9] + DEFAULTS[len(sys.argv[4:9]):]
supply, common_mode, span = float(supply), float(common_mode), float(span)
tstop = cycles * PERIOD

subcircuits = """
.subckt strongarm inp inn outp outn clk vdd vss
* The tail PMOS conducts while clkb is low, so the latch evaluates with clk high
xb clk clkb vdd vss inverter
xt s clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
x1 xp inp s vdd sg13_lv_pmos w=4u l=0.6u ng=2
x2 xn inn s vdd sg13_lv_pmos w=4u l=0.6u ng=2
x3 outn outp xp vdd sg13_lv_pmos w=2u l=0.13u ng=1
x4 outp outn xn vdd sg13_lv_pmos w=2u l=0.13u ng=1
x5 outn outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
x6 outp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
x7 outn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
x8 outp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
x9 xp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
x10 xn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
.subckt inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
"""

lines = [
    f"* StrongARM threshold, {count} instances, {cycles} cycles, seed {seed}",
    f".lib cornerMOSlv.lib {library}",
    f".option seed={seed}",
    f".temp {temperature}",
    subcircuits,
    f"vdd vdd 0 {supply}",
    f"vclk clk 0 pulse(0 {supply} 25n 100p 100p 24.8n 50n)",
    f"vcm inn 0 {common_mode}",
    f"vin inp 0 pwl(0 {common_mode - span} {tstop} {common_mode + span})",
]

# INSTANCES
for k in range(count):
    lines.append(f"xc{k} inp inn op{k} on{k} clk vdd 0 strongarm")
    lines.append(f"cl{k}a op{k} 0 5f")
    lines.append(f"cl{k}b on{k} 0 5f")

# CONTROL
lines += [
    ".control",
    "set num_threads=1",
    f"tran 0.1n {tstop}",
    "wrdata comparator_out.txt " + " ".join(f"v(op{k})-v(on{k})" for k in range(count)),
    "rusage totaltime",
    "quit",
    ".endc",
    ".end",
]

with open("comparator.sp", "w") as deck:
    deck.write("\n".join(lines) + "\n")
