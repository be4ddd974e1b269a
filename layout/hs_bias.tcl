# fixed generator cell names from one run to the next
random seed 1

set out_gds build/layout/hs_bias_magic.gds

# The npn13G2 cells come from the kit's KLayout PCell and must keep their layers
gds readonly true
foreach nx {1 5 10} {
    gds read build/layout/npn13g2_nx$nx.gds
}
load hs_bias -silent
box 0 0 0 0

# HELPERS
proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# cuts from Via<from> up to Via<to>; 5 is TopVia1, which TopMetal1 must enclose
# by 0.42 um
proc stack {x1 y1 x2 y2 from to} {
    for {set k $from} {$k <= $to} {incr k} {
        rect via$k $x1 $y1 $x2 $y2
    }
    if {$to == 5} {
        rect m6 [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    }
}

# generate a device once, off to the side, and keep its size
proc generate {device args} {
    global height width
    box -400 -400 -400 -400
    magic::gencell sg13g2::$device scratch {*}$args doports 0
    set cell [instance list celldef scratch]
    select cell scratch
    set extent [box values]
    set width($cell) [expr {[lindex $extent 2] - [lindex $extent 0]}]
    set height($cell) [expr {[lindex $extent 3] - [lindex $extent 1]}]
    delete
    return $cell
}

# place a cell by its origin
proc place {cell name x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
    identify $name
}

# ROUTING PLAN
# Devices stand in rows. Between two rows runs a channel with one Metal3 track a
# net, and every terminal reaches its track on a Metal4 riser from a Metal3 pad
# over the terminal. Nets in more than one channel join on Metal4 spines at the
# left edge. Tracks whose nets come only from above lie above those reached from
# both sides, and those above the ones reached only from below, so that risers
# from the two rows never overlap.
set risers {}
proc riser {channel net x1 x2 y1 y2 {pad via3}} {
    global risers
    lappend risers [list $channel $net $x1 $x2 $y1 $y2 $pad]
}

# Metal3 and Metal4 at 2 mA/um: widths for the nets above 0.8 mA
array set track_width {
    VCC 4.0 GND 3.0 VPD 6.0 VTERM 4.0 VTREP 4.5 NB 1.2 n2 1.0 n1 1.0 NR 1.0
    nT2 2.0 VX2 2.0 VX3 1.0 nS3 1.0 nS3b 1.0 nS3c 1.0 nR2C 1.2 nR1 1.2
}
proc track_w {net} {
    global track_width
    if {[info exists track_width($net)]} {
        return $track_width($net)
    }
    return 0.8
}

# NPN PICKUPS
# ox, oy is the first emitter. Pads are given by their x range from ox.
proc npn_c {ox oy x1 x2 {top 2.45}} {
    rect m1 [expr {$ox + $x1}] [expr {$oy + 1.02}] [expr {$ox + $x2}] [expr {$oy + $top}]
    stack [expr {$ox + $x1}] [expr {$oy + 1.75}] [expr {$ox + $x2}] [expr {$oy + $top}] 1 2
    return [list [expr {$ox + $x1}] [expr {$ox + $x2}] [expr {$oy + 1.75}] [expr {$oy + $top}]]
}

proc npn_b {ox oy x1 x2 {bottom -2.2}} {
    rect m1 [expr {$ox + $x1}] [expr {$oy + $bottom}] [expr {$ox + $x2}] [expr {$oy - 1.02}]
    stack [expr {$ox + $x1}] [expr {$oy + $bottom}] [expr {$ox + $x2}] [expr {$oy - 1.5}] 1 2
    return [list [expr {$ox + $x1}] [expr {$ox + $x2}] [expr {$oy + $bottom}] [expr {$oy - 1.5}]]
}

proc npn_e {ox oy x1 x2} {
    rect via2 [expr {$ox + $x1}] [expr {$oy - 0.785}] [expr {$ox + $x2}] [expr {$oy + 0.77}]
    return [list [expr {$ox + $x1}] [expr {$ox + $x2}] [expr {$oy - 0.785}] [expr {$oy + 0.77}]]
}

# collector to base on Metal1 beside the first emitter; wide ties on both sides
proc npn_tie {ox oy {reach 0.7}} {
    rect m1 [expr {$ox - 0.9 - $reach}] [expr {$oy - 1.26}] [expr {$ox - 0.9}] [expr {$oy + 1.2}]
    if {$reach > 0.7} {
        rect m1 [expr {$ox + 0.9}] [expr {$oy - 1.26}] [expr {$ox + 0.9 + $reach}] [expr {$oy + 1.2}]
    }
}

proc pad_riser {channel net pad} {
    lassign $pad x1 x2 y1 y2
    riser $channel $net $x1 $x2 $y1 $y2
}

# Nx1 and Nx5 pads: A and B are the two halves of the first emitter
set pos_a {-0.925 -0.15}
set pos_b {0.15 0.925}

proc npn1 {ox oy ch_up ch_down terms} {
    global pos_a pos_b
    foreach {term net} $terms {
        switch $term {
            tie {
                npn_tie $ox $oy 1.6
                pad_riser $ch_down $net [npn_b $ox $oy {*}$pos_a -2.8]
            }
            C {pad_riser $ch_up $net [npn_c $ox $oy {*}$pos_a 3.0]}
            B {pad_riser $ch_down $net [npn_b $ox $oy {*}$pos_a -2.8]}
            E_up {pad_riser $ch_up $net [npn_e $ox $oy {*}$pos_b]}
            E_down {pad_riser $ch_down $net [npn_e $ox $oy {*}$pos_b]}
        }
    }
}

# Nx10 pads, all on the first emitters
proc npn10 {ox oy ch_up ch_down terms} {
    foreach {term net} $terms {
        switch $term {
            tie {
                npn_tie $ox $oy
                pad_riser $ch_down $net [npn_b $ox $oy 0.2 1.8]
            }
            C {pad_riser $ch_up $net [npn_c $ox $oy 8.0 8.8]}
            B {pad_riser $ch_down $net [npn_b $ox $oy 0.2 1.8]}
            E_down {pad_riser $ch_down $net [npn_e $ox $oy 4.0 4.8]}
        }
    }
}

# MOS PICKUPS
# w = 5 um fingers. Strip i of nf + 1 sits at cx + (i - nf/2) pitch; even strips
# are the outer ones. Each group of strips is strapped on Metal3, the upper half
# of the device for odd strips and the lower half for even ones.
proc mos_strip {cx nf pitch i} {
    return [expr {$cx + ($i - $nf / 2.0) * $pitch}]
}

proc mos_bar {cx cy nf pitch parity} {
    if {$parity == 1} {
        set y1 [expr {$cy + 0.3}]; set y2 [expr {$cy + 2.1}]
    } else {
        set y1 [expr {$cy - 2.1}]; set y2 [expr {$cy - 0.3}]
    }
    set first [mos_strip $cx $nf $pitch $parity]
    set last $first
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set x [mos_strip $cx $nf $pitch $i]
        rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.1}] [expr {$x + 0.1}] [expr {$y2 - 0.1}]
        set last $x
    }
    rect m3 [expr {$first - 0.225}] $y1 [expr {$last + 0.225}] $y2
    return [list $y1 $y2]
}

