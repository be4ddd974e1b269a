hs_bias levels and loads
* The run folder holds corner.inc, the models and the name of the corner
.include corner.inc
.include ../../build/cells/hs_bias.spice
.option method=gear reltol=1e-4

* CELL WITH ITS LOADS
.subckt bias_fixture vcc ibn=0 ite=0
Vmeas vcc vccc 0
XC vccc 0 iref vpd vterm vbn vx3 vx2 vka vbp hs_bias

* IREF pin
Iref vcc iref 200u
Rref vcc iref 2Meg

* VPD load and Vt replica
Vpdm vpd vpdl 0
Ipd vpdl 0 22m
XQA vpdl vpdl na 0 npn13G2 Nx=8
Ia na 0 8m
Vcol col 0 2.0
XQB0 col na vt 0 npn13G2 Nx=10
XQB1 col na vt 0 npn13G2 Nx=10
Ib vt 0 37.5m

* pre-driver tail on VBP
Vce3 ce3 0 1.1
XQ3 ce3 vbp es3 0 npn13G2 Nx=6
XR7 es3 0 0 rppd w=8u l=0.921u m=1 b=0

* switched loads
Ibn vbn 0 {ibn}
Ite vterm 0 {ite}

* keep-alive replicas at three drain levels
Vk1 dk1 0 1.0
XMK1 dk1 vka 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=1 as=6p ad=5p ps=32u pd=26u
Vk2 dk2 0 1.5
XMK2 dk2 vka 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=1 as=6p ad=5p ps=32u pd=26u
Vk3 dk3 0 2.0
XMK3 dk3 vka 0 0 sg13_hv_nmos w=20u l=1u ng=4 m=1 as=6p ad=5p ps=32u pd=26u

* stack divider loads at the output common mode
Bcm cm 0 v=v(vcc)-1.08
XRL3 cm vx3 0 rppd w=4e-6 l=11.29e-6 m=1 b=0
XRL2 cm vx2 0 rppd w=4e-6 l=11.29e-6 m=1 b=0
.ends

Vsup vcc 0 4.5
XA vcc bias_fixture
XB vcc bias_fixture ibn=100u
XC vcc bias_fixture ite=100u
XD vcc bias_fixture ite=-100u

* Vbe of a cascode at keep-alive, Vce near 1.2 V
Vkc kc 0 0.43
XQK kc 0 ke 0 npn13G2 Nx=10
Ike ke ms 0.5m
Vms ms 0 -3

