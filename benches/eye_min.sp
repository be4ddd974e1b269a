* hamstack eye_min: PRBS7 at 14 Gb/s through the whole driver at the smallest setting
.include $ROOT/cells/hs_driver.spice
.include $ROOT/build/stimuli/prbs7.pwl
.option method=gear reltol=1e-4

* SOURCE EMF
* The EMF sits at zero differential for the first 100 ps, so the coupling capacitors
* charge to the common mode only and hold no bit level for the rest of the run.
xemf emfp emfn 0 prbs7_emf

* SUPPLY, REFERENCES, DRIVER AND LOADS
.include $ROOT/benches/driver_fixture.sp

* SMALLEST SETTING
* SW1 and SW0 tied to VCC
vsw1 sw1 vcc 0
vsw0 sw0 vcc 0

.include $ROOT/benches/eye_run.sp
.end
