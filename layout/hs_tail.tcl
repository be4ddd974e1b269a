# fixed generator cell names from one run to the next
random seed 1

set npn_gds build/layout/npn13g2_nx1.gds
set out_gds build/layout/hs_tail_magic.gds

# The npn13G2 cell comes from the kit's KLayout PCell and must keep its layers
gds readonly true
gds read $npn_gds
load hs_tail -silent
box 0 0 0 0

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# substrate tie: pSD diffusion, its contacts 0.1 um inside, Metal1 over the whole
proc tie {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect m1 $x1 $y1 $x2 $y2
}

proc tag {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
}

# generate a device once and keep its extent about its own origin
proc generate {device args} {
    global extent
    box -900 -900 -900 -900
    magic::gencell sg13g2::$device scratch {*}$args doports 0
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    getcell $cell child 0 0 parent -900 -900
    set extent($cell) [lmap v [box values] {expr {$v + 900}}]
    delete
    return $cell
}

proc place {cell name x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
    identify $name
}

proc column {layer x y1 y2 {half 0.1}} {
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Via1, Metal2 and Via2 on one half of a strip. Only the half that a strip's
# strap sits over has Metal2, so that neighbouring source and drain strips face
# each other on Metal1 alone.
proc strap {x y1 y2} {
    column via1 $x $y1 $y2
    column m2 $x [expr {$y1 - 0.1}] [expr {$y2 + 0.1}]
    column via2 $x $y1 $y2
}

# source and drain strips of a MOS part by its centre, finger count and length
proc strips {x nf l} {
    set pitch [expr {$l + 0.38}]
    set left [expr {$x - ($nf * $pitch - 0.38) / 2}]
    set cols {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend cols [expr {$left + $j * $pitch - 0.19}]
    }
    return $cols
}

# Metal2 to TopMetal2 at one point, for a ground under the strap
proc ground {x y} {
    foreach layer {m2 m3 m4 m5 m6} {
        rect $layer [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
    }
    foreach via {via2 via3 via4} {
        rect $via [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    }
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
}

# Metal2 head of a resistor to Metal3 or Metal4
proc head {x y half last} {
    rect m3 [expr {$x - 0.3}] [expr {$y - $half}] [expr {$x + 0.3}] [expr {$y + $half}]
    column via2 $x [expr {$y - $half + 0.1}] [expr {$y + $half - 0.1}]
    if {$last eq "m4"} {
        rect via3 [expr {$x - 0.25}] [expr {$y - $half + 0.1}] [expr {$x + 0.25}] [expr {$y + $half - 0.1}]
    }
}

# TAIL MIRROR
# One row of output devices with MR spread through it in four parts, at 1/8,
# 3/8, 5/8 and 7/8 of the row, and one row of cascodes above with MRC over MR.
# The output row shares diffusion from end to end, dummies included: every part
# has an even finger count and sources at its ends. MR's width sets the fingers
# of each part, 10 um apiece.
set mr_w 80                         ;# MR, 8 x 10u
set mr_nf [expr {int($mr_w / 40)}]
set m_pitch 1.38
set m_dev [dict create]
foreach nf [list 2 38 74 76 $mr_nf] {
    dict set m_dev $nf [generate sg13_lv_nmos w 10 l 1 nf $nf guard 0 topc 1 botc 0 viasrc 0 viadrn 0]
}
set m_row [list dummy 2 m 38 mr $mr_nf m 74 mr $mr_nf m 76 mr $mr_nf m 74 mr $mr_nf m 38 dummy 2]
set m_cols 0
foreach {kind nf} $m_row {
    incr m_cols $nf
}
set m_x0 [expr {-($m_cols * $m_pitch - 0.38) / 2}]
proc m_col {c} {
    global m_x0 m_pitch
    expr {$m_x0 + $c * $m_pitch - 0.19}
}

set first 0
set mr_x {}
set mr_cols {}
set part 0
foreach {kind nf} $m_row {
    set x [expr {$m_x0 + $first * $m_pitch + ($nf * $m_pitch - 0.38) / 2}]
    place [dict get $m_dev $nf] [string toupper $kind][incr part] $x 0
    for {set c $first} {$c <= $first + $nf} {incr c} {
        if {$c % 2 == 0 || $kind eq "dummy"} {
            set net($c) GND
        } elseif {$kind eq "mr"} {
            set net($c) REF
        } else {
            set net($c) CASC
        }
    }
    if {$kind eq "mr"} {
        lappend mr_x $x
        lappend mr_cols [expr {$first + 1}] [expr {$first + $nf - 1}]
    }
    set first [expr {$first + $nf}]
}
set m_left [expr {[m_col 0] - 0.3}]
set m_right [expr {[m_col $m_cols] + 0.3}]

# Cascode row. MC1 to MC10 in five parts between the four MRC, each centred in
# its gap, so that MRC stands over MR. The dummies at the ends stand 1 um off,
# as their strips go to GND.
set mc_y 14.5
set mrc_y [expr {$mc_y + 2.5}]
set mc_dev [dict create]
foreach nf {2 28 114 116} {
    dict set mc_dev $nf [generate sg13_lv_nmos w 15 l 0.5 nf $nf guard 0 topc 0 botc 1 viasrc 0 viadrn 0]
}
set mrc [generate sg13_lv_nmos w 20 l 0.5 nf 2 guard 0 topc 0 botc 1 viasrc 0 viadrn 0]
set gap 2.03
set bounds [list {}]
foreach x $mr_x {
    lappend bounds [expr {$x - $gap}] [expr {$x + $gap}]
}
lappend bounds {}
set mc_parts {}
set k 0
foreach nf {28 114 116 114 28} {left right} $bounds {
    set width [expr {$nf * 0.88 + 0.3}]
    if {$left eq ""} {
        set x [expr {$right - $width / 2}]
    } elseif {$right eq ""} {
        set x [expr {$left + $width / 2}]
    } else {
        set x [expr {($left + $right) / 2}]
    }
    place [dict get $mc_dev $nf] MC[incr k] $x $mc_y
    lappend mc_parts $x $nf
}
set k 0
foreach x $mr_x {
    place $mrc MRC[incr k] $x $mrc_y
}
set dummy_left [expr {[lindex $mc_parts 0] - ([lindex $mc_parts 1] * 0.88 + 0.3) / 2 - 2.03}]
set dummy_right [expr {[lindex $mc_parts end-1] + ([lindex $mc_parts end] * 0.88 + 0.3) / 2 + 2.03}]
place [dict get $mc_dev 2] MCD1 $dummy_left $mc_y
place [dict get $mc_dev 2] MCD2 $dummy_right $mc_y
set mc_left [expr {[lindex [strips {*}[lrange $mc_parts 0 1] 0.5] 0] - 0.3}]
set mc_right [expr {[lindex [strips {*}[lrange $mc_parts end-1 end] 0.5] end] + 0.3}]

# GATE AND FEED BARS
# Each finger has its own poly contact. A Metal1 bar over the pads joins them,
# and a Metal2 bar joins the pads' vias 0.21 um clear of the strips.
set gate_x1 [expr {$m_x0 + 2 * $m_pitch + 0.06}]
set gate_x2 [expr {$m_x0 + ($m_cols - 2) * $m_pitch - 0.44}]
rect m1 $gate_x1 5.02 $gate_x2 5.6
rect m2 $gate_x1 5.085 $gate_x2 5.6
foreach c [list 1 [expr {$m_cols - 1}]] {
    set x [m_col $c]
    rect m1 [expr {$x - 1.2}] 5.02 [expr {$x + 1.2}] 5.23
    column m1 $x 4.8 5.23 0.15
}
set feed_x1 [expr {$mc_left + 0.525}]
set feed_x2 [expr {$mc_right - 0.525}]
rect m1 $feed_x1 6.4 $feed_x2 [expr {$mc_y - 7.52}]
rect m2 $feed_x1 5.85 $feed_x2 [expr {$mc_y - 7.585}]
foreach x [list $dummy_left $dummy_right] {
    rect m1 [expr {$x - 0.7}] [expr {$mc_y - 7.73}] [expr {$x + 0.7}] [expr {$mc_y - 7.52}]
    column m1 $x [expr {$mc_y - 7.73}] [expr {$mc_y - 7.3}] 0.15
    rect m2 [expr {$x - 0.7}] [expr {$mc_y - 8.0}] [expr {$x + 0.7}] [expr {$mc_y - 7.6}]
}

# OUTPUT ROW STRAPS
# Lower half of every strip to GND, upper half to CASC or REF. A strip serves
# two fingers, 0.33 mA of the 49 mA held at most (largest setting, bcs passives,
# 4.7 V). Ratings from the SG13G2 Process Specification, section 2.15:
#   contacts  30 at 0.3 mA, 9.0 mA                          4%
#   Metal1    0.26 um strip, 0.36 mA; the far half's 0.18 mA   50%
#   via1, 2   10 (CASC) and 11 (GND) each at 0.4 mA, 4 mA   8%
for {set c 0} {$c <= $m_cols} {incr c} {
    if {$net($c) eq "GND"} {
        strap [m_col $c] -4.9 -0.6
    } else {
        strap [m_col $c] 0.6 4.7
    }
}

# CASCODE ROW STRAPS
# Lower half to CASC, upper half to TAIL. A strip serves two fingers, 0.25 mA:
# 44 contacts (2%), the Metal1 strip's far half 0.13 mA (37%), 16 via1 and
# via2 (4%).
foreach {x nf} $mc_parts {
    set j 0
    foreach cx [strips $x $nf 0.5] {
        if {$j % 2 == 0} {
            strap $cx 7.3 14.0
        } else {
            strap $cx 15.1 21.9
        }
        incr j
    }
}
foreach x [list $dummy_left $dummy_right] {
    foreach cx [strips $x 2 0.5] {
        strap $cx 7.3 14.0
    }
}

# REF AND GATE AT MR
# REF rises from MR's drains to MRC's centre strip, and MRC's outer strips, its
# drains, come down to the GATE bar. CASC and TAIL leave Metal3 to them here and
# cross over on Metal4.
set island 1.8
foreach x $mr_x {c1 c2} $mr_cols {
    for {set c $c1} {$c <= $c2} {incr c 2} {
        strap [m_col $c] 0.6 4.7
    }
    rect m3 [expr {[m_col $c1] - 0.15}] 0.5 [expr {[m_col $c2] + 0.15}] 4.8
    column m3 $x 0.5 14.2 0.15
    strap $x 7.3 14.0
    foreach dx {-0.88 0.88} {
        column m3 [expr {$x + $dx}] 5.1 14.2 0.15
        strap [expr {$x + $dx}] 7.3 14.0
        column via2 [expr {$x + $dx}] 5.15 5.55
    }
}

# CASC
# Metal3 over the output row's upper half, the gap and the cascodes' lower half,
# so that the current crosses straight up, 49 mA over 374 um of width (0.13
# mA/um against 2 mA/um); Metal4 joins the parts.
set spans {}
set left $mc_left
foreach x $mr_x {
    lappend spans $left [expr {$x - $island}]
    set left [expr {$x + $island}]
}
lappend spans $left $mc_right
set m_first [expr {[m_col 3] - 0.3}]
set m_last [expr {[m_col [expr {$m_cols - 3}]] + 0.3}]
foreach {x1 x2} [list $m_first [lindex $spans 0] [lindex $spans end] $m_last] {
    rect m3 $x1 0.4 $x2 4.8
    rect via3 [expr {$x1 + 0.1}] 0.5 [expr {$x2 - 0.1}] 4.7
}
foreach {x1 x2} $spans {
    rect m3 $x1 0.4 $x2 14.4
    rect via3 [expr {$x1 + 0.1}] 0.5 [expr {$x2 - 0.1}] 14.3
}
rect m4 $m_first 0.4 $m_last 4.8
rect m4 $mc_left 0.4 $mc_right 14.4

# REF joins its four parts on Metal5, through holes in the CASC Metal4
foreach x $mr_x {
    box [expr {$x - 1.2}] 8.4 [expr {$x + 1.2}] 11.6
    erase m4
    column via3 $x 9.2 10.8
    rect m4 [expr {$x - 0.5}] 9.0 [expr {$x + 0.5}] 11.0
    rect via4 [expr {$x - 0.4}] 9.1 [expr {$x + 0.4}] 10.9
}
rect m5 [expr {[lindex $mr_x 0] - 0.5}] 9.0 [expr {[lindex $mr_x end] + 0.5}] 11.0

# SUBSTRATE TIE ABOVE THE CASCODES
# The GND tie under the output row reaches 20 um up to y = 14.3, short of the
# cascodes' tops at 22.1 and MRC's at 27.1. This tie runs the row's length
# above MRC, so that every point of both rows' N+ lies within 16.7 um of one
# of the two (LU.b, 20 um). Its Metal1 goes to GND at the row's ends, through
# a via stack onto the end dummies' Metal5.
set tie_y1 27.7
set tie_y2 [expr {$tie_y1 + 0.6}]
tie [expr {$dummy_left - 1.2}] $tie_y1 [expr {$dummy_right + 1.2}] $tie_y2

# cascode dummies to GND on Metal5, which rises on to the tie above
foreach x [list $dummy_left $dummy_right] {
    rect m3 [expr {$x - 1.2}] 7.2 [expr {$x + 1.2}] 14.0
    rect m4 [expr {$x - 1.2}] 7.2 [expr {$x + 1.2}] 14.0
    rect m5 [expr {$x - 1.2}] -0.4 [expr {$x + 1.2}] $tie_y2
    rect via3 [expr {$x - 1.0}] 7.4 [expr {$x + 1.0}] 13.8
    rect via4 [expr {$x - 1.0}] 7.4 [expr {$x + 1.0}] 13.8
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$x - 1.0}] [expr {$tie_y1 + 0.1}] [expr {$x + 1.0}] [expr {$tie_y2 - 0.1}]
    }
}