# gate pad over finger j: side 1 above the device, -1 below
proc mos_gate {cx cy nf pitch j side} {
    set x [expr {[mos_strip $cx $nf $pitch $j] + $pitch / 2.0}]
    set s $side
    set b1 [expr {$cy + $s * 2.61}]; set b2 [expr {$cy + $s * 2.83}]
    set p1 [expr {$cy + $s * 3.7}]; set p2 [expr {$cy + $s * 4.3}]
    rect via1 [expr {$x - 0.2}] [expr {min($b1, $b2)}] [expr {$x + 0.2}] [expr {max($b1, $b2)}]
    rect m2 [expr {$x - 0.2}] [expr {min($b1, $p2)}] [expr {$x + 0.2}] [expr {max($b1, $p2)}]
    rect via2 [expr {$x - 0.2}] [expr {min($p1, $p2)}] [expr {$x + 0.2}] [expr {max($p1, $p2)}]
    return [list [expr {$x - 0.2}] [expr {$x + 0.2}] [expr {min($p1, $p2)}] [expr {max($p1, $p2)}]]
}

proc strip_riser {channel net cx nf pitch i bar {half 0.225}} {
    set x [mos_strip $cx $nf $pitch $i]
    riser $channel $net [expr {$x - $half}] [expr {$x + $half}] {*}$bar
}

# RESISTOR PICKUPS
# Heads on Metal2 0.005 to 0.375 um inside the poly ends; the Metal3 pad reaches
# 0.6 um past the end for the Via3 of its riser.
proc res_head {cell cx cy end} {
    global height width
    set hw [expr {$width($cell) / 2.0 - 0.07}]
    set half [expr {$height($cell) / 2.0}]
    if {$end eq "top"} {
        set y1 [expr {$cy + $half - 0.375}]; set y2 [expr {$cy + $half - 0.005}]
        set p1 $y1; set p2 [expr {$cy + $half + 0.6}]
    } else {
        set y1 [expr {$cy - $half + 0.005}]; set y2 [expr {$cy - $half + 0.375}]
        set p1 [expr {$cy - $half - 0.6}]; set p2 $y2
    }
    rect via2 [expr {$cx - $hw}] $y1 [expr {$cx + $hw}] $y2
    rect m3 [expr {$cx - $hw}] $p1 [expr {$cx + $hw}] $p2
    return [list [expr {$cx - $hw}] [expr {$cx + $hw}] $p1 $p2]
}

proc res_riser {channel net cell cx cy end {rw 0}} {
    global width
    lassign [res_head $cell $cx $cy $end] x1 x2 p1 p2
    if {$rw == 0} {
        set rw [expr {min($x2 - $x1, 2.0)}]
    }
    riser $channel $net [expr {$cx - $rw / 2.0}] [expr {$cx + $rw / 2.0}] $p1 $p2
}

# DEVICES
# Resistors get bar 0 (CntB.h1) and no guard ring; cap_cmim gets no guard, which
# would make it a cap_rfcmim. The generator clamps a capacitor to 30 um a side
# unless wmax and lmax are raised, which the 55 um ones need.
foreach {name w l} {
    r0 2 11.303  rc0 2 3.8  rhc 2 15.161  rhe 1 42.291  rkt 1 15.206  rs 2 22.53
    rv 4 12.36  rfc 40 5.578  rt1 10 3.579  rt2 8 15.127  rsr1 4 4.353  rk 10 3.45
    r3a 4 20.418  r3b 20 20  rxb 1 15.21  r2a 2 12.601  r2b 20 5.725  rmt 2 6.312
    rmb 2 9.374  rb 10 1.218  rcb 1.045 1.335  rt 1 50  rfb 2 8  rpb 1 40
} {
    set res($name) [generate rppd w $w l $l guard 0 bar 0]
}
foreach {name side} {c55 55 c40 40 c25 25 c12 12} {
    set cap($name) [generate cap_cmim w $side l $side guard 0 wmax 60 lmax 60]
}
set pmos8 [generate sg13_hv_pmos w 5 l 1 nf 8 guard 1 conn_gates 1 viagate 0]
set pmos32 [generate sg13_hv_pmos w 5 l 1 nf 32 guard 1 conn_gates 1 viagate 0]
set pmos10 [generate sg13_hv_pmos w 5 l 1 nf 10 guard 1 conn_gates 1 viagate 0]
set pmos2 [generate sg13_hv_pmos w 5 l 1 nf 2 guard 1 conn_gates 1 viagate 0]
set nmos8 [generate sg13_hv_nmos w 5 l 1 nf 8 guard 0 conn_gates 1 viagate 0]
set nmos1 [generate sg13_hv_nmos w 5 l 1 nf 1 guard 0 conn_gates 1 viagate 0]
set nmosl2 [generate sg13_hv_nmos w 5 l 2 nf 1 guard 0 conn_gates 1 viagate 0]

