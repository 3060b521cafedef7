# square_law_codes window: codes = signal*G/LSB ; >=4 codes guaranteed only if G*V >= 4*LSB
import math
P=10**(-25/10)*1e-3                       # -25 dBm in W
S={'tt':4700,'ss':2660}
V={k:v*P*1e3 for k,v in S.items()}         # mV at -25 dBm
print('detector signal at -25 dBm: tt %.2f mV, ss %.2f mV'%(V['tt'],V['ss']))
lo20,lo10=10**(-1/20),10**(-1/10); hi20=10**(1/20)
Rt,Rss,Rff=1097.669,1217.094,990.4836      # rppd w=1u l=4u from rppd.py (res_typ 27C, res_wcs 125C, res_bcs -40C)
for lbl,lsb in [('LSB 16 mV (span tracks rppd)',16.0),('LSB with fixed current, res_wcs 125C: %.2f mV'%(16*Rss/Rt),16*Rss/Rt)]:
    for sl,f in [('nominal detector',1),('quad -1 dB (20log)',lo20),('quad -1 dB (10log)',lo10)]:
        x=8*V['ss']*f/lsb
        print(f'ss_hot_low G=8, {lbl}, {sl}: {8*V["ss"]*f:.1f} mV = {x:.2f} LSB -> guaranteed codes {math.floor(x)}; G needed for 4: {4*lsb/(V["ss"]*f):.2f}')
# ff_cold_high ceiling with device-only square-law scaling from sqlaw.py (ff/tt = 1.27..1.37)
for k in [1.269,1.371]:
    vff=V['tt']*k*hi20
    for lbl,lsb in [('LSB 16',16.0),('fixed current res_bcs -40C LSB %.2f'%(16*Rff/Rt),16*Rff/Rt)]:
        print(f'ff_cold_high (resp. tt x {k}) +1 dB detector: {vff:.1f} mV; {lbl}: G max for <=15 LSB = {15*lsb/vff:.2f}')
print('Ut^2 scaling check of the plan figures: 4700/2660 = %.3f, (398.15/300.15)^2 = %.3f; ff by same law: %.0f V/W'%(4700/2660,(398.15/300.15)**2,4700*(300.15/233.15)**2))
print('first code at ss, G=8, LSB 16: P = %.2f uW = %.1f dBm'%(2/2660*1e3, 10*math.log10(2/2660)))
# sink headroom: ideal weak-inversion saturation factor 1-exp(-Vds/Ut) at 125 C
Ut=1.380649e-23*398.15/1.602177e-19
for vds in [0.010,0.058,0.1,0.15]: print('Vds %.3f V: weak-inversion sink current fraction %.3f'%(vds,1-math.exp(-vds/Ut)))
# CI cost, from timings: 240 cycles of one comparator = 15.2 s; 40 instances x 240 cycles = 647 s; 3-cycle run 0.38 s
c=15.2/240
print('threshold_sigma by ramp (240 cyc): 40 samples %.0f s; x15 comparators %.0f s'%(40*15.2,15*40*15.2))
print('bisection 10 steps x 0.38 s: 40 samples %.0f s; x15 %.0f s'%(40*10*0.38,15*40*10*0.38))
print('missing_codes_mismatch, 64 samples/code (1024 cycles) x 15 comparators x 40 samples: %.1f h (comparators only, schematic)'%(1024*15*c*40/3600))
