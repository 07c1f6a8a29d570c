# Runs mat::check on sweep cells named in MAT_CELLS and fails unless each
# gets the same drc, lvs and pex status as in the sweep's own sign-off
# report.  Run inside Magic with the sky130A rcfile after make prims.

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[catch {
    package require mat
    drc off
    if {![info exists ::env(MAT_CELLS)] || $::env(MAT_CELLS) eq {}} {
        error "MAT_CELLS names no cell"
    }
    set build [file join $root build]
    mat::setup -build $build -block prims
    addpath [mat::outdir mag]
    set report [file join $build signoff prims report.json]
    set bad 0
    foreach cell $::env(MAT_CELLS) {
        load $cell -silent
        set verdict [mat::check $cell]
        set why [mat::check_agrees $cell $report]
        if {$why ne {}} {
            puts "FAIL $cell: $why"
            incr bad
        } else {
            puts "mat::check agrees with the sweep on $cell: [mat::check_report $cell]"
        }
    }
    finish [expr {$bad ? 1 : 0}]
} err]} {
    puts "checkcell: $err"
    finish 1
}
