# ----------------------------------------------------------------------------
# pfd_route.tcl  Placement and routing of the phase detector
# ----------------------------------------------------------------------------
# Run from the project root after layout/logic.tcl:
#   openroad -exit layout/pfd_route.tcl

set root [pwd]
lappend auto_path [file join $root lib]
package require montage

namespace eval ::route {
    variable cells   build/logic/logic.lef
    variable folder  build/pfd
    variable output  build/pfd/pfd.def

    # Floorplan in um. The tap pins lie on the top edge at the line's cell
    # pitch, each over its receiver in the top row, so every tap wire is
    # the same. The ring of VDD and VSS runs between core and edge.
    # The site, rows, margins, tap offset and utilisation come from
    # ::montage::pfd::floorplan, which the area model of size dll shares.
    variable plan {
        ring_width   0.60
        ring_space   0.42
        ring_offset  0.42
        pin_width    0.20
        pin_depth    0.60
        seed         1
    }

    # Cells of the phase detector's core at fixed places: the parts of each
    # flop, from its clock inverter inward, and the reset gates
    variable core {
        flop  {ci t1 f1 b1 t2 f2 b2}
        reset {both rpn rpi}
    }

    # Pins by edge; the pump's and the bias pins face the pump below
    variable edges {
        left   {CLK_REF RESET LOCKED}
        bottom {VCTRL VCP UP UPB DN DNB RESETB}
    }
}

proc ::route::fail {message} {
    variable output
    puts stderr "pfd_route: $message"
    file delete -force $output
    exit 1
}

