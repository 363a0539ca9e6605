# ----------------------------------------------------------------------------
# tap.tcl  tap bench: the locked line's delay, tap spacing and supply current
# ----------------------------------------------------------------------------
# The open line is first searched with VCTRL held by a source at three
# levels in one run, for the level at which it spans one period. The loop
# is then closed on the loop capacitor from there, and measured once it
# has settled.
namespace eval ::montage::tap {
    # Bench settings; times in s, capacitances in F, counts in cycles.
    #   delay          first reference edge
    #   edge           reference rise and fall time
    #   release        end of the external reset
    #   tap_load       load on every tap, as in the characterisation fixture
    #   segment        cycles at each held level of the search; the last
    #                  group of them is measured
    #   search_span    spacing of the search's three levels, as the span
    #                  that they move the line by at the predicted delay gain
    #   search_most    most levels of the search, the fourth in a run of
    #                  its own
    #   closed_step    ngspice's step limit in the closed runs; at the
    #                  default step the ff spans came out 28 ps long
    #   swing          farthest level from the predicted lock VCTRL, in V
    #   hold           cycles of a closed run with VCTRL still held, over
    #                  the reset's release and the detector's arming
    #   settle         closed cycles before the measured ones
    #   measured       closed cycles that the figures average
    #   group          period of the lock counter's coupling onto VCTRL;
    #                  charge, spans and the settling fit take whole groups
    #   closed_most    most closed runs
    #   residual       largest settling residual on locked_ns
    #   gain_least, gain_most, gain_step  loop gains a cycle that the
    #                  first closed run's settling fit tries
    #   print_step     ngspice's output step; with no maximum step given,
    #                  ngspice also takes it as the largest time step
    variable bench {
        period      5e-9
        delay       1e-9
        edge        40e-12
        release     20e-12
        tap_load    2e-15
        flag_load   5e-15
        segment     5
        search_span 150e-12
        search_most 4
        closed_step 20p
        swing       0.10
        hold        2
        settle      8
        measured    12
        group       4
        closed_most 4
        residual    2e-12
        gain_least  0.01
        gain_most   0.50
        gain_step   0.002
        print_step  50p
    }
    # Stages of the line, as the detector counts them
    variable taps $::montage::pfd::taps
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# ports is the port list of the dll subcircuit with VCTRL exposed (see
# expose_vctrl). drive sets VCTRL:
#   ic V            VCTRL starts at V by .ic and the loop is closed
#   levels {V ...}  VCTRL held by vhold, at each level for `segment`
#                   cycles, the first level one cycle longer
#   hold V T        VCTRL held at V through a switch that opens at T
# The external reset is high in the operating point and ends at `release`.
proc ::montage::tap::deck {title include_lines ports vdd drive cycles {max_step ""}} {
    variable bench
    set period [dict get $bench period]
    set delay [dict get $bench delay]
    set edge [dict get $bench edge]
    set nets {}
    foreach port $ports {
        switch -glob -- $port {
            CLK_REF { lappend nets clk }
            RESET   { lappend nets reset }
            LOCKED  { lappend nets locked }
            VCTRL   { lappend nets vctrl }
            VDD     { lappend nets vdd }
            VSS     { lappend nets 0 }
            TAP*    { lappend nets [string tolower $port] }
            default { ::montage::fail tap "dll port '$port' is not known to the bench" }
        }
    }
    foreach needed [concat CLK_REF RESET VCTRL VDD VSS [lmap k [tap_numbers] {string cat TAP $k}]] {
        if {$needed ni $ports} {
            ::montage::fail tap "the dll has no port $needed"
        }
    }
    set stop [expr {$delay + $cycles * $period}]
    set lines [list "* $title" {*}$include_lines "" "vdd vdd 0 $vdd" \
        [format "vclk clk 0 pulse(0 %s %.6g %.6g %.6g %.6g %.6g)" $vdd $delay $edge $edge \
            [expr {$period / 2.0 - $edge}] $period] \
        [format "vreset reset 0 pwl(0 %s %.6g 0)" $vdd [dict get $bench release]] \
        "xdut [join $nets { }] dll"]
    foreach k [tap_numbers] {
        lappend lines [format "ctap%d tap%d 0 %g" $k $k [dict get $bench tap_load]]
    }
    if {"LOCKED" in $ports} {
        lappend lines [format "clocked locked 0 %g" [dict get $bench flag_load]]
    }
    set rest [lassign $drive mode]
    switch -- $mode {
        ic {
            lappend lines [format ".ic v(vctrl)=%.5f" [lindex $rest 0]]
        }
        levels {
            set levels [lindex $rest 0]
            if {[llength $levels] < 1 || $cycles != 1 + [dict get $bench segment] * [llength $levels]} {
                ::montage::fail tap "a search of [llength $levels] levels runs [expr {1 + [dict get $bench segment] * [llength $levels]}] cycles, not $cycles"
            }
            set points [list 0 [format %.5f [lindex $levels 0]]]
            for {set k 1} {$k < [llength $levels]} {incr k} {
                set step [expr {$delay + (1 + $k * [dict get $bench segment]) * $period}]
                lappend points [format %.6g $step] [format %.5f [lindex $levels [expr {$k - 1}]]] \
                    [format %.6g [expr {$step + 20e-12}]] [format %.5f [lindex $levels $k]]
            }
            lappend lines "vhold vctrl 0 pwl([join $points { }])"
        }
        hold {
            lassign $rest level until
            lappend lines [format "vhold held 0 %.5f" $level] "shold vctrl held free 0 hold_switch" \
                [format "vfree free 0 pwl(0 1 %.6g 1 %.6g 0)" $until [expr {$until + 20e-12}]] \
                ".model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15"
        }
        default {
            ::montage::fail tap "VCTRL drive '$drive' is none of ic, levels and hold"
        }
    }
    set probes [concat [lmap k [tap_numbers] {string cat "v(tap$k)"}] v(vctrl) v(xdut.resetb) v(clk) i(vdd)]
    if {$mode ne "ic"} { lappend probes i(vhold) }
    # KLU solves the extracted line's matrix in 0.6 of the default
    # solver's time, with tap edges within 1 ps of it. Its first Newton
    # step of the operating point with VCTRL held finds the matrix singular
    # at the models' noise nodes, so the operating point starts with gmin
    # stepping instead.
    set print [dict get $bench print_step]
    lappend lines "" ".option klu noopiter" ".control" \
        [expr {$max_step eq "" ? [format "tran %s %.6gn" $print [expr {$stop * 1e9}]] \
            : [format "tran %s %.6gn 0 %s" $print [expr {$stop * 1e9}] $max_step]}] \
        "wrdata tap.out [join $probes { }]" ".endc" .end
    return [join $lines \n]\n
}

proc ::montage::tap::tap_numbers {} {
    return [lmap port [::montage::pfd::tap_ports] {string range $port 3 end}]
}

# Columns of the table that deck writes: taps 0 to 16, then VCTRL, RESETB,
# CLK_REF, the supply current and, where VCTRL is held, the holding
# source's current
proc ::montage::tap::columns {{held 0}} {
    variable taps
    return [dict create vctrl [expr {$taps + 2}] resetb [expr {$taps + 3}] clk [expr {$taps + 4}] \
        idd [expr {$taps + 5}] hold [expr {$taps + 6}] count [expr {$taps + 5 + ($held ? 1 : 0)}]]
}

# The dll subcircuit of a netlist with its inner net VCTRL added to its
# ports, so that the bench can hold it
proc ::montage::tap::expose_vctrl {text} {
    if {![regexp -indices {(?n)^\.subckt\s+dll\M[^\n]*(?:\n\+[^\n]*)*} $text header]} {
        ::montage::fail tap "the netlist holds no dll subcircuit"
    }
    set first [lindex $header 0]
    set last [lindex $header 1]
    set ports [lrange [regexp -all -inline {[^\s+]+} [string range $text $first $last]] 2 end]
    if {[lsearch -nocase $ports VCTRL] >= 0} {
        ::montage::fail tap "VCTRL is already a port of the dll"
    }
    set body [string range $text [expr {$last + 1}] end]
    set end [string first "\n.ends" [string tolower $body]]
    if {$end < 0} {
        ::montage::fail tap "the dll subcircuit has no .ends"
    }
    if {![regexp -nocase {(?:^|\s)vctrl(?:\s|$)} [string range $body 0 $end]]} {
        ::montage::fail tap "the dll has no net VCTRL"
    }
    regexp -indices {(?i)^\.subckt\s+dll} [string range $text $first $last] name
    set at [expr {$first + [lindex $name 1] + 1}]
    return "[string range $text 0 [expr {$at - 1}]] VCTRL[string range $text $at end]"
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# Mean of a column over each reference cycle from cycle `first` on, as a
# list; cycle k runs from delay + k period for one period.
proc ::montage::tap::cycle_means {table column first cycles} {
    variable bench
    set period [dict get $bench period]
    set delay [dict get $bench delay]
    set means {}
    for {set k $first} {$k < $cycles} {incr k} {
        lappend means [average $table $column [expr {$delay + $k * $period}] [expr {$delay + ($k + 1) * $period}]]
    }
    return $means
}

# Time average of a column from t0 to t1, trapezoidal over the table's rows
proc ::montage::tap::average {table column t0 t1} {
    if {$t1 <= $t0} {
        ::montage::fail tap "an empty averaging window from $t0 to $t1"
    }
    set sum 0.0
    set last ""
    foreach row $table {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$last ne ""} {
            lassign $last ta va
            set a [expr {max($ta, $t0)}]
            set b [expr {min($time, $t1)}]
            if {$b > $a} {
                set slope [expr {($value - $va) / ($time - $ta)}]
                set fa [expr {$va + $slope * ($a - $ta)}]
                set fb [expr {$va + $slope * ($b - $ta)}]
                set sum [expr {$sum + 0.5 * ($fa + $fb) * ($b - $a)}]
            }
        }
        set last [list $time $value]
    }
    set first [lindex $table 0 0]
    set end [lindex $table end 0]
    if {$first > $t0 + 1e-15 || $end < $t1 - 1e-15} {
        ::montage::fail tap [format "the run from %.4g to %.4g s does not cover the window from %.4g to %.4g s" $first $end $t0 $t1]
    }
    return [expr {$sum / ($t1 - $t0)}]
}


# Edges of every tap through the measured window: for each TAP0 edge of
# the window, the first edge of each tap in the same sense after it. The
# result is a list of {sense {t0 t1 ... t16}}.
proc ::montage::tap::tap_edges {table vdd window_start window_end} {
    variable taps
    set crossings {}
    foreach k [tap_numbers] {
        dict set crossings $k [::montage::guard::crossings $table [expr {$k + 1}] $vdd]
    }
    set edges {}
    foreach entry [dict get $crossings 0] {
        lassign $entry when sense
        if {$when < $window_start || $when >= $window_end} { continue }
        set times [list $when]
        set previous $when
        for {set k 1} {$k <= $taps} {incr k} {
            set found ""
            foreach other [dict get $crossings $k] {
                lassign $other t s
                if {$t > $previous && $s eq $sense} { set found $t; break }
            }
            if {$found eq ""} {
                ::montage::fail tap [format "TAP%d has no %s edge after TAP%d's at %.4g s" $k $sense [expr {$k - 1}] $previous]
            }
            lappend times $found
            set previous $found
        }
        lappend edges [list $sense $times]
    }
    return $edges
}

# locked_ns, dnl_lsb and the phase error from the tap edges of the window.
# period is the reference period; the phase error is TAP16 edge k less
# TAP0 edge k+1 of the same sense, mean over the window.
proc ::montage::tap::spacing_figures {edges period} {
    variable taps
    if {[llength $edges] < 2} {
        ::montage::fail tap "the measured window holds [llength $edges] TAP0 edges, too few"
    }
    set delays {}
    foreach sense {rise fall} {
        set sum($sense) [lrepeat $taps 0.0]
        set count($sense) 0
    }
    foreach entry $edges {
        lassign $entry sense times
        lappend delays [expr {[lindex $times end] - [lindex $times 0]}]
        set spacing {}
        for {set k 1} {$k <= $taps} {incr k} {
            lappend spacing [expr {[lindex $times $k] - [lindex $times [expr {$k - 1}]]}]
        }
        set sum($sense) [lmap s $sum($sense) d $spacing {expr {$s + $d}}]
        incr count($sense)
    }
    set locked [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    set lsb [expr {$locked / $taps}]
    set worst 0.0
    set where ""
    foreach sense {rise fall} {
        if {$count($sense) == 0} {
            ::montage::fail tap "the measured window holds no $sense edge of TAP0"
        }
        set k 0
        foreach s $sum($sense) {
            incr k
            set dnl [expr {$s / $count($sense) / $lsb - 1.0}]
            if {abs($dnl) > abs($worst)} {
                set worst $dnl
                set where "$sense $k"
            }
        }
    }
    return [dict create locked $locked dnl [expr {abs($worst)}] dnl_signed $worst dnl_at $where]
}

# Phase errors: each TAP16 edge less the next TAP0 edge of the same sense,
# in the order of the TAP0 edges, over both senses or over the one given.
# A TAP16 edge with no later TAP0 edge of its sense, the last of a run, has
# no error.
proc ::montage::tap::edge_errors {edges {only ""}} {
    set errors {}
    for {set i 0} {$i + 1 < [llength $edges]} {incr i} {
        lassign [lindex $edges $i] sense times
        if {$only ne "" && $sense ne $only} { continue }
        foreach later [lrange $edges [expr {$i + 1}] end] {
            lassign $later s t
            if {$s eq $sense} {
                lappend errors [expr {[lindex $times end] - [lindex $t 0]}]
                break
            }
        }
    }
    if {![llength $errors]} {
        ::montage::fail tap "no [expr {$only eq "" ? "" : "$only "}]TAP16 edge is followed by a TAP0 edge of its sense"
    }
    return $errors
}

# Mean phase error. The detector compares rising edges only, so the rising
# error is its static phase error and the falling one adds the line's
# difference of rise and fall delay.
proc ::montage::tap::phase_error {edges {only ""}} {
    set errors [edge_errors $edges $only]
    return [expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}]
}

# Ripple of a column: its swing within each cycle of the window, peak to
# peak, as the mean over the window's cycles
proc ::montage::tap::ripple {table column from cycles} {
    variable bench
    set period [dict get $bench period]
    set swings {}
    for {set k 0} {$k < $cycles} {incr k} {
        set t0 [expr {$from + $k * $period}]
        set t1 [expr {$t0 + $period}]
        set low ""
        set high ""
        foreach row $table {
            set time [lindex $row 0]
            if {$time < $t0 || $time > $t1} { continue }
            set value [lindex $row $column]
            if {$low eq "" || $value < $low} { set low $value }
            if {$high eq "" || $value > $high} { set high $value }
        }
        if {$low eq ""} {
            ::montage::fail tap [format "no sample of the run lies in the cycle from %.4g s" $t0]
        }
        lappend swings [expr {$high - $low}]
    }
    return [expr {[tcl::mathop::+ {*}$swings] / [llength $swings]}]
}

# Times at which RESETB falls after the first cycle: restarts of the loop
proc ::montage::tap::restarts {table vdd after} {
    set column [dict get [columns] resetb]
    set times {}
    foreach entry [::montage::guard::crossings $table $column $vdd] {
        lassign $entry when sense
        if {$sense eq "fall" && $when > $after} { lappend times $when }
    }
    return $times
}


# ----------------------------------------------------------------------------
# Open-loop search
# ----------------------------------------------------------------------------
# Each held level of a search run as {vctrl charge span}: the pump's net
# charge per cycle into VCTRL (C) and the mean TAP0 to TAP16 span of both
# senses (s), over the last group of the level's cycles. first is the
# cycle at which the first level's segment starts.
proc ::montage::tap::level_points {table levels vdd {first 1}} {
    variable bench
    set period [dict get $bench period]
    set delay [dict get $bench delay]
    set segment [dict get $bench segment]
    set group [dict get $bench group]
    if {$group >= $segment} {
        ::montage::fail tap "a level of $segment cycles cannot hold a group of $group after its step"
    }
    set column [dict get [columns 1] hold]
    set points {}
    set k 0
    foreach level $levels {
        set end [expr {$delay + ($first + ($k + 1) * $segment) * $period}]
        set from [expr {$end - $group * $period}]
        set charge [expr {[average $table $column $from $end] * $period}]

        # Edges that enter the line after the level's step and leave it
        # before the next
        set edges [tap_edges $table $vdd [expr {$from - $period}] [expr {$end - $period}]]
        set span [dict get [spacing_figures $edges $period] locked]
        lappend points [list $level $charge $span]
        incr k
    }
    return $points
}

proc ::montage::tap::checked_points {points} {
    foreach point $points {
        if {[llength $point] != 3} {
            ::montage::fail tap "search point '$point' is not {vctrl charge span}"
        }
        foreach value $point {
            if {![string is double -strict $value]} {
                ::montage::fail tap "search point '$point' is not {vctrl charge span}"
            }
        }
    }
    return [lsort -real -index 0 $points]
}

# Level at which the line spans one period, from {vctrl charge span}
# points, taken between the two points that bracket it, as a dict of that
# level (V), the span's slope there (s/V) and the pump's charge there (C),
# interpolated. The span must fall as VCTRL rises. An empty dict is
# returned where no two points bracket the period.
proc ::montage::tap::period_level {points period} {
    set sorted [checked_points $points]
    for {set i 0} {$i + 1 < [llength $sorted]} {incr i} {
        lassign [lindex $sorted $i] v0 q0 s0
        lassign [lindex $sorted [expr {$i + 1}]] v1 q1 s1
        if {$s1 >= $s0} {
            ::montage::fail tap [format "the line's span does not fall from %.5f to %.5f V" $v0 $v1]
        }
    }
    for {set i 0} {$i + 1 < [llength $sorted]} {incr i} {
        lassign [lindex $sorted $i] v0 q0 s0
        lassign [lindex $sorted [expr {$i + 1}]] v1 q1 s1
        if {$s0 >= $period && $s1 <= $period} {
            set part [expr {($s0 - $period) / ($s0 - $s1)}]
            return [dict create vctrl [expr {$v0 + $part * ($v1 - $v0)}] \
                kdl [expr {($s1 - $s0) / ($v1 - $v0)}] charge [expr {$q0 + $part * ($q1 - $q0)}]]
        }
    }
    return {}
}

# Level of one more search point where none bracket the period: the line
# through the two points of span nearest the period taken to it, and half
# a step past it, so that the new point is likely to bracket it, at most
# swing from origin. A level that was searched already fails.
proc ::montage::tap::next_level {points period origin swing step} {
    set sorted [checked_points $points]
    if {[llength $sorted] < 2} {
        ::montage::fail tap "the search needs two points to go on, got [llength $sorted]"
    }
    set nearest [lsort -real -command [list apply {{period a b} {
        set da [expr {abs([lindex $a 2] - $period)}]
        set db [expr {abs([lindex $b 2] - $period)}]
        expr {$da < $db ? -1 : ($da > $db ? 1 : 0)}
    }} $period] $sorted]
    lassign [lindex $nearest 0] v0 q0 s0
    lassign [lindex $nearest 1] v1 q1 s1
    if {$s0 == $s1} {
        ::montage::fail tap [format "the line's span is flat from %.5f to %.5f V" $v0 $v1]
    }
    set next [expr {$v0 + ($period - $s0) * ($v1 - $v0) / ($s1 - $s0)}]
    set next [expr {$next + ($next > $v0 ? 0.5 : -0.5) * $step}]
    set next [expr {min(max($next, $origin - $swing), $origin + $swing)}]
    foreach point $sorted {
        if {abs([lindex $point 0] - $next) < 1e-6} {
            ::montage::fail tap [format "the line does not span one period within %.3f V of %.5f V" $swing $origin]
        }
    }
    return $next
}

# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
# The approach of a closed run to its settled VCTRL, from the cycle means
# after the switch opens, in whole groups ending with the last: the group
# means are fitted by V + A r^n, n the group's middle in cycles from the
# first, for every rate r = 1 - g with g from gain_least to gain_most in
# steps of gain_step, and the best fit is taken; a given gain is used as
# it is, since a run that starts close to settling tells little of the
# loop's rate. measured is the number of
# cycles at the end that the figures average; the residual is the part of
# their mean VCTRL still to go, turned into span by kdl (s/V). Returns a
# dict of vctrl (the settled VCTRL, V), gain (g a cycle), drift (the
# fitted change over the measured cycles, V), residual (s) and offset (A,
# the VCTRL still to go in the first cycle, V).
proc ::montage::tap::settling {means group measured gain_most kdl {given ""}} {
    variable bench
    foreach value [concat $means [list $gain_most $kdl]] {
        if {![string is double -strict $value]} {
            ::montage::fail tap "settling input '$value' is not a number"
        }
    }
    set count [llength $means]
    if {![string is integer -strict $group] || $group < 1 || $count < 3 * $group} {
        ::montage::fail tap "$count cycle means do not make three or more whole groups of $group"
    }
    if {![string is integer -strict $measured] || $measured < $group || $measured > $count} {
        ::montage::fail tap "$measured measured cycles do not lie within $count cycle means"
    }
    set least [dict get $bench gain_least]
    if {$gain_most <= $least} {
        ::montage::fail tap [format "the loop gain %.4g a cycle is not above %.4g" $gain_most $least]
    }
    set skip [expr {$count % $group}]
    set centres {}
    set values {}
    for {set k $skip} {$k < $count} {incr k $group} {
        set part [lrange $means $k [expr {$k + $group - 1}]]
        lappend centres [expr {$k + ($group - 1) / 2.0}]
        lappend values [expr {[tcl::mathop::+ {*}$part] / double($group)}]
    }

    set best ""
    set steps [expr {int(round(($gain_most - $least) / [dict get $bench gain_step]))}]
    set gains {}
    for {set i 0} {$i <= $steps} {incr i} {
        lappend gains [expr {$least + $i * ($gain_most - $least) / $steps}]
    }
    if {$given ne ""} {
        if {![string is double -strict $given] || $given <= 0 || $given >= 1} {
            ::montage::fail tap "a given loop gain must lie between 0 and 1, not '$given'"
        }
        set gains [list $given]
    }
    foreach gain $gains {
        set xs [lmap n $centres {expr {(1.0 - $gain) ** $n}}]
        lassign [line_fit $xs $values] amplitude settled error
        if {$best eq "" || $error < [lindex $best 3]} {
            set best [list $gain $amplitude $settled $error]
        }
    }
    lassign $best gain amplitude settled

    # Mean of the approach over the measured cycles, and its change there
    set sum 0.0
    for {set n [expr {$count - $measured}]} {$n < $count} {incr n} {
        set sum [expr {$sum + (1.0 - $gain) ** $n}]
    }
    set left [expr {$amplitude * $sum / $measured}]
    set drift [expr {$amplitude * ((1.0 - $gain) ** ($count - 1) - (1.0 - $gain) ** ($count - $measured))}]
    return [dict create vctrl $settled gain $gain drift $drift residual [expr {abs($left * $kdl)}] \
        offset $amplitude]
}

# Least-squares line y = a x + b, as {a b sum-of-squared-errors}
proc ::montage::tap::line_fit {xs ys} {
    set n [llength $xs]
    set xm [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ym [expr {[tcl::mathop::+ {*}$ys] / double($n)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $xm) ** 2}]
        set sxy [expr {$sxy + ($x - $xm) * ($y - $ym)}]
    }
    set a [expr {$sxx > 0 ? $sxy / $sxx : 0.0}]
    set b [expr {$ym - $a * $xm}]
    set error 0.0
    foreach x $xs y $ys {
        set error [expr {$error + ($y - $a * $x - $b) ** 2}]
    }
    return [list $a $b $error]
}

