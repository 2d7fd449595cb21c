* a device of a model that the merge does not know
.subckt cell vdd vss a b g
X0 a g b vdd nokit_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=8u
.ends cell
