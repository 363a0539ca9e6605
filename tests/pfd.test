# ----------------------------------------------------------------------------
# pfd.test  Detector netlist, parameters and writers
# ----------------------------------------------------------------------------
source [file join [file dirname [info script]] common.tcl]

set plain_kit {nmos sg13_lv_nmos pmos sg13_lv_pmos}

# Terminals of every net of the flat detector
proc net_uses {devices} {
    set uses {}
    foreach {device info} $devices {
        foreach terminal {d g s b} {
            dict lappend uses [dict get $info $terminal] $device.$terminal
        }
    }
    return $uses
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------
test pfd-1.1 {every port reaches a device} -body {
    set uses [net_uses [montage::pfd::devices]]
    lmap port [montage::pfd::ports] {expr {[dict exists $uses $port] ? "ok" : $port}}
} -result [lrepeat 29 ok]

# Outputs left open: the receivers of taps the detector does not read and
# nothing else, which are there for their input load alone
test pfd-1.2 {every cell output is read by another pin, but the spare outputs} -body {
    set read {}
    set driven {}
    foreach {instance info} [montage::pfd::instances] {
        lassign $info cell connections
        dict for {pin net} $connections {
            if {[montage::pfd::pin_direction $cell $pin] eq "output"} {
                dict lappend driven $net $instance
            } else {
                dict set read $net 1
            }
        }
    }
    set open {}
    dict for {net drivers} $driven {
        if {$net ni [montage::pfd::ports] && ![dict exists $read $net]} { lappend open $net }
    }
    lsort $open
} -result [lsort {rx1 rx5 rx7 rx9 rx11 rx12 rx13 rx15}]

# Gates in parallel must be the same cell on the same inputs
test pfd-1.2b {no net has two different drivers, and every read net is driven} -body {
    set drivers {}
    set reads {}
    foreach {instance info} [montage::pfd::instances] {
        lassign $info cell connections
        dict for {pin net} $connections {
            if {[montage::pfd::pin_direction $cell $pin] eq "output"} {
                dict lappend drivers $net [list $cell [dict remove $connections $pin]]
            } else {
                dict set reads $net 1
            }
        }
    }
    set doubled {}
    dict for {net list} $drivers {
        if {[llength [lsort -unique $list]] > 1} { lappend doubled $net }
    }
    set undriven {}
    dict for {net flag} $reads {
        if {![dict exists $drivers $net] && $net ni [montage::pfd::inputs]} { lappend undriven $net }
    }
    list $doubled [lsort $undriven]
} -result {{} {}}

test pfd-1.3 {every tap sees one receiver inverter and nothing else} -body {
    set uses [net_uses [montage::pfd::devices]]
    lsort -unique [lmap port [montage::pfd::tap_ports] {lsort [dict get $uses $port]}]
} -match glob -result {{rx*_MN.g rx*_MP.g}}

test pfd-1.4 {the detector's two inputs drive equal loads} -body {
    set uses [net_uses [montage::pfd::devices]]
    list [expr {[llength [dict get $uses rx0]] == [llength [dict get $uses rx16]]}] \
        [expr {[llength [dict get $uses t0p]] == [llength [dict get $uses t16p]]}] \
        [llength [dict get $uses rx0]]
} -result {1 1 8}

test pfd-1.5 {devices carry the logic and starving sizes} -body {
    set devices [montage::pfd::devices {wsn 0.5 wsp 1.0 ls 0.4}]
    list [dict get $devices rx0_MN w] [dict get $devices rx0_MP w] [dict get $devices rx0_MP l] \
        [dict get $devices ws0_MNS w] [dict get $devices ws0_MPS w] [dict get $devices ws0_MPS l]
} -result {0.30 0.60 0.13 0.5 1.0 0.4}

test pfd-1.6 {the taps the logic reads} -body {
    montage::pfd::read_taps
} -result {0 2 3 4 6 8 10 14 16}

# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
test pfd-2.1 {a width just under the kit minimum is refused} -body {
    failure {montage::pfd::params {n_w 0.149}}
} -result {MONTAGE {pfd: size 'n_w' must be a number of at least 0.15 um, not '0.149'}}

test pfd-2.2 {widths and lengths at the kit minimum pass} -body {
    dict get [montage::pfd::params {n_w 0.15 l 0.13}] n_w
} -result 0.15

test pfd-2.3 {an even pattern chain is refused, for the sample's edge} -body {
    failure {montage::pfd::params {sample_stages 4}}
} -result {MONTAGE {pfd: 'sample_stages' must be an odd count of inverters, not '4'}}

test pfd-2.4 {an odd setup chain is refused} -body {
    failure {montage::pfd::params {setup_stages 3}}
} -result {MONTAGE {pfd: 'setup_stages' must be an even count of inverters, not '3'}}

test pfd-2.5 {an unknown parameter is named} -body {
    failure {montage::pfd::params {window 2}}
} -match glob -result {MONTAGE {pfd: unknown parameter 'window'; known: *}}

test pfd-2.6 {garbled parameters fail} -body {
    failure {montage::pfd::params {n_w}}
} -result {MONTAGE {pfd: parameters must be a dict, not 'n_w'}}

test pfd-2.7 {a non-numeric size fails} -body {
    failure {montage::pfd::params {wsp wide}}
} -match glob -result {MONTAGE {pfd: size 'wsp' must be a number*}}

# ----------------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------------
test pfd-3.1 {one Verilog instance per cell instance, supplies left out} -body {
    set text [montage::pfd::verilog]
    list [llength [regexp -all -inline -line {^  logic_\S+ \S+ \(} $text]] [expr {[llength [montage::pfd::instances]] / 2}] \
        [regexp {module pfd \(TAP0,} $text] [regexp {VDD|VSS} $text]
} -result {236 236 1 0}

test pfd-3.2 {a net read by no other pin is left open in the Verilog} -body {
    set text [montage::pfd::verilog]
    list [regexp {logic_inv rx1 \(\.A\(TAP1\), \.Y\(\)\);} $text] [regexp {wire rx1;} $text] [regexp {wire rx0;} $text]
} -result {1 0 1}

test pfd-3.3 {the SPICE text holds each used cell once and the detector's ports in order} -body {
    set text [montage::pfd::subckt $plain_kit]
    set cells [regexp -all -inline -line {^\.subckt (logic_\S+)} $text]
    regexp -line {^\.subckt pfd (.*)$} $text -> ports
    list [expr {[llength $cells] / 2}] [expr {$ports eq [join [montage::pfd::ports] { }]}]
} -result {9 1}

test pfd-3.4 {pin directions} -body {
    list [montage::pfd::pin_direction logic_tg A] [montage::pfd::pin_direction logic_tg EN] \
        [montage::pfd::pin_direction logic_nand2 Y] [montage::pfd::pin_direction logic_nand2 B]
} -result {inout input output input}

# ----------------------------------------------------------------------------
# Pump drive
# ----------------------------------------------------------------------------
test pfd-6.1 {the pump's current switches follow the flops' inner nodes, their dump twins the outputs} -body {
    set cells [montage::sizedll::detector_cells {}]
    set flops [montage::sizedll::detector_flops $cells]
    lmap port {UPB UP DN DNB} { montage::sizedll::flop_behind $cells $flops $port }
} -result {{upf upf_s} {upf upq} {dnf dnf_s} {dnf dnq}}

test pfd-6.2 {each pump output ends in a strong inverter} -body {
    set cells [montage::sizedll::detector_cells {}]
    set drivers {}
    dict for {name info} $cells {
        if {[dict get $info output] in {UP UPB DN DNB}} { lappend drivers [dict get $info output] [dict get $info cell] }
    }
    lsort -stride 2 $drivers
} -result {DN logic_inv4 DNB logic_inv4 UP logic_inv4 UPB logic_inv4}

test pfd-6.3 {the reset is a NAND of the two inverted inner nodes} -body {
    set cells [montage::sizedll::detector_cells {}]
    set inputs [dict get $cells both inputs]
    list [dict get $cells both cell] [lmap {pin net} $inputs {set net}] \
        [dict get $cells upb1 inputs A] [dict get $cells dn1 inputs A]
} -result {logic_nand2 {upb_a dn_a} upf_s dnf_s}

cleanupTests
