load cmfb

# a copy saved by an earlier run would come back with its old cells, so start from an empty cell
box -1000um -1000um 1000um 1000um
select area
delete

proc cmfb_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cmfb_pin {name layer x1 y1 x2 y2} {
    cmfb_rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

proc cmfb_via {layer x y} {
    cmfb_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# floor plan
set cmfb_width 56.0
set cmfb_axis [expr {$cmfb_width / 2.0}]
set cmfb_bus {p2 5.3 p1 6.8 init 8.3 p1_b 29.2 p2_b 30.7}
set cmfb_nets {tap bap tbp bbp outp vrefp cmc cmref vrefn outn bbn tbn ban tan}
set cmfb_track {}
set i 0
foreach net $cmfb_nets {
    dict set cmfb_track $net [expr {15.15 + 0.7 * $i}]
    incr i
}
set cmfb_span {}

proc cmfb_reach {net x} {
    if {[dict exists $::cmfb_span $net]} {
        lassign [dict get $::cmfb_span $net] low high
        dict set ::cmfb_span $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ::cmfb_span $net [list $x $x]
    }
}

proc cmfb_column {k} {
    expr {$::cmfb_axis + 2.4 * ($k - 8.5)}
}

# switches
# each column is a transmission gate: nmos below, pmos above, with the node tracks between them.
# gate contacts face away from the tracks so that the drain and source strips run straight across.
set cmfb_switches {
    1 13 tbp outp p1   2 5 tap outp p2   3 1 tap vrefp p1   4 9 tbp vrefp p2
    5 3 bap cmref p1   6 11 bbp cmref p2   7 7 bap cmc p2   8 15 bbp cmc p1
    9 16 cmc bbn p1   10 8 cmc ban p2   11 12 cmref bbn p2   12 4 cmref ban p1
    13 10 vrefn tbn p2   14 2 vrefn tan p1   15 6 outn tan p2   16 14 outn tbn p1
}

proc cmfb_gate {x pad_y bus_y} {
    if {$bus_y < $pad_y} {
        cmfb_rect metal1 [expr {$x - 0.15}] [expr {$pad_y - 0.6}] [expr {$x + 0.15}] [expr {$pad_y + 0.1}]
        cmfb_rect metal2 [expr {$x - 0.15}] [expr {$bus_y - 0.2}] [expr {$x + 0.15}] [expr {$pad_y - 0.25}]
        cmfb_via via1 $x [expr {$pad_y - 0.4}]
    } else {
        cmfb_rect metal1 [expr {$x - 0.15}] [expr {$pad_y - 0.1}] [expr {$x + 0.15}] [expr {$pad_y + 0.6}]
        cmfb_rect metal2 [expr {$x - 0.15}] [expr {$pad_y + 0.25}] [expr {$x + 0.15}] [expr {$bus_y + 0.2}]
        cmfb_via via1 $x [expr {$pad_y + 0.4}]
    }
    cmfb_via via2 $x $bus_y
}

proc cmfb_strip {net x y1 y2} {
    cmfb_rect metal2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    set y [dict get $::cmfb_track $net]
    cmfb_via via2 $x [expr {$y + 0.15}]
    cmfb_reach $net $x
}

set cmfb_nmos_y 9.0
set cmfb_pmos_y 25.0
foreach {k index left right gate} $cmfb_switches {
    set x [cmfb_column $k]
    box [expr {$x - 0.405}]um ${cmfb_nmos_y}um [expr {$x - 0.405}]um ${cmfb_nmos_y}um
    magic::gencell sg13g2::sg13_lv_nmos xn$index {*}[dict merge [sg13g2::sg13_lv_nmos_defaults] \
        {w 0.5 l 0.13 nf 1 topc 0 viasrc 0 viadrn 0 viagate 0}]
    box [expr {$x - 0.715}]um ${cmfb_pmos_y}um [expr {$x - 0.715}]um ${cmfb_pmos_y}um
    magic::gencell sg13g2::sg13_lv_pmos xp$index {*}[dict merge [sg13g2::sg13_lv_pmos_defaults] \
        {w 1.0 l 0.13 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0}]
    cmfb_gate $x [expr {$cmfb_nmos_y + 0.15}] [dict get $cmfb_bus $gate]
    cmfb_gate $x [expr {$cmfb_pmos_y + 1.53}] [dict get $cmfb_bus ${gate}_b]
    foreach net [list $left $right] side {-1 1} {
        set sx [expr {$x + 0.255 * $side}]
        cmfb_via via1 $sx [expr {$cmfb_nmos_y + 0.62}]
        cmfb_via via1 $sx [expr {$cmfb_pmos_y + 0.8}]
        cmfb_strip $net $sx [expr {$cmfb_nmos_y + 0.47}] [expr {$cmfb_pmos_y + 0.95}]
    }
}

# init hold
set x [cmfb_column 0]
box [expr {$x - 0.405}]um ${cmfb_nmos_y}um [expr {$x - 0.405}]um ${cmfb_nmos_y}um
magic::gencell sg13g2::sg13_lv_nmos xhold {*}[dict merge [sg13g2::sg13_lv_nmos_defaults] \
    {w 4 l 0.13 nf 1 topc 0 viasrc 0 viadrn 0 viagate 0}]
cmfb_gate $x [expr {$cmfb_nmos_y + 0.15}] [dict get $cmfb_bus init]
foreach net {cmc cmref} side {-1 1} {
    set sx [expr {$x + 0.255 * $side}]
    cmfb_via via1 $sx [expr {$cmfb_nmos_y + 0.62}]
    cmfb_strip $net $sx [expr {$cmfb_nmos_y + 0.47}] [expr {[dict get $cmfb_track $net] + 0.45}]
}

# capacitors
# plates face the tracks through metal5 and topmetal1 tabs below them, away from the mim
proc cmfb_cap {name top bottom size x1 flip} {
    set y1 33.0
    box ${x1}um ${y1}um ${x1}um ${y1}um
    magic::gencell sg13g2::cap_cmim $name {*}[dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size]]
    set s [expr {$size + 1.2}]
    if {$flip} {
        set bx [expr {$x1 + $s - 1.0}]
        set tx [expr {$x1 + 1.62}]
    } else {
        set bx [expr {$x1 + 1.0}]
        set tx [expr {$x1 + $s - 1.62}]
    }
    cmfb_rect metal5 [expr {$bx - 0.6}] [expr {$y1 - 1.4}] [expr {$bx + 0.6}] [expr {$y1 + 0.3}]
    cmfb_rect metal4 [expr {$bx - 0.3}] [expr {[dict get $::cmfb_track $bottom] - 0.05}] [expr {$bx + 0.3}] [expr {$y1 - 0.5}]
    cmfb_rect via4 [expr {$bx - 0.3}] [expr {$y1 - 1.2}] [expr {$bx + 0.3}] [expr {$y1 - 0.6}]
    cmfb_rect metal6 [expr {$tx - 0.82}] [expr {$y1 - 4.4}] [expr {$tx + 0.82}] [expr {$y1 + 1.0}]
    cmfb_rect metal5 [expr {$tx - 0.82}] [expr {$y1 - 4.4}] [expr {$tx + 0.82}] [expr {$y1 - 1.6}]
    cmfb_rect via5 [expr {$tx - 0.42}] [expr {$y1 - 2.6}] [expr {$tx + 0.42}] [expr {$y1 - 1.76}]
    cmfb_rect metal4 [expr {$tx - 0.3}] [expr {[dict get $::cmfb_track $top] - 0.05}] [expr {$tx + 0.3}] [expr {$y1 - 3.5}]
    cmfb_rect via4 [expr {$tx - 0.3}] [expr {$y1 - 4.2}] [expr {$tx + 0.3}] [expr {$y1 - 3.6}]
    foreach net [list $bottom $top] x [list $bx $tx] {
        set y [dict get $::cmfb_track $net]
        cmfb_rect via3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.3}]
        cmfb_reach $net $x
    }
}

