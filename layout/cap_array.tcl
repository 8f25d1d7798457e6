load cap_array

# a copy saved by an earlier run would come back with its old cells, so start from an empty cell
box -1000um -1000um 1000um 1000um
select area
delete

proc cap_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cap_pin {name layer x1 y1 x2 y2} {
    cap_rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# pitch and origin
set cap_pitch_x 12.0
set cap_pitch_y 15.0
set cap_plate 11.15
set cap_origin_x 8.0
set cap_origin_y 3.0
set cap_width [expr {2 * $cap_origin_x + 5 * $cap_pitch_x + $cap_plate}]

proc cap_x {column} {
    expr {$::cap_origin_x + $column * $::cap_pitch_x}
}

proc cap_y {row} {
    expr {$::cap_origin_y + (5 - $row) * $::cap_pitch_y}
}

proc cap_channel {upper} {
    expr {[cap_y $upper] - ($::cap_pitch_y - $::cap_plate) / 2.0}
}

# bottom plate of each unit, row 0 at the top
set cap_bottom {
    {csp csp csp csn csn csn}
    {csp csp cfp csn cfn csn}
    {csp csn cfn csp cfp csn}
    {csp cfp csp cfn csn csn}
    {csp cfn csn cfp csp csn}
    {csp csp csp csn csn csn}
}
set cap_top {
    {csp csp csp csn csn csn}
    {csp xp xp xn xn csn}
    {csp xn xn xp xp csn}
    {csp xp xp xn xn csn}
    {csp xn xn xp xp csn}
    {csp csp csp csn csn csn}
}

# units
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        set plate [lindex $cap_bottom $row $column]
        if {[lindex $cap_top $row $column] eq $plate} {
            set name xdummy_r${row}c${column}
        } else {
            set kind [expr {[string match cs* $plate] ? "cs" : "cf"}]
            set name x${kind}_[string index $plate 2]_r${row}c${column}
        }
        box [cap_x $column]um [cap_y $row]um [cap_x $column]um [cap_y $row]um
        magic::gencell sg13g2::cap_cmim $name {*}[dict merge [sg13g2::cap_cmim_defaults] {w 9.95 l 9.95}]
    }
}

# bottom plate trunks and tracks
# metal4 under each row, csp and cfp run to the left trunks, csn and cfn to the right
set cap_track_offset {csp 0.8 cfp 3.4 cfn 6.0 csn 8.6}
set cap_trunk {csp {3.0 4.5} cfp {5.5 7.0}}
dict set cap_trunk csn [list [expr {$cap_width - 4.5}] [expr {$cap_width - 3.0}]]
dict set cap_trunk cfn [list [expr {$cap_width - 7.0}] [expr {$cap_width - 5.5}]]
set cap_trunk_bottom [expr {[cap_y 5] + 0.5}]
set cap_trunk_top [expr {[cap_y 0] + $cap_plate - 0.5}]
foreach net {csp cfp csn cfn} {
    lassign [dict get $cap_trunk $net] t1 t2
    cap_rect metal3 $t1 $cap_trunk_bottom $t2 $cap_trunk_top
}

for {set row 0} {$row < 6} {incr row} {
    foreach net {csp cfp cfn csn} {
        set columns [lsearch -all [lindex $cap_bottom $row] $net]
        if {$columns eq ""} continue
        set y1 [expr {[cap_y $row] + [dict get $cap_track_offset $net]}]
        set y2 [expr {$y1 + 1.6}]
        lassign [dict get $cap_trunk $net] t1 t2
        if {[string index $net 2] eq "p"} {
            set x1 $t1
            set x2 [expr {[cap_x [lindex $columns end]] + $cap_plate - 0.5}]
        } else {
            set x1 [expr {[cap_x [lindex $columns 0]] + 0.5}]
            set x2 $t2
        }
        cap_rect metal4 $x1 $y1 $x2 $y2
        cap_rect via3 [expr {$t1 + 0.2}] [expr {$y1 + 0.2}] [expr {$t2 - 0.2}] [expr {$y2 - 0.2}]
        foreach column $columns {
            set x [cap_x $column]
            cap_rect via4 [expr {$x + 0.8}] [expr {$y1 + 0.2}] [expr {$x + $cap_plate - 0.8}] [expr {$y2 - 0.2}]
        }
    }
}

