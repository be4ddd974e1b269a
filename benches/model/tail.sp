* hamstack model: tail current of hs_tail at the default setting and the static TAIL voltage
.include @HEADER@
.include @NETLIST@

* SUPPLY, AND VBN AND TAIL HELD AT THEIR STATIC LEVELS
* SW1 and SW0 are left open, the default and largest setting. VBN is held where the whole driver's
* static point puts it, as TAIL is, so hs_bias and its loads stay out of this deck.
vsup vcc 0 {vdd}
vvbn vbn 0 @VBN@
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