# TAIL
# Metal3 to Metal5 over the cascodes' upper half, then TopMetal1 and TopMetal2
# over the whole row to the pin at the top centre. Each side brings 24.5 mA to
# the pin on 13.6 um of TopMetal1 (204 mA, 12%) and of TopMetal2 (218 mA);
# 3,500 TopVia1 at 1.4 mA. From a row end to the pin, 13.8 squares at 6.8
# mohm/sq in parallel drop 1.2 mV.
set tail_top 28.6
foreach {x1 x2} $spans {
    rect m3 $x1 15.0 $x2 22.3
    rect via3 [expr {$x1 + 0.1}] 15.1 [expr {$x2 - 0.1}] 22.2
}
rect m4 $mc_left 15.0 $mc_right 22.3
rect via4 $mc_left 15.0 $mc_right 22.3
rect m6 $mc_left 15.0 $mc_right $tail_top
rect via5 [expr {$mc_left + 0.4}] 15.4 [expr {$mc_right - 0.4}] 21.9
rect via6 $mc_left 15.0 $mc_right $tail_top

# GND
# Substrate tie under the output row, then Metal3 to TopMetal2. Every source of
# the row, MR's too, lands on this one strap. From a row end to the GND pin in
# the middle, 7.5 squares of TopMetal2 at 11 mohm/sq (83 mohm), 67 mohm with
# TopMetal1 and Metal3-5 under it. Even if half the tail, 24.5 mA, ran the
# whole way it would drop 1.6 mV, under the 2.5 mV (0.25 %) allowed between
# the output sources and MR's; spread along the row it drops 0.8 mV at the end,
# and MR's parts sample the strap where the output sources do. Rated: 6.8 um of
# TopMetal1 (102 mA) and 28.6 um of TopMetal2 (458 mA).
tie $m_left -6.6 $m_right -5.7
rect via1 [expr {$m_left + 0.1}] -6.5 [expr {$m_right - 0.1}] -5.8
rect via2 [expr {$m_left + 0.1}] -6.5 [expr {$m_right - 0.1}] -5.8
rect m3 $m_left -7.2 $m_right -0.4
rect via3 $m_left -7.2 $m_right -0.4
rect via4 $m_left -7.2 $m_right -0.4
rect m6 $m_left -7.2 $m_right -0.4
rect via5 [expr {$m_left + 0.4}] -6.8 [expr {$m_right - 0.4}] -0.8
rect m7 $m_left -29.0 $m_right -0.4
rect via6 $m_left -7.2 $m_right -0.4

