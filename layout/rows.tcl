# Row placement and channel routing for the drawn analog cells
#
# Devices stand in rows, and every source, drain and gate runs straight up or
# down in Metal1 to a Metal2 track in the channel beside its row. A net that
# reaches more than one channel gets a Metal3 trunk near its pins.

set track_pitch 0.45
set track_width 0.2
set trunk_pitch 0.5
set pad 0.29
set riser 0.26
set via_size 0.2

set devices [dict create]
set fets [dict create]
set rows {}

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# device table entry: name, kind, total W, L, fingers and the D G S nets
proc device {name kind w l fingers drain gate source} {
    dict set ::devices $name [dict create kind $kind w $w l $l nf $fingers d $drain g $gate s $source]
}

proc start_cell {name} {
    load $name -silent
    units microns
    drc off
    set ::cell $name
}

# geometry of a generated transistor, read back from its own .mag file
proc fet_cell {kind finger_width l nf flip} {
    set name [magic::gencell_makecell sg13g2::sg13_lv_$kind w $finger_width l $l nf $nf \
        topc $flip botc [expr {!$flip}] viasrc 0 viadrn 0 viagate 0 guard 0]
    if {[dict exists $::fets $name]} {
        return [dict get $::fets $name]
    }
    set path build/layout/fets/$name.mag
    file mkdir [file dirname $path]
    file delete $path
    cellname filepath $name [file dirname $path]
    load $name
    save
    load $::cell

    set layer ""
    set strips {}
    set gates {}
    set xs {}
    set ys {}
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\w+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        if {$layer eq "checkpaint"} continue
        lappend xs $x1 $x2
        lappend ys $y1 $y2
        set centre [list [expr {($x1 + $x2) * 0.0025}] [expr {($y1 + $y2) * 0.0025}]]
        if {$layer in {ndiffc pdiffc}} {lappend strips $centre}
        if {$layer eq "polycont"} {lappend gates $centre}
    }
    close $file
    set box [list [expr {[tcl::mathfunc::min {*}$xs] * 0.005}] [expr {[tcl::mathfunc::min {*}$ys] * 0.005}] \
                  [expr {[tcl::mathfunc::max {*}$xs] * 0.005}] [expr {[tcl::mathfunc::max {*}$ys] * 0.005}]]
    dict set ::fets $name [dict create name $name box $box \
        strips [lsort -real -index 0 [lsort -unique $strips]] \
        gates [lsort -real -index 0 [lsort -unique $gates]]]
    return [dict get $::fets $name]
}

# Nets on the strips and gates of one diffusion, from a finger pattern such as
# {M1 M2 M2 M1}. Each finger is turned so that it shares its left strip with
# its neighbour.
proc finger_nets {pattern} {
    set first [dict get $::devices [lindex $pattern 0]]
    foreach start [list [dict get $first d] [dict get $first s]] {
        set strips [list $start]
        set gates {}
        set ok 1
        foreach finger $pattern {
            set left [lindex $strips end]
            set device [dict get $::devices $finger]
            if {[dict get $device d] eq $left} {
                lappend strips [dict get $device s]
            } elseif {[dict get $device s] eq $left} {
                lappend strips [dict get $device d]
            } else {
                set ok 0
                break
            }
            lappend gates [dict get $device g]
        }
        if {$ok} {
            return [list $strips $gates]
        }
    }
    error "fingers $pattern do not share their strips"
}

proc finger_size {pattern} {
    set sizes {}
    foreach finger $pattern {
        set device [dict get $::devices $finger]
        set count [llength [lsearch -all -exact $pattern $finger]]
        if {$count != [dict get $device nf]} {
            error "$finger has [dict get $device nf] fingers, the pattern gives $count"
        }
        lappend sizes [list [dict get $device kind] \
            [snap [expr {[dict get $device w] / [dict get $device nf]}]] [dict get $device l]]
    }
    set sizes [lsort -unique $sizes]
    if {[llength $sizes] != 1} {
        error "fingers of unequal size in one diffusion: $pattern"
    }
    return [lindex $sizes 0]
}

