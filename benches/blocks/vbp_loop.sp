hs_bias VBP loop, closed-loop response from VCC and output impedance
* The run folder holds corner.inc, the models and the name of the corner
.include corner.inc
.include ../../build/cells/hs_bias.spice
.option method=gear reltol=1e-4

* CELL WITH THE PRE-DRIVER TAIL ON VBP
Vsup vcc 0 dc 4.3 ac 1
Iref vcc iref 200u
Rref vcc iref 2Meg
XB vcc 0 iref vpd vterm vbn vx3 vx2 vka vbp hs_bias
Ipd vpd 0 22m
Vce3 ce3 0 1.1
XQ3 ce3 vbp es3 0 npn13G2 Nx=6
XR7 es3 0 0 rppd w=8u l=0.921u m=1 b=0

* SECOND COPY FOR THE OUTPUT IMPEDANCE
Vsup2 vcc2 0 dc 4.3
Iref2 vcc2 iref2 200u
Rref2 vcc2 iref2 2Meg
XB2 vcc2 0 iref2 vpd2 vterm2 vbn2 vx32 vx22 vka2 vbp2 hs_bias
Ipd2 vpd2 0 22m
Vce32 ce32 0 1.1
XQ32 ce32 vbp2 es32 0 npn13G2 Nx=6
XR72 es32 0 0 rppd w=8u l=0.921u m=1 b=0
Iinj 0 vbp2 dc 0 ac 1

.control
set num_threads=1
set misses = 0
foreach celsius 27 -20 85
  option temp=$celsius
  foreach supply 4.3 4.7
    destroy all
    alter Vsup dc = $supply
    alter Vsup2 dc = $supply
    op
    let vbp_dc = v(vbp)
    let ve_dc = v(es3)
    set vbp_op = $&vbp_dc
    set ve_op = $&ve_dc
    ac dec 40 1e4 1e10
    * ES3 over VCC, normalised to VE/VCC, which the loop sets
    let gain = mag(v(es3)) / ($ve_op / $supply)
    let gain_n = gain / gain[0]
    let peak = vecmax(gain_n)
    let peaking_db = 20 * log10(peak)
    let zout = mag(v(vbp2))
    let zpeak = vecmax(zout)
    let bw = -1
    meas ac bw when gain_n = 0.7071 fall=1
    set tag = {$corner}_{$celsius}c_{$supply}
    if bw < 0
      echo FAIL no -3 dB point[$tag]
      set misses = 1
    end
    let gain_low = gain[0]
    echo vbp_v[$tag] = $vbp_op
    echo ve_gain_low[$tag] = $&gain_low
    echo peaking_db[$tag] = $&peaking_db
    echo bw_hz[$tag] = $&bw
    echo zout_peak_ohm[$tag] = $&zpeak
    if peaking_db > 1
      echo MISS peaking above 1 dB[$tag]
      set misses = 1
    end
  end
end
echo misses = $misses
.endc
.end
