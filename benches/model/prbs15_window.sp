* hamstack model: PRBS15 window at 14 Gb/s through the whole driver, the pattern's longest runs
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/hs_driver.spice
.include @ROOT@/build/stimuli/prbs15_window.pwl
.option method=gear reltol=1e-4

* SOURCE EMF
* The EMF sits at zero differential for the first 100 ps, as in the PRBS7 run.
xemf emfp emfn 0 prbs15_window_emf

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
tran 1p @STOP@ 0 2p
wrdata @RUN@.txt v(outp) v(outn)
.endc
.end