set a $cmfb_axis
cmfb_cap xcmp cmc outp 8.2 [expr {$a - 10.4}] 0
cmfb_cap xcbp bbp tbp 4.1 [expr {$a - 17.7}] 0
cmfb_cap xcap bap tap 4.1 [expr {$a - 25.0}] 0
cmfb_cap xcmn cmc outn 8.2 [expr {$a + 1.0}] 1
cmfb_cap xcbn bbn tbn 4.1 [expr {$a + 12.4}] 1
cmfb_cap xcan ban tan 4.1 [expr {$a + 19.7}] 1

# top pins
proc cmfb_top {net x} {
    set y [dict get $::cmfb_track $net]
    cmfb_rect metal4 [expr {$x - 0.3}] [expr {$y - 0.05}] [expr {$x + 0.3}] 42.6
    cmfb_rect via3 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.3}]
    cmfb_pin $net metal3 [expr {$x - 0.6}] 41.4 [expr {$x + 0.6}] 42.6
    cmfb_rect via3 [expr {$x - 0.3}] 41.7 [expr {$x + 0.3}] 42.3
    cmfb_reach $net $x
}

cmfb_top outp 0.8
cmfb_top cmc $cmfb_axis
cmfb_top outn [expr {$cmfb_width - 0.8}]

