# ----------------------------------------------------------------------------
# optimise.tcl  Deterministic least-area search
# ----------------------------------------------------------------------------
namespace eval ::montage::optimise {}

# A candidate is a dict {sizes S area A violations {name {value limit sense}}}.
# It is feasible when it has no violations.

# Least area among feasible candidates; ties go to the smaller sizes in
# key order, so the pick never depends on the order given.
proc ::montage::optimise::least {candidates} {
    set best {}
    foreach candidate $candidates {
        if {[dict size [dict get $candidate violations]]} { continue }
        if {$best eq "" || [before $candidate $best]} { set best $candidate }
    }
    return $best
}

proc ::montage::optimise::before {a b} {
    set area_a [dict get $a area]
    set area_b [dict get $b area]
    if {abs($area_a - $area_b) > 1e-9 * max(abs($area_a), abs($area_b))} {
        return [expr {$area_a < $area_b}]
    }
    foreach key [lsort [dict keys [dict get $a sizes]]] {
        set value_a [dict get $a sizes $key]
        set value_b [dict get $b sizes $key]
        if {$value_a != $value_b} { return [expr {$value_a < $value_b}] }
    }
    return 0
}

# Relative shortfall summed over a candidate's violations
proc ::montage::optimise::shortfall {candidate} {
    set sum 0.0
    dict for {name info} [dict get $candidate violations] {
        lassign $info value limit
        set sum [expr {$sum + abs($value - $limit) / max(abs($limit), 1e-30)}]
    }
    return $sum
}

# Closest infeasible candidate, for the error message
proc ::montage::optimise::nearest {candidates} {
    set best {}
    foreach candidate $candidates {
        if {$best eq "" || [shortfall $candidate] < [shortfall $best]} { set best $candidate }
    }
    return $best
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------
# Coarse grid over every axis, then zooming grids around the best point
# down to the kit grid. axes is a dict name -> {low high};
# evaluate is a command prefix taking a sizes dict and returning a candidate.
proc ::montage::optimise::search {axes evaluate grid {coarse 7}} {
    set names [dict keys $axes]
    set points [list {}]
    foreach name $names {
        lassign [dict get $axes $name] low high
        set next {}
        foreach point $points {
            for {set i 0} {$i < $coarse} {incr i} {
                set value [snap [expr {$low + ($high - $low) * $i / ($coarse - 1.0)}] $grid]
                lappend next [dict replace $point $name $value]
            }
        }
        set points $next
    }
    set evaluated {}
    foreach point $points {
        lappend evaluated [{*}$evaluate $point]
    }
    set best [least $evaluated]
    if {$best eq ""} {
        return [list {} [nearest $evaluated]]
    }

    # Zoom: a fresh grid on a box around the best point, the box halving
    # each round until its spacing reaches the kit grid. Whole grids, not
    # single-axis moves, so the search can slide along a curved bound.
    set half {}
    foreach name $names {
        lassign [dict get $axes $name] low high
        dict set half $name [expr {($high - $low) / ($coarse - 1.0)}]
    }
    set points_per_side 3
    for {set round 0} {$round < 40} {incr round} {
        set box [list {}]
        set finest 1
        foreach name $names {
            lassign [dict get $axes $name] low high
            set spacing [expr {max([dict get $half $name] / $points_per_side, $grid)}]
            if {$spacing > $grid + 1e-12} { set finest 0 }
            set centre [dict get $best sizes $name]
            set next {}
            foreach point $box {
                for {set i -$points_per_side} {$i <= $points_per_side} {incr i} {
                    set value [snap [expr {$centre + $i * $spacing}] $grid]
                    if {$value < $low - 1e-9 || $value > $high + 1e-9} { continue }
                    lappend next [dict replace $point $name $value]
                }
            }
            set box $next
        }
        set evaluated [list $best]
        foreach point [lsort -unique $box] {
            lappend evaluated [{*}$evaluate $point]
        }
        set best [least $evaluated]
        if {$finest} { break }
        foreach name $names {
            dict set half $name [expr {[dict get $half $name] / 2.0}]
        }
    }
    return [list $best {}]
}

proc ::montage::optimise::snap {value grid} {
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}
