# The macromodel against hand analysis at one point each

namespace import -force ::tcltest::test
source [file join $root tools loopstudy.tcl]

set hand_work [mat::outdir loophand]
set hand_failed [catch {loopstudy::hand_checks $hand_work $loopstudy::hand_strategy} hand]

proc hand_figure {name} {
    if {$::hand_failed} {
        error "hand checks did not run: $::hand"
    }
    return [dict get $::hand $name]
}

test loophand-vout-pole {the zero-load VOUT pole lies within 40 % of (gmp + gmf) Cm / ((Cm + Cgg) CL)} -body {
    loopstudy::agrees [hand_figure vout_pole_hand_khz] [hand_figure vout_pole_sim_khz] 0.4
} -result 1

test loophand-crossover {the 5 mA crossover lies within 40 % of equation (10)} -body {
    loopstudy::agrees [hand_figure ugf_hand_mhz] [hand_figure ugf_sim_mhz] 0.4
} -result 1

test loophand-agrees-inside {a ratio of 1.39 agrees within 40 %} -body {
    loopstudy::agrees 1.0 1.39 0.4
} -result 1

test loophand-agrees-above {a ratio of 1.41 does not} -body {
    loopstudy::agrees 1.0 1.41 0.4
} -result 0

test loophand-agrees-below {a ratio of 1/1.41 does not} -body {
    loopstudy::agrees 1.41 1.0 0.4
} -result 0

test loophand-agrees-garbled {a figure that is not a number fails} -body {
    loopstudy::agrees 1.0 abc 0.4
} -returnCodes error -match glob -result {*cannot compare*}
