# sample sigma from n=40 mismatch samples vs true sigma: chance a 2 mV limit is passed (numpy Monte Carlo, 200k trials)
import numpy as np
rng=np.random.default_rng(1); n=40; M=200000
z=rng.normal(size=(M,n)); s1=z.std(axis=1,ddof=1)   # sample sigma for true sigma 1
for sig in [1.5,1.6,1.7,1.8,1.9,2.0]:
    p=np.mean(s1*sig<=2.0)
    print(f'true sigma {sig} mV: P(s<=2 mV) = {p:.3f}; all 15 comparators pass = {p**15:.3f}')
print('relative spread of s (1 sigma): %.3f'%s1.std())
print('95th percentile of s/sigma: %.3f ; 99.66th (=0.95^(1/15)): %.3f'%(np.quantile(s1,0.95),np.quantile(s1,0.95**(1/15))))
