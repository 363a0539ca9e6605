# ----------------------------------------------------------------------------
# kit.tcl  Process kits known to the tool
# ----------------------------------------------------------------------------
namespace eval ::montage::kit {
    # Corners as the specification names them; MIM scale from cornerCAP.lib.
    # The sizer keeps W and L on 10 nm, a multiple of the 5 nm grid, because
    # the kit's device generator centres a device on its origin and the line
    # generator draws its bias devices from those sizes as they are.
    variable table {
        ihp-sg13g2 {
            folder   ihp-sg13g2
            vdd      1.2
            grid     0.005
            size_grid 0.010
            vctrl_low 0.40
            lmin     0.13   lmax 10.0
            wmin     0.15   wmax 10.0
            nmos     sg13_lv_nmos
            pmos     sg13_lv_pmos
            mos_lib  cornerMOSlv.lib
            cap_lib  cornerCAP.lib
            mim_scale {typ 1.0 wcs 1.1 bcs 0.9}
            corners {
                tt      {process tt vdd 1.20 temp 27 cap typ}
                ss_hot  {process ss vdd 1.08 temp 85 cap wcs}
                ss_cold {process ss vdd 1.08 temp 0  cap wcs}
                ff_cold {process ff vdd 1.32 temp 0  cap bcs}
                ff_hot  {process ff vdd 1.32 temp 85 cap bcs}
            }
        }
    }
}

# The kit must be in the table and installed under PDK_ROOT.
proc ::montage::kit::get {name} {
    variable table
    if {![dict exists $table $name]} {
        ::montage::fail -kit "kit '$name' is not known; known kits: [join [dict keys $table] {, }]"
    }
    set kit [dict get $table $name]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        ::montage::fail -kit "PDK_ROOT is not set, so kit '$name' cannot be found"
    }
    set models [file join $::env(PDK_ROOT) [dict get $kit folder] libs.tech ngspice models]
    if {![file isdirectory $models]} {
        ::montage::fail -kit "kit '$name' is not installed on this machine (no $models)"
    }
    dict set kit name $name
    dict set kit models $models
    dict set kit osdi [file join $::env(PDK_ROOT) [dict get $kit folder] libs.tech ngspice osdi]
    return $kit
}

proc ::montage::kit::corners {kit} {
    return [dict get $kit corners]
}

# Snap a length in um to the kit's grid, within its limits.
proc ::montage::kit::snap {kit value kind} {
    set grid [dict get $kit grid]
    set snapped [expr {round($value / $grid) * $grid}]
    set low [dict get $kit ${kind}min]
    set high [dict get $kit ${kind}max]
    if {$snapped < $low} { set snapped $low }
    if {$snapped > $high} { set snapped $high }
    return [format %.3f $snapped]
}
