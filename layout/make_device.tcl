# Device generator call

# Draw one device with the kit's generator into $out/NAME.gds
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
