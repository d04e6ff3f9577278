# fukrel_geometry devices

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build geometry_cell devices]
file mkdir $out

# Delete old devices first, so that a failed run cannot leave a stale one behind.
foreach old [glob -nocomplain -directory $out *.gds] { file delete $old }

# List the devices of fukrel/testcell.py with Python
set python python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}
set listing {
import sys
sys.path.insert(0, sys.argv[1])
from fukrel.testcell import devices
for name, candidate in devices():
    print(name, candidate.device, repr(candidate.l), repr(candidate.finger_width), candidate.nf,
          repr(candidate.extension), candidate.drains)
}

if {[catch {
set rows [split [string trim [exec $python -c $listing $root]] "\n"]
if {[llength $rows] == 0} {
    error "fukrel.testcell lists no device"
}

source [file join $root layout make_device.tcl]

# Draw every device of the test cell
# A split device is drawn as one finger, which the placer repeats nf times
# with a gap, because the extension would not fit between the fingers of the
# generator's own split option (doverlap 0).
foreach row $rows {
    lassign $row name device l width nf extension drains
    set fingers [expr {$drains eq "split" ? 1 : $nf}]
    set cell fukrel_geo_[string tolower $name]
    make_device $cell sky130_fd_pr__$device \
        [list w $width l $l nf $fingers guard 0 topc 1 botc 0 full_metal 1]
}
puts "DEVICES [llength $rows]"

} problem]} {
    puts stderr "geometry_devices.tcl: $problem"
    exit 1
}
quit -noprompt
