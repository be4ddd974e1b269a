* hs_driver: hamstack modulator driver, leaves wired with estimated wire loads

.subckt hs_driver VCC GND INP INN OUTP OUTN IREF ISW

* BLOCKS
xbias VCC GND IREF VPD VTERM VBN VX3 VX2 VKA hs_bias
xpre VPD GND INP INN VTERM VBN PDP PDN hs_predrv
xshift VPD GND PDP PDN VBN SWP SWN hs_lvlshift
xtail ISW TAIL GND hs_tail
xout VCC GND SWP SWN TAIL OUTP OUTN VX3 VX2 VKA hs_outstage

* WIRE LOADS
* Metal-to-substrate estimates at about 0.1 fF/um for the stacked upper metals, from
* the floorplan distances given beside each net. The pads are the testbench's.
cw_inp INP GND 8f      $ 60 um from the input pad to the terminations
cw_inn INN GND 8f
cw_pdp PDP GND 3f      $ 25 um, pre-driver collectors to follower bases
cw_pdn PDN GND 3f
cw_swp SWP GND 6f      $ 50 um, followers to the switching pair, across the stage
cw_swn SWN GND 6f
cw_tail TAIL GND 10f   $ 60 um, pair emitters to the mirror output, wide for 38 mA
cw_outp OUTP GND 12f   $ 80 um, top of the stack to the output pad
cw_outn OUTN GND 12f
cw_vx3 VX3 GND 15f     $ 150 um, shared bias line along both stacks
cw_vx2 VX2 GND 15f
cw_vka VKA GND 10f
cw_vpd VPD GND 20f     $ 200 um rail to the pre-driver and followers
cw_vbn VBN GND 15f
cw_vterm VTERM GND 8f

.ends hs_driver
