# ----------------------------------------------------------------------------
# sizedll.tcl  montage size dll: pump, loop capacitor, lock, detector
# ----------------------------------------------------------------------------
namespace eval ::montage::sizedll {
    # The pump current is a copy of the replica current, scaled to pump_tt
    # at the tt lock point. The loop capacitor puts the geometric mean of
    # the corners' loop gains at the centre of the allowed band.
    #
    # A window side must exceed the static phase error by window_margin,
    # six sigma of the 5 ps jitter allowance at tap 16, so that a locked
    # line is not thrown out of the window by noise within 32 cycles.
    variable rules {
        gain_min        0.05
        gain_max        0.3
        pump_tt         5e-6
        lock_band       50e-12
        lock_target     1e-6
        lock_cycles     2000
        settle_cycles   40
        duties          {0.40 0.50 0.60}
        duty_min        0.40
        duty_max        0.60
        good_cycles     32
        bad_cycles      8
        hold_cycles     8
        mismatch_sigmas 3.0
        window_margin   30e-12
        flop_setup      2
    }

    # Taps sampled at TAP0 and their levels at a correct lock
    variable pattern {2 0 3 0 4 0 6 0 10 1 14 1}
}

# ----------------------------------------------------------------------------
# Lock
# ----------------------------------------------------------------------------
# Time from reset after which every error stays within the band to the end
# of the run; the run must end with settle cycles in the band, or the loop
# is taken as not locked.
proc ::montage::sizedll::lock_time {errors period band settle} {
    set count [llength $errors]
    set first $count
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $errors $k]) > $band} { break }
        set first $k
    }
    if {$count - $first < $settle} {
        ::montage::fail "size dll" "the loop does not settle within $count cycles"
    }
    return [expr {$first * $period}]
}

# Cycle by cycle from VCTRL = VDD: the detector's pulse is the line's error,
# at most one period, and moves VCTRL by the pump current times the pulse
# over the loop capacitor. Cycle n (from 1) is the n-th comparison after
# reset and spans (n - 1) T to n T.
#
# watch, when given, is a dict {corner window duties}: every cycle the
# guard is run at each duty on the same trajectory, and a restart fails the
# sizing. TAP0 runs in every cycle of the stepper, so the watchdog never
# counts here.
proc ::montage::sizedll::step_loop {line period stages ratio capacitance vfloor cycles {watch {}}} {
    variable rules
    set vdd [dict get $line vdd]
    set vctrl $vdd
    set trace [dict create vctrl {} tau {} errors {}]
    set guards {}
    if {$watch ne ""} {
        foreach duty [dict get $watch duties] {
            check_duty $duty
            dict set guards $duty [dict create state [guard_state] verdicts {} locked_cycle 0]
        }
    }

    for {set n 1} {$n <= $cycles} {incr n} {
        set tau [::montage::sizecell::line_delay $line $vctrl $stages]
        set error [expr {$tau - $period}]
        dict lappend trace vctrl $vctrl
        dict lappend trace tau $tau
        dict lappend trace errors $error

        dict for {duty guard} $guards {
            set verdict [verdict $tau $error $period $duty [dict get $watch window]]
            set before [dict get $guard state locked]
            set state [advance [dict get $guard state] $verdict]
            if {[dict get $state fired]} {
                ::montage::fail "size dll" [format "restart at %s, %.0f%% duty, cycle %d: %d cycles in a row bad (tau %.1f ps, error %+.1f ps)" \
                    [dict get $watch corner] [expr {100 * $duty}] $n [dict get $rules bad_cycles] \
                    [expr {$tau * 1e12}] [expr {$error * 1e12}]]
            }
            if {[dict get $state locked] && !$before} {
                dict set guard locked_cycle $n
            }
            dict set guard state $state
            dict lappend guard verdicts $verdict
            dict set guards $duty $guard
        }

        set pulse [expr {min(abs($error), $period)}]
        set pump [expr {$ratio * [replica_current $line $vctrl]}]
        set step [expr {($error > 0 ? 1.0 : -1.0) * $pump * $pulse / $capacitance}]
        set vctrl [expr {min(max($vctrl + $step, $vfloor), $vdd)}]
    }

    dict set trace guards $guards
    return $trace
}

proc ::montage::sizedll::check_gain {gain corner capacitance pump} {
    variable rules
    if {$gain < [dict get $rules gain_min] || $gain > [dict get $rules gain_max]} {
        ::montage::fail "size dll" [format "loop gain %.4f at %s is outside %.2f to %.2f, with %.3f pF and %.2f uA" \
            $gain $corner [dict get $rules gain_min] [dict get $rules gain_max] [expr {$capacitance * 1e12}] [expr {$pump * 1e6}]]
    }
}

proc ::montage::sizedll::replica_current {line vctrl} {
    set vdd [dict get $line vdd]
    set temp [dict get $line temp]
    set vcp [::montage::model::bias_vcp [dict get $line nmos] [dict get $line pmos] $vctrl $vdd $temp]
    return [::montage::model::current [dict get $line nmos] $vctrl $vcp $temp]
}

# ----------------------------------------------------------------------------
# Guard
# ----------------------------------------------------------------------------
proc ::montage::sizedll::check_duty {duty} {
    variable rules
    if {![string is double -strict $duty]} {
        ::montage::fail duty "'$duty' is not a number"
    }
    if {$duty < [dict get $rules duty_min] - 1e-9 || $duty > [dict get $rules duty_max] + 1e-9} {
        ::montage::fail duty [format "%s is outside the reference duty cycle of %.2f to %.2f" \
            $duty [dict get $rules duty_min] [dict get $rules duty_max]]
    }
}

# Levels of the pattern taps at the TAP0 edge that closes a cycle. Tap k
# shows the reference k tau / 16 earlier, and the reference is high for
# the first duty share of its period.
proc ::montage::sizedll::pattern_levels {tau period duty {taps 16}} {
    variable pattern
    set levels {}
    foreach {tap expected} $pattern {
        set phase [expr {fmod(-$tap * $tau / ($taps * $period), 1.0)}]
        if {$phase < 0} { set phase [expr {$phase + 1.0}] }
        lappend levels [expr {$phase < $duty ? 1 : 0}]
    }
    return $levels
}

