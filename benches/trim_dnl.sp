* Trim ladder step error over every word

.include circuit/ptat_bias.spice

xbias vdd 0 pbias pcasc nbias ncasc vcm loop loop ptat_bias

* supply through its pin impedance
vsup vsup 0 {vdd}
rsup vsup vdd 1
csup vdd 0 100p

* trim pins through pin resistance, each set by alter
vt0 t0_s 0 0
rt0 t0_s t0 100
vt1 t1_s 0 0
rt1 t1_s t1 100
vt2 t2_s 0 0
rt2 t2_s t2 100
vt3 t3_s 0 0
rt3 t3_s t3 100
vt4 t4_s 0 0
rt4 t4_s t4 100
vt5 t5_s 0 0
rt5 t5_s t5 100
vt6 t6_s 0 0
rt6 t6_s t6 100
vsg sg_s 0 0
rsg sg_s sg 100

xdut vdd 0 pbias pcasc t0 t1 t2 t3 t4 t5 t6 sg cal_p cal_n trim_ladder

* load cal_p and cal_n with the network's calibration switches in phi1, onto one unit capacitor
vph ph 0 {vdd}
vphb phb 0 0
xn_bc1 bc ph cal_p 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_bc1 bc phb cal_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn_bc2 bc phb cal_n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp_bc2 bc ph cal_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
cu bc vcm 39.6f

.control
set num_threads=1
save v(cal_p) v(cal_n) v(vsup)
op
let level = v(vsup)
set vh = "$&level"

* find the LSB from the two full-scale words
let mag = 127
  let b = floor(mag / 1) - 2 * floor(mag / 2)
  let bv = b * $vh
  alter vt0 dc = $&bv
  let b = floor(mag / 2) - 2 * floor(mag / 4)
  let bv = b * $vh
  alter vt1 dc = $&bv
  let b = floor(mag / 4) - 2 * floor(mag / 8)
  let bv = b * $vh
  alter vt2 dc = $&bv
  let b = floor(mag / 8) - 2 * floor(mag / 16)
  let bv = b * $vh
  alter vt3 dc = $&bv
  let b = floor(mag / 16) - 2 * floor(mag / 32)
  let bv = b * $vh
  alter vt4 dc = $&bv
  let b = floor(mag / 32) - 2 * floor(mag / 64)
  let bv = b * $vh
  alter vt5 dc = $&bv
  let b = floor(mag / 64) - 2 * floor(mag / 128)
  let bv = b * $vh
  alter vt6 dc = $&bv
alter vsg dc = 0
op
let vc = v(cal_p) - v(cal_n)
set vtop = "$&vc"
let sgv = $vh
alter vsg dc = $&sgv
op
let vc = v(cal_p) - v(cal_n)
let lsb = ($vtop - vc) / 254
set lsb = "$&lsb"
let lsb_mv = lsb * 1000
echo "lsb_mv = $&lsb_mv"

* step through the words from -127 to +127, sign-magnitude with the sign on sg
set index = 0
set worst = 0
repeat 255
  let signed = $index - 127
  set word = "$&signed"
  let mag = abs(signed)
  let b = floor(mag / 1) - 2 * floor(mag / 2)
  let bv = b * $vh
  alter vt0 dc = $&bv
  let b = floor(mag / 2) - 2 * floor(mag / 4)
  let bv = b * $vh
  alter vt1 dc = $&bv
  let b = floor(mag / 4) - 2 * floor(mag / 8)
  let bv = b * $vh
  alter vt2 dc = $&bv
  let b = floor(mag / 8) - 2 * floor(mag / 16)
  let bv = b * $vh
  alter vt3 dc = $&bv
  let b = floor(mag / 16) - 2 * floor(mag / 32)
  let bv = b * $vh
  alter vt4 dc = $&bv
  let b = floor(mag / 32) - 2 * floor(mag / 64)
  let bv = b * $vh
  alter vt5 dc = $&bv
  let b = floor(mag / 64) - 2 * floor(mag / 128)
  let bv = b * $vh
  alter vt6 dc = $&bv
  let sgv = 0
  if signed lt 0
    let sgv = $vh
  end
  alter vsg dc = $&sgv
  op
  let vc = v(cal_p) - v(cal_n)
  if $index gt 0
    let error = (vc - $previous) / $lsb - 1
    if abs(error) gt abs($worst)
      set worst = "$&error"
    end
  end
  if $word eq 0
    set vzero = "$&vc"
  end
  if $word eq 1
    let frac = (vc - $vzero) / (1 * $lsb)
    echo "bit0_step = $&frac"
  end
  if $word eq 2
    let frac = (vc - $vzero) / (2 * $lsb)
    echo "bit1_step = $&frac"
  end
  if $word eq 4
    let frac = (vc - $vzero) / (4 * $lsb)
    echo "bit2_step = $&frac"
  end
  if $word eq 8
    let frac = (vc - $vzero) / (8 * $lsb)
    echo "bit3_step = $&frac"
  end
  if $word eq 16
    let frac = (vc - $vzero) / (16 * $lsb)
    echo "bit4_step = $&frac"
  end
  if $word eq 32
    let frac = (vc - $vzero) / (32 * $lsb)
    echo "bit5_step = $&frac"
  end
  if $word eq 64
    let frac = (vc - $vzero) / (64 * $lsb)
    echo "bit6_step = $&frac"
  end
  set previous = "$&vc"
  let next = $index + 1
  set index = "$&next"
end
echo "dnl_lsb = $worst"
.endc
.end
