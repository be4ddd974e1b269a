* hamstack stage: PRBS7 at 14 Gb/s through the drawn output stage inside the whole driver
* Only hs_outstage is supplied by the configuration, so the four schematic leaves are
* included here. The pre-driver must be there, because the level shifter's bases have
* no DC path of their own.
.include $ROOT/build/cells/hs_predrv.spice
.include $ROOT/build/cells/hs_lvlshift.spice
.include $ROOT/build/cells/hs_tail.spice
.include $ROOT/build/cells/hs_bias.spice
.include $ROOT/cells/hs_driver.spice
.include $ROOT/build/stimuli/prbs7.pwl
.option method=gear reltol=1e-4

* SOURCE EMF
xemf emfp emfn 0 prbs7_emf

* SUPPLY, REFERENCES, DRIVER AND LOADS
.include $ROOT/benches/driver_fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn xdut.xout.x2p xdut.xout.x1p xdut.xout.x2n xdut.xout.x1n xdut.tail
tran 1p 27.6n 0 2p
wrdata stage.txt v(outp) v(outn) v(xdut.xout.x2p) v(xdut.xout.x1p) v(xdut.xout.x2n) v(xdut.xout.x1n) v(xdut.tail)
.endc
.end
