# Fails unless the cells a configuration lists are exactly the cells the sweep drew.

proc config_cells {path} {
    if {![file readable $path]} {
        error "cellcheck: cannot read $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    if {![regexp {(?:^|\n)cells\s*=\s*\[([^\]]*)\]} $text -> body]} {
        error "cellcheck: $path has no cells = \[...\] list"
    }
    set cells {}
    foreach item [split $body ,] {
        set item [string trim $item]
        if {$item eq {}} continue
        if {![regexp {^"([A-Za-z0-9_]+)"$} $item -> name]} {
            error "cellcheck: $path: cannot read the cell entry '$item'"
        }
        lappend cells $name
    }
    if {[llength $cells] == 0} {
        error "cellcheck: $path lists no cells"
    }
    return $cells
}

proc drawn_cells {path} {
    if {![file readable $path]} {
        error "cellcheck: cannot read $path"
    }
    set f [open $path]
    set cells {}
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line ne {}} {
            lappend cells $line
        }
    }
    close $f
    return $cells
}

proc compare {listed drawn} {
    set problems {}
    foreach c [lsort -unique $listed] {
        if {$c ni $drawn} {
            lappend problems "listed but not drawn: $c"
        }
    }
    foreach c [lsort -unique $drawn] {
        if {$c ni $listed} {
            lappend problems "drawn but not listed: $c"
        }
    }
    if {[llength $listed] != [llength [lsort -unique $listed]]} {
        lappend problems "a cell is listed twice"
    }
    return $problems
}

if {[info exists argv0] && [file tail $argv0] eq "cellcheck.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/cellcheck.tcl CONFIG CELLS_FILE"
        exit 2
    }
    if {[catch {
        set problems [compare [config_cells [lindex $argv 0]] [drawn_cells [lindex $argv 1]]]
    } err]} {
        puts stderr $err
        exit 1
    }
    foreach p $problems {
        puts stderr "cellcheck: $p"
    }
    if {[llength $problems]} {
        exit 1
    }
    puts "cellcheck: [llength [drawn_cells [lindex $argv 1]]] cells listed and drawn"
}
