load sampler

# clear an earlier drawing
box values -1000um -1000um 1000um 1000um
erase *
erase labels

# drawing helpers
proc sampler_rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# device placement
# an instance left by an earlier run is deleted first, since gencell would otherwise edit it in place
proc sampler_place {type name parameters x y} {
    if {[instance list exists $name] ne ""} {
        select clear
        select cell $name
        delete
    }
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}[dict merge [sg13g2::${type}_defaults] $parameters]
    select clear
    select cell $name
}

proc sampler_cut {layer x y {half 0.15}} {
    sampler_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# channels and tracks
# each entry is one metal3 track, shared by nets whose spans do not overlap. list the "up" tracks (stubs from
# the row below) before the "down" ones, so that stubs from the two rows never meet on metal2
proc sampler_channel {channel base entries} {
    global sampler_track sampler_span
    set y [expr {$base + 0.45}]
    foreach entry $entries {
        if {[llength [lindex $entry 0]] == 1} {
            set entry [list $entry]
        }
        foreach pair $entry {
            set key "$channel,[lindex $pair 0],[lindex $pair 1]"
            set sampler_track($key) $y
            set sampler_span($key) {}
        }
        set y [expr {$y + 0.6}]
    }
    return $y
}

proc sampler_stub {channel net direction x y} {
    global sampler_track sampler_span
    set key "$channel,$net,$direction"
    set ty $sampler_track($key)
    if {$ty > $y} {
        sampler_rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$ty + 0.15}]
    } else {
        sampler_rect metal2 [expr {$x - 0.13}] [expr {$ty - 0.15}] [expr {$x + 0.13}] $y
    }
    sampler_rect via2 [expr {$x - 0.13}] [expr {$ty - 0.15}] [expr {$x + 0.13}] [expr {$ty + 0.15}]
    lappend sampler_span($key) $x
}

proc sampler_tracks {} {
    global sampler_track sampler_span
    foreach key [array names sampler_span] {
        set xs [lsort -real $sampler_span($key)]
        if {[llength $xs] == 0} continue
        set y $sampler_track($key)
        sampler_rect metal3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
    }
}

# metal4 trunks
proc sampler_trunk {net x {extra {}} {drops {}}} {
    global sampler_track sampler_span
    set ys [concat $extra $drops]
    foreach y $drops {
        sampler_cut via3 $x $y
    }
    foreach key [array names sampler_track "*,$net,*"] {
        set y $sampler_track($key)
        lappend ys $y
        lappend sampler_span($key) $x
        sampler_cut via3 $x $y
    }
    set ys [lsort -real $ys]
    sampler_rect metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
}

# transistors
# the gate is contacted on one side only (below, or above when flipped) and the strips leave on the other
proc sampler_mos {name type w l nf x y flip below above nets} {
    global sampler_right
    set flags [dict create w $w l $l nf $nf viasrc 0 viadrn 0 viagate 0 guard 0]
    if {$flip} {
        dict set flags topc 1
        dict set flags botc 0
    } else {
        dict set flags topc 0
        dict set flags botc 1
    }
    sampler_place $type $name $flags $x $y
    lassign [box values] bx0 by0 bx1 by1
    select clear
    set well [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.18}]
    if {$flip} {
        set bottom [expr {$by0 + $well}]
        set top [expr {$by1 - 0.37}]
    } else {
        set bottom [expr {$by0 + 0.37}]
        set top [expr {$by1 - $well}]
    }
    set cx [expr {($bx0 + $bx1) / 2.0}]
    set pitch [expr {$l + 0.38}]
    lassign $nets drain gate source
    set gatechannel [expr {$flip ? $above : $below}]
    set strapchannel [expr {$flip ? $below : $above}]
    set gatedirection [expr {$flip ? "up" : "down"}]
    set strapdirection [expr {$flip ? "down" : "up"}]

    # gate bar
    set first [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
    set last [expr {$cx + ($nf / 2.0 - 0.5) * $pitch}]
    if {$flip} {
        set bar0 [expr {$top + 0.14}]
        set bar1 [expr {$top + 0.30}]
        sampler_rect metal1 [expr {$first - 0.13}] $bar0 [expr {$last + 0.13}] $bar1
        sampler_rect via1 [expr {$cx - 0.13}] [expr {$bar1 - 0.02}] [expr {$cx + 0.13}] [expr {$bar1 + 0.28}]
        sampler_stub $gatechannel $gate $gatedirection $cx [expr {$bar1 + 0.28}]
    } else {
        set bar0 [expr {$bottom - 0.30}]
        set bar1 [expr {$bottom - 0.14}]
        sampler_rect metal1 [expr {$first - 0.13}] $bar0 [expr {$last + 0.13}] $bar1
        sampler_rect via1 [expr {$cx - 0.13}] [expr {$bar0 - 0.28}] [expr {$cx + 0.13}] [expr {$bar0 + 0.02}]
        sampler_stub $gatechannel $gate $gatedirection $cx [expr {$bar0 - 0.28}]
    }

    # diffusion strips
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
        set net [expr {$i % 2 ? $source : $drain}]
        if {$flip} {
            set sy [expr {$bottom + 0.07}]
            sampler_rect via1 [expr {$sx - 0.13}] [expr {$sy - 0.25}] [expr {$sx + 0.13}] [expr {$sy + 0.15}]
            sampler_stub $strapchannel $net $strapdirection $sx [expr {$sy - 0.25}]
        } else {
            set sy [expr {$top - 0.07}]
            sampler_rect via1 [expr {$sx - 0.13}] [expr {$sy - 0.15}] [expr {$sx + 0.13}] [expr {$sy + 0.25}]
            sampler_stub $strapchannel $net $strapdirection $sx [expr {$sy + 0.25}]
        }
    }
    set sampler_right $bx1
}