# One row of diffusions and taps, left to right, each part aligned at its
# lower edge. Pins are kept relative to the row's lower edge until it is placed.
# Options: "flipped" contacts the gates above and routes the sources and drains
# below, so that two rows can face each other across one channel, and
# "pitch P" centres the diffusions P um apart, so that two rows line up.
#
# The dummies (d) at the ends of a pattern such as {d M1 M2 M2 M1 d} get their
# own diffusion with every terminal on the rail. Dummies that share the
# diffusion would have to be shorted to a signal net for LVS to drop them, and
# Magic then gives such a device the whole net's Metal1 area as its junction.
proc row {kind items args} {
    set flip [expr {"flipped" in $args}]
    set pitch [expr {"pitch" in $args ? [lindex $args [lsearch $args pitch]+1] : 0}]
    set strip_side [expr {$flip ? "down" : "up"}]
    set gate_side [expr {$flip ? "up" : "down"}]
    set gap [expr {$kind eq "nmos" ? 0.5 : 0.0}]
    set margin 0.5
    set rail [expr {$kind eq "nmos" ? "VSS" : "VDDP"}]

    set diffusions {}
    foreach item $items {
        if {$item eq "tap"} {
            lappend diffusions tap
            continue
        }
        set first [lsearch -not -exact $item d]
        for {set end [expr {[llength $item] - 1}]} {[lindex $item $end] eq "d"} {incr end -1} {}
        set fingers [lrange $item $first $end]
        set size [finger_size $fingers]
        lassign [finger_nets $fingers] strips gates
        foreach count [list $first -1 [expr {[llength $item] - 1 - $end}]] {
            if {$count == -1} {
                lappend diffusions [list $size $strips $gates]
            } elseif {$count > 0} {
                lappend diffusions [list $size [lrepeat [expr {$count + 1}] $rail] [lrepeat $count $rail]]
            }
        }
    }

    set parts {}
    set pins {}
    set height 0.0
    set x 0.0
    foreach item $diffusions {
        if {$item eq "tap"} {
            lappend parts [dict create tap 1 x [expr {$x + $margin + 0.15}]]
            set x [expr {$x + 2 * $margin + 0.3}]
            continue
        }
        lassign $item size strips gates
        lassign $size type width l
        set part [fet_cell $type $width $l [llength $gates] $flip]
        lassign [dict get $part box] x1 y1 x2 y2
        if {$pitch > 0} {
            set origin [expr {$x + ($pitch - $x1 - $x2) / 2}]
            set x [expr {$x + $pitch}]
        } else {
            set origin [expr {$x - $x1 + ($x > 0 ? $gap : 0)}]
            set x [expr {$origin + $x2}]
        }
        set height [expr {max($height, $y2 - $y1)}]
        dict set part x $origin
        dict set part y [expr {-$y1}]
        lappend parts $part
        foreach strip [dict get $part strips] net $strips {
            lassign $strip sx sy
            lappend pins [list $strip_side $net [expr {$origin + $sx}] [expr {$sy - $y1}]]
        }
        foreach gate [dict get $part gates] net $gates {
            lassign $gate gx gy
            lappend pins [list $gate_side $net [expr {$origin + $gx}] [expr {$gy - $y1}]]
        }
    }

    # taps, as tall as the row
    set tap_low 0.4
    set tap_high [expr {max($tap_low + 1.2, $height - 0.4)}]
    set height [expr {max($height, $tap_high + 0.4)}]
    foreach part $parts {
        if {[dict exists $part tap]} {
            lappend pins [list $strip_side $rail [dict get $part x] [expr {$flip ? $tap_low : $tap_high}]]
        }
    }
    lappend ::rows [dict create kind $kind parts $parts pins $pins height $height \
        width $x tap_low $tap_low tap_high $tap_high]
}

