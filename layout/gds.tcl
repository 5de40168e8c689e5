# GDS of a drawn cell
#
# Run as: CELL=name GDS=path magic -dnull -noconsole -rcfile <kit rc> layout/gds.tcl

foreach name {CELL GDS} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "gds.tcl: $name is not set"
        exit 1
    }
}
set mag [file join [file dirname [file normalize [info script]]] $env(CELL)]
if {![file exists $mag.mag]} {
    puts stderr "gds.tcl: no $mag.mag"
    exit 1
}
# Write the view as signoff writes a .mag
load $mag
select top cell
expand
gds write $env(GDS)
puts "gds.tcl: $env(CELL) written to $env(GDS)"
quit -noprompt
