* Modulator

.subckt modulator vdd vss clk chop reset_n ve1 ve8 cal_p cal_n vcm pbias pcasc nbias ncasc bs

* integrators
xota1 vdd vss vcm vg1 x1 nbias ncasc pbias pcasc folded_cascode
xota2 vdd vss vcm vg2 x2 nbias ncasc pbias pcasc folded_cascode
xsc vdd vss ve1 ve8 cal_p cal_n vcm vg1 x1 vg2 x2 sum ref
+ phi1 phi1_b phi1a phi1a_b phi2 phi2_b phi2a phi2a_b
+ ptat_1 ptat_1_b ptat_2 ptat_2_b vbe_1 vbe_1_b vbe_2 vbe_2_b
+ swap0 swap0_b swap1 swap1_b rst rst_b sc_network

* quantizer
xex vdd vss ref sum swap swap_b cmp_p cmp_n input_exchange
xcmp vdd vss latch_clk cmp_p cmp_n outp outn strongarm_latch
xsr vdd vss s_n r_n q qb sr_latch

* clocking
xphase vdd vss clk chop reset_n outp outn q latch_clk s_n r_n
+ phi1 phi1_b phi1a phi1a_b phi2 phi2_b phi2a phi2a_b
+ ptat_1 ptat_1_b ptat_2 ptat_2_b vbe_1 vbe_1_b vbe_2 vbe_2_b
+ swap0 swap0_b swap1 swap1_b rst rst_b bs swap swap_b phase_generator
.ends
