* Phase generator over the chop boundary

.param vcm=0.57 dv=50m rsum=1meg csum=200f clocks=10

vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* drive CLK through a kit buffer, clock k rising at 0.5 us + k us
vclk clk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
xclkdrv clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* register CHOP and RESET_N on CLK as the trim controller does
* CHOP changes after the rise of clock 6, RESET_N is low for clocks 1 and 2.
vchop_d chop_d 0 pwl(0 0 6u 0 6.01u {vdd})
vrst_d rst_d 0 pwl(0 {vdd} 1u {vdd} 1.01u 0 2.9u 0 2.91u {vdd})
xchopdrv clk chop_d 0 0 vdd vdd chop sky130_fd_sc_hd__dfxtp_1
xrstdrv clk rst_d 0 0 vdd vdd reset_n sky130_fd_sc_hd__dfxtp_1

* hold +50 mV across the 200 fF sum and reference nodes
vsum sum_src 0 {vcm+dv/2}
vref ref_src 0 {vcm-dv/2}
rsum sum_src sum {rsum}
csum sum 0 {csum}
rref ref_src ref {rsum}
cref ref 0 {csum}

* power the quantizer and the phase generator from their own source
xex vdd_dut 0 sum ref swap swap_b cmp_p cmp_n input_exchange
xlatch vdd_dut 0 latch_clk cmp_p cmp_n outp outn strongarm_latch
xsr vdd_dut 0 s_n r_n q qb sr_latch
xdut vdd_dut 0 clk chop reset_n outp outn q latch_clk s_n r_n
+ phi1 phi1_b phi1a phi1a_b phi2 phi2_b phi2a phi2a_b
+ ptat_1 ptat_1_b ptat_2 ptat_2_b vbe_1 vbe_1_b vbe_2 vbe_2_b
+ swap0 swap0_b swap1 swap1_b rst rst_b bs swap swap_b phase_generator

* start the SR latch from a decision, not from its balance point
.ic v(q)=0

* load each output with its switch gates
cphi1 phi1 0 50f
cphi1_b phi1_b 0 50f
cphi2 phi2 0 50f
cphi2_b phi2_b 0 50f
cphi1a phi1a 0 100f
cphi1a_b phi1a_b 0 100f
cphi2a phi2a 0 100f
cphi2a_b phi2a_b 0 100f
cptat_1 ptat_1 0 50f
cptat_1_b ptat_1_b 0 50f
cptat_2 ptat_2 0 50f
cptat_2_b ptat_2_b 0 50f
cvbe_1 vbe_1 0 50f
cvbe_1_b vbe_1_b 0 50f
cvbe_2 vbe_2 0 50f
cvbe_2_b vbe_2_b 0 50f
cswap0 swap0 0 50f
cswap0_b swap0_b 0 50f
cswap1 swap1 0 50f
cswap1_b swap1_b 0 50f
crst rst 0 40f
crst_b rst_b 0 40f
cbs bs 0 20f

* Use Gear integration at reltol 1e-4. The trapezoidal rule at the default tolerance stretches the
* delay chain by 14%, and at reltol 1e-3 a flip-flop's master latch can flip while its clock is high.
.option method=gear reltol=1e-4

.tran 1n {0.5u + clocks*1u}

.control
save v(vdd) v(phi1) v(phi2) v(phi1a) v(phi2a) v(ptat_1) v(ptat_1_b) v(ptat_2) v(ptat_2_b)
+ v(vbe_1) v(vbe_1_b) v(vbe_2) v(vbe_2_b) v(xdut.chop_r) v(swap0) v(swap1) v(rst) v(bs) v(q) v(latch_clk) v(swap) i(vdut)
run
let half = mean(v(vdd))/2
let ok = 1

* non-overlap and advance in clock 4 (rises at 4.5 us)
let t1r = -1
let t1f = -1
let t2r = -1
let t2f = -1
let ta1f = -1
let ta2r = -1
let ta2f = -1
let ta1r = -1
meas tran t2f when v(phi2)=$&half fall=1 td=4.45u
meas tran t1r when v(phi1)=$&half rise=1 td=4.45u
meas tran t1f when v(phi1)=$&half fall=1 td=4.45u
meas tran t2r when v(phi2)=$&half rise=1 td=4.45u
meas tran ta2f when v(phi2a)=$&half fall=1 td=4.45u
meas tran ta1r when v(phi1a)=$&half rise=1 td=4.45u
meas tran ta1f when v(phi1a)=$&half fall=1 td=4.45u
meas tran ta2r when v(phi2a)=$&half rise=1 td=4.45u
if t2f < 0 or t1r < 0 or t1f < 0 or t2r < 0 or ta2f < 0 or ta1r < 0 or ta1f < 0 or ta2r < 0
  echo "error: phase edges of clock 4 not found"
  let ok = 0
end
let gap_21 = (t1r - t2f)*1e9
let gap_12 = (t2r - t1f)*1e9
let gap_21a = (ta1r - ta2f)*1e9
let gap_12a = (ta2r - ta1f)*1e9
let adv_1 = (t1f - ta1f)*1e9
let adv_2 = (t2f - ta2f)*1e9

* time both switches of a branch conduct, over the whole run
let on_p1 = (v(ptat_1) gt half) or (v(ptat_1_b) lt half)
let on_p2 = (v(ptat_2) gt half) or (v(ptat_2_b) lt half)
let on_v1 = (v(vbe_1) gt half) or (v(vbe_1_b) lt half)
let on_v2 = (v(vbe_2) gt half) or (v(vbe_2_b) lt half)
let both_ptat = on_p1 and on_p2
let both_vbe = on_v1 and on_v2
let both_ptat_max = vecmax(both_ptat)
let both_vbe_max = vecmax(both_vbe)

