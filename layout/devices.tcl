# fukrel_core unit devices

set root [file normalize [file join [file dirname [info script]] ..]]

# Take the sizing and the output folder from the environment
# Magic's batch mode passes no arguments to a script, so FUKREL_SIZING and
# FUKREL_DEVICES stand in for them.
set sizing [file join $root sizing fukrel_iref.toml]
if {[info exists ::env(FUKREL_SIZING)] && $::env(FUKREL_SIZING) ne ""} {
    set sizing [file normalize $::env(FUKREL_SIZING)]
}
set out [file join $root build devices]
if {[info exists ::env(FUKREL_DEVICES)] && $::env(FUKREL_DEVICES) ne ""} {
    set out [file normalize $::env(FUKREL_DEVICES)]
}
file mkdir $out

# Delete old units first, so that a failed run cannot leave a stale one behind.
foreach old [glob -nocomplain -directory $out fukrel_*.gds] { file delete $old }

# Flat TOML reader
proc read_toml {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    set result [dict create]
    set section ""
    foreach line [split $text "\n"] {
        regsub {#.*$} $line {} line
        set line [string trim $line]
        if {$line eq ""} continue
        if {[regexp {^\[([^\]]+)\]$} $line -> name]} {
            set section [string trim $name]
            continue
        }
        if {[regexp {^([A-Za-z0-9_.-]+)\s*=\s*(.*)$} $line -> key value]} {
            set value [string trim $value]
            regexp {^"(.*)"$} $value -> value
            dict set result $section $key $value
        }
    }
    return $result
}

if {[catch {
set toml [read_toml $sizing]
proc size {section key} {
    global toml sizing
    if {![dict exists $toml $section $key]} {
        error "$sizing lacks \[$section\] $key"
    }
    return [dict get $toml $section $key]
}

source [file join $root layout make_device.tcl]

# Leave the guard ring off the matched units because the placer draws the
# rings. Gate contacts go on top only.
set unit_opts {guard 0 botc 0 topc 1 full_metal 1}

# Matched NMOS unit
make_device fukrel_nunit [size nmos_unit model] \
    [dict merge $unit_opts [list w [size nmos_unit w] l [size nmos_unit l] nf 1]]

# Amplifier unit
# A sizing without [ma_unit] draws MA from the pair's unit.
set ma nmos_unit
if {[dict exists $toml ma_unit]} {
    set ma ma_unit
}
make_device fukrel_maunit [size $ma model] \
    [dict merge $unit_opts [list w [size $ma w] l [size $ma l] nf 1]]

# Matched PMOS unit
make_device fukrel_punit [size pmos_unit model] \
    [dict merge $unit_opts [list w [size pmos_unit w] l [size pmos_unit l] nf 1]]

# Series unit
make_device fukrel_sunit [size series_unit model] \
    [dict merge $unit_opts [list w [size series_unit w] l [size series_unit l] nf 1]]

# Compensation capacitor unit
make_device fukrel_mcunit [size compensation model] \
    [dict merge $unit_opts [list w [size compensation w] l [size compensation l] nf 1]]

# Start-up pull-up
make_device fukrel_mpu [size startup_pullup model] \
    [dict merge $unit_opts [list w [size startup_pullup w] l [size startup_pullup l] nf 1]]

# Start-up cut-off
# The sizing file gives the total width, so each of the nf fingers gets w/nf.
set nf [size startup_cutoff nf]
make_device fukrel_mnc [size startup_cutoff model] \
    [list w [expr {double([size startup_cutoff w]) / $nf}] l [size startup_cutoff l] nf $nf \
         guard 1 botc 0 topc 1 full_metal 1]

# Thick-oxide start-up device
make_device fukrel_msu [size startup model] \
    [list w [size startup w] l [size startup l] nf 1 guard 1 full_metal 1]

# Resistor segments and dummies
make_device fukrel_res [size resistor model] \
    [list w [size resistor w] l [size resistor l] \
         nx [expr {[size resistor segments] + [size resistor dummies]}] guard 1]

} problem]} {
    puts stderr "devices.tcl: $problem"
    exit 1
}
quit -noprompt
