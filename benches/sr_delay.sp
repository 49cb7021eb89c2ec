* SR latch delay

.include circuit/strongarm_latch.spice

.param vcm=0.57 dv=1m rsum=1meg csum=200f

vdd vdd 0 {vdd}

* drive the latch clock through the same kit gates as the phase generator
vclk clk_src 0 pulse({vdd} 0 1.5u 0.5n 0.5n 0.5u 2u)
xclkinv clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_1
xclknor clk_b 0 0 0 vdd vdd latch_clk sky130_fd_sc_hd__nor2_1

* decide 0, 1 and 0 on 1 mV, the sum and the reference held on 200 fF each behind 1 MOhm
vsum sum_src 0 pwl(0 {vcm-dv/2} 2.1u {vcm-dv/2} 2.11u {vcm+dv/2} 4.1u {vcm+dv/2} 4.11u {vcm-dv/2})
vref ref_src 0 pwl(0 {vcm+dv/2} 2.1u {vcm+dv/2} 2.11u {vcm-dv/2} 4.1u {vcm-dv/2} 4.11u {vcm+dv/2})
rsum sum_src sum {rsum}
csum sum 0 {csum}
rref ref_src ref {rsum}
cref ref 0 {csum}

* chain the comparator, the phase generator's set and reset gates, and the SR latch
xlatch vdd 0 latch_clk sum ref outp outn strongarm_latch
xoutp_inv outp 0 0 vdd vdd outp_b sky130_fd_sc_hd__inv_1
xoutn_inv outn 0 0 vdd vdd outn_b sky130_fd_sc_hd__inv_1
xset outp outn_b 0 0 vdd vdd s_n sky130_fd_sc_hd__nand2_1
xreset outn outp_b 0 0 vdd vdd r_n sky130_fd_sc_hd__nand2_1
xsr vdd 0 s_n r_n q qb sr_latch

* load q as the phase generator does, chop_r low
xsel_b q 0 0 0 vdd vdd sel_b sky130_fd_sc_hd__xnor2_1
xbs q 0 0 vdd vdd bs sky130_fd_sc_hd__buf_2
cbs bs 0 50f

* tighten the tolerance because the default reltol is near the 1 mV input
.option reltol=1e-5

.tran 0.1n 6u

.control
save v(vdd) v(latch_clk) v(outp) v(outn) v(q)
run
let half = mean(v(vdd))/2
let high = 1.8*half
let low = 0.2*half

* the 1 at 3.5 us and the 0 at 5.5 us, from the winning output to q
let tout_pos = -1
let tout_neg = -1
let tq_pos = -1
let tq_neg = -1
meas tran tclk_pos when v(latch_clk)=$&half fall=2
meas tran tclk_neg when v(latch_clk)=$&half fall=3
meas tran tout_pos when v(outp)=$&half rise=1 td=3.4u
meas tran tout_neg when v(outn)=$&half rise=1 td=5.4u
meas tran tq_pos when v(q)=$&half rise=1 td=3u
meas tran tq_neg when v(q)=$&half fall=1 td=5u
meas tran q_start find v(q) at=3.49u
meas tran q_pos find v(q) at=3.99u
meas tran q_neg find v(q) at=5.99u

let ok = 1
if q_start > low or q_pos < high or q_neg > low
  echo "error: q did not go 0, 1, 0 on -1, +1 and -1 mV"
  let ok = 0
end
if tout_pos < tclk_pos or tq_pos < tout_pos or tout_neg < tclk_neg or tq_neg < tout_neg
  echo "error: the comparator's edges do not lead q's"
  let ok = 0
end

if ok > 0
  let rise_ns = (tq_pos - tout_pos)*1e9
  let fall_ns = (tq_neg - tout_neg)*1e9
  let comparator_pos = (tout_pos - tclk_pos)*1e9
  let comparator_neg = (tout_neg - tclk_neg)*1e9
  let worst_ns = rise_ns
  if fall_ns > rise_ns
    let worst_ns = fall_ns
  end
  echo "comparator_pos_ns = $&comparator_pos"
  echo "comparator_neg_ns = $&comparator_neg"
  echo "delay_rise_ns = $&rise_ns"
  echo "delay_fall_ns = $&fall_ns"
  echo "delay_ns = $&worst_ns"
else
  echo "SR latch bench failed, no figure printed"
end
.endc

.end
