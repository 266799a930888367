# rake_core: rows of kit devices, each row between two routing channels of its own.
# Run from the project root after layout/rake_core_plan.py has written the plan:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/rake_core.tcl

set build build/layout
set celldir [file normalize $build/cells]

# internal units of 5 nm
proc um {value} { return [expr {int(round($value * 200))}] }

set rule [dict create \
    gap [um 2.0] margin [um 1.0] channel_gap [um 1.0] \
    track_w [um 0.4] supply_w [um 2.0] track_space [um 0.5] \
    span_end 60 span_gap [um 0.5] \
    trunk_w [um 0.4] trunk_pitch [um 0.8] cap_keepout [um 1.0]]

proc r {key} { return [dict get $::rule $key] }

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# geometry of generated cells

proc mag_rects {path layers} {
    set rects {}
    set keep 0
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            set keep [expr {$layers eq "*" ? $layer ni {checkpaint properties labels end} : $layer in $layers}]
        } elseif {$keep && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $x1 $y1 $x2 $y2]
        }
    }
    close $file
    return $rects
}

proc bbox_of {rects} {
    lassign [lindex $rects 0] bx1 by1 bx2 by2
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set bx1 [expr {min($bx1, $x1)}]
        set by1 [expr {min($by1, $y1)}]
        set bx2 [expr {max($bx2, $x2)}]
        set by2 [expr {max($by2, $y2)}]
    }
    return [list $bx1 $by1 $bx2 $by2]
}

# bounding boxes of groups of touching rectangles
proc components {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} { set parent($i) $i }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$ax2 < $bx1 || $bx2 < $ax1 || $ay2 < $by1 || $by2 < $ay1} continue
            set a $i
            while {$parent($a) != $a} { set a $parent($a) }
            set b $j
            while {$parent($b) != $b} { set b $parent($b) }
            if {$a != $b} { set parent($b) $a }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set a $i
        while {$parent($a) != $a} { set a $parent($a) }
        dict lappend groups $a [lindex $rects $i]
    }
    set boxes {}
    dict for {root members} $groups { lappend boxes [bbox_of $members] }
    return [lsort -integer -index 0 $boxes]
}

proc make_cell {gencell params} {
    global made celldir
    set key [list $gencell $params]
    if {[dict exists $made $key]} { return [dict get $made $key] }
    set name [magic::gencell_makecell $gencell {*}$params]
    if {[cellname list exists $name] eq "0"} { error "the kit generator gave no cell for $gencell $params" }
    cellname filepath $name $celldir
    writeall force $name
    set path $celldir/$name.mag
    set geometry [dict create name $name \
        fixed [cellname list property $name FIXED_BBOX] \
        bbox [bbox_of [mag_rects $path *]] \
        m1 [components [mag_rects $path {metal1 viali}]] \
        m4 [components [mag_rects $path {metal4 via3 mimcapcontact}]]]
    dict set made $key $geometry
    return $geometry
}

# the ring's bottom side carries metal 1 from the generator (viagb)
proc ring_bottom {geometry} {
    lassign [dict get $geometry fixed] fx1 fy1 fx2 fy2
    foreach box [dict get $geometry m1] {
        lassign $box x1 y1 x2 y2
        if {abs(($y1 + $y2) / 2 - $fy1) <= 4} { return $box }
    }
    error "no metal 1 on the bottom side of the ring of [dict get $geometry name]"
}

proc inside_ring {geometry box} {
    lassign [dict get $geometry fixed] fx1 fy1 fx2 fy2
    lassign $box x1 y1 x2 y2
    return [expr {$x1 > $fx1 + 40 && $x2 < $fx2 - 40}]
}

