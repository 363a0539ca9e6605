# ----------------------------------------------------------------------------
# schematic.tcl  xschem schematic and symbol writer
# ----------------------------------------------------------------------------
namespace eval ::montage::schematic {
    variable version {v {xschem version=3.4.8RC file_version=1.3}}

    # Pin offsets of the kit's MOS symbols, by type and pin
    variable pins {
        nmos {d {20 -30} g {-20 0} s {20 30} b {20 0}}
        pmos {d {20 30} g {-20 0} s {20 -30} b {20 0}}
    }
    variable directions {
        IN in EN in VCN in VCP in OUT out VDD inout VSS inout A in Y out CLK_REF in VCTRL inout
        UP in UPB in DN in DNB in RESETB in B in C in ENB in
    }

    # The detector drives the pump's inputs and reads the line's taps
    variable detector_directions {
        UP out UPB out DN out DNB out RESETB out LOCKED out RESET in VCTRL in VCP in
    }
}

proc ::montage::schematic::direction {port {cell ""}} {
    variable directions
    variable detector_directions
    if {$cell eq "pfd"} {
        if {[dict exists $detector_directions $port]} { return [dict get $detector_directions $port] }
        if {[string match TAP* $port]} { return in }
    }
    # The line's bias makes VCP; the locked line's flag is its only output
    # besides the taps
    if {$cell eq "vcdl" && $port eq "VCP"} { return out }
    if {$cell eq "dll" && $port in {RESET LOCKED}} { return [dict get {RESET in LOCKED out} $port] }
    if {[dict exists $directions $port]} { return [dict get $directions $port] }
    if {[string match TAP* $port]} { return out }
    ::montage::fail bench "port '$port' has no direction"
}

proc ::montage::schematic::device_lines {devices x y} {
    variable pins
    set lines {}
    set rows {}
    foreach {device info} $devices {
        set type [dict get $info model]
        set stage 1
        regexp {[0-9]} $device stage
        dict incr rows $stage
        set column [expr {$x + 300 * ($stage - 1)}]
        set place_y [expr {$y + 100 * ([dict get $rows $stage] - 1)}]
        lappend lines [format "C {sg13g2_pr/sg13_lv_%s.sym} %d %d 0 0 {name=%s\nl=%.3fu\nw=%.3fu\nng=1\nm=1\nmodel=sg13_lv_%s\nspiceprefix=X\n}" \
            $type $column $place_y $device [dict get $info l] [dict get $info w] $type]
        dict for {pin offset} [dict get $pins $type] {
            lassign $offset dx dy
            lappend lines [format "C {lab_pin.sym} %d %d 0 %d {name=l_%s_%s sig_type=std_logic lab=%s}" \
                [expr {$column + $dx}] [expr {$place_y + $dy}] [expr {$pin eq "g" ? 0 : 1}] \
                $device $pin [dict get $info $pin]]
        }
    }
    return $lines
}

# Port pins stacked on the left, each joined to its net by name
proc ::montage::schematic::port_lines {ports x y {cell ""}} {
    set lines {}
    set row 0
    foreach port $ports {
        set symbol [dict get {in ipin.sym out opin.sym inout iopin.sym} [direction $port $cell]]
        lappend lines [format "C {%s} %d %d 0 0 {name=p%d lab=%s}" $symbol $x [expr {$y + 40 * $row}] $row $port]
        incr row
    }
    return $lines
}

