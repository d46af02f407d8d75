# ============================================================================
# pkgIndex.tcl    package index of the measurement library
# ============================================================================

package ifneeded meas::raw    1.0 [list source [file join $dir raw.tcl]]
package ifneeded meas::signal 1.0 [list source [file join $dir signal.tcl]]
package ifneeded meas::figures 1.0 [list source [file join $dir figures.tcl]]
package ifneeded meas::logic   1.0 [list source [file join $dir logic.tcl]]