* plate swap lines, never both high
let swap_both = (v(swap0) gt half) and (v(swap1) gt half)
let swap_both_max = vecmax(swap_both)
let ts0 = -1
let ts1 = -1
meas tran ts0 when v(swap0)=$&half fall=1 td=1u
meas tran ts1 when v(swap1)=$&half rise=1 td=1u
if ts0 < 0 or ts1 < 0
  echo "error: the plate swap lines never turn over"
  let ok = 0
end
let swap_gap = (ts1 - ts0)*1e9
if swap_both_max > 0 or swap_gap <= 0
  echo "error: the plate swap lines overlap"
  let ok = 0
end

* chop_r against the phases of clock 6
let tc = -1
let tc2f = -1
let tc1r = -1
meas tran tc when v(xdut.chop_r)=$&half rise=1 td=1u
meas tran tc2f when v(phi2)=$&half fall=1 td=6.45u
meas tran tc1r when v(phi1)=$&half rise=1 td=6.45u
if tc < 0 or tc2f < 0 or tc1r < 0
  echo "error: chop_r or the phases of clock 6 not found"
  let ok = 0
end
let chop_clock = floor((tc - 0.5u)/1u)
let chop_after_phi2 = (tc - tc2f)*1e9
let chop_before_phi1 = (tc1r - tc)*1e9

* swap and decision against the clock-7 edges
let tsw = -1
let tlc = -1
let tq7 = -1
let t72f = -1
meas tran tsw when v(swap)=$&half rise=1 td=1u
meas tran tlc when v(latch_clk)=$&half fall=1 td=7.45u
meas tran t72f when v(phi2)=$&half fall=1 td=7.45u
meas tran tq7 when v(q)=$&half fall=1 td=7.45u
if tsw < 0 or tlc < 0 or t72f < 0 or tq7 < 0
  echo "error: swap or the first inverted decision not found"
  let ok = 0
end
let swap_before_eval = (tlc - tsw)*1e9
let q_after_phi2 = (tq7 - t72f)*1e9

* RESET_N synchronised into rst
let trr = -1
let trf = -1
let tr1r = -1
meas tran trr when v(rst)=$&half rise=1 td=1u
meas tran trf when v(rst)=$&half fall=1 td=$&trr
meas tran tr1r when v(phi1)=$&half rise=1 td=1.45u
if trr < 0 or trf < 0 or tr1r < 0
  echo "error: rst edges not found"
  let ok = 0
end
let rst_clocks = (trf - trr)/1u
let rst_before_phi1 = (tr1r - trr)*1e9

* BS in phi2 of clocks 3 to 9; the comparator always decides 1
let first_inverted = -1
let k = 3
while k < 10
  let tsample = 0.5u + k*1u + 0.75u
  meas tran bsk find v(bs) at=$&tsample
  let bit = bsk gt half
  echo "bs_clock_$&k = $&bit"
  if bit eq 0 and first_inverted lt 0
    let first_inverted = k - 1
  end
  if bit eq 0 and k lt 7
    echo "error: BS inverted in clock $&k, before the first decision after the boundary"
  end
  if bit eq 1 and k gt 6
    echo "error: BS not inverted in clock $&k"
  end
  let k = k + 1
end
if first_inverted < 0
  echo "error: no inverted decision found"
  let ok = 0
end

* mean supply current of quantizer and phase generator over clocks 3 to 5
meas tran idd avg i(vdut) from=3.5u to=6.5u
let idd_ua = -idd*1e6

if ok > 0
  echo "nonoverlap_21_ns = $&gap_21"
  echo "nonoverlap_12_ns = $&gap_12"
  echo "nonoverlap_21a_ns = $&gap_21a"
  echo "nonoverlap_12a_ns = $&gap_12a"
  echo "advance_phi1_ns = $&adv_1"
  echo "advance_phi2_ns = $&adv_2"
  echo "branch_overlap_ptat = $&both_ptat_max"
  echo "branch_overlap_vbe = $&both_vbe_max"
  echo "chop_clock = $&chop_clock"
  echo "swap_gap_ns = $&swap_gap"
  echo "chop_r_after_phi2_ns = $&chop_after_phi2"
  echo "chop_r_before_phi1_ns = $&chop_before_phi1"
  echo "first_inverted_decision = $&first_inverted"
  echo "swap_before_evaluate_ns = $&swap_before_eval"
  echo "q_after_phi2_ns = $&q_after_phi2"
  echo "rst_clocks = $&rst_clocks"
  echo "rst_before_phi1_ns = $&rst_before_phi1"
  echo "idd_ua = $&idd_ua"
else
  echo "phase generator bench failed, no figure printed"
end

* check the sequence against the clocking rules
if both_ptat_max > 0 or both_vbe_max > 0
  echo "error: first and second plate switches of a branch overlap"
end
if gap_21 < 1 or gap_12 < 1 or gap_21a < 1 or gap_12a < 1
  echo "error: phases overlap"
end
if chop_after_phi2 < 0 or chop_before_phi1 < 0 or chop_clock ne 6
  echo "error: chop_r does not change in the gap before phi1 of clock 6"
end
if swap_before_eval < 0 or q_after_phi2 < 0
  echo "error: the swap or the decision moves at the wrong edge"
end
if first_inverted ne 6
  echo "error: the first inverted decision is not the one made in clock 6"
end
if abs(rst_clocks - 2) > 0.01 or rst_before_phi1 < 0
  echo "error: rst does not cover clocks 1 and 2 whole"
end
.endc

.end
