# mat::check: one-cell sign-off of a drawn cell from inside Magic

namespace eval mat::check {
    variable only drc,lvs,pex
}

# Sign off one cell with the project's own checks and return the verdict line
proc mat::check {cell} {
    set cmd mat::check

    # Everything is checked before any file is written
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cell]} {
        error "$cmd: '$cell' is not a cell name of letters, digits and _"
    }
    if {[cellname list exists $cell] in {0 {}}} {
        error "$cmd: Magic has no cell named $cell"
    }
    lassign [check::folder $cell] root rel
    set view [file join [outdir spice] $cell.spice]
    if {![file isfile $view]} {
        error "$cmd: cell $cell has no SPICE view, looked for $view"
    }
    if {[check::program signoff] eq {}} {
        error "$cmd: signoff is not on PATH, so $cell cannot be checked"
    }

    # Layout and schematic of the cell in its own check folder
    set dir [file join $root $rel]
    file delete -force $dir
    file mkdir $dir
    file copy -force $view [file join $dir $cell.spice]
    check::write_gds $cell [file join $dir $cell.gds]

    set config [file join $rel check_$cell.toml]
    set f [open [file join $root $config] w]
    puts $f "kind = \"analog\""
    puts $f "kit = \"sky130\""
    puts $f {[library]}
    puts $f "cells = \[\"$cell\"\]"
    puts $f "layout = \"$rel/$cell.gds\""
    puts $f "schematic = \"$rel/$cell.spice\""
    close $f

    # A report left by an earlier run must never be read as this one's
    file delete [file join [check::run_folder $root $cell] report.json]

    set output [check::run $root $config]
    set f [open [file join $dir signoff.txt] w]
    puts -nonewline $f $output
    close $f

    set verdict {}
    foreach line [split $output \n] {
        if {[string match "SIGNOFF *" $line]} {
            set verdict $line
        }
    }
    if {$verdict eq {}} {
        error "$cmd: signoff gave no verdict line for $cell, see [file join $dir signoff.txt]"
    }
    return $verdict
}

# The status of each check in the last mat::check run of a cell, such as
# {drc pass lvs fail pex pass}
proc mat::check_report {cell} {
    set cmd mat::check_report
    set root [file dirname $mat::home]
    set path [file join [check::run_folder $root $cell] report.json]
    if {![file isfile $path]} {
        error "$cmd: $cell has no sign-off report, looked for $path"
    }

    set report [check::read_json $cmd $path]
    if {[catch {dict get $report name} name] || $name ne "check_$cell"} {
        error "$cmd: $path is not the report of check_$cell"
    }
    if {[catch {dict get $report checks} checks] || [catch {dict size $checks} n] || $n == 0} {
        error "$cmd: $path holds no checks"
    }
    set status [dict create]
    dict for {check entry} $checks {
        if {[catch {dict get $entry status} value]} {
            error "$cmd: $path gives no status for $check"
        }
        dict set status $check $value
    }
    return $status
}

# Why the drc, lvs and pex items of a cell in a whole sign-off report
# differ from its last mat::check run, or {} when they agree
proc mat::check_agrees {cell report_path} {
    set cmd mat::check_agrees
    set own [check_report $cell]
    set report [check::read_json $cmd $report_path]
    set differ {}
    foreach check [split $check::only ,] {
        if {![dict exists $own $check]} {
            error "$cmd: the check of $cell gives no $check status"
        }
        if {[catch {dict get $report checks $check items} items]} {
            error "$cmd: $report_path has no $check items"
        }
        set found {}
        foreach item $items {
            if {[catch {dict get $item name} name] || [catch {dict get $item status} status]} {
                error "$cmd: $report_path has a $check item without a name or status"
            }
            if {$name eq $cell} {
                lappend found $status
            }
        }
        if {[llength $found] != 1} {
            error "$cmd: $report_path has [llength $found] $check items of $cell"
        }
        if {[lindex $found 0] ne [dict get $own $check]} {
            lappend differ "$check is [lindex $found 0] in $report_path and [dict get $own $check] in mat::check"
        }
    }
    return [join $differ {, }]
}

# tcllib's parser reads the first value and ignores whatever follows, so a
# report must be exactly one object
proc mat::check::read_json {cmd path} {
    package require json
    set text [string trim [mat::read_text $path]]
    if {[string index $text 0] ne "\{" || [string index $text end] ne "\}"
            || [catch {::json::json2dict $text} report]} {
        error "$cmd: $path is not a JSON report"
    }
    return $report
}

# Project root and the cell's check folder relative to it.  signoff reads
# every path of a configuration from the root, so the folder must lie in it.
proc mat::check::folder {cell} {
    set root [file normalize [file dirname $mat::home]]
    set dir [file normalize [file join $mat::build check $cell]]
    set rootparts [file split $root]
    set n [llength $rootparts]
    set dirparts [file split $dir]
    if {[lrange $dirparts 0 [expr {$n - 1}]] ne $rootparts || [llength $dirparts] <= $n} {
        error "mat::check: the check folder $dir lies outside the project root $root, where signoff reads its configuration"
    }
    return [list $root [file join {*}[lrange $dirparts $n end]]]
}

# signoff names a run after its configuration file
proc mat::check::run_folder {root cell} {
    return [file join $root build signoff check_$cell]
}

# Full path of a program on PATH, or {} when there is none.  Tcl's own
# auto_execok keeps its answers, so it would miss a PATH changed since.
proc mat::check::program {name} {
    if {![info exists ::env(PATH)]} {
        return {}
    }
    foreach dir [split $::env(PATH) :] {
        if {$dir eq {}} continue
        set path [file join $dir $name]
        if {[file isfile $path] && [file executable $path]} {
            return $path
        }
    }
    return {}
}

# GDS of a cell, with the designer's own cell and box put back afterwards
proc mat::check::write_gds {cell path} {
    set previous [cellname list self]
    set box [box values]
    load $cell -silent
    try {
        gds write $path
    } finally {
        load $previous -silent
        box values {*}$box
    }
    if {![file isfile $path]} {
        error "mat::check: Magic wrote no GDS of $cell to $path"
    }
}

# Run signoff from the project root, printing its lines as they come.
# signoff exits 1 on a failing verdict, which is a result and not an error
# here, so only a run that cannot start or is killed raises one.
proc mat::check::run {root config} {
    variable only
    set here [pwd]
    cd $root
    try {
        set chan [open |[list signoff run $config --only $only 2>@1] r]
        set output {}
        while {[gets $chan line] >= 0} {
            puts $line
            flush stdout
            append output $line \n
        }
        if {[catch {close $chan} err options]} {
            if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
                error "mat::check: signoff did not finish: $err"
            }
        }
    } finally {
        cd $here
    }
    return $output
}
