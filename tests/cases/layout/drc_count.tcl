# Run as: magic -dnull -noconsole -rcfile <kit magicrc> drc_count.tcl <gds> <cell>
set gds [lindex $argv end-1]
set cell [lindex $argv end]

gds read $gds
load $cell
select top cell
drc style drc(full)
drc check
drc catchup

foreach {why boxes} [drc listall why] {
    puts "rule: $why: [llength $boxes]"
}
puts "errors: [drc list count total]"
quit -noprompt
