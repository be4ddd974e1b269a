# fixed generator cell names from one run to the next
random seed 1

set out_gds build/layout/hs_predrv_magic.gds

# The npn13G2 cells come from the kit's KLayout PCell and must keep their layers
gds readonly true
gds read build/layout/npn13g2_nx4.gds
gds read build/layout/npn13g2_nx6.gds
load hs_predrv -silent
box 0 0 0 0

# HELPERS
# x = 0 is the centre line. Geometry is given by its distance u from the centre
# on the PDP half (x = u) and painted again mirrored for the PDN half (x = -u).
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

proc tag {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
}

# generate a device once, off to the side
proc generate {device args} {
    box -400 -400 -400 -400
    magic::gencell sg13g2::$device scratch {*}$args doports 0
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    return $cell
}

# place a cell by its origin at u, and its mirror image at -u
proc pair {cell name_n name_p u y {turn ""}} {
    getcell $cell {*}$turn child 0 0 parent $u $y
    identify $name_p
    if {$turn eq ""} {
        getcell $cell h child 0 0 parent [expr {-$u}] $y
    } else {
        getcell $cell {*}$turn child 0 0 parent [expr {-$u}] $y
    }
    identify $name_n
}

# DEVICES
# Resistors get bar 0 (CntB.h1) and no guard ring; cap_cmim gets no guard, which
# would make it a cap_rfcmim. R3 and R4 are each two w = 10 um segments in
# parallel, 10 ohm together.
set rterm [generate rppd w 10 l 1.655 guard 0 bar 0]
set rload [generate rppd w 10 l 1.335 guard 0 bar 0]
set rdeg [generate rppd w 10 l 0.5 guard 0 bar 0]
set rtail [generate rppd w 10 l 1.218 guard 0 bar 0]
set cdeg [generate cap_cmim w 21.6 l 21.6 guard 0]

# RATINGS
# Maximum current densities of the SG13G2 Process Specification, for 11 years at
# 105 C, are 0.3 mA a contact, 0.4 mA a Via1 to Via4 cut, 1.4 mA a TopVia1 cut,
# 1 mA/um of Metal1, 2 mA/um of Metal2 to Metal5, 15 mA/um of TopMetal1 and
# 1.2 mA/um of rppd width. The tail is 5.7 mA at the slow corners and 7.3 mA at
# fast_cold (4.7 V), and switched fully all of it flows in one side.

# PAIR
# The PCell's origin is its first emitter, with the collector strip above, the
# base strip below and the emitter strip on Metal2 between them. Q2 switches PDP
# on this half, Q1 PDN on the other.
set ox 3.85
pair npn13g2_nx4 Q1 Q2 $ox 0
set s1 [expr {$ox - 0.925}]
set s2 [expr {$ox + 6.475}]
set sc [expr {$ox + 2.775}]

# LOADS
# R5 and R6 stand over their collectors, their pSD against the guard ring's as in
# the stage. Heads on Metal2 span h1 to h2.
set load_y 5.03
pair $rload R6 R5 $sc $load_y
set h1 [expr {$sc - 4.93}]
set h2 [expr {$sc + 4.93}]
set low [expr {$load_y - 1.095}]
set top [expr {$load_y + 1.095}]

# COLLECTORS
# The collector pickup is widened on Metal1 and taken to a Metal3 plate on the
# load's lower head, so that PDP and PDN are the strip, the head and an 0.8 um
# Metal3 strap up to the pin. For the whole tail held in one side:
#   via1, via2 at the collector   36 cuts each, 14.4 mA, 51%
#   via2 at the head              24 cuts, 9.6 mA, 76%
#   head contacts and via1        29 and 24 cuts (PCell), 84% and 76%
both m1 $s1 1.02 $s2 2.45
both via1 $s1 1.75 $s2 2.45
both via2 $s1 1.75 $s2 2.45
both via2 $h1 $low $h2 [expr {$low + 0.37}]
both m3 $h1 1.75 12.7 [expr {$low + 0.37}]
set pin_y 12.0
both m3 11.9 1.75 12.7 $pin_y

