hs_tail tail current against the TAIL voltage

* ISW fed from the supply, as at the driver pins
Vcc vcc 0 {vdd}
Iisw vcc feed 1m
Rfeed vcc feed 2meg
Visw feed isw 0

xtail isw tail 0 hs_tail
Vtail tail 0 0.55

.control
set num_threads=1
dc Vtail 0.3 1.0 0.005
let itail = -i(vtail)
let ipin = i(visw)

* a failed measure keeps the sentinel
let tail55 = -1
let pin55 = -1
let tailmax = -1
let tailmin = -1
let vend = -1
meas dc tail55 find itail at=0.55
meas dc pin55 find ipin at=0.55
meas dc tailmax max itail from=0.40 to=1.0
meas dc tailmin min itail from=0.40 to=1.0
meas dc vend find v(tail) at=1.0

if tail55 > 0
  let tail_ma = tail55 * 1000
  echo tail_ma = $&tail_ma
  if pin55 > 0
    let tail_ratio = tail55 / pin55
    echo tail_ratio = $&tail_ratio
  end
  if tailmax > 0 & tailmin > 0 & vend > 0
    let rise = (tailmax - tail55) / tail55
    let fall = (tail55 - tailmin) / tail55
    let tail_error_pct = 100 * rise
    if fall > rise
      let tail_error_pct = 100 * fall
    end
    echo tail_error_pct = $&tail_error_pct
  end
end
.endc
.end