# resistors on their side
# they are drawn without guard ring or bar; resistor_layers.py adds the missing layers to the gds
proc sampler_bar {name type w l x y ends} {
    sampler_place $type $name [dict create w $w l $l guard 0 bar 0] $x $y
    clockwise 90
    move to ${x}um ${y}um
    select clear
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    select clear
    set cy [expr {($by0 + $by1) / 2.0}]
    foreach end $ends ex [list [expr {$bx0 + 0.19}] [expr {$bx1 - 0.19}]] {
        lassign $end channel net direction
        sampler_stub $channel $net $direction $ex $cy
    }
    return [list $bx0 $by0 $bx1 $by1]
}

# stacked resistor pair
proc sampler_pair {type w l x y lower upper} {
    global sampler_right
    set box0 [sampler_bar [lindex $lower 0] $type $w $l $x $y [lindex $lower 1]]
    set y1 [expr {[lindex $box0 3] + 1.0}]
    set box1 [sampler_bar [lindex $upper 0] $type $w $l [expr {$x + 1.0}] $y1 [lindex $upper 1]]
    set sampler_right [lindex $box1 2]
}

# substrate and well ties
proc sampler_ptap {x0 y0 x1 y1} {
    sampler_rect psd $x0 $y0 $x1 $y1
    sampler_rect psc [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
}

proc sampler_ntap {x y channel net} {
    sampler_rect nsd $x $y [expr {$x + 0.8}] [expr {$y + 1.2}]
    sampler_rect nsc [expr {$x + 0.22}] [expr {$y + 0.2}] [expr {$x + 0.58}] [expr {$y + 1.0}]
    set cx [expr {$x + 0.4}]
    sampler_rect via1 [expr {$cx - 0.13}] [expr {$y + 0.7}] [expr {$cx + 0.13}] [expr {$y + 1.0}]
    sampler_stub $channel $net up $cx [expr {$y + 1.0}]
}

# mim capacitors and plate tabs
proc sampler_cap {name w x y topx topy bottomx bottomy} {
    sampler_place cap_cmim $name [dict create w $w l $w] $x $y
    set right [expr {$x + $w + 1.2}]
    set plate [expr {$x + $w + 0.4}]
    sampler_rect metal5 [expr {$right - 0.2}] [expr {$bottomy - 0.5}] [expr {$bottomx + 0.3}] [expr {$bottomy + 0.5}]
    sampler_cut via4 $bottomx $bottomy
    sampler_rect metal6 [expr {$plate - 0.5}] [expr {$topy - 0.9}] [expr {$topx + 0.9}] [expr {$topy + 0.9}]
    sampler_rect via5 [expr {$topx - 0.65}] [expr {$topy - 0.65}] [expr {$topx + 0.65}] [expr {$topy + 0.65}]
    sampler_cut via4 $topx $topy
}

proc sampler_pin {name layer x0 y0 x1 y1} {
    sampler_rect $layer $x0 $y0 $x1 $y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name FreeSans 0.3um 0 0 0 c $layer
    port make
}

# device rows
proc sampler_row {x y flip below above devices} {
    global sampler_right
    set wellx {}
    set welltop $y
    foreach device $devices {
        set kind [lindex $device 0]
        switch $kind {
            mos {
                lassign $device kind name type w l nf nets
                sampler_mos $name $type $w $l $nf $x $y $flip $below $above $nets
                select clear
                select cell $name
                set welltop [expr {max($welltop, [lindex [box values] 3])}]
                select clear
            }
            bar {
                lassign $device kind name type w l ends
                set sampler_right [lindex [sampler_bar $name $type $w $l $x $y $ends] 2]
            }
            pair {
                lassign $device kind type w l lower upper
                sampler_pair $type $w $l $x $y $lower $upper
            }
            well {
                set wellx $x
                set welltop $y
                continue
            }
            tie {
                lassign $device kind net channel
                set tx [expr {$x - 0.2}]
                sampler_ntap $tx [expr {$y + 0.35}] $channel $net
                sampler_rect nwell $wellx [expr {$y + 0.05}] [expr {$tx + 1.2}] [expr {$welltop - 0.06}]
                set sampler_right [expr {$tx + 1.2}]
            }
        }
        set x [expr {$sampler_right + 1.0}]
    }
    return $x
}

proc sampler_draw {} {
    global sampler_track sampler_span
    array unset sampler_track
    array unset sampler_span
    set left 32.5

    # channels
    set top0 [sampler_channel 0 1.6 {
        {vrefn down} {vrefp down} {tie_low down} {tie_high down} {mid down} {out_cross down} {out down} {vss down} {x down}
    }]
    set row1 [expr {$top0 + 0.3}]
    set base1 [expr {$row1 + 6.6}]
    set top1 [sampler_channel 1 [expr {$base1 + 0.5}] {
        {init up} {init_b up} {early_gate up} {vss up} {vdd up}
        {{p2 down} {p2_b down}} {{vdd down} {flip_anchor down}} {flip_gate down} {flip_hold down}
    }]
    set row2 [expr {$top1 + 0.4}]
    set base2 [expr {$row2 + 4.9}]
    set top2 [sampler_channel 2 [expr {$base2 + 0.5}] {
        {flip_hold up} {flip_bottom up} {out up} {flip_gate up} {{flip_discharge up} {p2_b up}} {{vss up} {cfb up}}
        {flip_top up} {vdd up}
        {{p1e down} {p1e_b down} {early_anchor down}} {vdd down} {early_gate down} {early_hold down}
    }]
    set row3 [expr {$top2 + 0.4}]
    set base3 [expr {$row3 + 5.1}]
    set top3 [sampler_channel 3 [expr {$base3 + 0.5}] {
        {early_hold up} {early_bottom up} {{vrefp up} {anchor up}} {early_gate up} {early_discharge up} {vss up}
        {p1e_b up} {p1_b up} {early_top up} {vdd up}
        {{p1 down} {anchor down}} {gate down} {vdd down} {p1_b down}
    }]
    set row4 [expr {$top3 + 0.4}]
    set base4 [expr {$row4 + 4.9}]
    set top4 [sampler_channel 4 [expr {$base4 + 0.5}] {
        {vss up} {bottom up} {gate up} {{discharge up} {csb up}} {{hold up} {cfb up}} {vin up}
        {gate down} {hold down}
    }]
    set row5 [expr {$top4 + 0.4}]
    set top5 [sampler_channel 5 [expr {$row5 + 5.1}] {
        {top up} {gate up} {hold up} {vdd up}
    }]
    # the capacitor column, 69.7 um tall, is the taller side
    set height [expr {max($top5 + 1.6, 70.6)}]

    # init ties and early switch
    lappend ends [sampler_row $left $row1 1 0 1 {
        {pair rppd 1 8 {xtie_rhigh {{0 out down} {0 tie_high down}}} {xtie_rlow {{0 out down} {0 tie_low down}}}}
        {mos xtie_low sg13_lv_nmos 2 0.13 1 {tie_low init vrefn}}
        {mos xearly_balance sg13_lv_nmos 4.7 0.13 1 {out_cross early_gate out_cross}}
        {well}
        {mos xtie_high sg13_lv_pmos 4 0.13 1 {tie_high init_b vrefp}}
        {mos xtie_p sg13_lv_pmos 1 0.13 1 {x init_b mid}}
        {tie vdd 1}
        {mos xtie_n sg13_lv_nmos 1 0.13 1 {x init mid}}
        {mos xearly_copy sg13_lv_nmos 5.5 0.13 2 {x vss out_cross}}
        {mos xearly sg13_lv_nmos 5.5 0.13 2 {x early_gate out}}
    }]

    # flip bootstrap and flip switch
    lappend ends [sampler_row $left $row2 0 1 2 {
        {mos xfturnon sg13_lv_nmos 0.5 0.13 1 {flip_hold p2 flip_bottom}}
        {mos xftrack sg13_lv_nmos 1 0.13 1 {flip_hold flip_gate flip_bottom}}
        {mos xfbottom sg13_lv_nmos 2 0.13 1 {flip_bottom flip_gate out}}
        {mos xfprotect sg13_lv_nmos 2 0.13 1 {flip_gate vdd flip_discharge}}
        {mos xfdischarge sg13_lv_nmos 2 0.13 1 {flip_discharge p2_b vss}}
        {mos xfanchor sg13_lv_nmos 4 0.13 2 {flip_bottom flip_anchor vss}}
        {bar xfanchor_delay rhigh 0.5 8 {{1 flip_anchor down} {2 p2_b up}}}
        {mos xflip sg13_lv_nmos 2 0.13 2 {cfb flip_gate out}}
        {well}
        {mos xfcharge sg13_lv_pmos 1 0.13 1 {flip_top flip_gate vdd}}
        {mos xfconnect sg13_lv_pmos 2 0.13 1 {flip_gate flip_hold flip_top}}
        {mos xfrelease sg13_lv_pmos 0.3 0.2 1 {flip_hold flip_gate flip_top}}
        {tie flip_top 2}
    }]

    # early bootstrap, with the input plate delay
    lappend ends [sampler_row $left $row3 0 2 3 {
        {mos xeturnon sg13_lv_nmos 0.5 0.13 1 {early_hold p1e early_bottom}}
        {mos xetrack sg13_lv_nmos 1 0.13 1 {early_hold early_gate early_bottom}}
        {mos xebottom sg13_lv_nmos 4 0.13 1 {early_bottom early_gate vrefp}}
        {mos xeprotect sg13_lv_nmos 4 0.13 2 {early_gate vdd early_discharge}}
        {mos xedischarge sg13_lv_nmos 2 0.13 2 {early_discharge p1e_b vss}}
        {mos xeanchor sg13_lv_nmos 4 0.13 2 {early_bottom early_anchor vss}}
        {pair rhigh 0.5 8 {xeanchor_delay {{2 early_anchor down} {3 p1e_b up}}} {xanchor_delay {{3 anchor up} {3 p1_b up}}}}
        {well}
        {mos xecharge sg13_lv_pmos 2 0.13 1 {early_top early_gate vdd}}
        {mos xeconnect sg13_lv_pmos 4 0.13 1 {early_gate early_hold early_top}}
        {mos xerelease sg13_lv_pmos 0.3 0.2 1 {early_hold early_gate early_top}}
        {tie early_top 3}
    }]

    # input bootstrap and input switches
    lappend ends [sampler_row $left $row4 0 3 4 {
        {mos xturnon sg13_lv_nmos 1 0.13 1 {hold p1 bottom}}
        {mos xtrack sg13_lv_nmos 1 0.13 1 {hold gate bottom}}
        {mos xbottom sg13_lv_nmos 4 0.13 2 {bottom gate vin}}
        {mos xprotect sg13_lv_nmos 4 0.13 2 {gate vdd discharge}}
        {mos xdischarge sg13_lv_nmos 2 0.13 2 {discharge p1_b vss}}
        {mos xanchor sg13_lv_nmos 4 0.13 4 {bottom anchor vss}}
        {mos xsample_s sg13_lv_nmos 3.5 0.13 8 {csb gate vin}}
        {mos xsample_f sg13_lv_nmos 3.5 0.13 8 {cfb gate vin}}
    }]

    # input bootstrap pmos
    lappend ends [sampler_row $left $row5 0 4 5 {
        {well}
        {mos xcharge sg13_lv_pmos 2 0.13 2 {top gate vdd}}
        {mos xconnect sg13_lv_pmos 2 0.13 2 {gate hold top}}
        {mos xrelease sg13_lv_pmos 0.5 0.13 1 {hold gate top}}
        {tie top 5}
    }]
    set width [expr {[tcl::mathfunc::max {*}$ends] + 1.0}]

    # trunk columns
    set index 0
    foreach net {p1 p1_b p1e p1e_b p2 p2_b init init_b} {
        set trunk($net) [expr {$left + 1.0 + 1.4 * $index}]
        incr index
    }
    set index 0
    foreach net {top bottom early_top early_bottom early_gate flip_top flip_bottom flip_gate early_hold flip_hold cfb} {
        set trunk($net) [expr {$left + 11.6 + 0.9 * $index}]
        incr index
    }
    set trunk(anchor) [expr {$left + 21.5}]
    set trunk(gate) [expr {$left - 0.6}]
    set trunk(hold) $left
    set trunk(out) [expr {$left + 7.3}]
    set trunk(vss) [expr {$left - 3.1}]
    set trunk(vdd) [expr {$left - 2.5}]

    # bootstrap capacitors
    sampler_cap xfboot 14 1.5 2.5 $trunk(flip_top) 16.0 $trunk(flip_bottom) 12.0
    sampler_cap xfload 5 17.7 2.5 $trunk(flip_gate) 6.6 $trunk(flip_bottom) 4.2
    sampler_cap xeboot 14 1.5 24.5 $trunk(early_top) 38.0 $trunk(early_bottom) 34.0
    sampler_cap xeload 9.3 17.7 18.5 $trunk(early_gate) 23.2 $trunk(early_bottom) 20.0
    sampler_cap xboot 28 1.5 40.5 $trunk(top) 68.0 $trunk(bottom) 64.0
    sampler_trunk top $trunk(top) 68.0
    sampler_trunk bottom $trunk(bottom) 64.0
    sampler_trunk early_top $trunk(early_top) 38.0
    sampler_trunk early_bottom $trunk(early_bottom) {34.0 20.0}
    sampler_trunk early_gate $trunk(early_gate) 23.2
    sampler_trunk flip_top $trunk(flip_top) 16.0
    sampler_trunk flip_bottom $trunk(flip_bottom) {12.0 4.2}
    sampler_trunk flip_gate $trunk(flip_gate) 6.6
    foreach net {gate hold early_hold flip_hold cfb anchor} {
        sampler_trunk $net $trunk($net)
    }

    # supply straps
    set strap [expr {$left - 1.0}]
    sampler_pin vss metal3 0 0 $strap 2.0
    sampler_pin vdd metal3 0 [expr {$height - 2.0}] $strap $height
    sampler_trunk vss $trunk(vss) {} 1.0
    sampler_trunk vdd $trunk(vdd) {} [expr {$height - 1.0}]

    # bottom pins
    set trunk(vrefn) [expr {$left + 1.5}]
    set trunk(vrefp) [expr {$left + 3.0}]
    set trunk(mid) [expr {$left + 4.5}]
    set trunk(out_cross) [expr {$left + 6.0}]
    foreach net {vrefn vrefp mid out_cross out} {
        set px $trunk($net)
        sampler_pin $net metal3 [expr {$px - 0.5}] 0.2 [expr {$px + 0.5}] 1.2
        sampler_trunk $net $px {} 0.7
    }

    # clock pins
    foreach net {p1 p1_b p1e p1e_b p2 p2_b init init_b} {
        set px $trunk($net)
        sampler_pin $net metal3 [expr {$px - 0.5}] [expr {$height - 1.2}] [expr {$px + 0.5}] [expr {$height - 0.2}]
        sampler_trunk $net $px {} [expr {$height - 0.7}]
    }

    # x shield
    # the vss track under x runs 5 um past its left end, so out and out_cross below never face x directly
    set xs [lsort -real $sampler_span(0,x,down)]
    lappend sampler_span(0,vss,down) [expr {[lindex $xs 0] - 5.0}] [expr {$width - 1.6}]

    # side pins
    # csb and cfb sit on neighbouring tracks so that both switches see the same vin stubs; their pins lean apart
    foreach {key shift} {0,x,down 0 4,csb,up -0.35 4,cfb,up 0.35} {
        set net [lindex [split $key ,] 1]
        set y [expr {$sampler_track($key) + $shift}]
        lappend sampler_span($key) [expr {$width - 0.5}]
        sampler_pin $net metal3 [expr {$width - 1.0}] [expr {$y - 0.5}] $width [expr {$y + 0.5}]
    }
    set y $sampler_track(4,vin,up)
    lappend sampler_span(4,vin,up) 0.5
    sampler_pin vin metal3 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]

    sampler_tracks

    # substrate ring and channel ties
    sampler_ptap 0 0 $width 0.6
    sampler_ptap 0 [expr {$height - 0.6}] $width $height
    sampler_ptap 0 0 0.6 $height
    sampler_ptap [expr {$width - 0.6}] 0 $width $height
    foreach base [list $base1 $base2 $base3 $base4] {
        sampler_ptap 0 [expr {$base + 0.05}] $width [expr {$base + 0.55}]
    }
    for {set x 1.0} {$x < $strap - 0.5} {set x [expr {$x + 1.0}]} {
        sampler_cut metal2 $x 0.3 0.25
        sampler_cut via1 $x 0.3 0.13
        sampler_cut via2 $x 0.3 0.13
    }
}

sampler_draw
save sampler
