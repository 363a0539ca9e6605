# ----------------------------------------------------------------------------
# cellfile.tcl  Gated delay cell netlist and its cell file
# ----------------------------------------------------------------------------
namespace eval ::montage::cellfile {
    variable ports {IN OUT EN VCN VCP VDD VSS}

    # Switch and tap-buffer sizes in um; the sizer chooses the starving pair.
    # The enable switches are twice the input switches, because two of them
    # in series with the starving device at full current would otherwise
    # lengthen the line's least delay at ss_hot past its limit.
    variable fixed {
        wn 0.30  wp 0.60  lsw 0.13  wen 0.60
        tap_wn1 0.20  tap_wp1 0.40  tap_wn2 0.50  tap_wp2 1.00  tap_l 0.13
        wsp_ratio 2.0
        decap_w 2.00  decap_l 2.00
    }

    # Tap wire of layout/vcdl.tcl in F: a Via1 and Via2 pad on OUT and 5.2 um
    # of Metal3 down to the tap buffer. It is the wiring of a tap net of the
    # extracted line (1.837 fF) less that of the gdc output and input and of
    # the tbuf input drawn alone (0.475, 0.532 and 0.422 fF), all at the
    # sizes of cells/gdc.tcl; the sweeps add it at every cell output.
    variable tap_wire 0.41e-15

    # Line ports, and the port order of each xschem netlist
    variable line_ports [concat CLK_REF VCTRL VCP [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {string cat TAP $k}] VDD VSS]
}

# ----------------------------------------------------------------------------
# Devices of one gdc
# ----------------------------------------------------------------------------
# Both stages are gated by an NMOS switch in their pull-downs, under the
# input device, so EN low freezes an edge in the cell as the gated line
# needs. The second stage's switch also makes both edges through the cell
# pass one switch: with a switch in the first stage only, rising edges
# took 152 ps longer than falling ones over the sixteen cells.
proc ::montage::cellfile::devices {sizes} {
    set sn [list w [dict get $sizes wsn] l [dict get $sizes ls]]
    set sp [list w [dict get $sizes wsp] l [dict get $sizes ls]]
    set n  [list w [dict get $sizes wn]  l [dict get $sizes lsw]]
    set p  [list w [dict get $sizes wp]  l [dict get $sizes lsw]]
    set e  [list w [dict get $sizes wen] l [dict get $sizes lsw]]
    return [list \
        MP1S [list model pmos d p1  g VCP s VDD b VDD {*}$sp] \
        MP1  [list model pmos d X   g IN  s p1  b VDD {*}$p] \
        MN1  [list model nmos d X   g IN  s n1e b VSS {*}$n] \
        MN1E [list model nmos d n1e g EN  s n1  b VSS {*}$e] \
        MN1S [list model nmos d n1  g VCN s VSS b VSS {*}$sn] \
        MP2S [list model pmos d p2  g VCP s VDD b VDD {*}$sp] \
        MP2  [list model pmos d OUT g X   s p2  b VDD {*}$p] \
        MN2  [list model nmos d OUT g X   s n2e b VSS {*}$n] \
        MN2E [list model nmos d n2e g EN  s n2  b VSS {*}$e] \
        MN2S [list model nmos d n2  g VCN s VSS b VSS {*}$sn]]
}

# Tap buffer (two inverters) with ports A Y VDD VSS.
proc ::montage::cellfile::tap_devices {} {
    variable fixed
    set l [dict get $fixed tap_l]
    return [list \
        MP1 [list model pmos d M g A s VDD b VDD w [dict get $fixed tap_wp1] l $l] \
        MN1 [list model nmos d M g A s VSS b VSS w [dict get $fixed tap_wn1] l $l] \
        MP2 [list model pmos d Y g M s VDD b VDD w [dict get $fixed tap_wp2] l $l] \
        MN2 [list model nmos d Y g M s VSS b VSS w [dict get $fixed tap_wn2] l $l]]
}

# Bias replica with ports VCTRL VCP VDD VSS: VCN is VCTRL itself, and a
# copy of the starving pair sets VCP so both edges carry the same current.
proc ::montage::cellfile::bias_devices {sizes} {
    set sn [list w [dict get $sizes wsn] l [dict get $sizes ls]]
    set sp [list w [dict get $sizes wsp] l [dict get $sizes ls]]
    return [list \
        MBN [list model nmos d VCP g VCTRL s VSS b VSS {*}$sn] \
        MBP [list model pmos d VCP g VCP   s VDD b VDD {*}$sp]]
}