proc ::montage::sizedll::expected_levels {} {
    variable pattern
    return [lmap {tap level} $pattern {set level}]
}

# Largest early and late line errors that still read the correct pattern
# at every duty from duty_min to duty_max. A tap's sample changes where
# k tau / 16 T crosses a whole number or a whole number plus 1 - duty.
proc ::montage::sizedll::pattern_limits {period {taps 16}} {
    variable rules
    variable pattern
    set early $period
    set late $period
    foreach duty [list [dict get $rules duty_min] [dict get $rules duty_max]] {
        if {[pattern_levels $period $period $duty $taps] ne [expected_levels]} {
            ::montage::fail "size dll" "the pattern at a correct lock is wrong at [expr {100 * $duty}]% duty"
        }
        foreach {tap level} $pattern {
            set x [expr {double($tap) / $taps}]
            for {set whole [expr {int(floor($x)) - 1}]} {$whole <= int(floor($x)) + 2} {incr whole} {
                foreach crossing [list $whole [expr {$whole + 1.0 - $duty}]] {
                    set tau [expr {$crossing * $taps * $period / $tap}]
                    if {$tau > $period} {
                        set late [expr {min($late, $tau - $period)}]
                    } elseif {$tau > 0} {
                        set early [expr {min($early, $period - $tau)}]
                    }
                }
            }
        }
    }

    # To the femtosecond, so that a side given as 200 ps meets 0.04 T
    return [list [expr {round($early * 1e15) / 1e15}] [expr {round($late * 1e15) / 1e15}]]
}

# One cycle as the detector judges it. error is TAP16 less the TAP0 edge
# it is paired with; window is {early late}, both positive.
proc ::montage::sizedll::verdict {tau error period duty window {tap0 1}} {
    check_duty $duty
    lassign $window early late
    foreach {name value} [list tau $tau error $error early $early late $late] {
        if {![string is double -strict $value]} {
            ::montage::fail "size dll" "verdict: $name '$value' is not a number"
        }
    }
    set levels [pattern_levels $tau $period $duty]
    set correct [expr {$levels eq [expected_levels]}]
    set inside [expr {$error > -$early && $error < $late}]
    set delayed [expr {$error > $tau / 2.0}]
    set good [expr {$tap0 && $correct && $inside}]
    set bad [expr {$tap0 && ((!$correct && $inside) || $delayed)}]
    return [dict create levels $levels correct $correct inside $inside late $delayed \
        good $good bad $bad tap0 $tap0]
}

# good and count are the runs of good cycles and of cycles that are bad or
# without TAP0 (the restart counter); missing is the watchdog's share of
# count. A restart holds the detector for hold_cycles.
proc ::montage::sizedll::guard_state {} {
    return [dict create good 0 count 0 missing 0 locked 0 restarts 0 hold 0 fired 0]
}

proc ::montage::sizedll::advance {state verdict} {
    variable rules
    dict set state fired 0
    if {[dict get $state hold] > 0} {
        dict incr state hold -1
        return [dict replace $state good 0 locked 0]
    }

    set good [expr {[dict get $verdict good] ? [dict get $state good] + 1 : 0}]
    set missing [expr {[dict get $verdict tap0] ? 0 : [dict get $state missing] + 1}]
    set counted [expr {[dict get $verdict bad] || ![dict get $verdict tap0]}]
    set count [expr {$counted ? [dict get $state count] + 1 : 0}]
    dict set state good $good
    dict set state missing $missing
    dict set state count $count
    dict set state locked [expr {$good >= [dict get $rules good_cycles]}]

    if {$count >= [dict get $rules bad_cycles]} {
        dict incr state restarts
        return [dict replace $state fired 1 good 0 count 0 missing 0 locked 0 \
            hold [dict get $rules hold_cycles]]
    }
    return $state
}

# ----------------------------------------------------------------------------
# Detector netlist
# ----------------------------------------------------------------------------
# Each instance of ::montage::pfd as its cell, input pins and output net
proc ::montage::sizedll::detector_cells {detector} {
    set cells {}
    set drivers {}
    foreach {name info} [::montage::pfd::instances $detector] {
        lassign $info cell pins
        set inputs {}
        set output ""
        dict for {pin net} $pins {
            if {$pin eq "Y"} { set output $net } else { lappend inputs $pin $net }
        }
        dict set cells $name [dict create cell $cell inputs $inputs output $output]
        dict incr drivers [list $output $cell $inputs]
    }

    # Identical gates on the same inputs in parallel share their load
    dict for {name info} $cells {
        set key [list [dict get $info output] [dict get $info cell] [dict get $info inputs]]
        dict set cells $name parallel [expr {[dict get $info output] eq "" ? 1 : [dict get $drivers $key]}]
    }
    return $cells
}

# Flops as the pfd flop helper builds them: <name>_ci, _t1, _f1, _b1, _t2,
# _f2 and _b2, with the clear on the second pin of a NOR2 in the slave.
proc ::montage::sizedll::detector_flops {cells} {
    set flops {}
    dict for {name info} $cells {
        if {![string match *_ci $name]} { continue }
        set flop [string range $name 0 end-3]
        foreach part {t1 f1 b1 t2 f2 b2} {
            if {![dict exists $cells ${flop}_$part]} {
                ::montage::fail "size dll" "flop $flop of the detector has no ${flop}_$part"
            }
        }
        set f2 [dict get $cells ${flop}_f2]
        set reset [expr {[dict get $f2 cell] eq "logic_nor2" ? [dict get $f2 inputs B] : ""}]
        dict set flops $flop [dict create \
            clock [dict get $cells ${flop}_ci inputs A] data [dict get $cells ${flop}_t1 inputs A] \
            reset $reset ckb [dict get $cells ${flop}_ci output] m [dict get $cells ${flop}_t1 output] \
            mb [dict get $cells ${flop}_f1 output] s [dict get $cells ${flop}_t2 output] \
            q [dict get $f2 output]]
    }
    return $flops
}

