* Integrator OTA offset, drawn OTA

.include circuit/ptat_bias.spice

xbias vdd 0 pbias pcasc nbias ncasc vcm loop loop ptat_bias

* supply through its pin impedance
vsup vsup 0 {vdd}
rsup vsup vdd 1
csup vdd 0 100p

* the OTA as a follower of vcm
xota vdd 0 vcm out out nbias ncasc pbias pcasc folded_cascode

.control
set num_threads=1
save v(vcm) v(out)
op
let offset = (v(out) - v(vcm))*1000
echo "offset_mv = $&offset"
.endc
.end
