# ----------------------------------------------------------------------------
# guard.tcl  Guard bench of the phase detector
# ----------------------------------------------------------------------------
namespace eval ::montage::guard {
    # Bench timing in s. The input stage and tap buffer ahead of the front
    # dummy are taken as one fixed delay; the front dummy adds a cell delay.
    variable bench {
        period      5e-9
        edge        40e-12
        ahead       150e-12
        reset       3
        flag_load   5e-15
        tail        6
        max_step    200p
    }

    # Wiring of the pump's nets outside the detector, in F: the extracted
    # dll's capacitance on each net less the extracted detector's own. The
    # pump's switch gates come with the pump, which the bench drives as the
    # line does (review LL10).
    variable pump_wires {
        up      28.4e-15
        upb     22.6e-15
        dn      19.4e-15
        dnb     15.3e-15
        resetb  12.7e-15
    }

    # Cases: duty, line span in periods or a rule, cycles of the run after
    # the external reset (for an acquisition, after its first good cycle,
    # since no restart can follow one), and what is done to the taps. Each
    # prints the counts that its rows judge.
    variable cases {
        correct40  {duty 0.40 span 1      cycles 35 expect lock}
        correct50  {duty 0.50 span 1      cycles 35 expect lock}
        correct60  {duty 0.60 span 1      cycles 35 expect lock}
        acquire40  {duty 0.40 span acquire cycles 10 expect none}
        harmonic2  {duty 0.50 span 2      cycles 14 expect restart}
        harmonic3  {duty 0.50 span 3      cycles 14 expect restart}
        harmonic4  {duty 0.50 span 4      cycles 16 expect restart}
        stuck60    {duty 0.60 span minimum cycles 16 expect restart drop 5}
        tap0stop   {duty 0.50 span 1      cycles 18 expect restart stop 6}
        tail8dead  {duty 0.50 span 1      cycles 12 expect restart dead 8}
    }
}

# ----------------------------------------------------------------------------
# Tap waveforms
# ----------------------------------------------------------------------------
# Edge times of every tap and of the reference for a line whose span is
# given per reference edge. spans holds one span per rising edge; the
# falling edge that follows uses the same span. Taps left out of a given
# driven list stay low, as do the taps from a given dead one on. Returns a
# dict of net and a list of {time level} edges.
proc ::montage::guard::edges {spans duty period ahead taps {drop ""} {stop ""} {driven ""} {dead ""}} {
    set edges [dict create CLK_REF {}]
    for {set k 0} {$k <= $taps} {incr k} {
        dict set edges TAP$k {}
    }
    set n 0
    foreach span $spans {
        set rise [expr {($n + 0.5) * $period}]
        set fall [expr {$rise + $duty * $period}]
        dict lappend edges CLK_REF [list $rise 1] [list $fall 0]
        set start [expr {$ahead + $span * $period / $taps}]
        if {$stop eq "" || $n < $stop} {
            for {set k 0} {$k <= $taps} {incr k} {
                if {$driven ne "" && $k ni $driven} { continue }
                if {$dead ne "" && $k >= $dead} { continue }
                if {$k == $taps && $drop ne "" && $n == $drop} { continue }
                set delay [expr {$start + $k * $span * $period / $taps}]
                dict lappend edges TAP$k [list [expr {$rise + $delay}] 1] [list [expr {$fall + $delay}] 0]
            }
        }
        incr n
    }
    return $edges
}

