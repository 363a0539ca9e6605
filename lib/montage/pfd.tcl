# ----------------------------------------------------------------------------
# pfd.tcl  Phase detector, tap samplers, lock flag and guard
# ----------------------------------------------------------------------------
namespace eval ::montage::pfd {
    variable taps 16

    # Floorplan of the drawn detector in um, used by layout/pfd_route.tcl
    # and by the area model of size dll: the tap span sets the width, the
    # cells' summed width at the placer's utilisation the rows.
    variable floorplan {
        site         0.48
        row          3.78
        margin_x     3.36
        margin_y     3.78
        tap_offset   4.32
        utilisation  0.60
    }

    # Widths of the drawn logic cells in um, as layout/logic.tcl draws them.
    # layout/pfd_route.tcl fails when the placed cells' summed width differs.
    variable cell_widths {
        logic_inv    1.44
        logic_inv4   2.88
        logic_nand2  1.92
        logic_nand3  2.40
        logic_nor2   1.92
        logic_tg     1.92
        logic_tinv   1.92
        logic_starve 2.88
        logic_tiehi  1.44
    }

    # Logic device sizes in um, the same in every cell, and the starving
    # pair of the window stage, which copies the line cell's first stage
    variable defaults {
        n_w            0.30
        p_w            0.60
        l              0.13
        wsn            0.63
        wsp            1.26
        ls             0.30
        reset_stages   0
        setup_stages   4
        sample_stages  3
        late_stages    3
    }

