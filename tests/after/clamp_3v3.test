# The engine's predictions for clamp_3v3 against the benches on its extracted
# block, after `signoff run signoff/clamp_3v3.toml`, from its values and netlist.
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require clampsize
source [file join [file dirname [file normalize [info script]]] helpers.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

set block clamp_3v3
set vdd 3.3
set clamp_device {sky130_fd_pr__nfet_g5v0d10v5 .*\mw=20\M.*\ml=0\.5\M}
set prefix clamp_3v3-
source [file join $root tests after single.tcl]

cleanupTests