# dummy top plates
# a dummy's top plate meets its bottom plate through a tab off the ring's outer side, clear of the mim
proc cap_tie {column row side} {
    set x [cap_x $column]
    set y [cap_y $row]
    set p $::cap_plate
    set c [expr {$p / 2.0}]
    switch $side {
        w {
            cap_rect metal5 [expr {$x - 2.5}] [expr {$y + $c - 1.5}] [expr {$x + 0.3}] [expr {$y + $c + 1.5}]
            cap_rect metal6 [expr {$x - 2.6}] [expr {$y + $c - 1.6}] [expr {$x + 2.0}] [expr {$y + $c + 1.6}]
            cap_rect via5 [expr {$x - 2.2}] [expr {$y + $c - 1.2}] [expr {$x - 0.4}] [expr {$y + $c + 1.2}]
        }
        e {
            cap_rect metal5 [expr {$x + $p - 0.3}] [expr {$y + $c - 1.5}] [expr {$x + $p + 2.5}] [expr {$y + $c + 1.5}]
            cap_rect metal6 [expr {$x + $p - 2.0}] [expr {$y + $c - 1.6}] [expr {$x + $p + 2.6}] [expr {$y + $c + 1.6}]
            cap_rect via5 [expr {$x + $p + 0.4}] [expr {$y + $c - 1.2}] [expr {$x + $p + 2.2}] [expr {$y + $c + 1.2}]
        }
        n {
            cap_rect metal5 [expr {$x + $c - 1.5}] [expr {$y + $p - 0.3}] [expr {$x + $c + 1.5}] [expr {$y + $p + 2.5}]
            cap_rect metal6 [expr {$x + $c - 1.6}] [expr {$y + $p - 2.0}] [expr {$x + $c + 1.6}] [expr {$y + $p + 2.6}]
            cap_rect via5 [expr {$x + $c - 1.2}] [expr {$y + $p + 0.4}] [expr {$x + $c + 1.2}] [expr {$y + $p + 2.2}]
        }
        s {
            cap_rect metal5 [expr {$x + $c - 1.5}] [expr {$y - 2.5}] [expr {$x + $c + 1.5}] [expr {$y + 0.3}]
            cap_rect metal6 [expr {$x + $c - 1.6}] [expr {$y - 2.6}] [expr {$x + $c + 1.6}] [expr {$y + 2.0}]
            cap_rect via5 [expr {$x + $c - 1.2}] [expr {$y - 2.2}] [expr {$x + $c + 1.2}] [expr {$y - 0.4}]
        }
    }
}

for {set row 0} {$row < 6} {incr row} {
    cap_tie 0 $row w
    cap_tie 5 $row e
}
foreach column {1 2 3 4} {
    cap_tie $column 0 n
    cap_tie $column 5 s
}

# top plate routing
# join the top plates on topmetal2 lanes over the plates, not on topmetal1 in the channels: a channel bus
# sees the neighbours' metal5 edges, which gave cs about 15 ff more than cf. the trunks stand 3.4 um
# inside the outer columns for the same reason, since the dummies beside them are sampling nodes.
set cap_lane {xp {2.0 4.4} xn {6.75 9.15}}
set cap_trunk_inset 3.4

proc cap_via {net column row} {
    set x [cap_x $column]
    if {$net eq "xp" && $column == 4} {
        set x1 [expr {$x + $::cap_plate - $::cap_trunk_inset - 6.9}]
    } elseif {$net eq "xn" && $column == 1} {
        set x1 [expr {$x + $::cap_trunk_inset + 4.5}]
    } else {
        set x1 [expr {$x + $::cap_plate / 2.0 - 1.2}]
    }
    lassign [dict get $::cap_lane $net] y1 y2
    cap_rect via6 $x1 [expr {[cap_y $row] + $y1}] [expr {$x1 + 2.4}] [expr {[cap_y $row] + $y2}]
    return [list $x1 [expr {$x1 + 2.4}]]
}

set cap_trunk_x [list xp [expr {[cap_x 1] + $cap_trunk_inset}] xn [expr {[cap_x 4] + $cap_plate - $cap_trunk_inset - 2.4}]]
foreach net {xp xn} {
    set x [dict get $cap_trunk_x $net]
    cap_rect metal7 $x [expr {[cap_y 4] + 0.8}] [expr {$x + 2.4}] [expr {[cap_y 1] + $cap_plate - 0.8}]
}

