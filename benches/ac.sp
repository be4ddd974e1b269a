* hamstack ac: differential small-signal response of the whole driver
.include $ROOT/cells/hs_driver.spice

* SOURCE EMF
* 1 V differential EMF, so the gain reads from the EMF to the differential output
vemfp emfp 0 dc 0 ac 0.5
vemfn emfn 0 dc 0 ac 0.5 180

* SUPPLY, REFERENCES, DRIVER AND LOADS
.include $ROOT/benches/driver_fixture.sp

.include $ROOT/benches/ac_run.sp
.end