# origins along a row, guard rings of one well sharing a side
proc row_origins {units} {
    set origins {}
    set previous ""
    foreach unit $units {
        set geometry [dict get $unit geometry]
        lassign [dict get $geometry fixed] fx1 fy1 fx2 fy2
        lassign [dict get $geometry bbox] bx1 by1 bx2 by2
        set well [dict get $unit well]
        if {$previous eq ""} {
            set ox [expr {-$bx1}]
        } elseif {$well eq [dict get $previous well] && $well ne "cap"} {
            set ox [expr {[dict get $previous fixed_right] - $fx1}]
        } else {
            set ox [expr {[dict get $previous right] + [r gap] - $bx1}]
        }
        lappend origins $ox
        set previous [dict create well $well fixed_right [expr {$ox + $fx2}] right [expr {$ox + $bx2}]]
    }
    return [list $origins [dict get $previous right]]
}

# blocks fill rows in turn, and every other row runs backwards so that the
# end of one row sits over the start of the next
proc fill_rows {units} {
    set blocks [dict create]
    foreach unit $units { dict lappend blocks [dict get $unit block] $unit }
    set rows {}
    set row {}
    dict for {block members} $blocks {
        set trial [concat $row $members]
        if {$row ne {} && [lindex [row_origins $trial] 1] > [um $::row_length]} {
            lappend rows $row
            set trial $members
        }
        set row $trial
    }
    lappend rows $row
    set widest 0
    foreach row $rows { set widest [expr {max($widest, [lindex [row_origins $row] 1])}] }
    set placed {}
    set index 0
    foreach row $rows {
        if {$index % 2} { set row [lreverse $row] }
        lassign [row_origins $row] origins width
        set shift [expr {$index % 2 ? $widest - $width : 0}]

        # tops in line, so that the drops to the channel above are short
        set top [tcl::mathfunc::max {*}[lmap unit $row { lindex [dict get $unit geometry bbox] 3 }]]
        foreach unit $row ox $origins {
            set dy [expr {$top - [lindex [dict get $unit geometry bbox] 3]}]
            lappend placed [dict merge $unit [dict create row $index ox [expr {$ox + $shift}] dy $dy]]
        }
        incr index
    }
    return [list $placed [llength $rows] $widest]
}

# pins: where a drop leaves a device for a channel, in row coordinates.
# channel 2k lies under row k and channel 2k+1 over it

proc pin {unit net x y side layer} {
    global pins
    set row [dict get $unit row]
    set channel [expr {$side eq "north" ? 2 * $row + 1 : 2 * $row}]
    lappend pins [dict create net $net x $x y $y row $row channel $channel layer $layer]
}

proc via {unit kind x y} {
    global vias
    lappend vias [dict create row [dict get $unit row] kind $kind x $x y $y]
}

# the bulk drop leaves the ring's bottom side as far as it can from the
# unit's other drops to the channel below
proc pin_bulk {unit geometry ox dy {others {}}} {
    lassign [ring_bottom $geometry] x1 y1 x2 y2
    set x ""
    set room -1
    for {set candidate [expr {$x1 + 32}]} {$candidate <= $x2 - 32} {incr candidate 2} {
        set nearest [expr {$x2 - $x1}]
        foreach other $others { set nearest [expr {min($nearest, abs($candidate - $other))}] }
        if {$nearest > $room} { set x $candidate; set room $nearest }
    }
    if {$x eq "" || ($others ne {} && $room < 84)} { error "[dict get $unit name]: no room for the bulk drop" }
    set x [expr {$ox + $x}]
    via $unit down $x [expr {$dy + $y2}]
    pin $unit [dict get $unit bulk] $x [expr {$dy + $y2 + 6}] south m2
}

