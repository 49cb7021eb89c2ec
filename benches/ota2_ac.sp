* Second integrator loop gain

.param swing=0

* supply through its pin impedance
vsup vsup 0 {vdd}
rsup vsup vdd 1
csup vdd 0 100p

* phase levels through driver resistance
vhi hi_s 0 {vdd}
rhi hi_s hi 100
vlo lo_s 0 0
rlo lo_s lo 100

* phi1 setup: bias, core, ladder at code zero, network, both OTAs and the comparator
xbias_1 vdd 0 pbias_1 pcasc_1 nbias_1 ncasc_1 vcm_1 loop_1 loop_1 ptat_bias
xcore_1 vdd 0 pbias_1 pcasc_1 ve1_1 ve8_1 bipolar_core
xtrim_1 vdd 0 pbias_1 pcasc_1 lo lo lo lo lo lo lo lo cal_p_1 cal_n_1 trim_ladder
xsc_1 vdd 0 ve1_1 ve8_1 cal_p_1 cal_n_1 vcm_1 vg1_1 x1_1 vg2_1 x2_1 sum_1 ref_1
+ hi lo hi lo lo hi lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo hi sc_network
xota1_1 vdd 0 vcm_1 vg1_1 x1_1 nbias_1 ncasc_1 pbias_1 pcasc_1 folded_cascode
xota2_1 vdd_ota_1 0 vcm_1 inn_1 x2_1 nbias_1 ncasc_1 pbias_1 pcasc_1 folded_cascode
xcmp_1 vdd 0 hi ref_1 sum_1 outp_1 outn_1 strongarm_latch
vdd_ota_1 vdd vdd_ota_1 0

* The probe pair breaks the loop at the OTA input for AC, and the large inductors hold each
* output at its virtual ground plus swing for the operating point only.
vprobe_1 inn_1 vg2_1 dc 0 ac 1
iprobe_1 0 inn_1 dc 0 ac 0
lhold2_1 x2_1 h2_1 1e12
vhold2_1 h2_1 vg2_1 {swing}
lhold1_1 x1_1 h1_1 1e12
vhold1_1 h1_1 vg1_1 0

* phi2 setup: bias, core, ladder at code zero, network, both OTAs and the comparator
xbias_2 vdd 0 pbias_2 pcasc_2 nbias_2 ncasc_2 vcm_2 loop_2 loop_2 ptat_bias
xcore_2 vdd 0 pbias_2 pcasc_2 ve1_2 ve8_2 bipolar_core
xtrim_2 vdd 0 pbias_2 pcasc_2 lo lo lo lo lo lo lo lo cal_p_2 cal_n_2 trim_ladder
xsc_2 vdd 0 ve1_2 ve8_2 cal_p_2 cal_n_2 vcm_2 vg1_2 x1_2 vg2_2 x2_2 sum_2 ref_2
+ lo hi lo hi hi lo hi lo lo hi hi lo hi lo lo hi hi lo lo hi lo hi sc_network
xota1_2 vdd 0 vcm_2 vg1_2 x1_2 nbias_2 ncasc_2 pbias_2 pcasc_2 folded_cascode
xota2_2 vdd_ota_2 0 vcm_2 inn_2 x2_2 nbias_2 ncasc_2 pbias_2 pcasc_2 folded_cascode
xcmp_2 vdd 0 hi ref_2 sum_2 outp_2 outn_2 strongarm_latch
vdd_ota_2 vdd vdd_ota_2 0

* The probe pair breaks the loop at the OTA input for AC, and the large inductors hold each
* output at its virtual ground plus swing for the operating point only.
vprobe_2 inn_2 vg2_2 dc 0 ac 0
iprobe_2 0 inn_2 dc 0 ac 0
lhold2_2 x2_2 h2_2 1e12
vhold2_2 h2_2 vg2_2 {swing}
lhold1_2 x1_2 h1_2 1e12
vhold1_2 h1_2 vg1_2 0

.control
save v(inn_1) v(vg2_1) v(inn_2) v(vg2_2) i(vprobe_1) i(vprobe_2) i(vdd_ota_1) v(x2_1) v(vcm_1)
op
let ota_current_ua = 1e6*i(vdd_ota_1)
let out_offset_v = v(x2_1) - v(vcm_1)
echo "ota_current_ua = $&ota_current_ua"
echo "out_offset_v = $&out_offset_v"

* inject one setup at a time, voltage then current
ac dec 20 100 1g
alter @vprobe_1[acmag] = 0
alter @iprobe_1[acmag] = 1
ac dec 20 100 1g
alter @iprobe_1[acmag] = 0
alter @vprobe_2[acmag] = 1
ac dec 20 100 1g
alter @vprobe_2[acmag] = 0
alter @iprobe_2[acmag] = 1
ac dec 20 100 1g

* combine the two injections by the general feedback theorem
let tv1 = -ac1.v(vg2_1)/ac1.v(inn_1)
let ti1 = ac2.i(vprobe_1)/(1 - ac2.i(vprobe_1))
let lg1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -ac3.v(vg2_2)/ac3.v(inn_2)
let ti2 = ac4.i(vprobe_2)/(1 - ac4.i(vprobe_2))
let lg2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)

* write both loop gains for the post script
set wr_singlescale
set wr_vecnames
let lg = lg1
wrdata loopgain_phi1.txt lg
let lg = lg2
wrdata loopgain_phi2.txt lg
.endc
.end
