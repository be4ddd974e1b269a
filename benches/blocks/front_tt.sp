hs_predrv and hs_lvlshift at tt with a replica switching pair
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../build/cells/hs_predrv.spice
.include ../../build/cells/hs_lvlshift.spice
.param vpd=2.4
.temp 27

* RAILS FROM THE BIAS CELL
Vcc vcc 0 4.5
Vvpd vpd 0 {vpd}
Vterm vterm 0 {vpd - 0.4}

* VBN: Vbe of Nx=1 at 200 uA plus 0.3 V, buffered
Ibn vcc bnd 200u
XQbn bnd bnd bne 0 npn13G2 Nx=1
XRbn bne 0 0 rppd w=1u l=5.533u m=1 b=0
Ebn vbn 0 bnd 0 1

* VBP: a replica of the pre-driver tail at 1/6 of its current, 523 mVpp at 4.5 V
Ibp vcc bpd 1.045m
XQbp bpd bpd bpe 0 npn13G2 Nx=1
XRbp0 bpe bpe1 0 rppd w=8u l=0.921u m=1 b=0
XRbp1 bpe1 bpe2 0 rppd w=8u l=0.921u m=1 b=0
XRbp2 bpe2 bpe3 0 rppd w=8u l=0.921u m=1 b=0
XRbp3 bpe3 bpe4 0 rppd w=8u l=0.921u m=1 b=0
XRbp4 bpe4 bpe5 0 rppd w=8u l=0.921u m=1 b=0
XRbp5 bpe5 0 0 rppd w=8u l=0.921u m=1 b=0
Ebp vbp 0 bpd 0 1

* SOURCE: 1 Vpp differential EMF, 50 ohm per side, 10 nF coupling
* 20 ps 20-80% edges, zero differential for the first 100 ps
Vd vd 0 dc 0 ac 1 pwl(
+ 0.00p 0 100.00p 0 133.33p 0.5 171.43p 0.5 204.76p -0.5 242.86p -0.5
+ 276.19p 0.5 385.71p 0.5 419.05p -0.5 528.57p -0.5 561.90p 0.5 742.86p 0.5
+ 776.19p -0.5 957.14p -0.5 990.48p 0.5 1028.57p 0.5 1061.90p -0.5 1100.00p -0.5
+ 1133.33p 0.5 1242.86p 0.5 1276.19p -0.5 1385.71p -0.5 1419.05p 0.5 1600.00p 0.5
+ 1633.33p -0.5 1814.29p -0.5 1847.62p 0.5 1885.71p 0.5 1919.05p -0.5 1957.14p -0.5
+ 1990.48p 0.5 2100.00p 0.5 2133.33p -0.5 2242.86p -0.5 2276.19p 0.5 2457.14p 0.5
+ 2490.48p -0.5 2671.43p -0.5 2704.76p 0.5 2742.86p 0.5 2776.19p -0.5 2814.29p -0.5
+ 2847.62p 0.5 2957.14p 0.5 2990.48p -0.5 3100.00p -0.5 3133.33p 0.5 3314.29p 0.5
+ 3347.62p -0.5
+ )
Esp sp 0 vd 0 0.5
Esn sn 0 vd 0 -0.5
Rsp sp ap 50
Rsn sn an 50
Cp ap inp 10n
Cn an inn 10n

xpd vpd 0 inp inn vterm vbp pdp pdn hs_predrv
xls vpd 0 pdp pdn vbn swp swn hs_lvlshift

* REPLICA SWITCHING PAIR
XQp1 cp swp tail 0 npn13G2 Nx=10
XQp2 cp swp tail 0 npn13G2 Nx=10
XQn1 cn swn tail 0 npn13G2 Nx=10
XQn2 cn swn tail 0 npn13G2 Nx=10
Vcp cp 0 2.0
Vcn cn 0 2.0
Itail tail 0 37.5m

.control
set num_threads=1
save v(inp) v(inn) v(pdp) v(pdn) v(swp) v(swn) v(tail) v(vbn) v(vbp) i(vvpd) i(vcp) i(vcn)
+ v(xpd.e1) v(xpd.e2) v(xpd.ce) v(xpd.es) v(xls.ep) v(xls.en)

