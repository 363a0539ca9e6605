# ----------------------------------------------------------------------------
# logic.tcl  Magic generator of the logic cell library
# ----------------------------------------------------------------------------
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/logic.tcl </dev/null

source [file join [file dirname [info script]] common.tcl]

namespace eval ::logic {
    namespace path {::tcl::mathop ::tcl::mathfunc ::layout}

    variable library  [file join [file dirname [info script]] .. lib montage]
    variable cellfile cells/gdc.tcl
    variable folder   build/logic
    variable output   build/logic/logic.gds
    variable partial  build/logic/logic_partial.gds
    variable lef      build/logic/logic.lef
    variable scratch  build/logic/lef_parts
    variable site     logic_site

    # Filler cells and their widths in sites
    variable fillers {logic_fill1 1 logic_fill2 2 logic_fill4 4}

    # Devices as drawn, each as {model d g s} with drain and source
    # interchangeable
    variable drawn {
        logic_inv    {MN {nmos Y A VSS} MP {pmos Y A VDD}}
        logic_inv4   {MN {nmos Y A VSS} MP {pmos Y A VDD}}
        logic_nand2  {MNA {nmos x A VSS} MNB {nmos Y B x} MPA {pmos Y A VDD} MPB {pmos Y B VDD}}
        logic_nand3  {MNA {nmos x1 A VSS} MNB {nmos x2 B x1} MNC {nmos Y C x2}
                      MPA {pmos Y A VDD} MPB {pmos Y B VDD} MPC {pmos Y C VDD}}
        logic_nor2   {MNA {nmos Y A VSS} MNB {nmos Y B VSS} MPA {pmos x A VDD} MPB {pmos Y B x}}
        logic_tg     {MN {nmos Y EN A} MP {pmos Y ENB A}}
        logic_tinv   {MNA {nmos x A VSS} MNE {nmos Y EN x} MPA {pmos xp A VDD} MPE {pmos Y ENB xp}}
        logic_starve {MNS {nmos xn VCN VSS} MN {nmos Y A xn} MPS {pmos xp VCP VDD} MP {pmos Y A xp}}
        logic_tiehi  {MP {pmos Y VSS VDD}}
    }

    # Layout rules in um
    set ::layout::rule {
        grid        0.005
        act_width   0.15
        act_space   0.21
        act_over    0.23
        gate_min    0.13
        poly_space  0.18
        poly_end    0.18
        poly_act    0.07
        cont        0.16
        cont_space  0.18
        act_cont    0.07
        gate_cont   0.11
        pc_act      0.14
        poly_cont   0.07
        m1_width    0.16
        m1_space    0.18
        m1_end      0.05
        nw_act      0.31
        nw_tap      0.24
        psd_tap     0.03
        psd_pact    0.18
        psd_gate    0.30
    }

