namespace eval kiesel {}

proc kiesel::device_model {type} {
    return [dict get {n sky130_fd_pr__nfet_g5v0d10v5 p sky130_fd_pr__pfet_g5v0d10v5} $type]
}

# DEVICE LINE
proc kiesel::mos_line {name drain gate source body type width_nm length_nm} {
    set width [format %g [expr {$width_nm / 1000.0}]]
    set length [format %g [expr {$length_nm / 1000.0}]]
    return "X$name $drain $gate $source $body [device_model $type] W=$width L=$length"
}

# Subcircuits are written from the parameters, never read back from the
# drawing, so that LVS compares two independent descriptions.
proc kiesel::write_subckt {folder name ports lines} {
    file mkdir $folder
    set path [file join $folder $name.spice]
    set channel [open $path w]
    puts $channel "* $name, written by the kiesel library from its parameters"
    puts $channel ".subckt $name [join $ports]"
    foreach line $lines {
        puts $channel $line
    }
    puts $channel ".ends $name"
    close $channel
    return $path
}
