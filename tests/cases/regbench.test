# Unit tests of the reg and dropout benches on stand-in LDOs with known figures

namespace import -force ::tcltest::test
source [file join $root tools spicerun.tcl]

# Stand-in LDO
# VOUT is 2.4 VREF less {ohms} times the load current plus {slope} times VIN above 1.8 V,
# and never above VIN less {drop}. The divider is a plain 480 kohm.
set regbench_standin {* Stand-in LDO with a set output resistance, line slope and dropout
.subckt ldo vin vss vref ibias vout vsense
Bdrive drive vss V = min(2.4*v(vref) - {ohms}*i(Vsense_out) + {slope}*(v(vin) - 1.8), v(vin) - {drop})
Vsense_out drive vout 0
Rbias ibias vss 10k
Rdivider vsense vss 480k
.ends
}

# Stand-ins by name: output resistance, line slope and the drop across the pass device
set regbench_cases {
    falling {2 0.003 0.1}
    rising {-2 -0.003 0.1}
    ideal {0 0 -10}
}

proc regbench_run {root} {
    set work [mat::outdir regbench]
    set corner [dict create name tt process tt vdd 1.8 temp 27]
    set folders [dict create]
    dict for {name values} $::regbench_cases {
        lassign $values ohms slope drop
        set standin [file join $work $name.spice]
        spicerun::write_text $standin [string map [list {{ohms}} $ohms {{slope}} $slope {{drop}} $drop] $::regbench_standin]
        foreach bench {reg dropout} {
            set deck [file join $root build ldo tb $bench.spice]
            dict set folders $name $bench [spicerun::prepare [file join $work $name-$bench] \
                [spicerun::header $corner] [list {*}[spicerun::ibias_source $root $deck] $standin] $deck]
        }
    }
    spicerun::run [concat {*}[lmap {name by_bench} $folders {dict values $by_bench}]]
    return $folders
}

if {[catch {regbench_run $root} regbench_folders]} {
    set regbench_failure $regbench_folders
} else {
    set regbench_failure {}
}

proc regbench_folder {name bench} {
    if {$::regbench_failure ne {}} {
        error "the benches did not run: $::regbench_failure"
    }
    return [dict get $::regbench_folders $name $bench]
}

# Every value that a run printed under a name, in order
proc regbench_values {name bench figure} {
    set values {}
    foreach line [split [spicerun::finished [regbench_folder $name $bench]] \n] {
        if {[regexp "^$figure = (\\S+)\$" $line -> value]} {
            lappend values [format %.4g $value]
        }
    }
    return $values
}

test regbench-load {2 ohm of output resistance is 2 mV/mA, whichever way VOUT moves} -body {
    list [regbench_values falling reg load_reg_mv_per_ma] [regbench_values rising reg load_reg_mv_per_ma]
} -result {2 2}

test regbench-line {3 mV/V of line slope is printed at zero load and at 5 mA, whichever its sign} -body {
    list [regbench_values falling reg line_reg_mv_per_v] [regbench_values rising reg line_reg_mv_per_v]
} -result {{3 3} {3 3}}

# At 5 mA VOUT is 1.19 V, so it is 1 % low (1.1781 V) where VIN - 0.1 V reaches it, at 1.2781 V
test regbench-dropout {a pass device that needs 100 mV gives a dropout of 100 mV} -body {
    regbench_values falling dropout dropout_mv
} -result 100

test regbench-dropout-none {an output that never falls prints no dropout, so its row fails} -body {
    list [regbench_values ideal dropout dropout_mv] \
        [string match "*stays within 1 % of its value*" [spicerun::finished [regbench_folder ideal dropout]]]
} -result {{} 1}
