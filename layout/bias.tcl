load bias

# a copy saved by an earlier run would come back with its old cells, so start from an empty cell
box -1000um -1000um 1000um 1000um
select area
delete

proc bias_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc bias_pin {name layer x1 y1 x2 y2} {
    bias_rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

proc bias_via {layer x y} {
    bias_rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# tracks
# gates below the nmos and above the pmos, drains and sources between the rows: the lower half
# for the nmos, the upper half for the pmos, so strips from the two rows never meet
set bias_track {}
set bias_span {}
proc bias_tracks {nets base} {
    set y $base
    foreach net $nets {
        dict set ::bias_track $net $y
        set y [expr {$y + 0.7}]
    }
    return $y
}

proc bias_reach {key x} {
    if {[dict exists $::bias_span $key]} {
        lassign [dict get $::bias_span $key] low high
        dict set ::bias_span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set ::bias_span $key [list $x $x]
    }
}

dict set bias_track gn.fast 5.0
set y [bias_tracks {gn.st gn.ng gn.nbias gn.cmref gn.ocas} 6.2]
set bias_nmos_y [expr {$y + 0.9}]
set bias_tie_n [expr {$bias_nmos_y + 8.6}]
set y [bias_tracks {n.vss n.rs n.pg n.ng n.st n.fast_b n.nbias n.o1r n.s11r n.cmref n.pcas n.ocas} [expr {$bias_tie_n + 1.2}]]
set y [bias_tracks {p.ocas p.pcas p.pq p.cmref p.o1r p.nf p.nbias p.fast_b p.st p.ng p.pg p.vdd p.ncas} [expr {$y + 0.4}]]
set bias_pmos_y [expr {$y + 0.6}]
set bias_tie_p [expr {$bias_pmos_y + 7.2}]
set y [bias_tracks {gp.pcas gp.o1r gp.fast_b gp.fast gp.vss gp.pg} [expr {$bias_tie_p + 1.4}]]
set bias_top [expr {$y + 0.6}]

# devices
# name, w per finger, l, fingers, source, drain, gate
# xmr3's 13.75 um over three fingers is off the 5 nm grid, so each finger is 4.585 um (13.755 um in all)
set bias_nmos {
    xmi2 0.5 0.13 1 vss fast_b fast
    xms1 1 0.5 1 vss pg st
    xms2 4 0.5 1 vss st ng
    xmq2 2 2 1 vss pcas ng
    xmc2 4 2 4 rs pg ng
    xmc1 4 2 1 vss ng ng
    xmn4 5 1 2 vss nbias nbias
    xmr1 2.81 1 2 vss o1r nbias
    xmr5 3 0.25 1 vss s11r cmref
    xmr6 7.5 0.5 2 s11r cmref ocas
    xmo2 0.5 1.7 1 vss ocas ocas
}
set bias_pmos {
    xmi1 1 0.13 1 vdd fast_b fast
    xmn3 2 0.13 1 nf nbias fast_b
    xmn2 5 1 2 vdd nf pg
    xmn1 5 1 2 vdd nbias pg
    xmc3 5 1 2 vdd pg pg
    xmc4 5 1 2 vdd ng pg
    xmq3 5 1 1 vdd ncas pg
    xmo1 5 1 1 vdd ocas pg
    xmq1 3 0.5 1 pq pcas pcas
    xmr2 5 0.25 1 vdd o1r o1r
    xmr3 4.585 0.25 3 vdd cmref o1r
    xms3 0.5 10 1 vdd st vss
}

proc bias_device {type name w l nf source drain gate x} {
    set pitch [expr {$l + 0.38}]
    set half [expr {($nf * $pitch + ($type eq "nmos" ? 0.3 : 0.92)) / 2.0}]
    set xc [expr {$x + $half}]
    if {$type eq "nmos"} {
        set y0 $::bias_nmos_y
        set options {topc 0}
        set pad [expr {$y0 + 0.15}]
        set strip_y [expr {$y0 + $w + 0.15}]
        set prefix n
    } else {
        set y0 $::bias_pmos_y
        set options {botc 0}
        set pad [expr {$y0 + $w + 0.53}]
        set strip_y [expr {$y0 + 0.53}]
        set prefix p
    }
    box ${x}um ${y0}um ${x}um ${y0}um
    magic::gencell sg13g2::sg13_lv_$type $name {*}[dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [list w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0] $options]

    # drains and sources
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$xc + ($i - $nf / 2.0) * $pitch}]
        set net [expr {$i % 2 ? $drain : $source}]
        set ty [dict get $::bias_track $prefix.$net]
        bias_via via1 $sx $strip_y
        if {$type eq "nmos"} {
            bias_rect metal2 [expr {$sx - 0.13}] [expr {$strip_y - 0.15}] [expr {$sx + 0.13}] [expr {$ty + 0.3}]
        } else {
            bias_rect metal2 [expr {$sx - 0.13}] $ty [expr {$sx + 0.13}] [expr {$strip_y + 0.15}]
        }
        bias_via via2 $sx [expr {$ty + 0.15}]
        bias_reach $prefix.$net $sx
    }

    # gate
    set ty [dict get $::bias_track g$prefix.$gate]
    set first [expr {$xc - ($nf / 2.0 - 0.5) * $pitch}]
    set last [expr {$xc + ($nf / 2.0 - 0.5) * $pitch}]
    bias_rect metal1 [expr {$first - 0.13}] [expr {$pad - 0.08}] [expr {$last + 0.13}] [expr {$pad + 0.08}]
    if {$type eq "nmos"} {
        bias_rect metal1 [expr {$first - 0.15}] [expr {$pad - 0.6}] [expr {$first + 0.15}] [expr {$pad + 0.08}]
        bias_rect metal2 [expr {$first - 0.15}] [expr {$ty - 0.05}] [expr {$first + 0.15}] [expr {$pad - 0.25}]
        bias_via via1 $first [expr {$pad - 0.4}]
    } else {
        bias_rect metal1 [expr {$first - 0.15}] [expr {$pad - 0.08}] [expr {$first + 0.15}] [expr {$pad + 0.6}]
        bias_rect metal2 [expr {$first - 0.15}] [expr {$pad + 0.25}] [expr {$first + 0.15}] [expr {$ty + 0.35}]
        bias_via via1 $first [expr {$pad + 0.4}]
    }
    bias_via via2 $first [expr {$ty + 0.15}]
    bias_reach g$prefix.$gate $first
    return [expr {$x + 2 * $half}]
}