# Least delay from one net to another through the cells. delays maps a cell
# to its delay, with * for the rest; the bias pins of the starved stage
# carry no signal.
# A gate fed by a starved stage sees its slow edge and counts twice, and
# starved cells in parallel are taken as one, since they drive a routed
# wire: on the extracted detector at tt the pair took 146 ps (tau/32 is
# 156 ps) and the inverter after it 101 ps against 44 ps for a stage.
proc ::montage::sizedll::path_delay {cells from to {delays {* 1}}} {
    set best [dict create $from 0.0]
    set starved {}
    dict for {name info} $cells {
        if {[dict get $info cell] eq "logic_starve"} { dict set starved [dict get $info output] 1 }
    }
    set passes 0
    set changed 1
    while {$changed} {
        set changed 0
        if {[incr passes] > [dict size $cells] + 1} {
            ::montage::fail "size dll" "path from $from to $to does not settle"
        }
        dict for {name info} $cells {
            set output [dict get $info output]
            if {$output eq ""} { continue }
            set cell [dict get $info cell]
            set delay [expr {[dict exists $delays $cell] ? [dict get $delays $cell] : [dict get $delays *]}]
            if {$cell ne "logic_starve"} {
                set delay [expr {$delay / [dict get $info parallel]}]
            }
            foreach {pin net} [dict get $info inputs] {
                if {$cell eq "logic_starve" && $pin ne "A"} { continue }
                if {![dict exists $best $net]} { continue }
                set reach [expr {[dict get $best $net] + $delay * ([dict exists $starved $net] ? 2 : 1)}]
                if {![dict exists $best $output] || $reach < [dict get $best $output] - 1e-18} {
                    dict set best $output $reach
                    set changed 1
                }
            }
        }
    }
    if {![dict exists $best $to]} {
        ::montage::fail "size dll" "the detector has no path from $from to $to"
    }
    return [dict get $best $to]
}

# The flop whose output q or inner node s reaches a port through inverters
# only, as {flop node}
proc ::montage::sizedll::flop_behind {cells flops port} {
    set nodes {}
    dict for {flop info} $flops {
        dict set nodes [dict get $info q] $flop
        dict set nodes [dict get $info s] $flop
    }
    set drivers {}
    dict for {name info} $cells {
        dict set drivers [dict get $info output] $name
    }
    set net $port
    for {set depth 0} {$depth < 8} {incr depth} {
        if {[dict exists $nodes $net]} {
            return [list [dict get $nodes $net] $net]
        }
        if {![dict exists $drivers $net]} { break }
        set name [dict get $drivers $net]
        if {[dict get $cells $name cell] ni {logic_inv logic_inv4}} { break }
        set net [dict get $cells $name inputs A]
    }
    ::montage::fail "size dll" "no flop drives $port of the detector through inverters"
}

# Stages of the both-on pulse of the pump's current switches (UPB low, DN
# high): the later flop's clock to the node the switch follows, from that
# node to the clear and from the clear back to the node. The clear comes
# while the clock is high, when the slave passes the master and its own
# feedback is off, so an inner node clears through the master. The longer
# of the two switches counts.
proc ::montage::sizedll::reset_loop {detector} {
    set cells [detector_cells $detector]
    set flops [detector_flops $cells]
    set longest 0
    foreach port {UPB DN} {
        lassign [flop_behind $cells $flops $port] name node
        set flop [dict get $flops $name]
        if {[dict get $flop reset] eq ""} {
            ::montage::fail "size dll" "the flop behind $port of the detector has no clear"
        }
        set open [dict remove $cells ${name}_b2]
        set stages [expr {round([path_delay $cells [dict get $flop clock] $node]
            + [path_delay $cells $node [dict get $flop reset]]
            + [path_delay $open [dict get $flop reset] $node])}]
        set longest [expr {max($longest, $stages)}]
    }
    return $longest
}

# Early and late side of the lock window. The flop with the starved stage
# on its clock path sets the late side, the one with it on its data path
# the early side. Data must be through the master's gate and first gate
# (flop_setup stages) before the clock edge.
proc ::montage::sizedll::window_sides {detector starved stage} {
    variable rules
    set cells [detector_cells $detector]
    set flops [detector_flops $cells]
    set delays [dict create logic_starve $starved * $stage]
    set taps [::montage::pfd::tap_ports]
    set first [lindex $taps 0]
    set last [lindex $taps end]
    set setup [expr {[dict get $rules flop_setup] * $stage}]

    set sides {}
    dict for {name flop} $flops {
        set clock [dict get $flop clock]
        set data [dict get $flop data]
        if {[catch {path_delay $cells $first $clock $delays} clock_delay] ||
            [catch {path_delay $cells $last $data $delays} data_delay]} {
            continue
        }

        # Same paths with the starved stage taken out, to see where it sits
        set bare [dict create logic_starve 1e3 * $stage]
        set clock_starved [expr {[path_delay $cells $first $clock $bare] > 1e2 * $stage}]
        set data_starved [expr {[path_delay $cells $last $data $bare] > 1e2 * $stage}]
        if {$clock_starved && !$data_starved} {
            dict set sides late [expr {$clock_delay - $data_delay - $setup}]
        } elseif {$data_starved && !$clock_starved} {
            dict set sides early [expr {$data_delay - $clock_delay + $setup}]
        }
    }
    foreach side {early late} {
        if {![dict exists $sides $side]} {
            ::montage::fail "size dll" "the detector has no window flop for the $side side"
        }
    }
    return [list [dict get $sides early] [dict get $sides late]]
}

