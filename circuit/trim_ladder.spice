* Trim ladder

* written by leitho/ladder.py, do not edit by hand

.subckt trim_ladder vdd vss pbias pcasc trim0 trim1 trim2 trim3 trim4 trim5 trim6 sign cal_p cal_n

* PTAT copy
xsrc src pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=16 as=0.362 ad=0.362 ps=3.08 pd=3.08   ; 0.2 uA on four-square units gives a 0.4 mV LSB
xcas top pcasc src vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42   ; narrowest LVT cascode

* binary segments of unit resistors, MSB at the top
xr6_0 top u6_1 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_1 u6_1 u6_2 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_2 u6_2 u6_3 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_3 u6_3 u6_4 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_4 u6_4 u6_5 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_5 u6_5 u6_6 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_6 u6_6 u6_7 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_7 u6_7 u6_8 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_8 u6_8 u6_9 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_9 u6_9 u6_10 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_10 u6_10 u6_11 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_11 u6_11 u6_12 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_12 u6_12 u6_13 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_13 u6_13 u6_14 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_14 u6_14 u6_15 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_15 u6_15 u6_16 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_16 u6_16 u6_17 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_17 u6_17 u6_18 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_18 u6_18 u6_19 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_19 u6_19 u6_20 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_20 u6_20 u6_21 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_21 u6_21 u6_22 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_22 u6_22 u6_23 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_23 u6_23 u6_24 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_24 u6_24 u6_25 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_25 u6_25 u6_26 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_26 u6_26 u6_27 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_27 u6_27 u6_28 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_28 u6_28 u6_29 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_29 u6_29 u6_30 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_30 u6_30 u6_31 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_31 u6_31 u6_32 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_32 u6_32 u6_33 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_33 u6_33 u6_34 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_34 u6_34 u6_35 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_35 u6_35 u6_36 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_36 u6_36 u6_37 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_37 u6_37 u6_38 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_38 u6_38 u6_39 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_39 u6_39 u6_40 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_40 u6_40 u6_41 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_41 u6_41 u6_42 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_42 u6_42 u6_43 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_43 u6_43 u6_44 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_44 u6_44 u6_45 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_45 u6_45 u6_46 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_46 u6_46 u6_47 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_47 u6_47 u6_48 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_48 u6_48 u6_49 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_49 u6_49 u6_50 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_50 u6_50 u6_51 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_51 u6_51 u6_52 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_52 u6_52 u6_53 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_53 u6_53 u6_54 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_54 u6_54 u6_55 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_55 u6_55 u6_56 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_56 u6_56 u6_57 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_57 u6_57 u6_58 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_58 u6_58 u6_59 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_59 u6_59 u6_60 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_60 u6_60 u6_61 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_61 u6_61 u6_62 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_62 u6_62 u6_63 vss sky130_fd_pr__res_high_po w=1 l=4
xr6_63 u6_63 n6 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_0 n6 u5_1 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_1 u5_1 u5_2 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_2 u5_2 u5_3 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_3 u5_3 u5_4 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_4 u5_4 u5_5 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_5 u5_5 u5_6 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_6 u5_6 u5_7 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_7 u5_7 u5_8 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_8 u5_8 u5_9 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_9 u5_9 u5_10 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_10 u5_10 u5_11 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_11 u5_11 u5_12 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_12 u5_12 u5_13 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_13 u5_13 u5_14 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_14 u5_14 u5_15 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_15 u5_15 u5_16 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_16 u5_16 u5_17 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_17 u5_17 u5_18 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_18 u5_18 u5_19 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_19 u5_19 u5_20 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_20 u5_20 u5_21 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_21 u5_21 u5_22 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_22 u5_22 u5_23 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_23 u5_23 u5_24 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_24 u5_24 u5_25 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_25 u5_25 u5_26 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_26 u5_26 u5_27 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_27 u5_27 u5_28 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_28 u5_28 u5_29 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_29 u5_29 u5_30 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_30 u5_30 u5_31 vss sky130_fd_pr__res_high_po w=1 l=4
xr5_31 u5_31 n5 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_0 n5 u4_1 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_1 u4_1 u4_2 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_2 u4_2 u4_3 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_3 u4_3 u4_4 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_4 u4_4 u4_5 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_5 u4_5 u4_6 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_6 u4_6 u4_7 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_7 u4_7 u4_8 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_8 u4_8 u4_9 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_9 u4_9 u4_10 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_10 u4_10 u4_11 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_11 u4_11 u4_12 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_12 u4_12 u4_13 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_13 u4_13 u4_14 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_14 u4_14 u4_15 vss sky130_fd_pr__res_high_po w=1 l=4
xr4_15 u4_15 n4 vss sky130_fd_pr__res_high_po w=1 l=4
xr3_0 n4 u3_1 vss sky130_fd_pr__res_high_po w=1 l=4
xr3_1 u3_1 u3_2 vss sky130_fd_pr__res_high_po w=1 l=4
xr3_2 u3_2 u3_3 vss sky130_fd_pr__res_high_po w=1 l=4
xr3_3 u3_3 u3_4 vss sky130_fd_pr__res_high_po w=1 l=4
xr3_4 u3_4 u3_5 vss sky130_fd_pr__res_high_po w=1 l=4
xr3_5 u3_5 u3_6 vss sky130_fd_pr__res_high_po w=1 l=4
xr3_6 u3_6 u3_7 vss sky130_fd_pr__res_high_po w=1 l=4
xr3_7 u3_7 n3 vss sky130_fd_pr__res_high_po w=1 l=4
xr2_0 n3 u2_1 vss sky130_fd_pr__res_high_po w=1 l=4
xr2_1 u2_1 u2_2 vss sky130_fd_pr__res_high_po w=1 l=4
xr2_2 u2_2 u2_3 vss sky130_fd_pr__res_high_po w=1 l=4
xr2_3 u2_3 n2 vss sky130_fd_pr__res_high_po w=1 l=4
xr1_0 n2 u1_1 vss sky130_fd_pr__res_high_po w=1 l=4
xr1_1 u1_1 n1 vss sky130_fd_pr__res_high_po w=1 l=4
xr0_0 n1 vss vss sky130_fd_pr__res_high_po w=1 l=4   ; four squares, about 1.6 kOhm

* segment switches, on when the bit is 0
xsw0 n1 trim0_b vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58   ; 60 Ohm on, its spread stays under half an LSB
xsw1 n2 trim1_b n1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsw2 n3 trim2_b n2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsw3 n4 trim3_b n3 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsw4 n5 trim4_b n4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsw5 n6 trim5_b n5 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xsw6 top trim6_b n6 vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* bit inverters
xip_trim0 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin_trim0 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xip_trim1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin_trim1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xip_trim2 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin_trim2 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xip_trim3 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin_trim3 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xip_trim4 trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin_trim4 trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xip_trim5 trim5_b trim5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin_trim5 trim5_b trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xip_trim6 trim6_b trim6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin_trim6 trim6_b trim6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xip_sign sign_b sign vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xin_sign sign_b sign vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* polarity switch
xpp cal_p sign_b top vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; ladder levels stay under 70 mV, NMOS passes them
xpn cal_n sign_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnp cal_p sign vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xnn cal_n sign top vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends
