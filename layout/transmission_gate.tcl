lappend auto_path [file join [file dirname [info script]] .. lib]
package require matched

# The lvt devices keep the gate on down to 1.62 V at -40 C, where the regular
# ones turn off near mid-rail.
matched::transmission_gate -name transmission_gate -flavour lvt -width 2.5 -length 0.35 -fingers 4
