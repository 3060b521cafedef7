# read cmp_out.txt; decision at 45 ns into each period (clock high 25..50 ns); threshold = ramp value at first flip
import numpy as np, sys
sp=float(sys.argv[3]) if len(sys.argv)>3 else 0.012
ncyc=int(sys.argv[1]); n=int(sys.argv[2]); T=50e-9; tstop=ncyc*T
d=np.loadtxt('cmp_out.txt'); t=d[:,0]; cols=d[:,1::2]
ts=np.arange(ncyc)*T+45e-9
thr=[]
for k in range(n):
    v=np.interp(ts,t,cols[:,k]); dec=v>0
    vin=-sp+2*sp*ts/tstop
    f=np.where(np.diff(dec.astype(int))!=0)[0]
    thr.append(vin[f[0]]*1e3 if len(f) else np.nan)
    if k<3: print('comp',k,'decisions',''.join('1' if x else '0' for x in dec),'flips',len(f))
thr=np.array(thr); print('thresholds mV:',np.round(thr,2)); print('mean %.2f sigma %.2f mV (n=%d)'%(np.nanmean(thr),np.nanstd(thr,ddof=1),np.sum(~np.isnan(thr))))
