#------------------------------------------------------------------------------
# footprints.tcl                Device row and cell bounding boxes
#------------------------------------------------------------------------------

# Run in batch by run.sh from its run folder. Writes footprints.csv and
# tia_stage1.csv there, with sizes and boxes in um.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root layout lib devices.tcl]
source [file join $root layout lib routing.tcl]

#==============================================================================
# Sweep
#==============================================================================
set mos_models    {nfet_01v8 pfet_01v8}
set mos_widths    {1 2 4}
set mos_lengths   {0.15 0.18 0.25 0.35 0.5 0.75 1.0}
set mos_fingers   {1 2 4 8 12 16 24}
set res_widths    {0.35 0.69 1.41 2.85 5.73}
set res_lengths   {0.5 1.0 1.6 5.0 15.0}
set cap_sides     {2.2 5.0 10.0 13.7}

#==============================================================================
# Boxes
#==============================================================================

# Bounding box of placed instances, all layers.
proc instance_box {names} {
    set union {}
    foreach name $names {
        select clear
        select cell $name
        set found [box values]
        select clear
        if {$union eq ""} {
            set union $found
            continue
        }
        lassign $union ux1 uy1 ux2 uy2
        lassign $found fx1 fy1 fx2 fy2
        set union [list [expr {min($ux1, $fx1)}] [expr {min($uy1, $fy1)}] \
                        [expr {max($ux2, $fx2)}] [expr {max($uy2, $fy2)}]]
    }
    return $union
}

proc box_size {box} {
    lassign $box x1 y1 x2 y2
    return [list [layout::um [expr {$x2 - $x1}]] [layout::um [expr {$y2 - $y1}]]]
}

proc remove {names} {
    foreach name $names {
        select clear
        select cell $name
        delete
    }
    select clear
}

# Kit cell placed away from the drawing, as layout::place_mos does it.
proc place_kit {generator name params} {
    set scratch $layout::scratch
    box values $scratch $scratch $scratch $scratch
    magic::gencell sky130::$generator $name {*}$params
    if {[instance list celldef $name] eq ""} {
        error "the generator did not place $name"
    }
    set box [instance_box [list $name]]
    lassign $box x1 y1 x2 y2
    set layout::scratch [expr {$scratch + ($x2 - $x1) + [layout::u 20]}]
    return $box
}

proc footprints {root} {
    global mos_models mos_widths mos_lengths mos_fingers
    global res_widths res_lengths cap_sides
    layout::init
    cellname create footprints
    load footprints
    set lines {}
    set index 0

    #==========================================================================
    # MOS rows
    #==========================================================================
    # A row is the device between its two dummies, as tia_stage1 draws it,
    # with gate contacts asked for on the top side only.
    foreach model $mos_models {
        foreach w $mos_widths {
            foreach l $mos_lengths {
                foreach nf $mos_fingers {
                    set name row[incr index]
                    set row [layout::mos_row $name $model $w $l $nf topc 1 botc 0]
                    set row [layout::move_row $row 0 0]
                    set names [list $name ${name}_dummy_left ${name}_dummy_right]
                    lassign [box_size [instance_box $names]] width height
                    lappend lines "row,$model,$w,$l,$nf,$width,$height"
                    remove $names
                }
            }
        }
    }

    #==========================================================================
    # Poly resistors
    #==========================================================================
    # One body without a guard ring, bodies along y as the kit draws them
    foreach w $res_widths {
        foreach l $res_lengths {
            set generator [layout::res_generator res_high_po $w]
            set params [sky130::${generator}_defaults]
            dict set params w $w
            dict set params l $l
            dict set params nx 1
            dict set params m 1
            dict set params guard 0
            set name res[incr index]
            lassign [box_size [place_kit $generator $name $params]] width height
            lappend lines "resistor,res_high_po,$w,$l,,$width,$height"
            remove [list $name]
        }
    }

    #==========================================================================
    # MIM capacitors
    #==========================================================================
    # Kit cell as drawn, for comparison with the rule-based footprint
    foreach side $cap_sides {
        set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
        dict set params w $side
        dict set params l $side
        set name cap[incr index]
        lassign [box_size [place_kit sky130_fd_pr__cap_mim_m3_1 $name $params]] width height
        lappend lines "capacitor,cap_mim_m3_1,$side,$side,,$width,$height"
        remove [list $name]
    }

    set handle [open footprints.csv w]
    puts $handle "kind,model,w,l,nf,width,height"
    puts $handle [join $lines \n]
    close $handle

    #==========================================================================
    # Drawn tia_stage1
    #==========================================================================
    # Bounding box of the cell as read back from its GDS, with the sizes it
    # was drawn from.
    source [file join $root build layout sizes.tcl]
    gds read [file join $root build gds tia_stage1.gds]
    load tia_stage1
    select top cell
    lassign [box_size [box values]] width height
    select clear

    set handle [open tia_stage1.csv w]
    puts $handle "name,model,w,l,nf,width,height"
    foreach name {pair tail load sense} {
        set device [dict get $sizes tia_stage1 $name]
        set nf ""
        if {[dict exists $device nf]} {
            set nf [dict get $device nf]
        }
        puts $handle "$name,[dict get $device model],[dict get $device w],[dict get $device l],$nf,,"
    }
    puts $handle "cell,tia_stage1,,,,$width,$height"
    close $handle
}

if {[catch {footprints $root} message options]} {
    puts stderr "footprints: $message"
    puts stderr [dict get $options -errorinfo]
    exit 1
}
quit -noprompt