# R1 at the right end, with GATE and FEED jumped over the dummies
set r1 [generate rppd w 4 l 2.81 guard 0 bar 0]
set r1_x [expr {$m_right + 3.9}]
set feed_x [expr {$m_right + 7.4}]
set r1_y 7.0
place $r1 R1 $r1_x $r1_y
rect via2 [expr {$gate_x2 - 0.8}] 5.15 [expr {$gate_x2 - 0.1}] 5.55
rect m3 [expr {$gate_x2 - 0.9}] 5.1 [expr {$r1_x + 1.6}] 5.6
rect via2 [expr {$r1_x - 1.5}] [expr {$r1_y - 1.8}] [expr {$r1_x + 1.5}] [expr {$r1_y - 1.5}]
rect m2 $feed_x2 5.85 [expr {$feed_x + 0.3}] 6.25
rect m2 [expr {$r1_x - 1.93}] 5.85 [expr {$feed_x + 0.3}] [expr {$r1_y + 1.83}]

# REFERENCE DEVICES
# Every MOS of the swing reference has the top of its active area on one line,
# its gate bar above it, its sources on one half and its drains on the other.
set ref_top -11.3
proc mos {cell name x nf l w {orient ""}} {
    global ref_top
    place $cell $name $x [expr {$ref_top - $w / 2 + 0.095}] $orient
    return [strips $x $nf $l]
}