# Nets of the detector that switch at lock, in full cycles per reference
# cycle, counted by these rules:
#   taps and the reference switch once a cycle; RESET, VCTRL, VCP and the
#   tie cell are static
#   a gate output switches as often as its inputs together, at most once
#   a cycle
#   a flop's clock inverter switches with its clock
#   a flop with its data tied high that is cleared every cycle (its clear
#   switches, or follows from its own output) switches its four storage
#   nets every cycle: the UP and DN flops and the watchdog's flag
#   a toggle flop switches its four storage nets at half its clock (the
#   lock counter and the watchdog's toggle), or not at all when its clear
#   switches (the restart counter, held clear at lock)
#   any other flop samples its data: data that switches at least as often
#   as the clock reads alike at every edge, so the output holds, and slower
#   data is passed on at its own rate; the master follows the data on two
#   nets
proc ::montage::sizedll::switching_nets {detector} {
    set cells [detector_cells $detector]
    set flops [detector_flops $cells]
    set owned {}
    dict for {flop info} $flops {
        foreach part {ci t1 f1 b1 t2 f2 b2} { dict set owned ${flop}_$part $flop }
    }
    set sources [dict create CLK_REF 1.0]
    foreach tap [::montage::pfd::tap_ports] { dict set sources $tap 1.0 }
    set ties {}
    dict for {name info} $cells {
        if {[dict get $info cell] eq "logic_tiehi"} { lappend ties [dict get $info output] }
    }

    # Flops cleared by their own output, through gates only
    set gates [dict filter $cells script {name info} {expr {![dict exists $owned $name]}}]
    set self_cleared {}
    dict for {flop info} $flops {
        set reset [dict get $info reset]
        foreach node [list [dict get $info q] [dict get $info s]] {
            if {$reset ne "" && ![catch {path_delay $gates $node $reset}]} {
                lappend self_cleared $flop
                break
            }
        }
    }

    set activity $sources
    for {set pass 0} {$pass <= [dict size $cells]} {incr pass} {
        set next $sources
        dict for {name info} $gates {
            set sum 0.0
            foreach {pin net} [dict get $info inputs] {
                if {[dict get $info cell] eq "logic_starve" && $pin ne "A"} { continue }
                set sum [expr {$sum + [net_activity $activity $net]}]
            }
            if {[dict get $info output] ne ""} { dict set next [dict get $info output] [expr {min($sum, 1.0)}] }
        }
        dict for {flop info} $flops {
            set rate [net_activity $activity [dict get $info clock]]
            set cleared [expr {[dict get $info reset] ne "" &&
                ([net_activity $activity [dict get $info reset]] > 0 || $flop in $self_cleared)}]
            dict set next [dict get $info ckb] $rate
            if {[dict get $info data] in $ties && $cleared} {
                set storage $rate
                set master $rate
            } elseif {[dict get $info data] eq [dict get $info s]} {
                set storage [expr {$cleared ? 0.0 : $rate / 2.0}]
                set master $storage
            } else {
                set data [net_activity $activity [dict get $info data]]
                set storage [expr {$data < $rate ? $data : 0.0}]
                set master [expr {$rate > 0 ? $data : 0.0}]
            }
            foreach net [list [dict get $info s] [dict get $info q]] { dict set next $net $storage }
            foreach net [list [dict get $info m] [dict get $info mb]] { dict set next $net $master }
        }
        if {$next eq $activity} { break }
        set activity $next
    }
    if {$next ne $activity} {
        ::montage::fail "size dll" "the switching count of the detector does not settle"
    }

    set total 0.0
    set full 0
    dict for {net rate} $activity {
        if {[dict exists $sources $net]} { continue }
        set total [expr {$total + $rate}]
        if {$rate >= 1.0} { incr full }
    }
    return [dict create total $total full $full]
}

proc ::montage::sizedll::net_activity {activity net} {
    return [expr {[dict exists $activity $net] ? [dict get $activity $net] : 0.0}]
}

# ----------------------------------------------------------------------------
# Pump
# ----------------------------------------------------------------------------
# Branch currents over I_CP from the W/L ratios of the pump's devices: the
# source (whose current the sink returns), the reference branch, the OTA
# bias, its tail and its two output branches, each at half the tail.
proc ::montage::sizedll::pump_branches {} {
    set devices [::montage::cp::devices]
    set ratio {{device} {
        upvar 1 devices devices
        expr {[dict get $devices $device w] / [dict get $devices $device l]}
    }}
    set source [apply $ratio MPSRC]
    set reference [expr {[apply $ratio MPREF] / $source}]
    set bias [expr {[apply $ratio MPBIAS] / $source}]
    set tail [expr {$bias * [apply $ratio MNTAIL] / [apply $ratio MNBIAS]}]
    set output [expr {0.5 * $tail * ([apply $ratio MPOA] / [apply $ratio MPLA] + [apply $ratio MPOB] / [apply $ratio MPLB])}]
    return [dict create source 1.0 reference $reference bias $bias tail $tail output $output \
        total [expr {1.0 + $reference + $bias + $tail + $output}]]
}

# The pump's source, sink and reference devices are 2 um long, past the
# characterised 0.8 um. They are taken as the longest fitted device at
# their width with beta scaled to their own W/L.
proc ::montage::sizedll::long_device {fit corner type w l} {
    set table [dict get $fit corners $corner $type]
    lassign [::montage::fit::grid_axes $table] widths lengths
    set longest [lindex $lengths end]
    if {$l <= $longest} {
        return [::montage::fit::device_at $fit $corner $type $w $l]
    }
    set scale [expr {$longest / $l}]
    set device [::montage::fit::device_at $fit $corner $type $w $longest]
    if {![dict exists $device blend]} {
        return [dict replace $device beta [expr {[dict get $device beta] * $scale}]]
    }
    set parts {}
    foreach entry [dict get $device blend] {
        lassign $entry part weight
        lappend parts [list [dict replace $part beta [expr {[dict get $part beta] * $scale}]] $weight]
    }
    return [dict create blend $parts]
}

