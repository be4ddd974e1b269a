* hamstack model: static levels of the whole driver, EMF held at +0.5 V and -0.5 V
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/hs_driver.spice
* The test currents move the outputs from one solved point to the next. With the new
* reference one of those steps failed at fast_hot and 4.7 V in the default iterations.
.option itl1=500

* SOURCE EMF
* An operating point leaves the coupling capacitors open, so the hold resistors close
* them once the balanced input levels are known. The EMF then sits at those levels plus
* or minus 0.25 V a side, which is the input that a run of equal bits sees before the
* capacitors discharge.
vemfp emfp 0 dc 0
vemfn emfn 0 dc 0
rholdp srcp inp 1e12
rholdn srcn inn 1e12

* TEST CURRENTS INTO THE OUTPUTS
itestp 0 outp dc 0
itestn 0 outn dc 0

* SUPPLY, REFERENCES, DRIVER AND LOADS
.include @ROOT@/benches/driver_fixture.sp

.control
set num_threads=1
set numdgt=10

* BALANCED
op
print v(inp) v(inn) v(outp) v(outn) v(vcc) i(vsup) v(xdut.tail) > @RUN@_balanced.txt
let inp0 = v(inp)
let inn0 = v(inn)
alter rholdp = 1e-3
alter rholdn = 1e-3

* ONE
alter vemfp dc = op1.inp0 + 0.25
alter vemfn dc = op1.inn0 - 0.25
op
print v(inp) v(inn) v(outp) v(outn) v(xdut.xout.b3p) v(xdut.xout.b2p) v(xdut.xout.x2p) v(xdut.xout.x1p) v(xdut.xout.b3n) v(xdut.xout.b2n) v(xdut.xout.x2n) v(xdut.xout.x1n) v(xdut.tail) v(xdut.vx3) v(xdut.vx2) v(xdut.vka) v(xdut.vbn) v(xdut.pdp) v(xdut.pdn) v(xdut.swp) v(xdut.swn) v(vcc) i(vsup) > @RUN@_one.txt
alter itestp dc = @TEST_CURRENT@
op
print v(outp) v(outn) v(vcc) i(vsup) v(xdut.tail) > @RUN@_one_outp_plus.txt
alter itestp dc = -@TEST_CURRENT@
op
print v(outp) v(outn) v(vcc) i(vsup) v(xdut.tail) > @RUN@_one_outp_minus.txt
alter itestp dc = 0
alter itestn dc = @TEST_CURRENT@
op
print v(outp) v(outn) v(vcc) i(vsup) v(xdut.tail) > @RUN@_one_outn_plus.txt
alter itestn dc = -@TEST_CURRENT@
op
print v(outp) v(outn) v(vcc) i(vsup) v(xdut.tail) > @RUN@_one_outn_minus.txt
alter itestn dc = 0

* ZERO
alter vemfp dc = op1.inp0 - 0.25
alter vemfn dc = op1.inn0 + 0.25
op
print v(inp) v(inn) v(outp) v(outn) v(xdut.xout.b3p) v(xdut.xout.b2p) v(xdut.xout.x2p) v(xdut.xout.x1p) v(xdut.xout.b3n) v(xdut.xout.b2n) v(xdut.xout.x2n) v(xdut.xout.x1n) v(xdut.tail) v(xdut.vx3) v(xdut.vx2) v(xdut.vka) v(xdut.vbn) v(xdut.pdp) v(xdut.pdn) v(xdut.swp) v(xdut.swn) v(vcc) i(vsup) > @RUN@_zero.txt
alter itestp dc = @TEST_CURRENT@
op
print v(outp) v(outn) v(vcc) i(vsup) v(xdut.tail) > @RUN@_zero_outp_plus.txt
alter itestp dc = -@TEST_CURRENT@
op
print v(outp) v(outn) v(vcc) i(vsup) v(xdut.tail) > @RUN@_zero_outp_minus.txt
alter itestp dc = 0
alter itestn dc = @TEST_CURRENT@
op
print v(outp) v(outn) v(vcc) i(vsup) v(xdut.tail) > @RUN@_zero_outn_plus.txt
alter itestn dc = -@TEST_CURRENT@
op
print v(outp) v(outn) v(vcc) i(vsup) v(xdut.tail) > @RUN@_zero_outn_minus.txt
.endc
.end