# Metal3 over the lower and the upper half, each with Via2 on its own strips
proc halves {cols w} {
    global ref_top
    set bottom [expr {$ref_top - $w}]
    set middle [expr {$ref_top - $w / 2}]
    set x1 [expr {[lindex $cols 0] - 0.3}]
    set x2 [expr {[lindex $cols end] + 0.3}]
    rect m3 $x1 $bottom $x2 [expr {$middle - 0.3}]
    rect m3 $x1 [expr {$middle + 0.3}] $x2 [expr {$ref_top - 0.5}]
    set j 0
    foreach x $cols {
        if {$j % 2 == 0} {
            column via2 $x [expr {$bottom + 0.2}] [expr {$middle - 0.5}]
        } else {
            column via2 $x [expr {$middle + 0.5}] [expr {$ref_top - 0.7}]
        }
        incr j
    }
    return [list $x1 $x2]
}

proc gate_bar {x1 x2} {
    global ref_top
    rect m1 $x1 [expr {$ref_top + 0.115}] $x2 [expr {$ref_top + 0.7}]
    rect m2 $x1 [expr {$ref_top + 0.18}] $x2 [expr {$ref_top + 0.7}]
}

# via from a gate bar up to Metal3 and Metal4
proc gate_via {x last} {
    global ref_top
    rect m3 [expr {$x - 0.5}] [expr {$ref_top + 0.23}] [expr {$x + 0.5}] [expr {$ref_top + 0.7}]
    rect via2 [expr {$x - 0.4}] [expr {$ref_top + 0.23}] [expr {$x + 0.4}] [expr {$ref_top + 0.65}]
    if {$last eq "m4"} {
        rect via3 [expr {$x - 0.4}] [expr {$ref_top + 0.25}] [expr {$x + 0.4}] [expr {$ref_top + 0.65}]
    }
}

set mp [generate sg13_hv_pmos w 20 l 2 nf 20 guard 0 topc 1 botc 0]
set mf [generate sg13_hv_nmos w 20 l 0.5 nf 20 guard 0 topc 1 botc 0]
set ml [generate sg13_hv_pmos w 10 l 1 nf 2 guard 0 topc 1 botc 0]
set mi [generate sg13_hv_nmos w 10 l 2 nf 2 guard 0 topc 1 botc 0]
set cc [generate cap_cmim w 25 l 25 guard 0]

# ROUTING TRACKS
# Metal4 runs across and Metal3 up and down, but for nAO, which runs across on
# Metal3 above the gate bars where nothing rises through it.
set t_vset {-9.0 -8.0}
set t_vref {-10.3 -9.5}
set t_npg {-14.5 -13.0}
set t_npd {-17.5 -16.3}
set t_nae {-24.8 -23.8}
set t_vref_low {-33.2 -32.2}
set t_vcc {-35.8 -34.3}
set t_nao {-10.3 -9.5}
proc track {layer t x1 x2} {
    rect $layer $x1 [lindex $t 0] $x2 [lindex $t 1]
}
proc track_via {t x} {
    rect via3 [expr {$x - 0.4}] [expr {[lindex $t 0] + 0.1}] [expr {$x + 0.4}] [expr {[lindex $t 1] - 0.1}]
}

# PMOS MIRROR
# MP1 and MP2 side by side, MP1 drawn mirrored. Ties above and below keep every
# point of their P+ within 11 um of one (LU.a, 20 um).
set mp1_x -140.0
set mp2_x -90.0
set mp1 [mos $mp MP1 $mp1_x 20 2 20 h]
set mp2 [mos $mp MP2 $mp2_x 20 2 20]
lassign [halves $mp1 20] mp1_x1 mp1_x2
lassign [halves $mp2 20] mp2_x1 mp2_x2
gate_bar [expr {[lindex $mp1 0] + 0.25}] [expr {[lindex $mp2 end] - 0.25}]
rect m3 $mp1_x1 [expr {$ref_top - 9.7}] $mp1_x2 [expr {$ref_top + 0.7}]
gate_via [expr {$mp1_x - 12}] m3
gate_via [expr {$mp1_x + 12}] m3
rect nwell [expr {$mp1_x - 24.6}] -33.4 [expr {$mp2_x + 24.6}] -9.2
foreach y {-32.7 -10.1} {
    rect nsd [expr {$mp1_x - 24}] $y [expr {$mp2_x + 24}] [expr {$y + 0.6}]
    rect nsc [expr {$mp1_x - 23.9}] [expr {$y + 0.1}] [expr {$mp2_x + 23.9}] [expr {$y + 0.5}]
}
rect m1 [expr {$mp1_x - 24}] -32.7 [expr {$mp2_x + 24}] -32.1
rect via1 [expr {$mp1_x - 23.9}] -32.6 [expr {$mp2_x + 23.9}] -32.2
rect via2 [expr {$mp1_x - 23.9}] -32.6 [expr {$mp2_x + 23.9}] -32.2
rect m3 $mp1_x1 [lindex $t_vcc 0] $mp2_x2 [expr {$ref_top - 10.3}]
rect via3 [expr {$mp1_x1 + 0.2}] [expr {[lindex $t_vcc 0] + 0.1}] [expr {$mp2_x2 - 0.2}] [expr {[lindex $t_vcc 1] - 0.1}]
# upper tie to VCC at the left
rect m1 [expr {$mp1_x - 26.5}] -10.1 [expr {$mp2_x + 24}] -9.5
foreach via {via1 via2 via3} {
    rect $via [expr {$mp1_x - 26.4}] -10.0 [expr {$mp1_x - 25.2}] -9.6
}
rect m4 [expr {$mp1_x - 26.5}] [lindex $t_vcc 0] [expr {$mp1_x - 25.1}] -9.5