# rows
set bias_left 7.0
set x $bias_left
foreach {name w l nf source drain gate} $bias_nmos {
    set x [expr {[bias_device nmos $name $w $l $nf $source $drain $gate $x] + 0.8}]
}
set bias_right $x
set x $bias_left
foreach {name w l nf source drain gate} $bias_pmos {
    set x [expr {[bias_device pmos $name $w $l $nf $source $drain $gate $x] + 0.4}]
}
set bias_right [expr {max($bias_right, $x) + 0.6}]

# resistors
# both stand on the left edge, the rppd from the vss strap and the rhigh from the vdd strap
box 1.0um 2.6um 1.0um 2.6um
magic::gencell sg13g2::rppd xrs {*}[dict merge [sg13g2::rppd_defaults] {w 1 l 40 guard 0 bar 0}]
box 3.4um 5.4um 3.4um 5.4um
magic::gencell sg13g2::rhigh xrpc {*}[dict merge [sg13g2::rhigh_defaults] {w 1 l 27 guard 0 bar 0}]

proc bias_resistor {x y1 length low high} {
    set bottom [expr {$y1 + 0.19}]
    set top [expr {$y1 + $length + 0.67}]
    set strap [dict get $::bias_strap $low]
    bias_rect metal2 [expr {$x - 0.2}] [expr {$strap - 0.3}] [expr {$x + 0.2}] [expr {$bottom + 0.15}]
    bias_rect via2 [expr {$x - 0.2}] [expr {$strap - 0.2}] [expr {$x + 0.2}] [expr {$strap + 0.2}]
    set ty [dict get $::bias_track $high]
    bias_rect metal2 [expr {$x - 0.2}] $ty [expr {$x + 0.2}] [expr {$top + 0.15}]
    bias_via via2 $x [expr {$ty + 0.15}]
    bias_reach $high $x
}

set bias_strap {vss 1.0 vdd 3.5}
bias_resistor 1.5 2.6 40 vss n.rs
bias_resistor 3.9 5.4 27 vdd p.pq

# ties
bias_rect ptap $bias_left [expr {$bias_tie_n - 0.35}] $bias_right [expr {$bias_tie_n + 0.35}]
bias_rect ptapc [expr {$bias_left + 0.2}] [expr {$bias_tie_n - 0.15}] [expr {$bias_right - 0.2}] [expr {$bias_tie_n + 0.15}]
bias_rect metal1 $bias_left [expr {$bias_tie_n - 0.2}] $bias_right [expr {$bias_tie_n + 0.2}]
bias_rect nwell [expr {$bias_left - 0.4}] [expr {$bias_pmos_y - 0.2}] [expr {$bias_right + 0.4}] [expr {$bias_tie_p + 0.8}]
bias_rect ntap $bias_left [expr {$bias_tie_p - 0.4}] $bias_right [expr {$bias_tie_p + 0.4}]
bias_rect ntapc [expr {$bias_left + 0.2}] [expr {$bias_tie_p - 0.15}] [expr {$bias_right - 0.2}] [expr {$bias_tie_p + 0.15}]
bias_rect metal1 $bias_left [expr {$bias_tie_p - 0.25}] $bias_right [expr {$bias_tie_p + 0.25}]

