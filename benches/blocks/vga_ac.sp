vga small-signal gain and phase of every level, and input impedance

* ngspice knows no pi in parameter expressions, so define it ahead of the passives
.param pi = 3.141592653589793
.include ../../circuits/passives.spice
.include ../../circuits/vga.spice

* these bias values hold only at tt: 1.75 mA a side and x_a at 1.19 V, as the bias block sets them
.param vb_vga = 1.07
.param vb_mx = 2.175
.param bit0 = 1
.param bit1 = 1
.param bit2 = 0
.param bit3 = 1
.param bit4 = 1
.param bit5 = 0
.param bit6 = 1
.param bit7 = 1
.param bit8 = 0
.param drive_p = 0.5
.param drive_n = -0.5

vcc vcc 0 {vdd}
vlogic vlogic 0 {vlogic}

* bias stand-ins
vbias_vga bias_vga 0 {vb_vga}
vbias_mx bias_mx 0 {vb_mx}
rbias_mx bias_mx vb_mx 200

* input through 50 ohm a side
vin_p drive_p bias_vga dc 0 ac {drive_p}
vin_n drive_n bias_vga dc 0 ac {drive_n}
rsource_p drive_p in_p 50
rsource_n drive_n in_n 50

* summing node stand-in, 40 ohm with its capacitance tuned out
* 120 pH resonates the 34 fF of one matrix output at 79 GHz, as the combiner will for both VGAs
rload_p out_p vcc 40
rload_n out_n vcc 40
xtune_p out_p vcc ind l=120p
xtune_n out_n vcc ind l=120p

* off bits through the stdcell drivers
vbit0 level0 0 {vlogic*bit0}
vbit1 level1 0 {vlogic*bit1}
vbit2 level2 0 {vlogic*bit2}
vbit3 level3 0 {vlogic*bit3}
vbit4 level4 0 {vlogic*bit4}
vbit5 level5 0 {vlogic*bit5}
vbit6 level6 0 {vlogic*bit6}
vbit7 level7 0 {vlogic*bit7}
vbit8 level8 0 {vlogic*bit8}
xdriver0 off0 level0 vlogic 0 sg13g2_buf_2
xdriver1 off1 level1 vlogic 0 sg13g2_buf_2
xdriver2 off2 level2 vlogic 0 sg13g2_buf_2
xdriver3 off3 level3 vlogic 0 sg13g2_buf_2
xdriver4 off4 level4 vlogic 0 sg13g2_buf_2
xdriver5 off5 level5 vlogic 0 sg13g2_buf_2
xdriver6 off6 level6 vlogic 0 sg13g2_buf_2
xdriver7 off7 level7 vlogic 0 sg13g2_buf_2
xdriver8 off8 level8 vlogic 0 sg13g2_buf_2

xdut in_p in_n out_p out_n vb_mx off0 off1 off2 off3 off4 off5 off6 off7 off8 vcc 0 vga

.control
set num_threads=1
set noaskquit

* bits a_p a_n a_d b_p b_n b_d c_p c_n c_d for levels -3 to 3, where 1 turns a destination off
setplot const
compose pattern values 1 0 1 1 0 1 1 0 1  1 0 1 1 0 1 1 1 0  1 0 1 1 1 0 1 1 0  1 1 0 1 1 0 1 1 0  0 1 1 1 1 0 1 1 0  0 1 1 0 1 1 1 1 0  0 1 1 0 1 1 0 1 1

* operating point at full weight
alterparam bit0 = 0
alterparam bit1 = 1
alterparam bit2 = 1
alterparam bit3 = 0
alterparam bit4 = 1
alterparam bit5 = 1
alterparam bit6 = 0
alterparam bit7 = 1
alterparam bit8 = 1
reset
op
let vx_a = v(xdut.x_a)
let vx_b = v(xdut.x_b)
let vemitter = v(xdut.xgm.emitter_a)
let icc = -i(vcc)
echo "x_a_dc_v = $&vx_a"
echo "x_b_dc_v = $&vx_b"
echo "emitter_a_dc_v = $&vemitter"
let supply_ma = 1e3 * icc
echo "supply_current_ma = $&supply_ma"
let vce_gm = v(xdut.x_a) - v(xdut.xgm.emitter_a)
let vce_signed = v(out_p) - v(xdut.x_a)
let vce_dumped = v(vcc) - v(xdut.x_a)
* the drawn matrix labels only group c's bases, so the off unit read is c_d
let veb_off = v(xdut.x_a) - v(xdut.xmatrix.base_cd)
let vce_min = min(vce_gm, vce_signed)
let vce_max = max(vce_gm, vce_dumped)
let base_off = v(xdut.xmatrix.base_cd)
echo "vce_min_v = $&vce_min"
echo "vce_max_v = $&vce_max"
echo "veb_reverse_max_v = $&veb_off"
echo "base_off_v = $&base_off"