proc ::route::snap {value step} {
    return [expr {round($value / $step) * $step}]
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
proc ::route::netlist {} {
    variable folder
    set cell [::montage::cellfile::read cells/gdc.tcl]
    set sizes [dict get $cell sizes]
    set params [list wsn [dict get $sizes wsn] wsp [dict get $sizes wsp] ls [dict get $sizes ls]]
    file mkdir $folder
    set path [file join $folder pfd.v]
    ::montage::write_files [list $path [::montage::pfd::verilog $params]]
    lassign [::montage::sizecell::cell_outline $sizes] pitch height
    return [list $path $pitch $params]
}

# Summed width of the placed cells in um, from the LEF macros
proc ::route::cell_width {} {
    set total 0.0
    foreach inst [[ord::get_db_block] getInsts] {
        set total [expr {$total + [ord::dbu_to_microns [[$inst getMaster] getWidth]]}]
    }
    return $total
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
proc ::route::main {} {
    set_thread_count [expr {[info exists ::env(ROUTE_THREADS)] ? $::env(ROUTE_THREADS) : 4}]
    variable cells
    variable output
    variable plan
    variable edges
    variable folder

    if {![file readable $cells]} { fail "cannot read $cells; run layout/logic.tcl first" }
    set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    if {![file readable $tech]} { fail "cannot read the kit's technology LEF $tech" }
    lassign [netlist] verilog pitch params
    file delete -force $output

    read_lef $tech
    read_lef $cells
    read_verilog $verilog
    link_design pfd

    # Floorplan: the tap span sets the width, the cell area the rows
    set plan [dict merge $plan $::montage::pfd::floorplan]
    set site [dict get $plan site]
    set row [dict get $plan row]
    set margin [dict get $plan margin_x]
    set margin_y [dict get $plan margin_y]
    set taps [llength [::montage::pfd::tap_ports]]
    set offset [dict get $plan tap_offset]
    set width [snap [expr {2 * $offset + ($taps - 1) * $pitch}] $site]
    set core_width [expr {$width - 2 * $margin}]
    set rows [expr {int(ceil([cell_width] / ($core_width * [dict get $plan utilisation])))}]
    # The area model of size dll sums the same widths from its own table
    set model [::montage::pfd::cell_width $params]
    if {abs($model - [cell_width]) > 1e-6} {
        fail "the placed cells are [cell_width] um wide, ::montage::pfd::cell_widths gives $model um"
    }
    set outline [::montage::pfd::outline $pitch $params]
    if {abs([dict get $outline width] - $width) > 1e-6 || [dict get $outline rows] != $rows} {
        fail "the floorplan ($width um, $rows rows) differs from ::montage::pfd::outline ($outline)"
    }
    set height [expr {$rows * $row + 2 * $margin_y}]
    initialize_floorplan -die_area [list 0 0 $width $height] \
        -core_area [list $margin $margin_y [expr {$width - $margin}] [expr {$height - $margin_y}]] -site logic_site
    foreach layer {Metal1 Metal2 Metal3 Metal4} {
        make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42
    }

    # Pins: taps on the top edge at the line's pitch, the rest spread
    set depth [dict get $plan pin_depth]
    set half [expr {[dict get $plan pin_width] / 2.0}]
    for {set k 0} {$k < $taps} {incr k} {
        set x [snap [expr {$offset + $k * $pitch}] 0.005]
        place_pin -pin_name TAP$k -layer Metal2 -location [list $x [expr {$height - $depth / 2.0}]] \
            -pin_size [list [dict get $plan pin_width] $depth]
    }
    dict for {edge names} $edges {
        set count [llength $names]
        set index 0
        foreach name $names {
            incr index
            if {$edge eq "left"} {
                set y [snap [expr {$margin_y + $index * ($height - 2 * $margin_y) / ($count + 1)}] 0.42]
                place_pin -pin_name $name -layer Metal3 -location [list [expr {$depth / 2.0}] [expr {$y + 0.21}]] \
                    -pin_size [list $depth [dict get $plan pin_width]]
            } else {
                set x [snap [expr {$margin + $index * ($width - 2 * $margin) / ($count + 1)}] $site]
                place_pin -pin_name $name -layer Metal2 -location [list [expr {$x + 0.24}] [expr {$depth / 2.0}]] \
                    -pin_size [list [dict get $plan pin_width] $depth]
            }
        }
    }

    # Receivers fixed in the top row, each input under its tap pin, and
    # their drivers in the row below, under the receiver. TAP0 and TAP16
    # have two more drivers, beside the first on the side of the tap that
    # has none and in the row below that, as mirror images so that the
    # detector's and the window's wires match.
    set block [ord::get_db_block]
    set rows_by_height [lsort -integer -decreasing -index 0 \
        [lmap candidate [$block getRows] {list [lindex [$candidate getOrigin] 1] $candidate}]]
    set site_dbu [ord::microns_to_dbu $site]
    set master [[$block findInst rx0] getMaster]
    set input [[$master findMTerm A] getBBox]
    set input_x [ord::dbu_to_microns [expr {([$input xMin] + [$input xMax]) / 2}]]
    foreach entry [lrange $rows_by_height 0 2] {
        set row_of([llength [array names row_of]]) [lindex $entry 1]
        if {[[lindex $entry 1] getOrient] in {MY R180}} {
            fail "a row of the receivers is mirrored left to right ([[lindex $entry 1] getOrient])"
        }
    }
    set driver_width [[[$block findInst d0p] getMaster] getWidth]
    set receiver_width [$master getWidth]
    for {set k 0} {$k < $taps} {incr k} {
        lassign [$row_of(0) getOrigin] row_x row_y
        set target [ord::microns_to_dbu [expr {$offset + $k * $pitch - $input_x}]]
        set x [expr {$row_x + round(double($target - $row_x) / $site_dbu) * $site_dbu}]
        set places [list rx$k 0 $x]
        if {[$block findInst d$k] ne "NULL"} {
            lappend places d$k 1 $x
        } elseif {$k == 0} {
            lappend places d0p 1 $x d0w 1 [expr {$x + $driver_width}] d0s 2 $x
        } elseif {$k == $taps - 1} {
            set right [expr {$x + $receiver_width - $driver_width}]
            lappend places d${k}p 1 $right d${k}w 1 [expr {$right - $driver_width}] d${k}s 2 $right
        }
        foreach {name level at} $places {
            lassign [$row_of($level) getOrigin] ignored y
            place_inst -name $name -location [list [ord::dbu_to_microns $at] [ord::dbu_to_microns $y]] \
                -orientation [$row_of($level) getOrient] -status FIRM
        }
    }

    # Phase detector core: the UP flop beside TAP0's drivers and the DN flop
    # beside TAP16's, each in the fourth row from the top with its clock
    # inverter outermost, and the reset gates in the middle of that row.
    # The two clock wires, the wires from the flops' inner nodes to the
    # reset gates and the reset's wires back to the flops are then of about
    # equal length, so TAP0 and TAP16 see the same paths to UP and DN.
    variable core
    lassign [[lindex $rows_by_height 3 1] getOrigin] core_x core_y
    set core_orient [[lindex $rows_by_height 3 1] getOrient]
    set core_right [expr {$core_x + [ord::microns_to_dbu $core_width]}]
    set x $core_x
    set xr $core_right
    foreach part [dict get $core flop] {
        set left [$block findInst upf_$part]
        set right [$block findInst dnf_$part]
        if {$left eq "NULL" || $right eq "NULL"} { fail "the detector has no flop cell upf_$part or dnf_$part" }
        place_inst -name upf_$part -location [list [ord::dbu_to_microns $x] [ord::dbu_to_microns $core_y]] \
            -orientation $core_orient -status FIRM
        set x [expr {$x + [[$left getMaster] getWidth]}]
        set xr [expr {$xr - [[$right getMaster] getWidth]}]
        place_inst -name dnf_$part -location [list [ord::dbu_to_microns $xr] [ord::dbu_to_microns $core_y]] \
            -orientation $core_orient -status FIRM
    }
    set reset_width 0
    foreach name [dict get $core reset] {
        if {[$block findInst $name] eq "NULL"} { fail "the detector has no reset gate $name" }
        incr reset_width [[[$block findInst $name] getMaster] getWidth]
    }
    set x [expr {($core_x + $core_right - $reset_width) / 2}]
    set x [expr {$core_x + ($x - $core_x) / $site_dbu * $site_dbu}]
    foreach name [dict get $core reset] {
        place_inst -name $name -location [list [ord::dbu_to_microns $x] [ord::dbu_to_microns $core_y]] \
            -orientation $core_orient -status FIRM
        incr x [[[$block findInst $name] getMaster] getWidth]
    }

    # Supplies: rails of every row into a ring around the core
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
    set_voltage_domain -power VDD -ground VSS
    define_pdn_grid -name core
    add_pdn_ring -grid core -layers {Metal2 Metal3} -widths [dict get $plan ring_width] \
        -spacings [dict get $plan ring_space] -core_offsets [dict get $plan ring_offset]
    add_pdn_stripe -grid core -layer Metal1 -followpins -extend_to_core_ring
    add_pdn_connect -grid core -layers {Metal1 Metal2}
    add_pdn_connect -grid core -layers {Metal2 Metal3}
    pdngen

    # Placement, fillers and routing
    set_routing_layers -signal Metal2-Metal4
    global_placement -density [dict get $plan utilisation]
    detailed_placement
    filler_placement {logic_fill4 logic_fill2 logic_fill1}
    check_placement -verbose
    global_route
    if {[info exists ::env(ROUTE_STOP)]} { write_db [file join $folder placed.odb]; return }
    detailed_route -output_drc [file join $folder route_drc.rpt] -verbose 0 -or_seed [dict get $plan seed]
    set violations [detailed_route_num_drvs]
    if {$violations > 0} {
        fail "the router left $violations violations, see [file join $folder route_drc.rpt]"
    }
    write_def $output
    puts [format "pfd_route: %.3f x %.3f um, %d rows, %d instances, written to %s" \
        $width $height $rows [llength [$block getInsts]] $output]
}

if {[catch {::route::main} message]} {
    ::route::fail $message
}
