* Switched-capacitor network

* written by leitho/scnet.py, do not edit by hand

.subckt sc_network vdd vss ve1 ve8 cal_p cal_n vcm vg1 x1 vg2 x2 sum ref phi1 phi1_b phi1a phi1a_b phi2 phi2_b phi2a phi2a_b ptat_1 ptat_1_b ptat_2 ptat_2_b vbe_1 vbe_1_b vbe_2 vbe_2_b swap0 swap0_b swap1 swap1_b rst rst_b

* Every transmission gate pairs nfet_01v8 with pfet_01v8_lvt, because a standard pfet leaves
* a dead zone near 0.9 V at ss, -40 C and 1.62 V, where the gate measured 0.8 MOhm.

* input capacitors, top plates shared
xc_ptat0 top1 bp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3   ; alpha = 10.75 units of 40 fF, from the trim-error sizing
xc_ptat1 top1 bp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_ptat2 top1 bp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_ptat3 top1 bp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_ptat4 top1 bp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_ptat5 top1 bp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_ptat6 top1 bp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_ptat7 top1 bp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_ptat8 top1 bp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_ptat9 top1 bp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_ptat10 top1 bp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=3.225
xc_vbe0 top1 bv sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3   ; unit Cu, 40 fF keeps the core loading small
xc_cal0 top1 bc sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* bottom plates
xn_bp1 bp ptat_1 ve8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58   ; wider for the 430 fF plate
xp_bp1 bp ptat_1_b ve8 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn_bp2 bp ptat_2 ve1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp_bp2 bp ptat_2_b ve1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn_bv1 bv vbe_1 ve1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_bv1 bv vbe_1_b ve1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_bv2 bv vbe_2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_bv2 bv vbe_2_b vss vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_bc1 bc vbe_1 cal_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_bc1 bc vbe_1_b cal_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_bc2 bc vbe_2 cal_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_bc2 bc vbe_2_b cal_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* top plates
xn_t1s top1 phi1a vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp_t1s top1 phi1a_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn_t1i top1 phi2a vg1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp_t1i top1 phi2a_b vg1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58

* first integrating capacitor with plate swap and reset
xc_int10 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3   ; holds x1 within 0.15 V of vcm, where the OTA keeps its gain at 105 C
xc_int11 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int12 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int13 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int14 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int15 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int16 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int17 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int18 a1 b1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xn_s1a0 a1 swap0 vg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_s1a0 a1 swap0_b vg1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_s1b0 b1 swap0 x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_s1b0 b1 swap0_b x1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_s1a1 a1 swap1 x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_s1a1 a1 swap1_b x1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_s1b1 b1 swap1 vg1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_s1b1 b1 swap1_b vg1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_r1 a1 rst b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_r1 a1 rst_b b1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* second integrator's sampling capacitor
xc_smp20 top2 bs2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3   ; c2 = 0.25 holds x2 within 0.05 V of vcm; 6 units halve the switches' charge offset on OTA2 against 3
xc_smp21 top2 bs2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_smp22 top2 bs2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_smp23 top2 bs2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_smp24 top2 bs2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_smp25 top2 bs2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xn_bs2s bs2 phi1 x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_bs2s bs2 phi1_b x1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_bs2i bs2 phi2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_bs2i bs2 phi2_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_t2s top2 phi1a vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58   ; narrow pfet, whose gate line leaves its charge on the plate
xp_t2s top2 phi1a_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn_t2i top2 phi2a vg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_t2i top2 phi2a_b vg2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58

* second integrating capacitor with plate swap and reset
xc_int20 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int21 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int22 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int23 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int24 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int25 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int26 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int27 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int28 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int29 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int210 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int211 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int212 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int213 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int214 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int215 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int216 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int217 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int218 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int219 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int220 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int221 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int222 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_int223 a2 b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xn_s2a0 a2 swap0 vg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_s2a0 a2 swap0_b vg2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_s2b0 b2 swap0 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_s2b0 b2 swap0_b x2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_s2a1 a2 swap1 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_s2a1 a2 swap1_b x2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_s2b1 b2 swap1 vg2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_s2b1 b2 swap1_b vg2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_r2 a2 rst b2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_r2 a2 rst_b b2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* passive feed-forward sum
xc_sum10 sum ba1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3   ; a2 = 2 a1, since the NTF needs a2*c2 = a1/2
xc_sum11 sum ba1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=2.15
xc_sum20 sum ba2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_sum21 sum ba2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_sum22 sum ba2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xn_ba1r ba1 phi1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_ba1r ba1 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_ba1x ba1 phi2 x1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_ba1x ba1 phi2_b x1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_ba2r ba2 phi1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_ba2r ba2 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_ba2x ba2 phi2 x2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_ba2x ba2 phi2_b x2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_sumr sum phi1a vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_sumr sum phi1a_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* comparator reference, a copy of the sum with its bottom plates on vcm
* The latch decides after phi2 has opened, while both nodes float. Their kickback and switch
* charge are then common mode, which the stiff vcm net alone left as up to 0.12 V of offset.
xc_ref10 ref bb1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_ref11 ref bb1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=2.15
xc_ref20 ref bb2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_ref21 ref bb2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc_ref22 ref bb2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xn_bb1r bb1 phi1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_bb1r bb1 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_bb1x bb1 phi2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_bb1x bb1 phi2_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_bb2r bb2 phi1 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_bb2r bb2 phi1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_bb2x bb2 phi2 vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_bb2x bb2 phi2_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_refr ref phi1a vcm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_refr ref phi1a_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends
