# The one place the version of CLASH lives.
package ifneeded clash 0.1.0 [list source [file join $dir clash.tcl]]
