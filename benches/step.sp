* hamstack step: 2 ns of zeros, 2 ns of ones, 2 ns of zeros through the whole driver
.include $ROOT/cells/hs_driver.spice
.include $ROOT/build/stimuli/step.pwl
.option method=gear reltol=1e-4

* SOURCE EMF
xemf emfp emfn 0 step_emf

* SUPPLY, REFERENCES, DRIVER AND LOADS
.include $ROOT/benches/driver_fixture.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.5p 6.3n 0 1p
wrdata step.txt v(outp) v(outn)
.endc
.end
