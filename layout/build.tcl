if {[catch {source [file join [file dirname [file normalize [info script]]] rovane_core.tcl]} message]} {
    puts stderr "rovane_core: $message"
    exit 1
}
load rovane_core
gds write rovane_core.gds
exit 0
