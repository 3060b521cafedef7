# PMOS-input StrongARM (schematic, no parasitics) threshold by slow differential ramp at 20 MHz clock.
# usage: python3 mkcmp.py NCOMP NCYC SEED  -> writes cmp.cir
import sys
n=int(sys.argv[1]); ncyc=int(sys.argv[2]); seed=int(sys.argv[3])
lib=sys.argv[4] if len(sys.argv)>4 else 'mos_tt_mismatch'; temp=sys.argv[5] if len(sys.argv)>5 else '27'; vdd=float(sys.argv[6]) if len(sys.argv)>6 else 1.2; cm=float(sys.argv[7]) if len(sys.argv)>7 else 0.35; sp=float(sys.argv[8]) if len(sys.argv)>8 else 0.012
T=50e-9; tstop=ncyc*T
sub="""
.subckt sa inp inn outp outn clk vdd vss
* clk high = evaluate ; tail PMOS on when clkb low
xb clk clkb vdd vss inv1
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
.subckt inv1 a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
"""
lines=[f"* strongarm threshold bench n={n} ncyc={ncyc} seed={seed}",
".lib cornerMOSlv.lib "+lib,".option seed=%d"%seed,".temp "+temp,sub,
f"vdd vdd 0 {vdd}",f"vclk clk 0 pulse(0 {vdd} 25n 100p 100p 24.8n 50n)",
f"vcm inn 0 {cm}",
# ramp from -12 mV to +12 mV differential over the run
f"vin inp 0 pwl(0 {cm-sp} {tstop} {cm+sp})"]
for k in range(n):
    lines.append(f"xc{k} inp inn op{k} on{k} clk vdd 0 sa")
    lines.append(f"cl{k}a op{k} 0 5f"); lines.append(f"cl{k}b on{k} 0 5f")
lines += [".control","set num_threads=1",f"tran 0.1n {tstop}",
 "wrdata cmp_out.txt "+" ".join(f"v(op{k})-v(on{k})" for k in range(n)),
 "rusage totaltime","quit",".endc",".end"]
open('cmp.cir','w').write("\n".join(lines)+"\n")