# Decoupling of VCN (which is VCTRL) to VSS and of VCP to VDD, as MOS gates
proc ::montage::cellfile::decap_devices {} {
    variable fixed
    set size [list w [dict get $fixed decap_w] l [dict get $fixed decap_l]]
    return [list \
        MCN [list model nmos d VSS g VCTRL s VSS b VSS {*}$size] \
        MCP [list model pmos d VDD g VCP   s VDD b VDD {*}$size]]
}

# Instances of the open-loop line: an input stage, a front dummy, sixteen
# cells, an end dummy, and one tap buffer after the front dummy and after
# each cell. Each entry is {cell {port net ...}}.
proc ::montage::cellfile::line_instances {} {
    set instances [list XIN [list tbuf {A CLK_REF Y d0 VDD VDD VSS VSS}]]
    set previous d0
    for {set k 0} {$k <= 17} {incr k} {
        set name [expr {$k == 0 ? "XD0" : ($k == 17 ? "XD17" : "XC$k")}]
        lappend instances $name [list gdc [list IN $previous OUT c$k EN VDD VCN VCTRL VCP VCP VDD VDD VSS VSS]]
        if {$k <= 16} {
            lappend instances XT$k [list tbuf [list A c$k Y TAP$k VDD VDD VSS VSS]]
        }
        set previous c$k
    }
    return $instances
}

proc ::montage::cellfile::full_sizes {wsn ls} {
    variable fixed
    return [dict create wsn $wsn ls $ls \
        wsp [format %.3f [expr {[dict get $fixed wsp_ratio] * $wsn}]] \
        wn [dict get $fixed wn] wp [dict get $fixed wp] lsw [dict get $fixed lsw] wen [dict get $fixed wen]]
}

# ----------------------------------------------------------------------------
# SPICE subcircuits
# ----------------------------------------------------------------------------
proc ::montage::cellfile::subckt {name ports devices kit} {
    set lines [list ".subckt $name [join $ports { }]"]
    foreach {device info} $devices {
        set model [dict get $kit [dict get $info model]]
        lappend lines [format "X%s %s %s %s %s %s w=%.3fu l=%.3fu ng=1 m=1" $device \
            [dict get $info d] [dict get $info g] [dict get $info s] [dict get $info b] \
            $model [dict get $info w] [dict get $info l]]
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# ----------------------------------------------------------------------------
# Cell file
# ----------------------------------------------------------------------------
# A Tcl dict with a comment header; read back without evaluating it.
proc ::montage::cellfile::read {path} {
    if {![file readable $path]} {
        ::montage::fail -cell "cannot read cell file '$path'"
    }
    set body [::montage::uncommented [::montage::read_text $path]]
    if {[catch {dict size $body}]} {
        ::montage::fail -cell "cell file '$path' does not parse as a dict"
    }
    foreach key {cell kit sizes devices} {
        if {![dict exists $body $key]} {
            ::montage::fail -cell "cell file '$path' has no '$key' entry"
        }
    }
    if {[catch {dict size [dict get $body devices]}] || [catch {dict size [dict get $body sizes]}]} {
        ::montage::fail -cell "cell file '$path' has a garbled devices or sizes entry"
    }
    foreach key {wsn wsp ls wn wp lsw wen} {
        if {![dict exists $body sizes $key] || ![string is double -strict [dict get $body sizes $key]]} {
            ::montage::fail -cell "cell file '$path' has no numeric size '$key'"
        }
    }
    dict for {device info} [dict get $body devices] {
        foreach key {model d g s b w l} {
            if {[catch {dict get $info $key}]} {
                ::montage::fail -cell "cell file '$path': device $device has no '$key'"
            }
        }
    }
    return $body
}

proc ::montage::cellfile::format_cell {cell header} {
    set lines [list "# $header" "# Regenerate with the command above; never edit."]
    foreach key {cell kit command td vctrl_low} {
        if {![dict exists $cell $key]} { continue }
        lappend lines [format "%-9s %s" $key [list [dict get $cell $key]]]
    }
    lappend lines "sizes {"
    dict for {key value} [dict get $cell sizes] {
        lappend lines [format "    %-4s %s" $key $value]
    }
    lappend lines "}" "devices {"
    dict for {device info} [dict get $cell devices] {
        lappend lines [format "    %-5s {%s}" $device $info]
    }
    lappend lines "}" "predict {"
    dict for {corner info} [dict get $cell predict] {
        lappend lines [format "    %-8s {%s}" $corner $info]
    }
    lappend lines "}"
    return [join $lines \n]\n
}