proc tap {kind x y1 y2} {
    set diffusion [expr {$kind eq "nmos" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "nmos" ? "psc" : "nsc"}]
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect $diffusion [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.07}] [expr {$x + 0.08}] [expr {$y2 - 0.07}]
}

# Trunk positions: near the middle of each net's pins, clear of other trunks
# and of the net's own Via1s, so that no Via2 stacks on a Via1.
proc place_trunks {pins_of channels_of} {
    set trunks [dict create]
    set span [dict create]
    dict for {net channels} $channels_of {
        if {[llength $channels] > 1} {
            dict set span $net [list [tcl::mathfunc::min {*}$channels] [tcl::mathfunc::max {*}$channels]]
        }
    }
    set order {}
    dict for {net range} $span {
        lappend order [list $net [expr {[lindex $range 1] - [lindex $range 0]}]]
    }
    foreach net [lmap entry [lsort -integer -decreasing -index 1 $order] {lindex $entry 0}] {
        set xs [lsort -real [lmap pin [dict get $pins_of $net] {lindex $pin 1}]]
        set centre [lindex $xs [expr {[llength $xs] / 2}]]
        lassign [dict get $span $net] low high
        for {set step 0} {1} {incr step} {
            set x [snap [expr {$centre + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.25}]]
            set clear 1
            foreach pin [dict get $pins_of $net] {
                if {abs([lindex $pin 1] - $x) < 0.5} {set clear 0}
            }
            dict for {other position} $trunks {
                lassign [dict get $span $other] other_low other_high
                if {$other_low <= $high && $low <= $other_high && abs($position - $x) < $::trunk_pitch} {
                    set clear 0
                }
            }
            if {$clear} break
        }
        dict set trunks $net $x
    }
    return $trunks
}

# Tracks of one channel, packed: segments that do not overlap share a track
proc pack {segments} {
    set ends {}
    set result [dict create]
    foreach segment [lsort -real -index 1 $segments] {
        lassign $segment net left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.5 > $left} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $track $right
        }
        dict set result $net $track
    }
    return [list $result [llength $ends]]
}

