.subckt pair vcc gnd a b
X0 a b vcc vcc sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=5u pre_layout=0
Cw0 a b two_fF
.ends pair