    # Cell dimensions in um. A pin landing holds a Via1 of either direction
    # with its Metal1 enclosure (0.29 x 0.21) and the Metal1 area.
    set ::layout::size {
        site        0.48
        height      3.78
        rail        0.22
        tap         0.15
        well_bottom 1.89
        finger      0.70
        landing_x   0.29
        landing_y   0.32
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
proc ::logic::read_devices {} {
    variable library
    variable cellfile
    variable drawn
    foreach file {util.tcl cellfile.tcl pfd.tcl} {
        set path [file join $library $file]
        if {![file readable $path]} {
            error "cannot read $path"
        }
        source $path
    }
    if {![file readable $cellfile]} {
        error "cannot read $cellfile"
    }
    set sizes [dict get [::montage::cellfile::read $cellfile] sizes]
    set params [dict create wsn [dict get $sizes wsn] wsp [dict get $sizes wsp] ls [dict get $sizes ls]]

    set cells [dict keys $::montage::pfd::cells]
    foreach cell [dict keys $drawn] {
        if {$cell ni $cells} {
            error "cell $cell is drawn but not in pfd.tcl"
        }
    }
    set devices {}
    foreach cell $cells {
        if {![dict exists $drawn $cell]} {
            error "cell $cell of pfd.tcl has no layout"
        }
        set list [::montage::pfd::cell_devices $cell $params]
        set wanted [dict get $drawn $cell]
        if {[lsort [dict keys $list]] ne [lsort [dict keys $wanted]]} {
            error "$cell holds [join [dict keys $list] {, }], the layout draws [join [dict keys $wanted] {, }]"
        }
        dict for {name info} $list {
            lassign [dict get $wanted $name] model d g s
            set found [lmap key {model d g s} {dict get $info $key}]
            if {$found ne [list $model $d $g $s] && $found ne [list $model $s $g $d]} {
                error "$cell device $name is [join $found { }], the layout draws $model $d $g $s"
            }
            foreach key {w l} least [list [rule act_width] [rule gate_min]] {
                set value [dict get $info $key]
                if {![string is double -strict $value] || $value < $least - 1e-9} {
                    error "$cell device $name has $key '$value', below $least um or not a number"
                }
                if {abs($value / [rule grid] - round($value / [rule grid])) > 1e-6} {
                    error "$cell device $name has $key = $value um, off the [rule grid] um grid"
                }
            }
        }
        dict set devices $cell $list
    }
    return $devices
}

# Fewest fingers of at most the finger height, each on the grid
proc ::logic::fingers {width} {
    set limit [dimension finger]
    for {set count 1} {$count <= 16} {incr count} {
        set finger [expr {$width / $count}]
        if {$finger > $limit + 1e-6} { continue }
        if {abs($finger / [rule grid] - round($finger / [rule grid])) < 1e-6 && $finger >= [rule act_width] - 1e-9} {
            return $count
        }
    }
    error "W = $width um folds into no fingers of at most $limit um on the [rule grid] um grid"
}

# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------
proc ::logic::track {index} {
    return [snap [* [dimension site] [+ $index 0.5]]]
}

# Centre of a contact column beside a gate edge. A device too narrow to
# hold a contact gets a dogbone, whose widened active must keep the poly
# spacing to the gate. w defaults to the narrowest device of the cell.
proc ::logic::reach {w} {
    set reach [+ [rule gate_cont] [/ [rule cont] 2.0]]
    if {$w < [dogbone] - 1e-6} {
        set reach [max $reach [+ [rule poly_act] [/ [dogbone] 2.0]]]
    }
    return $reach
}

proc ::logic::dogbone {} {
    return [+ [rule cont] [* 2 [rule act_cont]]]
}

proc ::logic::beside {edge side {w ""}} {
    variable least
    if {$w eq ""} { set w $least }
    set reach [reach $w]
    return [snap [expr {$side eq "left" ? $edge - $reach : $edge + $reach}]]
}

# Gate of length l centred on x, as its two edges
proc ::logic::gate_at {x l} {
    set x0 [snap_down [- $x [/ $l 2.0]]]
    return [list $x0 [snap [+ $x0 $l]]]
}

# Row of devices from one end contact to the other. Items are {c x net}
# for a contact column and {g x0 x1 w} for a gate. Each gate carries its
# diffusion to the neighbouring contact centre, or half way to a
# neighbouring gate. The PMOS diffusion runs to exactly the pSD enclosure
# from each side, so that the pSD of abutted cells meets on the side, and
# its ends are at least edge high. Returns the contact columns as
# {x net y0 y1} with their Metal1 extent, and the active extent of the row.
proc ::logic::row {model items {edge 0}} {
    variable base
    variable width
    set type [expr {$model eq "nmos" ? "n" : "p"}]
    set count [llength $items]
    set extent [expr {$type eq "n" ? [list $base(n) $base(n)] : [list $base(p) $base(p)]}]
    if {[lindex $items 0 0] ne "c" || [lindex $items end 0] ne "c"} {
        error "a row must start and end on a contact column"
    }
    set left [- [lindex $items 0 1] [/ [dogbone] 2.0]]
    set right [+ [lindex $items end 1] [/ [dogbone] 2.0]]
    set margin [expr {$type eq "p" ? [rule psd_pact] : [/ [rule act_space] 2.0]}]
    if {$left < $margin - 1e-6 || $right > $width - $margin + 1e-6} {
        error "the $model row does not fit the width"
    }
    if {$type eq "p"} {
        set left $margin
        set right [- $width $margin]
    }

    # Diffusion
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] ne "g"} { continue }
        lassign $item kind x0 x1 w
        set from $left
        if {$i > 0} {
            set previous [lindex $items [- $i 1]]
            if {[lindex $previous 0] eq "g"} {
                set from [snap [expr {([lindex $previous 2] + $x0) / 2.0}]]
            } elseif {$i > 1} {
                set from [lindex $previous 1]
            }
        }
        set to $right
        if {$i < $count - 1} {
            set next [lindex $items [+ $i 1]]
            if {[lindex $next 0] eq "g"} {
                set to [snap [expr {($x1 + [lindex $next 1]) / 2.0}]]
            } elseif {$i < $count - 2} {
                set to [lindex $next 1]
            }
        }

        # A wider device keeps its full width beyond the gate (Act.c)
        set from [min $from [- $x0 [rule act_over]]]
        set to [max $to [+ $x1 [rule act_over]]]
        lassign [span $type $w] y0 y1
        paint_box ${type}diff $from $y0 $to $y1
        set extent [list [min [lindex $extent 0] $y0] [max [lindex $extent 1] $y1]]
    }
    set well [dimension well_bottom]
    if {$type eq "n" ? [lindex $extent 1] > $well - [rule nw_act] + 1e-6 : [lindex $extent 0] < $well + [rule nw_act] - 1e-6} {
        error "the $model row comes within [rule nw_act] um of the NWell edge"
    }

    # Ends as high as a neighbouring cell's, so that the pSD of abutted
    # cells meets without a notch
    if {$edge > 0} {
        lassign [span $type $edge] y0 y1
        paint_box ${type}diff $left $y0 [lindex $items 0 1] $y1
        paint_box ${type}diff [lindex $items end 1] $y0 $right $y1
    }

    # Gates, with their end caps
    foreach item $items {
        if {[lindex $item 0] ne "g"} { continue }
        lassign $item kind x0 x1 w
        lassign [span $type $w] y0 y1
        paint_box poly $x0 [- $y0 [rule poly_end]] $x1 [+ $y1 [rule poly_end]]
    }

    # Contact columns, sized by the narrower neighbouring gate
    set columns {}
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[lindex $item 0] ne "c"} { continue }
        lassign $item kind x net
        set w 1e9
        foreach j [list [- $i 1] [+ $i 1]] {
            if {$j >= 0 && $j < $count && [lindex $items $j 0] eq "g"} {
                set w [min $w [lindex $items $j 3]]
            }
        }
        if {$w < [dogbone] - 1e-6} {
            set w [dogbone]
            set half [/ $w 2.0]
            foreach j [list [- $i 1] [+ $i 1]] {
                if {$j < 0 || $j >= $count || [lindex $items $j 0] ne "g"} { continue }
                lassign [lindex $items $j] kind x0 x1
                if {min(abs($x - $x0), abs($x - $x1)) < $half + [rule poly_act] - 1e-6} {
                    error "the dogbone at x = $x is too near its gate"
                }
            }
            lassign [span $type $w] y0 y1
            paint_box ${type}diff [- $x $half] $y0 [+ $x $half] $y1
        }
        lassign [span $type $w] y0 y1
        set step [+ [rule cont] [rule cont_space]]
        set cuts [expr {int(floor(($w - 2 * [rule act_cont] - [rule cont]) / $step + 1e-6)) + 1}]
        set first [snap [expr {($y0 + $y1) / 2.0 - ($cuts - 1) * $step / 2.0}]]
        set half [/ [rule cont] 2.0]
        for {set k 0} {$k < $cuts} {incr k} {
            paint_square ${type}dc $x [+ $first [* $k $step]] [rule cont]
        }
        set m0 [snap [- $first $half [rule m1_end]]]
        set m1 [snap [+ $first [* [- $cuts 1] $step] $half [rule m1_end]]]
        paint_box m1 [- $x $half] $m0 [+ $x $half] $m1
        lappend columns [list $x $net $m0 $m1]
    }

    # Supply columns run to their rail
    set half [/ [rule cont] 2.0]
    foreach column $columns {
        lassign $column x net m0 m1
        if {$net eq "VSS"} {
            paint_box m1 [- $x $half] 0 [+ $x $half] $m1
        } elseif {$net eq "VDD"} {
            paint_box m1 [- $x $half] $m0 [+ $x $half] [dimension height]
        }
    }
    return [dict create columns $columns extent $extent]
}

