.lib cornerHBT.lib hbt_bcs
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff

.control
set corner = ff
set tt_limits = 0
.endc
