hs_bias VBP loop during a 100 ns supply ramp, peak Vce of QB and QBF
* The run folder holds corner.inc, the models and the name of the corner
.include corner.inc
.include ../../build/cells/hs_bias.spice
.option method=gear reltol=1e-4

* RAMPED SUPPLY AND REFERENCE
* IREF ramps with VCC on the same breakpoints, as in the driver's ramp bench.
Vsup vcc 0 pwl 0 0 100n 4.7
Iref vcc iref pwl 0 0 100n 200u
Rref vcc iref 2Meg
XB vcc 0 iref vpd vterm vbn vx3 vx2 vka vbp hs_bias

* LOADS
* 120 ohm stands for the driver's 20 mA on VPD at 2.5 V. Q3 is the pre-driver's tail
* at six times QB, its collector on VPD through the loads' 200 ohm.
Rpd vpd 0 120
XQ3 ce3 vbp es3 0 npn13G2 Nx=6
XR7 es3 0 0 rppd w=8u l=0.921u m=1 b=0
Rl3 vpd ce3 200

.control
set num_threads=1
tran 2p 250n 0 10p
let t_last = time[length(time) - 1]
if t_last < 249.9e-9
  echo FAIL transient stopped at $&t_last
  quit 1
end

* PEAKS AND THE LOOP'S STATE AT THE RAMP'S END
* A failed meas keeps its old value, so every figure starts at -1 and is checked.
let qb_peak_v = -1
let qb_peak_t = -1
let qbf_peak_v = -1
let vbp_100ns = -1
let vbp_final = -1
let vbp_late = -1
let vce_qb = v(xb.nbc) - v(xb.nbe)
let vce_qbf = v(xb.nfb) - v(vbp)
meas tran qb_peak_v max vce_qb
let qb_near_peak = 0.999 * qb_peak_v
meas tran qb_peak_t when vce_qb = $&qb_near_peak cross=1
meas tran qbf_peak_v max vce_qbf
meas tran vbp_100ns find v(vbp) at=100n
meas tran vbp_final find v(vbp) at=249n
let vbp_band = 0.99 * vbp_final
meas tran vbp_late when v(vbp) = $&vbp_band cross=last
if qb_peak_v < 0 or qb_peak_t < 0 or qbf_peak_v < 0 or vbp_100ns < 0 or vbp_final < 0.5 or vbp_late < 0
  echo FAIL a measure did not resolve
  quit 1
end
let qb_peak_ns = qb_peak_t * 1e9
let vbp_late_ns = vbp_late * 1e9
echo qb_vce_peak_v = $&qb_peak_v
echo qb_vce_peak_ns = $&qb_peak_ns
echo qbf_vce_peak_v = $&qbf_peak_v
echo vbp_at_100ns_v = $&vbp_100ns
echo vbp_final_v = $&vbp_final
echo vbp_settled_ns = $&vbp_late_ns
quit 0
.endc
.end