# FLOORPLAN
set x0 60.0
set pitch10 23.35
set y_r0 -18.0
set y_f [expr {$y_r0 - 10.5}]
set y_x -48.0
set y_n -81.0

# channel tops
set chan_top(0) 0.0
set chan_top(1) [expr {$y_f - 4.0}]
set chan_top(2) [expr {$y_x - 4.0}]
set chan_top(3) [expr {$y_n - 5.0}]
set chan_bottom(0) [expr {$y_r0 + 5.0}]
set chan_bottom(1) [expr {$y_x + 3.1}]
set chan_bottom(2) [expr {$y_n + 4.9}]
set chan_bottom(3) [expr {$chan_top(3) - 56.0}]

proc ox10 {k} {
    global x0 pitch10
    return [expr {$x0 + 3.35 + $k * $pitch10}]
}

# VPD FOLLOWER AND ITS STRING
# D1 QF0 D2 QF1 D3 QF2: the followers interleaved with the string's diodes,
# whose Vbe they copy, so that both sit on one thermal and doping gradient.
set rowf {D1 QF0 D2 QF1 D3 QF2}
for {set k 0} {$k < 6} {incr k} {
    place npn13g2_nx10 [lindex $rowf $k] [ox10 $k] $y_f
}
npn10 [ox10 0] $y_f 0 1 {tie n1 E_down NR}
npn10 [ox10 2] $y_f 0 1 {tie n2 E_down n1}
npn10 [ox10 4] $y_f 0 1 {tie NB E_down n2}
foreach k {1 3 5} {
    npn10 [ox10 $k] $y_f 0 1 {B NB}
}

# Ratings are the SG13G2 Process Specification's (11 years at 105 C), for the
# follower's 32 mA, the largest over corners, 10.7 mA a device.
# Collectors, widened on Metal1 and taken up to the nFC plate:
#   Via1 and Via2   90 cuts a device at 0.4 mA = 36 mA: 30%
# Emitters, stacked from their Metal2 strip to the VPD strap:
#   Via2 to Via4    117 cuts a device at 0.4 mA = 46.8 mA: 23%
#   TopVia1         44 cuts at 1.4 mA = 61.6 mA: 17%
#   the PCell's own emitter Via1, 80 a device = 32 mA: 33%
foreach k {1 3 5} {
    set ox [ox10 $k]
    set u1 [expr {$ox - 0.925}]
    set u2 [expr {$ox + 17.575}]
    rect m1 $u1 [expr {$y_f + 1.02}] $u2 [expr {$y_f + 2.45}]
    stack $u1 [expr {$y_f + 1.75}] $u2 [expr {$y_f + 2.45}] 1 2
    stack $u1 [expr {$y_f - 0.785}] $u2 [expr {$y_f + 0.77}] 2 5
}

# RFC
# rppd 40 x 5.578 um above QF1, for 32 mA. The PCell's head has one row of
# contacts, which sets the margin:
#   contacts        117 a head at 0.3 mA = 35.1 mA: 91%
#   Via1, Via2      97 a head at 0.4 mA = 38.8 mA: 82%
#   body            40 um of width at 1.2 mA/um = 48 mA: 67%
#   VCC head        Via3 and Via4 249 cuts = 99.6 mA: 32%; TopVia1 94 = 132 mA: 24%
set rfc_x [expr {[ox10 3] + 8.325}]
place $res(rfc) RFC $rfc_x $y_r0
set rfc_hw [expr {$width($res(rfc)) / 2.0 - 0.07}]
set rfc_top [expr {$y_r0 + $height($res(rfc)) / 2.0}]
set rfc_bot [expr {$y_r0 - $height($res(rfc)) / 2.0}]
rect via2 [expr {$rfc_x - $rfc_hw}] [expr {$rfc_bot + 0.005}] [expr {$rfc_x + $rfc_hw}] [expr {$rfc_bot + 0.375}]
rect via2 [expr {$rfc_x - $rfc_hw}] [expr {$rfc_top - 0.375}] [expr {$rfc_x + $rfc_hw}] [expr {$rfc_top - 0.005}]
rect m3 [expr {$rfc_x - $rfc_hw}] [expr {$rfc_top - 0.375}] [expr {$rfc_x + $rfc_hw}] [expr {$rfc_top + 1.8}]
stack [expr {$rfc_x - $rfc_hw}] [expr {$rfc_top + 0.2}] [expr {$rfc_x + $rfc_hw}] [expr {$rfc_top + 1.8}] 3 5

# nFC plate, Metal3 from the follower collectors to RFC's lower head, with Metal4
# over it outside RFC. Sideways it carries one follower's 10.7 mA at most, over
# 4.35 um of Metal3 and 3.5 um of Metal4 (15.7 mA): 68%. It stops 4.4 um under
# the PMOS row, whose source straps are on Metal3 too.
set nfc_x1 [expr {[ox10 1] - 0.925}]
set nfc_x2 [expr {[ox10 5] + 17.575}]
set nfc_y2 [expr {$y_r0 - 4.4}]
rect m3 $nfc_x1 [expr {$y_f + 1.75}] $nfc_x2 $nfc_y2
rect m3 [expr {$rfc_x - $rfc_hw}] [expr {$y_f + 1.75}] [expr {$rfc_x + $rfc_hw}] [expr {$rfc_bot + 0.375}]
rect m4 $nfc_x1 [expr {$y_f + 2.6}] [expr {$rfc_x - 20.5}] $nfc_y2
rect m4 [expr {$rfc_x + 20.5}] [expr {$y_f + 2.6}] $nfc_x2 $nfc_y2
stack $nfc_x1 [expr {$y_f + 2.6}] [expr {$rfc_x - 20.5}] $nfc_y2 3 3
stack [expr {$rfc_x + 20.5}] [expr {$y_f + 2.6}] $nfc_x2 $nfc_y2 3 3