* gain and phase of each level
setplot const
let level = -3
let reference = 0
let spread_high = -360
let spread_low = 360
while level < 4
  setplot const
  let start = (level + 3) * 9
  let b0 = pattern[start]
  let b1 = pattern[start + 1]
  let b2 = pattern[start + 2]
  let b3 = pattern[start + 3]
  let b4 = pattern[start + 4]
  let b5 = pattern[start + 5]
  let b6 = pattern[start + 6]
  let b7 = pattern[start + 7]
  let b8 = pattern[start + 8]
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  alterparam bit5 = $&b5
  alterparam bit6 = $&b6
  alterparam bit7 = $&b7
  alterparam bit8 = $&b8
  reset
  ac lin 1 79e9 79e9
  let response = v(out_p, out_n) / v(in_p, in_n)
  let gain_db = db(response)
  let phase_deg = cph(response) * 180 / pi
  if level < 0
    let magnitude = -level
    set tag = "m$&magnitude"
  else
    set tag = "$&level"
  end
  echo "gain_level_{$tag}_db = $&gain_db"
  echo "phase_level_{$tag}_deg = $&phase_deg"
  set phase_now = "$&phase_deg"
  setplot const
  let phase_now = $phase_now
  if level = -3
    let reference = phase_now + 180
  end
  if level <> 0
    let delta = phase_now - reference
    if level < 0
      let delta = delta + 180
    end
    let delta = delta - 360 * floor((delta + 180) / 360)
    if delta > spread_high
      let spread_high = delta
    end
    if delta < spread_low
      let spread_low = delta
    end
  end
  setplot const
  let level = level + 1
end

let phase_spread = spread_high - spread_low
echo "phase_spread_deg = $&phase_spread"

* input impedance at full weight and with every group dumped
let worst_diff = 1e9
let worst_cm = 1e9
foreach state 3 0
  if $state = 3
    alterparam bit0 = 0
    alterparam bit3 = 0
    alterparam bit6 = 0
    alterparam bit2 = 1
    alterparam bit5 = 1
    alterparam bit8 = 1
  else
    alterparam bit0 = 1
    alterparam bit3 = 1
    alterparam bit6 = 1
    alterparam bit2 = 0
    alterparam bit5 = 0
    alterparam bit8 = 0
  end
  alterparam bit1 = 1
  alterparam bit4 = 1
  alterparam bit7 = 1
  alterparam drive_n = -0.5
  reset
  ac dec 50 1e9 200e9
  let zdiff = v(in_p, in_n) / (-i(vin_p))
  let rdiff = real(zdiff)
  let rdiff_min = vecmin(rdiff)
  set least = "$&rdiff_min"
  setplot const
  let rdiff_min = $least
  if rdiff_min < worst_diff
    let worst_diff = rdiff_min
  end
  alterparam drive_n = 0.5
  reset
  ac dec 50 1e9 200e9
  let zcm = v(in_p) / (-i(vin_p) - i(vin_n))
  let rcm = real(zcm)
  let rcm_min = vecmin(rcm)
  set least = "$&rcm_min"
  setplot const
  let rcm_min = $least
  if rcm_min < worst_cm
    let worst_cm = rcm_min
  end
end
let worst = worst_diff
if worst_cm < worst
  let worst = worst_cm
end
echo "zin_diff_real_min_ohm = $&worst_diff"
echo "zin_cm_real_min_ohm = $&worst_cm"
echo "zin_real_min_ohm = $&worst"
.endc

.end