# VPD
# The upper heads are taken up on Metal2 pads and stacks to the TopMetal1 bus.
# For the whole tail in one load: Via2 80 cuts (23%), Via3 and Via4 105 cuts each
# (17%), TopVia1 30 cuts (17%), bus 3.3 um wide (15%).
both m2 $h1 [expr {$top - 0.37}] $h2 [expr {$top + 1.8}]
both via2 [expr {$h1 + 0.1}] [expr {$top - 0.27}] [expr {$h2 - 0.1}] [expr {$top + 1.7}]
both m3 $h1 [expr {$top - 0.37}] $h2 [expr {$top + 2.9}]
foreach layer {via3 via4} {
    both $layer $h1 [expr {$top + 0.4}] $h2 [expr {$top + 2.9}]
}
both via5 2.2 [expr {$top + 0.4}] 11.0 [expr {$top + 2.9}]
set vpd_y1 $top
set vpd_y2 [expr {$top + 3.3}]
rect m6 -11.6 $vpd_y1 11.6 $vpd_y2

# EMITTERS AND DEGENERATION
# Each side's 10 ohm is two segments stacked below its transistor. The upper
# segment's top head meets the emitter strip on a Metal2 plate; the lower one's
# bottom head is reached through Via2 and Via3 on a Metal4 plate over both
# (24 cuts a head, 38% of the half tail each carries). The CE heads face each
# other across a 1.5 um gap and are joined to one bar across the centre.
set deg_a -4.16
set deg_b -7.02
pair $rdeg R3A R4A $sc $deg_a
pair $rdeg R3B R4B $sc $deg_b
both m2 $s1 [expr {$deg_a + 0.305}] $s2 -0.785
foreach y [list [expr {$deg_a + 0.305}] [expr {$deg_b - 0.675}]] {
    both via2 $h1 $y $h2 [expr {$y + 0.37}]
    both via3 $h1 $y $h2 [expr {$y + 0.37}]
}
both m4 $h1 -9.2 $h2 [expr {$deg_a + 0.675}]

# CE bar, 2.25 um of Metal2 over 2.05 um of Metal3, for the whole tail from either
# side (85%)
set ce_y1 [expr {$deg_b + 0.305}]
set ce_y2 [expr {$deg_a - 0.305}]
rect m2 -$h2 $ce_y1 $h2 $ce_y2
rect m3 -$h2 [expr {$ce_y1 + 0.1}] $h2 [expr {$ce_y2 - 0.1}]
rect via2 -11.4 [expr {$ce_y1 + 0.1}] 11.4 [expr {$ce_y2 - 0.1}]

# DEGENERATION CAPACITOR
# C1 stands on the centre line below the pair, its bottom plate (Metal5) on E2 and
# its top plate (TopMetal1) on E1. Both sides reach it alike from their Metal4
# plates through Via4: E2 on a Metal5 tab of the bottom plate, E1 on a Metal5
# island and TopVia1 to a TopMetal1 tab over the top plate.
set cap_top -10.0
set cap_y [expr {$cap_top - 11.4}]
getcell $cdeg child 0 0 parent 0 $cap_y
identify C1
both via4 2.0 -9.0 11.2 -7.6
rect m5 $h1 $cap_top $h2 -7.4
rect m5 -$h2 -9.2 -$h1 -7.4
rect via5 -11.2 -9.0 -2.0 -7.6
rect m6 -11.7 -11.2 -1.5 -7.2

# TAIL
# Q3 and R7 stand on the centre line under C1. CE comes down the centre on 2.4 um
# of Metal2 and Metal3 (76%) to a bar over Q3's collector. Half the tail runs to
# either end of the collector on the pickup and the bar, 6.6 mA together (55%).
# Via1 has 54 cuts (34%) and Via2 81 (23%).
set q3_y -24.5
getcell npn13g2_nx6 child 0 0 parent -4.625 $q3_y
identify Q3
set q3_c1 [expr {$q3_y + 1.02}]
set q3_c2 [expr {$q3_y + 2.45}]
rect m1 -5.55 $q3_c1 5.55 $q3_c2
rect via1 -5.55 [expr {$q3_y + 1.75}] 5.55 $q3_c2
rect m2 -5.55 [expr {$q3_y + 1.75}] 5.55 [expr {$q3_c2 + 0.7}]
rect via2 -5.45 [expr {$q3_y + 1.85}] 5.45 [expr {$q3_c2 + 0.6}]
rect m2 -1.2 [expr {$q3_c2 + 0.7}] 1.2 $ce_y1
rect m3 -1.2 [expr {$q3_c2 + 0.5}] 1.2 [expr {$ce_y1 + 0.2}]

