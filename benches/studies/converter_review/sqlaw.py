# Square-law coefficient of a weak-inversion NMOS at 10 uA vs corner: k2 = (d2I/dVg2)/I  (1/V^2)
# dI_avg = I*k2*a^2/4 for RF amplitude a; responsivity of a CS detector ~ I*R_L*k2 (same RF voltage per watt)
import subprocess, numpy as np, os
corners=[('tt','mos_tt',27,1.2),('ss_hot_low','mos_ss',125,1.08),('ff_cold_high','mos_ff',-40,1.32)]
res={}
for W in ['20u','80u']:
  for name,lib,T,vdd in corners:
    deck=f"""* sqlaw
.lib cornerMOSlv.lib {lib}
.temp {T}
vg g 0 0.3
vd d 0 0.6
x1 d g 0 0 sg13_lv_nmos w={W} l=0.13u ng=4
.control
dc vg 0.1 0.6 0.0005
wrdata sq_{name}_{W}.txt -i(vd)
quit
.endc
.end
"""
    open('sqlaw.cir','w').write(deck)
    subprocess.run(['ngspice','-b','sqlaw.cir'],capture_output=True,env=dict(os.environ,OMP_NUM_THREADS='1'))
    d=np.loadtxt(f'sq_{name}_{W}.txt'); vg=d[:,0]; i=d[:,1]
    j=np.argmin(abs(i-10e-6)); h=vg[1]-vg[0]
    k2=(i[j+4]-2*i[j]+i[j-4])/(4*h)**2/i[j]
    gmI=(i[j+1]-i[j-1])/(2*h)/i[j]
    res[(W,name)]=k2
    print(W,name,'Vg@10uA=%.3f'%vg[j],'gm/I=%.1f /V'%gmI,'k2=(I\'\'/I)=%.0f /V^2'%k2)
  print(W,'ratio tt/ss = %.3f'%(res[(W,'tt')]/res[(W,'ss_hot_low')]),' ff/tt = %.3f'%(res[(W,'ff_cold_high')]/res[(W,'tt')]),' ff/ss = %.3f'%(res[(W,'ff_cold_high')]/res[(W,'ss_hot_low')]))
