* Phase generator

.subckt phase_generator vdd vss clk chop reset_n outp outn q latch_clk s_n r_n
+ phi1 phi1_b phi1a phi1a_b phi2 phi2_b phi2a phi2a_b
+ ptat_1 ptat_1_b ptat_2 ptat_2_b vbe_1 vbe_1_b vbe_2 vbe_2_b
+ swap0 swap0_b swap1 swap1_b rst rst_b bs swap swap_b

* buffer the clock
xclkbuf clk vss vss vdd vdd c0 sky130_fd_sc_hd__buf_2

* delay the clock by the advance, about 1.2 ns at typical
* An RC stage between two inverters stands in for a chain of delay cells, because each cell
* edge costs the whole-sensor transient its own run of time steps.
xadvinv c0 vss vss vdd vdd adv_b sky130_fd_sc_hd__inv_1
xradv adv_b adv_rc vss sky130_fd_pr__res_high_po w=0.35 l=40   ; 43 kOhm into 40 fF, about 1.2 ns
xcadv adv_rc vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc1inv adv_rc vss vss vdd vdd c1 sky130_fd_sc_hd__inv_2

* delay it again by the non-overlap, about 3 ns at typical, in two RC stages
xgapinv1 c1 vss vss vdd vdd gap1_b sky130_fd_sc_hd__inv_1
xrgap1 gap1_b gap1_rc vss sky130_fd_pr__res_high_po w=0.35 l=50   ; 54 kOhm into 40 fF, about 1.5 ns
xcgap1 gap1_rc vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xmidinv gap1_rc vss vss vdd vdd mid sky130_fd_sc_hd__inv_1
xgapinv2 mid vss vss vdd vdd gap2_b sky130_fd_sc_hd__inv_1
xrgap2 gap2_b gap2_rc vss sky130_fd_pr__res_high_po w=0.35 l=50
xcgap2 gap2_rc vss sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc2inv gap2_rc vss vss vdd vdd c2 sky130_fd_sc_hd__inv_2

* gate the advanced phases with c0 and the plain ones with c1, all rising with c2
xphi1a_b c0 c2 vss vss vdd vdd phi1a_b sky130_fd_sc_hd__nand2_2
xphi1a phi1a_b vss vss vdd vdd phi1a sky130_fd_sc_hd__inv_2
xphi2a c0 c2 vss vss vdd vdd phi2a sky130_fd_sc_hd__nor2_2
xphi2a_b phi2a vss vss vdd vdd phi2a_b sky130_fd_sc_hd__inv_2
xphi1_b c1 c2 vss vss vdd vdd phi1_b sky130_fd_sc_hd__nand2_2
xphi1 phi1_b vss vss vdd vdd phi1 sky130_fd_sc_hd__inv_2
xphi2 c1 c2 vss vss vdd vdd phi2 sky130_fd_sc_hd__nor2_2
xphi2_b phi2 vss vss vdd vdd phi2_b sky130_fd_sc_hd__inv_2

* clock the comparator, high to reset it during phi2
* It falls one RC stage after phi2 so that BS moves only once phi2 is low.
xlatchclk mid c2 vss vss vdd vdd latch_clk sky130_fd_sc_hd__nor2_1

* register CHOP and RESET_N in the gap before phi1
* chop_r and rst change after phi2 has fallen, 4.7 ns before phi1 rises at slow_cold
* and 1.9 ns before at fast_hot.
xchopreg mid chop vss vss vdd vdd chop_r sky130_fd_sc_hd__dfxtp_1
xchopinv chop_r vss vss vdd vdd chop_r_b sky130_fd_sc_hd__inv_2
* swap the integrating capacitors' plates, break before make
* Both swap lines are low for one delay cell, so neither capacitor is shorted while it turns over.
xchopdly chop_r vss vss vdd vdd chop_d sky130_fd_sc_hd__clkdlybuf4s50_1
xswap1_b chop_r chop_d vss vss vdd vdd swap1_b sky130_fd_sc_hd__nand2_1
xswap1 swap1_b vss vss vdd vdd swap1 sky130_fd_sc_hd__inv_2
xswap0 chop_r chop_d vss vss vdd vdd swap0 sky130_fd_sc_hd__nor2_1
xswap0_b swap0 vss vss vdd vdd swap0_b sky130_fd_sc_hd__inv_2

xrstreg mid reset_n vss vss vdd vdd rst_b sky130_fd_sc_hd__dfxtp_1
xrstinv rst_b vss vss vdd vdd rst sky130_fd_sc_hd__inv_2

* exchange the comparator inputs
* The exchange moves at the clock rise while the comparator is still in reset, so the decision
* held when chop_r changes is kept and every later one is inverted. Exchanging the inputs rather
* than the outputs inverts the comparator's own offset with the loop's states.
xswapreg c0 chop_r vss vss vdd vdd swap sky130_fd_sc_hd__dfxtp_1
xswapinv swap vss vss vdd vdd swap_b sky130_fd_sc_hd__inv_1

* set the SR latch from the comparator
* Each side sets only while the other output is low. Both outputs rise together from reset before
* regeneration parts them, and plain inverters then drove set and reset low at once. An inverter
* switches below a NAND's series input, so both lines stay high until the loser falls back.
xoutp_inv outp vss vss vdd vdd outp_b sky130_fd_sc_hd__inv_1
xoutn_inv outn vss vss vdd vdd outn_b sky130_fd_sc_hd__inv_1
xset outp outn_b vss vss vdd vdd s_n sky130_fd_sc_hd__nand2_1
xreset outn outp_b vss vss vdd vdd r_n sky130_fd_sc_hd__nand2_1

* select the branch from BS, with every first and second node exchanged under chop_r
xsel_b q chop_r vss vss vdd vdd sel_b sky130_fd_sc_hd__xnor2_1
xsel sel_b vss vss vdd vdd sel sky130_fd_sc_hd__inv_1
xptat1_b phi1 chop_r_b phi2 sel vss vss vdd vdd ptat_1_b sky130_fd_sc_hd__a22oi_1
xptat1 ptat_1_b vss vss vdd vdd ptat_1 sky130_fd_sc_hd__inv_2
xptat2_b phi1 chop_r phi2 sel_b vss vss vdd vdd ptat_2_b sky130_fd_sc_hd__a22oi_1
xptat2 ptat_2_b vss vss vdd vdd ptat_2 sky130_fd_sc_hd__inv_2
xvbe1_b phi1 chop_r_b phi2 sel_b vss vss vdd vdd vbe_1_b sky130_fd_sc_hd__a22oi_1
xvbe1 vbe_1_b vss vss vdd vdd vbe_1 sky130_fd_sc_hd__inv_2
xvbe2_b phi1 chop_r phi2 sel vss vss vdd vdd vbe_2_b sky130_fd_sc_hd__a22oi_1
xvbe2 vbe_2_b vss vss vdd vdd vbe_2 sky130_fd_sc_hd__inv_2

* drive the BS pin
xbs q vss vss vdd vdd bs sky130_fd_sc_hd__buf_2

* add wire loads
cw_c0 c0 vss 2f   ; wire estimate
cw_c1 c1 vss 2f   ; wire estimate
cw_c2 c2 vss 2f   ; wire estimate
cw_phi1 phi1 vss 2f   ; wire estimate
cw_phi2 phi2 vss 2f   ; wire estimate
cw_chop_r chop_r vss 1f   ; wire estimate
cw_q q vss 1f   ; wire estimate

.ends