# PMOS MIRROR AND THE VBP AMPLIFIER
# One row whose guard rings overlap, so that all bodies share VCC. MA1 and MA2
# are each split in two and drawn MA1 MA2 MA2 MA1. The outer strips are sources.
set ring(8) 6.03
set ring(32) 22.59
set ring(10) 7.41
set ring(2) 1.89
set pm_x [expr {$rfc_x + 20.2 + 2.0 + 6.8}]
set pm_row {}
set x $pm_x
set prev 0
foreach {name nf cell} [list P0 8 $pmos8 P1 32 $pmos32 P2 10 $pmos10 PA 8 $pmos8 \
        MA1A 2 $pmos2 MA2A 2 $pmos2 MA2B 2 $pmos2 MA1B 2 $pmos2] {
    if {$prev > 0} {
        set x [expr {$x + $ring($prev) + $ring($nf)}]
    }
    place $cell $name $x $y_r0
    lappend pm_row $name $nf $x
    set prev $nf
}
set pm_end [expr {$x + $ring(2) + 0.8}]

# Sources and rings to the VCC bus. The ring takes one short Metal1 tie: a
# longer one beside the bottom gate bar breaks M1.e.
foreach {name nf x} $pm_row {
    if {[string match P* $name]} {
        mos_bar $x $y_r0 $nf 1.38 0
        set r [expr {$ring($nf) - 0.16}]
        rect m1 [expr {$x - 0.4}] [expr {$y_r0 - 3.8}] [expr {$x + 0.4}] [expr {$y_r0 - 3.05}]
        stack [expr {$x - 0.4}] [expr {$y_r0 - 3.8}] [expr {$x + 0.4}] [expr {$y_r0 - 3.25}] 1 2
        rect m3 [expr {$x - $r}] [expr {$y_r0 - 3.8}] [expr {$x + $r}] [expr {$y_r0 - 0.3}]
        stack [expr {$x - $r + 0.1}] [expr {$y_r0 - 3.7}] [expr {$x + $r - 0.1}] [expr {$y_r0 - 0.4}] 3 5
    }
}

foreach {name drain} {P0 nPG P1 NB P2 nKT PA nAS} {
    set i [lsearch $pm_row $name]
    set nf [lindex $pm_row [expr {$i + 1}]]
    set x [lindex $pm_row [expr {$i + 2}]]
    set bar [mos_bar $x $y_r0 $nf 1.38 1]
    strip_riser 0 $drain $x $nf 1.38 3 $bar 0.4
    pad_riser 0 nPG [mos_gate $x $y_r0 $nf 1.38 0 1]
}

foreach {name drain gate} {MA1A nAD nBC MA2A nBO VTP MA2B nBO VTP MA1B nAD nBC} {
    set i [lsearch $pm_row $name]
    set x [lindex $pm_row [expr {$i + 2}]]
    set sbar [mos_bar $x $y_r0 2 1.38 0]
    set dbar [mos_bar $x $y_r0 2 1.38 1]
    strip_riser 0 nAS $x 2 1.38 0 $sbar
    strip_riser 0 $drain $x 2 1.38 1 $dbar
    pad_riser 0 $gate [mos_gate $x $y_r0 2 1.38 1 1]
}

# VCC BUS
# TopMetal1 over RFC's head and the PMOS sources, 9 um wide for 38 mA (28%).
# The VCC pin sits over RFC, which draws 32 mA of it; the 4.3 mA of the
# resistors on channel 3 cross 12 squares to the VCC spine (0.22 ohm, 0.95 mV).
set vcc_y1 [expr {$y_r0 - 4.0}]
set vcc_y2 [expr {$y_r0 + 5.0}]
rect m6 0 $vcc_y1 $pm_end $vcc_y2

# VX3 AND VX2 STRINGS
# QM0 DX3A QM1 DX3B QM2 QX3 QM3: the diodes between the mirror's devices
set rowx {QM0 DX3A QM1 DX3B QM2 QX3 QM3}
for {set k 0} {$k < 7} {incr k} {
    place npn13g2_nx10 [lindex $rowx $k] [ox10 $k] $y_x
}
foreach k {0 2 4 6} {
    npn10 [ox10 $k] $y_x 1 2 {C nT2 B nMB E_down VTREP}
}
npn10 [ox10 1] $y_x 1 2 {tie nS3 E_down nS3b}
npn10 [ox10 3] $y_x 1 2 {tie nS3b E_down nS3c}
npn10 [ox10 5] $y_x 1 2 {tie nS3c E_down VTREP}

# VBN REFERENCE, VT REPLICA AND THEIR MOS
# QR1 DR2 QR2 and SR1 side by side, then S0, Q0, D0 and QH around VBN
set x [expr {$x0 + 3.35}]
foreach {name cell step} {QR1 npn13g2_nx1 6.7 DR2 npn13g2_nx1 6.7 QR2 npn13g2_nx1 10.05
        SR1 npn13g2_nx5 17.45 S0 npn13g2_nx1 6.7 Q0 npn13g2_nx1 6.7 D0 npn13g2_nx1 6.7
        QH npn13g2_nx1 6.7 QBF npn13g2_nx1 6.7} {
    place $cell $name $x $y_n
    set qx($name) $x
    set x [expr {$x + $step}]
}
npn1 $qx(QR1) $y_n 2 3 {tie VPD E_down nR1}
npn1 $qx(DR2) $y_n 2 3 {tie VPD E_up nR2C}
npn1 $qx(QR2) $y_n 2 3 {C nR2C B nR1 E_up VTREP}
pad_riser 3 nR1 [npn_c $qx(SR1) $y_n 2.0 2.8]
pad_riser 3 VBN [npn_b $qx(SR1) $y_n 0.0 0.8]
pad_riser 3 nES1 [npn_e $qx(SR1) $y_n 4.0 4.8]
npn1 $qx(S0) $y_n 2 3 {C nS0 B VBN E_down nES0}
npn1 $qx(Q0) $y_n 2 3 {C nC0 B VBN E_down nE0}
npn1 $qx(D0) $y_n 2 3 {tie nD0 E_up nC0}
npn1 $qx(QH) $y_n 2 3 {C nHC B IREF E_down VBN}
npn1 $qx(QBF) $y_n 2 3 {C nFB B nBO E_down VBP}

