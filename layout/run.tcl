if {[catch {source [file join [file dirname [info script]] ladder_core.tcl]} message]} {
    puts stderr "ladder_core.tcl: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
