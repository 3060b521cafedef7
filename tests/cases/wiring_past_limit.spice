* drain +0.051 %, gate -2.05 %
.subckt pair_case DA DB GA GB S VSS
C0 DA__p0 VSS 1.00051f
C1 DB__p0 VSS 1f
C2 GA__p0 VSS 0.9795f
C3 GB__p0 VSS 1f
.ends pair_case
