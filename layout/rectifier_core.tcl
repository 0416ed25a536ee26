# Rectifier core layout

# Offset unit sizes, in um
# Each variant sets the generator pump cap side, the generator diode width
# and fingers, and the gate cap side.
set unit_sizes(rectifying) {pump 5 diode 2 fingers 1 gate_cap 6.3}
set unit_sizes(clamp) {pump 5 diode 2 fingers 1 gate_cap 10}
set generator_diode_length 0.13
set generator_store_first 4
set generator_store 3.6
set tune_bleed_width 0.5
set tune_bleed_length 0.13
set calibrator_pump 3
set calibrator_diode_width 1
set calibrator_diode_length 0.13
set calibrator_store 2.5
set calibrator_bleed_width 1
set calibrator_bleed_length 0.13
set dummy_load_width 1
set dummy_load_length 0.26
set gate_resistor_width 0.5
set gate_resistor_length 51

# Stage sizes, in um
set main_finger_width 2
set main_fingers 6
set main_length 0.13
set coupling_cap 18
set stage_store 30
set mean_resistor_width 0.5
set mean_resistor_length 75
set mean_cap 6
set trunk_width 2.0

# Wiring, in um
# These tracks and bus lines stand further from their neighbours, because
# side coupling at the minimum pitch dominates their wiring capacitance.
set spaced_nets {follow node node_mean gate tune x1 x2 z1}
set spaced_gap 1.6

set out build/layout
if {[info exists env(LAYOUT_DIR)]} {set out $env(LAYOUT_DIR)}
file mkdir $out
set here [file dirname [file normalize [info script]]]
set python python3
if {[info exists env(PYTHON_EXE)]} {set python $env(PYTHON_EXE)}

# Drawing helpers

proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

# Generate each kit cell once, before the cell that uses it is opened
proc generated {gencell args} {
    global generated_cells
    set key "$gencell $args"
    if {![info exists generated_cells($key)]} {
        set generated_cells($key) [magic::gencell_makecell sg13g2::$gencell {*}$args]
    }
    return $generated_cells($key)
}

# Place a cell with its bounding box at a lower-left corner
proc place {cell inst x y {orient ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} {getcell $cell} else {getcell $cell $orient}
    identify $inst
    select cell $inst
    move to ${x}um ${y}um
    select cell $inst
    set bounds [box values]
    select clear
    return $bounds
}

