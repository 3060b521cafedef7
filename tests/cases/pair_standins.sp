* Stand-in pairs for the pair_dc bench: linear transconductors with a known
* input offset, and a resistor that gives the source node its voltage.
.subckt pair_small da db ga gb s vss
ba da s i = 10u + 50u * (v(ga, gb) - offset_small)
bb db s i = 10u - 50u * (v(ga, gb) - offset_small)
rs s vss 1k
.ends
.subckt pair_medium da db ga gb s vss
ba da s i = 20u + 100u * (v(ga, gb) - offset_medium)
bb db s i = 20u - 100u * (v(ga, gb) - offset_medium)
rs s vss 1k
.ends
.subckt pair_large da db ga gb s vdd vss
ba s da i = 10u - 50u * (v(ga, gb) - offset_large)
bb s db i = 10u + 50u * (v(ga, gb) - offset_large)
rs s vdd 1k
.ends
