* drain +0.049 %, gate -1.95 %
.subckt pair_case DA DB GA GB S VSS
C0 DA__p0 VSS 1.00049f
C1 DB__p0 VSS 1f
C2 GA__p0 VSS 0.9805f
C3 GB__p0 VSS 1f
.ends pair_case