proc pins_mos {unit geometry ox dy} {
    set strips {}
    set pads {}
    foreach box [dict get $geometry m1] {
        if {![inside_ring $geometry $box]} continue
        lassign $box x1 y1 x2 y2
        if {$y1 < 0 && $y2 > 0} {
            lappend strips $box
        } elseif {$y1 > 0} {
            lappend pads $box
        }
    }
    set fingers [dict get $unit params nf]
    if {[llength $strips] != $fingers + 1 || [llength $pads] != $fingers} {
        error "[dict get $unit name]: [llength $strips] strips and [llength $pads] gate contacts for $fingers fingers"
    }

    # sources and drains alternate from the left, source first, so that an
    # even finger count puts the drain inside as the schematic's areas assume
    set index 0
    foreach box $strips {
        lassign $box x1 y1 x2 y2
        set x [expr {$ox + ($x1 + $x2) / 2}]
        set net [expr {$index % 2 ? [dict get $unit drain] : [dict get $unit source]}]
        via $unit up $x [expr {$dy + $y2 - 58}]
        pin $unit $net $x [expr {$dy + $y2 - 64}] north m2
        incr index
    }

    # gate contacts joined by a bar over the fingers, which runs out to the
    # ring's right side, where no drain or source drop passes
    lassign [bbox_of $pads] gx1 gy1 gx2 gy2
    set x [expr {$ox + [lindex [dict get $geometry fixed] 2]}]
    via $unit bar [list [expr {$ox + $gx1}] [expr {$x + 32}]] [expr {$dy + $gy1 + 64}]
    via $unit up $x [expr {$dy + $gy1 + 6}]
    pin $unit [dict get $unit gate] $x [expr {$dy + $gy1}] north m2

    pin_bulk $unit $geometry $ox $dy
}

proc pins_resistors {unit geometry ox dy} {
    set tops {}
    set bottoms {}
    foreach box [dict get $geometry m1] {
        if {![inside_ring $geometry $box]} continue
        lassign $box x1 y1 x2 y2
        if {$y1 > 0} { lappend tops $box } elseif {$y2 < 0 && $y1 > [lindex [dict get $geometry fixed] 1] + 40} { lappend bottoms $box }
    }
    set terminals [dict get $unit terminals]
    if {[llength $tops] != [llength $terminals] || [llength $bottoms] != [llength $terminals]} {
        error "[dict get $unit name]: [llength $tops] resistor heads for [llength $terminals] units"
    }
    set drops {}
    foreach top $tops bottom $bottoms pair $terminals {
        lassign $pair upper lower
        lassign $top x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2}]
        lappend drops $x
        via $unit up [expr {$ox + $x}] [expr {$dy + $y2 - 58}]
        pin $unit $upper [expr {$ox + $x}] [expr {$dy + $y2 - 64}] north m2
        lassign $bottom x1 y1 x2 y2
        via $unit down [expr {$ox + $x}] [expr {$dy + $y1 + 58}]
        pin $unit $lower [expr {$ox + $x}] [expr {$dy + $y1 + 64}] south m2
    }
    pin_bulk $unit $geometry $ox $dy $drops
}

proc pins_cap {unit geometry ox dy} {
    global reserved
    set plates [lsort -decreasing -integer -index 4 [lmap box [dict get $geometry m4] {
        lassign $box x1 y1 x2 y2
        list $x1 $y1 $x2 $y2 [expr {($x2 - $x1) * ($y2 - $y1)}]
    }]]
    if {[llength $plates] != 2} { error "[dict get $unit name]: [llength $plates] metal 4 shapes on the capacitor" }
    lassign [lindex $plates 0] x1 y1 x2 y2
    pin $unit [dict get $unit top] [expr {$ox + ($x1 + $x2) / 2}] [expr {$dy + $y2 - [r trunk_w]}] north m4
    lassign [lindex $plates 1] x1 y1 x2 y2
    pin $unit [dict get $unit bottom] [expr {$ox + ($x1 + $x2) / 2}] [expr {$dy + $y1 + [r trunk_w]}] south m4

    # trunks keep off the plates and their drops
    lassign [dict get $geometry bbox] bx1 by1 bx2 by2
    set row [dict get $unit row]
    lappend reserved [list [expr {$ox + $bx1 - [r cap_keepout]}] [expr {$ox + $bx2 + [r cap_keepout]}] [expr {2 * $row}] [expr {2 * $row + 1}]]
}

