* four fingers of one PMOS, two of them turned round, a dummy and a small capacitor
.subckt pair vcc gnd a b
X0 a b vcc vcc sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=5u pre_layout=0
X1 vcc b a vcc sg13_hv_pmos ad=2p pd=6u as=1p ps=4u w=10u l=5u pre_layout=0
X2 a b vcc vcc sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=5u pre_layout=0
X3 vcc b a vcc sg13_hv_pmos ad=2p pd=6u as=1p ps=4u
+ w=10u l=5u pre_layout=0
X4 a b vcc vcc sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=1u pre_layout=0
X5 vcc vcc vcc vcc sg13_hv_pmos ad=3p pd=20u as=0 ps=0 w=10u l=5u pre_layout=0
X6 b gnd gnd gnd sg13_hv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.45u pre_layout=0
X7 b a gnd rppd l=32u w=1u b=0
X8 gnd gnd gnd rsil l=10u w=10u
Rfloat0 net_1 0 1e15
Cw0 a b 2e-15
Cw1 a gnd 0.05f
Cw2 b gnd 1e-16
.ends pair
