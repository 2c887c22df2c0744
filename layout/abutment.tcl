drc off
gds read build/layout/column.gds
drc euclidean on
drc style drc(full)
set pitch 4.4
set failed 0

foreach count {2 3} {
    cellname create tile$count
    load tile$count
    for {set i 0} {$i < $count} {incr i} {
        getcell column child 0 0 parent [format %.3fum [expr {$i * $pitch}]] 0
    }
    select top cell
    expand

    # markers lie beside their shapes, so the check reaches past the tile
    box grow center 10um
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        puts "tile$count: [llength $boxes] x $why"
        incr errors [llength $boxes]
    }
    puts "tile$count: $errors DRC errors"
    if {$errors > 0} {
        set failed 1
    }
}

if {$failed} {
    exit 1
}
quit -noprompt
