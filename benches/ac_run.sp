* The ac decks' shared run: operating point check and the differential response

.control
set num_threads=1
op

* OPERATING POINT CHECK
* A failed operating point would pass on silently as a transient one, so the supply
* current, the TAIL level, the swing reference and the output common mode are checked
* before any figure is printed. The windows hold a driver that a fault has moved (TAIL at
* 0.33 V with the followers at Nx=1), which must be measured rather than refused.
let supply_ma = -i(vsup)*1e3
let outcm = (v(outp)+v(outn))/2
let ref_error = abs(v(xdut.xtail.vref)/v(xdut.xtail.vset) - 1)
let ok_supply = (supply_ma gt 20) & (supply_ma lt 150)
let ok_tail = (v(xdut.tail) gt 0.1) & (v(xdut.tail) lt 1.2) & (ref_error lt 0.01)
let ok_op = ok_supply & ok_tail & (outcm gt v(vcc)-1.5) & (outcm lt v(vcc)-0.5)
set op_good = 0
if ok_op
  set op_good = 1
end

* LEVELS AT ZERO INPUT
* Kept in set variables, since the ac plot that follows hides the operating point's vectors
let op_vx3 = v(xdut.vx3)
let op_vx2 = v(xdut.vx2)
let op_vpd = v(xdut.vpd)
let op_tail = v(xdut.tail)
set op_vx3 = $&op_vx3
set op_vx2 = $&op_vx2
set op_vpd = $&op_vpd
set op_tail = $&op_tail

ac dec 50 10meg 50g
let gain = db(v(outp)-v(outn))
let g0 = -999
let bw = -1
let gpk = -999
meas ac g0 find gain at=100meg
let g3 = g0 - 3
meas ac bw when gain=g3 fall=1
meas ac gpk max gain from=100meg to=50g
if $op_good & (bw > 0) & (g0 > -100) & (gpk > -100)
  let bw_ghz = bw/1e9
  let peaking_db = gpk - g0
  echo "bw_ghz = $&bw_ghz"
  echo "vx3_v = $op_vx3"
  echo "vx2_v = $op_vx2"
  echo "vpd_v = $op_vpd"
  echo "tail_v = $op_tail"
  echo "gain_db = $&g0"
  echo "peaking_db = $&peaking_db"
else
  echo "ac bench: operating point or a measure failed"
end
.endc
