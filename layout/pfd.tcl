# ----------------------------------------------------------------------------
# pfd.tcl  Magic assembly of the routed phase detector
# ----------------------------------------------------------------------------
# Run from the project root after layout/logic.tcl and layout/pfd_route.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pfd.tcl </dev/null

source [file join [file dirname [info script]] common.tcl]

namespace eval ::pfd {
    namespace path {::tcl::mathop ::tcl::mathfunc ::layout}

    variable library build/logic/logic.gds
    variable routed  build/pfd/pfd.def
    variable output  build/gds/pfd.gds
    variable partial build/gds/pfd_partial.gds

    set ::layout::rule {
        grid   0.005
    }
}

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------
# Die area and, for each supply net, its ring's left side on Metal2 as
# {x0 y0 x1 y1}, both in um from the DEF text
proc ::pfd::read_routed {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {UNITS DISTANCE MICRONS (\d+)} $text -> scale]} {
        error "$path has no UNITS line"
    }
    if {![regexp {DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $text -> x0 y0 x1 y1]} {
        error "$path has no DIEAREA"
    }
    set die [lmap value [list $x0 $y0 $x1 $y1] {expr {double($value) / $scale}}]
    if {![regexp {SPECIALNETS.*END SPECIALNETS} $text special]} {
        error "$path has no SPECIALNETS"
    }
    set sides {}
    foreach section [lrange [split $special -] 1 end] {
        if {![regexp {^\s*(\S+)} $section -> net]} { continue }
        set best ""
        foreach {match width ax ay bx by} [regexp -all -inline \
                {Metal2 (\d+) \+ SHAPE RING \( (\d+) (\d+) \) \( (\d+) (\d+) \)} $section] {
            if {$ax != $bx} { continue }
            if {$best eq "" || $ax < [lindex $best 0]} {
                set best [list $ax [expr {min($ay, $by)}] [expr {max($ay, $by)}] $width]
            }
        }
        if {$best ne ""} {
            lassign $best x low high width
            set half [expr {$width / 2.0}]
            dict set sides $net [lmap value [list [expr {$x - $half}] $low [expr {$x + $half}] $high] \
                {expr {double($value) / $scale}}]
        }
    }
    foreach net {VDD VSS} {
        if {![dict exists $sides $net]} {
            error "$path has no Metal2 ring side of $net"
        }
    }
    return [list $die $sides]
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
proc ::pfd::build {} {
    variable library
    variable routed
    variable output
    variable partial

    foreach path [list $library $routed] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
    if {![file readable $tech]} {
        error "cannot read the kit's technology LEF $tech"
    }

    lassign [read_routed $routed] die sides

    # Cells as drawn, then the technology's vias and the routed block
    gds readonly true
    gds read $library
    lef read $tech
    def read $routed
    load pfd
    units microns

    # Supplies labelled at the middle of their ring's left side
    foreach net {VDD VSS} {
        lassign [dict get $sides $net] x0 y0 x1 y1
        set middle [expr {($y0 + $y1) / 2.0}]
        box values [snap $x0] [snap [- $middle 0.3]] [snap $x1] [snap [+ $middle 0.3]]
        label $net c m2
        select area label
        port make
        port $net use [expr {$net eq "VDD" ? "power" : "ground"}]
        port $net class inout
        select clear
    }

    # Outline and GDS
    lassign $die x0 y0 x1 y1
    if {$x0 != 0 || $y0 != 0} {
        error "the routed block does not start at the origin: $die"
    }
    select top cell
    lassign [box values] bx0 by0 bx1 by1
    if {$bx0 < -1e-6 || $by0 < -1e-6 || $bx1 > $x1 + 1e-6 || $by1 > $y1 + 1e-6} {
        error "shapes reach outside the die area: $bx0 $by0 $bx1 $by1"
    }
    box values 0 0 [snap $x1] [snap $y1]
    units internal
    property FIXED_BBOX [box values]
    units microns
    write_gds $output $partial
    puts [format "pfd: %.3f x %.3f um, %.2f um2, written to %s" $x1 $y1 [expr {$x1 * $y1}] $output]
}

::layout::main pfd ::pfd::build $::pfd::output $::pfd::partial
