* hamstack swing: static differential swing at each of the four settings, input held at either bit level
.include $ROOT/cells/hs_driver.spice
* The sweep jumps between pin states, so each point gets more iterations than the default.
* The 1 Tohm shunts (at most 5 pA a node) let gmin stepping finish where a jump left hs_bias's
* Q0 without an operating point at some corners.
.option itl2=500 method=gear reltol=1e-4 rshunt=1e12

* SOURCE EMF
* An operating point leaves the coupling capacitors open, so the hold resistors close
* them once the balanced input levels are known. The EMF then sits at those levels plus
* or minus 0.25 V a side, the input that a run of equal bits sees.
vcmp cmp 0 dc 0
vcmn cmn 0 dc 0
ebitp emfp cmp state 0 0.25
ebitn emfn cmn state 0 -0.25
vstate state 0 dc 0
rholdp srcp inp 1e12
rholdn srcn inn 1e12

* SUPPLY, REFERENCES, DRIVER AND LOADS
.include $ROOT/benches/driver_fixture.sp

* SETTING PINS
* vsetting steps through the settings from the smallest swing to the largest. A pin is
* tied to VCC through a bench switch and a 0 V probe, or left open.
*   setting   SW1    SW0
*   0         tied   tied
*   1         tied   open
*   2         open   tied
*   3         open   open   (default)
* The balancing operating point sits at setting 0, the sweep's first, because a first jump
* from the default to both pins tied found no operating point at some crossings.
vsetting setting 0 dc 0
btie1 tie1 0 v = 1 - u(v(setting) - 1.5)
btie0 tie0 0 v = 1 - u(v(setting) - 0.5) + u(v(setting) - 1.5) - u(v(setting) - 2.5)
* 1 ohm and 1 Gohm against the pins' 12 and 24 kohm: with 1 mohm and 1 Tohm some corners
* found no operating point in the sweep
.model pin_tie sw vt=0.5 vh=0 ron=1 roff=1e9
stie1 sw1 pin1 tie1 0 pin_tie
vpin1 pin1 vcc 0
stie0 sw0 pin0 tie0 0 pin_tie
vpin0 pin0 vcc 0

* TAIL CURRENT
* The driver's TAIL net has no probe, so a second hs_tail sees the driver's own VBN and
* TAIL levels at the mirror's end of their routes, taken against hs_tail's own ground, the
* same supply and the same pin states, and its TAIL current is measured.
* The copy has a supply of its own, so the driver's supply current stays its own.
vsup_copy vcc_copy 0 {vdd}
xprobe vcc_copy 0 vbn_copy sw1_copy sw0_copy tail_copy hs_tail
evbn vbn_copy 0 xdut.vbnt xdut.gndt 1
etail tail_copy 0 xdut.tailm xdut.gndt 1
sprobe1 sw1_copy vcc_copy tie1 0 pin_tie
sprobe0 sw0_copy vcc_copy tie0 0 pin_tie

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* MOS TERMINALS OF THE DRIVER
* Every node that a MOS drain, gate, source or body of hs_driver sits on, besides GND.
set mos_nodes = ( v(vcc) v(xdut.vpd) v(xdut.vka) v(xdut.xbias.npg) v(xdut.xbias.ns0) v(xdut.xbias.nb) v(xdut.xbias.nkt) v(xdut.xout.x1p) v(xdut.xout.x1n) v(xdut.tailm) v(xdut.gndb) v(xdut.gndt) v(xdut.gndo) v(xdut.xtail.vset) v(xdut.xtail.vref) v(xdut.xtail.nat) v(xdut.xtail.nad) v(xdut.xtail.nao) v(xdut.xtail.npg) v(xdut.xtail.npd) v(xdut.xtail.feed) v(xdut.xtail.gate) v(xdut.xtail.ref) v(xdut.xtail.casc) v(xdut.vbp) v(xdut.xbias.nas) v(xdut.xbias.nad) v(xdut.xbias.nbc) v(xdut.xbias.vtp) v(xdut.xbias.nbo) )

save all

* BALANCED INPUT
op
let inp0 = v(inp)
let inn0 = v(inn)
alter vcmp dc = op1.inp0
alter vcmn dc = op1.inn0
alter rholdp = 1e-3
alter rholdn = 1e-3

* REFERENCE DEVICES
* The kit's MOS is PSP 103 inside a subcircuit, and PSP gives vds and vdss, the drain
* saturation voltage, as operating-point parameters in the device's own polarity. An
* extracted hs_tail names its devices by number, so show writes every MOS device's pair
* at each of the eight points, and the post finds the reference's devices by their nets.
foreach setting 0 1 2 3
  foreach level -1 1
    alter vsetting dc = $setting
    alter vstate dc = $level
    op
    echo "point $setting $level" >> swing_mos.txt
    show n : vds vdss >> swing_mos.txt
  end
end

* EIGHT OPERATING POINTS
* vstate is the inner sweep, so the rows run setting 0 zero, setting 0 one, setting 1 zero
* and so on.
dc vstate -1 1 2 vsetting 0 3 1
wrdata swing.txt v(setting) v(state) $mos_nodes v(outp) v(outn) v(sw1) v(sw0) v(xdut.vbn) v(xdut.pdp) v(xdut.pdn)

let rows = length(v(state))
let out = v(outp) - v(outn)
let tail = -i(etail)
let supply = -i(vsup)
let ref_error = abs(v(xdut.xtail.vref) / v(xdut.xtail.vset) - 1)

