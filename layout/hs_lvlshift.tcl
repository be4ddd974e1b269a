# fixed generator cell names from one run to the next
random seed 1

set out_gds build/layout/hs_lvlshift_magic.gds

# The npn13G2 cells come from the kit's KLayout PCell and must keep their layers
gds readonly true
gds read build/layout/npn13g2_nx8.gds
load hs_lvlshift -silent
box 0 0 0 0

# HELPERS
# x = 0 is the centre line. Geometry is given by its distance u from the centre
# on the SWP half (x = u) and painted again mirrored for the SWN half (x = -u).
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
proc pair {cell name_n name_p u y} {
    getcell $cell child 0 0 parent $u $y
    identify $name_p
    getcell $cell h child 0 0 parent [expr {-$u}] $y
    identify $name_n
}

# DEVICES
# Resistors get bar 0 (CntB.h1) and no guard ring
set rsink [generate rppd w 12 l 1.097 guard 0 bar 0]
set rcoll [generate rppd w 13.79 l 0.5 guard 0 bar 0]

# RATINGS
# Maximum current densities of the SG13G2 Process Specification for 11 years at
# 105 C (section 2.15, rppd in section 2.8) are 0.3 mA a contact, 0.4 mA a Via1
# to Via4 cut, 1.4 mA a TopVia1 cut, 1 mA/um of Metal1, 2 mA/um of Metal2 to
# Metal5, 15 mA/um of TopMetal1 and 1.2 mA/um of rppd width. Each follower and
# each sink carries 8.3 mA at most. Bases and the pins PDP, VBN and SWP carry
# base currents only, under 0.1 mA.

# FOLLOWERS
# The PCell's origin is its first emitter, with the collector strip above, the
# base strip below and the emitter strip on Metal2 between them. Each half is one
# column, Q1 over RCP over Q3 over R1 on this half. Bases leave at the inner end
# of their strips, which stays in place for any Nx.
set ox 3.85
set s1 [expr {$ox - 0.925}]
set s2 [expr {$ox + 13.875}]
set sc [expr {$ox + 6.475}]
pair npn13g2_nx8 Q2 Q1 $ox 0

# VPD
# The collector pickup is widened on Metal1 and taken straight up to the
# TopMetal1 bus, which covers the collector side of the row and no more:
#   pickup      14.8 um of Metal1, 56%
#   via1, via2  72 cuts each, 29%
#   via3, via4  186 cuts each, 11%
#   TopVia1     48 cuts, 12%
#   bus         3.25 um, 17% each side of the pin
# From the pin to the far end of a half's TopVia1 field the bus is 5.3 squares
# at 18 mohm/sq, 95 mohm and 0.8 mV at 8.3 mA.
both m1 $s1 1.02 $s2 2.45
both via1 $s1 1.75 $s2 2.45
both via2 $s1 1.75 $s2 2.45
set vpd_y1 1.75
set vpd_y2 5.0
both m3 $s1 $vpd_y1 $s2 $vpd_y2
foreach layer {via3 via4} {
    both $layer $s1 2.0 $s2 $vpd_y2
}
both via5 [expr {$s1 + 0.3}] 2.2 [expr {$s2 - 0.5}] [expr {$vpd_y2 - 0.5}]
rect m6 [expr {-$s2}] $vpd_y1 $s2 $vpd_y2

# RCP
# Its pSD meets the follower's guard ring as the loads do in the pre-driver. The
# emitter strip reaches the upper head on a Metal2 plate over the base strip:
#   emitter via1    64 cuts (PCell), 32%
#   plate           13.65 um of Metal2, 30%
#   head contacts   40 a head (PCell), 12 mA, 69%
#   head via1       33 a head (PCell), 13.2 mA, 63%
#   body            13.79 um, 16.5 mA, 50%
set rcp_half 0.86
set rcp_y [expr {-3.3 - $rcp_half}]
pair $rcoll RCN RCP $sc $rcp_y
set swp_y1 [expr {$rcp_y + $rcp_half - 0.555}]
both m2 [expr {$sc - 6.825}] $swp_y1 [expr {$sc + 6.825}] -0.785

# PDP and SWP stacks to Metal5 beside the inner end of the row
both m1 1.7 -1.6 3.0 -0.94
foreach layer {via1 via2 via3 via4} {
    both $layer 1.75 -1.55 2.75 -0.99
}
foreach layer {via2 via3 via4} {
    both $layer 3.6 -3.0 5.0 -1.6
}

# SINKS
set q3_y [expr {$rcp_y - $rcp_half + 0.03 - 3.78}]
pair npn13g2_nx8 Q4 Q3 $ox $q3_y

# nCP
# The lower head of RCP comes down on a Metal2 plate to the widened collector
# pickup of Q3: plate 13.65 um of Metal2 (30%), via1 72 cuts (29%), pickup
# 14.8 um of Metal1 (56%).
set rcp_low [expr {$rcp_y - $rcp_half + 0.185}]
both m1 $s1 [expr {$q3_y + 1.02}] $s2 [expr {$q3_y + 2.45}]
both via1 $s1 [expr {$q3_y + 1.75}] $s2 [expr {$q3_y + 2.45}]
both m2 [expr {$sc - 6.825}] [expr {$q3_y + 1.75}] [expr {$sc + 6.825}] [expr {$rcp_low + 0.37}]