# Two closed runs start from the external reset, so the lock counter's
# coupling onto VCTRL runs the same in both, and their measured means
# differ by the loop's approach alone. With each start nearer than the
# last, what is left is within their difference. Returns it in s.
proc ::montage::tap::agreement {previous locked} {
    foreach value [list $previous $locked] {
        if {![string is double -strict $value]} {
            ::montage::fail tap "locked delay '$value' is not a number"
        }
    }
    return [expr {abs($locked - $previous)}]
}

# Whether a settling residual lies within the bench's limit
proc ::montage::tap::settled {residual} {
    variable bench
    return [expr {$residual <= [dict get $bench residual]}]
}

# Every figure of a closed run, over its measured cycles, the last but one
# of which ends the window: TAP16 of the window's last edges lands in the
# last cycle
proc ::montage::tap::figures {table vdd cycles} {
    variable bench
    set period [dict get $bench period]
    set delay [dict get $bench delay]
    set measured [dict get $bench measured]
    if {$cycles < $measured + 2} {
        ::montage::fail tap "a run of $cycles cycles cannot hold $measured measured cycles"
    }
    set first [expr {$cycles - $measured - 1}]
    set start [expr {$delay + $first * $period}]
    set end [expr {$delay + ($cycles - 1) * $period}]
    set edges [tap_edges $table $vdd $start $end]
    set spacing [spacing_figures $edges $period]
    set col [columns]
    set idd [expr {-[average $table [dict get $col idd] $start $end]}]
    set vctrl [cycle_means $table [dict get $col vctrl] 0 $cycles]
    return [dict create \
        locked_ns [format %.5f [expr {[dict get $spacing locked] * 1e9}]] \
        dnl_lsb [format %.4f [dict get $spacing dnl]] \
        idd_ua [format %.2f [expr {$idd * 1e6}]] \
        phase_error_ps [format %.1f [expr {[phase_error $edges] * 1e12}]] \
        phase_rise_ps [format %.1f [expr {[phase_error $edges rise] * 1e12}]] \
        phase_fall_ps [format %.1f [expr {[phase_error $edges fall] * 1e12}]] \
        restarts [llength [restarts $table $vdd [expr {$delay + $period}]]] \
        dnl_at [list [dict get $spacing dnl_at]] \
        vctrl_ripple_mv [format %.3f [expr {[ripple $table [dict get $col vctrl] $start $measured] * 1e3}]] \
        vctrl_cycles $vctrl]
}

