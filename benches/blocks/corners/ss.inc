.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss

.control
set corner = ss
set tt_limits = 0
.endc
