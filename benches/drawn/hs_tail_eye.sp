* hamstack eye with hs_tail drawn: the whole driver, hs_tail from its extraction
* Only hs_tail is supplied by its configuration, so the other four leaves are
* included here as their netlists (schematics; hs_outstage's own wiring is not
* in its schematic, so the block's row is read with the rest unloaded by wiring).
.include $ROOT/build/cells/hs_predrv.spice
.include $ROOT/build/cells/hs_lvlshift.spice
.include $ROOT/build/cells/hs_outstage.spice
.include $ROOT/build/cells/hs_bias.spice
.include $ROOT/cells/hs_driver.spice
.include $ROOT/build/stimuli/prbs7.pwl
.option method=gear reltol=1e-4

* SOURCE EMF
xemf emfp emfn 0 prbs7_emf

* SUPPLY, REFERENCES, DRIVER AND LOADS
.include $ROOT/benches/driver_fixture.sp

.include $ROOT/benches/eye_run.sp
.end
