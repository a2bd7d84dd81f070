#------------------------------------------------------------------------------
# routing.tcl                   Via, track and finger routing procedures
#------------------------------------------------------------------------------

# A track is a list {y x1 x2}: the centre line of a horizontal metal 2 wire
# and the span of the vias on it.

#==============================================================================
# Vias
#==============================================================================

# Via 1 with its extra metal 2 overlap along x and metal 1 overlap along the
# axis given.
proc layout::via1 {x y {along y}} {
    set half [expr {[r via1] / 2}]
    set long [expr {$half + [r via1_end]}]
    if {$along eq "y"} {
        rect metal1 [expr {$x - $half}] [expr {$y - $long}] [expr {$x + $half}] [expr {$y + $long}]
    } else {
        rect metal1 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    }
    rect metal2 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    rect via1   [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via 2 with its extra metal 2 overlap along x.
proc layout::via2 {x y} {
    set half [expr {[r via2] / 2}]
    set long [expr {$half + [r via2_end]}]
    set cover [expr {[r m3_width] / 2}]
    rect metal2 [expr {$x - $long}] [expr {$y - $half}] [expr {$x + $long}] [expr {$y + $half}]
    rect metal3 [expr {$x - $cover}] [expr {$y - $cover}] [expr {$x + $cover}] [expr {$y + $cover}]
    rect via2   [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

#==============================================================================
# Tracks and risers
#==============================================================================

proc layout::track {y x1 x2} {
    set end [expr {[r via2] / 2 + [r via2_end]}]
    hwire metal2 $y [expr {min($x1, $x2) - $end}] [expr {max($x1, $x2) + $end}] [r m2_track]
    return [list $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
}

# Lengthen a track so that it reaches x, and return the new track.
proc layout::track_to {track x} {
    lassign $track y x1 x2
    return [track $y [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
}

# Metal 3 riser at x joining the tracks given, with a via 2 on each.
proc layout::riser {x tracks} {
    set ys {}
    foreach track $tracks {
        lassign $track y
        via2 $x $y
        lappend ys $y
    }
    set cover [expr {[r m3_width] / 2}]
    set low  [expr {[tcl::mathfunc::min {*}$ys] - $cover}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + $cover}]
    vwire metal3 $x $low $high [r m3_width]
    return [list [expr {$x - $cover}] $low [expr {$x + $cover}] $high]
}

#==============================================================================
# Finger patterns
#==============================================================================

# Two devices a and b interdigitated as ABBA over 2 nf fingers. Returns the
# owner of every finger and the role (s for the shared source, a or b for a
# drain) of every contact. When nf is a multiple of four the units are two
# fingers around one drain, otherwise single fingers, which still gives both
# devices one centroid for any even nf.
proc layout::abba {nf} {
    set fingers {}
    set contacts {}
    if {$nf % 4 == 0} {
        for {set unit 0} {$unit < $nf} {incr unit} {
            set owner [expr {$unit % 4 == 0 || $unit % 4 == 3 ? "a" : "b"}]
            lappend fingers $owner $owner
            lappend contacts s $owner
        }
        lappend contacts s
    } else {
        for {set index 0} {$index < 2 * $nf} {incr index} {
            lappend fingers [expr {(($index + 1) / 2) % 2 ? "b" : "a"}]
        }
        lappend contacts [lindex $fingers 0]
        for {set index 1} {$index < 2 * $nf} {incr index} {
            set left  [lindex $fingers [expr {$index - 1}]]
            set right [lindex $fingers $index]
            lappend contacts [expr {$left eq $right ? $left : "s"}]
        }
        lappend contacts [lindex $fingers end]
    }
    return [list $fingers $contacts]
}

# One device over nf fingers, sources on the even contacts.
proc layout::single {nf} {
    set fingers {}
    set contacts {}
    for {set index 0} {$index <= $nf} {incr index} {
        if {$index < $nf} {lappend fingers a}
        lappend contacts [expr {$index % 2 ? "a" : "s"}]
    }
    return [list $fingers $contacts]
}

proc layout::nets {roles names} {
    return [lmap role $roles {dict get $names $role}]
}

#==============================================================================
# Finger routing
#==============================================================================

# Join every gate pad to a metal 2 track of its net. The order dictionary
# gives, for each side, the gate nets from the pads outwards. Returns
# side -> net -> track.
proc layout::route_gates {device nets order} {
    set pitch [r gate_pitch]
    set half_via [expr {[r via1] / 2}]
    set long [expr {$half_via + [r via1_end]}]
    lassign [dict get $device diff] dx1 dy1 dx2 dy2
    set spans   [dict create]
    set heights [dict create]

    for {set index 0} {$index < [dict get $device nf]} {incr index} {
        set net [lindex $nets $index]
        set side ""
        foreach candidate {top bottom} {
            if {[dict exists $device pads $candidate $index] &&
                [dict exists $order $candidate] &&
                $net in [dict get $order $candidate]} {
                set side $candidate
                break
            }
        }
        if {$side eq ""} {
            error "gate $index of [dict get $device name] ($net) has no pad on a routed side"
        }

        set rank [lsearch -exact [dict get $order $side] $net]
        lassign [dict get $device pads $side $index] px1 py1 px2 py2
        set x [expr {($px1 + $px2) / 2}]
        set offset [expr {[gate_offset $device $side] + $rank * $pitch}]
        set y [expr {$side eq "top" ? $dy2 + $offset : $dy1 - $offset}]
        set half [expr {max(($px2 - $px1) / 2, $long)}]
        rect metal1 [expr {$x - $half}] [expr {min($py1, $y - $half_via)}] \
                    [expr {$x + $half}] [expr {max($py2, $y + $half_via)}]
        via1 $x $y x
        dict lappend spans $side $net $x
        dict set heights $side $net $y
    }

    set tracks [dict create]
    dict for {side by_net} $spans {
        dict for {net xs} $by_net {
            set y [dict get $heights $side $net]
            dict set tracks $side $net [track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
    }
    return $tracks
}

# Distance from the diffusion edge to the nearest gate track. The via sits on
# the pad unless its metal 1 would then come closer than the metal 1 space to
# the contact stripes, which end at the diffusion edge.
proc layout::gate_offset {device side} {
    return [expr {max([pad_offset $device $side], [r m1_space] + [r via1] / 2)}]
}

# Outward reach of the gate routing on one side over count tracks: a dict
# with keys m1 and m2, measured from the diffusion edge.
proc layout::gate_reach {device side count} {
    set reach [dict create m1 [dict get $device reach $side m1] m2 0]
    if {$count > 0} {
        set outer [expr {[gate_offset $device $side] + ($count - 1) * [r gate_pitch]}]
        dict set reach m1 [expr {max([dict get $reach m1], $outer + [r via1] / 2)}]
        dict set reach m2 [expr {$outer + [r m2_track] / 2}]
    }
    return $reach
}

# Metal 2 tracks over the diffusion for the nets in order (bottom first),
# with a via 1 on every contact of each. Returns net -> track.
proc layout::route_contacts {device nets order} {
    lassign [dict get $device diff] x1 y1 x2 y2
    set low  [expr {$y1 + [r sd_inset]}]
    set high [expr {$y2 - [r sd_inset]}]
    set count [llength $order]
    if {$count == 1} {
        set heights [list [expr {($low + $high) / 2}]]
    } else {
        set step [expr {($high - $low) / ($count - 1)}]
        if {$step < [r m2_track] + [r m2_space]} {
            error "[dict get $device name] is [um [expr {$y2 - $y1}]] um wide, too narrow for $count source and drain tracks"
        }
        set heights {}
        for {set rank 0} {$rank < $count} {incr rank} {
            lappend heights [expr {$low + $rank * $step}]
        }
    }

    set spans [dict create]
    foreach x [dict get $device contacts] net $nets {
        set rank [lsearch -exact $order $net]
        if {$rank < 0} continue
        via1 $x [lindex $heights $rank]
        dict lappend spans $net $x
    }
    set tracks [dict create]
    foreach net $order y $heights {
        if {![dict exists $spans $net]} {
            error "[dict get $device name] has no contact on $net"
        }
        set xs [dict get $spans $net]
        dict set tracks $net [track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return $tracks
}

# Distance from the diffusion edge to a track outside it that collects the
# contacts of one net, on a side free of gate pads.
proc layout::exit_offset {} {
    return [expr {[r m1_space] + [r via1] / 2}]
}

# Reach of such a track beyond the diffusion edge (keys m1 and m2).
proc layout::exit_reach {} {
    set offset [exit_offset]
    return [dict create m1 [expr {$offset + [r via1] / 2 + [r via1_end]}] \
                        m2 [expr {$offset + [r m2_track] / 2}]]
}

# Take the contacts of one net out of the diffusion to a metal 2 track on the
# given side, and return the track.
proc layout::route_exit {device nets net side} {
    lassign [dict get $device diff] x1 y1 x2 y2
    if {[dict size [dict get $device pads $side]] > 0} {
        error "[dict get $device name] has gate pads on the $side, where $net should leave"
    }
    set y [expr {$side eq "top" ? $y2 + [exit_offset] : $y1 - [exit_offset]}]
    extend_contacts $device $nets $net $y
    set xs {}
    foreach x [dict get $device contacts] name $nets {
        if {$name ne $net} continue
        via1 $x $y
        lappend xs $x
    }
    return [track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Run the metal 1 stripes of one net's contacts out of the diffusion to y.
proc layout::extend_contacts {device nets net y} {
    lassign [dict get $device diff] x1 y1 x2 y2
    set half [r stripe_half]
    foreach x [dict get $device contacts] name $nets {
        if {$name ne $net} continue
        if {$y > $y2} {
            rect metal1 [expr {$x - $half}] $y2 [expr {$x + $half}] $y
        } elseif {$y < $y1} {
            rect metal1 [expr {$x - $half}] $y [expr {$x + $half}] $y1
        }
    }
}
