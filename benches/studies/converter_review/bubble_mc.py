# Monte Carlo of missing codes for a 4-bit flash with threshold sigma s (mV), LSB 16 mV,
# two readings of "three-input bubble correction":
#  (A) majority: c_k = maj(t_{k-1}, t_k, t_{k+1}) on raw thermometer, then one-hot h_k = c_k & ~c_{k+1}, code = index
#  (B) 3-input one-hot AND: h_k = t_{k-1} & t_k & ~t_{k+1}  (t_0 = 1, t_16 = 0)
# ramp with S samples per code over full scale; count converters with >=1 missing code
import numpy as np
rng=np.random.default_rng(12345)
LSB=16.0; N=15
def codes(th,vin,mode):
    t=(vin[:,None]>th[None,:]).astype(int)               # samples x 15
    tp=np.hstack([np.ones((len(vin),1),int),t,np.zeros((len(vin),1),int)])  # t_0..t_16
    if mode=='A':
        c=((tp[:,:-2]+tp[:,1:-1]+tp[:,2:])>=2).astype(int)
        cp=np.hstack([np.ones((len(vin),1),int),c,np.zeros((len(vin),1),int)])
        h=cp[:,:-1]&(1-cp[:,1:])                          # h_0..h_15
    else:
        h=np.zeros((len(vin),16),int)
        for k in range(16):
            km1=tp[:,k-1] if k>=1 else np.ones(len(vin),int)
            h[:,k]=km1&tp[:,k]&(1-tp[:,k+1])
    # one-hot to binary (OR encoder): multiple hot lines OR together
    b=np.zeros(len(vin),int)
    for k in range(16):
        b|=np.where(h[:,k]==1,k,0)
    return b
def run(s,S,mode,nconv=4000):
    vin=np.arange(-LSB, 16*LSB+LSB, LSB/S)+ LSB/(2*S)
    bad=0
    for _ in range(nconv):
        th=(np.arange(1,16)*LSB)+rng.normal(0,s,15)
        c=codes(th,vin,mode)
        if len(set(range(16))-set(c))>0: bad+=1
    return bad/nconv
ideal=np.arange(1,16)*16.0
for mode in 'AB':
    for s in [5.5,2.0]:
        for S in [4,64]:
            print(f'mode {mode} sigma {s} mV, {S} samples/code: fraction of converters with a missing code = {run(s,S,mode):.4f}')
# analytic: P(any neighbour swap) with sigma 5.5
from math import erfc,sqrt
q=lambda x:0.5*erfc(x/sqrt(2))
for s in [5.5,2.0]:
    p=q(16/(s*sqrt(2))); print('sigma',s,'P(swap) per pair %.4g'%p,' 1-(1-p)^14 = %.4g'%(1-(1-p)**14))
