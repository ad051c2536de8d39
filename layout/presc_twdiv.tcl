# device sizes, as in cells/presc_twdiv.spice
set pair_w 32
set pair_l 0.15
set pair_nf 16
set clock_w 12
set clock_l 0.15
set clock_nf 6
set tail_w 80
set tail_l 0.5
set tail_nf 20
set diode_w 8
set diode_l 0.5
set diode_nf 4
set rc_l 16.29
set rbl_l 10.15
set ra_l 4.89

# units of each device
set pair_units 2
set clock_units 2
set tail_units 2

set output build/layout/presc_twdiv.gds

# floorplan in um, bottom up
set width 35.0
set ring 1.2
set middle 16.8
set column_pitch 3.4
set pair_pitch 5.1
set clock_pitch 2.7

set tail_top 6.2
set nb_tw_track 7.5
set tail_track 8.55
set ckn_track 9.7
set ckp_track 10.5
set clock_tap 11.4
set clock_row 13.6
set s24_local 15.8
set s13_local 16.8
set lower_tap 17.8
set lower_rail 18.6
set lower_resistors 40.2
set lower_pair_tap 40.9
set lower_pairs 42.9
set bundle_bottom 45.2
set track_pitch 1.0

# bundle tracks, bottom up
# the ring nets mirror about a grounded track, which parts b3 from b1, the only neighbours in antiphase
set bundle_nets {s24 i3 b2 i4 b3 shield b1 i2 b4 i1 s13}

set bundle_top [expr {$bundle_bottom + ([llength $bundle_nets] - 1) * $track_pitch}]
set upper_pairs [expr {$bundle_top + 2.3}]
set upper_pair_tap [expr {$upper_pairs + 2.2}]
set upper_resistors [expr {$upper_pairs + 3.1}]
set upper_rail [expr {$upper_resistors + 21.0}]
set height [expr {$upper_rail + 2.8}]

# pair rows, ABCD over DCBA
set upper_order {1 2 3 4}
set lower_order {4 3 2 1}

# resistor rows, phases 1 and 2 above
set upper_slices {1 2}
set lower_slices {3 4}

# gate net at the rbl and ra junction
set slice_gate {1 b4 2 b1 3 b2 4 b3}

# clocked units, ABBA
set clock_order {5 6 6 5}

# helpers

proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc patch {layer x y wide high} {
    set w [expr {$wide / 2.0}]
    set h [expr {$high / 2.0}]
    rect $layer [expr {$x - $w}] [expr {$y - $h}] [expr {$x + $w}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 wide} {
    set half [expr {$wide / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y x1 x2 wide} {
    set half [expr {$wide / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# a cut with its landing on the layer below and the one above
proc cut {below above layer x y below_size above_size cut_size} {
    patch $below $x $y $below_size $below_size
    patch $above $x $y $above_size $above_size
    patch $layer $x $y $cut_size $cut_size
}

proc via1 {x y} {cut m1 m2 via1 $x $y 0.32 0.32 0.26}
proc via2 {x y} {cut m2 m3 via2 $x $y 0.37 0.33 0.28}
proc via3 {x y} {cut m3 m4 via3 $x $y 0.38 0.34 0.32}

# metal2 up to metal4
proc via23 {x y} {
    patch m2 $x $y 0.37 0.37
    patch via2 $x $y 0.28 0.28
    patch m3 $x $y 0.38 0.66
    patch m4 $x $y 0.34 0.34
    patch via3 $x $y 0.32 0.32
}

# metal1 up to metal3, or to metal4
proc stack {x y {top m3}} {
    patch m1 $x $y 0.32 0.32
    patch m2 $x $y 0.37 0.37
    patch via1 $x $y 0.26 0.26
    patch via2 $x $y 0.28 0.28
    if {$top eq "m4"} {
        # the lone metal3 landing is stretched to its minimum area
        patch m3 $x $y 0.38 0.66
        patch m4 $x $y 0.34 0.34
        patch via3 $x $y 0.32 0.32
    } else {
        patch m3 $x $y 0.33 0.33
    }
}

# every drop crosses its whole bundle and lands on one track, to give each ring net the same wire
proc drop {layer x start landing end} {
    switch $layer {
        m2 {vwire m2 $x $start $end 0.14; via2 $x $landing}
        m3 {vwire m3 $x $start $end 0.33; via2 $x $landing}
        m4 {vwire m4 $x $start $end 0.3; via3 $x $landing}
    }
}

proc tap {x1 y1 x2 y2} {
    if {$x2 - $x1 >= $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect psd $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
        rect li [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
        rect psc [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
        rect mcon [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect psd [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
        rect li [expr {$x - 0.085}] [expr {$y1 + 0.04}] [expr {$x + 0.085}] [expr {$y2 - 0.04}]
        rect psc [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.12}] [expr {$x + 0.085}] [expr {$y2 - 0.12}]
    }
    rect m1 $x1 $y1 $x2 $y2
}

# transistor centred on its diffusion
proc mos {name generator finger_w l nf bottom_contacts x y {extra {}}} {
    set p [sky130::${generator}_defaults]
    dict set p w $finger_w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p botc $bottom_contacts
    set p [dict merge $p $extra]
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set wide [expr {($x2 - $x1) / 200.0}]
    set high [expr {($y2 - $y1) / 200.0}]

    # the diffusion ends 0.44 um under the top of the gate contacts
    set centre [expr {$high - 0.44 - $finger_w / 2.0}]
    move to [grid [expr {$x - $wide / 2.0}]] [grid [expr {$y - $centre}]]
    select clear

    set pitch [expr {($wide - 0.29) / $nf}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x - $wide / 2.0 + 0.145 + $k * $pitch}]
    }
    return [dict create wide $wide strips $strips \
        top [expr {$y + $finger_w / 2.0}] bottom [expr {$y - $finger_w / 2.0}]]
}

proc even_strips {unit} {
    set picked {}
    foreach {even odd} [dict get $unit strips] {
        lappend picked $even
    }
    return $picked
}

proc odd_strips {unit} {
    set picked {}
    foreach {even odd} [dict get $unit strips] {
        if {$odd ne ""} {
            lappend picked $odd
        }
    }
    return $picked
}

# gate bars with via stacks
proc gate_bars {unit gate_x bottom_contacts} {
    set strips [dict get $unit strips]
    set left [expr {min([lindex $strips 0], $gate_x - 0.16)}]
    set right [expr {max([lindex $strips end], $gate_x + 0.16)}]
    set top [dict get $unit top]
    rect m1 $left [expr {$top + 0.16}] $right [expr {$top + 0.5}]
    stack $gate_x [expr {$top + 0.33}]
    if {$bottom_contacts} {
        set bottom [dict get $unit bottom]
        rect m1 $left [expr {$bottom - 0.5}] $right [expr {$bottom - 0.16}]
        stack $gate_x [expr {$bottom - 0.33}]
    }
}

# metal2 strap over strips
proc strap {unit x strips via_y low high} {
    set half [expr {max([dict get $unit wide] / 2.0, 0.9)}]
    rect m2 [expr {$x - $half}] $low [expr {$x + $half}] $high
    foreach strip $strips {
        via1 $strip $via_y
    }
}

# dummy tied to a tap
proc dummy_fill {unit x tap_y} {
    set half [expr {[dict get $unit wide] / 2.0}]
    set top [expr {[dict get $unit top] + 0.5}]
    set bottom [expr {[dict get $unit bottom] - 0.5}]
    rect m1 [expr {$x - $half}] [expr {min($bottom, $tap_y)}] [expr {$x + $half}] [expr {max($top, $tap_y)}]
}

# poly resistor and its pads
proc resistor {name l x y} {
    set p [sky130::sky130_fd_pr__res_high_po_2p85_defaults]
    dict set p l $l
    dict set p guard 0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 $name {*}$p
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[grid $x] - ($x2 - $x1) / 2}] [grid $y]
    select clear

    # the generator draws the body 0.16 um short, and extraction adds it back
    set body_top [expr {$y + 2.16 + $l - 0.16}]
    return [dict create x $x left [expr {$x - 1.405}] right [expr {$x + 1.405}] \
        low_bottom [expr {$y + 0.06}] low_top [expr {$y + 2.105}] \
        high_bottom [expr {$body_top + 0.055}] high_top [expr {$body_top + 2.1}]]
}

# resistor with its near end toward the bundle
proc place {name l x base facing} {
    if {$facing < 0} {
        set pads [resistor $name $l $x $base]
        return [dict create x $x left [dict get $pads left] right [dict get $pads right] \
            near_low [dict get $pads low_bottom] near_high [dict get $pads low_top] \
            far_low [dict get $pads high_bottom] far_high [dict get $pads high_top]]
    }
    set bottom [expr {$base - $l - 4.16}]
    set pads [resistor $name $l $x $bottom]
    return [dict create x $x left [dict get $pads left] right [dict get $pads right] \
        near_low [dict get $pads high_bottom] near_high [dict get $pads high_top] \
        far_low [dict get $pads low_bottom] far_high [dict get $pads low_top]]
}

# top cell

load presc_twdiv -silent
units internal
snap internal
box values 0 0 0 0

# guard ring and taps

tap 0 0 $width $ring
tap 0 [expr {$height - $ring}] $width $height
tap 0 0 $ring $height
tap [expr {$width - $ring}] 0 $width $height
foreach y [list $clock_tap $lower_tap $lower_pair_tap $upper_pair_tap] {
    tap $ring [expr {$y - 0.2}] [expr {$width - $ring}] [expr {$y + 0.2}]
}

# bundle between the pair rows

for {set t 0} {$t < [llength $bundle_nets]} {incr t} {
    set track([lindex $bundle_nets $t]) [expr {$bundle_bottom + $t * $track_pitch}]
}
set ring_low [expr {$track(i3) - 0.19}]
set ring_high [expr {$track(i1) + 0.19}]

# interwoven pairs

set pair_finger [expr {double($pair_w) / $pair_nf}]
set pair_unit_nf [expr {$pair_nf / $pair_units}]
set drops {}

foreach {order row facing} [list $upper_order $upper_pairs -1 $lower_order $lower_pairs 1] {
    # the rows use different metal2 slots, as their drops share the bundle
    # metal1 only on the half of each strip that is strapped, to keep the drain light
    if {$facing < 0} {
        lassign {-1.65 -0.33 0.99} gate_slot source_slot drain_slot
        set ring_end $ring_low
        set strips {viasrc +40 viadrn -40}
    } else {
        lassign {-0.99 0.33 1.65} gate_slot source_slot drain_slot
        set ring_end $ring_high
        set strips {viasrc -40 viadrn +40}
    }
    set count [llength $order]
    for {set u 0} {$u < $count} {incr u} {
        set k [lindex $order $u]
        set x [expr {$middle + ($u - ($count - 1) / 2.0) * $pair_pitch}]
        set unit [mos t${k}_$row sky130_fd_pr__nfet_01v8_lvt $pair_finger $pair_l $pair_unit_nf 1 $x $row $strips]
        set gate_x [expr {$x + $gate_slot}]
        set source_x [expr {$x + $source_slot}]
        set drain_x [expr {$x + $drain_slot}]
        set near [expr {$row + $facing * 1.33}]
        set far [expr {$row - $facing * 1.33}]

        # gate, drain and source straps
        gate_bars $unit $gate_x 1
        vwire m3 $gate_x $near $far 0.33
        set drain_y [expr {$row + $facing * 0.5}]
        set source_y [expr {$row - $facing * 0.5}]
        strap $unit $x [odd_strips $unit] $drain_y [expr {$drain_y - 0.185}] [expr {$drain_y + 0.185}]
        strap $unit $x [even_strips $unit] $source_y [expr {$source_y - 0.185}] [expr {$source_y + 0.185}]

        # source hop over the drain strap
        via2 $source_x $source_y
        vwire m3 $source_x $source_y $near 0.33
        via2 $source_x $near

        drop m2 $gate_x $near $track(b$k) $ring_end
        drop m2 $drain_x $drain_y $track(i$k) $ring_end
        if {$k % 2} {set source s13} else {set source s24}
        drop m2 $source_x $near $track($source) $track($source)
        lappend drops $gate_x $drain_x $source_x
    }

    set tap_y [expr {$facing < 0 ? $upper_pair_tap : $lower_pair_tap}]
    set edge [expr {(($count - 1) / 2.0) * $pair_pitch + [dict get $unit wide] / 2.0 + 0.97 + 0.625}]
    foreach side {-1 1} {
        set x [expr {$middle + $side * $edge}]
        set dummy [mos pair_dummy_[grid $x]_[grid $row] sky130_fd_pr__nfet_01v8_lvt $pair_finger $pair_l 2 1 $x $row]
        dummy_fill $dummy $x $tap_y
    }
}

# resistor rows with end dummies

set columns {}
for {set c 0} {$c < 8} {incr c} {
    lappend columns [expr {$middle + ($c - 3.5) * $column_pitch}]
}
set rail_left 1.8

foreach {slices base facing} [list $upper_slices $upper_resistors -1 $lower_slices $lower_resistors 1] {
    # the lower row is the upper one turned over
    if {$facing < 0} {
        set rail $upper_rail
        set rail_edge $upper_rail
        set end_offsets {-1.0 0.3}
        set jog_offset 0.0
        set ring_end $ring_low
    } else {
        set rail $lower_rail
        set rail_edge [expr {$lower_rail + 0.8}]
        set end_offsets {-0.35 0.95}
        set jog_offset 0.65
        set ring_end $ring_high
    }
    rect m1 $rail_left $rail [expr {[lindex $columns 6] + 1.405}] [expr {$rail + 0.8}]

    # dummies, both ends to the ring
    foreach {c l edge} [list 0 $ra_l [expr {$ring / 2}] 7 $rc_l [expr {$width - $ring / 2}]] {
        set pads [place dummy_${c}_$base $l [lindex $columns $c] $base $facing]
        foreach end {near far} {
            rect m1 [dict get $pads x] [dict get $pads ${end}_low] $edge [dict get $pads ${end}_high]
        }
    }

    for {set s 0} {$s < 2} {incr s} {
        set k [lindex $slices $s]
        set next [expr {$k % 4 + 1}]
        set rc [place rc$k $rc_l [lindex $columns [expr {3 * $s + 1}]] $base $facing]
        set rbl [place rbl$k $rbl_l [lindex $columns [expr {3 * $s + 2}]] $base $facing]
        set ra [place ra$k $ra_l [lindex $columns [expr {3 * $s + 3}]] $base $facing]

        # rc to the supply rail
        rect m1 [dict get $rc left] [dict get $rc far_low] [dict get $rc right] $rail_edge

        # drain node at the rc and rbl junction
        rect m1 [dict get $rc right] [dict get $rc near_low] [dict get $rbl left] [dict get $rc near_high]
        set near_y [expr {([dict get $rc near_low] + [dict get $rc near_high]) / 2.0}]
        set x [expr {([dict get $rc right] + [dict get $rbl left]) / 2.0 + $jog_offset}]
        stack $x $near_y m4
        drop m4 $x $near_y $track(i$k) $ring_end
        lappend drops $x

        # gate tap at the rbl and ra junction
        rect m1 [dict get $rbl right] [dict get $rbl far_low] [dict get $ra left] [dict get $rbl far_high]
        set span_low [expr {min([dict get $rbl far_low], [dict get $ra far_low])}]
        set span_high [expr {max([dict get $rbl far_high], [dict get $ra far_high])}]
        rect m1 [expr {[dict get $rbl right] + 0.04}] $span_low [dict get $ra left] $span_high
        set x [expr {[dict get $ra x] + [lindex $end_offsets 0]}]
        set far_y [expr {([dict get $ra far_low] + [dict get $ra far_high]) / 2.0}]
        stack $x $far_y m4
        drop m4 $x $far_y $track([dict get $slice_gate $k]) $ring_end
        lappend drops $x

        # next drain node from ra
        set x [expr {[dict get $ra x] + [lindex $end_offsets 1]}]
        stack $x $near_y m4
        drop m4 $x $near_y $track(i$next) $ring_end
        lappend drops $x
    }
}

# supply rails joined down the left side
vwire m2 2.2 $lower_rail [expr {$upper_rail + 0.8}] 0.8
foreach y [list [expr {$lower_rail + 0.4}] [expr {$upper_rail + 0.4}]] {
    via1 2.0 $y
    via1 2.4 $y
}

# ring tracks, as long as the widest drop needs
set track_left [expr {[tcl::mathfunc::min {*}$drops] - 0.3}]
set track_right [expr {[tcl::mathfunc::max {*}$drops] + 0.3}]
foreach net {i1 i2 i3 i4 b1 b2 b3 b4} {
    hwire m3 $track($net) $track_left $track_right 0.3
}
hwire m3 $track(shield) [expr {$ring / 2}] [expr {$width - $ring / 2}] 0.3
stack [expr {$ring / 2}] $track(shield)
stack [expr {$width - $ring / 2}] $track(shield)

# source tracks down the right side, kept apart to limit their coupling
set s13_link [expr {$width - 4.0}]
set s24_link [expr {$width - 2.0}]
foreach {net link local} [list s13 $s13_link $s13_local s24 $s24_link $s24_local] {
    hwire m3 $track($net) $track_left [expr {$link + 0.2}] 0.3
    vwire m4 $link $local $track($net) 0.3
    via3 $link $track($net)
    via23 $link $local
}

# clocked pair

set clock_finger [expr {double($clock_w) / $clock_nf}]
set clock_unit_nf [expr {$clock_nf / $clock_units}]
set clock_track(5) $ckp_track
set clock_track(6) $ckn_track
set tail_via_high [expr {$tail_track + 0.35}]
set tail_via_low [expr {$tail_track - 0.35}]
set clock_count [llength $clock_order]
set clock_gates {}

for {set j -1} {$j <= $clock_count} {incr j} {
    set x [expr {$middle + ($j - ($clock_count - 1) / 2.0) * $clock_pitch}]
    if {$j < 0 || $j == $clock_count} {
        set unit [mos clock_dummy_[grid $x] sky130_fd_pr__nfet_01v8_lvt $clock_finger $clock_l $clock_unit_nf 1 $x $clock_row]
        dummy_fill $unit $x $clock_tap
        continue
    }
    set k [lindex $clock_order $j]
    set unit [mos t${k}_$j sky130_fd_pr__nfet_01v8_lvt $clock_finger $clock_l $clock_unit_nf 1 $x $clock_row {viadrn -40 viasrc +40}]
    set gate_x [expr {$x - 0.7}]
    set drain_x [expr {$x + 0.7}]
    gate_bars $unit $gate_x 1
    strap $unit $x [even_strips $unit] [expr {$clock_row + 0.45}] [expr {$clock_row + 0.1}] [expr {$clock_row + 0.95}]
    strap $unit $x [odd_strips $unit] [expr {$clock_row - 0.45}] [expr {$clock_row - 0.95}] [expr {$clock_row - 0.1}]
    drop m3 $gate_x [expr {[dict get $unit top] + 0.33}] $clock_track($k) [expr {$ckn_track - 0.165}]
    if {$k == 5} {set source_y $s13_local} else {set source_y $s24_local}
    via2 $drain_x [expr {$clock_row + 0.75}]
    drop m3 $drain_x [expr {$clock_row + 0.75}] $source_y [expr {$s13_local + 0.165}]
    via2 $drain_x [expr {$clock_row - 0.75}]
    drop m3 $drain_x [expr {$clock_row - 0.75}] $tail_via_high $tail_via_high
    lappend clock_gates $gate_x
}
hwire m2 $s13_local [expr {$middle - 3.5}] [expr {$s13_link + 0.2}] 0.4
hwire m2 $s24_local [expr {$middle - 3.5}] [expr {$s24_link + 0.2}] 0.4
foreach y [list $ckp_track $ckn_track] {
    hwire m2 $y 2.0 [expr {[tcl::mathfunc::max {*}$clock_gates] + 0.3}] 0.4
}

# tail and its diode, side by side with dummies

set tail_finger [expr {double($tail_w) / $tail_nf}]
set tail_unit_nf [expr {$tail_nf / $tail_units}]
set diode_finger [expr {double($diode_w) / $diode_nf}]
set tail_pitch [expr {$tail_l + 0.29}]
set tail_unit_wide [expr {$tail_unit_nf * $tail_pitch + 0.29}]
set diode_wide [expr {$diode_nf * $tail_pitch + 0.29}]
set dummy_wide [expr {2 * $tail_pitch + 0.29}]
set gap 0.6
set tail_offset [expr {($tail_unit_wide + $diode_wide) / 2.0 + $gap}]
set dummy_offset [expr {$tail_offset + ($tail_unit_wide + $dummy_wide) / 2.0 + $gap}]

set gate_drops {}
set tail_drops {}
foreach side {-1 1} {
    set x [expr {$middle + $side * $tail_offset}]
    set units($side) [mos tail_[expr {$side > 0}] sky130_fd_pr__nfet_01v8 $tail_finger $tail_l $tail_unit_nf 0 $x [expr {$tail_top - $tail_finger / 2.0}] {viasrc -40}]
    foreach offset {-4 0 4} {
        lappend tail_drops [expr {$x + $offset * $tail_pitch}]
    }
    foreach offset {-2 2} {
        lappend gate_drops [expr {$x + $offset * $tail_pitch}]
    }
}
set units(0) [mos diode sky130_fd_pr__nfet_01v8 $diode_finger $diode_l $diode_nf 0 $middle [expr {$tail_top - $diode_finger / 2.0}] {viasrc -40}]
lappend gate_drops [expr {$middle - $tail_pitch}]
set diode_drop [expr {$middle + $tail_pitch}]

foreach side {-1 0 1} {
    set unit $units($side)
    set strips [dict get $unit strips]
    set x [expr {([lindex $strips 0] + [lindex $strips end]) / 2.0}]
    strap $unit $x [odd_strips $unit] [expr {$tail_top - 0.55}] [expr {$tail_top - 0.9}] [expr {$tail_top - 0.05}]
    foreach strip [even_strips $unit] {
        vwire m1 $strip [expr {$ring - 0.2}] [dict get $unit bottom] 0.23
    }
}

rect m1 [lindex [dict get $units(-1) strips] 0] [expr {$tail_top + 0.16}] \
    [lindex [dict get $units(1) strips] end] [expr {$tail_top + 0.5}]
set strap_y [expr {$tail_top - 0.2}]
foreach x $gate_drops {
    stack $x [expr {$tail_top + 0.33}]
    drop m3 $x [expr {$tail_top + 0.33}] $nb_tw_track $nb_tw_track
}
foreach x $tail_drops {
    via2 $x $strap_y
    drop m3 $x $strap_y $tail_via_low $tail_via_low
}
via2 $diode_drop $strap_y
drop m3 $diode_drop $strap_y $nb_tw_track $nb_tw_track

foreach side {-1 1} {
    set x [expr {$middle + $side * $dummy_offset}]
    set unit [mos tail_dummy_[expr {$side > 0}] sky130_fd_pr__nfet_01v8 $tail_finger $tail_l 2 0 $x [expr {$tail_top - $tail_finger / 2.0}]]
    dummy_fill $unit $x [expr {$ring - 0.2}]
}

hwire m2 $tail_track [expr {[lindex $tail_drops 0] - 0.3}] [expr {[lindex $tail_drops end] + 0.3}] 1.1
hwire m2 $nb_tw_track 2.0 [expr {[tcl::mathfunc::max {*}$gate_drops $diode_drop] + 0.3}] 0.4

# ports, in the schematic's order

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

port_label vdd m1 3.0 $upper_rail 4.0 [expr {$upper_rail + 0.8}] 1
port_label vss m1 3.0 0 4.0 $ring 2
port_label ckp m2 2.0 [expr {$ckp_track - 0.2}] 3.0 [expr {$ckp_track + 0.2}] 3
port_label ckn m2 2.0 [expr {$ckn_track - 0.2}] 3.0 [expr {$ckn_track + 0.2}] 4
port_label nb_tw m2 2.0 [expr {$nb_tw_track - 0.2}] 3.0 [expr {$nb_tw_track + 0.2}] 5
set index 6
foreach net {i1 i2 i3 i4} {
    port_label $net m3 $track_left [expr {$track($net) - 0.15}] [expr {$track_left + 0.3}] [expr {$track($net) + 0.15}] $index
    incr index
}

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