* OPERATING POINT CHECK
* Every row must have its reference in regulation and the supply current, the TAIL level
* and the output common mode in the window of the ac bench.
let outcm = (v(outp) + v(outn)) / 2
let bad = (ref_error ge 0.01) + (supply le 20m) + (supply ge 150m) + (v(xdut.tail) le 0.1) + (v(xdut.tail) ge 1.2)
let bad = bad + (outcm le v(vcc) - 1.5) + (outcm ge v(vcc) - 0.5)
set op_good = 0
if rows = 8
  if vecmax(bad) = 0
    set op_good = 1
  end
end

* SWING AND NOMINAL
* The nominal of each setting is its design value at 4.5 V times VCC/4.5: VSET is a tap
* of a string across VCC, so the swing follows VCC by its own ratio.
let design = vector(4)
let design[0] = 2.700
let design[1] = 3.000
let design[2] = 3.300
let design[3] = 3.600
let swing = vector(4)
let current = vector(4)
let power = vector(4)
let index = 0
while index < 4
  let swing[index] = out[2*index + 1] - out[2*index]
  let current[index] = (tail[2*index] + tail[2*index + 1]) / 2
  let power[index] = v(vcc)[0] * (supply[2*index] + supply[2*index + 1]) / 2
  let index = index + 1
end
let nominal = design * v(vcc)[0] / 4.5
let swing_err_pct = 100 * vecmax(abs(swing / nominal - 1))
let steps = vector(3)
let steps_v = vector(3)
let index = 0
while index < 3
  let steps[index] = 100 * (swing[index + 1] / swing[index] - 1)
  let steps_v[index] = swing[index + 1] - swing[index]
  let index = index + 1
end
let swing_step_min_pct = vecmin(steps)
let swing_step_min_v = vecmin(steps_v)
let swing_step_max_v = vecmax(steps_v)

* REFERENCE HEADROOM
* QT's Vce at its terminals, least over the eight operating points. The MOS margins are
* the post's, from swing_mos.txt.
let ref_npn_vce_min_v = vecmin(v(xdut.xtail.nat) - v(xdut.xtail.nae))
let pin_sw1_ua = vecmax(abs(i(vpin1))) * 1e6
let pin_sw0_ua = vecmax(abs(i(vpin0))) * 1e6
let ref_error_max_pct = vecmax(ref_error) * 100

if $op_good = 1
  let swing_s0_v = swing[0]
  let swing_s1_v = swing[1]
  let swing_s2_v = swing[2]
  let swing_s3_v = swing[3]
  let tail_s0_ma = current[0] * 1e3
  let tail_s1_ma = current[1] * 1e3
  let tail_s2_ma = current[2] * 1e3
  let tail_s3_ma = current[3] * 1e3
  echo "swing_s0_v = $&swing_s0_v"
  echo "swing_s1_v = $&swing_s1_v"
  echo "swing_s2_v = $&swing_s2_v"
  echo "swing_s3_v = $&swing_s3_v"
  echo "swing_err_pct = $&swing_err_pct"
  echo "swing_step_min_pct = $&swing_step_min_pct"
  echo "swing_step_min_v = $&swing_step_min_v"
  echo "swing_step_max_v = $&swing_step_max_v"
  if swing_step_min_v > 0
    let swing_step_ratio = swing_step_max_v / swing_step_min_v
    echo "swing_step_ratio = $&swing_step_ratio"
  else
    echo "swing bench: the settings are not monotonic, so the steps have no ratio"
  end
  echo "tail_s0_ma = $&tail_s0_ma"
  echo "tail_s1_ma = $&tail_s1_ma"
  echo "tail_s2_ma = $&tail_s2_ma"
  echo "tail_s3_ma = $&tail_s3_ma"
  let power_s0_mw = power[0] * 1e3
  echo "power_s0_mw = $&power_s0_mw"
  let power_s1_mw = power[1] * 1e3
  echo "power_s1_mw = $&power_s1_mw"
  let power_s2_mw = power[2] * 1e3
  echo "power_s2_mw = $&power_s2_mw"
  let power_s3_mw = power[3] * 1e3
  echo "power_s3_mw = $&power_s3_mw"
  echo "pin_sw1_ua = $&pin_sw1_ua"
  echo "pin_sw0_ua = $&pin_sw0_ua"
  echo "ref_error_max_pct = $&ref_error_max_pct"
  echo "ref_npn_vce_min_v = $&ref_npn_vce_min_v"
else
  echo "swing bench: an operating point is out of its window or missing"
end

* PRE-DRIVER SWING
* The pre-driver's nominal is 500 mVpp differential at 4.3 V and follows VCC by its own
* ratio, as its tail reference does.
let predrv = v(xdut.pdp) - v(xdut.pdn)
let predrv_swing = vector(4)
let index = 0
while index < 4
  let predrv_swing[index] = predrv[2*index + 1] - predrv[2*index]
  let index = index + 1
end
let predrv_nominal = 0.5 * v(vcc)[0] / 4.3
let predrv_swing_mv = vecmin(predrv_swing) * 1e3
let predrv_err_pct = 100 * vecmax(abs(predrv_swing / predrv_nominal - 1))
if $op_good = 1
  echo "predrv_swing_mv = $&predrv_swing_mv"
  echo "predrv_err_pct = $&predrv_err_pct"
end
.endc
.end
