* Bipolar core dVBE, drawn core

.include circuit/ptat_bias.spice

xbias vdd 0 pbias pcasc nbias ncasc vcm loop loop ptat_bias
xcore vdd 0 pbias pcasc ve1 ve8 bipolar_core

* supply through its pin impedance
vsup vsup 0 {vdd}
rsup vsup vdd 1
csup vdd 0 100p

* emitter loads of the sampling network
cl1 ve1 0 0.6p
cl8 ve8 0 0.5p

.control
save v(ve1) v(ve8)
op
let dvbe = (v(ve1) - v(ve8))*1000
echo "dvbe_mv = $&dvbe"
echo "vbe_v = $&v(ve1)"
.endc
.end
