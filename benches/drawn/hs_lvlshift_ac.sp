* hamstack ac with hs_lvlshift drawn: the whole driver, hs_lvlshift from its extraction
* Only hs_lvlshift is supplied by its configuration, so the other four leaves are
* included here as their netlists (schematics; hs_outstage's own wiring is not
* in its schematic, so the block's row is read with the rest unloaded by wiring).
.include $ROOT/build/cells/hs_predrv.spice
.include $ROOT/build/cells/hs_outstage.spice
.include $ROOT/build/cells/hs_tail.spice
.include $ROOT/build/cells/hs_bias.spice
.include $ROOT/cells/hs_driver.spice

* SOURCE EMF
* 1 V differential EMF, so the gain reads from the EMF to the differential output
vemfp emfp 0 dc 0 ac 0.5
vemfn emfn 0 dc 0 ac 0.5 180

* SUPPLY, REFERENCES, DRIVER AND LOADS
.include $ROOT/benches/driver_fixture.sp

.include $ROOT/benches/ac_run.sp
.end
