# ----------------------------------------------------------------------------
# dll.tcl  Top level of the locked delay line
# ----------------------------------------------------------------------------
# The locked line joins the open-loop line vcdl, the detector pfd, the pump
# cp and the loop capacitor loopcap. VCTRL and VCP are inner nets: the line's
# bias makes VCP from VCTRL, and the pump and the detector's starved stages
# take both.
namespace eval ::montage::dll {
    # Floorplan in um, shared by layout/dll.tcl and the area model of size
    # dll. The line's row and the capacitor's strip form the top row; the
    # detector sits under the line, the pump right of it under the strip.
    #   left_margin  outline left of the line's left edge, for the supply
    #                spines and the CLK_REF riser
    #   row_gap      detector's top edge below the line's bottom edge
    #   cap_gap      capacitor's left edge right of the line's right edge
    #   pump_gap     pump's left edge right of the detector's right edge
    #   pump_rise    pump's bottom edge above the detector's, which puts the
    #                pump's VDD rail on a VDD rail of the detector's rows
    #   track_first  first channel track below the detector's bottom edge
    #   track_pitch  channel track pitch (0.20 um line, 0.21 um space)
    #   channel_edge outline below the last track's centre
    variable floorplan {
        left_margin  2.32
        row_gap      0.80
        cap_gap      1.74
        pump_gap     1.00
        pump_rise    8.52
        track_first  0.60
        track_pitch  0.41
        channel_edge 0.40
    }

    # Detector pins on its bottom edge that the channel takes to the pump,
    # from the top track down
    variable channel {VCTRL VCP UP UPB DN DNB RESETB}
}

# Outline of the locked line in um from the line's row, the capacitor's
# strip width and the detector's height, as a dict of width, height, area
proc ::montage::dll::outline {line_width line_height strip_width detector_height} {
    variable floorplan
    variable channel
    set width [expr {[dict get $floorplan left_margin] + $line_width + [dict get $floorplan cap_gap] + $strip_width}]
    set height [expr {$line_height + [dict get $floorplan row_gap] + $detector_height \
        + [dict get $floorplan track_first] + ([llength $channel] - 1) * [dict get $floorplan track_pitch] \
        + [dict get $floorplan channel_edge]}]
    return [dict create width $width height $height area [expr {$width * $height}]]
}

# Ports in the order of architecture 1.1
proc ::montage::dll::ports {} {
    return [concat CLK_REF RESET [::montage::pfd::tap_ports] LOCKED VDD VSS]
}

# Subcell instances as {name {cell {port net ...}}}, each port of each cell
# given, in the cell's own port order
proc ::montage::dll::instances {} {
    set same {}
    foreach tap [::montage::pfd::tap_ports] { lappend same $tap $tap }
    set line [concat [list CLK_REF CLK_REF VCTRL VCTRL VCP VCP] $same [list VDD VDD VSS VSS]]
    set detector [concat $same [list CLK_REF CLK_REF RESET RESET VCTRL VCTRL VCP VCP VDD VDD VSS VSS \
        UP UP UPB UPB DN DN DNB DNB RESETB RESETB LOCKED LOCKED]]
    set pump {UP UP UPB UPB DN DN DNB DNB RESETB RESETB VCP VCP VCTRL VCTRL VDD VDD VSS VSS}
    set capacitor {VCTRL VCTRL VSS VSS}
    return [list XLINE [list vcdl $line] XPFD [list pfd $detector] XCP [list cp $pump] XCAP [list loopcap $capacitor]]
}

# Predicted bounding-box area in um2 of the locked line, from the loop
# that size dll wrote. A missing or garbled loop, or a missing, garbled or
# non-positive area, fails.
proc ::montage::dll::predicted_area {path} {
    set design [::montage::sizedll::read_design $path]
    if {![dict exists $design area]} {
        ::montage::fail sizing "$path has no area entry"
    }
    set value [dict get $design area]
    if {![string is double -strict $value] || $value <= 0} {
        ::montage::fail sizing "$path gives the area '$value', not a positive number"
    }
    return $value
}
