# Generates each distinct unit device of fukrel_core with the kit's Magic
# device generators and writes it as GDS into build/devices/.
#
# Run from the repository's root (the Makefile does):
#   magic -dnull -noconsole -rcfile $MAGICRC layout/devices.tcl < /dev/null
#
# Every size comes from sizing/fukrel_core.toml; nothing is fixed here but the
# generator options (no guard ring on the matched units, which the placer rings,
# gate contacts on one side only).

set root [file normalize [file join [file dirname [info script]] ..]]
set sizing [file join $root sizing fukrel_core.toml]
set out [file join $root build devices]
file mkdir $out
# stale units must not survive a failed run
foreach old [glob -nocomplain -directory $out fukrel_*.gds] { file delete $old }

# A small reader for the flat TOML that the sizing file uses:
# [section] headers, key = number or "string", comments after '#'.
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
    global toml
    if {![dict exists $toml $section $key]} {
        error "sizing/fukrel_core.toml lacks \[$section\] $key"
    }
    return [dict get $toml $section $key]
}

# Writes one generated device as a cell of its own into build/devices/NAME.gds.
proc make_device {name model params} {
    global out
    if {[info commands sky130::${model}_draw] eq ""} {
        error "the kit has no generator for $model"
    }
    load $name -silent
    box values 0 0 0 0
    set p [dict merge [sky130::${model}_defaults] $params]
    sky130::${model}_draw $p
    select top cell
    gds write [file join $out $name.gds]
    puts "DEVICE $name $model $params"
}

# Shared options of the units: one contact row on the gate, at the top; full
# source/drain contacts up to metal 1.
set unit_opts {guard 0 botc 0 topc 1 full_metal 1}

# Matched NMOS unit (MN1, MN2, MA and their dummies): one finger.
make_device fukrel_nunit [size nmos_unit model] \
    [dict merge $unit_opts [list w [size nmos_unit w] l [size nmos_unit l] nf 1]]

# Matched PMOS unit (MP1, MP2, MP3 and their dummies).
make_device fukrel_punit [size pmos_unit model] \
    [dict merge $unit_opts [list w [size pmos_unit w] l [size pmos_unit l] nf 1]]

# Series unit (MS1, MS2 and their dummies).
make_device fukrel_sunit [size series_unit model] \
    [dict merge $unit_opts [list w [size series_unit w] l [size series_unit l] nf 1]]

# Compensation capacitor unit (each of MC_*).
make_device fukrel_mcunit [size compensation model] \
    [dict merge $unit_opts [list w [size compensation w] l [size compensation l] nf 1]]

# Start-up pull-up (each of MPU1, MPU2); it sits in the PMOS n-well.
make_device fukrel_mpu [size startup_pullup model] \
    [dict merge $unit_opts [list w [size startup_pullup w] l [size startup_pullup l] nf 1]]

# Start-up cut-off MNC: nf fingers of w/nf each, in the generator's own p-tap ring.
set nf [size startup_cutoff nf]
make_device fukrel_mnc [size startup_cutoff model] \
    [list w [expr {double([size startup_cutoff w]) / $nf}] l [size startup_cutoff l] nf $nf \
         guard 1 botc 0 topc 1 full_metal 1]

# Thick-oxide start-up device MSU, in the generator's own (MV) p-tap ring.
make_device fukrel_msu [size startup model] \
    [list w [size startup w] l [size startup l] nf 1 guard 1 full_metal 1]

# Resistor: segments plus dummies side by side, in the generator's p-tap ring.
make_device fukrel_res [size resistor model] \
    [list w [size resistor w] l [size resistor l] \
         nx [expr {[size resistor segments] + [size resistor dummies]}] guard 1]

} problem]} {
    puts stderr "devices.tcl: $problem"
    exit 1
}
quit -noprompt