proc ::montage::schematic::symbol {name ports} {
    variable version
    set inputs {}
    set outputs {}
    foreach port $ports {
        if {[direction $port $name] eq "out"} { lappend outputs $port } else { lappend inputs $port }
    }
    set rows [expr {max([llength $inputs], [llength $outputs])}]
    set height [expr {20 * $rows + 20}]
    set lines [list $version "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}" \
        [format "L 4 -60 -20 60 -20 {}"] [format "L 4 -60 %d 60 %d {}" $height $height] \
        [format "L 4 -60 -20 -60 %d {}" $height] [format "L 4 60 -20 60 %d {}" $height]]
    set row 0
    foreach port $inputs {
        set y [expr {20 * $row}]
        lappend lines [format "B 5 -82.5 %.1f -77.5 %.1f {name=%s dir=%s}" [expr {$y - 2.5}] [expr {$y + 2.5}] $port [direction $port $name]]
        lappend lines [format "L 4 -80 %d -60 %d {}" $y $y]
        lappend lines [format "T {%s} -55 %d 0 0 0.2 0.2 {}" $port [expr {$y - 6}]]
        incr row
    }
    set row 0
    foreach port $outputs {
        set y [expr {20 * $row}]
        lappend lines [format "B 5 77.5 %.1f 82.5 %.1f {name=%s dir=out}" [expr {$y - 2.5}] [expr {$y + 2.5}] $port]
        lappend lines [format "L 4 60 %d 80 %d {}" $y $y]
        lappend lines [format "T {%s} 55 %d 0 1 0.2 0.2 {}" $port [expr {$y - 6}]]
        incr row
    }
    lappend lines [format "T {@symname} 0 %d 0 0 0.2 0.2 {hcenter=true}" [expr {$height - 15}]]
    lappend lines [format "T {@name} 0 -35 0 0 0.2 0.2 {hcenter=true}"]
    return [join $lines \n]\n
}

# Pin positions of a symbol written by symbol: inputs down the left side,
# outputs down the right, 20 units apart
proc ::montage::schematic::symbol_pins {ports {cell ""}} {
    set pins {}
    set left 0
    set right 0
    foreach port $ports {
        if {[direction $port $cell] eq "out"} {
            dict set pins $port [list 80 [expr {20 * $right}]]
            incr right
        } else {
            dict set pins $port [list -80 [expr {20 * $left}]]
            incr left
        }
    }
    return $pins
}

# Subcell instances in a row, each pin joined to its net by a label
proc ::montage::schematic::instance_lines {instances ports_of x y} {
    set lines {}
    set column 0
    foreach {name info} $instances {
        lassign $info cell connections
        set place_x [expr {$x + 250 * $column}]
        set place_y [expr {$y + ($cell eq "tbuf" ? 250 : 0)}]
        if {$cell ne "tbuf" || $name eq "XIN"} { incr column }
        lappend lines [format "C {%s.sym} %d %d 0 0 {name=%s}" $cell $place_x $place_y $name]
        dict for {pin offset} [symbol_pins [dict get $ports_of $cell] $cell] {
            lassign $offset dx dy
            lappend lines [format "C {lab_pin.sym} %d %d 0 %d {name=l_%s_%s sig_type=std_logic lab=%s}" \
                [expr {$place_x + $dx}] [expr {$place_y + $dy}] [expr {$dx < 0 ? 0 : 1}] \
                $name $pin [dict get $connections $pin]]
        }
    }
    return $lines
}

# Logic cell instances of the detector on a grid, in netlist order
proc ::montage::schematic::grid_lines {instances ports_of x y {columns 16}} {
    set lines {}
    set index 0
    foreach {name info} $instances {
        lassign $info cell connections
        set place_x [expr {$x + 250 * ($index % $columns)}]
        set place_y [expr {$y + 250 * ($index / $columns)}]
        incr index
        lappend lines [format "C {%s.sym} %d %d 0 0 {name=X%s}" $cell $place_x $place_y $name]
        dict set connections VDD VDD
        dict set connections VSS VSS
        dict for {pin offset} [symbol_pins [dict get $ports_of $cell] $cell] {
            lassign $offset dx dy
            lappend lines [format "C {lab_pin.sym} %d %d 0 %d {name=l_%s_%s sig_type=std_logic lab=%s}" \
                [expr {$place_x + $dx}] [expr {$place_y + $dy}] [expr {$dx < 0 ? 0 : 1}] \
                $name $pin [dict get $connections $pin]]
        }
    }
    return $lines
}