# UP and DN currents at the lock point, relative to the UP current. The
# reference diode settles where the reference PMOS feeds it; the sink then
# sees VCTRL on its drain and the diode its own gate, as does the source
# against the reference PMOS. Switch drops are left out, being alike in
# both branches. Returns the systematic difference and one sigma of the
# mismatch of the four devices (Pelgrom, threshold and beta).
proc ::montage::sizedll::pump_mismatch {fit kit corner vctrl vcp} {
    set info [dict get $kit corners $corner]
    set vdd [dict get $info vdd]
    set temp [dict get $info temp]
    set devices [::montage::cp::devices]
    set source [dict get $devices MPSRC]
    set sink [dict get $devices MNSNK]
    set pmos [long_device $fit $corner pmos [dict get $source w] [dict get $source l]]
    set nmos [long_device $fit $corner nmos [dict get $sink w] [dict get $sink l]]
    set gate [expr {$vdd - $vcp}]

    set low 0.0
    set high $vdd
    for {set i 0} {$i < 40} {incr i} {
        set vref [expr {0.5 * ($low + $high)}]
        set fed [::montage::model::current $pmos $gate [expr {$vdd - $vref}] $temp]
        if {[::montage::model::current $nmos $vref $vref $temp] > $fed} { set high $vref } else { set low $vref }
    }
    set reference [::montage::model::current $pmos $gate [expr {$vdd - $vref}] $temp]
    set up [::montage::model::current $pmos $gate [expr {$vdd - $vctrl}] $temp]
    set down [expr {$reference * [::montage::model::current $nmos $vref $vctrl $temp]
        / [::montage::model::current $nmos $vref $vref $temp]}]

    set mismatch [dict get $fit mismatch]
    set variance 0.0
    foreach {name device type vgs vds} [list \
            MPSRC $pmos pmos $gate [expr {$vdd - $vctrl}] \
            MPREF $pmos pmos $gate [expr {$vdd - $vref}] \
            MNSNK $nmos nmos $vref $vctrl \
            MNREF $nmos nmos $vref $vref] {
        set w [dict get $devices $name w]
        set l [dict get $devices $name l]
        set spread [::montage::model::current_spread \
            [::montage::model::gm_over_id $device $vgs $vds $temp] \
            [::montage::model::sigma_vt [dict get $mismatch $type avt_mv_um] $w $l] \
            [::montage::model::sigma_beta [dict get $mismatch $type abeta_pct_um] $w $l]]
        set variance [expr {$variance + $spread * $spread}]
    }
    return [dict create systematic [expr {($up - $down) / $up}] sigma [expr {sqrt($variance)}] vref $vref]
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# Each side must stay short of the error at which the pattern turns at the
# duty limits, and must exceed the static phase error by the margin.
proc ::montage::sizedll::check_window {corner early late period phase_error} {
    variable rules
    foreach {name value} [list early $early late $late period $period "static phase error" $phase_error] {
        if {![string is double -strict $value]} {
            ::montage::fail "size dll" "lock window at $corner: $name '$value' is not a number"
        }
    }
    lassign [pattern_limits $period] early_limit late_limit
    set needed [expr {abs($phase_error) + [dict get $rules window_margin]}]
    foreach side {early late} value [list $early $late] limit [list $early_limit $late_limit] \
            where [list "the 40% pattern threshold" "the 60% pattern threshold"] {
        if {$value >= $limit} {
            ::montage::fail "size dll" [format "lock window at %s: %s side %.1f ps is at or past %s of %.1f ps" \
                $corner $side [expr {$value * 1e12}] $where [expr {$limit * 1e12}]]
        }
        if {$value < $needed} {
            ::montage::fail "size dll" [format "lock window at %s: %s side %.1f ps is under the static phase error %.1f ps plus %.0f ps" \
                $corner $side [expr {$value * 1e12}] [expr {abs($phase_error) * 1e12}] \
                [expr {[dict get $rules window_margin] * 1e12}]]
        }
    }
}

# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------
# Bounding box of the floorplan as layout/dll.tcl draws it: the open-loop
# line, the loop capacitor as a strip of the row's height beside it, the
# detector under the line, the pump beside the detector under the strip,
# and the channel of the pump's wires under the detector.
proc ::montage::sizedll::floorplan {line_width line_height strip_width detector_height} {
    return [::montage::dll::outline $line_width $line_height $strip_width $detector_height]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
proc ::montage::size_dll {args} {
    set options [parse_options "size dll" {
        -stages 16 -fref 200e6 -cell cells/gdc.tcl -fit ""
        -out design/dll.tcl -predict design/dll.predict.csv
    } $args]
    set stages [dict get $options -stages]
    if {![string is integer -strict $stages] || $stages < 1} {
        fail -stages "'$stages' is not a positive whole number"
    }
    set fref [parse_positive -fref [dict get $options -fref]]
    set cell [cellfile::read [dict get $options -cell]]
    set kit [kit::get [dict get $cell kit]]
    set fit_path [dict get $options -fit]
    if {$fit_path eq ""} {
        set fit_path [file join $::montage::root char [dict get $kit name] fit.tcl]
    }
    set fit [fit::read_fit $fit_path]
    set rules $::montage::sizedll::rules
    set cell_rules $::montage::sizecell::rules
    set period [expr {1.0 / $fref}]
    set td [expr {$period / $stages}]
    set sizes [dict get $cell sizes]

    # Range rule of the given line at this period, every corner
    set corners {}
    dict for {corner info} [dict get $kit corners] {
        set figures [sizecell::predict $fit $kit $corner $sizes $td $stages]
        set low [expr {[dict get $cell_rules tau_min_of_period] * $period}]
        set high [expr {[dict get $cell_rules tau_max_of_period] * $period}]
        if {[dict get $figures tau_min] > $low || [dict get $figures tau_max] < $high || ![dict get $figures locks]} {
            set argument [expr {[dict get $options -stages] != 16 ? "-stages" : "-fref"}]
            fail $argument [format "%d cells of %s at %s Hz span %.3f to %.3f ns at %s, which does not hold %.3f to %.3f ns" \
                $stages [dict get $options -cell] [dict get $options -fref] \
                [expr {[dict get $figures tau_min] * 1e9}] [expr {[dict get $figures tau_max] * 1e9}] \
                $corner [expr {$low * 1e9}] [expr {$high * 1e9}]]
        }
        if {![dict exists $fit corners $corner logic]} {
            fail -fit "fit file '$fit_path' has no logic stage at $corner; run montage characterise"
        }
        set line [sizecell::line $fit $kit $corner $sizes]
        dict set figures replica [sizedll::replica_current $line [dict get $figures vlock]]
        dict set figures mim [dict get $kit mim_scale [dict get $info cap]]
        dict set figures line $line
        dict set corners $corner $figures
    }
    if {$stages != $::montage::pfd::taps} {
        fail -stages "the detector samples a line of $::montage::pfd::taps cells, not $stages"
    }

    # Detector at the cell's starving sizes
    set detector [::montage::pfd::params [list wsn [dict get $sizes wsn] wsp [dict get $sizes wsp] ls [dict get $sizes ls]]]
    set reset_stages [sizedll::reset_loop $detector]
    set switching [sizedll::switching_nets $detector]
    set branches [sizedll::pump_branches]

    # Pump ratio from tt, loop capacitor from the geometric mean of the gains
    set ratio [expr {[dict get $rules pump_tt] / [dict get $corners tt replica]}]
    set gains {}
    dict for {corner figures} $corners {
        lappend gains [expr {[dict get $figures kdl] * $ratio * [dict get $figures replica] / [dict get $figures mim]}]
    }
    set least [tcl::mathfunc::min {*}$gains]
    set greatest [tcl::mathfunc::max {*}$gains]
    set centre [expr {sqrt([dict get $rules gain_min] * [dict get $rules gain_max])}]
    set wanted [expr {sqrt($least * $greatest) / $centre}]
    set units [loopcap::units $wanted $::montage::loopcap::strip_height]
    set capacitance [loopcap::capacitance $units]

    # Gain, lock, detector, phase error, ripple and supply at every corner
    set rows {}
    set switch_charge [expr {[dict get $::montage::cp::bench limit_fc] * 1e-15}]
    dict for {corner figures} $corners {
        set info [dict get $kit corners $corner]
        set vdd [dict get $info vdd]
        set logic [dict get $fit corners $corner logic]
        set stage [dict get $logic t_stage]
        set drawn [expr {$capacitance * [dict get $figures mim]}]
        set pump [expr {$ratio * [dict get $figures replica]}]
        set gain [expr {[dict get $figures kdl] * $pump / $drawn}]
        sizedll::check_gain $gain $corner $drawn $pump

        # Reset pulse and static phase error
        set reset [expr {$reset_stages * $stage}]
        set match [sizedll::pump_mismatch $fit $kit $corner [dict get $figures vlock] [dict get $figures vcp]]
        set share [expr {abs([dict get $match systematic]) + [dict get $rules mismatch_sigmas] * [dict get $match sigma]}]
        set qnet [expr {$share * $pump * $reset}]
        set phase_error [expr {$qnet / $pump}]

        # The starved stage is half a cell, tau / 32 at lock
        lassign [sizedll::window_sides $detector [expr {$period / (2.0 * $stages)}] $stage] early late
        sizedll::check_window $corner $early $late $period $phase_error

        # Ripple from the net charge and the pump's switching residual
        set ripple [expr {($qnet + $switch_charge) / $drawn}]

        # Supply: line and dummies, tap buffers and input stage, bias, pump,
        # detector
        set idd_line [expr {2.0 * ($stages + 2) * 0.5 * [dict get $figures csum] * $vdd * $fref}]
        set idd_taps [expr {($stages + 2) * [dict get $logic q_tap] * $fref}]
        set idd_bias [dict get $figures replica]
        set idd_pump [expr {[dict get $branches total] * $pump}]
        set idd_detector [expr {[dict get $switching total] * [dict get $logic q_stage] * $fref}]

        set trace [sizedll::step_loop [dict get $figures line] $period $stages $ratio $drawn \
            [dict get $fit vctrl_low] [dict get $rules lock_cycles] \
            [dict create corner $corner window [list $early $late] duties [dict get $rules duties]]]
        set lock [sizedll::lock_time [dict get $trace errors] $period [dict get $rules lock_band] [dict get $rules settle_cycles]]
        set row [dict create vlock [dict get $figures vlock] kdl [dict get $figures kdl] \
            pump $pump gain $gain lock $lock capacitance $drawn replica [dict get $figures replica] \
            tau_min [dict get $figures tau_min] tau_max [dict get $figures tau_max] \
            stage $stage reset $reset early $early late $late \
            systematic [dict get $match systematic] sigma [dict get $match sigma] qnet $qnet \
            phase_error $phase_error ripple $ripple ripple_tap [expr {$ripple * [dict get $figures kdl]}] \
            idd_line $idd_line idd_taps $idd_taps idd_bias $idd_bias idd_pump $idd_pump \
            idd_detector $idd_detector \
            idd_total [expr {$idd_line + $idd_taps + $idd_bias + $idd_pump + $idd_detector}] \
            band [expr {round($lock / $period) + 1}]]
        dict for {duty guard} [dict get $trace guards] {
            if {![dict get $guard state locked]} {
                fail "size dll" [format "LOCKED is low at the end of %d cycles at %s, %.0f%% duty" \
                    [dict get $rules lock_cycles] $corner [expr {100 * $duty}]]
            }
            dict set row locked[expr {round(100 * $duty)}] [dict get $guard locked_cycle]
            dict set row restarts[expr {round(100 * $duty)}] [dict get $guard state restarts]
        }
        dict set rows $corner $row
    }

    # Floorplan
    set line_area [sizecell::line_area $sizes]
    lassign [sizecell::cell_outline $sizes] cell_width cell_height
    set line_height [expr {$cell_height + [dict get $::montage::sizecell::pitch tap_row_height]}]
    set line_width [expr {$line_area / $line_height}]
    set strip [loopcap::outline $units $::montage::loopcap::strip_height]
    set outline [::montage::pfd::outline $cell_width $detector]
    set plan [sizedll::floorplan $line_width $line_height [dict get $strip width] [dict get $outline height]]

    set command "montage size dll -stages $stages -fref [dict get $options -fref] -cell [dict get $options -cell]"
    lassign [sizedll::pattern_limits $period] early_limit late_limit
    set design [dict create command $command stages $stages fref $fref pump_ratio $ratio \
        pump_tt [dict get $rules pump_tt] capacitance $capacitance units $units \
        area [dict get $plan area] width [dict get $plan width] height [dict get $plan height] \
        detector $detector reset_loop_stages $reset_stages switching_nets [dict get $switching total] \
        pump_branches [dict get $branches total] window_early_limit $early_limit \
        window_late_limit $late_limit corners $rows]
    write_files [list [dict get $options -out] [sizedll::format_design $design] \
        [dict get $options -predict] [sizedll::predict_table $design]]
    return [sizedll::report $design]
}

# ----------------------------------------------------------------------------
# Acquisition for benches
# ----------------------------------------------------------------------------
# Per-cycle trajectory of the stepper at one corner and duty, with the pump
# ratio, loop capacitor and window of a sized loop, so that a bench can
# drive the detector along it. corner is a corner of the cell's kit and
# duty the reference duty cycle, 0.40 to 0.60. Options:
#   -design  loop written by size dll (design/dll.tcl)
#   -cell    cell file of the line (cells/gdc.tcl)
#   -fit     fit file, empty for the kit's own
#   -cycles  most cycles to step, 2000
#   -after   cycles kept after LOCKED rises, 16
# Returns a list with one dict per cycle from cycle 1: cycle, vctrl (V),
# span (tau in s), error (s, TAP16 less the paired TAP0 edge), good, bad
# and locked. A restart fails, as in size dll.
proc ::montage::sizedll::acquisition {corner duty args} {
    variable rules
    set root $::montage::root
    set options [::montage::parse_options acquisition [dict create \
        -design [file join $root design dll.tcl] -cell [file join $root cells gdc.tcl] \
        -fit "" -cycles [dict get $rules lock_cycles] -after 16] $args]
    check_duty $duty
    foreach option {-cycles -after} least {1 0} {
        set value [dict get $options $option]
        if {![string is integer -strict $value] || $value < $least} {
            ::montage::fail $option "'$value' is not a whole number of at least $least"
        }
    }
    set design [read_design [dict get $options -design]]
    set cell [::montage::cellfile::read [dict get $options -cell]]
    set kit [::montage::kit::get [dict get $cell kit]]
    if {![dict exists $kit corners $corner]} {
        ::montage::fail corner "'$corner' is not a corner of [dict get $kit name]"
    }
    if {![dict exists $design corners $corner]} {
        ::montage::fail -design "'[dict get $options -design]' has no row for $corner"
    }
    set fit_path [dict get $options -fit]
    if {$fit_path eq ""} {
        set fit_path [file join $root char [dict get $kit name] fit.tcl]
    }
    set fit [::montage::fit::read_fit $fit_path]
    set line [::montage::sizecell::line $fit $kit $corner [dict get $cell sizes]]
    set row [dict get $design corners $corner]
    set period [expr {1.0 / [dict get $design fref]}]
    set trace [step_loop $line $period [dict get $design stages] [dict get $design pump_ratio] \
        [dict get $row capacitance] [dict get $fit vctrl_low] [dict get $options -cycles] \
        [dict create corner $corner window [list [dict get $row early] [dict get $row late]] duties [list $duty]]]
    set guard [dict get $trace guards $duty]

    set last [llength [dict get $trace errors]]
    if {[dict get $guard locked_cycle] > 0} {
        set last [expr {min($last, [dict get $guard locked_cycle] + [dict get $options -after])}]
    }
    set steps {}
    set run 0
    set cycle 0
    foreach vctrl [dict get $trace vctrl] tau [dict get $trace tau] error [dict get $trace errors] \
            verdict [dict get $guard verdicts] {
        if {[incr cycle] > $last} { break }
        set run [expr {[dict get $verdict good] ? $run + 1 : 0}]
        lappend steps [dict create cycle $cycle vctrl $vctrl span $tau error $error \
            good [dict get $verdict good] bad [dict get $verdict bad] \
            locked [expr {$run >= [dict get $rules good_cycles]}]]
    }
    return $steps
}

# Loop design written by size dll, read back without evaluating it
proc ::montage::sizedll::read_design {path} {
    if {![file readable $path]} {
        ::montage::fail -design "cannot read loop design '$path'; run montage size dll"
    }
    set body [::montage::uncommented [::montage::read_text $path]]
    if {[catch {dict size $body}]} {
        ::montage::fail -design "loop design '$path' does not parse as a dict"
    }
    foreach key {stages fref pump_ratio corners} {
        if {![dict exists $body $key]} {
            ::montage::fail -design "loop design '$path' has no '$key' entry"
        }
    }
    if {[catch {dict size [dict get $body corners]}]} {
        ::montage::fail -design "loop design '$path' has a garbled corners entry"
    }
    dict for {corner row} [dict get $body corners] {
        foreach key {capacitance early late} {
            if {[catch {dict get $row $key} value] || ![string is double -strict $value]} {
                ::montage::fail -design "loop design '$path' has no number '$key' at $corner"
            }
        }
    }
    return $body
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
proc ::montage::sizedll::format_design {design} {
    set lines [list "# dll.tcl  Generated by [dict get $design command]" "# Regenerate with the command above; never edit."]
    foreach key {command stages fref pump_ratio pump_tt capacitance units area width height
            detector reset_loop_stages switching_nets pump_branches window_early_limit window_late_limit} {
        set value [dict get $design $key]
        if {[string is double -strict $value]} { set value [format %.6g $value] }
        lappend lines [format "%-18s %s" $key [list $value]]
    }
    lappend lines "corners {"
    dict for {corner row} [dict get $design corners] {
        set entry {}
        dict for {key value} $row { lappend entry $key [format %.5g $value] }
        lappend lines "    $corner {$entry}"
    }
    lappend lines "}"
    return [join $lines \n]\n
}

proc ::montage::sizedll::predict_table {design} {
    set lines [list "# Generated by [dict get $design command]; do not edit" \
        [join {corner vctrl_lock_v kdl_ns_per_v pump_ua loop_gain lock_us tau_min_ns tau_max_ns predicted_area_um2
            stage_ps reset_ps window_early_ps window_late_ps phase_error_ps qnet_fc ripple_mv ripple_tap16_ps
            idd_line_ua idd_taps_ua idd_bias_ua idd_pump_ua idd_detector_ua idd_total_ua} ,]]
    dict for {corner row} [dict get $design corners] {
        set line [format "%s,%.5f,%.4f,%.4f,%.4f,%.4f,%.5f,%.5f,%.1f" $corner [dict get $row vlock] \
            [expr {[dict get $row kdl] * 1e9}] [expr {[dict get $row pump] * 1e6}] [dict get $row gain] \
            [expr {[dict get $row lock] * 1e6}] [expr {[dict get $row tau_min] * 1e9}] \
            [expr {[dict get $row tau_max] * 1e9}] [dict get $design area]]
        foreach key {stage reset early late phase_error} {
            append line [format ",%.2f" [expr {[dict get $row $key] * 1e12}]]
        }
        append line [format ",%.4f,%.4f,%.3f" [expr {[dict get $row qnet] * 1e15}] \
            [expr {[dict get $row ripple] * 1e3}] [expr {[dict get $row ripple_tap] * 1e12}]]
        foreach key {idd_line idd_taps idd_bias idd_pump idd_detector idd_total} {
            append line [format ",%.2f" [expr {[dict get $row $key] * 1e6}]]
        }
        lappend lines $line
    }
    return [join $lines \n]\n
}

proc ::montage::sizedll::report {design} {
    variable rules
    set corners [dict get $design corners]
    set lines {}
    lappend lines [format "loop of %d cells at %.4g MHz" [dict get $design stages] [expr {[dict get $design fref] / 1e6}]]
    lappend lines [format "pump current %.4f of the replica current (%.2f uA at tt), loop capacitor %.4f pF typical in %d units of %.2f x %.2f um" \
        [dict get $design pump_ratio] [expr {[dict get $design pump_tt] * 1e6}] [expr {[dict get $design capacitance] * 1e12}] \
        [dict get $design units count] [dict get $design units w] [dict get $design units l]]
    lappend lines ""
    lappend lines [format "%-8s %8s %10s %9s %9s %8s %9s" corner "lock V" "K_DL ns/V" "pump uA" "C_loop pF" "gain G" "lock us"]
    dict for {corner row} $corners {
        lappend lines [format "%-8s %8.3f %10.2f %9.2f %9.3f %8.3f %9.3f" $corner [dict get $row vlock] \
            [expr {[dict get $row kdl] * 1e9}] [expr {[dict get $row pump] * 1e6}] \
            [expr {[dict get $row capacitance] * 1e12}] [dict get $row gain] [expr {[dict get $row lock] * 1e6}]]
    }
    lappend lines ""
    lappend lines [format "gain held between %.2f and %.2f; lock from reset within %.0f ps of the period, target %.1f us" \
        [dict get $rules gain_min] [dict get $rules gain_max] [expr {[dict get $rules lock_band] * 1e12}] \
        [expr {[dict get $rules lock_target] * 1e6}]]
    lappend lines [format "floorplan %.1f x %.1f um, %.0f um2 (line and loop capacitor strip in one row, detector under the line, pump beside it)" \
        [dict get $design width] [dict get $design height] [dict get $design area]]

    # Detector and phase error
    lappend lines ""
    lappend lines [format "detector: reset loop of %d logic stages, %.2f switching nets at lock; pump draws %.3f I_CP" \
        [dict get $design reset_loop_stages] [dict get $design switching_nets] [dict get $design pump_branches]]
    lappend lines [format "%-8s %8s %9s %9s %9s %8s %8s %9s %9s %9s %9s" corner "stage ps" "reset ps" \
        "early ps" "late ps" "sys %" "3sig %" "Qnet fC" "t_pe ps" "ripple mV" "tap16 ps"]
    dict for {corner row} $corners {
        lappend lines [format "%-8s %8.1f %9.1f %9.1f %9.1f %8.2f %8.2f %9.4f %9.1f %9.3f %9.2f" $corner \
            [expr {[dict get $row stage] * 1e12}] [expr {[dict get $row reset] * 1e12}] \
            [expr {[dict get $row early] * 1e12}] [expr {[dict get $row late] * 1e12}] \
            [expr {[dict get $row systematic] * 100}] [expr {[dict get $rules mismatch_sigmas] * [dict get $row sigma] * 100}] \
            [expr {[dict get $row qnet] * 1e15}] [expr {[dict get $row phase_error] * 1e12}] \
            [expr {[dict get $row ripple] * 1e3}] [expr {[dict get $row ripple_tap] * 1e12}]]
    }
    lappend lines [format "window sides below %.1f ps early and %.1f ps late, above t_pe + %.0f ps" \
        [expr {[dict get $design window_early_limit] * 1e12}] [expr {[dict get $design window_late_limit] * 1e12}] \
        [expr {[dict get $rules window_margin] * 1e12}]]

    # Supply
    lappend lines ""
    lappend lines [format "%-8s %9s %9s %9s %9s %9s %9s" corner "line uA" "taps uA" "bias uA" "pump uA" "pfd uA" "total uA"]
    dict for {corner row} $corners {
        set values {}
        foreach key {idd_line idd_taps idd_bias idd_pump idd_detector idd_total} {
            lappend values [expr {[dict get $row $key] * 1e6}]
        }
        lappend lines [format "%-8s %9.1f %9.1f %9.1f %9.1f %9.1f %9.1f" $corner {*}$values]
    }

    # Acquisition
    lappend lines ""
    set header [format "%-8s %7s" corner band]
    foreach duty [dict get $rules duties] {
        set percent [expr {round(100 * $duty)}]
        append header [format " %10s %8s" "LOCKED $percent%" restarts]
    }
    lappend lines $header
    dict for {corner row} $corners {
        set text [format "%-8s %7d" $corner [dict get $row band]]
        foreach duty [dict get $rules duties] {
            set percent [expr {round(100 * $duty)}]
            append text [format " %10d %8d" [dict get $row locked$percent] [dict get $row restarts$percent]]
        }
        lappend lines $text
    }
    lappend lines "cycles from 1 at the first comparison after reset; band is the first cycle of the run's last stay within [format %.0f [expr {[dict get $rules lock_band] * 1e12}]] ps; the watchdog counts 0 in every cycle, as the line runs throughout"
    lappend lines "reset pulse, window and detector current are models; each was compared once with the extracted detector at tt"
    return [join $lines \n]
}
