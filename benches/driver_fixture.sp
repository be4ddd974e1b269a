* SUPPLY AND REFERENCES
vsup vcc 0 {vdd}
iiref vcc iref_src 200u
riref vcc iref_src 2meg
viref iref_src iref 0

* SOURCE IMPEDANCE AND COUPLING
* The EMF between emfp and emfn comes from the deck that includes this file.
rsrcp emfp srcp 50
rsrcn emfn srcn 50
ccplp srcp inp 10n
ccpln srcn inn 10n

* DRIVER
* SW1 and SW0 are left open, which is the default setting.
xdut vcc 0 inp inn outp outn iref sw1 sw0 hs_driver

* PAD AND MODULATOR
cpadp outp 0 50f
rmodp outp modp 50
cmodp modp 0 100f
cpadn outn 0 50f
rmodn outn modn 50
cmodn modn 0 100f
