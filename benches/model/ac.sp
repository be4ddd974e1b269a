* hamstack model: differential small-signal response at the balanced point
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/hs_driver.spice

* SOURCE EMF
* 1 V differential EMF, so the response reads from the EMF to the differential output
vemfp emfp 0 dc 0 ac 0.5
vemfn emfn 0 dc 0 ac 0.5 180

* SUPPLY, REFERENCES, DRIVER AND LOADS
.include @ROOT@/benches/driver_fixture.sp

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
op
print v(outp) v(outn) v(vcc) i(vsup) v(xdut.tail) > @RUN@_op.txt
ac dec 50 10meg 50g
let re_diff = real(v(outp) - v(outn))
let im_diff = imag(v(outp) - v(outn))
wrdata @RUN@_response.txt re_diff im_diff
.endc
.end
