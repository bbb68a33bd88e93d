# SIZES
# Finger widths are the schematic's W over nf, and MIM units are square.
set m1_size    {w 5.0  l 0.15 nf 3}
set m2_size    {w 3.75 l 0.15 nf 1}
set source_size {w 7.5 l 0.5 nf 3}
set mp0_size   {w 6.0  l 0.5  nf 2}
set mn0_size   {w 2.0  l 0.5  nf 2}
set mpr_size   {w 3.75 l 0.5  nf 1}
set m2r_size   {w 0.63 l 0.15 nf 1}
set mibp_size  {w 1.0  l 0.15 nf 1}
set mibn_size  {w 0.5  l 0.15 nf 1}
set switch_a_size {w 4.0 l 0.15 nf 1}
set switch_g_size {w 4.0 l 0.15 nf 1}
set switch_b_size {w 4.0 l 0.15 nf 6}
set hold_size  {w 0.42 l 8.0  nf 1}
set idle_size  {w 0.42 l 0.15 nf 1}

set rf_type    res_high_po_0p69
set rf_length  2.8
set rcr_type   res_high_po_0p69
set rcr_length 6.58
set r1_size    {w 6.0 l 4.0}
set r2_size    {w 1.5 l 4.0}
set rxr_size   {w 1.0 l 8.0}
set r2r_size   {w 1.0 l 32.0}
set r2r_segments 4

set cap_cg     5.0
set cap_b_unit 7.45
set cap_b_count 4
set bank_a_unit 5.11
set bank_a_count 2
set bank_g_unit 5.11
set bank_g_count 2
set bank_b_unit 8.5
set bank_b_count 4

# GRID
set pitch 1.0         ;# metal3 tracks
set spine_pitch 2.0   ;# metal4 spines, one track left empty between them
set track_width 0.4
set strap_width 0.26
set device_gap 1.2
set margin 1.0
set tap_overhang 0.5  ;# tap strips beyond the outer items of their row
set link_gap 0.45     ;# gate link from the outer stripe
set strap_join 0.0
set resistor_gap 1.2  ;# between neighbouring resistors

