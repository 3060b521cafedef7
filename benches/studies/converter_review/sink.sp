* ladder bottom current sink headroom: NMOS mirror 20 uA, W=4u L=1u, ss 125C
.lib cornerMOSlv.lib mos_ss
.temp 125
iref vdd gref 20u
vdd vdd 0 1.08
x1 gref gref 0 0 sg13_lv_nmos w=4u l=1u ng=1
x2 d gref 0 0 sg13_lv_nmos w=4u l=1u ng=1
vd d 0 0.3
.control
op
print v(gref)
dc vd 0.01 0.4 0.001
let iout=i(vd)
meas dc i10 find iout at=0.010
meas dc i58 find iout at=0.058
meas dc i100 find iout at=0.100
meas dc i200 find iout at=0.2
meas dc i300 find iout at=0.3
quit
.endc
.end