# risers
# one metal4 line per net at the right of the rows joins its tracks, straps and ties
set bias_riser {fast st ng fast_b o1r pg vss vdd nbias ncas ocas pcas cmref}
set bias_pins {nbias ncas ocas pcas cmref}
set i 0
foreach net $bias_riser {
    set x [expr {$bias_right + 1.0 + 1.6 * $i}]
    dict set bias_riser_x $net $x
    set ys {}
    foreach key [list gn.$net gp.$net n.$net p.$net] {
        if {[dict exists $bias_track $key]} {
            set ty [dict get $bias_track $key]
            lappend ys $ty
            bias_rect via3 [expr {$x - 0.1}] $ty [expr {$x + 0.1}] [expr {$ty + 0.3}]
            bias_reach $key $x
        }
    }
    if {[dict exists $bias_strap $net]} {
        set sy [dict get $bias_strap $net]
        lappend ys [expr {$sy - 0.5}]
        bias_rect via3 [expr {$x - 0.2}] [expr {$sy - 0.4}] [expr {$x + 0.2}] [expr {$sy + 0.4}]
    }
    if {$net eq "vss"} {
        lappend ys $bias_tie_n
    }
    if {$net eq "vdd"} {
        lappend ys $bias_tie_p
    }
    if {$net in $bias_pins} {
        lappend ys [expr {$bias_top - 0.3}]
        bias_pin $net metal3 [expr {$x - 0.6}] [expr {$bias_top - 1.2}] [expr {$x + 0.6}] $bias_top
        bias_rect via3 [expr {$x - 0.3}] [expr {$bias_top - 0.9}] [expr {$x + 0.3}] [expr {$bias_top - 0.3}]
    }
    if {$net eq "fast"} {
        bias_reach gn.fast 0.0
    }
    bias_rect metal4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    incr i
}

# tie stacks
foreach {net y} [list vss $bias_tie_n vdd $bias_tie_p] {
    set x [dict get $bias_riser_x $net]
    bias_rect metal1 [expr {$bias_right - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    bias_rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    bias_rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    bias_via via1 $x $y
    bias_via via2 $x $y
    bias_via via3 $x $y
}

# track metal
foreach key [dict keys $bias_track] {
    if {![dict exists $bias_span $key]} continue
    lassign [dict get $bias_span $key] low high
    set y [dict get $bias_track $key]
    bias_rect metal3 [expr {max(0.0, $low - 0.35)}] $y [expr {$high + 0.35}] [expr {$y + 0.3}]
}
bias_pin fast metal3 0.0 4.8 1.2 5.8

# capacitor
# the cmref hold capacitor lies over the rows, which use nothing above metal3 there
set bias_cap_x [expr {$bias_left + 3.0}]
set bias_cap_y 14.0
box ${bias_cap_x}um ${bias_cap_y}um ${bias_cap_x}um ${bias_cap_y}um
magic::gencell sg13g2::cap_cmim xcr {*}[dict merge [sg13g2::cap_cmim_defaults] {w 26 l 26}]
set x [expr {$bias_cap_x + 3.0}]
bias_rect metal5 [expr {$x - 1.0}] [expr {$bias_cap_y - 2.0}] [expr {$x + 1.0}] [expr {$bias_cap_y + 0.3}]
bias_rect via4 [expr {$x - 0.8}] [expr {$bias_cap_y - 1.8}] [expr {$x + 0.8}] [expr {$bias_cap_y - 0.9}]
bias_rect metal4 [expr {$x - 1.0}] 0.2 [expr {$x + 1.0}] [expr {$bias_cap_y - 0.7}]
bias_rect via3 [expr {$x - 0.8}] 0.4 [expr {$x + 0.8}] 1.6

set ty [dict get $bias_track n.cmref]
set x [dict get $bias_riser_x cmref]
bias_rect metal6 [expr {$bias_cap_x + 24.0}] [expr {$ty - 0.7}] [expr {$x + 1.0}] [expr {$ty + 1.0}]
bias_rect metal5 [expr {$x - 1.0}] [expr {$ty - 0.7}] [expr {$x + 1.0}] [expr {$ty + 1.0}]
bias_rect via5 [expr {$x - 0.6}] [expr {$ty - 0.3}] [expr {$x + 0.6}] [expr {$ty + 0.6}]
bias_rect metal4 [expr {$x - 0.6}] [expr {$ty - 0.3}] [expr {$x + 0.6}] [expr {$ty + 0.6}]
bias_rect via4 [expr {$x - 0.6}] [expr {$ty - 0.3}] [expr {$x + 0.6}] [expr {$ty + 0.6}]

# supply straps
set bias_width [expr {[dict get $bias_riser_x cmref] + 1.5}]
bias_pin vss metal3 0.0 0.0 $bias_width 2.0
bias_pin vdd metal3 0.0 2.5 $bias_width 4.5

save bias