# Device cells are saved beside the build so that their contacts can be read back.
set root [pwd]
set work $root/build/layout
file mkdir $work $root/build/gds
file delete -force {*}[glob -nocomplain $work/*.mag]
cd $work

# DRAWING HELPERS
# Every coordinate is snapped to the 5 nm grid, and contact centres are snapped
# before their edges are taken, so that a contact never splits into slivers.
proc on_grid {value} { return [expr {round($value / 0.005) * 0.005}] }
proc fmt {value} { return [format %.3fum [on_grid $value]] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc via1 {x y} {
    set x [on_grid $x]; set y [on_grid $y]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    set x [on_grid $x]; set y [on_grid $y]
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    set x [on_grid $x]; set y [on_grid $y]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# DEVICE CELLS
proc device {cell type params} {
    load $cell
    set p [sky130::sky130_fd_pr__${type}_defaults]
    foreach {key value} $params { dict set p $key $value }
    dict set p guard 0
    sky130::sky130_fd_pr__${type}_draw $p
    save $cell
}

# Magic saves a cell without a magscale line, in units of 10 nm, when all of its
# shapes lie on that grid.
proc shapes {cell layer} {
    set found {}
    set current ""
    set unit 0.01
    set file [open $::work/$cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\S+) (\S+)} $line -> up down]} { set unit [expr {0.01 * $up / $down}] }
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            lappend found [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $unit}}]
        }
    }
    close $file
    return $found
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc size_of {cell} {
    set all {}
    foreach layer {metal1 metal3 metal4 ndiff pdiff poly nwell} {
        set all [concat $all [shapes $cell $layer]]
    }
    return [bounds $all]
}

# CHANNELS
# A channel is a band of horizontal metal3 tracks, one for each net it lists.
# Vertical metal2 straps drop from device contacts onto their net's track.
proc channel {name nets} {
    set ::channel_nets($name) $nets
    lappend ::channels $name
}

proc track_y {channel net} {
    set index -1
    foreach entry $::channel_nets($channel) {
        incr index
        if {$net in $entry} break
    }
    if {$net ni $entry} { error "net $net has no track in channel $channel" }
    return [expr {$::channel_top($channel) - $::margin - ($index + 0.5) * $::pitch}]
}

# A strap that lands within strap_join of another of its net joins that one on
# metal2, because two via2 cuts so close would break their spacing rule.
proc strap {net x y channel} {
    set x [on_grid $x]; set y [on_grid $y]
    set target [on_grid [track_y $channel $net]]
    via1 $x $y
    rect metal2 [expr {$x - $::strap_width / 2}] $y [expr {$x + $::strap_width / 2}] $target
    if {[info exists ::pins($channel,$net)]} {
        foreach other $::pins($channel,$net) {
            if {$other != $x && abs($other - $x) < $::strap_join} {
                rect metal2 $other [expr {$target - 0.19}] $x [expr {$target + 0.19}]
                return
            }
        }
    }
    via2 $x $target
    lappend ::pins($channel,$net) $x
}

# A MIM plate climbs on metal4 clear of the bottom plate, then drops to metal2,
# so that no metal4 enters a channel where the spines run. The landing keeps the
# 1.2 um that the kit asks between a bottom plate and other metal3.
proc plate_strap {net x y edge channel} {
    set x [on_grid $x]
    set pad [on_grid [expr {$edge + 1.5}]]
    rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$pad + 0.2}]
    via3 $x $pad
    rect metal3 [expr {$x - 0.25}] [expr {$pad - 0.25}] [expr {$x + 0.25}] [expr {$pad + 0.25}]
    set target [track_y $channel $net]
    via2 $x $pad
    rect metal2 [expr {$x - $::strap_width / 2}] $pad [expr {$x + $::strap_width / 2}] $target
    via2 $x $target
    lappend ::pins($channel,$net) $x
}

# PLACEMENT
# A mirrored instance is flipped about its own vertical axis, so the N side is
# drawn as the exact mirror image of the P side.
proc place {instance cell x y mirrored} {
    load $::build
    box values 0 0 0 0
    if {$mirrored} {
        getcell $cell h child 0 0 parent [fmt $x] [fmt $y]
    } else {
        getcell $cell child 0 0 parent [fmt $x] [fmt $y]
    }
}

proc row_channels {y} {
    set above ""
    set below ""
    foreach name $::channels {
        if {$::channel_bottom($name) >= $y} { set above $name }
        if {$::channel_top($name) <= $y && $below eq ""} { set below $name }
    }
    return [list $above $below]
}

# A MOS terminal list names each source-drain stripe from left to right in the
# cell's own frame, then the gate, each as {net u} or {net d}.
proc mos {instance cell x y mirrored stripes gate} {
    place $instance $cell $x $y $mirrored
    set sense [expr {$mirrored ? -1 : 1}]
    lassign [row_channels $y] above below
    set stripe_x {}
    set top_pads {}
    set bottom_pads {}
    set height 0
    foreach r [shapes $cell viali] {
        lassign $r x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2}]
        set cy [expr {($y1 + $y2) / 2}]
        if {abs($cy) < 1e-6} {
            lappend stripe_x $cx
            set height [expr {max($height, $y2)}]
        } elseif {$cy > 0} {
            lappend top_pads [list $cx $cy]
        } else {
            lappend bottom_pads [list $cx $cy]
        }
    }
    set stripe_x [lsort -real $stripe_x]
    if {[llength $stripe_x] != [llength $stripes]} {
        error "$instance has [llength $stripe_x] stripes, [llength $stripes] nets given"
    }

    # source and drain
    foreach sx $stripe_x terminal $stripes {
        lassign $terminal net direction
        set ax [expr {$x + $sense * $sx}]
        set reach [expr {max(0, $height - 0.28)}]
        if {$direction eq "u"} {
            strap $net $ax [expr {$y + $reach}] $above
        } else {
            strap $net $ax [expr {$y - $reach}] $below
        }
    }

    # gate
    # Pads above and below are joined by a metal1 link beside the outer stripe.
    set link [expr {[lindex $stripe_x end] + $::link_gap}]
    set ends {}
    foreach pads [list $top_pads $bottom_pads] {
        if {![llength $pads]} continue
        set py [lindex $pads 0 1]
        set px [lsort -real [lmap pad $pads {lindex $pad 0}]]
        rect metal1 [expr {$x + $sense * ([lindex $px 0] - 0.1)}] [expr {$y + $py - 0.115}] \
            [expr {$x + $sense * ($link + 0.13)}] [expr {$y + $py + 0.115}]
        lappend ends $py
    }
    set link_x [expr {$x + $sense * $link}]
    set high [expr {max([lindex $ends 0], [lindex $ends end])}]
    set low [expr {min([lindex $ends 0], [lindex $ends end])}]
    rect metal1 [expr {$link_x - 0.13}] [expr {$y + $low - 0.115}] [expr {$link_x + 0.13}] [expr {$y + $high + 0.115}]
    lassign $gate net direction
    if {$direction eq "u"} {
        strap $net $link_x [expr {$y + $high}] $above
    } else {
        strap $net $link_x [expr {$y + $low}] $below
    }
}

# A resistor's upper head goes to the channel above and its lower head below.
# The heads of a joined net are tied to each other on metal1 instead.
proc resistor {instance cell x y mirrored upper lower} {
    place $instance $cell $x $y $mirrored
    lassign [row_channels $y] above below
    set heads [shapes $cell metal1]
    set up [bounds [lmap r $heads {expr {[lindex $r 1] > 0 ? $r : [continue]}}]]
    set down [bounds [lmap r $heads {expr {[lindex $r 3] < 0 ? $r : [continue]}}]]
    foreach net [list $upper $lower] head [list $up $down] channel [list $above $below] {
        set head_y [on_grid [expr {$y + ([lindex $head 1] + [lindex $head 3]) / 2}]]
        if {$net ni $::joined && [other_side $net] ni $::joined} {
            strap $net $x $head_y $channel
        } elseif {[info exists ::heads($net)]} {
            rect metal1 [lindex $::heads($net) 0] [expr {$head_y - 0.15}] $x [expr {$head_y + 0.15}]
        } else {
            set ::heads($net) [list $x $head_y]
        }
    }
}

# A MIM unit's top plate goes to the channel above. Its bottom plate goes to the
# row's VSS rail, or where the row has none, to the channel above or below.
proc mim {instance cell x y mirrored net {bottom VSS} {direction d}} {
    place $instance $cell $x $y $mirrored
    set sense [expr {$mirrored ? -1 : 1}]
    lassign [row_channels $y] above below

    # top plate, from the uppermost unit's contact, clear of the bottom plate's via columns
    set contacts [shapes $cell mimcapcontact]
    set high [lindex [bounds $contacts] 3]
    set plate {1e9}
    foreach r $contacts {
        if {abs([lindex $r 3] - $high) < 1e-6 && [lindex $r 0] < [lindex $plate 0]} { set plate $r }
    }
    set tx [expr {$x + $sense * ([lindex $plate 0] + [lindex $plate 2]) / 2}]
    lassign [bounds [shapes $cell metal3]] x1 y1 x2 y2
    plate_strap $net $tx [expr {$y + [lindex $plate 3] - 0.3}] [expr {$y + $y2}] $above
    if {[info exists ::rail_top($::current_row)]} {
        rect metal3 [expr {$x + $sense * $x1}] [expr {$y + $y1 + 0.5}] [expr {$x + $sense * $x2}] $::rail_top($::current_row)
        return
    }

    # elsewhere the bottom plate leaves on metal2 beside the unit
    set channel [expr {$direction eq "u" ? $above : $below}]
    set bx [on_grid [expr {$x + $sense * ($x2 + 1.0)}]]
    set by [on_grid [expr {$direction eq "u" ? $y + $y2 - 1.0 : $y + $y1 + 1.0}]]
    rect metal3 [expr {$x + $sense * ($x2 - 0.5)}] [expr {$by - 0.5}] [expr {$bx + $sense * 0.4}] [expr {$by + 0.5}]
    via2 $bx $by
    set target [on_grid [track_y $channel $bottom]]
    rect metal2 [expr {$bx - $::strap_width / 2}] $by [expr {$bx + $::strap_width / 2}] $target
    via2 $bx $target
    lappend ::pins($channel,$bottom) $bx
}

# A riser joins a net's tracks in the channels above and below its row on metal2,
# so that the net needs no spine.
proc riser {x y net} {
    set x [on_grid $x]
    lassign [row_channels $y] above below
    set top [on_grid [track_y $above $net]]
    set bottom [on_grid [track_y $below $net]]
    via2 $x $top
    via2 $x $bottom
    rect metal2 [expr {$x - $::strap_width / 2}] $bottom [expr {$x + $::strap_width / 2}] $top
    lappend ::pins($above,$net) $x
    lappend ::pins($below,$net) $x
    lappend ::risen $net
}

# ROWS
# Items of a row are {kind instance cell mirrored terminals...}. Side items are
# listed for the P side from the centre outwards, and the N side is their mirror.
set side_nets {TANKP TANKN INTP INTN GP GN S1P S1N S2P S2N KAP KAN KGP KGN KBP KBN}

proc other_side {name} {
    foreach {p n} $::side_nets {
        if {$name eq $p} { return $n }
        if {$name eq $n} { return $p }
    }
    return $name
}

proc mirror_pin {pin} {
    return [lreplace $pin 0 0 [other_side [lindex $pin 0]]]
}

proc mirror_item {item} {
    lassign $item kind instance cell mirrored
    set terminals [lrange $item 4 end]
    regsub {P([0-9]*)$} $instance {N\1} renamed
    set result [list $kind $renamed $cell [expr {!$mirrored}]]
    if {$kind eq "mos"} {
        lassign $terminals stripes gate
        lappend result [lmap pin $stripes {mirror_pin $pin}] [mirror_pin $gate]
    } else {
        lappend result {*}[lmap terminal $terminals {other_side $terminal}]
    }
    return $result
}

# The larger MIM capacitors are rows of equal units, named NAME1, NAME2 and so on.
proc units {name cell count mirrored args} {
    set items {}
    for {set i 1} {$i <= $count} {incr i} {
        regsub {P$} $name "P$i" unit
        lappend items [list mim $unit $cell $mirrored {*}$args]
    }
    return $items
}

# A long resistor is a chain of equal segments in series, which LVS merges. The
# first segment takes FROM on its upper head, or on its lower head with first d.
# In a joined chain, neighbouring segments are tied head to head, and the nets
# between them need no track.
proc chain {name cell count from to {first u} {joined 0}} {
    set items {}
    set previous $from
    for {set i 1} {$i <= $count} {incr i} {
        set next [expr {$i == $count ? $to : "${name}_$i"}]
        if {$joined && $i < $count} { lappend ::joined $next }
        if {($i % 2) == ($first eq "u")} {
            lappend items [list res ${name}_$i $cell 0 $previous $next]
        } else {
            lappend items [list res ${name}_$i $cell 0 $next $previous]
        }
        set previous $next
    }
    return $items
}

proc item_width {item} {
    if {[lindex $item 0] eq "riser"} { return 0.6 }
    lassign [size_of [lindex $item 2]] x1 y1 x2 y2
    set extra [expr {[lindex $item 0] eq "mos" ? 0.7 : 0}]
    if {[lindex $item 0] eq "mim" && [llength $item] > 5} { set extra 0.8 }
    if {[lindex $item 0] eq "res"} { set extra [expr {($::resistor_gap - $::device_gap) / 2}] }
    return [expr {$x2 - $x1 + 2 * $extra}]
}

proc item_height {item} {
    if {[lindex $item 0] eq "riser"} { return 0 }
    lassign [size_of [lindex $item 2]] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

proc row {name tap centre {sides {}} {left {}} {right {}}} {
    lappend ::rows $name
    set ::row_tap($name) $tap
    set total 0
    foreach item $centre { set total [expr {$total + [item_width $item] + $::device_gap}] }
    set x [expr {-($total - $::device_gap) / 2}]
    set placed {}
    foreach item $centre {
        set w [item_width $item]
        lappend placed [list [expr {$x + $w / 2}] $item]
        set x [expr {$x + $w + $::device_gap}]
    }
    set edge [expr {$x - $::device_gap}]
    foreach item $sides {
        set w [item_width $item]
        set cx [expr {$edge + $::device_gap + $w / 2}]
        lappend placed [list [expr {-$cx}] $item] [list $cx [mirror_item $item]]
        set edge [expr {$edge + $::device_gap + $w}]
    }
    set right_edge $edge
    set left_edge [expr {-$edge}]
    if {![llength $sides]} { set left_edge [expr {-($total - $::device_gap) / 2}] }
    foreach item [lreverse $left] {
        set w [item_width $item]
        lappend placed [list [expr {$left_edge - $::device_gap - $w / 2}] $item]
        set left_edge [expr {$left_edge - $::device_gap - $w}]
    }
    foreach item $right {
        set w [item_width $item]
        lappend placed [list [expr {$right_edge + $::device_gap + $w / 2}] $item]
        set right_edge [expr {$right_edge + $::device_gap + $w}]
    }
    set ::row_items($name) $placed
    set ::row_span($name) [list $left_edge $right_edge]
    set height 0
    foreach entry $placed { set height [expr {max($height, [item_height [lindex $entry 1]])}] }
    set ::row_height($name) $height
}

# STACKING
# Channels and rows alternate from the top. A p-tap strip runs under each NMOS
# row and an n-tap strip over each PMOS row, and straps cross them on metal2.
proc stack {order} {
    set y 0
    foreach name $order {
        if {[info exists ::channel_nets($name)]} {
            set ::channel_top($name) $y
            set y [expr {$y - 2 * $::margin - [llength $::channel_nets($name)] * $::pitch}]
            set ::channel_bottom($name) $y
        } else {
            set above [dict get {n 1.6 p 0.4 rail 1.2} $::row_tap($name)]
            if {"mim" in [lmap entry $::row_items($name) {lindex $entry 1 0}]} { set above [expr {max($above, 1.2)}] }
            set below [expr {$::row_tap($name) eq "p" ? 1.6 : 0.4}]
            set ::row_y($name) [on_grid [expr {$y - $above - $::row_height($name) / 2}]]
            set y [expr {$y - $above - $::row_height($name) - $below}]
            if {$::row_tap($name) eq "rail"} {
                set ::rail_top($name) [expr {$y - $::margin}]
                set y [expr {$y - 2 * $::margin - 1.0}]
            }
            set ::row_bottom($name) $y
        }
    }
}

# A row can set its transistors against its top or bottom edge, which shortens
# the straps to the channel on that side.
proc align {name edge} { set ::row_align($name) $edge }

proc aligned {name cell y} {
    if {![info exists ::row_align($name)]} { return $y }
    lassign [size_of $cell] x1 y1 x2 y2
    set half [expr {$::row_height($name) / 2}]
    if {$::row_align($name) eq "top"} { return [on_grid [expr {$y + $half - $y2}]] }
    return [on_grid [expr {$y - $half - $y1}]]
}

proc draw_row {name} {
    set ::current_row $name
    set y $::row_y($name)
    foreach entry $::row_items($name) {
        lassign $entry x item
        lassign $item kind instance cell mirrored
        set terminals [lrange $item 4 end]
        switch $kind {
            mos { mos $instance $cell $x [aligned $name $cell $y] $mirrored {*}$terminals }
            res { resistor $instance $cell $x $y $mirrored {*}$terminals }
            mim { mim $instance $cell $x $y $mirrored {*}$terminals }
            riser { riser $x $y {*}$terminals }
        }
    }
}

# Each tap strip is tied at both ends, to VSS or, in an n-well, to VDD.
proc draw_tap {name} {
    set tap $::row_tap($name)
    if {$tap ni {n p}} return
    lassign $::row_span($name) x1 x2
    set x1 [expr {$x1 - $::tap_overhang}]
    set x2 [expr {$x2 + $::tap_overhang}]
    set half [expr {$::row_height($name) / 2}]
    lassign [row_channels $::row_y($name)] above below
    if {$tap eq "n"} {
        set y [expr {$::row_y($name) + $half + 0.9}]
        rect nsubdiff [expr {$x1 - 0.13}] [expr {$y - 0.3}] [expr {$x2 + 0.13}] [expr {$y + 0.3}]
        rect nsubdiffcont $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        rect nwell [expr {$x1 - 0.5}] [expr {$::row_y($name) - $half - 0.3}] [expr {$x2 + 0.5}] [expr {$y + 0.6}]
        set net VDD
        set channel $above
    } else {
        set y [expr {$::row_y($name) - $half - 0.9}]
        rect psubdiff [expr {$x1 - 0.13}] [expr {$y - 0.3}] [expr {$x2 + 0.13}] [expr {$y + 0.3}]
        rect psubdiffcont $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        set net VSS
        set channel $below
    }
    rect locali [expr {$x1 - 0.08}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
    foreach x [list [expr {$x1 + 0.3}] [expr {$x2 - 0.3}]] {
        rect locali [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
        rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        strap $net $x $y $channel
    }
}

# TRACKS AND SPINES
# A net that reaches more than one channel, and has no riser, gets metal4 spines,
# on the left for the P side, on the right for the N side, and on both sides for
# shared nets. Nets that stay above the MIM rows keep their spines beside the
# devices, and the others go outside the MIM rows. Every track is given the length
# of its mirror image. In a cell begun as not symmetric, only the side nets keep
# that rule, and a shared net has one spine, on the left.
proc route {} {
    set near 1e9
    set far 1e9
    foreach name $::rows {
        lassign $::row_span($name) x1 x2
        set far [expr {min($far, -$x2, $x1)}]
        if {$::row_tap($name) in {n p}} { set near [expr {min($near, -$x2, $x1)}] }
    }
    set near [expr {$near - 1.5}]
    set far [expr {$far - 1.5}]
    set rail_level -1e9
    foreach name [array names ::rail_top] {
        set rail_level [expr {max($rail_level, $::row_y($name) + $::row_height($name) / 2)}]
    }

    # spines
    set reach [dict create]
    foreach key [array names ::pins] {
        lassign [split $key ,] channel net
        dict lappend reach $net $channel
    }
    dict lappend reach VSS rail
    set n_side [lmap {p n} $::side_nets {set n}]
    set spined {}
    set slot(near) 0
    set slot(far) 0
    foreach net [lsort [dict keys $reach]] {
        set channels [dict get $reach $net]
        if {[llength $channels] < 2 || $net in $n_side || $net in $::risen} continue
        set zone($net) near
        foreach channel $channels {
            if {$channel eq "rail" || $::channel_top($channel) < $rail_level} { set zone($net) far }
        }
        incr slot($zone($net))
        lappend spined $net
    }
    set far [expr {min($far, $near - $slot(near) * $::spine_pitch)}]
    set slot(near) 0
    set slot(far) 0
    foreach net $spined {
        set x [expr {[set $zone($net)] - $slot($zone($net)) * $::spine_pitch}]
        incr slot($zone($net))
        set partner [other_side $net]
        if {$partner eq $net && $::symmetric} {
            set spine($net) [list $x [expr {-$x}]]
        } elseif {$partner eq $net} {
            set spine($net) [list $x]
        } else {
            set spine($net) [list $x]
            set spine($partner) [list [expr {-$x}]]
        }
    }

    # tracks
    foreach key [array names ::pins] {
        lassign [split $key ,] channel net
        set partner [other_side $net]
        set xs $::pins($key)
        if {$partner ne $net || $::symmetric} {
            lappend xs {*}[lmap x $::pins($channel,$partner) {expr {-$x}}]
        }
        if {[info exists spine($net)]} {
            lappend xs {*}$spine($net)
            if {$partner ne $net || $::symmetric} { lappend xs {*}[lmap x $spine($partner) {expr {-$x}}] }
        }
        set y [track_y $channel $net]
        set half [expr {$::track_width / 2}]
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.25, $left + 0.7)}]
        rect metal3 $left [expr {$y - $half}] $right [expr {$y + $half}]
        if {[info exists spine($net)]} {
            lappend levels($net) $y
            foreach x $spine($net) { via3 $x $y }
        }
    }

    # VSS rails under the MIM rows
    foreach name [array names ::rail_top] {
        set top $::rail_top($name)
        lassign $spine(VSS) x1 x2
        rect metal3 [expr {$x1 - 0.25}] [expr {$top - 1.0}] [expr {$x2 + 0.25}] $top
        lappend levels(VSS) [expr {$top - 0.5}]
        foreach x $spine(VSS) { via3 $x [expr {$top - 0.5}] }
    }

    foreach net [array names levels] {
        foreach x $spine($net) {
            rect metal4 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$levels($net)] \
                [expr {$x + 0.2}] [tcl::mathfunc::max {*}$levels($net)]
        }
    }
}

# CELL FLOW
# Each cell starts from empty channels and rows, and is written flat. The device
# cells alone break the tap and metal area rules that the wiring around them meets.
proc begin_cell {name {symmetric 1}} {
    set ::symmetric $symmetric
    set ::channels {}
    set ::rows {}
    set ::risen {}
    set ::joined {}
    foreach table {channel_nets channel_top channel_bottom pins row_tap row_items row_span
                   row_height row_y row_bottom rail_top heads row_align} {
        array unset ::$table
    }
    set ::top $name
    set ::build ${name}_placed
}

proc net_label {net channel {index ""}} {
    set xs $::pins($channel,$net)
    set x [lindex [lsort -real $xs] 0]
    set y [track_y $channel $net]
    box values [fmt [expr {$x - 0.15}]] [fmt [expr {$y - 0.15}]] [fmt [expr {$x + 0.15}]] [fmt [expr {$y + 0.15}]]
    label $net c metal3
    if {$index ne ""} { port make $index }
}

proc finish_cell {order ports labels} {
    stack $order
    foreach name $::rows { draw_row $name; draw_tap $name }
    route
    select top cell
    flatten $::top
    load $::top

    set index 1
    foreach {net channel} $ports {
        net_label $net $channel $index
        incr index
    }
    foreach {net channel} $labels { net_label $net $channel }

    select top cell
    drc style drc(full)
    drc check
    drc catchup
    puts "DRC errors in $::top: [drc listall count total]"

    # Write the GDS from the saved cell. Written straight after the flattening,
    # the GDS lost the precision-resistor implant (86/20) of some res_high_po devices.
    save $::top
    flush $::top
    gds write $::root/build/gds/$::top.gds
}

# RESONATOR
begin_cell resonator

device resonator_m1 nfet_01v8_lvt $m1_size
device resonator_m1_dummy nfet_01v8_lvt [dict replace $m1_size nf 1]
device resonator_m2 nfet_01v8_lvt $m2_size
device resonator_m2_dummy nfet_01v8_lvt [dict replace $m2_size nf 1]
device resonator_source pfet_01v8 $source_size
device resonator_source_dummy pfet_01v8 [dict replace $source_size nf 1]
device resonator_mp0 pfet_01v8 $mp0_size
device resonator_mn0 nfet_01v8_lvt $mn0_size
device resonator_mpr pfet_01v8 $mpr_size
device resonator_m2r nfet_01v8_lvt $m2r_size
device resonator_mibp pfet_01v8 $mibp_size
device resonator_mibn nfet_01v8 $mibn_size
device resonator_switch_a nfet_01v8 $switch_a_size
device resonator_switch_g nfet_01v8 $switch_g_size
device resonator_switch_b nfet_01v8 $switch_b_size
device resonator_idle nfet_01v8 $idle_size
device resonator_hold pfet_01v8 $hold_size
device resonator_rf $rf_type [list l $rf_length]
device resonator_rcr $rcr_type [list l $rcr_length]
device resonator_r1 res_generic_po $r1_size
device resonator_r2 res_generic_po $r2_size
device resonator_rxr res_generic_po $rxr_size
device resonator_r2r res_generic_po [dict replace $r2r_size l [expr {[dict get $r2r_size l] / $r2r_segments}]]
device resonator_cap_cg cap_mim_m3_1 [list w $cap_cg l $cap_cg]
device resonator_cap_b cap_mim_m3_1 [list w $cap_b_unit l $cap_b_unit]
device resonator_bank_a cap_mim_m3_1 [list w $bank_a_unit l $bank_a_unit]
device resonator_bank_g cap_mim_m3_1 [list w $bank_g_unit l $bank_g_unit]
device resonator_bank_b cap_mim_m3_1 [list w $bank_b_unit l $bank_b_unit]
load $build

# channels, top to bottom, each listing its tracks from the top
# An empty track (-) keeps a tank, B, gate or bias track away from its neighbours,
# and the two sides' plates of a bank share a track, since one lies left of the
# centre and the other right. VCG and PBIAS run the full width, so their spacing
# sets much of the bias settling time at wake-up.
channel top {BAND BANDB - VCG - PBIAS - VDD}
channel drain {{KGP KGN} {KAP KAN} - TANKN - TANKP}
channel source2 {VCG S2P S2N VSS BANDB {KGP KGN} - GP - GN}
channel intp {S1P S1N VSS - INTP - INTN}
channel kb {BANDB BAND VSS - VCG - {KBP KBN}}
channel plate {XR R2R_2 S2R VSS - VCG}
channel tail {VSS IREP R2R_1 R2R_3 IGYR - PBIAS - BANDB BAND}

# PMOS sources, ABBA with dummies, beside their mirror and the band inverter, and
# the idle-plate holds of the switched banks
# Only the tank and hold drains leave downwards, so that the bias nets stay off the
# tank's channel. A source's gate link runs beside a VDD stripe rather than a tank stripe.
row sources n {
    {mos MP0 resonator_mp0 0 {{VDD u} {PBIAS u} {VDD u}} {PBIAS u}}
    {mos DPL resonator_source_dummy 0 {{VDD u} {VDD u}} {VDD u}}
    {mos MPPA resonator_source 0 {{TANKP d} {VDD u} {TANKP d} {VDD u}} {PBIAS u}}
    {mos MPNA resonator_source 0 {{TANKN d} {VDD u} {TANKN d} {VDD u}} {PBIAS u}}
    {mos MPNB resonator_source 1 {{TANKN d} {VDD u} {TANKN d} {VDD u}} {PBIAS u}}
    {mos MPPB resonator_source 1 {{TANKP d} {VDD u} {TANKP d} {VDD u}} {PBIAS u}}
    {mos DPR resonator_source_dummy 1 {{VDD u} {VDD u}} {VDD u}}
    {mos MPR resonator_mpr 0 {{VDD u} {VCG u}} {PBIAS u}}
    {mos MIBP resonator_mibp 0 {{VDD u} {BANDB u}} {BAND u}}
} {
    {mos MDAP resonator_hold 0 {{VDD u} {KAP d}} {BANDB u}}
    {mos MDGP resonator_hold 0 {{VDD u} {KGP d}} {BANDB u}}
}

# common-gate M2, ABBA with dummies
# RF and the tank's switched bank sit beside M2, so that the tank node and the
# bank's floating plate each stay on one track. The riser brings the gate
# bank's plate up to its hold without a spine.
row common_gate p {
    {mos D2L resonator_m2_dummy 0 {{VSS d} {VSS d}} {VSS d}}
    {mos M2PA resonator_m2 0 {{TANKP u} {S2P d}} {VCG d}}
    {mos M2NA resonator_m2 0 {{TANKN u} {S2N d}} {VCG d}}
    {mos M2NB resonator_m2 1 {{TANKN u} {S2N d}} {VCG d}}
    {mos M2PB resonator_m2 1 {{TANKP u} {S2P d}} {VCG d}}
    {mos D2R resonator_m2_dummy 1 {{VSS d} {VSS d}} {VSS d}}
} [concat \
    {{res RFP resonator_rf 0 TANKP GP}} \
    [units CKAP resonator_bank_a $bank_a_count 1 TANKP KAP u] \
    {{riser RKGP {} 0 KGP}} \
    {{mos MSAP resonator_switch_a 0 {{KAP u} {VSS d}} {BANDB d}}}]

# common-source M1, ABBA with dummies, beside the gate node's bank and R2
# A gate link runs beside a source stripe rather than a B stripe.
row common_source p {
    {mos D1L resonator_m1_dummy 0 {{VSS d} {VSS d}} {VSS d}}
    {mos M1PA resonator_m1 0 {{INTP d} {S1P d} {INTP d} {S1P d}} {GP u}}
    {mos M1NA resonator_m1 0 {{INTN d} {S1N d} {INTN d} {S1N d}} {GN u}}
    {mos M1NB resonator_m1 1 {{INTN d} {S1N d} {INTN d} {S1N d}} {GN u}}
    {mos M1PB resonator_m1 1 {{INTP d} {S1P d} {INTP d} {S1P d}} {GP u}}
    {mos D1R resonator_m1_dummy 1 {{VSS d} {VSS d}} {VSS d}}
} [concat \
    {{res R2P resonator_r2 0 S2P INTP}} \
    [units CKGP resonator_bank_g $bank_g_count 1 GP KGP u] \
    {{mos MSGP resonator_switch_g 0 {{KGP u} {VSS d}} {BANDB u}}}]

# R1, and the B node's switch and MIM right under M1
row b_nodes p {
    {res R1P resonator_r1 0 S1P VSS}
    {res R1N resonator_r1 1 S1N VSS}
} [concat \
    {{mos MSBP resonator_switch_b 0 {{KBP d} {INTP u} {KBP d} {INTP u} {KBP d} {INTP u} {KBP d}} {BANDB d}}} \
    {{mos MDBP resonator_idle 0 {{KBP d} {VSS d}} {BAND d}}} \
    [units CBP resonator_cap_b $cap_b_count 0 INTP VSS d]]

# switched B bank
row b_banks rail {} [units CKBP resonator_bank_b $bank_b_count 0 KBP]

# bias resistors, the VCG replica and its MIM, the bias mirror and the band inverter
# R2R is drawn as a chain to keep the row short.
set r2r_row [concat {{res RXR resonator_rxr 0 XR IREP}} [chain R2R resonator_r2r $r2r_segments XR S2R]]
lappend r2r_row {mos M2R resonator_m2r 0 {{VCG u} {S2R u}} {VCG u}}
lappend r2r_row {mim CCG resonator_cap_cg 0 VCG VSS d}
lappend r2r_row {res RCR resonator_rcr 0 VSS IREP}
lappend r2r_row {mos MN0 resonator_mn0 0 {{VSS d} {IGYR d} {VSS d}} {IGYR d}}
lappend r2r_row {mos MN1 resonator_mn0 0 {{VSS d} {PBIAS d} {VSS d}} {IGYR d}}
lappend r2r_row {mos MIBN resonator_mibn 0 {{VSS d} {BANDB d}} {BAND d}}
row resistors p $r2r_row

# ports, then inner labels
# XR is probed by the wake bench, and LVS merges the resistors on either side of
# it, so the extracted net keeps its name only through a label.
finish_cell {top sources drain common_gate source2 common_source intp
             b_nodes kb b_banks plate resistors tail} {
    VDD top VSS source2 TANKP drain TANKN drain INTP intp INTN intp
    IGYR tail IREP tail BAND top PBIAS top VCG source2
} {
    XR plate
}

# NEGGM
begin_cell neggm 0

# The tap strips reach further out, so that their straps clear the head of a
# resistor at the end of a row. The resistor chains are packed closer than the
# devices, to keep the gate nodes short. The gate links stand further off the
# outer stripe, which takes some of the pair's gate-to-tail coupling away.
set tap_overhang 1.0
set resistor_gap 0.7
set link_gap 0.75
set strap_join 0.6

# The pair, the returns, the tail and the steering pair are split in halves for
# common-centroid rows. Each resistor chain keeps the schematic's total length.
set pair_size     {w 2.0  l 0.15 nf 2}
set return_size   {w 3.0  l 0.5  nf 2}
set tail_size     {w 4.0  l 0.5  nf 3}
set steer_size    {w 4.0  l 0.5  nf 4}
set follower_size {w 4.0  l 0.5  nf 1}
set replica_size  {w 4.8  l 0.5  nf 1}
set sink_size     {w 2.4  l 0.5  nf 1}
set mirror_size   {w 4.0  l 0.5  nf 1}
set source_size   {w 4.0  l 0.5  nf 3}
set load_size     {w 2.0  l 0.5  nf 1}
set cross_size    {w 1.2  l 0.5  nf 1}
set unit_size     {w 1.0  l 0.5  nf 1}
set small_size    {w 2.0  l 0.5  nf 1}
set bias_size     {w 3.75 l 0.5  nf 1}
set m1r_size      {w 0.42 l 0.15 nf 1}

set rba_segments 3
set rba_length [expr {28.0 / $rba_segments}]

set cap_cc 7.0
set cap_vb 4.0

device neggm_pair nfet_01v8_lvt $pair_size
device neggm_pair_dummy nfet_01v8_lvt [dict replace $pair_size nf 1]
device neggm_return pfet_01v8 $return_size
device neggm_return_dummy pfet_01v8 [dict replace $return_size nf 1]
device neggm_tail nfet_01v8_lvt $tail_size
device neggm_steer pfet_01v8_lvt $steer_size
device neggm_steer_dummy pfet_01v8_lvt [dict replace $steer_size nf 1]
device neggm_follower nfet_01v8_lvt $follower_size
device neggm_replica nfet_01v8_lvt $replica_size
device neggm_sink nfet_01v8_lvt $sink_size
device neggm_nmirror nfet_01v8_lvt $mirror_size
device neggm_pmirror pfet_01v8 $mirror_size
device neggm_source pfet_01v8 $source_size
device neggm_load nfet_01v8_lvt $load_size
device neggm_cross nfet_01v8_lvt $cross_size
device neggm_nunit nfet_01v8_lvt $unit_size
device neggm_punit pfet_01v8 $unit_size
device neggm_psmall pfet_01v8 $small_size
device neggm_amp pfet_01v8_lvt $mirror_size
device neggm_bias pfet_01v8 $bias_size
device neggm_m1r nfet_01v8_lvt $m1r_size
device neggm_rba res_high_po_0p35 [list l $rba_length]
device neggm_cap_cc cap_mim_m3_1 [list w $cap_cc l $cap_cc]
device neggm_cap_vb cap_mim_m3_1 [list w $cap_vb l $cap_vb]
load $build

set side_nets {TANKP TANKN GA GB}
for {set i 1} {$i < $rba_segments} {incr i} { lappend side_nets RBA_$i RBB_$i }

# channels, top to bottom, each listing its tracks from the top
# The tank channel holds the tank tracks alone, and the gate nodes stay in the
# channel under the pair, so that neither needs a spine. TAIL runs above the gate
# tracks, so that the pair's tail straps stop short of them.
channel top {VDD - PCAS}
channel tank {TANKN - TANKP}
channel gates {VSS TAIL - GA - GB}
channel detect {VDD VSS VDET VREF VBN NC PCAS}
channel bias {INEG VSS VBN VDET VREF NF PIB OA OB - NC IFIX PBIAS VDD}
channel steer {ES AS VSS}

# returns, ABBA with dummies, beside their reference
row returns n {
    {mos DRL neggm_return_dummy 0 {{VDD u} {VDD u}} {VDD u}}
    {mos MRPA neggm_return 0 {{VDD u} {TANKP d} {VDD u}} {PCAS u}}
    {mos MRNA neggm_return 0 {{VDD u} {TANKN d} {VDD u}} {PCAS u}}
    {mos MRNB neggm_return 1 {{VDD u} {TANKN d} {VDD u}} {PCAS u}}
    {mos MRPB neggm_return 1 {{VDD u} {TANKP d} {VDD u}} {PCAS u}}
    {mos DRR neggm_return_dummy 1 {{VDD u} {VDD u}} {VDD u}}
} {} {
    {mos MPC neggm_pmirror 0 {{VDD u} {PCAS u}} {PCAS u}}
}

# cross-coupled pair, ABBA with dummies, between its coupling MIMs
row pair p {
    {mos DPL neggm_pair_dummy 0 {{VSS d} {VSS d}} {VSS d}}
    {mos MPAA neggm_pair 0 {{TAIL d} {TANKP u} {TAIL d}} {GA d}}
    {mos MPBA neggm_pair 0 {{TAIL d} {TANKN u} {TAIL d}} {GB d}}
    {mos MPBB neggm_pair 1 {{TAIL d} {TANKN u} {TAIL d}} {GB d}}
    {mos MPAB neggm_pair 1 {{TAIL d} {TANKP u} {TAIL d}} {GA d}}
    {mos DPR neggm_pair_dummy 1 {{VSS d} {VSS d}} {VSS d}}
} {
    {mim CCA neggm_cap_cc 0 TANKN GA d}
}

# pair and followers against the gate channel
align pair bottom

# detector followers about their replica, then the tail halves and the gate bias
# resistors
# The tail half is mirrored to keep its straps off the CCA plate strap.
row detector p {
    {mos DDL neggm_follower 0 {{VSS d} {VSS d}} {VSS d}}
    {mos MDP neggm_follower 0 {{VDD d} {VDET d}} {GA u}}
    {mos MDR neggm_replica 0 {{VDD d} {VREF d}} {VBN d}}
    {mos MDN neggm_follower 1 {{VDD d} {VDET d}} {GB u}}
    {mos DDR neggm_follower 1 {{VSS d} {VSS d}} {VSS d}}
} [concat \
    {{mos MTA neggm_tail 1 {{TAIL u} {VSS d} {TAIL u} {VSS d}} {NC d}}} \
    [chain RBA neggm_rba $rba_segments VBN GA d 1]]

align detector top

# current mirrors, the preamplifier's loads and the VBN MIM
row mirrors p {
    {mim CVB neggm_cap_vb 0 VBN VSS d}
    {mos M1R neggm_m1r 0 {{VBN u} {VSS d}} {VBN u}}
    {riser RVB {} 0 VBN}
    {mos MD0 neggm_nmirror 0 {{INEG d} {VSS d}} {INEG d}}
    {mos MXI neggm_nunit 0 {{PIB d} {VSS d}} {INEG d}}
    {mos MNC neggm_nmirror 0 {{NC u} {VSS d}} {NC u}}
    {mos MNP neggm_nmirror 0 {{PCAS u} {VSS d}} {NC u}}
    {riser RNC {} 0 NC}
    {mos MDS neggm_sink 0 {{VDET u} {VSS d}} {NF d}}
    {riser RVDET {} 0 VDET}
    {mos MNF neggm_nmirror 0 {{NF d} {VSS d}} {NF d}}
    {mos MRS neggm_sink 0 {{VREF u} {VSS d}} {NF d}}
    {riser RVREF {} 0 VREF}
    {mos MLA neggm_load 0 {{OA d} {VSS d}} {OA d}}
    {mos MXA neggm_cross 0 {{OA d} {VSS d}} {OB d}}
    {mos MXB neggm_cross 1 {{OB d} {VSS d}} {OA d}}
    {mos MLB neggm_load 1 {{OB d} {VSS d}} {OB d}}
}

# steering pair, ABBA with dummies, between the preamplifier and the IFIX mirror
row steering n {
    {mos DEL neggm_steer_dummy 0 {{VDD u} {VDD u}} {VDD u}}
    {mos ME1A neggm_steer 0 {{NC u} {ES d} {NC u} {ES d} {NC u}} {OB u}}
    {mos ME2A neggm_steer 0 {{VSS d} {ES d} {VSS d} {ES d} {VSS d}} {OA u}}
    {mos ME2B neggm_steer 1 {{VSS d} {ES d} {VSS d} {ES d} {VSS d}} {OA u}}
    {mos ME1B neggm_steer 1 {{NC u} {ES d} {NC u} {ES d} {NC u}} {OB u}}
    {mos DER neggm_steer_dummy 1 {{VDD u} {VDD u}} {VDD u}}
} {} {
    {mos MPK neggm_bias 0 {{VDD u} {VBN u}} {PBIAS u}}
    {mos MPI neggm_punit 0 {{VDD u} {PIB u}} {PIB u}}
    {mos MESI neggm_psmall 0 {{VDD u} {ES d}} {PIB u}}
    {mos MES neggm_source 0 {{VDD u} {ES d} {VDD u} {ES d}} {IFIX u}}
} {
    {mos MAS neggm_psmall 0 {{VDD u} {AS d}} {IFIX u}}
    {mos MA1 neggm_amp 0 {{AS d} {OA u}} {VDET u}}
    {mos MA2 neggm_amp 1 {{AS d} {OB u}} {VREF u}}
    {mos MPF neggm_pmirror 0 {{VDD u} {IFIX u}} {IFIX u}}
    {mos MXN neggm_pmirror 0 {{VDD u} {NF u}} {IFIX u}}
}

finish_cell {top returns tank pair gates detector detect mirrors bias steering steer} {
    VDD top VSS gates TANKP tank TANKN tank INEG bias IFIX bias PCAS top PBIAS bias
} {}

quit -noprompt
