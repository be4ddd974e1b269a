# fixed generator cell names from one run to the next
random seed 1

set npn_gds build/layout/npn13g2_nx10.gds
set out_gds build/layout/hs_outstage_magic.gds

# The npn13G2 cells come from the kit's KLayout PCell and must keep their layers
gds readonly true
gds read $npn_gds
load hs_outstage -silent
box 0 0 0 0

# HELPERS
# x = 0 is the centre line. Geometry is given by its distance u from the centre
# on the OUTN half (x = u) and painted again mirrored for the OUTP half (x = -u).
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc both {layer u1 y1 u2 y2} {
    rect $layer $u1 $y1 $u2 $y2
    rect $layer [expr {-$u2}] $y1 [expr {-$u1}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# generate a device once, off to the side, and keep its height
proc generate {device args} {
    global height
    box -400 -400 -400 -400
    magic::gencell sg13g2::$device scratch {*}$args doports 0
    set cell [instance list celldef scratch]
    select cell scratch
    set extent [box values]
    set height($cell) [expr {[lindex $extent 3] - [lindex $extent 1]}]
    delete
    return $cell
}

# place a cell by its origin at u, and its mirror image at -u
proc pair {cell name_p name_n u y} {
    getcell $cell child 0 0 parent $u $y
    identify $name_n
    getcell $cell h child 0 0 parent [expr {-$u}] $y
    identify $name_p
}

# DEVICES
# Resistors get bar 0 (CntB.h1) and no guard ring; cap_cmim gets no guard, which
# would make it a cap_rfcmim.
set load_w 13.9
set rload [generate rppd w $load_w l 10.43 guard 0 bar 0]
set r31 [generate rppd w 2 l 5.154 guard 0 bar 0]
set r32 [generate rppd w 2 l 5.846 guard 0 bar 0]
set r21 [generate rppd w 2 l 8.846 guard 0 bar 0]
set r22 [generate rppd w 2 l 2.154 guard 0 bar 0]
set c31 [generate cap_cmim w 7.0 l 7.0 guard 0]
set c32 [generate cap_cmim w 8.0 l 8.0 guard 0]
set c21 [generate cap_cmim w 5.2 l 5.2 guard 0]
set c22 [generate cap_cmim w 12.1 l 12.1 guard 0]
set mka [generate sg13_hv_nmos w 5 l 1 nf 4 guard 0 topc 0 botc 1]

# STACK
# Device B of each level sits at the centre line, device A outside it. The PCell's
# origin is its first emitter, with the collector strip above, the base strip
# below and the emitter strip on Metal2 between them.
set ox_b 3.85
set ox_a 27.2
set row_y {1 0.0 2 7.11 3 14.22}
foreach {level y} $row_y {
    pair npn13g2_nx10 Q${level}P_B Q${level}N_B $ox_b $y
    pair npn13g2_nx10 Q${level}P_A Q${level}N_A $ox_a $y
}
set strip_u1 [expr {$ox_b - 0.925}]
set strip_u2 [expr {$ox_a + 17.575}]

# The collector pickup is widened on Metal1 and taken up 0.98 um above the
# emitter strip: at the strip's own 0.25 um they added 9 fF from OUT to X2. Its
# two rows of Via1, 90 cuts, carry 24.5 mA held at 68%.
foreach {level y} $row_y {
    foreach ox [list $ox_b $ox_a] {
        set u1 [expr {$ox - 0.925}]
        set u2 [expr {$ox + 17.575}]
        both m1 $u1 [expr {$y + 1.02}] $u2 [expr {$y + 2.45}]
        both via1 $u1 [expr {$y + 1.75}] $u2 [expr {$y + 2.45}]
        both via2 $u1 [expr {$y + 1.75}] $u2 [expr {$y + 2.45}]
        both via2 $u1 [expr {$y - 0.785}] $u2 [expr {$y + 0.77}]
    }
    # base bus
    both m1 [expr {$ox_b - 0.975}] [expr {$y - 2.2}] [expr {$ox_a + 17.625}] [expr {$y - 1.02}]
}

# X2 and X1 plates
both m3 $strip_u1 8.86 $strip_u2 14.99
both m3 $strip_u1 1.75 $strip_u2 7.88

# TAIL strap and stub. The stub carries the whole tail, 48 mA at the largest swing
# setting, on 4 um of TopMetal1 (80%); each Q1's 117 Via2 to Via4 and 44 TopVia1
# cuts carry its half at most 53%.
foreach ox [list $ox_b $ox_a] {
    foreach layer {via3 via4 via5} {
        both $layer [expr {$ox - 0.925}] -0.785 [expr {$ox + 17.575}] 0.77
    }
}
set bottom -13.9
rect m6 [expr {-$strip_u2 - 0.5}] -1.5 [expr {$strip_u2 + 0.5}] 1.5
rect m6 -2.0 $bottom 2.0 -1.5

# LOADS
# Four 200 ohm rppd segments a side, w = 13.9 um and l = 10.43 um, 1 um apart so
# that SalBlock, pSD and EXTBlock do not merge. Ratings are the SG13G2 Process
# Specification's (11 years at 105 C), for 26.3 mA a side on the PRBS average (on
# half the time at 49 mA, 3.5 mA of keep-alive and divider current when off) and
# 49 mA held, the largest tail over settings, bcs passives and 4.7 V:
#   contacts  41 a head at 0.3 mA = 12.3 mA: 53% on average, 99.6% held
#   via1, 2   34 a head at 0.4 mA = 13.6 mA: 48% and 90%
#   body      55.6 um of width at 1.2 mA/um = 66.7 mA a side: 39% and 73%
# Self-heating, 60.3 mW a side on average in 628 um2 of poly over 0.40 um of STI:
#   kit model's gtha and gthp      240 K/W, 14.5 K (99.5 C at 85 C ambient)
#   oxide alone, no spreading      455 K/W, 27.5 K (upper bound)
# The 11.5 um segments drawn for 38.6 mA would hold 49 mA at 124% of their contacts.
# The cost is body capacitance at OUT in the rppd model, 7.5 fF a segment instead
# of 5.2 fF, and 2.7 fF more of extracted heads and plate: +11.7 fF an output and
# 0.33 GHz at slow_hot.
# The loads' pSD overlaps the Q3 guard ring's, which keeps the plate below as short
# as the rules allow (kept apart, pSD.b needs 0.31 um).
set load_y 18.15
set load_h $height($rload)
set load_pitch [expr {$load_w + 1.0}]
set load_u0 0.6
set load_u1 [expr {$load_u0 + 3 * $load_pitch + $load_w}]
for {set k 0} {$k < 4} {incr k} {
    set u1 [expr {$load_u0 + $k * $load_pitch + 0.07}]
    set u2 [expr {$load_u0 + $k * $load_pitch + $load_w - 0.07}]
    pair $rload RLP[expr {$k + 1}] RLN[expr {$k + 1}] [expr {($u1 + $u2) / 2}] [expr {$load_y + $load_h / 2}]
    # OUT head
    both via2 $u1 [expr {$load_y + 0.005}] $u2 [expr {$load_y + 0.375}]
    # VCC head, with 87 Via3, 87 Via4 and 32 TopVia1 cuts: at most 35% held
    set top [expr {$load_y + $load_h}]
    both via2 $u1 [expr {$top - 0.375}] $u2 [expr {$top - 0.005}]
    both m3 $u1 [expr {$top - 0.375}] $u2 [expr {$top + 1.8}]
    foreach layer {via3 via4 via5} {
        both $layer $u1 [expr {$top + 0.2}] $u2 [expr {$top + 1.8}]
    }
}

# VCC bus, 4 um of TopMetal1 for 52.5 mA from either end (88%). It reaches 1.3 um
# over the bodies, so that the cell grows no taller.
set vcc_y1 [expr {$load_y + $load_h - 1.3}]
set vcc_y2 [expr {$load_y + $load_h + 2.7}]
rect m6 [expr {-$load_u1}] $vcc_y1 $load_u1 $vcc_y2

# OUT PLATE
# Metal3 from the Q3 collectors to the load heads, 2.6 um tall, over Metal2 that
# stops 0.25 um short of the heads, so that each head reaches the plate through
# its own Via2 row alone. The loads overhang the collectors by 14 um, so the plate
# also carries current sideways, 12.3 mA held at most, at the outer device's edge:
#   Metal3 and Metal2, 2.6 and 1.9 um       9.0 mA; 8.0 mA held at most, 89%
#   with Metal4 over the outer device      14.1 mA; 12.3 mA, 87%
#   beyond the divider, from 17.0 um        4.9 mA; 3.9 mA, 79%
# Metal5 with via stacks at every collector and head cost 7 fF more.
both m3 $load_u0 15.97 54.8 [expr {$load_y + 0.375}]
both m3 54.8 17.0 $load_u1 [expr {$load_y + 0.375}]
set m2_top [expr {$load_y - 0.25}]
both m2 $load_u0 15.97 54.8 $m2_top
both m2 54.8 17.0 $load_u1 $m2_top
both via2 [expr {$load_u0 + 0.15}] 15.97 54.6 $m2_top
both via2 55.0 17.0 [expr {$load_u1 - 0.07}] $m2_top
both m4 36.0 15.97 50.5 [expr {$load_y + 0.375}]
both via3 36.1 16.07 50.4 [expr {$load_y + 0.275}]

# SWITCHING BASES
both via1 23.0 -2.2 24.4 -1.02
both m2 23.0 $bottom 24.4 -1.02

# KEEP-ALIVE SINKS
# Below the centre of the Q1 row. Fingers 0, 2 and 4 are sources to the substrate
# tie above, drains 1 and 3 are strapped on Metal2 above the fingers and reach X1
# through the centre gap, and the gates are strapped below to VKA.
set mka_u 1.0
set mka_y -10.5
pair $mka MKAP MKAN [expr {$mka_u + 2.91}] [expr {$mka_y + 2.775}]
foreach x {0.0 2.76 5.52} {
    both m1 [expr {$mka_u + $x}] [expr {$mka_y + 5.3}] [expr {$mka_u + $x + 0.3}] [expr {$mka_y + 5.55}]
}
both m1 $mka_u [expr {$mka_y + 5.55}] [expr {$mka_u + 5.82}] [expr {$mka_y + 6.6}]
rect psd [expr {-$mka_u - 5.82}] [expr {$mka_y + 6.0}] [expr {$mka_u + 5.82}] [expr {$mka_y + 6.6}]
rect psc [expr {-$mka_u - 5.7}] [expr {$mka_y + 6.1}] [expr {$mka_u + 5.7}] [expr {$mka_y + 6.5}]
foreach x {1.43 4.19} {
    both m2 [expr {$mka_u + $x}] [expr {$mka_y + 5.34}] [expr {$mka_u + $x + 0.2}] [expr {$mka_y + 5.6}]
}
both m2 [expr {$mka_u + 1.43}] [expr {$mka_y + 5.6}] [expr {$mka_u + 4.39}] [expr {$mka_y + 6.2}]
both via2 [expr {$mka_u + 1.5}] [expr {$mka_y + 5.6}] [expr {$mka_u + 4.3}] [expr {$mka_y + 6.2}]
both m3 $mka_u [expr {$mka_y + 5.6}] [expr {$mka_u + 4.3}] [expr {$mka_y + 6.2}]
both m3 $mka_u [expr {$mka_y + 5.6}] [expr {$mka_u + 1.6}] 7.88
both m3 $mka_u 1.75 $strip_u1 7.88
both m1 [expr {$mka_u + 0.4}] [expr {$mka_y - 0.95}] [expr {$mka_u + 5.42}] [expr {$mka_y + 0.255}]
foreach layer {via1 via2 via3} {
    both $layer [expr {$mka_u + 0.5}] [expr {$mka_y - 0.95}] [expr {$mka_u + 5.3}] [expr {$mka_y - 0.25}]
}

# BIAS LINES
# Metal4 along the bottom edge, reached by Metal3 risers
set edge 77.0
set vka_y [expr {$mka_y - 1.0}]
set vx3_y [expr {$vka_y - 1.2}]
set vx2_y [expr {$vx3_y - 1.2}]
foreach y [list $vka_y $vx3_y $vx2_y] {
    rect m4 -$edge $y $edge [expr {$y + 0.8}]
}

# DIVIDERS
# Resistors stand in two columns beside device A, R31 over R32 and R21 over R22,
# with OUT at their top ends. Each pair of capacitors shares one Metal5 bottom
# plate, C31 and C32 on B3, C21 and C22 on B2, so both see the same node wiring.
# Bottom plates on OUT cost it 6 fF, top plates 4 fF; on B3 and B2 the bottom
# plates shift a ratio by about 1%.
set ri_u 48.0
set ro_u 51.0
set r31_y 11.8
set r32_y [expr {$r31_y - 1.0 - $height($r32)}]
set r21_y 5.0
set r22_y [expr {$r21_y - 1.0 - $height($r22)}]
pair $r31 R31P R31N [expr {$ri_u + 1.0}] [expr {$r31_y + $height($r31) / 2}]
pair $r32 R32P R32N [expr {$ri_u + 1.0}] [expr {$r32_y + $height($r32) / 2}]
pair $r21 R21P R21N [expr {$ro_u + 1.0}] [expr {$r21_y + $height($r21) / 2}]
pair $r22 R22P R22N [expr {$ro_u + 1.0}] [expr {$r22_y + $height($r22) / 2}]
set r31_top [expr {$r31_y + $height($r31) - 0.38}]
set r32_top [expr {$r32_y + $height($r32)}]
set r21_top [expr {$r21_y + $height($r21) - 0.38}]
set r22_top [expr {$r22_y + $height($r22)}]

proc head_stack {u y layers} {
    foreach layer $layers {
        both $layer [expr {$u + 0.07}] [expr {$y + 0.005}] [expr {$u + 1.93}] [expr {$y + 0.375}]
    }
}

proc cap_pair {cell name u y} {
    global height
    set half [expr {$height($cell) / 2}]
    pair $cell ${name}P ${name}N [expr {$u + $half}] [expr {$y + $half}]
}

# capacitors by their lower left corner; wide Metal5 needs 0.6 um between rows
set cap_u 55.0
cap_pair $c31 C31 $cap_u 9.7
cap_pair $c32 C32 [expr {$cap_u + 8.5}] 9.7
cap_pair $c21 C21 $cap_u 2.7
cap_pair $c22 C22 [expr {$cap_u + 6.7}] -4.2
both m5 [expr {$cap_u + 8.2}] 9.7 [expr {$cap_u + 8.5}] 17.9
both m5 [expr {$cap_u + 6.4}] 2.7 [expr {$cap_u + 6.7}] 9.1

# OUT to R31, R21 and the top plates of C31 and C21
head_stack $ri_u $r31_top {via2}
head_stack $ro_u $r21_top {via2}
both m3 47.0 [expr {$r31_top - 0.1}] 54.8 [expr {$load_y + 0.375}]
both m3 $ro_u [expr {$r21_top - 0.1}] [expr {$ro_u + 2.0}] [expr {$load_y + 0.375}]
foreach layer {via3 via4 via5} {
    both $layer 53.3 16.2 54.6 18.3
}
both m6 52.8 16.0 [expr {$cap_u + 2.5}] 18.5
both m6 [expr {$cap_u + 0.8}] 8.3 [expr {$cap_u + 2.44}] 10.5

# Vias over a resistor head would overlap the generator's own via1 there, so the
# towers stand in the 1 um between two heads.

# B3: Q3 bases, R31, R32 and the bottom plate of C31 and C32
both m1 $strip_u2 [expr {14.22 - 2.2}] [expr {$ri_u + 2.0}] [expr {14.22 - 1.82}]
both m1 [expr {$ri_u + 0.05}] [expr {$r32_top - 0.33}] [expr {$ri_u + 1.95}] [expr {$r31_y + 0.3}]
both m2 [expr {$ri_u + 0.07}] [expr {$r32_top - 0.37}] [expr {$ri_u + 1.93}] [expr {$r31_y + 0.375}]
foreach layer {via1 via2 via3 via4} {
    both $layer [expr {$ri_u + 0.1}] $r32_top [expr {$ri_u + 1.9}] $r31_y
}
both m5 [expr {$ri_u + 0.1}] $r32_top [expr {$cap_u + 0.6}] $r31_y

# B2: Q2 bases over R32 on Metal2 to R21, R22 and the bottom plate of C21 and C22
both m1 $strip_u2 [expr {7.11 - 2.2}] 47.4 [expr {7.11 - 1.51}]
both via1 46.6 4.95 47.4 5.55
both m2 46.6 5.0 [expr {$ro_u + 0.5}] 5.4
both m1 [expr {$ro_u + 0.05}] [expr {$r22_top - 0.33}] [expr {$ro_u + 1.95}] [expr {$r21_y + 0.3}]
both m2 [expr {$ro_u + 0.07}] [expr {$r22_top - 0.37}] [expr {$ro_u + 1.93}] [expr {$r21_y + 0.375}]
foreach layer {via1 via2 via3 via4} {
    both $layer [expr {$ro_u + 0.1}] $r22_top [expr {$ro_u + 1.9}] $r21_y
}
both m5 [expr {$ro_u + 0.1}] $r22_top [expr {$cap_u + 0.6}] $r21_y

# VX3: R32 and the top plate of C32
head_stack $ri_u $r32_y {via2}
both m3 [expr {$ri_u + 0.3}] $vx3_y [expr {$ri_u + 1.7}] [expr {$r32_y + 0.375}]
both via3 [expr {$ri_u + 0.3}] $vx3_y [expr {$ri_u + 1.7}] [expr {$vx3_y + 0.8}]
set riser_u [expr {$edge - 1.8}]
both m6 [expr {$cap_u + 16.9}] 13.8 [expr {$riser_u + 1.62}] 17.2
foreach layer {via3 via4 via5} {
    both $layer $riser_u 14.0 [expr {$riser_u + 1.2}] 17.0
}
both m3 $riser_u $vx3_y [expr {$riser_u + 1.2}] 17.0
both via3 $riser_u $vx3_y [expr {$riser_u + 1.2}] [expr {$vx3_y + 0.8}]

# VX2: R22 and the top plate of C22
head_stack $ro_u $r22_y {via2}
both m3 [expr {$ro_u + 0.3}] $vx2_y [expr {$ro_u + 1.7}] [expr {$r22_y + 0.375}]
both via3 [expr {$ro_u + 0.3}] $vx2_y [expr {$ro_u + 1.7}] [expr {$vx2_y + 0.8}]
both m6 [expr {$cap_u + 10.7}] -6.3 [expr {$cap_u + 15.3}] -3.4
foreach layer {via3 via4 via5} {
    both $layer [expr {$cap_u + 11.2}] -5.9 [expr {$cap_u + 14.8}] -4.6
}
both m3 [expr {$cap_u + 12.3}] $vx2_y [expr {$cap_u + 13.7}] -4.6
both via3 [expr {$cap_u + 12.3}] $vx2_y [expr {$cap_u + 13.7}] [expr {$vx2_y + 0.8}]

# PINS
# X1 and X2 are labelled too, so that a bench can probe them under a layout fault
pin VCC m6 -2 $vcc_y1 2 $vcc_y2
pin GND m1 -1.0 [expr {$mka_y + 6.1}] 1.0 [expr {$mka_y + 6.5}]
pin TAIL m6 -1.5 $bottom 1.5 [expr {$bottom + 1.64}]
pin SWN m2 -24.4 $bottom -23.0 [expr {$bottom + 1.0}]
pin SWP m2 23.0 $bottom 24.4 [expr {$bottom + 1.0}]
pin OUTP m3 -30 16.6 -20 18.0
pin OUTN m3 20 16.6 30 18.0
pin VX3 m4 -$edge $vx3_y [expr {-$edge + 2}] [expr {$vx3_y + 0.8}]
pin VX2 m4 -$edge $vx2_y [expr {-$edge + 2}] [expr {$vx2_y + 0.8}]
pin VKA m4 -$edge $vka_y [expr {-$edge + 2}] [expr {$vka_y + 0.8}]
pin X2P m3 -30 10.0 -20 12.0
pin X2N m3 20 10.0 30 12.0
pin X1P m3 -30 3.0 -20 5.0
pin X1N m3 20 3.0 30 5.0

gds write $out_gds
quit -noprompt
