# The LDO schematic at tt and -40 C, outside the nine corners, where its bias once had a
# second stable state with no current in it

namespace import -force ::tcltest::test
source [file join $root tools spicerun.tcl]

set startpoint_vins {1.6 1.95}

proc startpoint_run {root} {
    set work [mat::outdir startpoint]
    set ldo [file join $root build ldo ldo.spice]
    set folders [dict create]
    set runs {}
    foreach vin $::startpoint_vins {
        set corner [dict create name tt_cold process tt vdd $vin temp -40]
        foreach {bench load} {dc 0 dc 5m loop 0 startup 0} {
            set deck [file join $root build ldo tb $bench.spice]
            set header [spicerun::header $corner [dict create iload $load]]
            set folder [spicerun::prepare [file join $work $bench-$vin-$load] \
                $header [list {*}[spicerun::ibias_source $root $deck] $ldo] $deck]
            dict set folders $vin $bench $load $folder
            lappend runs $folder
        }
    }
    spicerun::run $runs
    return $folders
}

if {[catch {startpoint_run $root} startpoint_folders]} {
    set startpoint_failure $startpoint_folders
} else {
    set startpoint_failure {}
}

proc startpoint_figure {vin bench load name} {
    if {$::startpoint_failure ne {}} {
        error "the benches did not run: $::startpoint_failure"
    }
    set figures [spicerun::figures [dict get $::startpoint_folders $vin $bench $load]]
    if {![dict exists $figures $name]} {
        return {}
    }
    return [dict get $figures $name]
}

# Points where a figure is missing or outside its bounds
proc startpoint_misses {bench load name low high} {
    set misses {}
    foreach vin $::startpoint_vins {
        set value [startpoint_figure $vin $bench $load $name]
        if {$value eq {} || $value < $low || $value > $high} {
            lappend misses "VIN $vin V, load $load: $name '$value'"
        }
    }
    return $misses
}

# The operating point is solved without a nodeset, so a bias stuck without current
# shows as VOUT far from 1.2 V
test startpoint-dc {the dc bench finds VOUT within 3 % of 1.2 V at both VIN ends and loads} -body {
    concat [startpoint_misses dc 0 vout_v 1.164 1.236] [startpoint_misses dc 5m vout_v 1.164 1.236]
} -result {}

test startpoint-loop {the loop bench finds a crossover with 45 degrees at zero load at both VIN ends} -body {
    startpoint_misses loop 0 pm_deg 45 180
} -result {}

# The start-up bench prints a settle time only for an output that ends within 3 % of
# 1.2 V and holds still, so each load of each run must print one
proc startpoint_settled {vin} {
    if {$::startpoint_failure ne {}} {
        error "the benches did not run: $::startpoint_failure"
    }
    set run [spicerun::finished [dict get $::startpoint_folders $vin startup 0]]
    regexp -all -line {^settle_us = [0-9.eE+-]+$} $run
}

test startpoint-ramp {a VIN ramp from 0 V ends regulated at both VIN ends and loads} -body {
    lmap vin $::startpoint_vins {startpoint_settled $vin}
} -result {2 2}