# Places the rows bottom up and draws every riser, track, trunk and port label
proc finish {ports} {
    # pins by channel: 2r below row r, 2r + 1 above it
    set pins_of [dict create]
    set channels_of [dict create]
    set index 0
    foreach row $::rows {
        foreach pin [dict get $row pins] {
            lassign $pin side net x y
            set channel [expr {2 * $index + ($side eq "up")}]
            dict lappend pins_of $net [list $channel $x $y $index]
            dict lappend channels_of $net $channel
        }
        incr index
    }
    dict for {net channels} $channels_of {
        dict set channels_of $net [lsort -unique -integer $channels]
    }
    set trunks [place_trunks $pins_of $channels_of]

    # segments: a net alone in one diffusion needs no track
    set segments [dict create]
    dict for {net pins} $pins_of {
        if {[llength $pins] == 1 && $net ni $ports} continue
        foreach channel [dict get $channels_of $net] {
            set xs {}
            foreach pin $pins {
                if {[lindex $pin 0] == $channel} {lappend xs [lindex $pin 1]}
            }
            if {[dict exists $trunks $net]} {
                lappend xs [dict get $trunks $net]
            } elseif {$net in $ports} {
                lappend xs [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
            }
            dict lappend segments $channel [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }

    # rows and channels, bottom up
    set track_y [dict create]
    set y 0.0
    set index 0
    foreach row $::rows {
        foreach channel [list [expr {2 * $index}] [expr {2 * $index + 1}]] {
            if {[dict exists $segments $channel]} {
                lassign [pack [dict get $segments $channel]] assignment count
                dict for {net track} $assignment {
                    dict set track_y [list $channel $net] [expr {$y + 0.45 + $track * $::track_pitch}]
                }
                set y [expr {$y + 0.45 + ($count - 1) * $::track_pitch + 0.4}]
            } else {
                set y [expr {$y + 0.5}]
            }
            if {$channel % 2 == 0} {
                dict set ::rows_y $index $y
                set y [expr {$y + [dict get $row height]}]
            }
        }
        incr index
    }

    # devices, taps and wells
    set index 0
    foreach row $::rows {
        set base [dict get $::rows_y $index]
        foreach part [dict get $row parts] {
            set x [dict get $part x]
            if {[dict exists $part tap]} {
                tap [dict get $row kind] $x [expr {$base + [dict get $row tap_low]}] [expr {$base + [dict get $row tap_high]}]
                continue
            }
            set origin_y [snap [expr {$base + [dict get $part y]}]]
            box values [snap $x] $origin_y [snap $x] $origin_y
            getcell [dict get $part name] child 0 0 parent [snap $x] $origin_y
        }
        if {[dict get $row kind] eq "pmos"} {
            rect nwell 0 $base [dict get $row width] [expr {$base + [dict get $row height]}]
        }
        incr index
    }

    # risers and vias
    set half_pad [expr {$::pad / 2}]
    set half_riser [expr {$::riser / 2}]
    dict for {net pins} $pins_of {
        foreach pin $pins {
            lassign $pin channel px py index
            set py [expr {$py + [dict get $::rows_y $index]}]
            if {![dict exists $track_y [list $channel $net]]} {
                # lone strip: a short riser keeps the Metal1 area legal
                set ty [expr {$channel % 2 ? $py + 0.6 : $py - 0.6}]
                rect m1 [expr {$px - $half_riser}] [expr {min($py, $ty)}] [expr {$px + $half_riser}] [expr {max($py, $ty)}]
                continue
            }
            set ty [dict get $track_y [list $channel $net]]
            set end [expr {$ty > $py ? $ty + $half_pad : $ty - $half_pad}]
            rect m1 [expr {$px - $half_riser}] [expr {min($py, $end)}] [expr {$px + $half_riser}] [expr {max($py, $end)}]
            square m1 $px $ty $::pad
            square via1 $px $ty $::via_size
        }
    }

    # tracks and trunks
    set half_track [expr {$::track_width / 2}]
    set end [expr {$::via_size / 2 + 0.05}]
    dict for {channel list} $segments {
        foreach segment $list {
            lassign $segment net left right
            set ty [dict get $track_y [list $channel $net]]
            rect m2 [expr {$left - $end}] [expr {$ty - $half_track}] [expr {$right + $end}] [expr {$ty + $half_track}]
            if {[dict exists $trunks $net]} {
                set tx [dict get $trunks $net]
                square via2 $tx $ty $::via_size
            }
        }
    }
    dict for {net tx} $trunks {
        set ys [lmap channel [dict get $channels_of $net] {dict get $track_y [list $channel $net]}]
        rect m3 [expr {$tx - $half_track}] [expr {[tcl::mathfunc::min {*}$ys] - $end}] \
                [expr {$tx + $half_track}] [expr {[tcl::mathfunc::max {*}$ys] + $end}]
    }

    # port labels, on a trunk between two Via2s or beyond a track's last Via1
    set index 1
    foreach net $ports {
        set channel [lindex [dict get $channels_of $net] 0]
        set y [dict get $track_y [list $channel $net]]
        if {[dict exists $trunks $net]} {
            set second [lindex [dict get $channels_of $net] 1]
            set y [expr {($y + [dict get $track_y [list $second $net]]) / 2}]
            set layer m3
            set x [dict get $trunks $net]
        } else {
            set layer m2
            set segment [lsearch -inline -index 0 -exact [dict get $segments $channel] $net]
            set x [expr {[lindex $segment 2] - 0.3}]
        }
        box values [snap [expr {$x - 0.05}]] [snap [expr {$y - 0.05}]] [snap [expr {$x + 0.05}]] [snap [expr {$y + 0.05}]]
        label $net c $layer
        port make $index
        incr index
    }
}

proc write_gds {} {
    select top cell
    file mkdir build/layout
    gds write build/layout/$::cell.gds
}