.control
set num_threads=1
set misses = 0
foreach celsius 27 -20 85
  option temp=$celsius
  destroy all
  dc Vsup 4.3 4.7 0.2
  if length(v(xa.vpd)) = 3
    set ok = 1
  else
    set ok = 0
  end
  if $ok = 0
    echo FAIL dc at $celsius C did not converge
    set misses = 1
    continue
  end

  * LEVELS
  let vcc = v(vcc)
  let vpd = v(xa.vpd)
  let vterm = v(xa.vterm)
  let vbn = v(xa.vbn)
  let vx3 = v(xa.vx3)
  let vx2 = v(xa.vx2)
  let vka = v(xa.vka)
  let vbp = v(xa.vbp)
  let predrv_ma = -i(v.xa.vce3) * 1e3
  let vt = v(xa.vt)
  let vt_rep = v(xa.xc.vtrep)
  let vbe_ka = -v(ke)
  let vt_target = 0.54 + 0.23*(vcc - 4.3)
  let a3 = (2/3 - 0.53)/(1 - 0.53)
  let a2 = (1/3 - 0.21)/(1 - 0.21)
  let vx3_target = a3*(vcc - 0.2) + (1 - a3)*(vt + 3*vbe_ka)
  let vx2_target = a2*(vcc - 0.2) + (1 - a2)*(vt + 1.5*vbe_ka)

  * LOAD STEPS
  let vbn_shift = v(xb.vbn) - vbn
  let vterm_sink = v(xc.vterm) - vterm
  let vterm_source = v(xd.vterm) - vterm

  * CURRENTS
  let ka_1v0 = -i(v.xa.vk1)
  let ka_1v5 = -i(v.xa.vk2)
  let ka_2v0 = -i(v.xa.vk3)
  let supply = i(v.xa.vmeas)
  let vpd_load = i(v.xa.vpdm)

  * NPN VCE IN THE CELL
  let vce_q0 = v(xa.xc.nc0) - v(xa.xc.ne0)
  let vce_d0 = v(xa.xc.nd0) - v(xa.xc.nc0)
  let vce_qh = v(xa.xc.nhc) - v(xa.vbn)
  let vce_s0 = v(xa.xc.ns0) - v(xa.xc.nes0)
  let vce_d3 = v(xa.xc.nb) - v(xa.xc.n2)
  let vce_d2 = v(xa.xc.n2) - v(xa.xc.n1)
  let vce_d1 = v(xa.xc.n1) - v(xa.xc.nr)
  let vce_qf = v(xa.xc.nfc) - v(xa.vpd)
  let vce_qr1 = v(xa.vpd) - v(xa.xc.nr1)
  let vce_sr1 = v(xa.xc.nr1) - v(xa.xc.nes1)
  let vce_qr2 = v(xa.xc.nr2c) - v(xa.xc.vtrep)
  let vce_dr2 = v(xa.vpd) - v(xa.xc.nr2c)
  let vce_dx3a = v(xa.xc.ns3) - v(xa.xc.ns3b)
  let vce_dx3b = v(xa.xc.ns3b) - v(xa.xc.ns3c)
  let vce_qx3 = v(xa.xc.ns3c) - v(xa.xc.vtrep)
  let vce_qm = v(xa.xc.nt2) - v(xa.xc.vtrep)
  let vce_qb = v(xa.xc.nbc) - v(xa.xc.nbe)

  let index = 0
  foreach vname 4v3 4v5 4v7
    let vce_max = 0
    let vce_min = 10
    set vce_top = none
    set vce_low = none
    foreach dev q0 d0 qh s0 d3 d2 d1 qf qr1 sr1 qr2 dr2 dx3a dx3b qx3 qm qb
      let vce = vce_{$dev}[index]
      if vce > vce_max
        set vce_top = "$dev"
      end
      if vce < vce_min
        set vce_low = "$dev"
      end
      let vce_max = (vce_max + vce + abs(vce_max - vce))/2
      let vce_min = (vce_min + vce - abs(vce_min - vce))/2
    end
    set tag = {$corner}_{$celsius}c_{$vname}
    foreach name vpd vterm vbn vx3 vx2 vka vbp vt vt_rep vbe_ka
      let value = {$name}[index]
      echo {$name}_v[$tag] = $&value
    end
    let value = predrv_ma[index]
    echo predrv_tail_ma[$tag] = $&value
    let value = vt[index] - vt_target[index]
    echo vt_error_v[$tag] = $&value
    let value = vx3_target[index]
    echo vx3_target_v[$tag] = $&value
    let value = vx3[index] - vx3_target[index]
    echo vx3_error_v[$tag] = $&value
    let value = vx2_target[index]
    echo vx2_target_v[$tag] = $&value
    let value = vx2[index] - vx2_target[index]
    echo vx2_error_v[$tag] = $&value
    let value = vbn_shift[index]
    echo vbn_shift_100u_v[$tag] = $&value
    let value = vterm_sink[index]
    echo vterm_shift_sink_100u_v[$tag] = $&value
    let value = vterm_source[index]
    echo vterm_shift_source_100u_v[$tag] = $&value
    let value = ka_1v0[index]
    echo keepalive_1v0_a[$tag] = $&value
    let value = ka_1v5[index]
    echo keepalive_1v5_a[$tag] = $&value
    let value = ka_2v0[index]
    echo keepalive_2v0_a[$tag] = $&value
    let value = supply[index]
    echo supply_a[$tag] = $&value
    let value = supply[index] - vpd_load[index]
    echo supply_less_vpd_load_a[$tag] = $&value
    echo vce_max_v[$tag] = $&vce_max at $vce_top
    let value = vce_qf[index]
    echo vce_vpd_follower_v[$tag] = $&value
    echo vce_min_v[$tag] = $&vce_min at $vce_low

    * LIMITS
    if vce_max > 1.45
      echo MISS vce_max[$tag]
      set misses = 1
    end
    if vt[index] < 0.45
      echo MISS vt below 0.45 V[$tag]
      set misses = 1
    end
    if $celsius = 27 & $tt_limits = 1
      if abs(vbn_shift[index]) >= 2e-3
        echo MISS vbn_shift[$tag]
        set misses = 1
      end
      if abs(vterm_sink[index]) >= 10e-3
        echo MISS vterm_shift_sink[$tag]
        set misses = 1
      end
      if abs(vterm_source[index]) >= 10e-3
        echo MISS vterm_shift_source[$tag]
        set misses = 1
      end
      if abs(vx3[index] - vx3_target[index]) > 30e-3
        echo MISS vx3_error[$tag]
        set misses = 1
      end
      if abs(vx2[index] - vx2_target[index]) > 30e-3
        echo MISS vx2_error[$tag]
        set misses = 1
      end
    end
    let index = index + 1
  end
end
echo misses = $misses
.endc
.end
