* input exchange charge step

.include circuit/strongarm_latch.spice

.param vcm=0.57 rsum=1meg csum=200f

vdd vdd 0 {vdd}

* make swap and swap_b as the phase generator does, with chop_r high from 1 us to 2 us
vclk clk 0 pulse(0 {vdd} 0.5u 0.5n 0.5n 0.5u 1u)
vchop chop_r 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
xclkbuf clk 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xswapreg c0 chop_r 0 0 vdd vdd swap sky130_fd_sc_hd__dfxtp_1
xswapinv swap 0 0 vdd vdd swap_b sky130_fd_sc_hd__inv_1

* hold the sum and the reference on 200 fF each, behind 1 MOhm, both at vcm
vsum sum_src 0 {vcm}
vref ref_src 0 {vcm}
rsum sum_src sum {rsum}
csum sum 0 {csum}
rref ref_src ref {rsum}
cref ref 0 {csum}

* exchange them onto the comparator's gates, held in reset
xex vdd 0 ref sum swap swap_b p n input_exchange
xcmp vdd 0 vdd p n outp outn strongarm_latch

* tighten the tolerance because the steps are a few uV of a 0.57 V node
.option reltol=1e-5

.tran 0.1n 3u

.control
save v(vdd) v(swap) v(p) v(n)
run
let half = mean(v(vdd))/2
let vd = v(p) - v(n)

* swap rises at the clock edge of 1.5 us and falls at that of 2.5 us
meas tran t_rise when v(swap)=$&half rise=1 td=1u
meas tran t_fall when v(swap)=$&half fall=1 td=2u
meas tran swap_low find v(swap) at=1.45u
meas tran swap_high find v(swap) at=2.45u
meas tran rise_before find vd at=1.45u
meas tran rise_after find vd at=1.51u
meas tran fall_before find vd at=2.45u
meas tran fall_after find vd at=2.51u

let ok = 1
if swap_low > 0.2*half or swap_high < 1.8*half
  echo "error: swap was not low before 1.5 us and high before 2.5 us"
  let ok = 0
end
if t_rise < 1.5u or t_rise > 1.505u
  echo "error: swap did not rise at the clock edge of 1.5 us"
  let ok = 0
end
if t_fall < 2.5u or t_fall > 2.505u
  echo "error: swap did not fall at the clock edge of 2.5 us"
  let ok = 0
end

if ok > 0
  let rise_mv = (rise_after - rise_before)*1e3
  let fall_mv = (fall_after - fall_before)*1e3
  let worst_mv = rise_mv
  if abs(fall_mv) > abs(rise_mv)
    let worst_mv = fall_mv
  end
  echo "step_rise_mv = $&rise_mv"
  echo "step_fall_mv = $&fall_mv"
  echo "step_mv = $&worst_mv"
else
  echo "exchange charge bench failed, no figure printed"
end
.endc

.end
