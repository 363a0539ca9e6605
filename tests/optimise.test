# ----------------------------------------------------------------------------
# optimise.test  Least-area pick and grid search
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set small {sizes {wsn 0.4 ls 0.3} area 10.0 violations {}}
set large {sizes {wsn 0.3 ls 0.5} area 12.0 violations {}}
set smaller_infeasible {sizes {wsn 0.3 ls 0.3} area 8.0 violations {{tau_min at ss_hot} {4.3e-9 4.25e-9 max}}}

test optimise-1.1 {least area, small first} -body {
    dict get [montage::optimise::least [list $small $large]] area
} -result 10.0

test optimise-1.2 {least area, small last} -body {
    dict get [montage::optimise::least [list $large $small]] area
} -result 10.0

test optimise-1.3 {an infeasible candidate is never picked, either order} -body {
    list [dict get [montage::optimise::least [list $smaller_infeasible $large]] area] \
         [dict get [montage::optimise::least [list $large $smaller_infeasible]] area]
} -result {12.0 12.0}

test optimise-1.4 {equal areas break the tie on sizes, either order} -body {
    set a {sizes {ls 0.3 wsn 0.5} area 10.0 violations {}}
    set b {sizes {ls 0.3 wsn 0.4} area 10.0 violations {}}
    list [dict get [montage::optimise::least [list $a $b]] sizes wsn] \
         [dict get [montage::optimise::least [list $b $a]] sizes wsn]
} -result {0.4 0.4}

test optimise-1.5 {no feasible candidate gives an empty pick} -body {
    montage::optimise::least [list $smaller_infeasible]
} -result {}

# Area x*y with x*y >= 0.5: the least area lies on the bound, found to the grid
proc toy {point} {
    set x [dict get $point x]
    set y [dict get $point y]
    set violations {}
    if {$x * $y < 0.5 - 1e-12} { dict set violations product [list [expr {$x * $y}] 0.5 min] }
    return [dict create sizes $point area [expr {$x + 2 * $y}] violations $violations]
}

test optimise-2.1 {grid search reaches the bound on the 5 nm grid} -body {
    lassign [montage::optimise::search {x {0.2 2.0} y {0.2 2.0}} toy 0.005] best nearest
    set x [dict get $best sizes x]
    set y [dict get $best sizes y]
    list [expr {$x * $y >= 0.5}] [expr {abs($x - 1.0) <= 0.02 && abs($y - 0.5) <= 0.01}]
} -result {1 1}

test optimise-2.2 {grid search is repeatable} -body {
    expr {[montage::optimise::search {x {0.2 2.0} y {0.2 2.0}} toy 0.005] eq
          [montage::optimise::search {x {0.2 2.0} y {0.2 2.0}} toy 0.005]}
} -result 1

test optimise-2.3 {infeasible search returns the nearest candidate} -body {
    lassign [montage::optimise::search {x {0.2 0.3} y {0.2 0.3}} toy 0.005] best nearest
    list [expr {$best eq ""}] [dict get $nearest sizes]
} -result {1 {x 0.300 y 0.300}}

cleanupTests
