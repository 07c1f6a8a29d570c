# Runs the tcltest files in tests/cases inside Magic.  A failure listed in
# tests/cases/misses.txt is reported but does not fail the run.

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[catch {
    package require tcltest
    package require mat
    drc off
    set work [file join $root build unit]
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
    foreach file [lsort [glob -directory [file join $root tests cases] *.test]] {
        source $file
    }
    set passed $tcltest::numTests(Passed)
    set failed $tcltest::numTests(Failed)
    tcltest::cleanupTests
    set f [open $log]
    set text [read $f]
    close $f
    set failures [regexp -all -inline -line {^==== (\S+) .*FAILED$} $text]
    set fails {}
    foreach {all name} $failures {
        lappend fails $name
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
        if {$name ni $fails} {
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
