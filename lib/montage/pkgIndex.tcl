# ----------------------------------------------------------------------------
# pkgIndex.tcl  Package index of montage
# ----------------------------------------------------------------------------
package ifneeded montage 0.1 [list source [file join $dir montage.tcl]]