# FOLLOWER
set mf_x -52.0
set mf_cols [mos $mf MF $mf_x 20 0.5 20]
lassign [halves $mf_cols 20] mf_x1 mf_x2
gate_bar [expr {[lindex $mf_cols 0] + 0.2}] [expr {[lindex $mf_cols end] - 0.2}]
# Substrate tie under MF and up its right side, which keeps every point of its
# N+ within 12.7 um of a tie, this one or the output row's (LU.b, 20 um). It
# stands 0.33 um clear of MF's ThickGateOx (TGO.b, 0.27 um), and goes to GND
# up a via stack into the Metal5 that takes CC's bottom plate to GND.
set mf_tie_y [expr {$ref_top - 20 - 0.6}]
set mf_tie_x [expr {$mf_x + 9.6}]
tie [expr {$mf_x - 9.0}] [expr {$mf_tie_y - 0.6}] [expr {$mf_tie_x + 0.6}] $mf_tie_y
tie $mf_tie_x [expr {$mf_tie_y - 0.6}] [expr {$mf_tie_x + 0.6}] -19.4
foreach via {via1 via2 via3 via4} {
    rect $via [expr {$mf_tie_x + 0.1}] -20.4 [expr {$mf_tie_x + 0.5}] -19.5
}

# nPG: MP1's drains, both MP gates and MF's drains; nPD: MP2's drains
track m4 $t_npg [expr {$mp1_x1 + 1}] [expr {$mf_x2 - 0.5}]
track_via $t_npg [expr {$mp1_x1 + 2}]
track_via $t_npg [expr {$mp1_x2 - 2}]
track_via $t_npg [expr {$mf_x1 + 1.0}]
track_via $t_npg [expr {$mf_x2 - 1.0}]
track m4 $t_npd [expr {$mp2_x1 + 1}] 66.0
track_via $t_npd [expr {$mp2_x1 + 2}]
track_via $t_npd [expr {$mp2_x2 - 2}]
# VREF from below
rect m3 $mf_x1 [lindex $t_vref_low 0] $mf_x2 [expr {$ref_top - 10.3}]
track_via $t_vref_low [expr {$mf_x1 + 1}]
track_via $t_vref_low [expr {$mf_x2 - 1}]
# nAO to the gate, from the Metal3 track above
gate_via $mf_x m3
rect m3 [expr {$mf_x - 0.5}] [expr {$ref_top + 0.23}] [expr {$mf_x + 0.5}] [lindex $t_nao 1]

# DOMINANT POLE
# CC's top plate, TopMetal1, rises to nAO; its bottom plate, Metal5, goes to GND
# through TopMetal1 beside it.
set cc_x -26.0
set cc_y -26.0
place $cc CC $cc_x $cc_y
rect m6 [expr {$cc_x - 1}] [expr {$cc_y + 12.1}] [expr {$cc_x + 1}] -8.9
rect m5 [expr {$cc_x - 0.5}] -10.3 [expr {$cc_x + 0.5}] -9.3
rect via5 [expr {$cc_x - 0.31}] -10.11 [expr {$cc_x + 0.31}] -9.49
rect m4 [expr {$cc_x - 0.5}] -10.3 [expr {$cc_x + 0.5}] -9.3
rect via4 [expr {$cc_x - 0.3}] -10.2 [expr {$cc_x + 0.3}] -9.4
rect via3 [expr {$cc_x - 0.3}] -10.2 [expr {$cc_x + 0.3}] -9.6
rect m5 [expr {$cc_x - 16}] [expr {$cc_y + 5}] [expr {$cc_x - 13}] [expr {$cc_y + 7}]
rect m6 [expr {$cc_x - 16}] [expr {$cc_y + 5}] [expr {$cc_x - 14}] [expr {$cc_y + 7}]
rect via5 [expr {$cc_x - 15.31}] [expr {$cc_y + 5.69}] [expr {$cc_x - 14.69}] [expr {$cc_y + 6.31}]
rect via6 [expr {$cc_x - 15.95}] [expr {$cc_y + 5.05}] [expr {$cc_x - 14.05}] [expr {$cc_y + 6.95}]

# ERROR AMPLIFIER
# ML2 and ML1 mirrored about their middle, then MI1 and MI2, so that ML1 and MI1
# (nAD) stand side by side.
set ml2_x -9.0
set ml1_x -4.0
set mi1_x 5.0
set mi2_x 12.0
set ml2 [mos $ml ML2 $ml2_x 2 1 10 h]
set ml1 [mos $ml ML1 $ml1_x 2 1 10]
set mi1 [mos $mi MI1 $mi1_x 2 2 10 h]
set mi2 [mos $mi MI2 $mi2_x 2 2 10]
lassign [halves $ml2 10] ml2_x1 ml2_x2
lassign [halves $ml1 10] ml1_x1 ml1_x2
lassign [halves $mi1 10] mi1_x1 mi1_x2
lassign [halves $mi2 10] mi2_x1 mi2_x2
gate_bar [expr {[lindex $ml2 0] + 0.25}] [expr {[lindex $ml1 end] - 0.25}]
gate_bar [expr {[lindex $mi1 0] - 1.8}] [expr {[lindex $mi1 end] - 0.25}]
gate_bar [expr {[lindex $mi2 0] + 0.25}] [expr {[lindex $mi2 end] + 1.8}]