for {set row 1} {$row < 5} {incr row} {
    foreach net {xp xn} {
        set columns [lsearch -all [lindex $cap_top $row] $net]
        lassign [dict get $cap_lane $net] y1 y2
        set low [dict get $cap_trunk_x $net]
        set high [expr {$low + 2.4}]
        foreach column $columns {
            lassign [cap_via $net $column $row] x1 x2
            set low [expr {min($low, $x1)}]
            set high [expr {max($high, $x2)}]
        }
        cap_rect metal7 $low [expr {[cap_y $row] + $y1}] $high [expr {[cap_y $row] + $y2}]
    }
}

# pins
# the top plates leave through the middle channel of the ring and step down to a metal3 pad at the edge
proc cap_stack {name x1 y} {
    set x2 [expr {$x1 + 2.4}]
    set y1 [expr {$y - 1.2}]
    set y2 [expr {$y + 1.2}]
    cap_pin $name metal3 $x1 $y1 $x2 $y2
    foreach layer {metal4 metal5 metal6 metal7} {
        cap_rect $layer $x1 $y1 $x2 $y2
    }
    foreach layer {via3 via4} {
        cap_rect $layer [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    }
    cap_rect via5 [expr {$x1 + 0.45}] [expr {$y1 + 0.45}] [expr {$x2 - 0.45}] [expr {$y2 - 0.45}]
    cap_rect via6 $x1 $y1 $x2 $y2
}

proc cap_outer {name x1 x2 y} {
    set edge [expr {$x1 < 1.0 ? $x1 : $x2 - 2.0}]
    cap_rect metal3 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
    cap_pin $name metal3 $edge [expr {$y - 1.0}] [expr {$edge + 2.0}] [expr {$y + 1.0}]
}

proc cap_inner {name x1 x2 y} {
    set edge [expr {$x1 < 1.0 ? $x1 : $x2 - 2.0}]
    set trunk [expr {$x1 < 1.0 ? $x2 - 1.5 : $x1}]
    cap_pin $name metal3 $edge [expr {$y - 1.0}] [expr {$edge + 2.0}] [expr {$y + 1.0}]
    cap_rect metal4 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
    cap_rect via3 [expr {$edge + 0.2}] [expr {$y - 0.8}] [expr {$edge + 1.8}] [expr {$y + 0.8}]
    cap_rect via3 [expr {$trunk + 0.2}] [expr {$y - 0.8}] [expr {$trunk + 1.3}] [expr {$y + 0.8}]
}

set y [cap_channel 2]
cap_rect metal7 0.0 [expr {$y - 1.2}] [expr {[dict get $cap_trunk_x xp] + 2.4}] [expr {$y + 1.2}]
cap_rect metal7 [dict get $cap_trunk_x xn] [expr {$y - 1.2}] $cap_width [expr {$y + 1.2}]
cap_stack xp 0.0 $y
cap_stack xn [expr {$cap_width - 2.4}] $y

# feedback plate shields
# the exits pass between dummies of the same side's sampling node, which would tip the ratio of cs to cf;
# a cf strip under each exit takes back as much as the dummies add
proc cap_shield {x1 x2 trunk y} {
    cap_rect metal6 $x1 [expr {$y - 1.05}] $x2 [expr {$y + 1.05}]
    cap_rect metal5 $trunk [expr {$y - 0.82}] [expr {$trunk + 1.5}] [expr {$y + 0.82}]
    cap_rect metal4 $trunk [expr {$y - 0.82}] [expr {$trunk + 1.5}] [expr {$y + 0.82}]
    cap_rect via5 [expr {$trunk + 0.3}] [expr {$y - 0.42}] [expr {$trunk + 1.2}] [expr {$y + 0.42}]
    cap_rect via4 [expr {$trunk + 0.2}] [expr {$y - 0.6}] [expr {$trunk + 1.3}] [expr {$y + 0.6}]
    cap_rect via3 [expr {$trunk + 0.2}] [expr {$y - 0.6}] [expr {$trunk + 1.3}] [expr {$y + 0.6}]
}

set cap_shield_end 19.0
cap_shield 4.1 $cap_shield_end 5.5 $y
cap_shield [expr {$cap_width - $cap_shield_end}] [expr {$cap_width - 4.1}] [expr {$cap_width - 7.0}] $y

cap_outer csp 0.0 4.5 [cap_channel 1]
cap_inner cfp 0.0 7.0 [cap_channel 3]
cap_outer csn [expr {$cap_width - 4.5}] $cap_width [cap_channel 1]
cap_inner cfn [expr {$cap_width - 7.0}] $cap_width [cap_channel 3]

save cap_array