# Active extent of a device of width w, NMOS from the bottom row edge and
# PMOS from the top
proc ::logic::span {type w} {
    variable base
    if {$type eq "n"} {
        return [list $base(n) [snap [+ $base(n) $w]]]
    }
    return [list [snap [- $base(p) $w]] $base(p)]
}

proc ::logic::column {placed net} {
    foreach column [dict get $placed columns] {
        if {[lindex $column 1] eq $net} { return $column }
    }
    error "no contact column on $net"
}

proc ::logic::columns {placed net} {
    return [lsearch -all -inline -index 1 [dict get $placed columns] $net]
}

# Lowest and highest Metal1 of the contact columns of both rows
proc ::logic::metal_bounds {nrow prow} {
    set low 0.0
    foreach column [dict get $nrow columns] {
        set low [max $low [lindex $column 3]]
    }
    set high [dimension height]
    foreach column [dict get $prow columns] {
        set high [min $high [lindex $column 2]]
    }
    return [list $low $high]
}

# Gate contact on a pin track: poly pad, contact and the Metal1 landing.
# Returns the landing.
proc ::logic::gate_contact {x y} {
    set pad [+ [/ [rule cont] 2.0] [rule poly_cont]]
    paint_box poly [- $x $pad] [- $y $pad] [+ $x $pad] [+ $y $pad]
    paint_square pc $x $y [rule cont]
    return [landing $x $y]
}

proc ::logic::landing {x y} {
    set half_x [/ [dimension landing_x] 2.0]
    set half_y [/ [dimension landing_y] 2.0]
    set box [list [snap [- $x $half_x]] [snap [- $y $half_y]] [snap [+ $x $half_x]] [snap [+ $y $half_y]]]
    paint_box m1 {*}$box
    return $box
}

# Vertical Metal1 line of a pin on a track, from the contact column of the
# NMOS row to that of the PMOS row, with a pad to each column
proc ::logic::pin_line {x ncolumn pcolumn} {
    set half_x [/ [dimension landing_x] 2.0]
    set x0 [- $x $half_x]
    set x1 [+ $x $half_x]
    set half [/ [rule cont] 2.0]
    set bottom [dimension height]
    set top 0.0
    foreach column [list $ncolumn $pcolumn] {
        if {$column eq ""} { continue }
        lassign $column cx net m0 m1
        paint_box m1 [min $x0 [- $cx $half]] $m0 [max $x1 [+ $cx $half]] $m1
        set bottom [min $bottom $m0]
        set top [max $top $m1]
    }
    paint_box m1 $x0 $bottom $x1 $top
    return [list $x0 $bottom $x1 $top]
}

# Label box of a pin line, centred on y
proc ::logic::pin_box {line y} {
    lassign $line x0 y0 x1 y1
    set half [/ [dimension landing_y] 2.0]
    return [list $x0 [snap [- $y $half]] $x1 [snap [+ $y $half]]]
}

# Least centre height of a landing over the given Metal1, and the most
# under it
proc ::logic::above {top} {
    return [snap_up [+ $top [rule m1_space] [/ [dimension landing_y] 2.0]]]
}

proc ::logic::below {bottom} {
    return [snap_down [- $bottom [rule m1_space] [/ [dimension landing_y] 2.0]]]
}

proc ::logic::middle {low high} {
    if {$high < $low - 1e-6} {
        error "the pins do not fit between the rows"
    }
    return [snap [expr {($low + $high) / 2.0}]]
}

# Strap of Metal1 between contact columns, under the PMOS row or over the
# NMOS row, with a drop from each column
proc ::logic::strap {columns side limit} {
    set half [/ [rule cont] 2.0]
    if {$side eq "under"} {
        set y1 [snap_down [- $limit [rule m1_space]]]
        set y0 [snap [- $y1 [rule m1_width]]]
    } else {
        set y0 [snap_up [+ $limit [rule m1_space]]]
        set y1 [snap [+ $y0 [rule m1_width]]]
    }
    set xs {}
    foreach column $columns {
        lassign $column x net m0 m1
        lappend xs $x
        if {$side eq "under"} {
            paint_box m1 [- $x $half] $y0 [+ $x $half] $m1
        } else {
            paint_box m1 [- $x $half] $m0 [+ $x $half] $y1
        }
    }
    set box [list [- [min {*}$xs] $half] $y0 [+ [max {*}$xs] $half] $y1]
    paint_box m1 {*}$box
    return $box
}

