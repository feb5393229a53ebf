if {[catch {source [file dirname [info script]]/dco_core.tcl} message]} {
    puts stderr "dco_core.tcl: $message"
    exit 1
}
writeall force
gds write dco_core.gds
quit -noprompt
