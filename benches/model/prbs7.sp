* hamstack model: PRBS7 at 14 Gb/s through the whole driver, outputs only
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/hs_driver.spice
.include @ROOT@/build/stimuli/prbs7.pwl
.option method=gear reltol=1e-4

* SOURCE EMF
* The EMF sits at zero differential for the first 100 ps, so the coupling capacitors
* charge to the common mode only and hold no bit level for the rest of the run.
xemf emfp emfn 0 prbs7_emf

* SUPPLY, REFERENCES, DRIVER AND LOADS
.include @ROOT@/benches/driver_fixture.sp

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
op
print v(outp) v(outn) v(vcc) i(vsup) v(xdut.tail) > @RUN@_op.txt
save outp outn
tran 1p 27.6n 0 2p
wrdata prbs7.txt v(outp) v(outn)
.endc
.end