# ----------------------------------------------------------------------------
# Rails, taps and well
# ----------------------------------------------------------------------------
# The tap strips run the full width so that abutted strips merge, and their
# contacts sit on the site centres so that mirrored rows share them. The
# NWell reaches past the sides by its tap enclosure, which keeps a row end
# clean without an end cap.
proc ::logic::frame {sites} {
    variable width
    set width [* $sites [dimension site]]
    set height [dimension height]
    set rail [dimension rail]
    set tap [dimension tap]
    paint_box nwell [- [rule nw_tap]] [dimension well_bottom] [+ $width [rule nw_tap]] [+ $height $tap [rule nw_tap]]
    paint_box psd 0 [- $tap] $width $tap
    paint_box nsd 0 [- $height $tap] $width [+ $height $tap]
    for {set k 0} {$k < $sites} {incr k} {
        paint_square psc [track $k] 0 [rule cont]
        paint_square nsc [track $k] $height [rule cont]
    }
    paint_box m1 0 [- $rail] $width $rail
    paint_box m1 0 [- $height $rail] $width [+ $height $rail]
    return $width
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# Each cell returns its width in sites and its pins as {net box}.
proc ::logic::draw_logic_inv {devices} {
    set n [dict get $devices MN]
    set p [dict get $devices MP]
    set sites 3
    frame $sites

    set x [track 1]
    lassign [gate_at $x [dict get $n l]] n0 n1
    lassign [gate_at $x [dict get $p l]] p0 p1
    set source [beside [min $n0 $p0] left]
    set drain [beside [max $n1 $p1] right]
    set nrow [row nmos [list [list c $source VSS] [list g $n0 $n1 [dict get $n w]] [list c $drain Y]]]
    set prow [row pmos [list [list c $source VDD] [list g $p0 $p1 [dict get $p w]] [list c $drain Y]]]
    join_gate $n0 $n1 $p0 $p1

    lassign [metal_bounds $nrow $prow] low high
    set y [middle [above $low] [below $high]]
    set a [gate_contact $x $y]
    set line [pin_line [track 2] [column $nrow Y] [column $prow Y]]
    return [list $sites [list A $a Y [pin_box $line $y]]]
}

# Straight gate from the NMOS row to the PMOS row
proc ::logic::join_gate {n0 n1 p0 p1} {
    variable base
    set y0 [- $base(n) [rule poly_end]]
    set y1 [+ $base(p) [rule poly_end]]
    set middle [dimension well_bottom]
    paint_box poly $n0 $y0 $n1 $middle
    paint_box poly $p0 $middle $p1 $y1
    paint_box poly [min $n0 $p0] [- $middle 0.1] [max $n1 $p1] [+ $middle 0.1]
}

# Gates of a contacted pitch, centred on the midpoint of the given tracks
proc ::logic::pitched {first count lengths} {
    set l [max {*}$lengths]
    set pitch [+ $l [* 2 [rule gate_cont]] [rule cont]]
    set centre [expr {([track $first] + [track [+ $first $count -1]]) / 2.0}]
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        lappend gates [snap [expr {$centre + ($k - ($count - 1) / 2.0) * $pitch}]]
    }
    return $gates
}

# Inverter of four fingers per row, with the supply on the outer and middle
# columns and Y on the other two. The Y columns of each row are strapped,
# the straps are joined by the Y line, and a poly bar ties the gates to the
# A contact between the straps.
proc ::logic::draw_logic_inv4 {devices} {
    variable least
    set count 4
    foreach name {MN MP} type {n p} {
        set total [dict get $devices $name w]
        set w($type) [snap [/ $total $count]]
        set l($type) [dict get $devices $name l]
        if {abs($w($type) * $count - $total) > 1e-6 || $w($type) < [rule act_width] - 1e-9} {
            error "$name of W = $total um does not fold into $count fingers on the [rule grid] um grid"
        }
    }
    set least [min $w(n) $w(p)]
    set pitch [+ [max $l(n) $l(p)] [* 2 [reach $least]]]
    set span [+ [* $count $pitch] [dogbone] [* 2 [rule psd_pact]]]
    set sites [expr {int(ceil($span / [dimension site] - 1e-6))}]
    set width [frame $sites]

    # Fingers about the cell centre
    set centre [/ $width 2.0]
    set items(n) {}
    set items(p) {}
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        set x [snap [expr {$centre + ($k - ($count - 1) / 2.0) * $pitch}]]
        lassign [gate_at $x $l(n)] n0 n1
        lassign [gate_at $x $l(p)] p0 p1
        if {$k == 0} {
            set first [beside [min $n0 $p0] left]
            lappend items(n) [list c $first VSS]
            lappend items(p) [list c $first VDD]
        }
        set next [beside [max $n1 $p1] right]
        lappend items(n) [list g $n0 $n1 $w(n)] [list c $next [expr {$k % 2 ? "VSS" : "Y"}]]
        lappend items(p) [list g $p0 $p1 $w(p)] [list c $next [expr {$k % 2 ? "VDD" : "Y"}]]
        join_gate $n0 $n1 $p0 $p1
        lappend gates [min $n0 $p0] [max $n1 $p1]
    }
    set nrow [row nmos $items(n)]
    set prow [row pmos $items(p)]

    # Y straps and line
    lassign [metal_bounds $nrow $prow] low high
    set nstrap [strap [columns $nrow Y] over $low]
    set pstrap [strap [columns $prow Y] under $high]
    set y [middle [above [lindex $nstrap 3]] [below [lindex $pstrap 1]]]
    set a_track [- [/ $sites 2] 1]
    set half [/ [dimension landing_x] 2.0]
    set x [track [+ $a_track 1]]
    set line [list [- $x $half] [lindex $nstrap 1] [+ $x $half] [lindex $pstrap 3]]
    paint_box m1 {*}$line

    # Gate bar and A contact
    set pad [+ [/ [rule cont] 2.0] [rule poly_cont]]
    paint_box poly [min {*}$gates] [- $y $pad] [max {*}$gates] [+ $y $pad]
    set a [gate_contact [track $a_track] $y]
    return [list $sites [list A $a Y [pin_box $line $y]]]
}

