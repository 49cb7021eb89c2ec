* Trim step on the first integrator

.include circuit/modulator.spice
.include circuit/leitho.spice

* four sensors: trim word +127 and -127, each with CHOP low and high
xs1 vdd 0 clk reset_n lo hi hi hi hi hi hi hi lo bs1 leitho
xs2 vdd 0 clk reset_n lo hi hi hi hi hi hi hi hi bs2 leitho
xs3 vdd 0 clk reset_n hi hi hi hi hi hi hi hi lo bs3 leitho
xs4 vdd 0 clk reset_n hi hi hi hi hi hi hi hi hi bs4 leitho
cbs1 bs1 0 50f
cbs2 bs2 0 50f
cbs3 bs3 0 50f
cbs4 bs4 0 50f
.ic v(xs1.xmod.q)=0 v(xs2.xmod.q)=0 v(xs3.xmod.q)=0 v(xs4.xmod.q)=0
* the whole sensor's settings, since a flip-flop upset at reltol 3e-4 can reset an integrator
.option method=gear reltol=1e-4

* supply through its pin
vsup vsup 0 {vdd}
rsup vsup vdd 1
csup vdd 0 100p

* clock, reset and static pins through pin resistance
vclk clk_s 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 750n 0 752n {vdd})
rrst rst_s reset_n 100
vhi hi_s 0 {vdd}
rhi hi_s hi 100
vlo lo_s 0 0
rlo lo_s lo 100

.control
set num_threads=1
save v(xs1.xmod.x1) v(xs2.xmod.x1) v(xs3.xmod.x1) v(xs4.xmod.x1) v(bs1) v(bs2) v(bs3) v(bs4)
+ v(xs1.ve1) v(xs1.cal_p) v(xs1.cal_n) v(xs2.cal_p) v(xs2.cal_n) v(vdd)
+ v(xs1.xmod.xphase.chop_r) v(xs1.xmod.rst_b) v(xs1.xmod.swap) v(xs1.xmod.q) v(xs2.xmod.xphase.chop_r) v(xs2.xmod.rst_b) v(xs2.xmod.swap) v(xs2.xmod.q) v(xs3.xmod.xphase.chop_r) v(xs3.xmod.rst_b) v(xs3.xmod.swap) v(xs3.xmod.q) v(xs4.xmod.xphase.chop_r) v(xs4.xmod.rst_b) v(xs4.xmod.swap) v(xs4.xmod.q)
tran 2n 7u 0 20n
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata trim_step.txt v(xs1.xmod.x1) v(xs2.xmod.x1) v(xs3.xmod.x1) v(xs4.xmod.x1) v(bs1) v(bs2) v(bs3) v(bs4) v(xs1.ve1) v(xs1.cal_p) v(xs1.cal_n) v(xs2.cal_p) v(xs2.cal_n) v(vdd) v(xs1.xmod.xphase.chop_r) v(xs1.xmod.rst_b) v(xs1.xmod.swap) v(xs1.xmod.q) v(xs2.xmod.xphase.chop_r) v(xs2.xmod.rst_b) v(xs2.xmod.swap) v(xs2.xmod.q) v(xs3.xmod.xphase.chop_r) v(xs3.xmod.rst_b) v(xs3.xmod.swap) v(xs3.xmod.q) v(xs4.xmod.xphase.chop_r) v(xs4.xmod.rst_b) v(xs4.xmod.swap) v(xs4.xmod.q)
.endc
.end
