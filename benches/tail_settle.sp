hs_tail tail current after a change of the setting pins

.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE, AS AT THE DRIVER PINS
vsup vcc 0 {vdd}
iiref vcc iref 200u
riref vcc iref 2meg

* VBN COMES FROM HS_BIAS
* The pre-driver and followers draw 22 mA from VPD in the driver, so VPD carries that
* load here too.
xbias vcc 0 iref vpd vterm vbn vx3 vx2 vka vbp hs_bias
ivpd vpd 0 22m

* TAIL HELD NEAR ITS LEVEL IN THE DRIVER
xtail vcc 0 vbn sw1 sw0 tail hs_tail
vtail tail 0 0.6

* PIN CHANGES
* Ideal switches tie a pin to VCC while their control is high. One change every 200 ns
* from 200 ns, through the settings 3 (default), 0, 3, 1, 2, 0, 2 and back to 3, so both
* directions of the largest step (3 to 0, SW1 and SW0 at once) and of the crossed change
* (1 to 2) are covered.
*   setting   SW1    SW0
*   0         tied   tied
*   1         tied   open
*   2         open   tied
*   3         open   open
.model pin_tie sw vt=0.5 vh=0 ron=1e-3 roff=1e12
stie1 sw1 vcc tie1 0 pin_tie
stie0 sw0 vcc tie0 0 pin_tie
vtie1 tie1 0 pwl(0 0 200n 0 200.1n 1 400n 1 400.1n 0 600n 0 600.1n 1 800n 1 800.1n 0 1000n 0 1000.1n 1 1200n 1 1200.1n 0)
vtie0 tie0 0 pwl(0 0 200n 0 200.1n 1 400n 1 400.1n 0 800n 0 800.1n 1 1400n 1 1400.1n 0)

* SMALL-SIGNAL PROBE OF THE REFERENCE
* An AC current into VSET moves it through the string; the loop's closed-loop response is
* VREF over VSET. It carries no DC, so the transient does not see it.
iprobe 0 xtail.vset dc 0 ac 1u

.control
set num_threads=1
save tail vcc i(vtail) xtail.vset xtail.vref
tran 0.1n 1600n 0 0.2n
set ok = 1

let t_stop = time[length(time) - 1]
if t_stop < 1599.9n
  echo FAIL transient stopped at $&t_stop s
  set ok = 0
end
let itail = -i(vtail)

* QUIET AND IN REGULATION BEFORE THE FIRST CHANGE
let start_pp = -1
meas tran start_pp pp itail from=100n to=200n
let ref_start = abs(v(xtail.vref)[0] / v(xtail.vset)[0] - 1)
if start_pp < 0 | start_pp > 10u | ref_start > 0.01
  echo FAIL the reference is not at rest and in regulation before the first change
  set ok = 0
end

* SETTLING AND OVERSHOOT
* Settling is the last time outside 1 % of the final current; overshoot is the
* excursion past the final current in the direction of the step, as a share of the final
* current.
let settle_worst = 0
let overshoot_worst = 0
let index = 1
while index < 8
  let t_step = 200n * index
  let t_end = t_step + 200n
  let t_final = t_end - 20n
  let t_before = t_step - 20n
  let final = -1
  let before = -1
  meas tran final avg itail from=$&t_final to=$&t_end
  meas tran before avg itail from=$&t_before to=$&t_step
  if final le 0 | before le 0
    echo FAIL a measure failed at the change at $&t_step s
    set ok = 0
    break
  end
  let window = (time gt t_step) * (time le t_end)
  let outside = abs(itail - final) gt 0.01 * final
  let t_last = vecmax(outside * window * time)
  let settle = 0
  if t_last > t_step
    let settle = (t_last - t_step) * 1e9
  end
  let step = final - before
  if step > 0
    let overshoot = 100 * (vecmax(window * itail) - final) / final
  else
    let overshoot = 100 * (final - vecmin(window * itail + (1 - window) * 1)) / final
  end
  if overshoot < 0
    let overshoot = 0
  end
  if settle > settle_worst
    let settle_worst = settle
  end
  if overshoot > overshoot_worst
    let overshoot_worst = overshoot
  end
  let index = index + 1
end

set settle_text = "$&settle_worst"
set overshoot_text = "$&overshoot_worst"

* CLOSED-LOOP RESPONSE OF THE REFERENCE
ac dec 20 100k 2g
let response = db(v(xtail.vref) / v(xtail.vset))
let low = -999
let peak = -999
let bw = -1
meas ac low find response at=100k
meas ac peak max response
let corner = low - 3
meas ac bw when response=corner fall=1
if low < -1 | low > 1 | bw le 0
  echo FAIL the closed-loop response of the reference is not unity at low frequency or has no -3 dB point
  set ok = 0
end

if $ok = 1
  let ref_peaking_db = peak - low
  let ref_bw_mhz = bw / 1e6
  echo settle_ns = $settle_text
  echo overshoot_pct = $overshoot_text
  echo ref_peaking_db = $&ref_peaking_db
  echo ref_bw_mhz = $&ref_bw_mhz
end
.endc
.end