# Gates of a NAND or NOR of count inputs (A, B, C): the NMOS and PMOS of
# input k stand on one gate of a contacted pitch. Sets e0, e1 and w of each
# device in the caller, and returns the contact columns left of the first
# gate and right of each gate.
proc ::logic::input_gates {devices count} {
    upvar 1 e0 e0 e1 e1 w w
    set inputs [lrange {A B C} 0 [- $count 1]]
    set names [concat [lmap g $inputs {string cat MN $g}] [lmap g $inputs {string cat MP $g}]]
    set lengths [lmap name $names {dict get $devices $name l}]
    set xs [pitched 1 $count $lengths]
    foreach name $names x [concat $xs $xs] {
        lassign [gate_at $x [dict get $devices $name l]] e0($name) e1($name)
        set w($name) [dict get $devices $name w]
    }
    set columns [list [beside [min $e0(MNA) $e0(MPA)] left]]
    foreach g $inputs {
        lappend columns [beside [max $e1(MN$g) $e1(MP$g)] right]
    }
    return $columns
}

# Poly of each input from the NMOS row to the PMOS row, once the rows stand
proc ::logic::join_inputs {count} {
    upvar 1 e0 e0 e1 e1
    foreach g [lrange {A B C} 0 [- $count 1]] {
        join_gate $e0(MN$g) $e1(MN$g) $e0(MP$g) $e1(MP$g)
    }
}

proc ::logic::draw_logic_nand2 {devices} {
    set sites 4
    frame $sites
    lassign [input_gates $devices 2] c0 c1 c2
    set nrow [row nmos [list [list c $c0 VSS] [list g $e0(MNA) $e1(MNA) $w(MNA)] \
        [list g $e0(MNB) $e1(MNB) $w(MNB)] [list c $c2 Y]]]
    set prow [row pmos [list [list c $c0 Y] [list g $e0(MPA) $e1(MPA) $w(MPA)] [list c $c1 VDD] \
        [list g $e0(MPB) $e1(MPB) $w(MPB)] [list c $c2 Y]]]
    join_inputs 2

    lassign [metal_bounds $nrow $prow] low high
    set line [pin_line [track 3] [lindex [columns $nrow Y] 0] [lindex [columns $prow Y] end]]
    set strap [strap [concat [columns $prow Y]] under $high]
    paint_box m1 [lindex $strap 0] [lindex $strap 1] [lindex $line 2] [lindex $strap 3]
    set y [middle [above $low] [below [lindex $strap 1]]]
    set a [gate_contact [track 1] $y]
    set b [gate_contact [track 2] $y]
    return [list $sites [list A $a B $b Y [pin_box $line $y]]]
}

proc ::logic::draw_logic_nand3 {devices} {
    set sites 5
    frame $sites
    lassign [input_gates $devices 3] c0 c1 c2 c3
    set nrow [row nmos [list [list c $c0 VSS] [list g $e0(MNA) $e1(MNA) $w(MNA)] \
        [list g $e0(MNB) $e1(MNB) $w(MNB)] [list g $e0(MNC) $e1(MNC) $w(MNC)] [list c $c3 Y]]]
    set prow [row pmos [list [list c $c0 VDD] [list g $e0(MPA) $e1(MPA) $w(MPA)] [list c $c1 Y] \
        [list g $e0(MPB) $e1(MPB) $w(MPB)] [list c $c2 VDD] [list g $e0(MPC) $e1(MPC) $w(MPC)] \
        [list c $c3 Y]]]
    join_inputs 3

    lassign [metal_bounds $nrow $prow] low high
    set line [pin_line [track 4] [column $nrow Y] [lindex [columns $prow Y] end]]
    set strap [strap [columns $prow Y] under $high]
    paint_box m1 [lindex $strap 0] [lindex $strap 1] [lindex $line 2] [lindex $strap 3]
    set y [middle [above $low] [below [lindex $strap 1]]]
    set pins {}
    foreach gate {A B C} k {1 2 3} {
        lappend pins $gate [gate_contact [track $k] $y]
    }
    return [list $sites [concat $pins [list Y [pin_box $line $y]]]]
}

proc ::logic::draw_logic_nor2 {devices} {
    set sites 4
    frame $sites
    lassign [input_gates $devices 2] c0 c1 c2
    set nrow [row nmos [list [list c $c0 VSS] [list g $e0(MNA) $e1(MNA) $w(MNA)] [list c $c1 Y] \
        [list g $e0(MNB) $e1(MNB) $w(MNB)] [list c $c2 VSS]]]
    set prow [row pmos [list [list c $c0 VDD] [list g $e0(MPA) $e1(MPA) $w(MPA)] \
        [list g $e0(MPB) $e1(MPB) $w(MPB)] [list c $c2 Y]]]
    join_inputs 2

    # The NMOS drain joins the Y line over the row, across the VSS column
    lassign [metal_bounds $nrow $prow] low high
    set line [pin_line [track 3] "" [column $prow Y]]
    set strap [strap [columns $nrow Y] over $low]
    paint_box m1 [lindex $strap 0] [lindex $strap 1] [lindex $line 2] [lindex $strap 3]
    paint_box m1 [lindex $line 0] [lindex $strap 1] [lindex $line 2] [lindex $line 3]
    set y [middle [above [lindex $strap 3]] [below $high]]
    set a [gate_contact [track 1] $y]
    set b [gate_contact [track 2] $y]
    return [list $sites [list A $a B $b Y [pin_box $line $y]]]
}