# left-edge track assignment in one channel
proc assign_tracks {spans} {
    set tracks {}
    set result [dict create]
    # supply nets get a wide track each, nearest the row
    foreach net {vss vdd} {
        if {[dict exists $spans $net]} {
            lappend tracks [dict create width [r supply_w] right 0]
            dict set result $net [expr {[llength $tracks] - 1}]
        }
    }
    set order [lsort -integer -index 1 [lmap net [dict keys $spans] {
        if {$net in {vss vdd}} continue
        list $net [lindex [dict get $spans $net] 0]
    }]]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] left right
        set chosen -1
        for {set index 0} {$index < [llength $tracks]} {incr index} {
            set track [lindex $tracks $index]
            if {[dict get $track width] != [r track_w]} continue
            if {[dict get $track right] + [r span_gap] < $left} { set chosen $index; break }
        }
        if {$chosen < 0} {
            lappend tracks [dict create width [r track_w] right 0]
            set chosen [expr {[llength $tracks] - 1}]
        }
        lset tracks $chosen [dict replace [lindex $tracks $chosen] right $right]
        dict set result $net $chosen
    }
    return [list $tracks $result]
}

proc track_y {key} {
    global base track_at
    lassign [dict get $track_at $key] left right centre w
    set channel [lindex $key 1]
    return [expr {$channel % 2 ? $base($channel) + $centre : $base($channel) - $centre}]
}

proc trunk_clear {x low high} {
    global reserved
    set half [expr {[r trunk_w] / 2 + [r trunk_pitch] / 2}]
    foreach item $reserved {
        lassign $item x1 x2 c1 c2
        if {$x + $half > $x1 && $x - $half < $x2 && $low <= $c2 && $high >= $c1} { return 0 }
    }
    return 1
}

