* Integrator OTA offsets

xbias vdd 0 pbias pcasc nbias ncasc vcm loop loop ptat_bias

* supply through its pin impedance
vsup vsup 0 {vdd}
rsup vsup vdd 1
csup vdd 0 100p

* both OTAs as followers of vcm, each with its own mismatch draw
xota1 vdd 0 vcm out1 out1 nbias ncasc pbias pcasc folded_cascode
xota2 vdd 0 vcm out2 out2 nbias ncasc pbias pcasc folded_cascode

.control
set num_threads=1
save v(vcm) v(out1) v(out2)
op
let ota1 = (v(out1) - v(vcm))*1000
let ota2 = (v(out2) - v(vcm))*1000
echo "ota1_offset_mv = $&ota1"
echo "ota2_offset_mv = $&ota2"
.endc
.end