# The NMOS gate (EN) stands on track 1 and the PMOS gate (ENB) on track 2,
# each contacted straight above or below its own row.
proc ::logic::draw_logic_tg {devices} {
    variable base
    set n [dict get $devices MN]
    set p [dict get $devices MP]
    set sites 4
    frame $sites

    lassign [gate_at [track 1] [dict get $n l]] n0 n1
    lassign [gate_at [track 2] [dict get $p l]] p0 p1
    set na [beside $n0 left]
    set ny [beside $n1 right]
    set pa [beside $p0 left]
    set py [beside $p1 right]
    set nrow [row nmos [list [list c $na A] [list g $n0 $n1 [dict get $n w]] [list c $ny Y]]]
    set prow [row pmos [list [list c $pa A] [list g $p0 $p1 [dict get $p w]] [list c $py Y]]]

    lassign [metal_bounds $nrow $prow] low high
    set y [middle [above $low] [below $high]]
    set a_line [pin_line [track 0] [column $nrow A] [column $prow A]]
    set y_line [pin_line [track 3] [column $nrow Y] [column $prow Y]]
    paint_box poly $n0 [- $base(n) [rule poly_end]] $n1 $y
    paint_box poly $p0 $y $p1 [+ $base(p) [rule poly_end]]
    set en [gate_contact [track 1] $y]
    set enb [gate_contact [track 2] $y]
    return [list $sites [list A [pin_box $a_line $y] EN $en ENB $enb Y [pin_box $y_line $y]]]
}

# Y on the left, the enable gate on track 1 and A on track 2. Both gates
# are split between the rows. A is joined in Metal1, which lets the ENB
# poly pass between its two contacts to a contact on track 3.
proc ::logic::draw_logic_tinv {devices} {
    variable base
    set sites 4
    frame $sites
    foreach name {MNA MNE MPA MPE} k {2 1 2 1} {
        lassign [gate_at [track $k] [dict get $devices $name l]] e0($name) e1($name)
        set w($name) [dict get $devices $name w]
    }
    set cy [beside [min $e0(MNE) $e0(MPE)] left]
    set cs [beside [max $e1(MNA) $e1(MPA)] right]
    set nrow [row nmos [list [list c $cy Y] [list g $e0(MNE) $e1(MNE) $w(MNE)] \
        [list g $e0(MNA) $e1(MNA) $w(MNA)] [list c $cs VSS]]]
    set prow [row pmos [list [list c $cy Y] [list g $e0(MPE) $e1(MPE) $w(MPE)] \
        [list g $e0(MPA) $e1(MPA) $w(MPA)] [list c $cs VDD]]]

    lassign [metal_bounds $nrow $prow] low high
    set pad [+ [/ [rule cont] 2.0] [rule poly_cont]]
    set step [snap_up [+ [* 2 $pad] [rule poly_space]]]
    set y_low [above $low]
    set y_bar [+ $y_low $step]
    set y_high [+ $y_bar $step]
    if {$y_high > [below $high] + 1e-6} {
        error "the split gates do not fit between the rows"
    }
    set n_floor [- $base(n) [rule poly_end]]
    set p_ceiling [+ $base(p) [rule poly_end]]
    paint_box poly $e0(MNE) $n_floor $e1(MNE) $y_low
    paint_box poly $e0(MNA) $n_floor $e1(MNA) $y_low
    paint_box poly $e0(MPA) $y_high $e1(MPA) $p_ceiling
    paint_box poly $e0(MPE) [- $y_bar $pad] $e1(MPE) $p_ceiling
    paint_box poly $e0(MPE) [- $y_bar $pad] [track 3] [+ $y_bar $pad]

    set en [gate_contact [track 1] $y_low]
    set a_low [gate_contact [track 2] $y_low]
    set a_high [gate_contact [track 2] $y_high]
    paint_box m1 [lindex $a_low 0] [lindex $a_low 1] [lindex $a_high 2] [lindex $a_high 3]
    set enb [gate_contact [track 3] $y_bar]
    set line [pin_line [track 0] [column $nrow Y] [column $prow Y]]
    return [list $sites [list A [pin_box $a_low $y_bar] EN $en ENB $enb Y [pin_box $line $y_bar]]]
}

# A PMOS held on by its gate, whose contact drops to the VSS rail
proc ::logic::draw_logic_tiehi {devices} {
    variable base
    set p [dict get $devices MP]
    set sites 3
    frame $sites

    lassign [gate_at [track 1] [dict get $p l]] p0 p1
    set source [beside $p0 left]
    set drain [beside $p1 right]
    set prow [row pmos [list [list c $source VDD] [list g $p0 $p1 [dict get $p w]] [list c $drain Y]]]

    set high [lindex [column $prow Y] 2]
    set y [middle [above [dimension rail]] [below $high]]
    paint_box poly $p0 $y $p1 [+ $base(p) [rule poly_end]]
    set tie [gate_contact [track 1] $y]
    paint_box m1 [lindex $tie 0] 0 [lindex $tie 2] [lindex $tie 3]
    set line [pin_line [track 2] "" [column $prow Y]]
    paint_box m1 [lindex $line 0] [lindex $tie 1] [lindex $line 2] [lindex $line 3]
    return [list $sites [list Y [pin_box $line $y]]]
}