# MC0, MKA and MN1/MN2 drawn MN1 MN2 MN2 MN1
set mc0_x [expr {$x + 6.0}]
place $nmos8 MC0 $mc0_x $y_n
strip_riser 2 nPG $mc0_x 8 1.38 3 [mos_bar $mc0_x $y_n 8 1.38 1]
strip_riser 2 nS0 $mc0_x 8 1.38 6 [mos_bar $mc0_x $y_n 8 1.38 0]
pad_riser 3 VPD [mos_gate $mc0_x $y_n 8 1.38 0 -1]

set mka_x [expr {$mc0_x + 5.94 + 3.0}]
place $nmos1 MKA $mka_x $y_n
set dbar [mos_bar $mka_x $y_n 1 1.38 1]
set sbar [mos_bar $mka_x $y_n 1 1.38 0]
strip_riser 3 VKA $mka_x 1 1.38 1 $dbar
strip_riser 3 GND $mka_x 1 1.38 0 $sbar
pad_riser 3 VKA [mos_gate $mka_x $y_n 1 1.38 0 -1]

set mn_x [expr {$mka_x + 5.0}]
set k 0
foreach {name orient drain} {MN1A "" nAD MN2A "" nBO MN2B h nBO MN1B h nAD} {
    set x [expr {$mn_x + $k * 3.4}]
    place $nmosl2 $name $x $y_n $orient
    if {$orient eq ""} {
        set dx -1.19
    } else {
        set dx 1.19
    }
    set xd [expr {$x + $dx}]
    set xs [expr {$x - $dx}]
    rect via2 [expr {$xd - 0.1}] [expr {$y_n + 0.4}] [expr {$xd + 0.1}] [expr {$y_n + 2.0}]
    rect m3 [expr {$xd - 0.225}] [expr {$y_n + 0.3}] [expr {$xd + 0.225}] [expr {$y_n + 2.1}]
    riser 2 $drain [expr {$xd - 0.225}] [expr {$xd + 0.225}] [expr {$y_n + 0.3}] [expr {$y_n + 2.1}]
    rect via2 [expr {$xs - 0.1}] [expr {$y_n - 2.0}] [expr {$xs + 0.1}] [expr {$y_n - 0.4}]
    rect m3 [expr {$xs - 0.225}] [expr {$y_n - 2.1}] [expr {$xs + 0.225}] [expr {$y_n - 0.3}]
    riser 3 GND [expr {$xs - 0.225}] [expr {$xs + 0.225}] [expr {$y_n - 2.1}] [expr {$y_n - 0.3}]
    incr k
}
rect m1 [expr {$mn_x - 1.19}] [expr {$y_n + 2.64}] [expr {$mn_x + 3 * 3.4 + 1.19}] [expr {$y_n + 2.8}]
pad_riser 2 nAD [mos_gate $mn_x $y_n 1 2.38 0 1]

# substrate tie beside the NMOS
set tap_x [expr {$mn_x + 3 * 3.4 + 3.0}]
rect psd [expr {$tap_x - 0.4}] [expr {$y_n - 2.5}] [expr {$tap_x + 0.4}] [expr {$y_n + 2.5}]
rect psc [expr {$tap_x - 0.2}] [expr {$y_n - 2.3}] [expr {$tap_x + 0.2}] [expr {$y_n + 2.3}]
rect m1 [expr {$tap_x - 0.3}] [expr {$y_n - 2.4}] [expr {$tap_x + 0.3}] [expr {$y_n + 2.4}]
stack [expr {$tap_x - 0.3}] [expr {$y_n - 2.4}] [expr {$tap_x + 0.3}] [expr {$y_n - 0.5}] 1 2
riser 3 GND [expr {$tap_x - 0.3}] [expr {$tap_x + 0.3}] [expr {$y_n - 2.4}] [expr {$y_n - 0.5}]

# RESISTORS
# One row, tops aligned under channel 3; every resistor's top head rises to
# channel 3 and its bottom head drops to channel 4.
set res_row {}
proc res_place {name key x ytop top_net bot_net {rw 0}} {
    global res height width res_row
    set cell $res($key)
    set cx [expr {$x + $width($cell) / 2.0}]
    set cy [expr {$ytop - $height($cell) / 2.0}]
    place $cell $name $cx $cy
    if {$top_net ne ""} {
        res_riser 3 $top_net $cell $cx $cy top $rw
    }
    if {$bot_net ne ""} {
        res_riser 4 $bot_net $cell $cx $cy bottom $rw
    }
    return [list $cx $cy]
}
set row_r_top [expr {$chan_bottom(3) - 1.0}]
set x [expr {$x0 + 1.0}]
foreach {name key top_net bot_net rw gap} {
    RT1 rt1 VPD VTERM 4.0 0  RT2 rt2 VTERM GND 4.0 0
} {
    set x [expr {$x + $gap}]
    res_place $name $key $x $row_r_top $top_net $bot_net $rw
    set x [expr {$x + $width($res($key)) + 1.6}]
}

# VBN GROUND
# R0, RS0 and RSR1 stand on one Metal3 strap, 2.4 um tall, that meets the
# block's ground only at the GND pin, under RS0, so the sinks' copies of VBN see
# Q0's ground. RSR1 returns 1 mA over 4.6 um (1.9 squares at 88 mohm, 0.17 mV)
# and R0 0.2 mA over 3.6 um (0.03 mV). The strap reaches the pin on TopMetal1,
# 11 um wide and 37 um long (3.4 squares at 18 mohm, 0.09 mV at 1.4 mA), so
# Q0's, S0's and SR1's grounds lie within 0.3 mV of the pin.
set vbn_bot [expr {$row_r_top - $height($res(r0))}]
set strap_x1 $x
foreach {name key top_net} {RSR1 rsr1 nES1 RS0 r0 nES0 R0 r0 nE0} {
    set cell $res($key)
    set cx [expr {$x + $width($cell) / 2.0}]
    set cy [expr {$vbn_bot + $height($cell) / 2.0}]
    place $cell $name $cx $cy
    res_riser 3 $top_net $cell $cx $cy top
    res_head $cell $cx $cy bottom
    set vbn_x($name) $cx
    set x [expr {$x + $width($cell) + 1.6}]
}
set strap_x2 [expr {$x - 1.6}]
rect m3 $strap_x1 [expr {$vbn_bot - 2.0}] $strap_x2 [expr {$vbn_bot + 0.375}]
stack [expr {$strap_x1 + 0.3}] [expr {$vbn_bot - 1.9}] [expr {$strap_x2 - 0.3}] [expr {$vbn_bot - 0.9}] 3 5
riser 4 GND [expr {$vbn_x(RS0) - 1.0}] [expr {$vbn_x(RS0) + 1.0}] [expr {$vbn_bot - 2.0}] [expr {$vbn_bot - 0.6}]