proc place_centred {cell inst x y} {
    box values 0 0 0 0
    getcell $cell
    identify $inst
    select cell $inst
    set bounds [box values]
    set width [expr {[lindex $bounds 2] - [lindex $bounds 0]}]
    set height [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
    select clear
}

# Find a device terminal by its port label
proc pin {inst label} {
    box values -999um -999um -999um -999um
    goto $inst/$label
    set where [box values]
    if {[lindex $where 0] == -999} {
        error "no terminal $label on $inst"
    }
    return [lrange $where 0 1]
}

# Pad a via landing to the minimum metal area
proc pad {layer x y} {
    rect $layer [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
}

# Stack single vias from one metal to another at a point
set via_count 0
proc via {bottom top x y} {
    global via_count
    set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    set first [lsearch $metals $bottom]
    set last [lsearch $metals $top]
    for {set level $first} {$level < $last} {incr level} {
        set cell [generated via metalbot [lindex $metals $level] \
                      metaltop [lindex $metals [expr {$level + 1}]]]
        place_centred $cell via_[incr via_count] $x $y
        if {$level > $first && $level < 4} {
            pad [lindex $metals $level] $x $y
        }
    }
}

proc label_port {name layer x y index} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# Device row with its channel
# Devices sit in one n-well row, with every terminal taken down to a metal2
# channel below the row. S/D columns drop on metal1 and gates on metal3.
# The caps stand to the right of the row and drop on metal4, so their via
# stacks never meet a gate line.

# A single finger takes no gate strap, which would come within 0.18 um of
# its own S/D contacts
set pmos_options {guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}

proc generate_row {devices caps} {
    global pmos_options cell
    foreach {inst w nf l drain gate source well} $devices {
        set cell($inst) [generated sg13_lv_pmos w $w l $l nf $nf \
                             conn_gates [expr {$nf > 1}] {*}$pmos_options]
    }
    foreach {inst side top bottom} $caps {
        set cell($inst) [generated cap_cmim w $side l $side]
    }
    set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    for {set level 0} {$level < 6} {incr level} {
        generated via metalbot [lindex $metals $level] metaltop [lindex $metals [expr {$level + 1}]]
    }
}

# Draw the row from x0 with its device bottoms at y0, and return the
# track of each net and the right end of the channel
# Each device names its n-well's net. Neighbours on one net share a well,
# and a new net starts a new well, far enough on for NW.b1.
set well_space 2.4

proc device_row {devices caps nets x0 y0} {
    global cell plates well_space spaced_nets spaced_gap
    set plates {}

    # Lay out the channel tracks, below the finger straps if there are any
    set strap_room 0
    foreach {inst w nf l drain gate source well} $devices {
        if {$nf > 1} {set strap_room 1.0}
    }
    set y [expr {$y0 - 1.5 - $strap_room}]
    set previous ""
    foreach net $nets {
        if {$previous ne "" && ($net in $spaced_nets || $previous in $spaced_nets)} {
            set y [expr {$y - $spaced_gap}]
        }
        dict set track $net $y
        set y [expr {$y - 0.8}]
        set previous $net
    }

    # Place the devices in a row, leaving a tap column at each well's start
    set x $x0
    set row_top $y0
    set wells {}
    set previous ""
    foreach {inst w nf l drain gate source well} $devices {
        if {$well ne $previous} {
            if {$previous ne ""} {
                lappend wells $start [expr {$x - 0.8}] $previous
                set x [expr {$x - 0.8 + $well_space}]
            }
            set start $x
            set x [expr {$x + 2.0}]
            set previous $well
        }
        set bounds [place $cell($inst) $inst $x $y0]
        set x [expr {[lindex $bounds 2] + 0.8}]
        set row_top [expr {max($row_top, [lindex $bounds 3])}]
    }
    if {$previous ne ""} {lappend wells $start [expr {$x - 0.8}] $previous}
    set row_end [expr {$x - 0.8}]

    # Draw each well and tap it along the top
    set tap [expr {$row_top + 1.0}]
    foreach {start end well} $wells {
        set left [expr {$start + 0.95}]
        rect nwell [expr {$start + 0.4}] $y0 [expr {$end + 0.4}] [expr {$tap + 0.8}]
        rect nsc $left [expr {$tap - 0.15}] $end [expr {$tap + 0.15}]
        rect nsd [expr {$left - 0.07}] [expr {$tap - 0.22}] [expr {$end + 0.07}] [expr {$tap + 0.22}]
        rect metal1 [expr {$left - 0.05}] [expr {$tap - 0.2}] [expr {$end + 0.05}] [expr {$tap + 0.2}]
        vwire metal1 [expr {$start + 1.1}] [dict get $track $well] $tap 0.2
        via metal1 metal2 [expr {$start + 1.1}] [dict get $track $well]
        land $well [expr {$start + 1.1}]
    }

    # Drop every S/D column on metal1 and every gate on metal3
    # The fingers of a wide device meet a metal2 strap for each net just
    # below the device, and only the first column of each net runs on to
    # the channel, because side coupling between long parallel columns
    # dominated the capacitance of the nets that they carry.
    foreach {inst w nf l drain gate source well} $devices {
        if {$nf == 1} {
            set columns [list [pin $inst D] $drain [pin $inst S] $source]
            foreach {point net} $columns {
                lassign $point cx cy
                vwire metal1 $cx [dict get $track $net] $cy 0.2
                via metal1 metal2 $cx [dict get $track $net]
                land $net $cx
            }
        } else {
            lassign [pin $inst D0] first cy
            set pitch [expr {[lindex [pin $inst S1] 0] - $first}]
            set strap(0) [expr {$y0 - 0.6}]
            set strap(1) [expr {$y0 - 1.2}]
            for {set k 0} {$k <= $nf} {incr k} {
                set role [expr {$k % 2}]
                set net [expr {$role ? $source : $drain}]
                set cx [expr {$first + $k * $pitch}]
                if {$k < 2} {
                    vwire metal1 $cx [dict get $track $net] $cy 0.2
                    via metal1 metal2 $cx [dict get $track $net]
                    land $net $cx
                } else {
                    vwire metal1 $cx $strap($role) $cy 0.2
                }
                via metal1 metal2 $cx $strap($role)
                set reach($role) $cx
            }
            hwire metal2 $first $reach(0) $strap(0) 0.3
            hwire metal2 [expr {$first + $pitch}] $reach(1) $strap(1) 0.3
        }
        lassign [pin $inst G] gx gy
        rect metal1 [expr {$gx - 0.105}] [expr {$gy - 0.105}] [expr {$gx + 0.105}] [expr {$gy + 0.4}]
        via metal1 metal3 $gx $gy
        vwire metal3 $gx [dict get $track $gate] $gy 0.2
        via metal2 metal3 $gx [dict get $track $gate]
        land $gate $gx
    }

    # Place the caps to the right of the row, and raise a cap whose bottom
    # plate has no track level with the tallest, so that the caller meets
    # its plate at the row's top edge
    set x [expr {$row_end + 4.0}]
    set channel_end $x
    set tallest 0
    foreach {inst side top bottom} $caps {
        set tallest [expr {max($tallest, $side)}]
    }
    foreach {inst side top bottom} $caps {
        set base [expr {$y0 + 1.0}]
        if {![dict exists $track $bottom]} {
            set base [expr {$base + $tallest - $side}]
        }
        set bounds [place $cell($inst) $inst [expr {$x + 2.4}] $base]
        lassign $bounds left base right peak
        set middle [expr {($base + $peak) / 2.0}]

        # Bring the top plate out on TopMetal1 to the left
        set drop [expr {$left - 1.5}]
        rect metal6 [expr {$left - 2.4}] [expr {$middle - 0.9}] [expr {($left + $right) / 2.0}] [expr {$middle + 0.9}]
        via metal4 metal6 $drop $middle
        vwire metal4 $drop [dict get $track $top] $middle 0.3
        via metal2 metal4 $drop [dict get $track $top]
        land $top $drop

        # Bring the bottom plate out on metal5 to the right, or leave a
        # plate whose net has no track for the caller to wire from its top
        # edge
        set drop [expr {$right + 0.8}]
        if {![dict exists $track $bottom]} {
            lappend plates $bottom [expr {$right - 0.6}] $peak
        } else {
            rect metal5 $right [expr {$middle - 0.5}] [expr {$right + 1.2}] [expr {$middle + 0.5}]
            via metal4 metal5 $drop $middle
            vwire metal4 $drop [dict get $track $bottom] $middle 0.3
            via metal2 metal4 $drop [dict get $track $bottom]
            land $bottom $drop
        }
        set x [expr {$right + 2.1}]
        set channel_end [expr {$right + 1.5}]
    }
    return [list $track $channel_end]
}

# Note where a net lands on its track, and run each track only as far as
# its landings, to keep wiring capacitance off rf and the stage nodes
proc land {net x} {
    global landings
    lappend landings($net) $x
}

proc run_tracks {track} {
    global landings
    dict for {net y} $track {
        set xs [lsort -real $landings($net)]
        hwire metal2 [lindex $xs 0] [lindex $xs end] $y 0.3
    }
    array unset landings
}

proc write_cell {name} {
    global out here python
    select top cell
    gds write $out/$name.gds
    puts "rectifier_core: wrote $out/$name.gds"

    # Remove a GDS that lacks the resistor layers, so that no check reads it
    if {[catch {exec $python [file join $here resistor_layers.py] $out/$name.gds >@ stdout} message]} {
        file delete $out/$name.gds
        error $message
    }
}

# Offset unit

proc offset_unit_lists {sizes} {
    foreach name {generator_diode_length generator_store generator_store_first tune_bleed_width tune_bleed_length
                  calibrator_pump calibrator_diode_width calibrator_diode_length
                  calibrator_store calibrator_bleed_width calibrator_bleed_length
                  dummy_load_width dummy_load_length} {
        upvar #0 $name $name
    }
    set finger [expr {[dict get $sizes diode] / double([dict get $sizes fingers])}]
    set fingers [dict get $sizes fingers]

    # List the devices: name, finger width, fingers, length, drain, gate,
    # source and n-well, the tune bleed first, beside the main device
    # The pumped nodes x1, x2 and z1 swing with rf through their pumps, and
    # each femtofarad of their wiring takes swing from the generators, whose
    # diodes work in weak inversion. So their diodes stand at the row's
    # right end, and their pumps first right of the row in the opposite
    # order, which keeps each pumped track short: z1 crosses only its own
    # diodes, x2 the calibrator's diodes and pump, x1 two diodes more and
    # the x2 pump.
    set devices [list \
        tb $tune_bleed_width 1 $tune_bleed_length tune tune ref ref \
        cb $calibrator_bleed_width 1 $calibrator_bleed_length cal cal ref ref \
        dl $dummy_load_width 1 $dummy_load_length tune cal ref ref \
        gd1 $finger $fingers $generator_diode_length supply supply x1 ref \
        gd2 $finger $fingers $generator_diode_length x1 x1 y1 ref \
        gd3 $finger $fingers $generator_diode_length y1 y1 x2 ref \
        gd4 $finger $fingers $generator_diode_length x2 x2 tune ref \
        cd2 $calibrator_diode_width 1 $calibrator_diode_length z1 z1 cal ref \
        cd1 $calibrator_diode_width 1 $calibrator_diode_length supply supply z1 ref]

    # List the caps: name, side, top plate, bottom plate, the pumps first,
    # then the gate cap and the stores
    set caps [list \
        cp1 $calibrator_pump z1 pump \
        gp2 [dict get $sizes pump] x2 pump \
        gp1 [dict get $sizes pump] x1 pump \
        cg [dict get $sizes gate_cap] follow gate \
        gs1 $generator_store_first supply y1 \
        gs2 $generator_store supply tune \
        cs1 $calibrator_store supply cal]
    return [list $devices $caps]
}

# Branches
# A branch is one main device and its own offset unit in one row, with the
# tune bleed right beside the device. Each main device takes its terminals
# from the unit's nets where the stage joins them, and from a port of its
# own otherwise. The clamp device's well is on the stage's upper node, apart
# from its unit's well on the drain mean.
# The gate resistor's nets and vss take the lowest tracks. Its drops come up
# from below, and a drop that passed a higher track would meet any gate or
# cap drop that comes down to that track at the same place, a short that
# DRC does not see.

set unit_ports {ref supply pump gate follow vss}
# The pumped nets take the highest tracks, nearest the devices. Each
# femtofarad on them takes swing from the generators, whose diodes work in
# weak inversion, and a column that ran down past the other tracks carried
# most of their wiring: about 16 um of metal1 each, with its side
# capacitance.
set pumped_nets {x1 x2 z1}
set unit_nets {y1 cal}
set branch_main(clamp_branch) {
    sizes clamp drain follow source supply well body own body}
set branch_main(rectifying_branch) {
    sizes rectifying drain supply source source well ref own source}

proc branch {name write} {
    global pumped_nets unit_nets unit_ports unit_sizes branch_main plates
    global main_finger_width main_fingers main_length
    global gate_resistor_width gate_resistor_length
    set main $branch_main($name)
    lassign [offset_unit_lists $unit_sizes([dict get $main sizes])] devices caps
    set devices [concat [list main $main_finger_width $main_fingers $main_length \
                             [dict get $main drain] gate [dict get $main source] \
                             [dict get $main well]] $devices]
    set ports [concat $unit_ports [dict get $main own]]
    set nets [concat $pumped_nets {ref supply follow} [dict get $main own] $unit_nets \
                  {tune gate vss}]
    generate_row $devices $caps
    set resistor [generated rhigh w $gate_resistor_width l $gate_resistor_length bar 0]

    load $name
    select top cell
    delete
    lassign [device_row $devices $caps $nets 0 0] track channel_end
    set channel_bottom [expr {[dict get $track [lindex $nets end]] - 0.4}]

    # Place the gate resistor under the channel, lying down, and start from
    # the metal2 that the kit cell already puts on each end
    set bounds [place $resistor rg 1.0 [expr {$channel_bottom - 4.0}] 90]
    foreach {end net} {R2 tune R1 gate} {
        lassign [pin rg $end] rx ry
        pad metal2 $rx $ry
        via metal2 metal3 $rx $ry
        vwire metal3 $rx [dict get $track $net] $ry 0.2
        via metal2 metal3 $rx [dict get $track $net]
        land $net $rx
    }
    lassign [pin rg B] bx by
    vwire metal1 $bx [dict get $track vss] $by 0.2
    via metal1 metal2 $bx [dict get $track vss]
    land vss $bx
    set channel_end [expr {max($channel_end, [lindex $bounds 2])}]

    # Join the pump plates on metal5 above the caps
    # The pump is rf, so it takes no track in the channel and leaves the
    # branch at the top, where the stage takes it up to the trunk.
    select top cell
    set pump_y [expr {[lindex [box values] 3] + 1.0}]
    set pump_xs {}
    foreach {net px py} $plates {
        vwire metal5 $px $py $pump_y 0.5
        lappend pump_xs $px
    }
    set pump_xs [lsort -real $pump_xs]
    hwire metal5 [lindex $pump_xs 0] [lindex $pump_xs end] $pump_y 0.5

    # Run the tracks and label the ports at their left ends
    set ports [lsearch -all -inline -not $ports pump]
    foreach net $ports {
        land $net 0.3
    }
    run_tracks $track
    set index 1
    foreach net $ports {
        label_port $net metal2 0.5 [dict get $track $net] $index
        incr index
    }
    label_port pump metal5 [lindex $pump_xs 0] $pump_y $index
    if {$write} {write_cell $name}
}

# Rectifier stage
# The rectifying branch stands at the bottom with its caps up, and the clamp
# branch above it upside down, so both branches' pump caps face the rf trunk
# between them. The coupling cap stands in the same gap at the left, over the
# main devices, and its bottom plate meets the trunk. The drain-mean and store
# caps stand above the clamp branch. Every net but rf meets a vertical metal3
# bus on the left, and the drain-mean resistor stands to the left of the bus.

set stage_nets {lower upper vss node node_mean}
set stage_tracks {lower upper vss node_mean}

proc rectifier_stage {name write} {
    global stage_nets stage_tracks plates trunk_width spaced_nets spaced_gap
    global trunk_reach coupling_cap stage_store mean_cap mean_resistor_width mean_resistor_length
    set caps [list \
        cf $mean_cap node_mean lower \
        cs $stage_store upper vss]
    generate_row {} $caps
    set coupling [generated cap_cmim w $coupling_cap l $coupling_cap]
    set resistor [generated rhigh w $mean_resistor_width l $mean_resistor_length bar 0]

    load $name
    select top cell
    delete

    # Give each net a bus line left of the cells
    set x -1.5
    set previous ""
    foreach net $stage_nets {
        if {$previous ne "" && ($net in $spaced_nets || $previous in $spaced_nets)} {
            set x [expr {$x - $spaced_gap}]
        }
        set previous $net
        set bus($net) $x
        set reach($net) {}
        set x [expr {$x - 0.8}]
    }
    set bus_left [expr {$x - 0.2}]

    # Place the branches facing each other across the trunk
    # The gap keeps each pump via's TopMetal1 clear of the caps' own (TM1.b).
    set bounds [place rectifying_branch xor 0 0]
    set trunk [expr {[lindex $bounds 3] + 3.0}]
    set bounds [place clamp_branch xoc 0 [expr {$trunk + 3.0}] v]
    set ports {
        xor {ref upper supply upper follow upper vss vss source node}
        xoc {ref node_mean supply lower follow node vss vss body upper}}
    foreach {unit map} $ports {
        foreach {port net} $map {
            lassign [pin $unit $port] px py
            hwire metal2 $bus($net) $px $py 0.3
            via metal2 metal3 $bus($net) $py
            lappend reach($net) $py
        }
    }

    # Draw the drain-mean and store caps above the clamp branch
    set y0 [expr {[lindex $bounds 3] + 8.0}]
    lassign [device_row {} $caps $stage_tracks 0 $y0] track channel_end
    foreach net $stage_tracks {
        set y [dict get $track $net]
        via metal2 metal3 $bus($net) $y
        land $net $bus($net)
        lappend reach($net) $y
    }
    run_tracks $track

    # Centre the coupling cap on the trunk, over the main devices
    place_centred $coupling cc 12.0 $trunk
    select cell cc
    lassign [box values] left base right peak
    select clear

    # Bring the top plate (node) out on TopMetal1 to the left and down to
    # the node bus on metal4, a quarter of the cap above the trunk, so that
    # the trunk's join from the stage before does not run over the lead
    set drop [expr {$left - 1.5}]
    set lead [expr {$trunk + ($peak - $base) / 4.0}]
    rect metal6 [expr {$left - 2.4}] [expr {$lead - 0.9}] [expr {($left + $right) / 2.0}] [expr {$lead + 0.9}]
    via metal4 metal6 $drop $lead
    hwire metal4 $bus(node) $drop $lead 0.3
    via metal3 metal4 $bus(node) $lead
    lappend reach(node) $lead

    # Feed the trunk from the coupling cap's bottom plate on both sides, far
    # enough out that each via's TopMetal1 clears the top plate (TM1.b)
    # The trunk from the stage before lands on the left feed, and the plate
    # carries rf across, so no TopMetal2 runs over the node plate.
    set entry [expr {$left - 3.0}]
    rect metal5 [expr {$entry - 0.3}] [expr {$trunk - 0.5}] $left [expr {$trunk + 0.5}]
    via metal5 metal7 $entry $trunk
    set feed [expr {$right + 3.0}]
    rect metal5 $right [expr {$trunk - 0.5}] [expr {$feed + 0.3}] [expr {$trunk + 0.5}]
    via metal5 metal7 $feed $trunk
    set feeds [list $feed]

    # Take each branch's pumps to the trunk on metal5, and join them there
    # under a single via, because two vias side by side leave their
    # TopMetal1 pads too close (TM1.b)
    set pumps {}
    foreach unit {xor xoc} {
        lassign [pin $unit pump] px py
        vwire metal5 $px $py $trunk 0.5
        lappend pumps $px
    }
    hwire metal5 [lindex $pumps 0] [lindex $pumps 1] $trunk 0.5
    via metal5 metal7 [lindex $pumps 0] $trunk
    lappend feeds [lindex $pumps 0]

    # Run the trunk only between its feeds, and note how far it reaches
    # right of the entry, where the next stage's join starts
    set feeds [lsort -real $feeds]
    hwire metal7 [lindex $feeds 0] [lindex $feeds end] $trunk $trunk_width
    set trunk_reach [expr {[lindex $feeds end] - $entry}]

    # Stand the drain-mean resistor left of the bus, its node end level
    # with the lowest node connection, so the node bus gets no longer
    set bounds [place $resistor rf_mean [expr {$bus_left - 5.0}] 0]
    lassign [pin rf_mean R2] rx ry
    set shift [expr {[lindex [lsort -real $reach(node)] 0] - $ry}]
    select cell rf_mean
    move to [lindex $bounds 0]um [expr {[lindex $bounds 1] + $shift}]um
    select clear
    # An end that comes within a track's pitch of its own net's track in
    # the cap row joins that track's via, since two vias 60 nm apart make
    # one shape of the wrong size (V2.a)
    foreach {end net} {R2 node R1 node_mean} {
        lassign [pin rf_mean $end] rx ry
        pad metal2 $rx $ry
        set join $ry
        if {[dict exists $track $net] && abs([dict get $track $net] - $ry) < 0.8} {
            set join [dict get $track $net]
            vwire metal2 $rx $ry $join 0.3
        }
        hwire metal2 $rx $bus($net) $join 0.3
        via metal2 metal3 $bus($net) $join
        lappend reach($net) $join
    }
    lassign [pin rf_mean B] bx by
    via metal1 metal2 $bx $by
    hwire metal2 $bx $bus(vss) $by 0.3
    via metal2 metal3 $bus(vss) $by
    lappend reach(vss) $by

    # Draw the bus lines
    foreach net $stage_nets {
        set ys [lsort -real $reach($net)]
        vwire metal3 $bus($net) [lindex $ys 0] [lindex $ys end] 0.2
    }

    # Label the ports
    label_port rf metal7 $entry $trunk 1
    set index 2
    foreach net {lower upper vss} {
        label_port $net metal2 [expr {$bus($net) + 0.4}] [dict get $track $net] $index
        incr index
    }
    if {$write} {write_cell $name}
}

# Rectifier core
# The four stages stand in a row in one orientation, and the rf trunks join
# into one. Each stage's lower, upper and vss bus lines run down past the
# stage to metal4 lines below the row, which chain each upper node to the
# next stage's lower node and join every vss.

set stage_count 4
set stage_gap 5.0

proc rectifier_core {name} {
    global stage_count stage_gap trunk_width trunk_reach
    load $name
    select top cell
    delete

    # Place the stages
    set x 0
    for {set index 1} {$index <= $stage_count} {incr index} {
        set bounds [place rectifier_stage s$index $x 0]
        set x [expr {[lindex $bounds 2] + $stage_gap}]
        set bottom [lindex $bounds 1]
    }
    set right [expr {$x - $stage_gap}]

    # Lay the chain lines under the row, alternating so that neighbours
    # never meet where one stage's line hands over to the next
    set chain_y [list [expr {$bottom - 2.0}] [expr {$bottom - 3.5}]]
    set vss_y [expr {$bottom - 5.5}]

    # Find each stage's bus lines from its port labels
    for {set index 1} {$index <= $stage_count} {incr index} {
        foreach net {lower upper vss} {
            lassign [pin s$index $net] px py
            set bus($index,$net) [expr {$px - 0.4}]
            set top($index,$net) $py
        }
    }

    # Join every vss, and the first stage's lower node too
    set vss_left [expr {$bus(1,vss) - 3.0}]
    hwire metal4 $vss_left $right $vss_y 1.5
    set joins [list 1 lower $vss_y]
    for {set index 1} {$index <= $stage_count} {incr index} {
        lappend joins $index vss $vss_y
    }

    # Chain each upper node to the next stage's lower node, the last to rail
    for {set index 1} {$index <= $stage_count} {incr index} {
        set y [lindex $chain_y [expr {($index - 1) % 2}]]
        if {$index < $stage_count} {
            hwire metal4 $bus($index,upper) $bus([expr {$index + 1}],lower) $y 0.5
            lappend joins [expr {$index + 1}] lower $y
        } else {
            set rail_end [expr {$right + 2.0}]
            hwire metal4 $bus($index,upper) $rail_end $y 0.5
            set rail_y $y
        }
        lappend joins $index upper $y
    }

    # Run each bus line down to its metal4 line
    foreach {index net y} $joins {
        vwire metal3 $bus($index,$net) $y $top($index,$net) 0.2
        via metal3 metal4 $bus($index,$net) $y
    }

    # Join each stage's trunk to the next stage's entry
    lassign [pin s1 rf] first trunk
    for {set index 1} {$index < $stage_count} {incr index} {
        lassign [pin s$index rf] start
        lassign [pin s[expr {$index + 1}] rf] end
        hwire metal7 [expr {$start + $trunk_reach}] $end $trunk $trunk_width
    }

    # Label the ports
    label_port rf metal7 [expr {$first + $trunk_reach}] $trunk 1
    label_port rail metal4 [expr {$rail_end - 0.5}] $rail_y 2
    label_port vss metal4 [expr {$vss_left + 0.5}] $vss_y 3
    write_cell $name
}

# Draw each written cell in a Magic of its own
# A second GDS write of the same rhigh cell in one session gives its pSD a
# hole over the body, which breaks DRC (EXTB.c) and LVS, so every cell that
# is written gets a fresh session.
set written {rectifier_core}
if {[info exists env(LAYOUT_CELLS)]} {set written $env(LAYOUT_CELLS)}
if {![info exists env(LAYOUT_CELL)]} {
    set rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    foreach name $written {
        puts "rectifier_core: drawing $name, log in $out/$name.log"
        set env(LAYOUT_CELL) $name
        if {[catch {exec magic -dnull -noconsole -rcfile $rcfile [info script] > $out/$name.log 2>@1}]
            || ![file exists $out/$name.gds]} {
            puts stderr "rectifier_core: error: $name was not drawn, see $out/$name.log"
            exit 1
        }
        exec grep "^resistor_layers\\|^rectifier_core" $out/$name.log >@ stdout
    }
    quit -noprompt
}

# Draw the cells below the written one, and write only that
set target $env(LAYOUT_CELL)
file delete $out/$target.gds
branch rectifying_branch [expr {$target eq "rectifying_branch"}]
branch clamp_branch [expr {$target eq "clamp_branch"}]
if {$target in {rectifier_stage rectifier_core}} {
    rectifier_stage rectifier_stage [expr {$target eq "rectifier_stage"}]
}
if {$target eq "rectifier_core"} {rectifier_core rectifier_core}
quit -noprompt