# Current-starved inverter. MN and MP share the A gate on a track, with Y
# on the next track. The starving devices are folded into fingers left of
# it, with an xn or xp column beside A, and their gates are joined by poly
# bars to VCN on the track left of A and to VCP on the track beyond.
proc ::logic::draw_logic_starve {devices} {
    variable base
    variable least
    foreach name {MNS MN MPS MP} {
        set w($name) [dict get $devices $name w]
        set l($name) [dict get $devices $name l]
    }
    set nf(n) [fingers $w(MNS)]
    set nf(p) [fingers $w(MPS)]
    set finger(n) [snap [/ $w(MNS) $nf(n)]]
    set finger(p) [snap [/ $w(MPS) $nf(p)]]
    if {abs($finger(n) * $nf(n) - $w(MNS)) > 1e-6 || abs($finger(p) * $nf(p) - $w(MPS)) > 1e-6} {
        error "the starving devices do not fold evenly"
    }
    set least [min $finger(n) $finger(p) $w(MN) $w(MP)]
    set reach [reach $least]

    # Least track of A that leaves room for the fingers and for VCP
    set a 2
    while 1 {
        set x [track $a]
        lassign [gate_at $x $l(MN)] n0 n1
        lassign [gate_at $x $l(MP)] p0 p1
        set inner [beside [min $n0 $p0] left]
        set lefts {}
        foreach type {n p} starve {MNS MPS} {
            set pitch [+ $l($starve) [* 2 $reach]]
            lappend lefts [- $inner [* $nf($type) $pitch] [/ [dogbone] 2.0]]
        }
        if {[min {*}$lefts] >= [rule psd_pact] - 1e-6} { break }
        incr a
    }
    set sites [+ $a 2]
    frame $sites

    # Rows, from the A gate leftwards
    foreach type {n p} {
        set supply [expr {$type eq "n" ? "VSS" : "VDD"}]
        set inner_net [expr {$type eq "n" ? "xn" : "xp"}]
        set starve [expr {$type eq "n" ? "MNS" : "MPS"}]
        set main [expr {$type eq "n" ? "MN" : "MP"}]
        set g0 [expr {$type eq "n" ? $n0 : $p0}]
        set g1 [expr {$type eq "n" ? $n1 : $p1}]
        set y_column [beside $g1 right]
        set items [list [list g $g0 $g1 $w($main)] [list c $y_column Y]]
        if {$nf($type) > 1} {
            set items [linsert $items 0 [list c $inner $inner_net]]
        }
        set edge [- $inner $reach]
        set gates($type) {}
        for {set k $nf($type)} {$k >= 1} {incr k -1} {
            set x1 $edge
            set x0 [snap [- $x1 [dict get $devices $starve l]]]
            set items [linsert $items 0 [list g $x0 $x1 $finger($type)]]
            lappend gates($type) [list $x0 $x1]
            set contact [beside $x0 left]
            set net [expr {($nf($type) - $k + 1) % 2 ? $supply : $inner_net}]
            set items [linsert $items 0 [list c $contact $net]]
            set edge [- $contact $reach]
        }
        if {$type eq "n"} {
            set nrow [row nmos $items]
        } else {
            set prow [row pmos $items $w(MP)]
        }
    }
    join_gate $n0 $n1 $p0 $p1

    # Straps of the folded inner nodes
    lassign [metal_bounds $nrow $prow] low high
    if {$nf(n) > 1} {
        set low [lindex [strap [columns $nrow xn] over $low] 3]
    }
    if {$nf(p) > 1} {
        set high [lindex [strap [columns $prow xp] under $high] 1]
    }

    # Gate bars, VCN low and VCP high, clear of each other in poly
    set pad [+ [/ [rule cont] 2.0] [rule poly_cont]]
    set n_top [lindex [dict get $nrow extent] 1]
    set p_bottom [lindex [dict get $prow extent] 0]
    set y_vcn [max [above $low] [snap_up [+ $n_top [rule pc_act] [/ [rule cont] 2.0]]]]
    set y_vcp [min [below $high] [snap_down [- $p_bottom [rule pc_act] [/ [rule cont] 2.0]]]]
    if {$y_vcp - $y_vcn < 2 * $pad + [rule poly_space] - 1e-6} {
        error "the starving gates do not fit between the rows"
    }
    set vcn_x [track [- $a 1]]
    set vcp_x [track [- $a 2]]
    foreach {type y contact} [list n $y_vcn $vcn_x p $y_vcp $vcp_x] {
        set left [- $contact $pad]
        set right [+ $contact $pad]
        foreach gate $gates($type) {
            lassign $gate x0 x1
            set left [min $left $x0]
            set right [max $right $x1]
            if {$type eq "n"} {
                paint_box poly $x0 [+ $base(n) $finger(n)] $x1 $y
            } else {
                paint_box poly $x0 $y $x1 [- $base(p) $finger(p)]
            }
        }
        paint_box poly $left [- $y $pad] $right [+ $y $pad]
    }
    set vcn [gate_contact $vcn_x $y_vcn]
    set vcp [gate_contact $vcp_x $y_vcp]

    set y [middle $y_vcn $y_vcp]
    set a_pin [gate_contact $x $y]
    set line [pin_line [track [+ $a 1]] [column $nrow Y] [column $prow Y]]
    return [list $sites [list A $a_pin VCN $vcn VCP $vcp Y [pin_box $line $y]]]
}

proc ::logic::draw_filler {sites} {
    frame $sites
    return [list $sites {}]
}