foreach {name key top_net bot_net rw gap} {
    RC0 rc0 nD0 IREF 0 0  RHC rhc VPD nHC 0 0  RHE rhe VBN GND 0 0.5
    RFB rfb VPD nFB 0 1.6  RPB rpb VBP GND 0 0  RKT rkt nKT VKA 0 0
} {
    set x [expr {$x + $gap}]
    res_place $name $key $x $row_r_top $top_net $bot_net $rw
    set x [expr {$x + $width($res($key)) + 1.6}]
}

# VBP REPLICA ARRAY
# RTA RTB RTC in series, RCB0..RCB6 over QB over RB0..RB5, all in one block.
# Units of a chain stand 1 um apart and join head to head on Metal2.
proc head_link {cell cx ytop_upper ybot_lower} {
    global width
    set hw [expr {$width($cell) / 2.0 - 0.07}]
    rect m2 [expr {$cx - $hw}] [expr {$ybot_lower - 0.375}] [expr {$cx + $hw}] [expr {$ytop_upper + 0.375}]
}

set rt $res(rt)
set rt_h $height($rt)
set rt_cy [expr {$row_r_top - $rt_h / 2.0}]
set rt_bot [expr {$row_r_top - $rt_h}]
set xa [expr {$x + 0.5}]
set xb [expr {$xa + 2.4}]
set xc [expr {$xb + 2.4}]
place $rt RTA $xa $rt_cy
place $rt RTB $xb $rt_cy
place $rt RTC $xc $rt_cy
res_riser 3 VCC $rt $xa $rt_cy top
res_riser 3 VTP $rt $xb $rt_cy top
res_riser 4 GND $rt $xc $rt_cy bottom
rect m2 [expr {$xa - 0.43}] [expr {$rt_bot + 0.005}] [expr {$xb + 0.43}] [expr {$rt_bot + 0.375}]
rect m2 [expr {$xb - 0.43}] [expr {$row_r_top - 0.375}] [expr {$xc + 0.43}] [expr {$row_r_top - 0.005}]

set rcb $res(rcb)
set rcb_h $height($rcb)
set arr_x [expr {$xc + 8.0}]
for {set k 0} {$k < 7} {incr k} {
    set top [expr {$row_r_top - $k * ($rcb_h + 1.0)}]
    place $rcb RCB$k $arr_x [expr {$top - $rcb_h / 2.0}]
    if {$k > 0} {
        head_link $rcb $arr_x [expr {$top + 1.0}] $top
    }
}
res_riser 3 VCC $rcb $arr_x [expr {$row_r_top - $rcb_h / 2.0}] top
set rcb_end [expr {$row_r_top - 7 * $rcb_h - 6.0}]

# QB under the collector chain; its emitter drops on Metal3 to RB0
set qb_x [expr {$arr_x - 0.6}]
set qb_y [expr {$rcb_end - 2.5 - 3.78}]
place npn13g2_nx1 QB $qb_x $qb_y
npn_c $qb_x $qb_y {*}$pos_b 3.0
rect m2 [expr {$qb_x + 0.15}] [expr {$qb_y + 1.75}] [expr {$qb_x + 0.925}] [expr {$rcb_end + 0.375}]
rect m2 [expr {$qb_x + 0.15}] [expr {$rcb_end - 1.6}] [expr {$arr_x + 1.6}] [expr {$rcb_end - 0.8}]
rect via2 [expr {$arr_x + 1.0}] [expr {$rcb_end - 1.6}] [expr {$arr_x + 1.6}] [expr {$rcb_end - 0.8}]
riser 3 nBC [expr {$arr_x + 1.0}] [expr {$arr_x + 1.6}] [expr {$rcb_end - 1.6}] [expr {$rcb_end - 0.8}]
pad_riser 3 VBP [npn_b $qb_x $qb_y {*}$pos_a -2.8]

set rb $res(rb)
set rb_h $height($rb)
set rb_top [expr {$qb_y - 3.33 - 1.0}]
for {set k 0} {$k < 6} {incr k} {
    set top [expr {$rb_top - $k * ($rb_h + 1.0)}]
    place $rb RB$k $arr_x [expr {$top - $rb_h / 2.0}]
    if {$k > 0} {
        head_link $rb $arr_x [expr {$top + 1.0}] $top
    }
}
npn_e $qb_x $qb_y {*}$pos_b
rect via2 [expr {$qb_x + 0.15}] [expr {$rb_top - 0.375}] [expr {$qb_x + 0.925}] [expr {$rb_top - 0.005}]
rect m3 [expr {$qb_x + 0.15}] [expr {$rb_top - 0.375}] [expr {$qb_x + 0.925}] [expr {$qb_y + 0.77}]
set rb_last [expr {$rb_top - 5 * ($rb_h + 1.0) - $rb_h / 2.0}]
res_riser 4 GND $rb $arr_x $rb_last bottom