# R7 below Q3, its top head on ES; the emitter strip reaches it on a Metal2 plate
# over the base strip. The kit's head for w = 10 um has 29 contacts and 24 Via1
# cuts, 8.7 and 9.6 mA. The largest tail, 7.3 mA at fast_cold and 4.7 V, holds
# the contacts at 84%, Via1 at 76% and the body at 61%.
set r7_half 1.219
set r7_y [expr {$q3_y - 3.3 - $r7_half}]
getcell $rtail child 0 0 parent 0 $r7_y
identify R7
rect m2 -4.93 [expr {$r7_y + $r7_half - 0.555}] 4.93 [expr {$q3_y - 0.785}]

# VBP at the base strip's right end
set bottom -37.2
rect m1 5.5 [expr {$q3_y - 1.34}] 9.8 [expr {$q3_y - 0.94}]
rect via1 9.0 [expr {$q3_y - 1.34}] 9.8 [expr {$q3_y - 0.94}]
rect via2 9.0 [expr {$q3_y - 1.34}] 9.8 [expr {$q3_y - 0.94}]
rect m3 9.0 $bottom 9.8 [expr {$q3_y - 0.94}]

# GND
# R7's lower head goes down on a Metal2 pad with 100 Via2 cuts (18%), a Metal3
# strap 9.9 um wide (37%) and stacks to the TopMetal1 bus below C1: Via3 and Via4
# 132 cuts each (14%), TopVia1 38 cuts (14%).
set r7_low [expr {$r7_y - $r7_half + 0.185}]
rect m2 -4.93 [expr {$r7_low - 2.1}] 4.93 [expr {$r7_low + 0.37}]
rect via2 -4.83 [expr {$r7_low - 2.0}] 4.83 [expr {$r7_low + 0.37}]
rect m3 -4.93 -33.4 4.93 [expr {$r7_low + 0.37}]
rect m3 -8.2 $bottom 8.2 -33.4
foreach layer {via3 via4 via5} {
    rect $layer -8.0 -36.3 8.0 -34.2
}
rect m6 -16.1 $bottom 16.1 -33.8

# substrate tie under the bus
rect psd -8.1 -37.0 8.1 -36.4
rect psc -8.0 -36.9 8.0 -36.5
rect m1 -8.1 -37.0 8.1 -36.4
rect via1 -8.0 -37.0 8.0 -36.4
rect via2 -8.0 -37.0 8.0 -36.4

# TERMINATIONS
# R1 and R2 are turned on end beside the pair, their inner heads on the base
# strips and their outer heads taken up to the VTERM bar on Metal4.
set term_u 14.6
set term_y -1.14
pair $rterm R1 R2 $term_u $term_y 90
both m1 [expr {$s2 - 0.05}] -1.34 [expr {$term_u - 0.925}] -0.94
set vt_u1 [expr {$term_u + 0.885}]
set vt_u2 [expr {$term_u + 1.255}]
set vt_y [expr {$vpd_y2 + 0.6}]
both via2 $vt_u1 1.5 $vt_u2 3.79
both m3 $vt_u1 1.5 [expr {$vt_u2 + 0.3}] [expr {$vt_y + 0.8}]
both via3 $vt_u1 $vt_y [expr {$vt_u2 + 0.3}] [expr {$vt_y + 0.8}]
rect m4 [expr {-$vt_u2 - 0.3}] $vt_y [expr {$vt_u2 + 0.3}] [expr {$vt_y + 0.8}]

# PINS
# E1, E2, CE and ES are labelled too, so that a bench can probe them under a
# layout fault
pin VPD m6 -2 $vpd_y1 2 $vpd_y2
pin GND m6 -2 $bottom 2 -33.8
pin INP m2 [expr {-$term_u + 0.885}] -3.0 [expr {-$term_u + 1.255}] -1.5
pin INN m2 [expr {$term_u - 1.255}] -3.0 [expr {$term_u - 0.885}] -1.5
pin VTERM m4 -1 $vt_y 1 [expr {$vt_y + 0.8}]
pin VBP m3 9.0 $bottom 9.8 [expr {$bottom + 0.8}]
pin PDP m3 11.9 [expr {$pin_y - 0.8}] 12.7 $pin_y
pin PDN m3 -12.7 [expr {$pin_y - 0.8}] -11.9 $pin_y
tag E1 m2 -9 -3.0 -4 -2.0
tag E2 m2 4 -3.0 9 -2.0
tag CE m2 -1.2 -14.0 1.2 -13.0
tag ES m2 -3 [expr {$q3_y - 3.0}] 3 [expr {$q3_y - 2.0}]

gds write $out_gds
quit -noprompt
