gds read $env(SARAIL_GDS)
load $env(SARAIL_CELL)
select top cell

# PORT ORDER AND KIND
# Magic's commands report a failure on the console and still return TCL_OK, so catch never fires.
# Ask for each port's index instead, which comes back empty when no port label has the name.
set missing {}
set index 1
foreach line [split [string trim $env(SARAIL_PORTS)] "\n"] {
    lassign $line name class use shape
    if {[port $name index] eq ""} {
        lappend missing $name
        continue
    }
    port $name index $index
    port $name class $class
    port $name use $use
    if {$shape ne "" && $shape ne "-"} {
        port $name shape $shape
    }
    incr index
}
if {[llength $missing] > 0} {
    puts stderr "sarail: no port label for [join $missing {, }]"
    exit 1
}

# ABSTRACT
property LEFclass CORE
property LEFsite unithd
property LEFsymmetry "X Y"
lef write $env(SARAIL_LEF)
quit -noprompt