set x [expr {$arr_x + 4.0 + 1.6}]
foreach {name key top_net bot_net rw} {
    R3A r3a VCC VX3 0  R3B r3b VX3 nS3 0  RXB rxb nS3c VTREP 0  R2A r2a VCC VX2 0
    R2B r2b VX2 nT2 0  RMT rmt nT2 nMB 0  RMB rmb nMB VTREP 0  RK rk VTREP GND 5.0
    RS rs VCC NB 0  RV rv NR GND 0
} {
    res_place $name $key $x $row_r_top $top_net $bot_net $rw
    set x [expr {$x + $width($res($key)) + 1.6}]
}

set row_r_bottom [expr {$row_r_top - $rt_h - 0.6}]
set chan_top(4) [expr {$row_r_bottom - 0.6}]
set chan_bottom(4) [expr {$chan_top(4) - 38.0}]

# DECOUPLING
# Two rows of capacitors under the resistors. Bottom plates share one Metal5
# band on GND; each top plate leaves on a TopMetal1 tab to a landing above the
# band, from where a riser goes up to the channel.
proc cap_row {ytop channel caps} {
    global cap height
    set x [expr {$::x0 + 1.0}]
    set x_first $x
    foreach {name key net} $caps {
        set cell $cap($key)
        set side $height($cell)
        set cx [expr {$x + $side / 2.0}]
        place $cell $name $cx [expr {$ytop - $side / 2.0}]
        set lx [expr {$x + 3.0}]
        rect m6 [expr {$lx - 1.6}] [expr {$ytop - 3.0}] [expr {$lx + 1.6}] [expr {$ytop + 3.8}]
        rect m5 [expr {$lx - 1.2}] [expr {$ytop + 1.0}] [expr {$lx + 1.2}] [expr {$ytop + 3.4}]
        stack [expr {$lx - 0.8}] [expr {$ytop + 1.4}] [expr {$lx + 0.8}] [expr {$ytop + 3.0}] 4 5
        riser $channel $net [expr {$lx - 0.8}] [expr {$lx + 0.8}] [expr {$ytop + 1.4}] [expr {$ytop + 3.0}] none
        set x [expr {$x + $side + 2.0}]
    }
    rect m5 $x_first [expr {$ytop - 12.0}] [expr {$x - 2.0}] $ytop
    return [list [expr {$ytop - 12.0}] $ytop]
}

set c1_top [expr {$chan_bottom(4) - 4.0}]
set gnd_band(1) [cap_row $c1_top 4 {CPD0 c55 VPD CPD1 c55 VPD CX3 c55 VX3 CX2 c55 VX2 CT c40 VTERM}]
set chan_top(5) [expr {$c1_top - 56.2 - 1.0}]
set chan_bottom(5) [expr {$chan_top(5) - 12.0}]
set c2_top [expr {$chan_bottom(5) - 4.0}]
set gnd_band(2) [cap_row $c2_top 5 {CBO0 c55 nBO CBO1 c55 nBO CBN c25 VBN CKA c25 VKA CBP c25 VBP CIR c12 IREF}]

# TRACKS
array set chans {}
foreach r $risers {
    lassign $r ch net x1 x2 y1 y2
    set mid [expr {($y1 + $y2) / 2.0}]
    if {$mid > $chan_top($ch)} {
        set from($ch,$net,above) 1
    } else {
        set from($ch,$net,below) 1
    }
    if {![info exists chans($ch)] || [lsearch $chans($ch) $net] < 0} {
        lappend chans($ch) $net
    }
}
foreach ch [lsort [array names chans]] {
    set ordered {}
    foreach class {above both below} {
        foreach net $chans($ch) {
            set a [info exists from($ch,$net,above)]
            set b [info exists from($ch,$net,below)]
            if {($class eq "above" && $a && !$b) || ($class eq "both" && $a && $b) ||
                    ($class eq "below" && !$a && $b)} {
                lappend ordered $net
            }
        }
    }
    set y [expr {$chan_top($ch) - 0.6}]
    foreach net $ordered {
        set w [track_w $net]
        set ty($ch,$net) [list [expr {$y - $w}] $y]
        set y [expr {$y - $w - 0.6}]
    }
    if {$y < $chan_bottom($ch)} {
        error "channel $ch overflows by [expr {$chan_bottom($ch) - $y}] um"
    }
    set chans($ch) $ordered
}

# risers of two nets must keep Metal4 spacing where they run side by side
set runs {}
foreach r $risers {
    lassign $r ch net x1 x2 y1 y2
    lassign $ty($ch,$net) t1 t2
    lappend runs [list $net $x1 $x2 [expr {min($y1, $t1)}] [expr {max($y2, $t2)}]]
}
foreach a $runs {
    foreach b $runs {
        lassign $a na ax1 ax2 ay1 ay2
        lassign $b nb bx1 bx2 by1 by2
        if {$na eq $nb && ($ax1 >= $bx2 || $bx1 >= $ax2) && $ax1 < $bx2 + 0.21 && $bx1 < $ax2 + 0.21
                && $ay1 < $by2 && $by1 < $ay2} {
            error "risers of $na too close near $ax1 $ay1"
        }
        if {$na < $nb && $ax1 < $bx2 + 0.21 && $bx1 < $ax2 + 0.21 && $ay1 < $by2 + 0.21 && $by1 < $ay2 + 0.21} {
            error "risers of $na and $nb collide near $ax1 $ay1"
        }
    }
}

foreach r $risers {
    lassign $r ch net x1 x2 y1 y2 pad
    lassign $ty($ch,$net) t1 t2
    if {$t1 > $y2} {
        rect m4 $x1 $y1 $x2 $t2
    } else {
        rect m4 $x1 $t1 $x2 $y2
    }
    if {$pad ne "none"} {
        rect via3 $x1 $y1 $x2 $y2
    }
    rect via3 $x1 $t1 $x2 $t2
    if {![info exists span($ch,$net)]} {
        set span($ch,$net) [list $x1 $x2]
    } else {
        lassign $span($ch,$net) s1 s2
        set span($ch,$net) [list [expr {min($s1, $x1)}] [expr {max($s2, $x2)}]]
    }
}

