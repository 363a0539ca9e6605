# ----------------------------------------------------------------------------
# common.tcl  Helpers shared by the Magic layout generators
# ----------------------------------------------------------------------------
# A generator sources this file next to itself, puts its own rules and
# dimensions into ::layout::rule and ::layout::size, and adds ::layout to
# its namespace path. Magic runs one generator per process, so the tables
# are never shared between cells.

namespace eval ::layout {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable rule {}
    variable size {}
}

# ----------------------------------------------------------------------------
# Tables and grid
# ----------------------------------------------------------------------------
proc ::layout::rule {key} {
    variable rule
    return [dict get $rule $key]
}

proc ::layout::dimension {key} {
    variable size
    return [dict get $size $key]
}

# Round to the kit's grid. The directed forms allow a little slack for
# float noise, so a value already on the grid stays where it is.
proc ::layout::snap {value} {
    set grid [rule grid]
    return [format %.4f [expr {round($value / $grid) * $grid}]]
}

proc ::layout::snap_up {value} {
    set grid [rule grid]
    return [format %.4f [expr {ceil($value / $grid - 1e-6) * $grid}]]
}

proc ::layout::snap_down {value} {
    set grid [rule grid]
    return [format %.4f [expr {floor($value / $grid + 1e-6) * $grid}]]
}

# ----------------------------------------------------------------------------
# Painting
# ----------------------------------------------------------------------------
proc ::layout::paint_box {layer x0 y0 x1 y1} {
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    paint $layer
}

# Square contact, via or pad of the given side centred on (x, y)
proc ::layout::paint_square {layer x y side} {
    set half [expr {$side / 2.0}]
    paint_box $layer [- $x $half] [- $y $half] [+ $x $half] [+ $y $half]
}

# ----------------------------------------------------------------------------
# Cell files
# ----------------------------------------------------------------------------
# Text of a cell file without its comment lines, ready to parse as a dict
# Bounding box of each named group of layers in the loaded cell, in um.
# layers is a dict of name and a Magic layer list.
proc ::layout::layer_boxes {layers} {
    set boxes {}
    dict for {key names} $layers {
        select clear
        select top cell
        select area $names
        dict set boxes $key [select bbox]
    }
    select clear
    return $boxes
}

proc ::layout::read_cell {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set body {}
    foreach line [split $text \n] {
        if {[string match {#*} [string trimleft $line]]} { continue }
        append body $line \n
    }
    return $body
}

# Read the GDS of each subcell, a dict of cell and path, kept exactly as
# its generator wrote it
proc ::layout::read_subcells {subcells} {
    gds readonly true
    gds rescale false
    dict for {cell path} $subcells {
        if {![file readable $path]} {
            error "cannot read $path; run layout/$cell.tcl first"
        }
        gds read $path
    }
}

# Label box of a port of a loaded cell, in um. Painting goes to the loaded
# cell, so a generator that paints its own top cell names it as back, and
# that cell is loaded again before the box is returned.
proc ::layout::label_box {cell name {back ""}} {
    load $cell
    units microns
    select top cell
    select clear
    if {[catch {findlabel $name}]} {
        error "cell $cell has no label $name"
    }
    set bounds [box values]
    if {$back ne ""} {
        load $back
        units microns
    }
    return $bounds
}

# ----------------------------------------------------------------------------
# Ports, outline and output
# ----------------------------------------------------------------------------
# Label and number the ports. label_at maps each net to its label box and
# layer, and order gives the port numbers when it differs from label_at.
proc ::layout::label_ports {label_at {order {}}} {
    if {$order eq ""} {
        set order [dict keys $label_at]
    }
    set index 0
    foreach net $order {
        lassign [dict get $label_at $net] x0 y0 x1 y1 layer
        box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
        label $net c $layer
        select area label
        port make [incr index]
        select clear
    }
}

# Fix the cell outline at (0, 0) to (width, height) and check that no
# shape reaches past it.
proc ::layout::fix_outline {width height {what cell}} {
    box values 0 0 [snap $width] [snap $height]
    units internal
    property FIXED_BBOX [box values]
    units microns
    select top cell
    set bounds [box values]
    select clear
    if {[snap [lindex $bounds 0]] != 0 || [snap [lindex $bounds 1]] != 0 ||
        [snap [lindex $bounds 2]] != [snap $width] || [snap [lindex $bounds 3]] != [snap $height]} {
        error "shapes reach outside the $what outline: $bounds"
    }
}

# Write through a partial file, so that an aborted write leaves no GDS
# under the final name for make to pick up.
proc ::layout::write_gds {output partial} {
    file mkdir [file dirname $output]
    gds write $partial
    if {![file exists $partial]} {
        error "Magic wrote no GDS"
    }
    file rename -force $partial $output
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
# Run a generator's build. Stale outputs are deleted first and again on an
# error, so a failed run never leaves an old GDS behind.
proc ::layout::main {cell build output partial} {
    file delete -force $output $partial
    if {[catch {$build} message]} {
        puts stderr "$cell: [regsub "^$cell: " $message {}]"
        file delete -force $output $partial
        exit 1
    }
    exit 0
}