# MIM units in a row, top plate (first pin) on VCTRL, bottom on VSS
proc ::montage::schematic::capacitor_lines {units x y} {
    set lines {}
    for {set k 1} {$k <= [dict get $units count]} {incr k} {
        set place_x [expr {$x + 100 * ($k - 1)}]
        lappend lines [format "C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=C%d\nmodel=cap_cmim\nw=%.2fu\nl=%.2fu\nm=1\nspiceprefix=X\n}" \
            $place_x $y $k [dict get $units w] [dict get $units l]]
        lappend lines [format "C {lab_pin.sym} %d %d 0 0 {name=l_c%d_top sig_type=std_logic lab=VCTRL}" $place_x [expr {$y - 30}] $k]
        lappend lines [format "C {lab_pin.sym} %d %d 0 0 {name=l_c%d_bottom sig_type=std_logic lab=VSS}" $place_x [expr {$y + 30}] $k]
    }
    return $lines
}

proc ::montage::schematic::schematic_text {generator ports body {cell ""}} {
    set lines [list "v {xschem version=3.4.8RC file_version=1.3 $generator}" "G {}" "K {}" "V {}" "S {}" "E {}"]
    lappend lines {*}[port_lines $ports -400 -200 $cell]
    lappend lines {*}$body
    return [join $lines \n]\n
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------
# Writes the schematics and symbols of the drawn cells from the cell file.
proc ::montage::schematic::write_cells {what args} {
    set options [::montage::parse_options "bench $what" {-cell cells/gdc.tcl -out xschem} $args]
    set cell [::montage::cellfile::read [dict get $options -cell]]
    set sizes [dict get $cell sizes]
    set out [dict get $options -out]
    set detector [list wsn [dict get $sizes wsn] wsp [dict get $sizes wsp] ls [dict get $sizes ls]]
    set ports_of [dict create \
        gdc $::montage::cellfile::ports tbuf {A Y VDD VSS} vcdl $::montage::cellfile::line_ports \
        loopcap {VCTRL VSS} cp [::montage::cp::ports] pfd [::montage::pfd::ports]]
    set bodies [dict create \
        gdc [device_lines [dict get $cell devices] 0 -200] \
        tbuf [device_lines [::montage::cellfile::tap_devices] 0 -200] \
        vcdl [concat \
            [instance_lines [::montage::cellfile::line_instances] $ports_of 0 -200] \
            [device_lines [concat [::montage::cellfile::bias_devices $sizes] [::montage::cellfile::decap_devices]] -300 200]] \
        loopcap [capacitor_lines [::montage::loopcap::units \
            [::montage::loopcap::design_capacitance [file join $::montage::root design dll.tcl]] \
            $::montage::loopcap::strip_height] 0 -200] \
        cp [device_lines [::montage::cp::devices] 0 -200]]
    set logic [::montage::pfd::used_cells $detector]
    foreach name $logic {
        dict set ports_of $name [::montage::pfd::cell_ports $name]
        dict set bodies $name [device_lines [::montage::pfd::cell_devices $name $detector] 0 -200]
    }
    dict set bodies pfd [grid_lines [::montage::pfd::instances $detector] $ports_of 0 -200]
    dict set ports_of dll [::montage::dll::ports]
    dict set bodies dll [instance_lines [::montage::dll::instances] $ports_of 0 -200]
    set names [expr {$what eq "cells" ? [concat {gdc tbuf vcdl loopcap cp pfd dll} $logic] : [list $what]}]
    set files {}
    foreach name $names {
        if {![dict exists $bodies $name]} {
            ::montage::fail bench "target '$name' is not built yet; known: gdc, tbuf, vcdl, loopcap, cp, pfd, dll, cells"
        }
        set generator "Generated by montage bench $name from [dict get $options -cell]; do not edit"
        lappend files [file join $out $name.sch] \
            [schematic_text $generator [dict get $ports_of $name] [dict get $bodies $name] $name]
        lappend files [file join $out $name.sym] [symbol $name [dict get $ports_of $name]]
    }
    ::montage::write_files $files
    return "wrote [join [lmap {path text} $files {set path}] {, }]"
}
