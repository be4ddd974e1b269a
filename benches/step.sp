* hamstack step: 2 ns of zeros, 2 ns of ones, 2 ns of zeros through the whole driver
.include $ROOT/cells/hs_driver.spice
.include $ROOT/build/stimuli/step.pwl
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCES
vsup vcc 0 {vdd}
iiref vcc iref_src 200u
riref vcc iref_src 2meg
viref iref_src iref 0
iisw vcc isw_src 1m
risw vcc isw_src 2meg
visw isw_src isw 0

* SOURCE
xemf emfp emfn 0 step_emf
rsrcp emfp srcp 50
rsrcn emfn srcn 50
ccplp srcp inp 10n
ccpln srcn inn 10n

* DRIVER
xdut vcc 0 inp inn outp outn iref isw hs_driver

* PAD AND MODULATOR
cpadp outp 0 50f
rmodp outp modp 50
cmodp modp 0 100f
cpadn outn 0 50f
rmodn outn modn 50
cmodn modn 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
tran 0.5p 6.3n 0 1p
wrdata step.txt v(outp) v(outn)
.endc
.end
