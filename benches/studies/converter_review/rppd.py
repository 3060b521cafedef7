# ladder segment resistance vs corner: rppd w=1u l=4u, 1 V across, pins (1 2 bn)
import subprocess, os
for name,lib,T in [('tt','res_typ',27),('ss_hot_low','res_wcs',125),('ff_cold_high','res_bcs',-40)]:
    deck=f"""* rppd
.lib cornerRES.lib {lib}
.temp {T}
v1 a 0 0.1
xr a 0 0 rppd w=1u l=4u
.control
op
print 0.1/(-i(v1))
quit
.endc
.end
"""
    open('rppd.cir','w').write(deck)
    o=subprocess.run(['ngspice','-b','rppd.cir'],capture_output=True,text=True,env=dict(os.environ,OMP_NUM_THREADS='1')).stdout
    print(name,[l for l in o.splitlines() if '0.1/' in l or '=' in l][-1:])
