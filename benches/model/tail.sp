* hamstack model: tail current of hs_tail at the default setting and the static TAIL voltage
.include @HEADER@
.include @NETLIST@

* SUPPLY AND REFERENCE, AS AT THE DRIVER PINS
vsup vcc 0 {vdd}
iiref vcc iref 200u
riref vcc iref 2meg

* VBN COMES FROM HS_BIAS
* SW1 and SW0 are left open, the default setting. The pre-driver and followers draw
* 22 mA from VPD in the driver, so VPD carries that load here too.
xbias vcc 0 iref vpd vterm vbn vx3 vx2 vka hs_bias
ivpd vpd 0 22m
xtail vcc 0 vbn sw1 sw0 tail hs_tail
vtail tail 0 @VTAIL@

.control
set num_threads=1
set numdgt=10
op
let tail_current = -i(vtail)
print tail_current v(vcc) v(xtail.vset) v(xtail.vref) > @RUN@_op.txt
.endc
.end
