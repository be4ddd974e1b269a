* hs_driver: hamstack modulator driver, leaves wired with estimated wire loads

.subckt hs_driver VCC GND INP INN OUTP OUTN IREF SW1 SW0

* BLOCKS
xbias VCC GND IREF VPD VTERM VBN VX3 VX2 VKA VBP hs_bias
xpre VPD GND INP INN VTERM VBP PDP PDN hs_predrv
xshift VPD GND PDP PDN VBN SWP SWN hs_lvlshift
xtail VCC GND VBN SW1 SW0 TAIL hs_tail
xout VCC GND SWP SWN TAIL OUTP OUTN VX3 VX2 VKA hs_outstage

* WIRE LOADS
* Metal-to-substrate estimates at about 0.1 fF/um for the upper metals, from the
* floorplan distances given beside each net. hs_outstage is drawn, so its own
* wiring (the output plates, the TAIL strap, the bias lines along both stacks)
* comes from its extraction, and only the routes outside it are estimated here.
* The output pads sit on the stage's output plates; their 50 fF is the testbench's.
cw_inp INP GND 8f      $ 60 um from the input pad to the terminations
cw_inn INN GND 8f
cw_pdp PDP GND 3f      $ 25 um, pre-driver collectors to follower bases
cw_pdn PDN GND 3f
cw_swp SWP GND 4f      $ 40 um, followers below the stage to its SW pins
cw_swn SWN GND 4f
cw_tail TAIL GND 3f    $ 20 um of 3 um TopMetal1, the stage's TAIL stub to the mirror below it
cw_vx3 VX3 GND 5f      $ 50 um, hs_bias beside the stage to its bias pins
cw_vx2 VX2 GND 5f
cw_vka VKA GND 5f
cw_vpd VPD GND 20f     $ 200 um rail to the pre-driver and followers
cw_vbn VBN GND 20f     $ as VPD, and 50 um on from hs_bias to the converter in hs_tail
cw_vterm VTERM GND 8f
cw_vbp VBP GND 15f      $ 150 um beside the VPD rail, hs_bias to the pre-driver's tail
cw_sw1 SW1 GND 10f     $ 100 um from the setting pads to hs_tail
cw_sw0 SW0 GND 10f

.ends hs_driver
