hs_tail DC sweep at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../build/cells/hs_tail.spice
.param vdd=4.5
.temp 27

Vcc vcc 0 {vdd}
Iisw vcc feed 1m
Rfeed vcc feed 2meg
Visw feed isw 0

xtail isw tail 0 hs_tail
Vtail tail 0 dc 0.55 ac 1

.control
set num_threads=1

* SWEEP
dc Vtail 0.3 1.0 0.005
let itail = -i(vtail)
let ipin = i(visw)
let tail55 = -1
let pin55 = -1
let tail40 = -1
let tail43 = -1
let tail100 = -1
let tailmax = -1
let tailmin = -1
meas dc tail55 find itail at=0.55
meas dc pin55 find ipin at=0.55
meas dc tail40 find itail at=0.40
meas dc tail43 find itail at=0.43
meas dc tail100 find itail at=1.0
meas dc tailmax max itail from=0.40 to=1.0
meas dc tailmin min itail from=0.40 to=1.0

* node voltages at TAIL = 0.55 V
foreach node isw xtail.gate xtail.ref xtail.casc
  let level = -1
  meas dc level find v($node) at=0.55
  if level > 0
    echo v_$node = $&level
  end
end

if tail55 > 0 & pin55 > 0
  let tail_ma = tail55 * 1000
  let tail_ratio = tail55 / pin55
  echo tail_ma = $&tail_ma
  echo tail_ratio = $&tail_ratio
  if tail40 > 0 & tail43 > 0 & tail100 > 0
    let dev40_pct = 100 * (tail40 / tail55 - 1)
    let dev43_pct = 100 * (tail43 / tail55 - 1)
    let dev100_pct = 100 * (tail100 / tail55 - 1)
    echo dev40_pct = $&dev40_pct
    echo dev43_pct = $&dev43_pct
    echo dev100_pct = $&dev100_pct
  end
  if tailmax > 0 & tailmin > 0 & tail100 > 0
    let rise = (tailmax - tail55) / tail55
    let fall = (tail55 - tailmin) / tail55
    let tail_error_pct = 100 * rise
    if fall > rise
      let tail_error_pct = 100 * fall
    end
    echo tail_error_pct = $&tail_error_pct
  end
  if tail100 > 0
    let rout_ohm = 0.45 / (tail100 - tail55)
    echo rout_ohm = $&rout_ohm
  end
end

* TAIL PIN CAPACITANCE AT 0.55 V
ac dec 10 100meg 10g
let btail = imag(-i(vtail))
let cap = 1e30
meas ac cap find btail at=1g
if cap < 1e29
  let tail_cap_pf = cap / (2 * pi * 1e9) * 1e12
  echo tail_cap_pf = $&tail_cap_pf
end
.endc
.end