# ML's tie and VCC down to its track
rect nwell [expr {$ml2_x - 2.5}] -23.2 [expr {$ml1_x + 2.5}] [expr {$ref_top + 0.62}]
rect nsd [expr {$ml2_x - 1.8}] -22.7 [expr {$ml1_x + 1.8}] -22.1
rect nsc [expr {$ml2_x - 1.7}] -22.6 [expr {$ml1_x + 1.7}] -22.2
rect m1 [expr {$ml2_x - 1.8}] -22.7 [expr {$ml1_x + 1.8}] -22.1
rect via1 [expr {$ml2_x - 1.7}] -22.6 [expr {$ml1_x + 1.7}] -22.2
rect via2 [expr {$ml2_x - 1.7}] -22.6 [expr {$ml1_x + 1.7}] -22.2
rect m3 $ml2_x1 -22.8 $ml1_x2 -16.6
rect m3 -7.5 [lindex $t_vcc 0] -5.5 -22.8
track_via $t_vcc -6.5

# nAD: ML1's drains, both ML gates and MI1's drains
rect m3 $ml1_x1 [expr {$ref_top - 4.7}] $ml1_x2 [expr {$ref_top + 0.7}]
gate_via $ml1_x m3
rect m3 $ml1_x2 -15.0 $mi1_x1 -13.0
# nAO: ML2's and MI2's drains up to the track
rect m3 [expr {$ml2_x - 1}] [expr {$ref_top - 0.5}] [expr {$ml2_x + 1}] [lindex $t_nao 1]
rect m3 [expr {$mi2_x - 1}] [expr {$ref_top - 0.5}] [expr {$mi2_x + 1}] [lindex $t_nao 1]
track m3 $t_nao [expr {$mf_x - 0.5}] [expr {$mi2_x + 1}]
# gates: VSET to MI1 from its track, VREF to MI2 from its track
set vset_x [expr {[lindex $mi1 0] - 1.2}]
set vref_x [expr {[lindex $mi2 end] + 1.2}]
gate_via $vset_x m4
gate_via $vref_x m4
rect m4 [expr {$vset_x - 0.5}] [expr {$ref_top + 0.23}] [expr {$vset_x + 0.5}] [lindex $t_vset 1]
rect m4 [expr {$vref_x - 0.5}] [expr {$ref_top + 0.23}] [expr {$vref_x + 0.5}] [lindex $t_vref 1]
# nAT: both sources to QT's collector
rect m3 $mi1_x1 [expr {$ref_top - 10}] $mi2_x2 [expr {$ref_top - 5.3}]

# QT
set qt_x 22.0
set qt_y -18.0
place npn13g2_nx1 QT $qt_x $qt_y
rect via1 [expr {$qt_x - 0.8}] [expr {$qt_y + 1.03}] [expr {$qt_x + 0.8}] [expr {$qt_y + 1.23}]
rect m2 [expr {$qt_x - 0.9}] [expr {$qt_y + 1.01}] [expr {$qt_x + 0.9}] [expr {$qt_y + 1.5}]
rect via2 [expr {$qt_x - 0.7}] [expr {$qt_y + 1.15}] [expr {$qt_x + 0.7}] [expr {$qt_y + 1.35}]
rect m3 $mi2_x2 [expr {$qt_y + 1.0}] [expr {$qt_x + 0.9}] [expr {$qt_y + 1.6}]
# emitter: Metal2 out to the right, then down to the nAE track
rect m2 $qt_x [expr {$qt_y - 0.785}] [expr {$qt_x + 4}] [expr {$qt_y + 0.77}]
rect via2 [expr {$qt_x + 3.1}] [expr {$qt_y - 0.6}] [expr {$qt_x + 3.9}] [expr {$qt_y + 0.6}]
rect m3 [expr {$qt_x + 3}] [lindex $t_nae 0] [expr {$qt_x + 4}] [expr {$qt_y + 0.7}]
track_via $t_nae [expr {$qt_x + 3.5}]
# base: Metal1 down and out to VBN
rect m1 [expr {$qt_x - 0.975}] [expr {$qt_y - 2.6}] [expr {$qt_x + 0.975}] [expr {$qt_y - 1.02}]
rect via1 [expr {$qt_x - 0.8}] [expr {$qt_y - 2.5}] [expr {$qt_x + 0.8}] [expr {$qt_y - 1.9}]
rect via2 [expr {$qt_x - 0.8}] [expr {$qt_y - 2.5}] [expr {$qt_x + 0.8}] [expr {$qt_y - 1.9}]
set bottom -43.0
rect m3 [expr {$qt_x - 0.9}] $bottom [expr {$qt_x + 0.9}] [expr {$qt_y - 1.8}]

# RESISTOR ARRAY
# Every resistor lies across, heads left and right, 1 um apart so that pSD and
# EXTBlock do not merge: RJ0 and RJ1 at the top, RET and RD beside RJ1, the
# VSET string in four rows and R_ref below. Rows are placed by their ends, and
# R_ref by its left end and its bottom edge, so that another device there grows
# the row outwards.
set rref {rppd w 13.9 l 10.43}      ;# R_ref's segment, one load segment of hs_outstage
set res_x 40.0
proc resistor {args} {
    set cell [generate {*}$args guard 0 bar 0]
    set inset [expr {[lindex $args 0] eq "rsil" ? 0.33 : 0.37}]
    return [list $cell $inset]
}

