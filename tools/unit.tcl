# Runs the tcltest files in tests/cases inside Magic.  A failure listed in
# tests/cases/misses.txt is reported but does not fail the run.  MAT_TESTS
# may name some of the files and MAT_BUILD another build folder, for a
# private run while working.

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[catch {
    package require tcltest
    package require mat
    drc off
    set build [file join $root build]
    if {[info exists ::env(MAT_BUILD)] && $::env(MAT_BUILD) ne {}} {
        set build [file normalize $::env(MAT_BUILD)]
    }
    set work [file join $build unit]
    file delete -force $work
    file mkdir $work
    mat::setup -build $work -block unit

    # Listed misses: a test name and its reason on each line
    set misses [dict create]
    set f [open [file join $root tests cases misses.txt]]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
            error "misses.txt: cannot read '$line'"
        }
        dict set misses $name $reason
    }
    close $f

    set log [file join $work tcltest.out]
    tcltest::configure -verbose {pass error} -outfile $log -errfile $log
    set passed 0
    set failed 0
    set names {}
    set files [lsort [glob -directory [file join $root tests cases] *.test]]
    if {[info exists ::env(MAT_TESTS)] && $::env(MAT_TESTS) ne {}} {
        set files {}
        foreach name $::env(MAT_TESTS) {
            set path [file join $root tests cases $name]
            if {![file readable $path]} {
                error "MAT_TESTS names $name, which tests/cases does not hold"
            }
            lappend files $path
        }
    }
    foreach file $files {
        source $file
    }
    set passed $tcltest::numTests(Passed)
    set failed $tcltest::numTests(Failed)
    tcltest::cleanupTests
    set f [open $log]
    set text [read $f]
    close $f
    # A failure report opens with the name and description and closes with
    # the name alone, so only the closing lines are counted
    set failures [regexp -all -inline -line {^==== (\S+) FAILED$} $text]
    if {[llength $failures] / 2 != $failed} {
        puts "tcltest counted $failed failures, but its log reports [expr {[llength $failures] / 2}]"
        finish 1
    }
    set fails {}
    foreach {all name} $failures {
        if {$name ni $fails} {
            lappend fails $name
        }
    }
    set unlisted {}
    foreach name $fails {
        if {[dict exists $misses $name]} {
            puts "listed miss: $name ([dict get $misses $name])"
        } else {
            lappend unlisted $name
        }
    }
    dict for {name reason} $misses {
        if {$name ni $fails && !([info exists ::env(MAT_TESTS)] && $::env(MAT_TESTS) ne {})} {
            puts "listed miss now passes, remove it from misses.txt: $name"
        }
    }
    foreach name $unlisted {
        puts "FAILED: $name"
    }
    if {[llength $unlisted]} {
        puts $text
    }
    if {$passed + $failed == 0} {
        puts "no test ran"
        finish 1
    }
    puts "$passed passed, $failed failed"
    finish [expr {[llength $unlisted] ? 1 : 0}]
} err]} {
    puts "unit: $err"
    puts $::errorInfo
    finish 1
}