# Piecewise-linear source text of one net from its edges, low at time 0
proc ::montage::guard::pwl {edges edge vdd} {
    set half [expr {$edge / 2.0}]
    set points [list 0 0]
    set level 0
    foreach entry [lsort -real -index 0 $edges] {
        lassign $entry time value
        if {$value == $level} { continue }
        set from [expr {$level ? $vdd : 0.0}]
        set to [expr {$value ? $vdd : 0.0}]
        lappend points [expr {$time - $half}] $from [expr {$time + $half}] $to
        set level $value
    }
    return [join [lmap value $points {format %.6g $value}] { }]
}

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# What the detector sees of the line beside its taps: the line's bias
# replica making VCP from VCTRL, its decoupling, and the pump, whose
# switches load UP, UPB, DN and DNB and whose output goes into the held
# VCTRL. Returns the subcircuit texts and the instance lines.
proc ::montage::guard::fixture {kit sizes} {
    set cells [list \
        [::montage::cellfile::subckt bias {VCTRL VCP VDD VSS} [::montage::cellfile::bias_devices $sizes] $kit] \
        [::montage::cellfile::subckt decap {VCTRL VCP VDD VSS} [::montage::cellfile::decap_devices] $kit] \
        [::montage::cp::subckt $kit]]
    set lines [list "xbias vctrl vcp vdd 0 bias" "xdecap vctrl vcp vdd 0 decap" \
        "xcp [join [lmap port [::montage::cp::ports] {string tolower [expr {$port eq "VSS" ? 0 : $port}]}] { }] cp"]
    return [list $cells $lines]
}

