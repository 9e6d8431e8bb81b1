* cascode_in, extracted by Magic
.subckt cascode_in in out in_tank_a in_tank_b tank_a tank_b feed supply vcc_feed cbb cbd vbias vcas vgain gnd_rf gnd_feed gnd_sup gnd_cb gnd
X0 supply vcc_feed gnd rsil l=1.2u w=4u
X1 supply gnd_sup cap_cmim l=20u w=20u
X2 in_tank_a in_tank_b cap_cmim l=5.88u w=5.88u
X3 feed damp cap_cmim l=20u w=20u
X4 cbb base_cb gnd rsil l=1.6u w=6u
X5 vcas vgain gnd rppd l=19u w=0.5u b=0
X6 vbias feed gnd rppd l=8u w=1u b=0
X7 cbd gnd_cb cap_cmim l=20u w=20u
X8 cbd vcas gnd rppd l=2u w=1u b=0
X9 gnd_feed damp gnd rsil l=0.5u w=2u
X10 vgain gnd_cb cap_cmim l=20u w=20u
X11 vgain steer gnd rsil l=1.6u w=6u
X12 tank_a tank_b cap_cmim l=7.01u w=7.01u
Xqcb out base_cb mid gnd npn13g2 nx=4
Xqg supply steer mid gnd npn13g2 nx=1
Xqce mid in gnd_rf gnd npn13g2 nx=4
Cw0 base_cb cbb 3.4796e-16
Cw1 base_cb cbd 6.643e-17
Cw2 base_cb gnd 1.26026e-15
Cw3 base_cb gnd_cb 6.63e-18
Cw4 base_cb mid 1.03722e-15
Cw5 base_cb net_6_305_15_15 2.0697e-16
Cw6 base_cb out 6.9e-17
Cw7 base_cb steer 1.764e-17
Cw8 base_cb vgain 4.62e-18
Cw9 cbb cbd 5.3161e-16
Cw10 cbb gnd 2.09508e-15
Cw11 cbb gnd_cb 9.2585e-16
Cw12 cbb mid 1.2661e-16
Cw13 cbb net_6_305_15_15 4.1964e-16
Cw14 cbb vgain 6.965e-17
Cw15 cbd gnd 3.40271e-15
Cw16 cbd gnd_cb 2.01736e-15
Cw17 cbd mid 5.135e-17
Cw18 cbd net_19_81_40_88 8.764e-17
Cw19 cbd net_23_85_41_13 1.494e-17
Cw20 cbd net_6_305_15_15 2.864e-17
Cw21 cbd vcas 3.469e-17
Cw22 cbd vgain 1.37581e-15
Cw23 damp feed 1.41984e-15
Cw24 damp gnd 5.73447e-15
Cw25 damp gnd_feed 1.2687e-16
Cw26 damp gnd_sup 1.10425e-15
Cw27 damp in_tank_a 2.219e-17
Cw28 damp in_tank_b 3.6878e-16
Cw29 damp net_57_11_17_86 6.267e-17
Cw30 damp supply 7.619e-17
Cw31 damp tank_a 2.903e-17
Cw32 damp tank_b 4.2764e-16
Cw33 feed gnd 3.27255e-15
Cw34 feed gnd_feed 3.74e-18
Cw35 feed gnd_sup 7.944e-17
Cw36 feed in_tank_a 2.3286e-16
Cw37 feed in_tank_b 4.148e-17
Cw38 feed net_51_93_18_56 1.485e-16
Cw39 feed net_57_11_17_86 1.391e-17
Cw40 feed supply 8.4205e-16
Cw41 feed tank_a 2.8739e-16
Cw42 feed tank_b 3.493e-17
Cw43 gnd gnd_cb 9.27278e-15
Cw44 gnd gnd_feed 2.7701e-16
Cw45 gnd gnd_rf 2.82464e-15
Cw46 gnd gnd_sup 4.55947e-15
Cw47 gnd in 9.3226e-16
Cw48 gnd in_tank_a 4.2167e-16
Cw49 gnd in_tank_b 7.9957e-16
Cw50 gnd mid 2.73889e-15
Cw51 gnd net_16_78_15_15 9.7611e-16
Cw52 gnd net_18_77_4_98 5.2657e-16
Cw53 gnd net_19_81_40_88 3.5301e-16
Cw54 gnd net_23_85_41_13 2.52302e-15
Cw55 gnd net_51_93_18_56 1.41148e-15
Cw56 gnd net_57_11_17_86 1.3108e-16
Cw57 gnd net_6_305_15_15 9.7611e-16
Cw58 gnd out 2.55064e-15
Cw59 gnd steer 9.85e-16
Cw60 gnd supply 4.3123e-15
Cw61 gnd tank_a 5.6136e-16
Cw62 gnd tank_b 1.01899e-15
Cw63 gnd vbias 1.8625e-16
Cw64 gnd vcas 3.6764e-16
Cw65 gnd vcc_feed 5.0102e-16
Cw66 gnd vgain 6.11097e-15
Cw67 gnd_cb gnd_sup 2.3e-16
Cw68 gnd_cb mid 2.823e-17
Cw69 gnd_cb net_19_81_40_88 9.73e-18
Cw70 gnd_cb net_23_85_41_13 6.403e-17
Cw71 gnd_cb net_51_93_18_56 1.527e-17
Cw72 gnd_cb supply 1.294e-17
Cw73 gnd_cb vbias 1.2e-18
Cw74 gnd_cb vcas 1.473e-17
Cw75 gnd_cb vgain 3.10416e-15
Cw76 gnd_feed net_57_11_17_86 3.828e-17
Cw77 gnd_rf in 1.02103e-15
Cw78 gnd_rf mid 2.59348e-15
Cw79 gnd_rf out 1.1124e-16
Cw80 gnd_sup mid 1.037e-17
Cw81 gnd_sup net_18_77_4_98 1.008e-17
Cw82 gnd_sup steer 9.35e-18
Cw83 gnd_sup supply 1.54428e-15
Cw84 gnd_sup vcc_feed 3.87e-18
Cw85 gnd_sup vgain 1.1999e-16
Cw86 in mid 6.736e-17
Cw87 in_tank_a in_tank_b 3.1464e-16
Cw88 in_tank_a tank_a 1.8942e-16
Cw89 in_tank_a tank_b 1.205e-17
Cw90 in_tank_b tank_a 1.952e-17
Cw91 in_tank_b tank_b 1.8621e-16
Cw92 mid net_16_78_15_15 2.833e-17
Cw93 mid net_18_77_4_98 9.38e-18
Cw94 mid net_6_305_15_15 4.386e-17
Cw95 mid out 1.19727e-15
Cw96 mid steer 3.3492e-16
Cw97 mid supply 2.7436e-16
Cw98 mid vcc_feed 1.76e-18
Cw99 mid vgain 1.696e-16
Cw100 net_16_78_15_15 net_6_305_15_15 4.21e-18
Cw101 net_16_78_15_15 steer 2.0559e-16
Cw102 net_16_78_15_15 vgain 4.8105e-16
Cw103 net_18_77_4_98 out 9.958e-17
Cw104 net_18_77_4_98 supply 1.339e-16
Cw105 net_18_77_4_98 vcc_feed 1.2411e-16
Cw106 net_19_81_40_88 vcas 3.256e-17
Cw107 net_23_85_41_13 vcas 1.902e-17
Cw108 net_23_85_41_13 vgain 9.714e-17
Cw109 net_51_93_18_56 vbias 3.892e-17
Cw110 net_51_93_18_56 vgain 1.104e-17
Cw111 net_6_305_15_15 vgain 1.067e-17
Cw112 out supply 6e-17
Cw113 out vcc_feed 3.48e-17
Cw114 out vgain 1.923e-17
Cw115 steer supply 3.718e-17
Cw116 steer vgain 2.5443e-16
Cw117 supply vcc_feed 9.632e-17
Cw118 supply vgain 6.9749e-16
Cw119 tank_a tank_b 4.1188e-16
Rfloat0 net_16_78_15_15 0 1e15
Rfloat1 net_18_77_4_98 0 1e15
Rfloat2 net_19_81_40_88 0 1e15
Rfloat3 net_23_85_41_13 0 1e15
Rfloat4 net_51_93_18_56 0 1e15
Rfloat5 net_57_11_17_86 0 1e15
Rfloat6 net_6_305_15_15 0 1e15
.ends cascode_in
