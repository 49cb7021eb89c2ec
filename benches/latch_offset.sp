* StrongARM latch input offset

.param vcm=0.57 pre=500m dva=0 dvb=0 rin=100k cin=200f

* supply through its pin impedance
vsup vsup 0 {vdd}
rsup vsup vdd 1
csup vdd 0 100p

* set the common mode from the bias's own vcm
xbias vdd 0 pbias pcasc nbias ncasc vcm_bias loop loop ptat_bias

* drive the latch clock through the same kit gates as the phase generator, low from 0.5 us + k us
vclk clk_src 0 pulse({vdd} 0 0.5u 0.5n 0.5n 0.5u 1u)
xclkinv clk_src 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_1
xclknor clk_b 0 0 0 vdd vdd latch_clk sky130_fd_sc_hd__nor2_1

* run four decisions: a 1 at +pre, the trial dva, a 0 at -pre, the trial dvb
* The inputs step at 0.1 us after each evaluation ends, so they settle for 20 time constants.
vinp inp_src 0 pwl(0 {vcm+pre/2} 1.1u {vcm+pre/2} 1.11u {vcm+dva/2} 2.1u {vcm+dva/2} 2.11u {vcm-pre/2}
+ 3.1u {vcm-pre/2} 3.11u {vcm+dvb/2})
vinn inn_src 0 pwl(0 {vcm-pre/2} 1.1u {vcm-pre/2} 1.11u {vcm-dva/2} 2.1u {vcm-dva/2} 2.11u {vcm+pre/2}
+ 3.1u {vcm+pre/2} 3.11u {vcm-dvb/2})

* hold both inputs on 200 fF, as the sum node, through equal impedances so that kickback is common mode
rinp inp_src inp {rin}
cinp inp 0 {cin}
rinn inn_src inn {rin}
cinn inn 0 {cin}

* chain the comparator, the phase generator's set and reset gates, and the SR latch
xlatch vdd 0 latch_clk inp inn outp outn strongarm_latch
xoutp_inv outp 0 0 vdd vdd outp_b sky130_fd_sc_hd__inv_1
xoutn_inv outn 0 0 vdd vdd outn_b sky130_fd_sc_hd__inv_1
xset outp outn_b 0 0 vdd vdd s_n sky130_fd_sc_hd__nand2_1
xreset outn outp_b 0 0 vdd vdd r_n sky130_fd_sc_hd__nand2_1
xsr vdd 0 s_n r_n q qb sr_latch

* load q as the phase generator does, with the BS pin's 50 fF
xbs q 0 0 vdd vdd bs sky130_fd_sc_hd__buf_2
xsel_b q 0 0 0 vdd vdd sel_b sky130_fd_sc_hd__xnor2_1
cbs bs 0 50f

* tighten the tolerance, since reltol=1e-4 moves the offset found by 0.2 mV
.option reltol=1e-5

.control
set num_threads=1
save v(vcm_bias) v(vdd) v(q)

* take the common mode from the bias
op
let vcm_now = v(vcm_bias)
set vcm_v = "$&vcm_now"
echo "vcm_v = $vcm_v"
alterparam vcm = $vcm_v
destroy all

* A trial reads q after each of the two trial decisions. Bisection a follows a decision of 1
* and bisection b a decision of 0, so their difference is the latch's hysteresis.
set lo_a = -200e-3
set hi_a = 200e-3
set lo_b = -200e-3
set hi_b = 200e-3
set ok = 1

* halve both brackets 12 times, to 98 uV
let step = 0
while step < 12
  let mid = ($lo_a + $hi_a)/2
  set dv_a = "$&mid"
  let mid = ($lo_b + $hi_b)/2
  set dv_b = "$&mid"
  alterparam dva = $dv_a
  alterparam dvb = $dv_b
  reset
  tran 20n 4u
  let half = mean(v(vdd))/2
  meas tran q_one find v(q) at=1.49u
  meas tran q_a find v(q) at=1.99u
  meas tran q_zero find v(q) at=3.49u
  meas tran q_b find v(q) at=3.99u
  if q_one < half or q_zero > half
    echo "error: the decisions at +pre and -pre are not 1 and 0"
    set ok = 0
  end
  if q_a > half
    set hi_a = $dv_a
  else
    set lo_a = $dv_a
  end
  if q_b > half
    set hi_b = $dv_b
  else
    set lo_b = $dv_b
  end
  destroy all
  let step = step + 1
end

* an offset outside the bracket leaves one end where it started
if $lo_a <= -0.2 or $hi_a >= 0.2 or $lo_b <= -0.2 or $hi_b >= 0.2
  echo "error: the offset is outside +-200 mV"
  set ok = 0
end

if $ok > 0
  let after_one = 500*($lo_a + $hi_a)
  let after_zero = 500*($lo_b + $hi_b)
  let offset = (after_one + after_zero)/2
  let hysteresis = after_one - after_zero
  echo "offset_after_one_mv = $&after_one"
  echo "offset_after_zero_mv = $&after_zero"
  echo "hysteresis_mv = $&hysteresis"
  echo "offset_mv = $&offset"
else
  echo "latch offset bench failed, no figure printed"
end
.endc

.end
