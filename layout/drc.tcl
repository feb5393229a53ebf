gds read dco_core.gds
load dco_core
select top cell
drc style drc(full)
drc check
drc catchup
set count [drc list count total]
foreach {why boxes} [drc listall why] { puts "DRC [llength $boxes] x $why" }
puts "DRC total $count"
set out [open drc.count w]
puts $out $count
close $out
quit -noprompt
