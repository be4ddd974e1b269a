hs_bias load steps

.option method=gear reltol=1e-4

* SUPPLY AND REFERENCE
vsup vcc 0 {vdd}
iiref vcc iref 200u
riref vcc iref 2meg

xbias vcc 0 iref vpd vterm vbn vx3 vx2 vka vbp hs_bias

* STEPPED LOADS
* one step every 30 ns from 20 ns, 20 ps edges
ipd vpd 0 pwl(0 22m 20n 22m 20.02n 24m)
ibn vbn 0 pwl(0 60u 50n 60u 50.02n 90u)
ite vterm 0 pwl(0 5u 80n 5u 80.02n 105u)
vcm3 cm3 vcc pwl(0 -1.08 110n -1.08 110.02n -1.03)
vcm2 cm2 vcc pwl(0 -1.08 140n -1.08 140.02n -1.03)
ibp vbp 0 pwl(0 0 170n 0 170.02n 20u)

* DIVIDER LOADS AT THE OUTPUT COMMON MODE
xrl3 cm3 vx3 0 rppd w=4e-6 l=11.29e-6 m=1 b=0
xrl2 cm2 vx2 0 rppd w=4e-6 l=11.29e-6 m=1 b=0

* PRE-DRIVER TAIL ON VBP
* The 20 uA step is about half of the tail's base current at the slow corners.
vce3 ce3 0 1.1
xq3 ce3 vbp es3 0 npn13G2 Nx=6
xr7 es3 0 0 rppd w=8u l=0.921u m=1 b=0

* KEEP-ALIVE SINK REPLICAS
vdka dka 0 1.5
xmka0 dka vka 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=1 as=6p ad=5p ps=32u pd=26u
xmka1 dka vka 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=1 as=6p ad=5p ps=32u pd=26u

.control
set num_threads=1
save vpd vbn vterm vx3 vx2 vbp
tran 5p 200n 0 10p
set ok = 1

let t_stop = time[length(time) - 1]
if t_stop < 199.99n
  echo FAIL transient stopped at $&t_stop s
  set ok = 0
end

* QUIET BEFORE THE FIRST STEP
* A start that is not flat means the operating point was not found.
foreach out vpd vbn vterm vx3 vx2 vbp
  let start_pp = -1
  meas tran start_pp pp v($out) from=5n to=20n
  if start_pp < 0 | start_pp > 1m
    echo FAIL $out not at rest before the first step
    set ok = 0
  end
end

* SETTLING AND RINGING
let index = 0
let settle_worst = 0
foreach out vpd vbn vterm vx3 vx2 vbp
  let t_step = 20n + 30n*index
  let t_end = t_step + 30n
  let t_ring = t_step + 2n
  let t_final = t_end - 2n
  let index = index + 1

  let final = -1e3
  meas tran final avg v($out) from=$&t_final to=$&t_end
  let ring = -1
  meas tran ring pp v($out) from=$&t_ring to=$&t_end
  if final = -1e3 | ring < 0
    echo FAIL $out measure failed
    set ok = 0
    continue
  end

  * last time outside 1 mV of the final value, in the window
  let window = (time ge t_step) * (time le t_end)
  let outside = abs(v($out) - final) gt 1m
  let t_last = vecmax(outside * window * time)
  if t_last > t_final
    echo FAIL $out not settled within its window
    set ok = 0
    continue
  end
  let settle = 0
  if t_last > t_step
    let settle = (t_last - t_step)*1e9
  end
  * VBP is a loop, not a follower, so it is reported on its own
  if index < 6 & settle > settle_worst
    let settle_worst = settle
  end
  let ring = ring*1e3
  echo settle_{$out}_ns = $&settle
  echo ring_{$out}_mv = $&ring
end

if $ok = 1
  echo settle_ns = $&settle_worst
end
.endc
.end