foreach supply 2.4 2.5
  destroy all
  alterparam vpd = $supply
  reset
  tran 0.5p 3.55n

  * a failed operating point becomes a transient one, so check the start
  let ind = v(inp) - v(inn)
  let pdd = v(pdp) - v(pdn)
  let swd = v(swp) - v(swn)
  let drop = v(vpd) - v(pdp)
  let start_pdd = 1e30
  let start_drop = 1e30
  meas tran start_pdd find pdd at=0
  meas tran start_drop find drop at=0
  if abs(start_pdd) > 1e-3 | start_drop < 0.08 | start_drop > 0.17
    echo operating point failed
    quit 1
  end
  echo vpd_v = $supply

  * LEVELS AND SPLIT
  * settled samples late in the third bit of 111 and of 000
  foreach name ind pdd swd
    let one = 1e30
    let zero = 1e30
    meas tran one find $name at=3307.1p
    meas tran zero find $name at=3521.4p
    if one < 1e29 & zero < 1e29
      let swing_mv = 1000 * (one - zero)
      echo {$name}_swing_mvpp = $&swing_mv
    end
  end
  let high = 1e30
  meas tran high find v(swp) at=3307.1p
  if high < 1e29
    echo swp_high_v = $&high
  end
  let ip = -i(vcp)
  let in = -i(vcn)
  let ip_one = 1e30
  let in_one = 1e30
  let ip_zero = 1e30
  let in_zero = 1e30
  meas tran ip_one find ip at=3307.1p
  meas tran in_one find in at=3307.1p
  meas tran ip_zero find ip at=3521.4p
  meas tran in_zero find in at=3521.4p
  if ip_one < 1e29 & in_one < 1e29
    let share = ip_one / (ip_one + in_one)
    echo pair_on_share_one = $&share
  end
  if ip_zero < 1e29 & in_zero < 1e29
    let share = in_zero / (ip_zero + in_zero)
    echo pair_on_share_zero = $&share
  end

  * PEAK VCE
  let vce_pd_q1 = v(pdn) - v(xpd.e1)
  let vce_pd_q2 = v(pdp) - v(xpd.e2)
  let vce_pd_q3 = v(xpd.ce) - v(xpd.es)
  let vce_ls_q1 = v(vpd) - v(swp)
  let vce_ls_q2 = v(vpd) - v(swn)
  let vce_ls_q3 = v(swp) - v(xls.ep)
  let vce_ls_q4 = v(swn) - v(xls.en)
  let vce_pair = 2.0 - v(tail)
  foreach dev pd_q1 pd_q2 pd_q3 ls_q1 ls_q2 ls_q3 ls_q4 pair
    let peak = 1e30
    meas tran peak max vce_$dev
    if peak < 1e29
      echo vce_peak_{$dev}_v = $&peak
    end
  end

  * SUPPLY
  let supply_ma = 1e30
  let ivpd = -i(vvpd)
  meas tran supply_ma avg ivpd from=2671.4p to=3528.6p
  if supply_ma < 1e29
    let supply_ma = 1000 * supply_ma
    echo vpd_current_ma = $&supply_ma
  end
end

* SMALL SIGNAL AT ZERO DIFFERENTIAL
destroy all
alterparam vpd = 2.4
reset
ac dec 40 10meg 200g
let chain = mag(v(swp) - v(swn))
let pre = mag((v(pdp) - v(pdn)) / (v(inp) - v(inn)))
let fol = mag((v(swp) - v(swn)) / (v(pdp) - v(pdn)))
foreach name chain pre fol
  let low = 1e30
  meas ac low find $name at=100meg
  if low < 1e29
    let norm = $name / low
    let bw = 1e30
    let top = 1e30
    meas ac bw when norm=0.7071 fall=1
    meas ac top max norm
    if bw < 1e29
      let bw_ghz = bw / 1e9
      echo {$name}_bw_ghz = $&bw_ghz
    end
    if top < 1e29
      let peaking_db = db(top)
      echo {$name}_peaking_db = $&peaking_db
    end
    echo {$name}_gain = $&low
  end
end
.endc
.end
