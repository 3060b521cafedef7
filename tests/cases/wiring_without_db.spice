* DB has a piece but no capacitor to another net
.subckt pair_case DA DB GA GB S VSS
RDB0 DB DB__p0 5
C0 DA__p0 VSS 1f
C1 DB DB__p0 1f
C2 GA__p0 VSS 1f
C3 GB__p0 VSS 1f
.ends pair_case
