* First integrator noise charge, estimated from .noise

.param alpha=10.758 cint1=9   ; C_PTAT/Cu and Cint1/Cu as drawn, checked against the loop's coefficients

* supply through its pin impedance, and the noise analysis's nominal input
vsup vsup 0 {vdd} ac 1
rsup vsup vdd 1
csup vdd 0 100p

* phase levels through driver resistance
vhi hi_s 0 {vdd}
rhi hi_s hi 100
vlo lo_s 0 0
rlo lo_s lo 100

* phi1 setup: every input capacitor on its first node, top plates on vcm
xbias_1 vdd 0 pbias_1 pcasc_1 nbias_1 ncasc_1 vcm_1 loop_1 loop_1 ptat_bias
xcore_1 vdd 0 pbias_1 pcasc_1 ve1_1 ve8_1 bipolar_core
xtrim_1 vdd 0 pbias_1 pcasc_1 lo lo lo lo lo lo lo lo cal_p_1 cal_n_1 trim_ladder
xsc_1 vdd 0 ve1_1 ve8_1 cal_p_1 cal_n_1 vcm_1 vg1_1 x1_1 vg2_1 x2_1 sum_1 ref_1
+ hi lo hi lo lo hi lo hi hi lo lo hi hi lo lo hi hi lo lo hi lo hi sc_network
xota1_1 vdd 0 vcm_1 vg1_1 x1_1 nbias_1 ncasc_1 pbias_1 pcasc_1 folded_cascode
xota2_1 vdd 0 vcm_1 vg2_1 x2_1 nbias_1 ncasc_1 pbias_1 pcasc_1 folded_cascode
xcmp_1 vdd 0 hi ref_1 sum_1 outp_1 outn_1 strongarm_latch

* phi2 setup with BS = 0: the PTAT capacitor moves to ve1, the others stay
xbias_2 vdd 0 pbias_2 pcasc_2 nbias_2 ncasc_2 vcm_2 loop_2 loop_2 ptat_bias
xcore_2 vdd 0 pbias_2 pcasc_2 ve1_2 ve8_2 bipolar_core
xtrim_2 vdd 0 pbias_2 pcasc_2 lo lo lo lo lo lo lo lo cal_p_2 cal_n_2 trim_ladder
xsc_2 vdd 0 ve1_2 ve8_2 cal_p_2 cal_n_2 vcm_2 vg1_2 x1_2 vg2_2 x2_2 sum_2 ref_2
+ lo hi lo hi hi lo hi lo lo hi hi lo hi lo lo hi hi lo lo hi lo hi sc_network
xota1_2 vdd 0 vcm_2 vg1_2 x1_2 nbias_2 ncasc_2 pbias_2 pcasc_2 folded_cascode
xota2_2 vdd 0 vcm_2 vg2_2 x2_2 nbias_2 ncasc_2 pbias_2 pcasc_2 folded_cascode
xcmp_2 vdd 0 hi ref_2 sum_2 outp_2 outn_2 strongarm_latch

* phi2 setup with BS = 1: Cu moves to ground and the calibration capacitor to cal_n
xbias_3 vdd 0 pbias_3 pcasc_3 nbias_3 ncasc_3 vcm_3 loop_3 loop_3 ptat_bias
xcore_3 vdd 0 pbias_3 pcasc_3 ve1_3 ve8_3 bipolar_core
xtrim_3 vdd 0 pbias_3 pcasc_3 lo lo lo lo lo lo lo lo cal_p_3 cal_n_3 trim_ladder
xsc_3 vdd 0 ve1_3 ve8_3 cal_p_3 cal_n_3 vcm_3 vg1_3 x1_3 vg2_3 x2_3 sum_3 ref_3
+ lo hi lo hi hi lo hi lo hi lo lo hi lo hi hi lo hi lo lo hi lo hi sc_network
xota1_3 vdd 0 vcm_3 vg1_3 x1_3 nbias_3 ncasc_3 pbias_3 pcasc_3 folded_cascode
xota2_3 vdd 0 vcm_3 vg2_3 x2_3 nbias_3 ncasc_3 pbias_3 pcasc_3 folded_cascode
xcmp_3 vdd 0 hi ref_3 sum_3 outp_3 outn_3 strongarm_latch

* The large inductors hold each integrator output at its virtual ground for the operating
* point only, and are open at every frequency of the noise analysis.
lhold1_1 x1_1 vg1_1 1e12
lhold2_1 x2_1 vg2_1 1e12
lhold1_2 x1_2 vg1_2 1e12
lhold2_2 x2_2 vg2_2 1e12
lhold1_3 x1_3 vg1_3 1e12
lhold2_3 x2_3 vg2_3 1e12

* sense the charges in units of Cu times 1 V, in noiseless sources that load nothing
* The phi1 probe is the charge that the input capacitors hold when phi1a opens, and the phi2
* probes the charge that Cint1 holds when phi2a opens, both read across the capacitors' own
* plates so that the plate-swap switches' noise voltage is not counted as charge. The wire
* loads of the top plates and the virtual ground are left out.
bq1 q1 0 v = {alpha}*(v(xsc_1.top1) - v(xsc_1.bp)) + (v(xsc_1.top1) - v(xsc_1.bv)) + (v(xsc_1.top1) - v(xsc_1.bc))
bq2 q2 0 v = {cint1}*(v(xsc_2.b1) - v(xsc_2.a1))
bq3 q3 0 v = {cint1}*(v(xsc_3.b1) - v(xsc_3.a1))
balpha alpha_set 0 v = {alpha}
bcint1 cint1_set 0 v = {cint1}

* KLU breaks .noise, so the default Sparse solver is asked for by name.
.options sparse

* A save list leaves the noise analysis with no output, so this deck has none.
.control
set num_threads=1
op
let vbe = v(ve1_1)
let dvbe = v(ve1_1) - v(ve8_1)
let vcm = v(vcm_1)
let alpha = v(alpha_set)
let cint1 = v(cint1_set)
print vbe dvbe vcm alpha cint1 > noise_op.txt
destroy all

* integrate each probe from 1 kHz, because the chop takes noise slower than a 256 us reading
* out as an offset
noise v(q1) vsup dec 20 1k 100g 1
print all > noise_phi1.txt
destroy all
noise v(q2) vsup dec 20 1k 100g 1
print all > noise_phi2_bs0.txt
destroy all
noise v(q3) vsup dec 20 1k 100g 1
print all > noise_phi2_bs1.txt
.endc

.end
