# prints one number from an ORFS metrics file, or fails
lassign $argv file key
set channel [open $file]
set text [read $channel]
close $channel
if {![regexp "\"$key\": *(-?\[0-9.eE+-\]+)" $text -> value] || ![string is double -strict $value]} {
    puts stderr "no $key in $file"
    exit 1
}
puts $value