# place a resistor across by its left end; returns both head centres and their half height
proc lay {spec name x y} {
    global extent
    lassign $spec cell inset
    lassign $extent($cell) x1 y1 x2 y2
    set half_length $y2
    set half_width $x2
    place $cell $name [expr {$x + $half_length}] $y 90
    return [list [expr {$x + $inset}] [expr {$x + 2 * $half_length - $inset}] [expr {$half_width - 0.27}]]
}

proc length {spec} {
    global extent
    expr {2 * [lindex $extent([lindex $spec 0]) 3]}
}

# join two heads on Metal2
proc bridge {xa xb y half} {
    rect m2 [expr {min($xa, $xb) - 0.15}] [expr {$y - $half}] [expr {max($xa, $xb) + 0.15}] [expr {$y + $half}]
}

set rj0 [resistor rppd w 2 l 179.08]
set rj1 [resistor rppd w 2 l 89.57]
set ret [resistor rppd w 2 l 22.88]
set rd [resistor rppd w 2 l 16.8]
set unit [resistor rppd w 2 l 15.161]
set trim [resistor rppd w 2 l 1.977]
set seg [resistor {*}$rref]

set rj0_y -9.0
set rj1_y -12.4
set string_y {-15.8 -19.2 -22.6 -26.0}
set rr_bottom -42.5
set trunk_x 33.0

lassign [lay $rj0 RJ0 [expr {$m_right - [length $rj0]}] $rj0_y] rj0_vref rj0_sw half
head $rj0_vref $rj0_y 0.3 m3
rect m3 [expr {$trunk_x - 0.3}] [expr {$rj0_y - 0.3}] $rj0_vref [expr {$rj0_y + 0.3}]
set sw0 $rj0_sw

lassign [lay $rj1 RJ1 [expr {$m_right - [length $rj1]}] $rj1_y] rj1_vref rj1_sw half
head $rj1_vref $rj1_y 0.3 m3
rect m3 [expr {$rj1_vref - 0.3}] $rj1_y [expr {$rj1_vref + 0.3}] [lindex $t_vref 1]
track_via $t_vref $rj1_vref
track m4 $t_vref [expr {$vref_x - 0.5}] [expr {$rj1_vref + 0.5}]
set sw1 $rj1_sw

lassign [lay $ret RET $res_x $rj1_y] ret_nae ret_gnd half
head $ret_nae $rj1_y 0.3 m3
rect m3 37.7 [expr {$rj1_y - 0.3}] $ret_nae [expr {$rj1_y + 0.3}]
rect m3 37.7 [lindex $t_nae 0] 38.3 [expr {$rj1_y + 0.3}]
track_via $t_nae 38.0
track m4 $t_nae [expr {$qt_x + 3}] 38.5
ground $ret_gnd $rj1_y

lassign [lay $rd RD [expr {$res_x + [length $ret] + 1}] $rj1_y] rd_npd rd_feed half
head $rd_npd $rj1_y 0.3 m3
rect m3 [expr {$rd_npd - 0.3}] [lindex $t_npd 0] [expr {$rd_npd + 0.3}] $rj1_y
track_via $t_npd $rd_npd
head $rd_feed $rj1_y 0.3 m4
rect m4 [expr {$rd_feed - 0.3}] [expr {$rj1_y - 0.4}] [expr {$feed_x + 0.3}] [expr {$rj1_y + 0.4}]
rect m3 [expr {$feed_x - 0.3}] [expr {$rj1_y - 0.4}] [expr {$feed_x + 0.3}] [expr {$r1_y + 1.8}]
rect via3 [expr {$feed_x - 0.2}] [expr {$rj1_y - 0.3}] [expr {$feed_x + 0.2}] [expr {$rj1_y + 0.3}]
rect via2 [expr {$feed_x - 0.2}] 6.0 [expr {$feed_x + 0.2}] [expr {$r1_y + 1.7}]

# VSET string, in rows that turn at their ends: RA1 to RA14 from VCC, RB1 to
# RB17 and the trim RB18 to GND
set pitch [expr {[length $unit] + 1}]
set names {}
for {set k 1} {$k <= 14} {incr k} {
    lappend names RA$k
}
for {set k 1} {$k <= 18} {incr k} {
    lappend names RB$k
}
set k 0
foreach name $names {
    set row [expr {$k / 8}]
    set slot [expr {$row % 2 == 0 ? $k % 8 : 7 - $k % 8}]
    set y [lindex $string_y $row]
    set x [expr {$res_x + $slot * $pitch}]
    if {$name eq "RB18"} {
        set x [expr {$x + [length $unit] - [length $trim]}]
        set h [lay $trim $name $x $y]
    } else {
        set h [lay $unit $name $x $y]
    }
    set heads($k) [list {*}[lrange $h 0 1] $y]
    incr k
}
for {set k 0} {$k < 31} {incr k} {
    lassign $heads($k) a1 a2 ya
    lassign $heads([expr {$k + 1}]) b1 b2 yb
    if {$ya == $yb} {
        if {$b1 > $a2} {
            bridge $a2 $b1 $ya 0.4
        } else {
            bridge $a1 $b2 $ya 0.4
        }
    } else {
        # rows turn at the right end after an even row, at the left end after an odd one
        set x [expr {($k / 8) % 2 == 0 ? $a2 : $a1}]
        rect m2 [expr {$x - 0.15}] $yb [expr {$x + 0.15}] $ya
    }
}
# VCC at RA1
lassign $heads(0) a1 a2 y
head $a1 $y 0.3 m3
rect m3 $a1 [expr {$y - 0.3}] 43.3 [expr {$y + 0.3}]
rect m3 42.7 [lindex $t_vcc 0] 43.3 [expr {$y + 0.3}]
track_via $t_vcc 43.0
track m4 $t_vcc $m_left 43.5
# VSET between RA14 and RB1
lassign $heads(13) a1 a2 y
set vset_tap [expr {$a1 - 0.5}]
rect via2 [expr {$vset_tap - 0.2}] [expr {$y - 0.3}] [expr {$vset_tap + 0.2}] [expr {$y + 0.3}]
rect m3 [expr {$vset_tap - 0.4}] [expr {$y - 0.5}] [expr {$vset_tap + 0.4}] [expr {$y + 0.5}]
rect via3 [expr {$vset_tap - 0.3}] [expr {$y - 0.4}] [expr {$vset_tap + 0.3}] [expr {$y + 0.4}]
rect m4 27.5 [expr {$y - 0.5}] [expr {$vset_tap + 0.4}] [expr {$y + 0.5}]
rect via3 27.6 [expr {$y - 0.4}] 28.4 [expr {$y + 0.4}]
rect m3 27.7 [expr {$y - 0.5}] 28.3 [lindex $t_vset 1]
track_via $t_vset 28.0
track m4 $t_vset [expr {$vset_x - 0.5}] 28.5
# GND at RB18
lassign $heads(31) a1 a2 y
ground $a1 $y

