* hamstack model: tail current of hs_tail at the static TAIL voltage
.include @HEADER@
.include @NETLIST@

* ISW FED FROM THE SUPPLY, AS AT THE DRIVER PINS
vsup vcc 0 {vdd}
iisw vcc isw_src 1m
risw vcc isw_src 2meg
visw isw_src isw 0

xtail isw tail 0 hs_tail
vtail tail 0 @VTAIL@

.control
set num_threads=1
set numdgt=10
op
let tail_current = -i(vtail)
print tail_current v(vcc) i(visw) > @RUN@_op.txt
.endc
.end
