gds read $env(SARAIL_GDS)
load $env(SARAIL_CELL)
select top cell

# PORT ORDER AND KIND
set index 1
foreach line [split [string trim $env(SARAIL_PORTS)] "\n"] {
    lassign $line name class use shape
    select clear
    if {[catch {findlabel $name} message]} {
        puts stderr "sarail: no label $name in $env(SARAIL_CELL): $message"
        exit 1
    }
    port $name index $index
    port $name class $class
    port $name use $use
    if {$shape ne "" && $shape ne "-"} {
        port $name shape $shape
    }
    incr index
}

# ABSTRACT
property LEFclass CORE
property LEFsite unithd
property LEFsymmetry "X Y"
lef write $env(SARAIL_LEF)
quit -noprompt
