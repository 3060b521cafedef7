* DA 4.75 fF, DB 2.75 fF, GA 1.0 fF, GB 0.9 fF; C2 joins two pieces of DA
.subckt pair_case DA DB GA GB S VSS
RDA0 DA DA__p0 5
RDA1 DA__p0 DA__p1 5
RDB0 DB DB__p0 5
RGA0 GA GA__p0 5
RGB0 GB GB__p0 5
RS0 S S__p0 5
C0 DA__p0 DB__p0 1f
C1 DA__p1 GA__p0 0.25f
C2 DA__p0 DA__p1 10f
C3 DA__p1 0 2e-15
C4 DA S__p0 1.5fF
C5 DB__p0 VSS 0.5f
C6 db s 1.25f
C7 GA__p0 GB__p0 400a
C8 GA 0 0.35f
C9 GB VSS 0.3f
C10 GB__p0 S
+ 0.2f
C11 S__p0 VSS 3f
.ends pair_case

* same net names in another cell, which --cell pair_case must leave out
.subckt other_case DA DB GA GB S VSS
C0 DA VSS 2f
C1 DB VSS 1f
C2 GA VSS 1f
C3 GB VSS 1f
.ends other_case
