* cascode, extracted by Magic
.subckt cascode in out tank_a tank_b feed supply vcc_feed cbb cbd vbias vcas vgain gnd_rf gnd_feed gnd_sup gnd_cb gnd
X0 vbias feed gnd rppd l=8u w=1u b=0
X1 gnd_feed damp gnd rsil l=0.5u w=2u
X2 supply vcc_feed gnd rsil l=1.2u w=4u
X3 tank_a tank_b cap_cmim l=7.01u w=7.01u
X4 cbb base_cb gnd rsil l=1.6u w=6u
X5 vcas vgain gnd rppd l=19u w=0.5u b=0
X6 cbd gnd_cb cap_cmim l=20u w=20u
X7 cbd vcas gnd rppd l=2u w=1u b=0
X8 supply gnd_sup cap_cmim l=20u w=20u
X9 feed damp cap_cmim l=20u w=20u
X10 vgain gnd_cb cap_cmim l=20u w=20u
X11 vgain steer gnd rsil l=1.6u w=6u
Xqcb out base_cb mid gnd npn13g2 nx=4
Xqg supply steer mid gnd npn13g2 nx=4
Xqce mid in gnd_rf gnd npn13g2 nx=4
Cw0 base_cb cbb 3.4796e-16
Cw1 base_cb cbd 6.643e-17
Cw2 base_cb gnd 1.2615e-15
Cw3 base_cb gnd_cb 6.63e-18
Cw4 base_cb mid 1.03722e-15
Cw5 base_cb net_6_305_15_15 2.0697e-16
Cw6 base_cb out 6.9e-17
Cw7 base_cb steer 1.663e-17
Cw8 base_cb vgain 1.11e-18
Cw9 cbb cbd 5.3161e-16
Cw10 cbb gnd 2.12473e-15
Cw11 cbb gnd_cb 9.2585e-16
Cw12 cbb mid 1.2661e-16
Cw13 cbb net_6_305_15_15 4.1964e-16
Cw14 cbb vgain 4.287e-17
Cw15 cbd gnd 3.48934e-15
Cw16 cbd gnd_cb 2.01736e-15
Cw17 cbd mid 5.911e-17
Cw18 cbd net_19_81_40_88 8.764e-17
Cw19 cbd net_23_85_41_13 1.494e-17
Cw20 cbd net_6_305_15_15 2.864e-17
Cw21 cbd steer 5.49e-18
Cw22 cbd vcas 3.469e-17
Cw23 cbd vgain 1.14275e-15
Cw24 damp feed 1.41984e-15
Cw25 damp gnd 5.91177e-15
Cw26 damp gnd_feed 1.2687e-16
Cw27 damp gnd_sup 1.10425e-15
Cw28 damp net_62_66_21_61 6.267e-17
Cw29 damp supply 7.619e-17
Cw30 damp tank_a 2.903e-17
Cw31 damp tank_b 4.2764e-16
Cw32 feed gnd 3.4427e-15
Cw33 feed gnd_feed 3.74e-18
Cw34 feed gnd_sup 7.944e-17
Cw35 feed net_57_48_22_31 1.485e-16
Cw36 feed net_62_66_21_61 1.391e-17
Cw37 feed supply 8.4205e-16
Cw38 feed tank_a 2.8739e-16
Cw39 feed tank_b 3.493e-17
Cw40 gnd gnd_cb 9.24171e-15
Cw41 gnd gnd_feed 2.7701e-16
Cw42 gnd gnd_rf 2.82464e-15
Cw43 gnd gnd_sup 4.50833e-15
Cw44 gnd in 9.3226e-16
Cw45 gnd mid 3.132e-15
Cw46 gnd net_19_555_15_15 9.783e-16
Cw47 gnd net_19_81_40_88 3.5301e-16
Cw48 gnd net_23_85_41_13 2.52302e-15
Cw49 gnd net_24_32_4_98 5.2657e-16
Cw50 gnd net_57_48_22_31 1.41148e-15
Cw51 gnd net_62_66_21_61 1.3108e-16
Cw52 gnd net_6_305_15_15 9.783e-16
Cw53 gnd out 2.7034e-15
Cw54 gnd steer 1.26149e-15
Cw55 gnd supply 5.06701e-15
Cw56 gnd tank_a 7.1289e-16
Cw57 gnd tank_b 1.17938e-15
Cw58 gnd vbias 1.8625e-16
Cw59 gnd vcas 3.6764e-16
Cw60 gnd vcc_feed 5.0609e-16
Cw61 gnd vgain 5.8436e-15
Cw62 gnd_cb gnd_sup 7.8652e-16
Cw63 gnd_cb mid 4.297e-17
Cw64 gnd_cb net_19_81_40_88 9.73e-18
Cw65 gnd_cb net_23_85_41_13 6.403e-17
Cw66 gnd_cb steer 1.204e-17
Cw67 gnd_cb supply 6.27e-17
Cw68 gnd_cb vcas 1.473e-17
Cw69 gnd_cb vgain 3.01318e-15
Cw70 gnd_feed net_62_66_21_61 3.828e-17
Cw71 gnd_rf in 1.02103e-15
Cw72 gnd_rf mid 2.59348e-15
Cw73 gnd_rf out 1.1124e-16
Cw74 gnd_sup mid 8.09e-18
Cw75 gnd_sup net_19_555_15_15 5.45e-18
Cw76 gnd_sup net_24_32_4_98 1.008e-17
Cw77 gnd_sup steer 1.714e-17
Cw78 gnd_sup supply 1.54629e-15
Cw79 gnd_sup vcc_feed 3.87e-18
Cw80 gnd_sup vgain 1.0659e-16
Cw81 in mid 6.736e-17
Cw82 mid net_19_555_15_15 4.386e-17
Cw83 mid net_24_32_4_98 8.75e-18
Cw84 mid net_6_305_15_15 4.386e-17
Cw85 mid out 1.19727e-15
Cw86 mid steer 1.02889e-15
Cw87 mid supply 8.9679e-16
Cw88 mid vcc_feed 1.6e-18
Cw89 mid vgain 1.8712e-16
Cw90 net_19_555_15_15 net_6_305_15_15 2.59e-18
Cw91 net_19_555_15_15 steer 2.0697e-16
Cw92 net_19_555_15_15 vgain 4.8013e-16
Cw93 net_19_81_40_88 vcas 3.256e-17
Cw94 net_23_85_41_13 vcas 1.902e-17
Cw95 net_23_85_41_13 vgain 9.714e-17
Cw96 net_24_32_4_98 out 1.132e-17
Cw97 net_24_32_4_98 supply 1.339e-16
Cw98 net_24_32_4_98 vcc_feed 1.2411e-16
Cw99 net_57_48_22_31 vbias 3.892e-17
Cw100 net_6_305_15_15 vgain 1.87e-18
Cw101 out supply 1.949e-17
Cw102 out vcc_feed 4.07e-18
Cw103 steer supply 8.078e-17
Cw104 steer vgain 4.3658e-16
Cw105 supply vcc_feed 9.632e-17
Cw106 supply vgain 7.0923e-16
Cw107 tank_a tank_b 4.1188e-16
Rfloat0 net_19_555_15_15 0 1e15
Rfloat1 net_19_81_40_88 0 1e15
Rfloat2 net_23_85_41_13 0 1e15
Rfloat3 net_24_32_4_98 0 1e15
Rfloat4 net_57_48_22_31 0 1e15
Rfloat5 net_62_66_21_61 0 1e15
Rfloat6 net_6_305_15_15 0 1e15
.ends cascode