# VBN
# The bases of Q3 and Q4 meet across the centre on Metal1, and VBN comes down
# the centre on Metal3.
set bottom -18.05
rect m1 -3.0 [expr {$q3_y - 1.34}] 3.0 [expr {$q3_y - 0.94}]
foreach layer {via1 via2} {
    rect $layer -0.4 [expr {$q3_y - 1.34}] 0.4 [expr {$q3_y - 0.94}]
}
rect m3 -0.4 $bottom 0.4 [expr {$q3_y - 0.94}]

# EP
# R1 below Q3, its upper head on EP; the emitter strip reaches it on a Metal2
# plate over the base strip:
#   emitter via1    64 cuts (PCell), 32%
#   plate           11.86 um of Metal2, 35%
#   head contacts   35 a head (PCell), 10.5 mA, 79%
#   head via1       29 a head (PCell), 11.6 mA, 72%
#   body            12 um, 14.4 mA, 58%
set r1_half 1.16
set r1_y [expr {$q3_y - 3.3 - $r1_half}]
pair $rsink R2 R1 $sc $r1_y
both m2 [expr {$sc - 5.93}] [expr {$r1_y + $r1_half - 0.555}] [expr {$sc + 5.93}] [expr {$q3_y - 0.785}]

# GND
# R1's lower head goes down through 84 Via2 cuts (25%) to a Metal3 strap
# 11.86 um wide (35%), then 120 Via3 and Via4 cuts (17%) and 26 TopVia1 cuts
# (23%) to the bus, 3.25 um of TopMetal1 (17% each side of the pin). From the
# pin to the far end of a half's TopVia1 field the bus is 4.9 squares at
# 18 mohm/sq, 88 mohm and 0.7 mV at 8.3 mA.
set r1_low [expr {$r1_y - $r1_half + 0.185}]
set gnd_y2 [expr {$r1_low - 0.6}]
both m2 [expr {$sc - 5.93}] [expr {$r1_low - 1.0}] [expr {$sc + 5.93}] [expr {$r1_low + 0.37}]
both via2 [expr {$sc - 5.83}] [expr {$r1_low - 0.9}] [expr {$sc + 5.83}] [expr {$r1_low + 0.37}]
both m3 [expr {$sc - 5.93}] $bottom [expr {$sc + 5.93}] [expr {$r1_low + 0.37}]
foreach layer {via3 via4} {
    both $layer [expr {$sc - 5.7}] [expr {$bottom + 0.9}] [expr {$sc + 5.7}] [expr {$gnd_y2 - 0.2}]
}
both via5 [expr {$sc - 5.5}] [expr {$bottom + 0.9}] [expr {$sc + 5.5}] [expr {$gnd_y2 - 0.5}]
rect m6 [expr {-$s2}] $bottom $s2 $gnd_y2

# substrate tie under the bus
both psd [expr {$sc - 5.9}] [expr {$bottom + 0.1}] [expr {$sc + 5.9}] [expr {$bottom + 0.7}]
both psc [expr {$sc - 5.8}] [expr {$bottom + 0.2}] [expr {$sc + 5.8}] [expr {$bottom + 0.6}]
both m1 [expr {$sc - 5.9}] [expr {$bottom + 0.1}] [expr {$sc + 5.9}] [expr {$bottom + 0.7}]
both via1 [expr {$sc - 5.8}] [expr {$bottom + 0.1}] [expr {$sc + 5.8}] [expr {$bottom + 0.7}]
both via2 [expr {$sc - 5.8}] [expr {$bottom + 0.1}] [expr {$sc + 5.8}] [expr {$bottom + 0.7}]

# PINS
# EP, EN, nCP and nCN are labelled too, so that a bench can probe them under a
# layout fault
pin VPD m6 -2 $vpd_y1 2 $vpd_y2
pin GND m6 -2 $bottom 2 $gnd_y2
pin VBN m3 -0.4 $bottom 0.4 [expr {$bottom + 0.8}]
pin PDP m5 1.75 -1.55 2.75 -0.99
pin PDN m5 -2.75 -1.55 -1.75 -0.99
pin SWP m5 3.6 -3.0 5.0 -1.6
pin SWN m5 -5.0 -3.0 -3.6 -1.6
tag nCP m2 [expr {$sc - 2}] [expr {$q3_y + 3.0}] [expr {$sc + 2}] [expr {$q3_y + 3.6}]
tag nCN m2 [expr {-$sc - 2}] [expr {$q3_y + 3.0}] [expr {-$sc + 2}] [expr {$q3_y + 3.6}]
tag EP m2 [expr {$sc - 2}] [expr {$q3_y - 2.4}] [expr {$sc + 2}] [expr {$q3_y - 1.8}]
tag EN m2 [expr {-$sc - 2}] [expr {$q3_y - 2.4}] [expr {-$sc + 2}] [expr {$q3_y - 1.8}]

gds write $out_gds
quit -noprompt