# spans: one line span per reference cycle, in periods, and vctrl the
# control voltage of each cycle, which the bias replica of the fixture
# turns into VCP for the window stage. The external reset is held for the
# first cycles of the run.
proc ::montage::guard::deck {title include_lines fixture ports vdd spans vctrl duty {drop ""} {stop ""} {probes {}} {measure {}} {dead ""} {max_step ""}} {
    variable bench
    if {$max_step eq ""} { set max_step [dict get $bench max_step] }
    set period [dict get $bench period]
    set taps [expr {[llength [lsearch -all -inline -glob $ports TAP*]] - 1}]
    set edges [edges $spans $duty $period [dict get $bench ahead] $taps $drop $stop [::montage::pfd::read_taps] $dead]
    set stop_time [expr {([llength $spans] + 0.5) * $period}]
    set release [expr {[dict get $bench reset] * $period}]

    set lines [list "* $title" {*}$include_lines "" "vdd vdd 0 $vdd"]
    dict for {net list} $edges {
        lappend lines [format "v%s %s 0 pwl(%s)" [string tolower $net] [string tolower $net] \
            [pwl $list [dict get $bench edge] $vdd]]
    }
    lappend lines [format "vreset reset 0 pwl(0 %s %.6g %s %.6g 0)" $vdd \
        [expr {$release - 20e-12}] $vdd [expr {$release + 20e-12}]]
    set points [list 0 [format %.5f [lindex $vctrl 0]]]
    for {set n 1} {$n < [llength $vctrl]} {incr n} {
        set at [expr {$n * $period}]
        if {[lindex $vctrl $n] == [lindex $vctrl [expr {$n - 1}]]} { continue }
        lappend points [format %.6g $at] [format %.5f [lindex $vctrl [expr {$n - 1}]]] \
            [format %.6g [expr {$at + 10e-12}]] [format %.5f [lindex $vctrl $n]]
    }
    lappend lines "vvctrl vctrl 0 pwl([join $points { }])" {*}$fixture
    # A measuring run gives the detector a supply of its own
    set nets [lmap port $ports {
        if {$port eq "VSS"} { string cat 0 } elseif {$port eq "VDD" && [llength $measure]} { string cat vddd } else { string tolower $port }
    }]
    if {[llength $measure]} {
        lappend lines "vddd vddd 0 $vdd"
    }
    lappend lines "xdut [join $nets { }] pfd"
    variable pump_wires
    dict for {net value} $pump_wires {
        lappend lines [format "cw%s %s 0 %g" $net $net $value]
    }
    lappend lines [format "clocked locked 0 %g" [dict get $bench flag_load]]
    # KLU, and gmin stepping from the start, as in the tap bench
    lappend lines "" ".option klu noopiter" ".control" \
        [format "tran 20p %.6gn 0 %s" [expr {$stop_time * 1e9}] $max_step] \
        "wrdata guard.out v(resetb) v(locked) v(tap0) v(clk_ref) v(up) v(dn) [join $probes { }]" \
        {*}$measure ".endc" .end
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------
# Crossings of half the supply in one column of a wrdata table, as a list
# of {time direction}
proc ::montage::guard::crossings {table column vdd} {
    set mid [expr {$vdd / 2.0}]
    set found {}
    set last ""
    foreach row $table {
        set time [lindex $row 0]
        set value [lindex $row $column]
        if {$last ne ""} {
            lassign $last t0 v0
            if {($v0 - $mid) * ($value - $mid) < 0 || ($v0 != $mid && $value == $mid)} {
                set when [expr {$t0 + ($mid - $v0) * ($time - $t0) / ($value - $v0)}]
                lappend found [list $when [expr {$value > $v0 ? "rise" : "fall"}]]
            }
        }
        set last [list $time $value]
    }
    return $found
}

# wrdata writes a time column before every value; rows become {time v1 v2 ...}
proc ::montage::guard::read_table {path count} {
    if {![file readable $path]} {
        ::montage::fail guard "no waveform table $path"
    }
    set rows {}
    foreach line [split [::montage::read_text $path] \n] {
        if {[string trim $line] eq ""} { continue }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * $count} {
            ::montage::fail guard "line of $path has [llength $fields] fields, not [expr {2 * $count}]: '$line'"
        }
        set row [list [lindex $fields 0]]
        foreach {time value} $fields {
            if {![string is double -strict $time] || ![string is double -strict $value]} {
                ::montage::fail guard "line of $path is not numeric: '$line'"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        ::montage::fail guard "waveform table $path holds no run"
    }
    return $rows
}

# Rising edges of a net, from its edge list
proc ::montage::guard::rising {edges net} {
    set times {}
    foreach entry [lsort -real -index 0 [dict get $edges $net]] {
        if {[lindex $entry 1] == 1} { lappend times [lindex $entry 0] }
    }
    return $times
}

proc ::montage::guard::first_after {times when} {
    foreach time $times {
        if {$time > $when} { return $time }
    }
    return ""
}

# Reference edges in (from, to]
proc ::montage::guard::count_between {times from to} {
    set count 0
    foreach time $times {
        if {$time > $from && $time <= $to} { incr count }
    }
    return $count
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
# The start of the count of a case: the first comparison after arming (the
# first TAP0 edge after the first tap-8 edge after the reset), the first
# TAP0 edge after the time of a dropped TAP16 edge, which the detector
# pairs late, the first TAP16 edge that does not come, since the watchdog
# watches TAP16, or, for a line dead from tap 8 on, which never arms, the
# release of the reset.
proc ::montage::guard::reference {edges plan release period} {
    set taps [expr {[llength [lsearch -all -inline -glob [dict keys $edges] TAP*]] - 1}]
    set half [expr {$taps / 2}]
    if {[dict exists $plan dead]} {
        return $release
    }
    set armed [first_after [rising $edges TAP$half] $release]
    if {$armed eq ""} {
        ::montage::fail guard "no tap-$half edge after the reset"
    }
    set first [first_after [rising $edges TAP0] $armed]
    if {[dict exists $plan stop]} {
        set watched [rising $edges TAP$taps]
        return [expr {[lindex $watched end] + $period}]
    }
    if {[dict exists $plan drop]} {
        variable bench
        set drop [dict get $plan drop]
        set span [lindex [dict get $plan spans] $drop]
        set missing [expr {($drop + 0.5) * $period + [dict get $bench ahead] + $span * $period * ($taps + 1) / $taps}]
        return [first_after [rising $edges TAP0] $missing]
    }
    if {$first eq ""} {
        ::montage::fail guard "no TAP0 edge after arming"
    }
    return $first
}

# Start of the first pulse of the second column, after the given time,
# during which the first column rises: the detector pairing with DN first
# again, as it does while TAP16 leads TAP0
proc ::montage::guard::first_led {table first second vdd from} {
    set rises [lmap crossing [crossings $table $first $vdd] {
        expr {[lindex $crossing 1] eq "rise" ? [lindex $crossing 0] : [continue]}
    }]
    foreach interval [high_intervals $table $second $vdd] {
        lassign $interval start end
        if {$start <= $from} { continue }
        foreach rise $rises {
            if {$rise > $start && $rise < $end} { return $start }
        }
    }
    return ""
}

# Counts of one run from the waveform table {time resetb locked tap0
# clk_ref up dn ...}
proc ::montage::guard::figures {table plan edges vdd} {
    variable bench
    set period [dict get $bench period]
    set release [expr {[dict get $bench reset] * $period}]
    set start [reference $edges $plan $release $period]
    set clock [rising $edges CLK_REF]
    set restarts {}
    foreach crossing [crossings $table 1 $vdd] {
        lassign $crossing time direction
        if {$direction eq "fall" && $time > $release + $period / 4.0} { lappend restarts $time }
    }
    set flag ""
    foreach crossing [crossings $table 2 $vdd] {
        lassign $crossing time direction
        if {$direction eq "rise" && $time > $release} { set flag $time; break }
    }
    set figures [dict create restarts [llength $restarts] flag [expr {$flag ne ""}]]
    if {[llength $restarts]} {
        dict set figures restart_cycles [count_between $clock $start [lindex $restarts 0]]
    }

    # A line stuck with TAP0 first recovers at a restart or once the
    # detector pairs TAP16 first again
    if {[dict exists $plan drop]} {
        set ends [lrange $restarts 0 0]
        set paired [first_led $table 5 6 $vdd $start]
        if {$paired ne ""} { lappend ends $paired }
        if {[llength $ends]} {
            dict set figures recovery_cycles [count_between $clock $start [tcl::mathfunc::min {*}$ends]]
        }
    }
    if {$flag ne ""} {
        dict set figures lock_cycles [count_between $clock $start $flag]
    }
    return $figures
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
# Design figures of one corner from the loop that size dll wrote
proc ::montage::guard::design_row {path corner} {
    set design [::montage::sizedll::read_design $path]
    if {![dict exists $design corners $corner]} {
        ::montage::fail guard "'$path' has no corner $corner"
    }
    set row [dict get $design corners $corner]
    foreach key {vlock tau_min} {
        if {![dict exists $row $key] || ![string is double -strict [dict get $row $key]]} {
            ::montage::fail guard "'$path' has no number $key at $corner"
        }
    }
    return $row
}

# Spans in periods and VCTRL of every cycle, the external reset first. A
# line held at a span is held there from the start, so the detector's
# first comparisons see the case itself. An acquisition starts from the
# reset's VCTRL = VDD and follows the sizer's trajectory.
proc ::montage::guard::plan {name corner context} {
    variable cases
    variable bench
    if {![dict exists $cases $name]} {
        ::montage::fail guard "unknown case '$name'; known: [join [dict keys $cases] {, }]"
    }
    set case [dict get $cases $name]
    set period [dict get $bench period]
    set reset [dict get $bench reset]
    set row [dict get $context row]
    set vdd [dict get $context vdd]
    set minimum [expr {[dict get $row tau_min] / $period}]
    set total [expr {$reset + [dict get $case cycles]}]
    switch -- [dict get $case span] {
        minimum {
            set spans [lrepeat $total $minimum]
            set vctrl [lrepeat $total $vdd]
        }
        acquire {
            set spans [lrepeat $reset $minimum]
            set vctrl [lrepeat $reset $vdd]
            set left ""
            foreach step [dict get $context trajectory] {
                lappend spans [expr {[dict get $step span] / $period}]
                lappend vctrl [dict get $step vctrl]
                if {$left eq "" && [dict get $step good]} { set left [dict get $case cycles] }
                if {$left ne "" && [incr left -1] <= 0} { break }
            }
            if {$left eq ""} {
                ::montage::fail guard "the sizer's trajectory at $corner never reaches a good cycle"
            }
        }
        default {
            set span [dict get $case span]
            set level [expr {$span == 1 ? [dict get $row vlock] : [::montage::sizecell::lock_vctrl \
                [dict get $context line] [expr {$span * $period}] [dict get $context stages] \
                [dict get $context floor] $vdd]}]
            set spans [lrepeat $total $span]
            set vctrl [lrepeat $total $level]
        }
    }
    set plan [dict create spans $spans vctrl $vctrl duty [dict get $case duty] expect [dict get $case expect]]
    foreach key {drop stop} {
        if {[dict exists $case $key]} { dict set plan $key [expr {$reset + [dict get $case $key]}] }
    }
    if {[dict exists $case dead]} { dict set plan dead [dict get $case dead] }
    return $plan
}

# ----------------------------------------------------------------------------
# Signoff command
# ----------------------------------------------------------------------------
# Runs one case on the extracted detector at one corner under signoff. The
# bias replica and decoupling of the line's cell make VCP from VCTRL, as
# in the line.
proc ::montage::guard::run {name {cell_path cells/gdc.tcl} {design_path design/dll.tcl}} {
    foreach variable {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            ::montage::fail guard "$variable is not set; the bench runs under signoff"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set vdd $::env(SIGNOFF_VDD)
    set cell [::montage::cellfile::read $cell_path]
    set kit [::montage::kit::get [dict get $cell kit]]
    set sizes [dict get $cell sizes]
    set netlist [::montage::read_text $::env(SIGNOFF_NETLIST)]
    if {![regexp {(?n)^\.subckt\s+pfd\s+((?:[^\n]*\n\+[^\n]*)*[^\n]*)} $netlist -> header]} {
        ::montage::fail guard "the netlist holds no pfd subcircuit"
    }
    set ports [lrange [regexp -all -inline {[^\s+]+} $header] 0 end]

    # Context of the corner
    set context [dict create row [design_row $design_path $corner] vdd $vdd \
        stages [::montage::pfd::taps]]
    set case [dict get $::montage::guard::cases $name]
    if {[dict get $case span] ni {minimum acquire} && [dict get $case span] != 1} {
        set fit [::montage::fit::read_fit [file join $::montage::root char [dict get $kit name] fit.tcl]]
        dict set context line [::montage::sizecell::line $fit $kit $corner $sizes]
        dict set context floor [dict get $fit vctrl_low]
    }
    if {[dict get $case span] eq "acquire"} {
        dict set context trajectory [::montage::sizedll::acquisition $corner [dict get $case duty]]
    }
    set plan [plan $name $corner $context]

    # Deck
    lassign [fixture $kit $sizes] fixture_cells fixture
    set include [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" {*}$fixture_cells]
    set drop [expr {[dict exists $plan drop] ? [dict get $plan drop] : ""}]
    set stop [expr {[dict exists $plan stop] ? [dict get $plan stop] : ""}]
    set dead [expr {[dict exists $plan dead] ? [dict get $plan dead] : ""}]
    set deck [deck "pfd guard case $name, corner $corner" $include $fixture $ports $vdd \
        [dict get $plan spans] [dict get $plan vctrl] [dict get $plan duty] $drop $stop {} {} $dead]
    set cpu [::montage::sweep::child_cpu]
    set results [::montage::spice::run_batch [file join $::env(SIGNOFF_DIR) guard] [dict create $name $deck] -jobs 1]
    set after [::montage::sweep::child_cpu]
    set result [dict get $results $name]
    if {[dict get $result status] ne "ok"} {
        ::montage::fail guard "the $name simulation failed: [dict get $result reason]"
    }

    # Figures
    variable bench
    set taps [expr {[llength [lsearch -all -inline -glob $ports TAP*]] - 1}]
    set edges [edges [dict get $plan spans] [dict get $plan duty] [dict get $bench period] \
        [dict get $bench ahead] $taps $drop $stop [::montage::pfd::read_taps] $dead]
    set table [read_table [file join [dict get $result folder] guard.out] 6]
    set figures [figures $table $plan $edges $vdd]
    set lines [list [format "cycles = %d" [llength [dict get $plan spans]]]]
    # The simulator's CPU time, for the bench budget; /proc may be absent,
    # and then the line is left out rather than printed as zero.
    if {$cpu ne "" && $after ne ""} {
        lappend lines [format "cpu_s = %.1f" [expr {$after - $cpu}]]
    }
    dict for {key value} $figures {
        lappend lines "$key = $value"
    }
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Detector figures
# ----------------------------------------------------------------------------
# Intervals in which one column of a table is high, from its crossings
proc ::montage::guard::high_intervals {table column vdd} {
    set intervals {}
    set start ""
    if {[lindex $table 0 $column] > $vdd / 2.0} { set start [lindex $table 0 0] }
    foreach crossing [crossings $table $column $vdd] {
        lassign $crossing time direction
        if {$direction eq "rise"} {
            set start $time
        } elseif {$start ne ""} {
            lappend intervals [list $start $time]
            set start ""
        }
    }
    return $intervals
}

# Mean time per pulse in which both UP and DN are high, over the pulses
# that start after the given time: the detector's reset pulse
proc ::montage::guard::both_on {table up dn vdd from} {
    set total 0.0
    set count 0
    foreach first [high_intervals $table $up $vdd] {
        lassign $first a0 a1
        if {$a0 < $from} { continue }
        foreach second [high_intervals $table $dn $vdd] {
            lassign $second b0 b1
            set overlap [expr {min($a1, $b1) - max($a0, $b0)}]
            if {$overlap > 0} {
                set total [expr {$total + $overlap}]
                incr count
            }
        }
    }
    if {!$count} {
        ::montage::fail guard "UP and DN are never high together after [format %.3g $from] s"
    }
    return [expr {$total / $count}]
}

# Phase errors of a sweep, each a number below one period
proc ::montage::guard::check_errors {errors} {
    variable bench
    foreach error $errors {
        if {![string is double -strict $error] || abs($error) >= [dict get $bench period]} {
            ::montage::fail guard "phase error '$error' is not a number below one period"
        }
    }
}

# What every run of the extracted detector alone needs at a corner: the
# kit, the supply, the loop's row of design/dll.tcl, the detector's ports
# and the fixture's subcircuits and instance lines, with the models and
# the netlist in front of the subcircuits
proc ::montage::guard::detector_setup {corner netlist cell_path design_path} {
    set cell [::montage::cellfile::read $cell_path]
    set kit [::montage::kit::get [dict get $cell kit]]
    set row [design_row $design_path $corner]
    set text [::montage::read_text $netlist]
    if {![regexp {(?n)^\.subckt\s+pfd\s+((?:[^\n]*\n\+[^\n]*)*[^\n]*)} $text -> header]} {
        ::montage::fail guard "$netlist holds no pfd subcircuit"
    }
    lassign [fixture $kit [dict get $cell sizes]] cells lines
    return [dict create vdd [dict get $kit corners $corner vdd] row $row \
        ports [regexp -all -inline {[^\s+]+} $header] fixture $lines \
        include [list {*}[::montage::sweep::model_lines $kit $corner] ".include [file normalize $netlist]" {*}$cells]]
}

# Reset pulse and supply current of the extracted detector at a true lock
# at 50% duty, on a supply of its own. Prints both_on_ps and idd_ua.
# Pulse-to-pulse phase error of TAP16 against the next TAP0, swept by the
# line's span at the lock VCTRL and the given duty. A point counts when
# the probed detector net crosses in the given sense after the reset: the
# window net (inwin) rising for the lock window, the good verdict (goodb)
# falling for a correct pattern. Returns {error flag} pairs, error in s,
# late positive.
proc ::montage::guard::window {corner netlist errors {duty 0.5} {probe inwin} {sense rise} {cycles 7} {jobs 1} {cell_path cells/gdc.tcl} {design_path design/dll.tcl}} {
    variable bench
    set period [dict get $bench period]
    if {$sense ni {rise fall}} {
        ::montage::fail guard "sense '$sense' is neither rise nor fall"
    }
    if {![string is double -strict $duty] || $duty <= 0 || $duty >= 1} {
        ::montage::fail guard "duty '$duty' is not between 0 and 1"
    }
    check_errors $errors
    set setup [detector_setup $corner $netlist $cell_path $design_path]
    dict with setup {}

    set decks [dict create]
    foreach error $errors {
        set span [expr {1.0 + $error / $period}]
        set name [format "%s_%s_%.2f_%s%.0fps" $corner $probe $duty [expr {$error < 0 ? "early" : "late"}] [expr {abs($error) * 1e12}]]
        dict set decks $name [deck "pfd $probe at [format %.0f [expr {$error * 1e12}]] ps, duty $duty, corner $corner" \
            $include $fixture $ports $vdd [lrepeat $cycles $span] [lrepeat $cycles [dict get $row vlock]] $duty \
            "" "" [list v(xdut.$probe)]]
    }
    set results [::montage::spice::run_batch [file join build run pfd_window] $decks -jobs $jobs]

    set release [expr {[dict get $bench reset] * $period}]
    set found {}
    foreach error $errors name [dict keys $decks] {
        set result [dict get $results $name]
        if {[dict get $result status] ne "ok"} {
            ::montage::fail guard "the window run $name failed: [dict get $result reason]"
        }
        set table [read_table [file join [dict get $result folder] guard.out] 7]
        set inside 0
        foreach crossing [crossings $table 7 $vdd] {
            lassign $crossing time direction
            if {$direction eq $sense && $time > $release} { set inside 1 }
        }
        lappend found [list $error $inside]
    }
    return $found
}

# Net charge of the pump per cycle against the phase error, with VCTRL
# held at the corner's lock point: the detector's and pump's transfer.
# Each error is one run of `cycles` cycles at a 5 ps step limit, and the
# charge is the mean over its last three whole cycles. Only the pump's own
# current is integrated, through a zero-volt source: the detector's
# starved stages kick VCTRL by several fC within each cycle, which a
# coarser step does not integrate to zero. Returns {error charge} pairs
# in s and C, the charge into VCTRL.
proc ::montage::guard::transfer {corner netlist errors {cycles 8} {jobs 1} {cell_path cells/gdc.tcl} {design_path design/dll.tcl}} {
    variable bench
    set period [dict get $bench period]
    if {![string is integer -strict $cycles] || $cycles < [dict get $bench reset] + 4} {
        ::montage::fail guard "a transfer run needs at least [expr {[dict get $bench reset] + 4}] cycles, not '$cycles'"
    }
    check_errors $errors
    set setup [detector_setup $corner $netlist $cell_path $design_path]
    dict with setup {}
    set moved [lmap line $fixture {regsub { vctrl vdd 0 cp$} $line { vctrl_pump vdd 0 cp}}]
    if {$moved eq $fixture} {
        ::montage::fail guard "the fixture has no pump on VCTRL to measure"
    }
    set fixture [concat $moved [list "vpump vctrl_pump vctrl 0"]]

    set measure {}
    for {set k [expr {$cycles - 3}]} {$k < $cycles} {incr k} {
        lappend measure [format "meas tran q%d integ i(vpump) from=%.6gn to=%.6gn" $k \
            [expr {($k - 0.5) * $period * 1e9}] [expr {($k + 0.5) * $period * 1e9}]]
    }
    set decks [dict create]
    foreach error $errors {
        set span [expr {1.0 + $error / $period}]
        set name [format "%s_%s%.0fps" $corner [expr {$error < 0 ? "early" : "late"}] [expr {abs($error) * 1e12}]]
        dict set decks $name [deck "pfd and pump at [format %.0f [expr {$error * 1e12}]] ps, corner $corner" \
            $include $fixture $ports $vdd [lrepeat $cycles $span] [lrepeat $cycles [dict get $row vlock]] 0.5 \
            "" "" {} $measure "" 5p]
    }
    set results [::montage::spice::run_batch [file join build run pfd_pump] $decks -jobs $jobs]

    set found {}
    foreach error $errors name [dict keys $decks] {
        set result [dict get $results $name]
        if {[dict get $result status] ne "ok"} {
            ::montage::fail guard "the transfer run $name failed: [dict get $result reason]"
        }
        set keys [lmap line $measure {lindex $line 2}]
        set values [::montage::spice::require [dict get $result output] $keys]
        set sum 0.0
        foreach key $keys { set sum [expr {$sum + [dict get $values $key]}] }
        lappend found [list $error [expr {$sum / [llength $keys]}]]
    }
    return $found
}

# Zero and slope of the transfer from {error charge} pairs: the error at
# which the charge crosses zero, taken between the two points that bracket
# it, and the slope there in A (charge per second of error). The charge
# must rise with the error, as a later TAP16 asks for less delay.
proc ::montage::guard::transfer_zero {points} {
    set sorted {}
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]] || ![string is double -strict [lindex $point 1]]} {
            ::montage::fail guard "transfer point '$point' is not {error charge}"
        }
        lappend sorted $point
    }
    set sorted [lsort -real -index 0 $sorted]
    if {[llength $sorted] < 2} {
        ::montage::fail guard "a transfer needs two points, got [llength $sorted]"
    }
    for {set i 0} {$i + 1 < [llength $sorted]} {incr i} {
        lassign [lindex $sorted $i] e0 q0
        lassign [lindex $sorted [expr {$i + 1}]] e1 q1
        if {$q0 <= 0 && $q1 >= 0 && $q0 != $q1} {
            set zero [expr {$e0 - $q0 * ($e1 - $e0) / ($q1 - $q0)}]
            return [list $zero [expr {($q1 - $q0) / ($e1 - $e0)}]]
        }
        if {$q0 > 0 && $q1 < 0} {
            ::montage::fail guard "the charge falls with the error between [format %.0f [expr {$e0 * 1e12}]] and [format %.0f [expr {$e1 * 1e12}]] ps"
        }
    }
    ::montage::fail guard "the charge does not cross zero within the errors run"
}

# Edges of the lock window from {error inside} pairs: on each side the
# largest error inside and the smallest outside. The points inside must
# form one interval that holds zero error.
proc ::montage::guard::window_edges {points} {
    set sorted {}
    foreach point $points {
        if {[llength $point] != 2 || ![string is double -strict [lindex $point 0]] || [lindex $point 1] ni {0 1}} {
            ::montage::fail guard "window point '$point' is not {error 0|1}"
        }
        lappend sorted $point
    }
    set sorted [lsort -real -index 0 $sorted]
    set inside [lmap point $sorted { expr {[lindex $point 1] ? [lindex $point 0] : [continue]} }]
    if {![llength $inside]} {
        ::montage::fail guard "no point lies inside the window"
    }
    set low [lindex $inside 0]
    set high [lindex $inside end]
    foreach point $sorted {
        lassign $point error flag
        if {!$flag && $error > $low && $error < $high} {
            ::montage::fail guard "the window is not one interval: [format %.0f [expr {$error * 1e12}]] ps lies outside between points inside"
        }
    }
    if {$low > 0 || $high < 0} {
        ::montage::fail guard "the window does not hold zero error"
    }
    set early_out ""
    set late_out ""
    foreach point $sorted {
        lassign $point error flag
        if {$flag} { continue }
        if {$error < $low} { set early_out $error }
        if {$error > $high && $late_out eq ""} { set late_out $error }
    }
    return [dict create early_in [expr {-$low}] early_out [expr {$early_out eq "" ? "" : -$early_out}] \
        late_in $high late_out $late_out]
}

proc ::montage::guard::check {corner netlist {cycles 30} {cell_path cells/gdc.tcl} {design_path design/dll.tcl}} {
    variable bench
    set period [dict get $bench period]
    set setup [detector_setup $corner $netlist $cell_path $design_path]
    dict with setup {}
    set from [expr {($cycles - 10) * $period}]
    set to [expr {$cycles * $period}]
    set measure [list [format "meas tran idd avg i(vddd) from=%.6gn to=%.6gn" [expr {$from * 1e9}] [expr {$to * 1e9}]]]
    set deck [deck "pfd reset pulse and supply current, corner $corner" $include $fixture $ports $vdd \
        [lrepeat $cycles 1] [lrepeat $cycles [dict get $row vlock]] 0.5 "" "" {} $measure]
    set results [::montage::spice::run_batch [file join build run pfd_figures] [dict create $corner $deck] -jobs 1]
    set result [dict get $results $corner]
    if {[dict get $result status] ne "ok"} {
        ::montage::fail guard "the check run failed: [dict get $result reason]"
    }
    set idd [dict get [::montage::spice::require [dict get $result output] idd] idd]
    set table [read_table [file join [dict get $result folder] guard.out] 6]
    set pulse [both_on $table 5 6 $vdd $from]
    return [format "both_on_ps = %.1f\nidd_ua = %.2f" [expr {$pulse * 1e12}] [expr {-$idd * 1e6}]]
}
