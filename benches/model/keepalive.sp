* hamstack model: keep-alive current of hs_outstage with both switching inputs off
.include @HEADER@
.include @NETLIST@

* BIAS PINS AT THE STATIC OPERATING POINT
vsup vcc 0 @VCC@
vx3 vx3 0 @VX3@
vx2 vx2 0 @VX2@
vka vka 0 @VKA@
vtail tail 0 @VTAIL@

* SWITCHING INPUTS OFF
* The switching bases sit at the TAIL voltage, so the pair has no base drive.
vswp swp 0 @VTAIL@
vswn swn 0 @VTAIL@

xout vcc 0 swp swn tail outp outn vx3 vx2 vka hs_outstage

.control
set num_threads=1
set numdgt=10
op
* GND PIN CURRENT
* ngspice takes a node named gnd for ground, inside the cell too, so a source in series
* with the GND pin would sense nothing. The GND pin returns all that the other pins draw
* from the bench, and it carries the keep-alive current of both sides, so one side has half.
let ground_current = -(i(vsup) + i(vx3) + i(vx2) + i(vka) + i(vtail) + i(vswp) + i(vswn))
let tail_current = -i(vtail)
print ground_current tail_current v(outp) v(outn) v(vcc) > @RUN@_op.txt
.endc
.end
