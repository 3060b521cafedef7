* C1 is a model card's device, whose capacitance the sum cannot read
.subckt pair_case DA DB GA GB S VSS
C0 DA__p0 VSS 1f
C1 DB__p0 VSS cap_model w=1u l=1u
C2 GA__p0 VSS 1f
C3 GB__p0 VSS 1f
.ends pair_case