# R_ref, RR1 at the left end on VREF, RR12 at the right end on GND
set rr_half [lindex $extent([lindex $seg 0]) 2]
set rr_y [expr {$rr_bottom + $rr_half}]
set x $res_x
for {set k 1} {$k <= 12} {incr k} {
    set rr($k) [lay $seg RR$k $x $rr_y]
    set x [expr {$x + [length $seg] + 1}]
}
set half [expr {min([lindex $rr(1) 2], 4.0)}]
for {set k 1} {$k < 12} {incr k} {
    bridge [lindex $rr($k) 1] [lindex $rr([expr {$k + 1}]) 0] $rr_y $half
}
set rr_vref [lindex $rr(1) 0]
head $rr_vref $rr_y 0.3 m3
rect m3 [expr {$trunk_x - 0.3}] [expr {$rr_y - 0.3}] $rr_vref [expr {$rr_y + 0.3}]
set rr_gnd [lindex $rr(12) 1]
head $rr_gnd $rr_y 0.3 m4
set riser [expr {$m_right - 2.6}]
rect m4 [expr {min($rr_gnd, $riser) - 0.4}] [expr {$rr_y - 0.4}] [expr {max($rr_gnd, $riser) + 0.4}] [expr {$rr_y + 0.4}]
rect via3 [expr {$riser - 0.3}] [expr {$rr_y - 0.3}] [expr {$riser + 0.3}] [expr {$rr_y + 0.3}]
rect m3 [expr {$riser - 0.3}] [expr {$rr_y - 0.4}] [expr {$riser + 0.3}] -7.0

# VREF trunk: RJ0, RJ1, R_ref, MF's source and MI2's gate
rect m3 [expr {$trunk_x - 0.3}] [expr {$rr_y - 0.3}] [expr {$trunk_x + 0.3}] [expr {$rj0_y + 0.3}]
track_via $t_vref $trunk_x
track_via $t_vref_low $trunk_x
track m4 $t_vref_low [expr {$mf_x1 + 0.5}] [expr {$trunk_x + 0.5}]

# PINS
pin TAIL m6 -5 [expr {$tail_top - 2}] 5 $tail_top
pin GND m7 -5 -20 5 -10
pin VCC m4 $m_left [lindex $t_vcc 0] [expr {$m_left + 2}] [lindex $t_vcc 1]
pin VBN m3 [expr {$qt_x - 0.9}] $bottom [expr {$qt_x + 0.9}] [expr {$bottom + 1}]
rect m2 [expr {$sw0 - 0.15}] [expr {$rj0_y - 0.7}] [expr {$sw0 + 0.15}] [expr {$rj0_y + 0.7}]
rect m2 [expr {$sw1 - 0.15}] [expr {$rj1_y - 0.7}] [expr {$sw1 + 0.15}] [expr {$rj1_y + 0.7}]
pin SW0 m2 [expr {$sw0 - 0.15}] [expr {$rj0_y - 0.7}] [expr {$sw0 + 0.15}] [expr {$rj0_y + 0.7}]
pin SW1 m2 [expr {$sw1 - 0.15}] [expr {$rj1_y - 0.7}] [expr {$sw1 + 0.15}] [expr {$rj1_y + 0.7}]

# probed nets
tag GATE m2 0 5.1 2 5.6
tag CASC m3 -100 2 -98 4
tag REF m3 [expr {[lindex $mr_x 0] - 0.15}] 5.8 [expr {[lindex $mr_x 0] + 0.15}] 6.8
tag FEED m2 0 5.9 2 6.4
tag nAT m3 $mi1_x1 -20 [expr {$mi1_x1 + 1}] -19
tag nAE m4 30 [lindex $t_nae 0] 31 [lindex $t_nae 1]
tag nAD m3 0 -15 1 -13
tag nAO m3 -30 [lindex $t_nao 0] -29 [lindex $t_nao 1]
tag VSET m4 20 [lindex $t_vset 0] 21 [lindex $t_vset 1]
tag VREF m3 [expr {$trunk_x - 0.3}] -30 [expr {$trunk_x + 0.3}] -29
tag nPG m4 -100 [lindex $t_npg 0] -99 [lindex $t_npg 1]
tag nPD m4 -30 [lindex $t_npd 0] -29 [lindex $t_npd 1]

gds write $out_gds
quit -noprompt
