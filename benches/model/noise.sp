* hamstack model: differential output noise at the balanced point
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/hs_driver.spice

* KLU breaks .noise, so the sparse solver is chosen here
.option sparse

* SOURCE EMF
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
noise v(outp,outn) vemfp dec 50 10meg 50g
setplot noise1
wrdata @RUN@_density.txt onoise_spectrum
.endc
.end
