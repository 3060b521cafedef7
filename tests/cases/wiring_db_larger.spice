.subckt pair_case DA DB GA GB S VSS
C0 DA__p0 VSS 2f
C1 DB__p0 VSS 3f
C2 GA__p0 VSS 3f
C3 GB__p0 VSS 2f
.ends pair_case