proc main {} {
    global build celldir made pins vias reserved ports x_net units base track_at row_length

    set plan $build/rake_core_units.tcl
    if {![file exists $plan]} { error "$plan is missing; run make layout" }
    source $plan
    file mkdir $celldir
    snap internal
    set made [dict create]
    set pins {}
    set vias {}
    set reserved {}

    cellname create rake_core
    load rake_core

    set units [lmap unit $units {
        dict set unit geometry [make_cell [dict get $unit cell] [dict get $unit params]]
    }]
    lassign [fill_rows $units] placed rows width

    foreach unit $placed {
        set geometry [dict get $unit geometry]
        set ox [dict get $unit ox]
        set dy [dict get $unit dy]
        switch [dict get $unit kind] {
            mos { pins_mos $unit $geometry $ox $dy }
            resarray { pins_resistors $unit $geometry $ox $dy }
            cap { pins_cap $unit $geometry $ox $dy }
        }
    }

    # nets in more than one channel get a metal 4 trunk over the rows between
    set where [dict create]
    foreach item $pins {
        dict lappend where [dict get $item net] [dict get $item channel] [dict get $item x]
    }
    set trunks [dict create]
    foreach net [lsort [dict keys $where]] {
        set channels {}
        set xs {}
        foreach {channel x} [dict get $where $net] {
            if {$channel ni $channels} { lappend channels $channel }
            lappend xs $x
        }
        if {[llength $channels] < 2} continue
        set low [tcl::mathfunc::min {*}$channels]
        set high [tcl::mathfunc::max {*}$channels]
        set xs [lsort -integer $xs]
        set goal [lindex $xs [expr {[llength $xs] / 2}]]
        set pitch [r trunk_pitch]
        set centre [expr {max(1, min($width / $pitch - 1, ($goal + $pitch / 2) / $pitch))}]
        set best ""
        for {set step 0} {$best eq "" && $step < $width / $pitch} {incr step} {
            foreach slot [list [expr {($centre + $step) * $pitch}] [expr {($centre - $step) * $pitch}]] {
                if {$slot < $pitch || $slot > $width - $pitch} continue
                if {[trunk_clear $slot $low $high]} { set best $slot; break }
            }
        }
        if {$best eq ""} { error "no free trunk slot for $net" }
        lappend reserved [list [expr {$best - [r trunk_w] / 2}] [expr {$best + [r trunk_w] / 2}] $low $high]
        dict set trunks $net [list $best $channels]
    }

    # tracks, channel by channel
    set track_at [dict create]
    set height [dict create]
    for {set channel 0} {$channel < 2 * $rows} {incr channel} {
        set spans [dict create]
        dict for {net list} $where {
            set xs {}
            foreach {c x} $list { if {$c == $channel} { lappend xs $x } }
            if {$xs eq {}} continue
            if {[dict exists $trunks $net]} {
                lappend xs [lindex [dict get $trunks $net] 0]
            } elseif {[llength $xs] < 2 && $net ni $ports} {
                continue
            }
            set xs [lsort -integer $xs]
            dict set spans $net [list [expr {[lindex $xs 0] - [r span_end]}] [expr {[lindex $xs end] + [r span_end]}]]
        }
        lassign [assign_tracks $spans] tracks chosen
        set offset [r track_space]
        set centre {}
        foreach track $tracks {
            set w [dict get $track width]
            lappend centre [list [expr {$offset + $w / 2}] $w]
            incr offset [expr {$w + [r track_space]}]
        }
        dict set height $channel $offset
        dict for {net index} $chosen {
            dict set track_at "$net $channel" [concat [dict get $spans $net] [lindex $centre $index]]
        }
    }

    # rows stacked from the bottom, each between its own two channels
    set y 0
    for {set row 0} {$row < $rows} {incr row} {
        set low 0
        set high 0
        foreach unit $placed {
            if {[dict get $unit row] != $row} continue
            lassign [dict get $unit geometry bbox] bx1 by1 bx2 by2
            set low [expr {min($low, $by1 + [dict get $unit dy])}]
            set high [expr {max($high, $by2 + [dict get $unit dy])}]
        }
        foreach item $pins {
            if {[dict get $item row] != $row} continue
            set low [expr {min($low, [dict get $item y])}]
            set high [expr {max($high, [dict get $item y])}]
        }
        set base([expr {2 * $row}]) [expr {$y + [dict get $height [expr {2 * $row}]]}]
        set oy($row) [expr {$base([expr {2 * $row}]) + [r margin] - $low}]
        set base([expr {2 * $row + 1}]) [expr {$oy($row) + $high + [r margin]}]
        set y [expr {$base([expr {2 * $row + 1}]) + [dict get $height [expr {2 * $row + 1}]] + [r channel_gap]}]
        set total $y
    }

    # devices
    foreach unit $placed {
        set ox [dict get $unit ox]
        set y [expr {$oy([dict get $unit row]) + [dict get $unit dy]}]
        box values $ox $y $ox $y
        getcell [dict get $unit geometry name] child 0 0 parent $ox $y
        identify [dict get $unit name]
    }

    # one n-well over each run of abutted units of one body, so that a low
    # unit between two tall ones leaves no notch
    set run {}
    foreach unit [concat $placed [list {}]] {
        if {$run ne {} && ($unit eq {} || [dict get $unit row] != [dict get [lindex $run end] row] ||
                [dict get $unit well] ne [dict get [lindex $run end] well])} {
            if {[string match nwell:* [dict get [lindex $run end] well]] && [llength $run] > 1} {
                set boxes [lmap member $run {
                    lassign [dict get $member geometry bbox] bx1 by1 bx2 by2
                    set bottom [expr {$oy([dict get $member row]) + [dict get $member dy]}]
                    list [expr {[dict get $member ox] + $bx1}] [expr {$bottom + $by1}] [expr {[dict get $member ox] + $bx2}] [expr {$bottom + $by2}]
                }]
                rect nwell {*}[bbox_of $boxes]
            }
            set run {}
        }
        if {$unit ne {}} { lappend run $unit }
    }

    # vias on the devices, each with its metal ends along the drop
    foreach item $vias {
        set x [dict get $item x]
        set y [expr {[dict get $item y] + $oy([dict get $item row])}]
        switch [dict get $item kind] {
            up {
                rect m1 [expr {$x - 26}] [expr {$y - 6}] [expr {$x + 26}] [expr {$y + 58}]
                rect m2 [expr {$x - 26}] [expr {$y - 6}] [expr {$x + 26}] [expr {$y + 58}]
                rect via1 [expr {$x - 26}] $y [expr {$x + 26}] [expr {$y + 52}]
            }
            down {
                rect m1 [expr {$x - 26}] [expr {$y - 58}] [expr {$x + 26}] [expr {$y + 6}]
                rect m2 [expr {$x - 26}] [expr {$y - 58}] [expr {$x + 26}] [expr {$y + 6}]
                rect via1 [expr {$x - 26}] [expr {$y - 52}] [expr {$x + 26}] $y
            }
            bar {
                lassign $x left right
                rect m1 $left [expr {$y - 64}] $right $y
            }
        }
    }

    # tracks
    dict for {key value} $track_at {
        lassign $value left right centre w
        set y [track_y $key]
        rect m3 $left [expr {$y - $w / 2}] $right [expr {$y + $w / 2}]
    }

    # drops from the pins to their tracks
    foreach item $pins {
        set key "[dict get $item net] [dict get $item channel]"
        if {![dict exists $track_at $key]} continue
        set x [dict get $item x]
        set start [expr {[dict get $item y] + $oy([dict get $item row])}]
        set y [track_y $key]
        if {[dict get $item layer] eq "m2"} {
            set end [expr {$y > $start ? $y + 38 : $y - 38}]
            rect m2 [expr {$x - 26}] $start [expr {$x + 26}] $end
            rect m2 [expr {$x - 28}] [expr {$y - 38}] [expr {$x + 28}] [expr {$y + 38}]
            rect m3 [expr {$x - 38}] [expr {$y - 33}] [expr {$x + 38}] [expr {$y + 33}]
            rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
        } else {
            set end [expr {$y > $start ? $y + 33 : $y - 33}]
            rect m4 [expr {$x - [r trunk_w] / 2}] $start [expr {$x + [r trunk_w] / 2}] $end
            rect m3 [expr {$x - 42}] [expr {$y - 32}] [expr {$x + 42}] [expr {$y + 32}]
            rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
        }
    }

    # trunks
    dict for {net value} $trunks {
        lassign $value x channels
        set ys [lmap channel $channels { track_y "$net $channel" }]
        set y1 [tcl::mathfunc::min {*}$ys]
        set y2 [tcl::mathfunc::max {*}$ys]
        rect m4 [expr {$x - [r trunk_w] / 2}] [expr {$y1 - 33}] [expr {$x + [r trunk_w] / 2}] [expr {$y2 + 33}]
        foreach y $ys {
            rect m3 [expr {$x - 42}] [expr {$y - 32}] [expr {$x + 42}] [expr {$y + 32}]
            rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
        }
    }

    # ports and the x net, labelled on a track in port order
    set index 0
    foreach net [concat $ports [list $x_net]] {
        incr index
        set key ""
        foreach candidate [lsort -dictionary [dict keys $track_at]] {
            if {[lindex $candidate 0] eq $net} { set key $candidate; break }
        }
        if {$key eq ""} { error "port $net has no track" }
        lassign [dict get $track_at $key] left right
        set y [track_y $key]
        box values [expr {$left + 40}] [expr {$y - 20}] [expr {$left + 80}] [expr {$y + 20}]
        label $net c metal3
        if {$net in $ports} { port make $index }
    }

    select clear
    cellname filepath rake_core [file normalize $build]
    save
    gds write $build/rake_core.gds
    puts "rake_core: [llength $placed] units in $rows rows, [llength $pins] pins, [dict size $trunks] trunks, [expr {$width / 200.0}] um by [expr {$total / 200.0}] um"
}

if {[catch main message]} {
    puts stderr "rake_core.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