# SPINES
# Metal4 at the left edge for nets in more than one channel and for pins
set spine_nets {}
foreach ch [lsort [array names chans]] {
    foreach net $chans($ch) {
        lappend seen($net) $ch
        set is_pin [expr {$net in {GND VCC VPD IREF VTERM VBN VX3 VX2 VKA VBP}}]
        if {($is_pin || [llength $seen($net)] > 1) && $net ni $spine_nets} {
            lappend spine_nets $net
        }
    }
}

set sx 1.0
foreach net $spine_nets {
    set w [expr {min(max([track_w $net], 0.8), 6.0)}]
    set spine_x($net) [list $sx [expr {$sx + $w}]]
    set sx [expr {$sx + $w + 0.6}]
}
if {$sx > $x0 - 1.0} {
    error "spines reach $sx, past the rows at $x0"
}

# power spines reach their TopMetal1 and Metal5 straps
set vpd_y1 [expr {$y_f - 7.5}]
set vpd_y2 [expr {$y_f + 4.5}]
set spine_reach(VCC) [list $vcc_y1 $vcc_y2]
set spine_reach(VPD) [list $vpd_y1 $vpd_y2]
set spine_reach(GND) $gnd_band(2)

foreach net $spine_nets {
    lassign $spine_x($net) s1 s2
    set ys {}
    foreach ch $seen($net) {
        lassign $ty($ch,$net) t1 t2
        rect via3 $s1 $t1 $s2 $t2
        lappend ys $t1 $t2
        lassign $span($ch,$net) a b
        set span($ch,$net) [list [expr {min($a, $s1 - 0.3)}] [expr {max($b, $s2 + 0.3)}]]
    }
    if {[info exists spine_reach($net)]} {
        lappend ys {*}$spine_reach($net)
    }
    rect m4 $s1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] $s2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}
lassign $spine_x(VCC) s1 s2
stack $s1 [expr {$vcc_y1 + 0.5}] $s2 [expr {$vcc_y2 - 0.5}] 4 5
lassign $spine_x(VPD) s1 s2
stack $s1 [expr {$vpd_y1 + 0.5}] $s2 [expr {$vpd_y2 - 0.5}] 4 5
lassign $spine_x(GND) s1 s2
foreach k {1 2} {
    lassign $gnd_band($k) b1 b2
    rect m5 $s1 $b1 [expr {$x0 + 2.0}] $b2
    rect via4 $s1 [expr {$b1 + 0.5}] $s2 [expr {$b2 - 0.5}]
}

# GROUND STRAP
# TopMetal1 over channel 4's ground track, 9 um wide, with a stack at every
# ground riser, and the GND pin over the VBN strap's finger. Of the block's
# 16 mA of ground current at most, RK's 8 mA and RV's 1.2 mA come from the far
# end, 113 and 125 um away: 2.2 mV at RV over 14 squares at 18 mohm.
lassign $ty(4,GND) g1 g2
set gnd_y1 [expr {$g1 - 3.0}]
set gnd_y2 [expr {$g2 + 3.0}]
foreach r $risers {
    lassign $r ch net x1 x2
    if {$ch == 4 && $net eq "GND"} {
        stack $x1 $g1 $x2 $g2 4 5
    }
}
lassign $spine_x(GND) s1 s2
stack $s1 $g1 $s2 $g2 4 5
set gnd_x2 [lindex $span(4,GND) 1]
rect m6 0 $gnd_y1 $gnd_x2 $gnd_y2
rect m6 $strap_x1 $gnd_y2 $strap_x2 [expr {$vbn_bot - 0.45}]

foreach key [array names span] {
    lassign [split $key ,] ch net
    lassign $span($key) a b
    lassign $ty($ch,$net) t1 t2
    rect m3 $a $t1 $b $t2
}

# VPD STRAP
# TopMetal1 over the follower emitters, 12 um wide for 32 mA (18%). The VPD pin
# sits over QF1, so the 22 mA of the pre-driver and the level shifter leave
# where the followers meet. QF0 and QF2 reach it over 46.7 um, 3.9 squares at
# 18 mohm (0.07 ohm, 0.75 mV at 10.7 mA); the block's own VPD loads, 7.4 mA,
# leave on the VPD spine 10 squares away (0.18 ohm, 1.3 mV).
rect m6 0 $vpd_y1 $nfc_x2 $vpd_y2

# PINS
proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
proc spine_pin {name} {
    global spine_x ty seen
    lassign $spine_x($name) s1 s2
    lassign $ty([lindex $seen($name) 0],$name) t1 t2
    pin $name m4 $s1 $t1 $s2 $t2
}
pin VCC m6 [expr {$rfc_x - 2.0}] $vcc_y1 [expr {$rfc_x + 2.0}] $vcc_y2
pin GND m6 [expr {$vbn_x(RS0) - 2.0}] $gnd_y1 [expr {$vbn_x(RS0) + 2.0}] $gnd_y2
spine_pin IREF
pin VPD m6 [expr {$rfc_x - 2.0}] $vpd_y1 [expr {$rfc_x + 2.0}] $vpd_y2
foreach name {VTERM VBN VX3 VX2 VKA VBP} {
    spine_pin $name
}

# labels for the benches' probes
foreach net {nD0 nC0 nE0 nHC nS0 nES0 NB n2 n1 NR nR1 nES1 nR2C VTREP nS3 nS3b
        nS3c nT2 nBC nBE nFB nPG nKT nAS nAD VTP nBO} {
    foreach ch [lsort [array names chans]] {
        if {[info exists span($ch,$net)]} {
            lassign $span($ch,$net) a b
            lassign $ty($ch,$net) t1 t2
            box [expr {$b - 0.4}] $t1 $b $t2
            label $net c m3
            break
        }
    }
}
box $nfc_x1 [expr {$y_f + 1.75}] [expr {$nfc_x1 + 1.0}] [expr {$y_f + 2.45}]
label nFC c m3
box [expr {$qb_x + 0.15}] [expr {$qb_y - 0.785}] [expr {$qb_x + 0.925}] [expr {$qb_y + 0.77}]
label nBE c m3

gds write $out_gds
quit -noprompt