# ----------------------------------------------------------------------------
# Signoff command
# ----------------------------------------------------------------------------
# What a run under signoff takes from its environment: the corner, the
# supply, the dll's ports and the include lines. The dll is included as a
# copy in the run folder with VCTRL among its ports.
proc ::montage::tap::signoff_setup {} {
    foreach variable {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            ::montage::fail tap "$variable is not set; the bench runs under signoff"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    if {![string is double -strict $vdd] || $vdd <= 0} {
        ::montage::fail tap "SIGNOFF_VDD '$vdd' is not a positive number"
    }
    set netlist [expose_vctrl [::montage::read_text $::env(SIGNOFF_NETLIST)]]
    regexp {(?n)^\.subckt\s+dll\s+((?:[^\n]*\n\+[^\n]*)*[^\n]*)} $netlist -> header
    set copy [file join $::env(SIGNOFF_DIR) dll_vctrl.spice]
    file mkdir $::env(SIGNOFF_DIR)
    ::montage::write_files [list $copy $netlist]
    return [dict create corner $::env(SIGNOFF_CORNER) vdd $vdd \
        ports [regexp -all -inline {[^\s+]+} $header] \
        include [list ".include $::env(SIGNOFF_HEADER)" ".include $copy"]]
}

# Searches, closes and measures the extracted dll at one corner or sample
# under signoff. The search starts at the lock VCTRL that size dll
# predicts at the corner (tt for a mismatch sample) and finds the level at
# which the open line spans one period. The first closed run starts there
# and shows where the loop settles and how fast; each further one starts
# where the last settles, up to closed_most runs, until the settling
# residual, or the change of locked_ns from the run before, is within the
# bench's limit. A loop that still drifts prints no figures. The search runs at the given step limit or ngspice's default,
# the closed runs at closed_step or the given limit, whichever is finer.
proc ::montage::tap::run {{predictions design/dll.predict.csv} {max_step ""}} {
    variable bench
    set setup [signoff_setup]
    dict with setup {}
    set origin [lock_vctrl $predictions $corner]
    set step [expr {[dict get $bench search_span] / [predicted_gain $predictions $corner]}]
    set period [dict get $bench period]
    set delay [dict get $bench delay]
    set segment [dict get $bench segment]
    set swing [dict get $bench swing]
    set closed_step [finer_step $max_step [dict get $bench closed_step]]
    set cpu [::montage::sweep::child_cpu]
    set cycles 0

    # Open-loop search of the level that spans one period
    set levels [list [expr {$origin - $step}] $origin [expr {$origin + $step}]]
    set length [expr {1 + $segment * [llength $levels]}]
    set deck [deck "dll tap bench, search, corner $corner" $include $ports $vdd [list levels $levels] $length $max_step]
    set points [level_points [simulate search $deck 1] $levels $vdd]
    incr cycles $length
    set found [period_level $points $period]
    while {![dict size $found] && [llength $points] < [dict get $bench search_most]} {
        set level [next_level $points $period $origin $swing $step]
        set length [expr {1 + $segment}]
        set deck [deck "dll tap bench, search at [format %.5f $level] V, corner $corner" $include $ports $vdd \
            [list levels [list $level]] $length $max_step]
        lappend points {*}[level_points [simulate search[llength $points] $deck 1] [list $level] $vdd]
        incr cycles $length
        set found [period_level $points $period]
    }
    set lines {}
    foreach point [lsort -real -index 0 $points] {
        lassign $point v q s
        lappend lines [format "# search: vctrl %.5f V, span %.5f ns, pump charge %+.4f fC a cycle" $v [expr {$s * 1e9}] [expr {$q * 1e15}]]
    }
    if {![dict size $found]} {
        lappend lines "# the open line spans no period within the search, so the loop has no lock to measure"
        return [finish $lines $cpu $cycles]
    }
    set kdl [dict get $found kdl]
    lappend lines [format "vctrl_period_v = %.5f" [dict get $found vctrl]] \
        [format "kdl_ns_per_v = %.3f" [expr {-$kdl * 1e9}]] \
        [format "pump_charge_fc = %.4f" [expr {[dict get $found charge] * 1e15}]]

    # Closed runs until the loop has settled
    set hold [dict get $bench hold]
    set measured [dict get $bench measured]
    set length [expr {$hold + [dict get $bench settle] + $measured + 1}]
    set rate ""
    set last ""
    set start [dict get $found vctrl]
    for {set run 1} {$run <= [dict get $bench closed_most]} {incr run} {
        set deck [deck "dll tap bench, closed run $run, corner $corner" $include $ports $vdd \
            [list hold $start [expr {$delay + $hold * $period}]] $length $closed_step]
        set figures [figures [simulate closed$run $deck 1] $vdd $length]
        incr cycles $length
        set after [lrange [dict get $figures vctrl_cycles] $hold end-1]
        set fit [settling $after [dict get $bench group] $measured [dict get $bench gain_most] $kdl $rate]
        set rate [dict get $fit gain]
        set residual [dict get $fit residual]
        set locked [expr {[dict get $figures locked_ns] * 1e-9}]
        lappend lines [format "# closed run %d from %.5f V: locked %.5f ns, settles at %.5f V, gain %.3f a cycle, residual %.2f ps" \
            $run $start [expr {$locked * 1e9}] [dict get $fit vctrl] $rate [expr {$residual * 1e12}]]
        if {$last ne ""} {
            set residual [expr {min($residual, [agreement $last $locked])}]
        }
        if {[settled $residual]} { break }
        set last $locked

        # Next start: moved by what the fit leaves to go in the first cycle
        # after the switch opens. The first cycle's own mean would carry the
        # lock counter's pattern into the start.
        set start [expr {min(max($start - [dict get $fit offset], $origin - $swing), $origin + $swing)}]
    }
    lappend lines [format "loop_gain = %.3f" $rate] [format "residual_ps = %.2f" [expr {$residual * 1e12}]] \
        "closed_runs = [expr {min($run, [dict get $bench closed_most])}]"
    if {![settled $residual]} {
        lappend lines [format "# the loop still drifts after %d closed runs, so its figures are not printed" [dict get $bench closed_most]]
        return [finish $lines $cpu $cycles]
    }
    foreach key {locked_ns dnl_lsb idd_ua phase_error_ps phase_rise_ps phase_fall_ps restarts vctrl_ripple_mv} {
        lappend lines "$key = [dict get $figures $key]"
    }
    lappend lines [format "vctrl_drift_mv = %.3f" [expr {[dict get $fit drift] * 1e3}]] \
        "# worst spacing: [lindex [dict get $figures dnl_at] 0]" \
        "# vctrl per cycle: [join [lmap v [dict get $figures vctrl_cycles] {format %.4f $v}] { }]"
    return [finish $lines $cpu $cycles]
}

# The finer of two ngspice step limits such as 20p or 0.02n; an empty one
# gives way to the other
proc ::montage::tap::finer_step {first second} {
    if {$first eq ""} { return $second }
    if {$second eq ""} { return $first }
    set values {}
    foreach text [list $first $second] {
        if {![regexp {^([0-9.]+)([pn]?)$} $text -> number unit] || ![string is double -strict $number]} {
            ::montage::fail tap "step limit '$text' is not a number of ps or ns"
        }
        lappend values [expr {$number * ($unit eq "n" ? 1e-9 : ($unit eq "p" ? 1e-12 : 1.0))}]
    }
    return [expr {[lindex $values 0] <= [lindex $values 1] ? $first : $second}]
}

# The run's lines with its cycle count and CPU time in front
proc ::montage::tap::finish {lines cpu cycles} {
    set after [::montage::sweep::child_cpu]
    set head [list "cycles = $cycles"]
    if {$cpu ne "" && $after ne ""} {
        lappend head [format "cpu_s = %.1f" [expr {$after - $cpu}]]
    }
    return [join [concat $head $lines] \n]
}

# One run of `start` cycles from the lock VCTRL that size dll predicts,
# without a search, under signoff: the first cycles after the external
# reset, which show whether a start near lock slips or restarts (review
# LR2). Prints VCTRL and RESETB per cycle, the rising phase error per
# cycle and the restarts.
proc ::montage::tap::start_run {{predictions design/dll.predict.csv} {cycles 30}} {
    variable bench
    if {![string is integer -strict $cycles] || $cycles < 3} {
        ::montage::fail tap "a start run needs at least 3 cycles, not '$cycles'"
    }
    set setup [signoff_setup]
    dict with setup {}
    set vstart [lock_vctrl $predictions $corner]
    set cpu [::montage::sweep::child_cpu]
    set deck [deck "dll start near lock, corner $corner" $include $ports $vdd [list ic $vstart] $cycles]
    set table [simulate start $deck]
    set after [::montage::sweep::child_cpu]

    set col [columns]
    set delay [dict get $bench delay]
    set period [dict get $bench period]
    set vctrl [cycle_means $table [dict get $col vctrl] 0 $cycles]
    set resetb [cycle_means $table [dict get $col resetb] 0 $cycles]
    set edges [tap_edges $table $vdd $delay [expr {$delay + ($cycles - 1) * $period}]]
    set errors [edge_errors $edges rise]
    set lines [list [format "vctrl_start_v = %.5f" $vstart] [format "cycles = %d" $cycles]]
    if {$cpu ne "" && $after ne ""} {
        lappend lines [format "cpu_s = %.1f" [expr {$after - $cpu}]]
    }
    lappend lines "restarts = [llength [restarts $table $vdd [expr {$delay + $period}]]]" \
        [format "phase_rise_last_ps = %.1f" [expr {[lindex $errors end] * 1e12}]] \
        "# vctrl per cycle: [join [lmap v $vctrl {format %.4f $v}] { }]" \
        "# resetb per cycle: [join [lmap v $resetb {format %.3f $v}] { }]" \
        "# rising phase error per cycle, ps: [join [lmap e $errors {format %.1f [expr {$e * 1e12}]}] { }]"
    return [join $lines \n]
}

# Delay gain that size dll predicts at a corner, in s/V
proc ::montage::tap::predicted_gain {path corner} {
    set row [::montage::prediction_row tap $path $corner "no loop prediction at '$path'; run montage size dll"]
    set value [expr {[dict exists $row kdl_ns_per_v] ? [dict get $row kdl_ns_per_v] : ""}]
    if {![string is double -strict $value] || $value <= 0} {
        ::montage::fail tap "'$path' has no delay gain at $corner"
    }
    return [expr {$value * 1e-9}]
}

# Lock VCTRL that size dll predicts at a corner, from its prediction table
proc ::montage::tap::lock_vctrl {path corner} {
    set row [::montage::prediction_row tap $path $corner "no loop prediction at '$path'; run montage size dll"]
    set value [expr {[dict exists $row vctrl_lock_v] ? [dict get $row vctrl_lock_v] : ""}]
    if {![string is double -strict $value] || $value <= 0} {
        ::montage::fail tap "'$path' has no lock VCTRL at $corner"
    }
    return $value
}

proc ::montage::tap::simulate {name deck {held 0}} {
    set results [::montage::spice::run_batch [file join $::env(SIGNOFF_DIR) tap] [dict create $name $deck] -jobs 1]
    set result [dict get $results $name]
    if {[dict get $result status] ne "ok"} {
        ::montage::fail tap "the $name simulation failed: [dict get $result reason]"
    }
    return [::montage::guard::read_table [file join [dict get $result folder] tap.out] [dict get [columns $held] count]]
}