# ----------------------------------------------------------------------------
# Ports, checks and LEF
# ----------------------------------------------------------------------------
proc ::logic::ports {cell pins width} {
    set height [dimension height]
    set rail [dimension rail]
    set index 0
    foreach {net box} $pins {
        box values {*}$box
        label $net c m1
        select area label
        port make [incr index]
        port class [::montage::pfd::pin_direction $cell $net]
        port use signal
        select clear
    }
    foreach {net y use} [list VDD $height power VSS 0 ground] {
        box values 0 [- $y $rail] $width [+ $y $rail]
        label $net c m1
        select area label
        port make [incr index]
        port class inout
        port use $use
        port shape abutment
        select clear
    }
}

# Outline, and the reach of every shape. The rails and taps may pass the
# top and bottom edges, and the NWell the sides.
proc ::logic::outline {width} {
    variable site
    set height [dimension height]
    box values 0 0 $width $height
    units internal
    property FIXED_BBOX [box values]
    units microns
    property LEFclass CORE
    property LEFsite $site
    property LEFsymmetry "X Y"
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    set reach [+ [dimension tap] [rule nw_tap]]
    if {$x0 < -[rule nw_tap] - 1e-6 || $x1 > $width + [rule nw_tap] + 1e-6 ||
        $y0 < -[dimension rail] - 1e-6 || $y1 > $height + $reach + 1e-6} {
        error "shapes reach outside the row: $x0 $y0 $x1 $y1"
    }
}

proc ::logic::check_rules {} {
    select top cell
    drc check
    drc catchup
    set errors 0
    set lines {}
    foreach {why boxes} [drc listall why] {
        incr errors [llength $boxes]
        lappend lines "$why at [lindex $boxes 0]"
    }
    select clear
    if {$errors} {
        error "$errors DRC errors: [join $lines {; }]"
    }
}

# Macro text with the shapes of the routing layers only. Magic also lists
# the gate poly of input pins, which the kit's own LEF never carries.
proc ::logic::routing_only {macro} {
    set kept {}
    set keep 1
    foreach line [split $macro \n] {
        if {[regexp {^\s*LAYER (\S+) ;} $line -> layer]} {
            set keep [regexp {^(Metal|TopMetal|Via|TopVia)} $layer]
        } elseif {[regexp {^\s*(END|PORT|OBS|PIN)\M} $line]} {
            set keep 1
        }
        if {$keep} { lappend kept $line }
    }
    regsub -all {\n  OBS\n  END\n} [join $kept \n] \n text
    return $text
}

# Library LEF from the LEF of each cell, with one header and the site
proc ::logic::merge_lef {cells target} {
    variable site
    variable scratch
    set text "VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR \"/\" ;\n  BUSBITCHARS \"\[\]\" ;\n\n"
    append text [format "SITE %s\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE %.3f BY %.3f ;\nEND %s\n\n" \
        $site [dimension site] [dimension height] $site]
    foreach cell $cells {
        set path [file join $scratch $cell.lef]
        if {![file exists $path]} {
            error "Magic wrote no LEF for $cell"
        }
        set body [::montage::read_text $path]
        if {![regexp {(?s)(MACRO .*?\nEND [^\n]+)\n} $body -> macro]} {
            error "the LEF of $cell holds no macro"
        }
        foreach key {{CLASS CORE} {SITE} {SYMMETRY X Y}} {
            if {[string first "  $key" $macro] < 0} {
                error "the LEF of $cell has no $key line"
            }
        }
        append text [routing_only $macro] \n\n
    }
    append text "END LIBRARY\n"
    set channel [open $target w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
proc ::logic::build {} {
    variable output
    variable partial
    variable lef
    variable scratch
    variable fillers
    variable base
    variable least

    file delete -force $lef $lef.partial $scratch
    set devices [read_devices]

    # The NMOS channels clear the substrate tap's pSD, and the pSD of the
    # PMOS gates ends where the well tap's begins.
    set margin [+ [dimension tap] [rule psd_tap] [rule psd_gate]]
    set base(n) [snap $margin]
    set base(p) [snap [- [dimension height] $margin]]

    set cells {}
    set widths {}
    foreach cell [concat [dict keys $devices] [dict keys $fillers]] {
        load $cell -silent
        units microns
        if {[dict exists $devices $cell]} {
            set least [min {*}[lmap {name info} [dict get $devices $cell] {dict get $info w}]]
        }
        set failed [catch {
            if {[dict exists $fillers $cell]} {
                lassign [draw_filler [dict get $fillers $cell]] sites pins
            } else {
                lassign [draw_$cell [dict get $devices $cell]] sites pins
            }
            set width [snap [* $sites [dimension site]]]
            ports $cell $pins $width
            outline $width
            check_rules
        } message]
        if {$failed} {
            error "$cell: $message"
        }
        lappend cells $cell
        dict set widths $cell $width
    }

    # Library, with every cell a top cell of its own
    file mkdir $scratch
    foreach cell $cells {
        load $cell
        lef write [file join $scratch $cell.lef]
    }
    merge_lef $cells $lef.partial
    load logic_library -silent
    set x 0.0
    foreach cell $cells {
        box values $x 0 $x 0
        getcell $cell
        set x [+ $x [dict get $widths $cell] 2.0]
    }
    gds library true
    write_gds $output $partial
    file rename -force $lef.partial $lef
    file delete -force $scratch
    foreach cell $cells {
        puts [format "%-14s %.3f x %.3f um" $cell [dict get $widths $cell] [dimension height]]
    }
    puts "logic: [llength $cells] cells written to $output and $lef"
}

proc ::logic::run {} {
    variable folder
    variable lef
    variable scratch
    if {[catch {build} message]} {
        file delete -force $lef $lef.partial $scratch
        catch {file delete $folder}
        error $message
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
::layout::main logic ::logic::run $::logic::output $::logic::partial
