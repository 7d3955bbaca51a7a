# common end of every leaf script: magic's drc on the top cell, then the cell, its
# sub-cells and the gds written in build/layout

proc finish {top {subcells {}}} {
    load $top
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    puts "drc errors: $errors"
    if {$errors > 0} {
        puts [drc listall why]
    }
    save $top
    foreach cell $subcells {
        load $cell
        save $cell
    }
    load $top
    gds write $top.gds
    quit -noprompt
}