# reference pins
# the tracks are too close for 1 um pads, so these three drop on metal4 to pads under the substrate tie
foreach net {vrefp vrefn cmref} x {1.8 2.5 3.2} y {9.7 11.1 12.5} {
    set track [dict get $cmfb_track $net]
    cmfb_pin $net metal3 0.0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
    cmfb_rect metal3 0.0 [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
    cmfb_rect metal4 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$track + 0.3}]
    cmfb_rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    cmfb_rect via3 [expr {$x - 0.1}] $track [expr {$x + 0.1}] [expr {$track + 0.3}]
    cmfb_reach $net $x
}

# node tracks
foreach net $cmfb_nets {
    lassign [dict get $cmfb_span $net] low high
    set y [dict get $cmfb_track $net]
    cmfb_rect metal3 [expr {$low - 0.35}] $y [expr {$high + 0.35}] [expr {$y + 0.3}]
}

# gate buses
set last [expr {[cmfb_column 16] + 0.5}]
foreach {net y} $cmfb_bus {
    set high [expr {$net eq "init" ? [cmfb_column 0] + 0.5 : $last}]
    cmfb_rect metal3 0.0 [expr {$y - 0.2}] $high [expr {$y + 0.2}]
}

# substrate and well ties
set high [expr {$cmfb_width - 0.8}]
cmfb_rect ptap 0.8 13.85 $high 14.55
cmfb_rect ptapc 1.0 14.05 [expr {$high - 0.2}] 14.35
cmfb_rect metal1 0.8 14.0 $high 14.4
set well_low 2.0
set well_high [expr {$cmfb_width - 2.0}]
cmfb_rect nwell $well_low 24.7 $well_high 28.7
cmfb_rect ntap [expr {$well_low + 0.3}] 27.5 [expr {$well_high - 0.3}] 28.3
cmfb_rect ntapc [expr {$well_low + 0.5}] 27.75 [expr {$well_high - 0.5}] 28.05
cmfb_rect metal1 [expr {$well_low + 0.3}] 27.65 [expr {$well_high - 0.3}] 28.15

# supply straps
cmfb_pin vss metal3 0.0 0.0 $cmfb_width 2.0
cmfb_pin vdd metal3 0.0 2.5 $cmfb_width 4.5
foreach x [list 1.3 [expr {$cmfb_width - 1.3}]] {
    cmfb_rect metal2 [expr {$x - 0.3}] 0.5 [expr {$x + 0.3}] 14.4
    cmfb_rect via2 [expr {$x - 0.2}] 0.7 [expr {$x + 0.2}] 1.7
    cmfb_rect via1 [expr {$x - 0.2}] 14.05 [expr {$x + 0.2}] 14.35
}
foreach x [list 2.7 [expr {$cmfb_width - 2.7}]] {
    cmfb_rect metal2 [expr {$x - 0.3}] 2.7 [expr {$x + 0.3}] 28.15
    cmfb_rect via2 [expr {$x - 0.2}] 3.0 [expr {$x + 0.2}] 4.0
    cmfb_rect via1 [expr {$x - 0.2}] 27.7 [expr {$x + 0.2}] 28.1
}

# left pins
foreach {net y} $cmfb_bus {
    cmfb_pin $net metal3 0.0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
}

save cmfb
