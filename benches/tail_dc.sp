hs_tail tail current against the TAIL voltage, at the largest setting

* SUPPLY AND REFERENCE, AS AT THE DRIVER PINS
Vcc vcc 0 {vdd}
Iiref vcc iref 200u
Riref vcc iref 2meg

* VBN COMES FROM HS_BIAS
* The pre-driver and followers draw 22 mA from VPD in the driver, so VPD carries that
* load here too.
xbias vcc 0 iref vpd vterm vbn vx3 vx2 vka vbp hs_bias
Ivpd vpd 0 22m

* LARGEST SETTING
* Both pins open give the largest reference current, the default.
xtail vcc 0 vbn sw1 sw0 tail hs_tail
Vtail tail 0 0.55

.control
set num_threads=1
dc Vtail 0.3 1.0 0.005
let itail = -i(vtail)

* a failed measure keeps the sentinel
let tail55 = -1
let tailmax = -1
let tailmin = -1
let vend = -1
let vset55 = -1
let vref55 = -1
meas dc tail55 find itail at=0.55
meas dc vset55 find v(xtail.vset) at=0.55
meas dc vref55 find v(xtail.vref) at=0.55
meas dc tailmax max itail from=0.40 to=1.0
meas dc tailmin min itail from=0.40 to=1.0
meas dc vend find v(tail) at=1.0

* The converter must regulate, or the figures describe a failed operating point.
let ref_error_pct = 100
if vset55 > 0 & vref55 > 0
  let ref_error_pct = 100 * abs(vref55 / vset55 - 1)
end
if tail55 > 0 & ref_error_pct < 1
  let tail_ma = tail55 * 1000
  echo tail_ma = $&tail_ma
  echo ref_error_pct = $&ref_error_pct
  if tailmax > 0 & tailmin > 0 & vend > 0
    let rise = (tailmax - tail55) / tail55
    let fall = (tail55 - tailmin) / tail55
    let tail_error_pct = 100 * rise
    if fall > rise
      let tail_error_pct = 100 * fall
    end
    echo tail_error_pct = $&tail_error_pct
  end
else
  echo "tail_dc bench: the converter is out of regulation or a measure failed"
end
.endc
.end