    # Logic cells: pins in order, then devices on pins, internal nets and
    # the rails. Y is an output and every other pin an input, except where
    # a cell lists its own. The tie cell holds a PMOS on, with its gate on
    # VSS.
    variable cells {
        logic_inv {
            pins {A Y}
            devices {
                MN {model nmos d Y g A s VSS}
                MP {model pmos d Y g A s VDD}
            }
        }
        logic_inv4 {
            pins {A Y}
            devices {
                MN {model nmos d Y g A s VSS scale 4}
                MP {model pmos d Y g A s VDD scale 4}
            }
        }
        logic_nand2 {
            pins {A B Y}
            devices {
                MNA {model nmos d x g A s VSS}
                MNB {model nmos d Y g B s x}
                MPA {model pmos d Y g A s VDD}
                MPB {model pmos d Y g B s VDD}
            }
        }
        logic_nand3 {
            pins {A B C Y}
            devices {
                MNA {model nmos d x1 g A s VSS}
                MNB {model nmos d x2 g B s x1}
                MNC {model nmos d Y  g C s x2}
                MPA {model pmos d Y  g A s VDD}
                MPB {model pmos d Y  g B s VDD}
                MPC {model pmos d Y  g C s VDD}
            }
        }
        logic_nor2 {
            pins {A B Y}
            devices {
                MNA {model nmos d Y g A s VSS}
                MNB {model nmos d Y g B s VSS}
                MPA {model pmos d x g A s VDD}
                MPB {model pmos d Y g B s x}
            }
        }
        logic_tg {
            pins {A EN ENB Y}
            directions {A inout Y inout}
            devices {
                MN {model nmos d Y g EN  s A}
                MP {model pmos d Y g ENB s A}
            }
        }
        logic_tinv {
            pins {A EN ENB Y}
            devices {
                MNA {model nmos d x  g A   s VSS}
                MNE {model nmos d Y  g EN  s x}
                MPA {model pmos d xp g A   s VDD}
                MPE {model pmos d Y  g ENB s xp}
            }
        }
        logic_starve {
            pins {A VCN VCP Y}
            devices {
                MNS {model nmos d xn g VCN s VSS size starve}
                MN  {model nmos d Y  g A   s xn}
                MPS {model pmos d xp g VCP s VDD size starve}
                MP  {model pmos d Y  g A   s xp}
            }
        }
        logic_tiehi {
            pins {Y}
            devices {
                MP {model pmos d Y g VSS s VDD}
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
proc ::montage::pfd::taps {} {
    variable taps
    return $taps
}

proc ::montage::pfd::tap_ports {} {
    variable taps
    set ports {}
    for {set k 0} {$k <= $taps} {incr k} {
        lappend ports TAP$k
    }
    return $ports
}

proc ::montage::pfd::ports {} {
    return [concat [tap_ports] CLK_REF RESET VCTRL VCP VDD VSS UP UPB DN DNB RESETB LOCKED]
}

# Taps whose receivers feed the logic; the others are there for their load
proc ::montage::pfd::read_taps {{given {}}} {
    set read {}
    foreach {instance info} [instances $given] {
        lassign $info cell connections
        dict for {pin net} $connections {
            if {[pin_direction $cell $pin] ne "output" && [regexp {^rx(\d+)$} $net -> k]} {
                dict set read $k 1
            }
        }
    }
    return [lsort -integer [dict keys $read]]
}

proc ::montage::pfd::inputs {} {
    return [concat [tap_ports] CLK_REF RESET VCTRL VCP]
}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
proc ::montage::pfd::params {{given {}}} {
    variable defaults
    if {[catch {dict size $given}]} {
        ::montage::fail pfd "parameters must be a dict, not '$given'"
    }
    set params $defaults
    dict for {key value} $given {
        if {![dict exists $defaults $key]} {
            ::montage::fail pfd "unknown parameter '$key'; known: [join [dict keys $defaults] {, }]"
        }
        dict set params $key $value
    }
    foreach {key least} {n_w 0.15 p_w 0.15 wsn 0.15 wsp 0.15 l 0.13 ls 0.13} {
        set value [dict get $params $key]
        if {![string is double -strict $value] || $value < $least - 1e-9} {
            ::montage::fail pfd "size '$key' must be a number of at least $least um, not '$value'"
        }
    }
    foreach {key parity} {reset_stages 0 setup_stages 0 sample_stages 1 late_stages 1} {
        set value [dict get $params $key]
        if {![string is integer -strict $value] || $value < 0 || $value % 2 != $parity} {
            set kind [expr {$parity ? "odd" : "even"}]
            ::montage::fail pfd "'$key' must be an $kind count of inverters, not '$value'"
        }
    }
    return $params
}

# ----------------------------------------------------------------------------
# Netlist of cell instances
# ----------------------------------------------------------------------------
# Instances are collected in order into the caller's list through these
# helpers; the order is also the order of the schematic.
proc ::montage::pfd::gate {listvar name cell args} {
    upvar 1 $listvar instances
    variable cells
    set pins [dict get $cells $cell pins]
    if {[llength $args] != [llength $pins]} {
        error "instance $name of $cell needs [llength $pins] nets, got [llength $args]"
    }
    set connections {}
    foreach pin $pins net $args {
        dict set connections $pin $net
    }
    lappend instances $name [list $cell $connections]
}

# Master-slave flip-flop of transmission gates with clocked feedback. A
# reset flop clears through a NAND in the master and a NOR in the slave,
# so both polarities of the reset are needed. The slave's inner node is
# ${name}_s, the complement of q, which a toggle stage takes as its data.
# A falling-edge flop is the same with its clock phases exchanged.
proc ::montage::pfd::flop {listvar name d ck q {r ""} {rb ""} {edge rising}} {
    upvar 1 $listvar instances
    set ckb ${name}_ckb
    set m ${name}_m
    set mb ${name}_mb
    set s ${name}_s
    gate instances ${name}_ci logic_inv $ck $ckb
    if {$edge eq "rising"} {
        set open $ckb
        set shut $ck
    } else {
        set open $ck
        set shut $ckb
    }
    gate instances ${name}_t1 logic_tg $d $open $shut $m
    if {$r eq ""} {
        gate instances ${name}_f1 logic_inv $m $mb
    } else {
        gate instances ${name}_f1 logic_nand2 $m $rb $mb
    }
    gate instances ${name}_b1 logic_tinv $mb $shut $open $m
    gate instances ${name}_t2 logic_tg $mb $shut $open $s
    if {$r eq ""} {
        gate instances ${name}_f2 logic_inv $s $q
    } else {
        gate instances ${name}_f2 logic_nor2 $s $r $q
    }
    gate instances ${name}_b2 logic_tinv $q $open $shut $s
}

proc ::montage::pfd::chain {listvar name from to count} {
    upvar 1 $listvar instances
    if {$count == 0} {
        error "a chain of no inverters cannot join $from to $to"
    }
    set net $from
    for {set k 1} {$k <= $count} {incr k} {
        set next [expr {$k == $count ? $to : "${name}$k"}]
        gate instances ${name}_i$k logic_inv $net $next
        set net $next
    }
}

proc ::montage::pfd::instances {{given {}}} {
    variable taps
    set params [params $given]
    set half [expr {$taps / 2}]
    set list {}

    # Receivers: one identical inverter on every tap, its only load. Each
    # tap the detector reads has a strong driver beside its receiver for
    # the wire to the logic. TAP0 and TAP16 have three each, for the
    # detector, the window and the rest, so that the detector's and the
    # window's two inputs see equal loads.
    for {set k 0} {$k <= $taps} {incr k} {
        gate list rx$k logic_inv TAP$k rx$k
    }
    foreach k [list 0 $taps] {
        foreach use {p w s} {
            gate list d$k$use logic_inv4 rx$k t$k$use
        }
    }
    foreach k [list 2 3 4 6 $half 10 14] {
        gate list d$k logic_inv4 rx$k t$k
    }
    gate list tie logic_tiehi one

    # Tap pattern sampled at TAP0: 2, 3, 4 and 6 low, 10 and 14 high. At a
    # true lock the low taps stay low from 125 ps before TAP0 (tap 6 at 60%
    # duty) to 625 ps after it (tap 2), and the high taps stay high from
    # 625 ps before (tap 14) to 125 ps after it (tap 10 at 40%). The low
    # group is therefore sampled a starved stage after TAP0 and the high
    # group, by delaying its data, a starved stage before it, which leaves
    # 281 ps at the true lock and 281 ps on every harmonic from 2T to 7T.
    # The low group's inverters after its stage make up for its gates.
    foreach k {2 3 4 6} {
        gate list n$k logic_inv t$k n$k
    }
    gate list pa logic_nand3 n2 n3 n4 low_a
    gate list pai logic_inv low_a low_b
    gate list pl logic_nand2 low_b n6 low_wrong
    gate list psl logic_starve t0s VCTRL VCP t0_sample
    chain list pk t0_sample t0_low [dict get $params sample_stages]
    flop list patl low_wrong t0_low low_q

    gate list ph logic_nand2 t10 t14 high_wrong
    gate list psh logic_starve high_wrong VCTRL VCP high_starved
    gate list phi logic_inv high_starved high_late
    flop list path high_late t0s high_q

    gate list pn logic_nor2 low_q high_q pat
    gate list pi logic_inv pat patb

    # Internal reset, from RESET or a restart
    gate list rin logic_nor2 RESET hold rib
    gate list rii logic_inv rib rint
    gate list rio logic_inv rint RESETB

    # Detector armed by the first tap-8 edge after reset
    flop list arm one t$half arm rint rib

    # Tri-state detector: TAP0 first asks for less delay (UP). The reset
    # holds until a flop's inner node has cleared, not only its output,
    # which the reset clears at once through the slave's NOR: a reset taken
    # from the outputs can end before the master has cleared, and the flop
    # then sets again while its clock is still high.
    flop list upf one t0p upq rp rpb
    flop list dnf one t${taps}p dnq rp rpb
    gate list upb1 logic_inv upf_s upb_a
    gate list dn1 logic_inv dnf_s dn_a
    gate list both logic_nand2 upb_a dn_a both_b
    set cleared both_b
    if {[dict get $params reset_stages] > 0} {
        chain list rd both_b both_d [dict get $params reset_stages]
        set cleared both_d
    }
    gate list rpn logic_nand2 arm $cleared rp
    gate list rpi logic_inv rp rpb

    # Pump drive. Each output ends in a strong inverter for the channel and
    # the pump's switch gates. The switch that steers the current into
    # VCTRL (UPB low, DN high) follows the flop's inner node _s, which
    # leads q when the flop sets, and its dump twin (UP, DNB) follows q, so
    # each pair makes before it breaks when it turns on and the current's
    # source and sink never float then. Both current switches follow the
    # same node of their flops, so their pulses are as wide as the flops'.
    gate list upb logic_inv4 upb_a UPB
    gate list up1 logic_inv upq up_a
    gate list up logic_inv4 up_a UP
    gate list dn2 logic_inv dn_a dn_b
    gate list dn logic_inv4 dn_b DN
    gate list dnb1 logic_inv dnq dnb_a
    gate list dnb2 logic_inv dnb_a dnb_b
    gate list dnb logic_inv4 dnb_b DNB

    # Lock window: TAP16 already high one starved stage after TAP0, and a
    # copy of TAP16 delayed by one starved stage still low at TAP0. Both
    # hold when the edges lie within the stage's delay of each other, at
    # any duty from 40% to 60%. The stage is two copies of the first stage
    # of a line cell in parallel, so at lock its delay is about a quarter
    # of a tap spacing, and the window about that either side. Data must
    # reach a flop before its clock, which widens the early side and
    # narrows the late side by the setup time, so the early side samples
    # four inverters late and the late side's stage has two more. With the
    # pattern's shifted samples the window may reach 429 ps early and 818
    # ps late before the pattern at 40% or 60% duty turns.
    foreach side [list 0 $taps] {
        gate list ws$side logic_starve t${side}w VCTRL VCP t${side}_starved
        gate list wt$side logic_starve t${side}w VCTRL VCP t${side}_starved
    }
    chain list wl0 t0_starved t0_late [dict get $params late_stages]
    gate list wl$taps logic_inv t${taps}_starved t${taps}_late
    flop list wa t${taps}w t0_late wa
    set early t0w
    if {[dict get $params setup_stages] > 0} {
        chain list wk t0w t0_setup [dict get $params setup_stages]
        set early t0_setup
    }
    flop list wb t${taps}_late $early wb
    gate list wbi logic_inv wb wbb
    gate list wn3 logic_nand3 wa wbb arm outwin
    gate list wi logic_inv outwin inwin

    # TAP16 later than the tap-8 edge of the same cycle: half the line's
    # span, T/2 at lock. The tap-4 edge (T/4) would do in the schematic,
    # but on the extracted detector at ss_hot the reset pulse holds UP
    # past it when TAP16 matches TAP0. A line stuck at minimum delay is
    # late by its whole span, so it is caught either way.
    flop list late UP t$half late

    # Verdict of the cycle
    gate list gn logic_nand2 pat inwin goodb
    gate list gi logic_inv goodb good
    gate list wn logic_nand2 patb inwin wrongb
    gate list li logic_inv late lateb
    gate list bn logic_nand2 wrongb lateb bad
    gate list bi logic_inv bad badb

    # Lock flag: 32 good cycles counted on tap-8 edges
    flop list lc0 lc0_s t$half lc0 goodb good
    foreach k {1 2 3 4} {
        set previous lc[expr {$k - 1}]
        flop list lc$k lc${k}_s $previous lc$k goodb good falling
    }
    flop list lock one lc4 lockq goodb good falling
    gate list lo1 logic_inv lockq lockb
    gate list lo2 logic_inv lockb LOCKED

    # Watchdog: TAP16 toggles a flop and each reference edge samples it, so
    # the two differ from a TAP16 edge until the next reference edge. The
    # difference is a level, which needs no pulse timed against the taps.
    # TAP16 rather than TAP0, because a line can pass TAP0 and lose its
    # edges before tap 8, which leaves the detector unarmed for good.
    flop list tog tog_s t${taps}s tog
    gate list ck1 logic_inv CLK_REF ckrb
    gate list ck2 logic_inv ckrb ckr
    flop list smp tog ckr smp
    gate list ax1 logic_nand2 tog smp_s active_a
    gate list ax2 logic_nand2 tog_s smp active_b
    gate list ax3 logic_nand2 active_a active_b active

    # Restart counter on reference edges: counts 8 cycles that are bad or
    # without TAP0, then holds the internal reset for 8 more
    gate list rn3 logic_nand3 active badb holdb alive_b
    gate list rna logic_inv alive_b alive
    gate list rcn logic_nor2 RESET alive rcb
    gate list rci logic_inv rcb rc
    flop list rs0 rs0_s ckr rs0 rc rcb
    foreach k {1 2 3} {
        set previous rs[expr {$k - 1}]
        set q [expr {$k == 3 ? "hold" : "rs$k"}]
        flop list rs$k rs${k}_s $previous $q rc rcb falling
    }
    gate list hi logic_inv hold holdb
    return $list
}

# ----------------------------------------------------------------------------
# Flat devices and netlists
# ----------------------------------------------------------------------------
proc ::montage::pfd::cell_devices {cell {given {}}} {
    variable cells
    set params [params $given]
    set devices {}
    dict for {name info} [dict get $cells $cell devices] {
        set model [dict get $info model]
        set bulk [expr {$model eq "nmos" ? "VSS" : "VDD"}]
        if {[dict exists $info size]} {
            set w [dict get $params [expr {$model eq "nmos" ? "wsn" : "wsp"}]]
            set l [dict get $params ls]
            set info [dict remove $info size]
        } else {
            set w [dict get $params [expr {$model eq "nmos" ? "n_w" : "p_w"}]]
            set l [dict get $params l]
        }
        if {[dict exists $info scale]} {
            set w [format %.2f [expr {$w * [dict get $info scale]}]]
            set info [dict remove $info scale]
        }
        dict set devices $name [dict merge $info [list b $bulk w $w l $l]]
    }
    return $devices
}

proc ::montage::pfd::pin_direction {cell pin} {
    variable cells
    if {[dict exists $cells $cell directions $pin]} {
        return [dict get $cells $cell directions $pin]
    }
    return [expr {$pin eq "Y" ? "output" : "input"}]
}

proc ::montage::pfd::cell_ports {cell} {
    variable cells
    return [concat [dict get $cells $cell pins] VDD VSS]
}

# Every device of the detector, named after its instance
proc ::montage::pfd::devices {{given {}}} {
    set flat {}
    foreach {instance info} [instances $given] {
        lassign $info cell connections
        dict set connections VDD VDD
        dict set connections VSS VSS
        dict for {name device} [cell_devices $cell $given] {
            foreach terminal {d g s b} {
                set net [dict get $device $terminal]
                if {[dict exists $connections $net]} {
                    set net [dict get $connections $net]
                } else {
                    set net ${instance}_$net
                }
                dict set device $terminal $net
            }
            dict set flat ${instance}_$name $device
        }
    }
    return $flat
}

proc ::montage::pfd::used_cells {{given {}}} {
    set used {}
    foreach {instance info} [instances $given] {
        dict set used [lindex $info 0] 1
    }
    return [lsort [dict keys $used]]
}

# SPICE text of the logic cells and the detector
proc ::montage::pfd::subckt {kit {given {}}} {
    set lines {}
    foreach cell [used_cells $given] {
        lappend lines [::montage::cellfile::subckt $cell [cell_ports $cell] [cell_devices $cell $given] $kit]
    }
    lappend lines ".subckt pfd [join [ports] { }]"
    foreach {instance info} [instances $given] {
        lassign $info cell connections
        set nets [lmap pin [cell_ports $cell] {
            expr {$pin in {VDD VSS} ? $pin : [dict get $connections $pin]}
        }]
        lappend lines "X$instance [join $nets { }] $cell"
    }
    lappend lines ".ends pfd"
    return [join $lines \n]
}

# Structural Verilog for placement and routing. Nets used by one pin only
# are left open on that pin.
proc ::montage::pfd::verilog {{given {}}} {
    set instances [instances $given]
    set uses {}
    foreach {instance info} $instances {
        dict for {pin net} [lindex $info 1] {
            dict incr uses $net
        }
    }
    set ports [lsearch -all -inline -not -regexp [ports] {^(VDD|VSS)$}]
    set wires {}
    dict for {net count} $uses {
        if {$net ni $ports && $count > 1} { lappend wires $net }
    }
    set lines [list "module pfd ([join $ports {, }]);"]
    foreach port $ports {
        lappend lines "  [expr {$port in [inputs] ? "input" : "output"}] $port;"
    }
    foreach net [lsort $wires] {
        lappend lines "  wire $net;"
    }
    foreach {instance info} $instances {
        lassign $info cell connections
        set pins {}
        dict for {pin net} $connections {
            if {$net in $ports || [dict get $uses $net] > 1} {
                lappend pins ".$pin\($net\)"
            } else {
                lappend pins ".$pin\(\)"
            }
        }
        lappend lines "  $cell $instance ([join $pins {, }]);"
    }
    lappend lines endmodule
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Outline
# ----------------------------------------------------------------------------
# Summed width of the detector's cells in um
proc ::montage::pfd::cell_width {{given {}}} {
    variable cell_widths
    set total 0.0
    foreach {name info} [instances $given] {
        set cell [lindex $info 0]
        if {![dict exists $cell_widths $cell]} {
            ::montage::fail pfd "no drawn width for cell $cell"
        }
        set total [expr {$total + [dict get $cell_widths $cell]}]
    }
    return $total
}

# Outline of the drawn detector for a line cell pitch in um, as a dict of
# width, height and rows, as layout/pfd_route.tcl lays it out
proc ::montage::pfd::outline {pitch {given {}}} {
    variable floorplan
    variable taps
    set site [dict get $floorplan site]
    set width [expr {round((2 * [dict get $floorplan tap_offset] + $taps * $pitch) / $site) * $site}]
    set core [expr {$width - 2 * [dict get $floorplan margin_x]}]
    set rows [expr {int(ceil([cell_width $given] / ($core * [dict get $floorplan utilisation])))}]
    set height [expr {$rows * [dict get $floorplan row] + 2 * [dict get $floorplan margin_y]}]
    return [dict create width $width height $height rows $rows]
}
