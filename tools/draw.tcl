# Draws every case of the sweep files named in MAT_CASES and writes each
# cell's GDS.  Run inside Magic with the sky130A rcfile; exits non-zero
# when a case fails to draw or breaks a sweep assertion.  MAT_BUILD names
# another build folder, for a private run beside the main one.

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[catch {
    package require mat
    drc off
    set build [file join $root build]
    if {[info exists ::env(MAT_BUILD)] && $::env(MAT_BUILD) ne {}} {
        set build [file normalize $::env(MAT_BUILD)]
    }
    mat::setup -build $build -block prims
    set gdsdir [mat::outdir gds]
    set failures {}
    set drawn {}
    set times [open [file join [mat::outdir {}] draw_times.txt] a]

    # One sweep case: draw, check the centroids, write the GDS
    proc case {command args} {
        global gdsdir failures drawn times
        set at [lsearch -exact $args -name]
        if {$at < 0} {
            error "case $command: no -name"
        }
        set name [lindex $args [expr {$at + 1}]]
        set t0 [::tcl::clock::microseconds]
        if {[catch {set result [$command {*}$args]} err]} {
            lappend failures "$name: $err"
            puts "FAIL $name: $err"
            return
        }
        set ms [expr {([::tcl::clock::microseconds] - $t0) / 1000.0}]
        set bad [mat::centroid_mismatch $result]
        if {$bad ne {}} {
            lappend failures "$name: $bad"
            puts "FAIL $name: $bad"
        }
        load $name -silent
        gds write [file join $gdsdir $name.gds]
        set f [open [file join [mat::outdir results] $name.dict] w]
        puts $f $result
        close $f
        lappend drawn $name
        puts $times [format "%s %.1f ms" $name $ms]
        puts [format "drew %s in %.1f ms" $name $ms]
        return $result
    }

    foreach file $::env(MAT_CASES) {
        source $file
    }
    close $times
    set f [open [file join [mat::outdir {}] cells.txt] a]
    puts $f [join $drawn \n]
    close $f
    if {[llength $failures]} {
        puts "[llength $failures] sweep case(s) failed"
        finish 1
    }
} err]} {
    puts "draw: $err"
    puts $::errorInfo
    finish 1
}
finish 0
