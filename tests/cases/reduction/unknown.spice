.subckt pair vcc gnd a b
X0 a b vcc vcc sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=5u pre_layout=0
M1 a b vcc vcc pmos w=1u l=1u
.ends pair
