# Macromodel study of the LDO loop over the load range.  Every strategy in
# xschem/study runs the loop, psrr and load_step benches and the pole-zero
# deck of the loop opened at VSENSE at every corner of the specification and
# five loads.  The figures are judged against the specification's own limits,
# and the report with its tables and Bode plots is written to doc/.

set loopstudy_home [file dirname [file dirname [file normalize [info script]]]]
source [file join $loopstudy_home tools spicerun.tcl]
lappend auto_path [file join $loopstudy_home mat]
package require mat

namespace eval loopstudy {
    variable root $::loopstudy_home
    variable plotted_corners {tt sf_cold fs_hot}
    variable loads {0 10u 100u 1m 5m}
    variable psrr_loads {0 5m}
    variable strategies {a b c d}
    variable chosen d
    variable hand_strategy a
    variable measured_share {d}
    variable macros {macro.spice macro_d.spice}
    variable share_loads {0 5m}
    variable gmk1_ratio 2.0
    variable pm_reserve 5
    variable mirrored_limit 16
    variable rows {pm gm psrr_10k undershoot overshoot}
    variable pz_reach 1e11
    variable ties {1m 100u 10u 10m 1u}
    variable attempts {
        {the values of strategy (b): Cm 0.625 pF, Ct1 1 pF with Rt1 1 Mohm, Rk 100 kohm, a 0.4 uA tail and no M11}
        {cm=0.625p ct1=1p rt1=1meg rk=100 i1=0.4u ip2=0}
        {no M11 beside R2} {ip2=0}
        {M11 at 1.5 uA with Ct1 3 pF} {ip2=1.5u ct1=3p}
        {MF at half the width of M9, Ct1 4 pF and MK2 at 1.2 uA} {mf=0.5 ct1=4p ik1=1.2u}
        {M11 at 2.5 uA with Rt1 130 kohm} {ip2=2.5u rt1=130k}
        {Ck 16 pF} {ck=16p}
        {a fifth of the transient current into n1} {trn1=0.2}
    }
}

# The worst of a dict of figures: the smallest for a lower limit (min), the
# largest for an upper one (max), as a list of key and value
proc loopstudy::worst {values sense} {
    if {$sense ni {min max}} {
        error "loopstudy: unknown sense '$sense'"
    }
    if {![dict size $values]} {
        error "loopstudy: no figure to judge"
    }
    set best_key {}
    set best {}
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "loopstudy: $key is '$value', not a number"
        }
        if {$best eq {} || ($sense eq "min" && $value < $best) || ($sense eq "max" && $value > $best)} {
            set best $value
            set best_key $key
        }
    }
    return [list $best_key $best]
}

# Poles in the right half-plane.  Poles under 1 rad/s belong to the slow
# nodes that hold DC levels in the macromodel and the deck, and are left out.
proc loopstudy::rhp {poles} {
    set count 0
    foreach pole $poles {
        lassign $pole re im
        if {$re > 0 && hypot($re, $im) >= 1.0} {
            incr count
        }
    }
    return $count
}

# Whether a pole search decides the question.  ngspice's search can give up
# on the device-internal poles near 1e13 rad/s after it has found all the
# lower ones, so a search that gave up still decides when the poles it found
# reach pz_reach, well above the loop bench's 10 GHz.
proc loopstudy::pz_decided {poles gave_up} {
    variable pz_reach
    if {!$gave_up} {
        return 1
    }
    set largest 0.0
    foreach pole $poles {
        lassign $pole re im
        set largest [expr {max($largest, hypot($re, $im))}]
    }
    return [expr {$largest >= $pz_reach}]
}

# Least damping ratio of a complex pole pair, or an empty string when every
# pole is real
proc loopstudy::damping {poles} {
    set least {}
    foreach pole $poles {
        lassign $pole re im
        set magnitude [expr {hypot($re, $im)}]
        if {$im == 0 || $magnitude < 1.0} continue
        set zeta [expr {-$re / $magnitude}]
        if {$least eq {} || $zeta < $least} {
            set least $zeta
        }
    }
    return $least
}

# Limits of the judged rows, as figure, min and max
proc loopstudy::limits {path} {
    variable rows
    set found [dict create]
    foreach row [spicerun::rows $path spec] {
        if {![dict exists $row name] || [dict get $row name] ni $rows} continue
        set name [dict get $row name]
        foreach sense {min max} {
            if {![dict exists $row $sense]} {
                dict set row $sense {}
            }
        }
        dict set found $name [dict create figure [dict get $row figure] \
            min [dict get $row min] max [dict get $row max]]
    }
    foreach name $rows {
        if {![dict exists $found $name]} {
            error "loopstudy: $path has no row $name"
        }
    }
    return $found
}

# Whether a figure meets a row's limits
proc loopstudy::meets {limit value} {
    set min [dict get $limit min]
    set max [dict get $limit max]
    if {$min ne {} && $value < $min} {
        return 0
    }
    if {$max ne {} && $value > $max} {
        return 0
    }
    return 1
}

# A number written back with its scale suffix, such as 400n for 4e-7
proc loopstudy::si_text {value} {
    if {$value == 0} {
        return 0
    }
    foreach {suffix scale} {t 1e12 g 1e9 meg 1e6 k 1e3 {} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {abs($value) >= $scale * 0.9995} {
            return "[format %.3g [expr {$value / $scale}]]$suffix"
        }
    }
    return [format %.4g $value]
}

# Parameters of a strategy: the defaults of the macromodel that its instance
# names, then the strategy's own
proc loopstudy::parameters {strategy} {
    variable root
    variable macros
    if {![regexp -line {^X\w+ .* (ldo_macro\w*)\s*$} [spicerun::read_text $strategy] -> name]} {
        error "loopstudy: $strategy instantiates no ldo_macro"
    }
    set found [dict create]
    set sources {}
    foreach macro $macros {
        lappend sources [file join $root xschem study $macro] "^\\.subckt $name\\s"
    }
    lappend sources $strategy "^X\\w+ .* $name\\s*$"
    set seen 0
    foreach {path pattern} $sources {
        set inside 0
        foreach line [split [spicerun::read_text $path] \n] {
            if {[regexp -nocase $pattern $line]} {
                set inside 1
                incr seen
                continue
            }
            if {!$inside} continue
            if {![string match +* $line]} break
            foreach {all key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
                set number [mat::si_value $value]
                if {$number eq {}} {
                    error "loopstudy: $path sets $key to '$value'"
                }
                dict set found $key $number
            }
        }
    }
    if {$seen != 2} {
        error "loopstudy: $strategy and the macromodels hold no single definition of $name"
    }
    return $found
}

# Zero-load current of each branch at IBIAS = 1 uA, in uA.  The folded first
# stage carries its tail current twice, the second stage and the transient
# path each have a bias branch beside their output, and the replica-biased
# branches carry the divider current over their ratio.
proc loopstudy::budget {p} {
    set divider 2.5
    set ratio_t [expr {[dict get $p nt] > 0 ? $divider / [dict get $p nt] : 0}]
    set ratio_a [expr {[dict get $p na] > 0 ? $divider / [dict get $p na] : 0}]
    set ratio_k [expr {[dict get $p nak] > 0 ? $divider / [dict get $p nak] : 0}]
    set ik [expr {[dict get $p ik1] + [dict get $p ik2]}]
    set budget [list \
        "feedback divider" $divider \
        "IBIAS mirrors" 1.5 \
        "first stage" [expr {2e6 * [dict get $p i1]}] \
        "second stage" [expr {2e6 * [dict get $p i2]}] \
        "EAF branch" [expr {$ik > 0 && [dict get $p ck] > 0 ? 1e6 * $ik : 0}] \
        "MF" [expr {1e6 * [dict get $p if]}] \
        "Mt1" [expr {[dict get $p nt] > 0 ? 1e6 * [dict get $p it0] + $ratio_t : 0}] \
        "transient path" [expr {2e6 * [dict get $p itr] + ([dict get $p itr] > 0 ? 0.5 : 0)}] \
        "load-adaptive bias" [expr {$ratio_a + $ratio_k}]]
    return $budget
}

proc loopstudy::load_label {load} {
    return [expr {$load eq "0" ? "0" : "[string map {u " uA" m " mA"} $load]"}]
}

proc loopstudy::number {value {digits 1}} {
    if {$value eq {}} {
        return "-"
    }
    return [format "%.${digits}f" $value]
}

# The typical corner of the specification
proc loopstudy::typical {} {
    variable root
    return [lindex [spicerun::corners [file join $root signoff ldo.limits.toml] tt] 0]
}

# A run folder at tt for one deck and load, with a strategy's circuits
proc loopstudy::at_typical {folder strategy_file deck load} {
    variable ties
    return [spicerun::prepare $folder \
        [spicerun::header [typical] [list iload $load rscale 1 tie [lindex $ties 0]]] \
        [circuits $strategy_file $deck] $deck]
}

# The decks, where make netlists them from xschem/tb
proc loopstudy::deck {bench} {
    variable root
    switch -- $bench {
        pz { return [file join $root xschem study pz.sp] }
        loop - psrr { return [file join $root build ldo tb $bench.spice] }
        load_step { return [file join $root benches ldo load_step.sp] }
    }
    error "loopstudy: no deck for the bench $bench"
}

# The circuits that a deck needs: the IBIAS source unless the deck carries
# its own, then the macromodel under a strategy's parameters
proc loopstudy::circuits {strategy_file deck} {
    variable root
    variable macros
    set files [spicerun::ibias_source $root $deck]
    foreach macro $macros {
        lappend files [file join $root xschem study $macro]
    }
    return [list {*}$files $strategy_file]
}

# Every run of the study, as a dict of folder by strategy, corner, bench and
# load, at every corner of the specification
proc loopstudy::prepare {work} {
    variable root
    variable loads
    variable psrr_loads
    variable strategies
    variable ties
    set limits_file [file join $root signoff ldo.limits.toml]
    set names {}
    foreach row [spicerun::rows $limits_file corner] {
        lappend names [dict get $row name]
    }
    set every [spicerun::corners $limits_file $names]

    # IBIAS of each corner, which scales the divider and Rk as the resistor does
    set folders {}
    foreach corner $every {
        lappend folders [spicerun::prepare [file join $work ibias [dict get $corner name]] \
            [spicerun::header $corner {iload 0}] \
            [spicerun::ibias_source $root [file join $root xschem study ibias.sp]] [file join $root xschem study ibias.sp]]
    }
    spicerun::run $folders
    set scale [dict create]
    foreach corner $every folder $folders {
        set ibias [dict get [spicerun::figures $folder] ibias_ua]
        if {$ibias <= 0} {
            error "loopstudy: IBIAS of [dict get $corner name] is $ibias uA"
        }
        dict set scale [dict get $corner name] [expr {1.0 / $ibias}]
    }

    set shares [measured_shares $work $every]

    # Every strategy with every bench, then the chosen one with Ck cut to a
    # fifth on the loop bench and each recorded attempt without pole searches
    variable chosen
    variable attempts
    variable measured_share
    set sets {}
    foreach strategy $strategies {
        lappend sets $strategy [file join $root xschem study ldo_$strategy.spice] {load_step loop pz psrr}
    }
    set chosen_file [file join $root xschem study ldo_$chosen.spice]
    file mkdir [file join $work variants]
    set ck [dict get [parameters $chosen_file] ck]
    lappend sets "$chosen ck/5" [variant $chosen_file ck [expr {$ck / 5.0}] \
        [file join $work variants ck_fifth.spice]] {loop}
    set n 0
    foreach {label changes} $attempts {
        incr n
        lappend sets "$chosen attempt $n" [variants $chosen_file $changes \
            [file join $work variants attempt$n.spice]] {load_step loop psrr}
    }

    set runs [dict create]
    foreach {key file kinds} $sets {
        set own [expr {[lindex $key 0] in $measured_share}]
        set folder_key [string map {" " _ / _} $key]
        foreach corner $every {
            set name [dict get $corner name]
            set benches {}
            foreach kind $kinds {
                switch -- $kind {
                    load_step { lappend benches load_step 0 }
                    loop - pz { foreach load $loads { lappend benches $kind $load } }
                    psrr { foreach load $psrr_loads { lappend benches psrr $load } }
                }
            }
            foreach {bench load} $benches {
                set deck [deck $bench]
                set folder [file join $work $folder_key $name $bench-$load]
                set circuit $file
                if {$own} {
                    file mkdir [file join $work $folder_key $name]
                    set circuit [variant $file kn2 [share_at $shares $name $load] \
                        [file join $work $folder_key $name ldo-$load.spice]]
                }
                set header [spicerun::header $corner [list iload $load rscale [dict get $scale $name] tie [lindex $ties 0]]]
                spicerun::prepare $folder $header [circuits $circuit $deck] $deck
                dict set runs $key $name $bench $load $folder
            }
        }
    }
    return [list $every $runs $scale $shares]
}

# Share of a VIN ripple on n2 at 10 kHz from the transistor-level second
# stage, at every corner and at the loads in share_loads, as a dict by corner
# and load of its share, n1 and n2
proc loopstudy::measured_shares {work corners} {
    variable root
    variable share_loads
    set folders [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach load $share_loads {
            set folder [spicerun::prepare [file join $work second_stage $name $load] \
                [spicerun::header $corner [list iload $load]] {} [file join $root xschem study second_stage.sp]]
            dict set folders $name $load $folder
        }
    }
    run_nested $folders
    set shares [dict create]
    dict for {name by_load} $folders {
        dict for {load folder} $by_load {
            dict set shares $name $load [share_figures [spicerun::figures $folder] $folder]
        }
    }
    return $shares
}

# The share, n1 and n2 of one second-stage run, which must hold all three
# and a share above 0 and at most 1.2
proc loopstudy::share_figures {figures where} {
    foreach key {share n1_v n2_v} {
        if {![dict exists $figures $key]} {
            error "loopstudy: the second stage printed no $key in $where"
        }
    }
    set share [dict get $figures share]
    if {$share <= 0 || $share > 1.2} {
        error "loopstudy: the second stage gives a share of $share in $where"
    }
    return [dict create share $share n1 [dict get $figures n1_v] n2 [dict get $figures n2_v]]
}

# The share at one corner and load: the measured one where it was measured,
# and otherwise the smallest measured at that corner
proc loopstudy::share_at {shares corner load} {
    if {![dict exists $shares $corner]} {
        error "loopstudy: no share was measured at $corner"
    }
    set by_load [dict get $shares $corner]
    if {[dict exists $by_load $load]} {
        return [dict get $by_load $load share]
    }
    set least {}
    dict for {key figures} $by_load {
        set share [dict get $figures share]
        if {$least eq {} || $share < $least} {
            set least $share
        }
    }
    return $least
}

# The poles of a search that decided.  One that gave up fails with the error
# code GAVE_UP, even where it left too little to read.
proc loopstudy::search {folder} {
    variable pz_reach
    set gave_up [spicerun::search_gave_up $folder]
    if {[catch {spicerun::poles $folder} poles]} {
        if {!$gave_up} {
            error $poles
        }
        set poles {}
    }
    if {![pz_decided $poles $gave_up]} {
        return -code error -errorcode GAVE_UP "the pole search gave up below [format %.3g $pz_reach] rad/s"
    }
    return $poles
}

# A pole-zero run again with another time constant for the deck's DC tie,
# which moves nothing but the tie's own pole and often lets the search finish
proc loopstudy::retry {folder tie} {
    set copy "$folder-tie$tie"
    file delete -force $copy
    file mkdir $copy
    file copy [file join $folder .spiceinit] $copy
    set deck [spicerun::read_text [file join $folder run.sp]]
    if {![regsub -line {^\.param tie=\S+$} $deck ".param tie=$tie" deck]} {
        error "loopstudy: $folder sets no tie"
    }
    spicerun::write_text [file join $copy run.sp] $deck
    return $copy
}

# The poles of a pole-zero run that has already run once, tried again with
# each tie in turn until a search decides
proc loopstudy::decided_poles {folder} {
    variable ties
    foreach tie [lrange $ties 1 end] {
        if {![catch {search $folder} poles options]} {
            return $poles
        }
        if {[dict get $options -errorcode] ne "GAVE_UP"} {
            error $poles
        }
        set folder [retry $folder $tie]
        spicerun::run [list $folder]
    }
    if {[catch {search $folder} poles]} {
        error "loopstudy: the pole search in $folder gave up with every tie"
    }
    return $poles
}

# The number of poles that most decided searches of a strategy found.  The
# network's reactive elements fix it, so a search that finds another number
# has missed poles or found roots that are not there.
proc loopstudy::usual_count {counts} {
    if {![llength $counts]} {
        error "loopstudy: no pole search decided"
    }
    set tally [dict create]
    foreach count $counts {
        dict incr tally $count
    }
    set best {}
    dict for {count times} $tally {
        if {$best eq {} || $times > $most || ($times == $most && $count < $best)} {
            set best $count
            set most $times
        }
    }
    return $best
}

# Figures of every run.  A run that failed is kept as its error message.  A
# pole search that gave up, or found another number of poles than the
# strategy's usual count, is tried again with each tie in turn.
proc loopstudy::collect {runs} {
    variable ties
    set results [dict create]
    set failures [dict create]
    set searches [dict create]
    set again [dict create]
    dict for {strategy by_corner} $runs {
        dict for {corner by_bench} $by_corner {
            dict for {bench by_load} $by_bench {
                dict for {load folder} $by_load {
                    set key [list $strategy $corner $bench $load]
                    dict set results {*}$key [dict create]
                    if {$bench eq "pz"} {
                        if {[catch {search $folder} poles options]} {
                            dict set failures $key $poles
                            if {[dict get $options -errorcode] eq "GAVE_UP"} {
                                dict set again $key $folder
                            }
                        } else {
                            dict set searches $key [list $folder $poles [lindex $ties 0]]
                        }
                    } elseif {[catch {spicerun::figures $folder} figures]} {
                        dict set failures $key $figures
                    } else {
                        dict set results {*}$key $figures
                    }
                }
            }
        }
    }

    # The usual count of each strategy, and the searches that differ from it
    set usual [dict create]
    dict for {strategy by_corner} $runs {
        set counts {}
        dict for {key search} $searches {
            if {[lindex $key 0] eq $strategy} {
                lappend counts [llength [lindex $search 1]]
            }
        }
        if {[llength $counts]} {
            dict set usual $strategy [usual_count $counts]
        }
    }
    dict for {key search} $searches {
        lassign $search folder poles
        set expected [dict get $usual [lindex $key 0]]
        if {[llength $poles] != $expected} {
            dict set failures $key "the pole search found [llength $poles] poles where the network has $expected"
            dict set again $key $folder
            dict unset searches $key
        }
    }

    foreach tie [lrange $ties 1 end] {
        if {![dict size $again]} break
        set copies [dict create]
        dict for {key folder} $again {
            dict set copies $key [retry $folder $tie]
        }
        spicerun::run [dict values $copies]
        set again [dict create]
        dict for {key folder} $copies {
            # A strategy where no first search decided has no usual count to hold a search to
            set expected [expr {[dict exists $usual [lindex $key 0]] ? [dict get $usual [lindex $key 0]] : {}}]
            if {[catch {search $folder} poles options]} {
                dict set failures $key $poles
                if {[dict get $options -errorcode] eq "GAVE_UP"} {
                    dict set again $key $folder
                }
            } elseif {$expected ne {} && [llength $poles] != $expected} {
                dict set failures $key "the pole search found [llength $poles] poles where the network has $expected"
                dict set again $key $folder
            } else {
                dict set searches $key [list $folder $poles $tie]
                dict unset failures $key
            }
        }
    }
    dict for {key search} $searches {
        lassign $search folder poles tie
        dict set results {*}$key [dict create rhp [rhp $poles] damping [damping $poles] \
            poles [llength $poles] tie $tie]
    }

    # A search that no tie could decide is undecided, any other failure is a failed run
    set failed {}
    set undecided {}
    dict for {key message} $failures {
        if {[dict exists $again $key]} {
            lappend undecided "[join $key { }]: $message"
        } else {
            lappend failed "[join $key { }]: $message"
        }
    }
    return [list $results $failed $undecided]
}

# One figure of every point where it was printed, keyed by corner and load
proc loopstudy::gather {results strategy bench figure} {
    set values [dict create]
    dict for {corner by_bench} [dict get $results $strategy] {
        if {![dict exists $by_bench $bench]} continue
        dict for {load figures} [dict get $by_bench $bench] {
            if {[dict exists $figures $figure] && [dict get $figures $figure] ne {}} {
                dict set values "$corner [load_label $load]" [dict get $figures $figure]
            }
        }
    }
    return $values
}

# Worst figure of each row, with the point where it falls and whether the
# row holds. A row with a point that printed nothing does not hold.
proc loopstudy::verdicts {results strategy limits corners} {
    variable loads
    variable psrr_loads
    set verdicts [dict create]
    foreach {row bench figure points} [list \
        pm loop pm_deg [llength $loads] \
        gm loop gm_db [llength $loads] \
        psrr_10k psrr psrr_10k_db [llength $psrr_loads] \
        undershoot load_step undershoot_mv 1 \
        overshoot load_step overshoot_mv 1] {
        set limit [dict get $limits $row]
        set values [gather $results $strategy $bench $figure]
        set sense [expr {[dict get $limit min] ne {} ? "min" : "max"}]
        set expected [expr {$points * [llength $corners]}]
        if {![dict size $values]} {
            dict set verdicts $row [list {} {} 0 "no point printed $figure"]
            continue
        }
        lassign [worst $values $sense] where value
        set holds [meets $limit $value]
        set note {}
        if {[dict size $values] < $expected} {
            set holds 0
            set note "[expr {$expected - [dict size $values]}] of $expected points printed no $figure"
        }
        dict set verdicts $row [list $value $where $holds $note]
    }
    set rhp [gather $results $strategy pz rhp]
    set unstable 0
    dict for {point count} $rhp {
        incr unstable $count
    }
    set expected [expr {[llength $loads] * [llength $corners]}]
    set undecided [expr {$expected - [dict size $rhp]}]
    dict set verdicts rhp [list $unstable $undecided [expr {$unstable == 0 && $undecided == 0}] \
        [expr {$undecided ? "$undecided of $expected pole searches did not decide" : ""}]]
    return $verdicts
}

# A name as gnuplot's enhanced text shows it unchanged
proc loopstudy::plain {text} {
    return [string map {_ \\_} $text]
}

# A PNG of the given size drawn by gnuplot from its command lines
proc loopstudy::gnuplot_png {path size commands} {
    set script [list "set terminal pngcairo size $size font ',10'" "set output '$path'" {*}$commands]
    exec gnuplot << [join $script \n]
}

# Bode plot of one strategy at one corner, every load in one picture
proc loopstudy::bode_plot {runs strategy corner path} {
    variable loads
    set magnitude {}
    set phase {}
    foreach load $loads {
        set data [file join [dict get $runs $strategy $corner loop $load] bode.dat]
        if {![file readable $data]} continue
        set title [load_label $load]
        lappend magnitude "'$data' using 1:2 with lines title '$title'"
        lappend phase "'$data' using 1:4 with lines title '$title'"
    }
    if {![llength $magnitude]} {
        return 0
    }
    gnuplot_png $path 800,620 [list \
        "set multiplot layout 2,1 title 'strategy ($strategy), [plain $corner], loop gain by Tian probe'" \
        "set logscale x" \
        "set xrange \[1:1e10\]" \
        "set format x '10^{%L}'" \
        "set grid" \
        "set key outside right" \
        "set ylabel 'gain (dB)'" \
        "set yrange \[-80:120\]" \
        "plot [join $magnitude {, }], 0 with lines lc rgb 'black' notitle" \
        "set ylabel 'phase (deg)'" \
        "set xlabel 'frequency (Hz)'" \
        "set yrange \[-360:0\]" \
        "plot [join $phase {, }], -180 with lines lc rgb 'black' notitle" \
        "unset multiplot"]
    return 1
}

# VOUT through the load step at every corner
proc loopstudy::step_plot {runs strategy corners path} {
    set curves {}
    foreach corner $corners {
        set name [dict get $corner name]
        set data [file join [dict get $runs $strategy $name load_step 0] step.dat]
        if {![file readable $data]} continue
        lappend curves "'$data' using (\$1*1e6):2 with lines title '[plain $name]'"
    }
    if {![llength $curves]} {
        return 0
    }
    gnuplot_png $path 800,400 [list \
        "set title 'strategy ($strategy), VOUT on a 0 to 5 mA step at 5 us and back at 25 us, 200 ns edges'" \
        "set grid" \
        "set xlabel 'time (us)'" \
        "set ylabel 'VOUT (V)'" \
        "set yrange \[0.9:1.5\]" \
        "plot [join $curves {, }]"]
    return 1
}

proc loopstudy::heading {strategy} {
    variable root
    set first [lindex [split [spicerun::read_text [file join $root xschem study ldo_$strategy.spice]] \n] 0]
    regsub {^\*\s*} $first {} first
    return $first
}

# Two figures of a strategy at tt compared with hand analysis: the zero-load
# VOUT pole against (gmp + gmf) Cm / ((Cm + Cgg) CL), and the 5 mA crossover
# against equation (10) of the reference paper
proc loopstudy::hand_checks {work strategy} {
    variable root
    set study [file join $root xschem study]
    set strategy_file [file join $study ldo_$strategy.spice]
    set folders [dict create]
    foreach {name deck load} [list op0 [file join $study op.sp] 0 op5 [file join $study op.sp] 5m \
        pz0 [deck pz] 0 loop5 [deck loop] 5m] {
        dict set folders $name [at_typical [file join $work hand $strategy $name] $strategy_file $deck $load]
    }
    spicerun::run [dict values $folders]
    set op0 [spicerun::figures [dict get $folders op0]]
    set op5 [spicerun::figures [dict get $folders op5]]
    set poles [decided_poles [dict get $folders pz0]]
    set loop5 [spicerun::figures [dict get $folders loop5]]
    set p [parameters $strategy_file]
    set load_capacitance 100e-12
    set pi 3.14159265358979

    # VOUT pole at zero load, and the real pole of the opened loop nearest to it
    set kb [dict get $op0 kb]
    set nut [dict get $op0 nut_v]
    set gmf [expr {[dict get $p cf] > 1e-15 ? [dict get $p if] * $kb / $nut : 0.0}]
    set cm [dict get $p cm]
    set hand_pole [expr {([dict get $op0 gmp_s] + $gmf) * $cm / (($cm + [dict get $op0 cgg_f]) * $load_capacitance)}]
    if {$hand_pole <= 0} {
        error "loopstudy: strategy ($strategy) has no Cm, so the VOUT pole formula does not apply"
    }
    set nearest {}
    foreach pole $poles {
        lassign $pole re im
        if {$im != 0 || $re >= 0} continue
        set distance [expr {abs(log(-$re / $hand_pole))}]
        if {$nearest eq {} || $distance < $nearest_distance} {
            set nearest [expr {-$re}]
            set nearest_distance $distance
        }
    }
    if {$nearest eq {}} {
        error "loopstudy: strategy ($strategy) has no real pole at zero load"
    }

    # Crossover at 5 mA by equation (10)
    set kb [dict get $op5 kb]
    set nut [dict get $op5 nut_v]
    set gm1 [expr {[dict get $op5 ib1_a] / (2 * $nut)}]
    set gmk1 [expr {[dict get $p ik1] * $kb / $nut}]
    set rok [expr {1.0 / ([dict get $p ik2] * $kb / $nut + [dict get $p ik2] / [dict get $p vak])}]
    set rop [expr {1.0 / ([dict get $op5 gds_s] + 1.0 / 480e3)}]
    set beta [expr {200.0 / 480.0}]
    if {[dict get $p ck] <= 0 || $gmk1 <= 0} {
        error "loopstudy: strategy ($strategy) has no EAF branch, so equation (10) does not apply"
    }
    set hand_ugf [expr {$gm1 * [dict get $op5 gmp_s] * $rop / ([dict get $p ck] * $gmk1 * $rok) * $beta / (2 * $pi)}]
    if {![dict exists $loop5 ugf_mhz]} {
        error "loopstudy: strategy ($strategy) printed no crossover at 5 mA"
    }
    return [dict create \
        vout_pole_hand_khz [expr {$hand_pole / (2 * $pi) / 1e3}] \
        vout_pole_sim_khz [expr {$nearest / (2 * $pi) / 1e3}] \
        ugf_hand_mhz [expr {$hand_ugf / 1e6}] \
        ugf_sim_mhz [dict get $loop5 ugf_mhz]]
}

# A copy of a strategy with one parameter set to another value
proc loopstudy::variant {strategy_file name value path} {
    set text [spicerun::read_text $strategy_file]
    if {[regsub "(\\s)$name=\\S+" $text "\\1$name=$value" text] == 0} {
        regsub {\n\.ends} $text "\n+ $name=$value\n.ends" text
    }
    spicerun::write_text $path $text
    return $path
}

# Runs every folder of a dict of dicts of run folders
proc loopstudy::run_nested {folders} {
    set all {}
    dict for {key inner} $folders {
        lappend all {*}[dict values $inner]
    }
    spicerun::run $all
}

# A copy of a strategy with several parameters changed, each given as
# name=value
proc loopstudy::variants {strategy_file changes path} {
    set from $strategy_file
    foreach change $changes {
        if {![regexp {^(\w+)=(\S+)$} $change -> name value]} {
            error "loopstudy: cannot read the change '$change'"
        }
        set from [variant $from $name $value $path]
    }
    return $path
}

# Supply rejection of the chosen strategy at tt when n2 follows VIN only in part
proc loopstudy::sensitivity {work} {
    variable root
    variable chosen
    variable psrr_loads
    set study [file join $root xschem study]
    set folders [dict create]
    foreach share {1 0.95 0.9 0.5 0} {
        set folder [file join $work share $share]
        file mkdir $folder
        set copy [variant [file join $study ldo_$chosen.spice] kn2 $share [file join $folder ldo.spice]]
        foreach load $psrr_loads {
            dict set folders $share $load [at_typical [file join $folder psrr-$load] $copy \
                [deck psrr] $load]
        }
    }
    run_nested $folders
    set table [dict create]
    dict for {share by_load} $folders {
        dict for {load folder} $by_load {
            dict set table $share $load [dict get [spicerun::figures $folder] psrr_10k_db]
        }
    }
    return $table
}

# Small-signal targets of every stage of a strategy at tt, zero load and 5 mA
proc loopstudy::targets {work strategy} {
    variable root
    set study [file join $root xschem study]
    set strategy_file [file join $study ldo_$strategy.spice]
    set p [parameters $strategy_file]
    set folders {}
    foreach load {0 5m} {
        lappend folders [at_typical [file join $work targets $strategy op-$load] $strategy_file \
            [file join $study op.sp] $load]
    }
    spicerun::run $folders
    set rows {}
    foreach folder $folders {
        set op [spicerun::figures $folder]
        set kb [dict get $op kb]
        set nut [dict get $op nut_v]
        set ib1 [dict get $op ib1_a]
        set i2 [expr {[dict get $p i2] * $kb}]
        set column [dict create]
        dict set column first [list [expr {$ib1 / (2 * $nut)}] $ib1 [expr {[dict get $p va1] / $ib1}] [dict get $p c1]]
        dict set column second [list [expr {$i2 / $nut}] $i2 [expr {[dict get $p va2] / $i2}] \
            [expr {[dict get $p c2] + [dict get $op cgg_f]}]]
        dict set column pass [list [dict get $op gmp_s] [dict get $op ipass_a] \
            [expr {1.0 / ([dict get $op gds_s] + 1.0 / 480e3)}] 100e-12]
        if {[dict get $p nt] > 0} {
            set it [expr {[dict get $p it0] + [dict get $op ipf_a] / [dict get $p nt]}]
            dict set column mt1 [list [expr {$it / $nut}] $it [expr {$nut / $it}] [dict get $p ct1]]
        }
        if {[dict get $p ck] > 0} {
            set ik [expr {$kb + ([dict get $p nak] > 0 ? [dict get $op ipf_a] / [dict get $p nak] / 1e-6 : 0)}]
            set gk1 [expr {[dict get $p ik1] * $ik / $nut}]
            set gk2 [expr {[dict get $p ik2] * $ik / $nut + [dict get $p ik2] / [dict get $p vak]}]
            dict set column mk1 [list $gk1 [expr {[dict get $p ik1] * $ik}] {} {}]
            dict set column mk2 [list $gk2 [expr {[dict get $p ik2] * $ik}] [expr {1.0 / $gk2}] [dict get $p cok]]
        }
        if {[dict get $p cf] > 1e-15} {
            set imf [expr {[dict get $p if] * $kb}]
            dict set column mf [list [expr {$imf / $nut}] $imf {} {}]
        }
        lappend rows $column
    }
    return $rows
}

# Operating points of a strategy on the (d) macromodel at every corner and
# at zero load and 5 mA, as a dict by corner and load of the printed figures
# with rscale and the corner's VIN added
proc loopstudy::operating_points {work strategy corners scale shares} {
    variable root
    variable measured_share
    variable share_loads
    set strategy_file [file join $root xschem study ldo_$strategy.spice]
    set folders [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach load $share_loads {
            set folder [file join $work op_$strategy $name $load]
            set circuit $strategy_file
            if {$strategy in $measured_share} {
                file mkdir [file join $work op_$strategy $name]
                set circuit [variant $strategy_file kn2 [share_at $shares $name $load] \
                    [file join $work op_$strategy $name ldo-$load.spice]]
            }
            set op_deck [file join $root xschem study op_d.sp]
            spicerun::prepare $folder \
                [spicerun::header $corner [list iload $load rscale [dict get $scale $name]]] \
                [circuits $circuit $op_deck] $op_deck
            dict set folders $name $load $folder
        }
    }
    run_nested $folders
    set ops [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        dict for {load folder} [dict get $folders $name] {
            set op [spicerun::figures $folder]
            dict set op rscale [dict get $scale $name]
            dict set op vin [dict get $corner vdd]
            dict set ops $name $load $op
        }
    }
    return $ops
}

# Small-signal figures of one (d) operating point from the macromodel's own
# laws: M9 and MF follow exp((n1 - vn1) / n Ut), MK1 passes what MK2 feeds
# into x less the current in Rs, and the EAF branch's transconductance from
# n2 is 1/(Rs + 1/gm(MK1))
proc loopstudy::eaf_figures {p op} {
    foreach key {n1_v n2_v x_v nut_v kb ibk ib1_a fold_a gmp_s gds_s cgg_f ipass_a rscale vin} {
        if {![dict exists $op $key]} {
            error "loopstudy: the operating point holds no $key"
        }
        set $key [dict get $op $key]
    }
    set rs [expr {[dict get $p rs] * $rscale}]
    set rok [expr {[dict get $p rok] * $rscale}]
    set i9 [expr {[dict get $p i2] * exp(min(($n1_v - [dict get $p vn1]) / $nut_v, 5))}]
    set i_rs [expr {($x_v - $n2_v) / $rs}]
    set i_mk1 [expr {[dict get $p ik1] * $ibk - $i_rs}]
    if {$i_mk1 <= 0} {
        error "loopstudy: MK1 carries no current at this operating point"
    }
    set gm_mk1 [expr {$i_mk1 / $nut_v}]
    set gmk1 [expr {1.0 / ($rs + 1.0 / $gm_mk1)}]
    set i_r2 [expr {$i9 - [dict get $p ip2] * $kb - $i_rs}]
    set r2 [expr {$i_r2 > 0 ? ($vin - $n2_v) / $i_r2 : {}}]
    return [dict create i9 $i9 gm2 [expr {$i9 / $nut_v}] i_rs $i_rs i_mk1 $i_mk1 gm_mk1 $gm_mk1 \
        gmk1 $gmk1 gain_k [expr {$gmk1 * $rok}] rok $rok rs $rs i_r2 $i_r2 r2 $r2 \
        gm1 [expr {$ib1_a / (2 * $nut_v)}] ro1 [expr {[dict get $p va1] / max($fold_a, 1e-15)}] \
        fold $fold_a gmf [expr {[dict get $p mf] * $i9 / $nut_v}] imf [expr {[dict get $p mf] * $i9}] \
        rop [expr {1.0 / ($gds_s + 1.0 / (480e3 * $rscale))}] gmp $gmp_s cgg $cgg_f ipass $ipass_a]
}

# Crossover by equation (10) of the reference paper for a (d) operating
# point, in MHz: gmI gmp Rop beta / (2 pi Ck gmk1 Rok), with gmk1 Rok the EAF
# branch's gain from n2 to nk
proc loopstudy::equation10 {p figures} {
    set beta [expr {200.0 / 480.0}]
    set ck [dict get $p ck]
    set gain [dict get $figures gain_k]
    if {$ck <= 0 || $gain <= 0} {
        error "loopstudy: equation (10) needs Ck and an EAF gain above zero"
    }
    return [expr {[dict get $figures gm1] * [dict get $figures gmp] * [dict get $figures rop] * $beta \
        / (2 * 3.14159265358979 * $ck * $gain) / 1e6}]
}

# The ratio of the larger to the smaller of two positive values
proc loopstudy::spread {first second} {
    if {![string is double -strict $first] || ![string is double -strict $second] || $first <= 0 || $second <= 0} {
        error "loopstudy: cannot take the spread of '$first' and '$second'"
    }
    return [expr {max($first, $second) / min($first, $second)}]
}

# Zero-load current of each branch of a (d) strategy at IBIAS = 1 uA, in uA,
# from its operating point at tt, and whether the branch is mirrored from
# IBIAS. M9 draws what R2 and M11 bring less the current in Rs, which MK2
# already counts, and Mt1's gate is biased at n Ut / Rt1.
proc loopstudy::budget_d {p figures} {
    set nut 0.0336
    return [list \
        "feedback divider" 2.5 0 \
        "IBIAS mirrors" 1.5 1 \
        "first stage (M1 to M8)" [expr {2e6 * [dict get $p ifold]}] 1 \
        "second stage, R2 and M9" [expr {1e6 * [dict get $figures i_r2]}] 0 \
        "second stage, M11 and the cascode bias" [expr {1e6 * [dict get $p ip2] + 0.5}] 1 \
        "EAF branch (MK2 into MK1 and Rs)" [expr {1e6 * [dict get $p ik1]}] 1 \
        "MF" [expr {1e6 * [dict get $figures imf]}] 0 \
        "Mt1 gate bias" [expr {1e6 * $nut / [dict get $p rt1]}] 1 \
        "transient path, gain stage and idle" [expr {1e6 * ([dict get $p igs] + 2 * [dict get $p itr])}] 1]
}

# Equation (10) beside the loop bench for the chosen strategy at tt, at zero
# load and 5 mA, each with the share of VIN ripple measured at tt
proc loopstudy::equation10_checks {work} {
    variable root
    variable chosen
    set corner [typical]
    set measured [measured_shares $work [list $corner]]
    set strategy_file [file join $root xschem study ldo_$chosen.spice]
    set p [parameters $strategy_file]
    set folders [dict create]
    foreach load {0 5m} {
        set circuit [variant $strategy_file kn2 [share_at $measured tt $load] \
            [file join $work eq10-ldo-$load.spice]]
        foreach {name deck} [list op [file join $root xschem study op_d.sp] loop [deck loop]] {
            dict set folders $load $name [spicerun::prepare [file join $work eq10 $name-$load] \
                [spicerun::header $corner [list iload $load rscale 1]] [circuits $circuit $deck] $deck]
        }
    }
    run_nested $folders
    set checks [dict create]
    dict for {load by_name} $folders {
        set op [spicerun::figures [dict get $by_name op]]
        dict set op rscale 1.0
        dict set op vin [dict get $corner vdd]
        set loop [spicerun::figures [dict get $by_name loop]]
        if {![dict exists $loop ugf_mhz]} {
            error "loopstudy: the loop bench printed no crossover at [load_label $load]"
        }
        dict set checks $load [dict create hand [equation10 $p [eaf_figures $p $op]] \
            simulated [dict get $loop ugf_mhz]]
    }
    return $checks
}

# Whether a simulated figure lies within a relative tolerance of its hand value
proc loopstudy::agrees {hand simulated tolerance} {
    if {![string is double -strict $hand] || ![string is double -strict $simulated] || $hand <= 0 || $simulated <= 0} {
        error "loopstudy: cannot compare '$simulated' with '$hand'"
    }
    set ratio [expr {double($simulated) / $hand}]
    return [expr {$ratio <= 1 + $tolerance && $ratio >= 1.0 / (1 + $tolerance)}]
}

# Zero-load branch currents of a strategy at IBIAS = 1 uA, as triples of
# branch, current in uA and whether it is mirrored from IBIAS
proc loopstudy::budget_rows {strategy ops} {
    variable root
    variable measured_share
    set strategy_file [file join $root xschem study ldo_$strategy.spice]
    set p [parameters $strategy_file]
    if {$strategy in $measured_share} {
        return [budget_d $p [eaf_figures $p [dict get $ops tt 0]]]
    }
    set rows {}
    foreach {branch current} [budget $p] {
        lappend rows $branch $current [expr {$branch ne "feedback divider"}]
    }
    return $rows
}

# Worst figure of each row for one set of runs, as a Markdown table row
proc loopstudy::worst_cells {results key limits corners} {
    set verdicts [verdicts $results $key $limits $corners]
    set cells {}
    foreach row {pm gm psrr_10k undershoot overshoot} {
        lassign [dict get $verdicts $row] value where holds
        if {$value eq {}} {
            lappend cells "not run"
        } else {
            lappend cells "[number $value] at $where, [expr {$holds ? "met" : "**missed**"}]"
        }
    }
    return $cells
}

# The sections on the chosen strategy on the (d) macromodel
proc loopstudy::report_d {strategy corners results limits measured ops} {
    variable root
    variable attempts
    variable gmk1_ratio
    variable share_loads
    variable pm_reserve
    variable mirrored_limit
    set p [parameters [file join $root xschem study ldo_$strategy.spice]]
    set lines {}

    # Targets of the study: the rows' limits, with pm_reserve degrees held
    # for the transistor parasitics that the macromodel lacks
    lappend lines "## Strategy ($strategy) against the study's targets" {}
    lappend lines "The worst figure over the nine corners and the loads of each row. The \`pm\` target holds $pm_reserve degrees above the row for the transistor parasitics that the macromodel still lacks." {}
    lappend lines "| figure | target | worst | where | holds |"
    lappend lines "| --- | --- | --- | --- | --- |"
    set verdicts [verdicts $results $strategy $limits $corners]
    foreach row {pm gm psrr_10k undershoot overshoot} {
        set limit [dict get $limits $row]
        if {$row eq "pm"} {
            dict set limit min [expr {[dict get $limit min] + $pm_reserve}]
        }
        set bound [expr {[dict get $limit min] ne {} ? ">= [dict get $limit min]" : "<= [dict get $limit max]"}]
        lassign [dict get $verdicts $row] value where holds note
        set holds [expr {$value ne {} && $note eq {} && [meets $limit $value]}]
        lappend lines "| $row | $bound | [number $value] | $where | [expr {$holds ? "yes" : "**no**"}] |"
    }
    set fz [eaf_figures $p [dict get $ops tt 0]]
    set mirrored 0
    foreach {branch current from_ibias} [budget_d $p $fz] {
        if {$from_ibias} {
            set mirrored [expr {$mirrored + $current}]
        }
    }
    lappend lines "| mirrored branches at IBIAS 1 uA (uA) | <= $mirrored_limit | [format %.2f $mirrored] | zero load, tt | [expr {$mirrored <= $mirrored_limit ? "yes" : "**no**"}] |" {}

    lappend lines "## How strategy ($strategy) meets the fourth review's rules" {}
    lappend lines "- n1 carries c1 = [si_text [dict get $p c1]]F besides Ck, Ct1 and the EAF branch (rule on n1, U1)."
    lappend lines "- MK1 is a PMOS common-gate device. Its source x sits [si_text [dict get $p vx]]V below VIN whatever the load, and Rs ([si_text [dict get $p rs]]ohm) carries the difference between n2 and x into it, so MK1 senses n2 against VIN on DC-coupled nodes. The gain from n2 to nk is Rok/Rs, and gmk1 is modelled as the branch's transconductance from n2, 1/(Rs + 1/gm(MK1)), with gm(MK1) at the current that MK1 really carries. MF is a copy of M9 at [dict get $p mf] times its width, so its gate is n1, a DC-coupled node whose level moves by tens of millivolts over the load (U2)."
    lappend lines "- The transient path's gain stage drives [si_text [dict get $p cgs]]F of output-pair gate from its own [si_text [dict get $p igs]]A at IBIAS 1 uA, and slews at that current (U3). The study idles the pull-up at [si_text [dict get $p itr]]A, which a pull-up at L 0.35 um holds hot."
    lappend lines "- kn2, the share of a VIN ripple on n2, is measured at 10 kHz on the transistor-level second stage (\`xschem/study/second_stage.sp\`) at every corner at 0 and 5 mA, and each run uses the share of its corner and load, or the smaller of the two between them (U4)."
    lappend lines "- Each folding sink rises by [dict get $p kfs] of the tail's boost, so the cascode branches keep their zero-load current at 5 mA (U5). With na = [si_text [dict get $p na]] the tail is not boosted in this strategy." {}

    lappend lines "### Share of a VIN ripple on n2" {}
    lappend lines "From the transistor-level second stage (M9 with its cascode, R2 as 600 kohm of \`res_high_po\`, the source M11, Rs to x, the hold-off switch off, the kit pass device and Cm), with n1 set so that the pass device carries the load and the divider's 2.5 uA. The rule asks for a share of 0.9 or more." {}
    lappend lines "| corner | share at 0 | n2 at 0 (V) | share at 5 mA | n2 at 5 mA (V) |"
    lappend lines "| --- | --- | --- | --- | --- |"
    set least {}
    foreach corner $corners {
        set name [dict get $corner name]
        set cells {}
        foreach load $share_loads {
            set share [dict get $measured $name $load share]
            lappend cells [format %.3f $share] [format %.3f [dict get $measured $name $load n2]]
            if {$least eq {} || $share < [lindex $least 0]} {
                set least [list $share "$name [load_label $load]"]
            }
        }
        lappend lines "| $name | [join $cells { | }] |"
    }
    lappend lines {} "The smallest share is [format %.3f [lindex $least 0]] at [lindex $least 1][expr {[lindex $least 0] < 0.9 ? ", **below 0.9**" : ""}]." {}

    lappend lines "### Operating points" {}
    lappend lines "Node levels of the macromodel at 0 and 5 mA, the folding branch at 5 mA, and MK1 at both loads. gmk1 is the EAF branch's transconductance from n2. A spread of gmk1 above $gmk1_ratio between 0 and 5 mA is marked." {}
    lappend lines "| corner | n1 (V) | n2 (V) | nk (V) | folding branch at 5 mA (uA) | I(MK1) (uA) | gm(MK1) spread | gmk1 (uS) | gmk1 spread |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    set worst_spread {}
    foreach corner $corners {
        set name [dict get $corner name]
        set zero [dict get $ops $name 0]
        set full [dict get $ops $name 5m]
        set fz [eaf_figures $p $zero]
        set ff [eaf_figures $p $full]
        set device [spread [dict get $fz gm_mk1] [dict get $ff gm_mk1]]
        set branch [spread [dict get $fz gmk1] [dict get $ff gmk1]]
        if {$worst_spread eq {} || $branch > [lindex $worst_spread 0]} {
            set worst_spread [list $branch $name]
        }
        set cells {}
        foreach key {n1_v n2_v nk_v} {
            lappend cells "[format %.3f [dict get $zero $key]] to [format %.3f [dict get $full $key]]"
        }
        lappend cells [format %.3f [expr {1e6 * [dict get $full fold_a]}]]
        lappend cells "[format %.3f [expr {1e6 * [dict get $fz i_mk1]}]] to [format %.3f [expr {1e6 * [dict get $ff i_mk1]}]]"
        lappend cells [format %.2f $device]
        lappend cells "[format %.3f [expr {1e6 * [dict get $fz gmk1]}]] to [format %.3f [expr {1e6 * [dict get $ff gmk1]}]]"
        lappend cells "[format %.3f $branch][expr {$branch > $gmk1_ratio ? " **over $gmk1_ratio**" : ""}]"
        lappend lines "| $name | [join $cells { | }] |"
    }
    lappend lines {} "The largest spread of gmk1 is [format %.3f [lindex $worst_spread 0]] at [lindex $worst_spread 1]." {}

    lappend lines "## Targets of strategy ($strategy) at tt" {}
    lappend lines "Each device group of the schematic at tt, from the macromodel's operating point at zero load and at 5 mA. Values carry SPICE scale suffixes (u for micro, meg for mega)." {}
    lappend lines "| group | figure | at 0 | at 5 mA |"
    lappend lines "| --- | --- | --- | --- |"
    set fz [eaf_figures $p [dict get $ops tt 0]]
    set ff [eaf_figures $p [dict get $ops tt 5m]]
    set ib1z [dict get $ops tt 0 ib1_a]
    set ib1f [dict get $ops tt 5m ib1_a]
    foreach {group figure key unit} {
        "first stage M1 to M8" "gmI" gm1 S
        "first stage M1 to M8" "folding branch current" fold A
        "first stage M1 to M8" "output resistance at n1" ro1 ohm
        "second stage M9, M10" "gmII" gm2 S
        "second stage M9, M10" "M9 current" i9 A
        "second stage R2" "R2" r2 ohm
        "pass device MPO" "gmp" gmp S
        "pass device MPO" "Rop with the divider" rop ohm
        "pass device MPO" "Cgg" cgg F
        "MK1" "current" i_mk1 A
        "MK1" "gm" gm_mk1 S
        "EAF branch" "gmk1, 1/(Rs + 1/gm(MK1))" gmk1 S
        "EAF branch" "gain from n2 to nk, gmk1 Rok" gain_k {}
        "MF" "current" imf A
        "MF" "gmf" gmf S} {
        set a [dict get $fz $key]
        set b [dict get $ff $key]
        lappend lines "| $group | $figure | [expr {$a eq {} ? "-" : "[si_text $a]$unit"}] | [expr {$b eq {} ? "-" : "[si_text $b]$unit"}] |"
    }
    lappend lines "| first stage M1 to M8 | tail | [si_text $ib1z]A | [si_text $ib1f]A |"
    foreach {group figure value} [list \
        "first stage M1 to M8" "capacitance at n1" "[si_text [dict get $p c1]]F" \
        "second stage M11" "current at IBIAS 1 uA" "[si_text [dict get $p ip2]]A" \
        "MK2" "current at IBIAS 1 uA" "[si_text [dict get $p ik1]]A" \
        "EAF branch" "Rs, Rok (res_xhigh_po)" "[si_text [dict get $p rs]]ohm, [si_text [dict get $p rok]]ohm" \
        "EAF branch" "Ck (MIM), Rk (res_high_po, w 0.35 um)" "[si_text [dict get $p ck]]F, l [dict get $p rk] um" \
        "Cm" "value (MIM)" "[si_text [dict get $p cm]]F" \
        "Ct1, Mt1" "Ct1 (MIM), Rt1" "[si_text [dict get $p ct1]]F, [si_text [dict get $p rt1]]ohm" \
        "transient path" "gain stage bias, gate load" "[si_text [dict get $p igs]]A, [si_text [dict get $p cgs]]F" \
        "transient path" "output pair idle, peak" "[si_text [dict get $p itr]]A, [si_text [dict get $p itrmax]]A"] {
        lappend lines "| $group | $figure | $value | $value |"
    }
    lappend lines {}

    set total 0
    set mirrored 0
    foreach {branch current from_ibias} [budget_d $p $fz] {
        set total [expr {$total + $current}]
        if {$from_ibias} {
            set mirrored [expr {$mirrored + $current}]
        }
    }
    lappend lines "At IBIAS 1 uA the zero-load current is [format %.2f $total] uA, of which [format %.2f $mirrored] uA is mirrored from IBIAS (limit $mirrored_limit uA)." {}

    lappend lines "## Strategy ($strategy) with Ck cut to a fifth" {}
    set verdicts [verdicts $results "$strategy ck/5" $limits $corners]
    lassign [dict get $verdicts pm] value where holds
    lappend lines "With Ck at [si_text [expr {[dict get $p ck] / 5.0}]]F and nothing else changed, the worst \`pm\` over the nine corners and five loads is [number $value] degrees at $where, so the row is [expr {$holds ? "**met, and the planted fault would not be caught**" : "missed, as the planted fault must be"}]." {}

    lappend lines "## Equation (10) on strategy ($strategy)" {}
    lappend lines "Equation (10) of the reference paper at tt, gmI gmp Rop beta / (2 pi Ck gmk1 Rok), with gmk1 Rok the EAF branch's gain from n2 to nk. A crossover more than 40 % from it is a disagreement, which \`doc/ldo.md\` explains." {}
    lappend lines "| load | equation (10) (MHz) | loop bench (MHz) | ratio | within 40 % |"
    lappend lines "| --- | --- | --- | --- | --- |"
    foreach load {0 5m} figures [list $fz $ff] {
        set hand [equation10 $p $figures]
        set loop [dict get $results $strategy tt loop $load]
        set simulated [expr {[dict exists $loop ugf_mhz] ? [dict get $loop ugf_mhz] : {}}]
        if {$simulated eq {}} {
            lappend lines "| [load_label $load] | [format %.3g $hand] | none | - | **no** |"
            continue
        }
        lappend lines "| [load_label $load] | [format %.3g $hand] | [format %.3g $simulated] | [format %.2f [expr {$simulated / $hand}]] | [expr {[agrees $hand $simulated 0.4] ? "yes" : "**no**"}] |"
    }
    lappend lines {}

    lappend lines "## Attempts at strategy ($strategy)" {}
    lappend lines "Each attempt is strategy ($strategy) with the changes named, run on the same benches at every corner without the pole search. The chosen values are the first row." {}
    lappend lines "| attempt | pm | gm | psrr_10k | undershoot | overshoot |"
    lappend lines "| --- | --- | --- | --- | --- | --- |"
    lappend lines "| chosen | [join [worst_cells $results $strategy $limits $corners] { | }] |"
    set n 0
    foreach {label changes} $attempts {
        incr n
        lappend lines "| $n: $label ([join $changes {, }]) | [join [worst_cells $results "$strategy attempt $n" $limits $corners] { | }] |"
    }
    lappend lines {}
    return $lines
}

# The report, in Markdown
proc loopstudy::report {corners runs scale results failures undecided limits hand shares targets measured ops out} {
    variable root
    variable loads
    variable psrr_loads
    variable strategies
    set macro [file join $root xschem study macro.spice]
    set figures_folder [file join $out loopstudy]
    file mkdir $figures_folder
    set lines {}
    lappend lines "# LDO loop study" {}
    lappend lines "Generated by \`make loopstudy\` (tools/loopstudy.tcl) from the macromodels in \`xschem/study/\`. Do not edit it by hand." {}
    lappend lines "Strategies (a) to (c) are the macromodel \`ldo_macro\` (\`xschem/study/macro.spice\`) with their own parameters, and strategy (d) is \`ldo_macro_d\` (\`xschem/study/macro_d.spice\`), each around the kit pass device (\`pfet_01v8\`, W 560 um, L 0.18 um) with 100 pF at VOUT. The benches are the LDO's own \`loop\`, \`psrr\` and \`load_step\` decks, and the pole-zero deck opens the loop at VSENSE. The divider follows the IBIAS of each corner, as a \`res_xhigh_po\` resistor with its declared coefficient does, and so do Rk in (a) to (c) and Rs and Rok in (d). In (d), R2 and Rk are kit \`res_high_po\` segments, which keep their own temperature coefficients." {}

    lappend lines "## Corners" {}
    lappend lines "| corner | process | VIN (V) | temperature (C) | IBIAS (uA) | divider and Rk scale |"
    lappend lines "| --- | --- | --- | --- | --- | --- |"
    foreach corner $corners {
        set name [dict get $corner name]
        set s [dict get $scale $name]
        lappend lines "| $name | [dict get $corner process] | [dict get $corner vdd] | [dict get $corner temp] | [format %.3f [expr {1.0 / $s}]] | [format %.3f $s] |"
    }
    lappend lines {}

    variable chosen
    variable plotted_corners
    variable pz_reach
    variable ties
    lappend lines "## Summary" {}
    lappend lines "The worst figure of each row over the study points, and whether it holds. Loops are run at iload 0, 10 uA, 100 uA, 1 mA and 5 mA, supply rejection at 0 and 5 mA. Every strategy runs at all nine corners of the specification, and the plots show [join $plotted_corners {, }]. A right-half-plane pole in the opened loop disqualifies a strategy. A pole search decides when it finishes with the strategy's usual number of poles, or when what it found before giving up reaches [format %.0e $pz_reach] rad/s; otherwise it is tried again with another time constant of the deck's DC tie ([join $ties {, }] F behind 1 kohm), and a point where no try decides stays undecided." {}
    set header "| strategy |"
    set rule "| --- |"
    foreach row {pm gm psrr_10k undershoot overshoot} {
        set limit [dict get $limits $row]
        set bound [expr {[dict get $limit min] ne {} ? ">= [dict get $limit min]" : "<= [dict get $limit max]"}]
        append header " $row ($bound) |"
        append rule " --- |"
    }
    append header " RHP poles | zero-load current (uA) |"
    append rule " --- | --- |"
    lappend lines $header $rule
    set all_verdicts [dict create]
    foreach strategy $strategies {
        set verdicts [verdicts $results $strategy $limits $corners]
        dict set all_verdicts $strategy $verdicts
        set line "| ($strategy) |"
        foreach row {pm gm psrr_10k undershoot overshoot} {
            lassign [dict get $verdicts $row] value where holds
            append line " [number $value] at $where, [expr {$holds ? "met" : "**missed**"}] |"
        }
        lassign [dict get $verdicts rhp] count open_searches holds
        if {$count > 0} {
            append line " $count, **disqualified** |"
        } elseif {$open_searches > 0} {
            append line " 0, **$open_searches undecided** |"
        } else {
            append line " 0 |"
        }
        set total 0
        foreach {branch current mirrored} [budget_rows $strategy $ops] {
            set total [expr {$total + $current}]
        }
        append line " [format %.1f $total] |"
        lappend lines $line
    }
    lappend lines {}

    variable hand_strategy
    lappend lines "## Hand checks" {}
    lappend lines "Strategy ($hand_strategy) at tt, the hand value from the operating point of the pass device and the macromodel's own transconductances." {}
    lappend lines "A macromodel figure more than 40 % from its hand value is a disagreement, which \`doc/ldo.md\` explains." {}
    lappend lines "| figure | hand | macromodel | ratio | within 40 % |"
    lappend lines "| --- | --- | --- | --- | --- |"
    foreach {label hand_key sim_key unit} {
        "VOUT pole at zero load, (gmp + gmf) Cm / ((Cm + Cgg) CL), against the nearest real pole of the opened loop" vout_pole_hand_khz vout_pole_sim_khz kHz
        "crossover at 5 mA, equation (10), against the loop bench" ugf_hand_mhz ugf_sim_mhz MHz} {
        set h [dict get $hand $hand_key]
        set m [dict get $hand $sim_key]
        lappend lines "| $label | [format %.3g $h] $unit | [format %.3g $m] $unit | [format %.2f [expr {$m / $h}]] | [expr {[agrees $h $m 0.4] ? "yes" : "**no**"}] |"
    }
    lappend lines {}

    variable measured_share
    if {$chosen in $measured_share} {
        lappend lines {*}[report_d $chosen $corners $results $limits $measured $ops]
    } else {
    lappend lines "## Targets of strategy ($chosen)" {}
    lappend lines "Each stage of the chosen strategy at tt, from the macromodel's operating point at zero load and at 5 mA. The output of the pass device is VOUT with the divider, and its capacitance is the 100 pF load." {}
    lappend lines "Values carry SPICE scale suffixes (u for micro, meg for mega)." {}
    lappend lines "| stage | gm at 0 (S) | current at 0 (A) | output resistance at 0 (ohm) | capacitance at 0 (F) | gm at 5 mA (S) | current at 5 mA (A) | output resistance at 5 mA (ohm) | capacitance at 5 mA (F) |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    lassign $targets zero full
    foreach {stage label} {first "first stage, gmI at n1" second "second stage, gmII at n2 (with the pass gate)" pass "pass device MPO at VOUT" mt1 "Mt1 as Rt1 (with Ct1)" mk1 "MK1" mk2 "MK2 at nk" mf "MF"} {
        if {![dict exists $zero $stage]} continue
        set cells {}
        foreach column [list $zero $full] {
            lassign [dict get $column $stage] gm current resistance capacitance
            lappend cells [si_text $gm] [si_text $current]
            lappend cells [expr {$resistance eq {} ? "-" : [si_text $resistance]}]
            lappend cells [expr {$capacitance eq {} ? "-" : [si_text $capacitance]}]
        }
        lappend lines "| $label | [join $cells { | }] |"
    }
    lappend lines {}
    }

    lappend lines "## How VIN ripple reaches n2" {}
    lappend lines "Supply rejection at 10 kHz of strategy ($chosen) at tt when the node to which the second stage's output resistance returns carries only a share (kn2) of the VIN ripple, with the operating point unchanged. With kn2 = 1 the pass gate follows VIN and only the pass device's gds lets the ripple through." {}
    lappend lines "| share of the ripple at the return of R2 | psrr at 10 kHz, 0 load (dB) | psrr at 10 kHz, 5 mA (dB) |"
    lappend lines "| --- | --- | --- |"
    dict for {share by_load} $shares {
        lappend lines "| $share | [number [dict get $by_load 0]] | [number [dict get $by_load 5m]] |"
    }
    lappend lines {}

    set factor 0
    dict for {name s} $scale {
        set factor [expr {max($factor, 1.0 / $s)}]
    }
    foreach strategy $strategies {
        set strategy_file [file join $root xschem study ldo_$strategy.spice]
        set verdicts [dict get $all_verdicts $strategy]
        set shown {}
        foreach corner $corners {
            if {[dict get $corner name] in $plotted_corners} {
                lappend shown $corner
            }
        }
        lappend lines "## Strategy ($strategy)" {}
        lappend lines "[heading $strategy]." {}
        set p [parameters $strategy_file]
        set names {}
        dict for {name value} $p {
            lappend names "$name = [si_text $value]"
        }
        lappend lines "Parameters: [join $names {, }]." {}

        lappend lines "Every branch, the divider included, goes as 1/R of \`res_xhigh_po\` and grows by [format %.3f $factor] at the corner with the largest IBIAS." {}
        lappend lines "| branch at zero load | IBIAS 1 uA (uA) | largest IBIAS (uA) |"
        lappend lines "| --- | --- | --- |"
        set total 0
        set worst_total 0
        foreach {branch current mirrored} [budget_rows $strategy $ops] {
            set worst [expr {$current * $factor}]
            set total [expr {$total + $current}]
            set worst_total [expr {$worst_total + $worst}]
            lappend lines "| $branch | [format %.2f $current] | [format %.2f $worst] |"
        }
        lappend lines "| total | [format %.2f $total] | [format %.2f $worst_total] |" {}

        lappend lines "| corner | load | pm (deg) | gm (dB) | ugf (MHz) | RHP poles | least damping |"
        lappend lines "| --- | --- | --- | --- | --- | --- | --- |"
        foreach corner $corners {
            set name [dict get $corner name]
            foreach load $loads {
                set loop [dict get $results $strategy $name loop $load]
                set pz [dict get $results $strategy $name pz $load]
                set cells {}
                foreach figure {pm_deg gm_db ugf_mhz} digits {1 1 3} {
                    lappend cells [expr {[dict exists $loop $figure] ? [number [dict get $loop $figure] $digits] : "none"}]
                }
                lappend cells [expr {[dict exists $pz rhp] ? [dict get $pz rhp] : "undecided"}]
                lappend cells [expr {[dict exists $pz damping] ? [expr {[dict get $pz damping] eq {} ? "all real" : [format %.2f [dict get $pz damping]]}] : "-"}]
                lappend lines "| $name | [load_label $load] | [join $cells { | }] |"
            }
        }
        lappend lines {}

        lappend lines "| corner | psrr at 10 kHz, 0 load (dB) | psrr at 10 kHz, 5 mA (dB) | psrr at 1 MHz, 0 load (dB) | psrr at 1 MHz, 5 mA (dB) | undershoot (mV) | overshoot (mV) |"
        lappend lines "| --- | --- | --- | --- | --- | --- | --- |"
        foreach corner $corners {
            set name [dict get $corner name]
            set cells {}
            foreach figure {psrr_10k_db psrr_1m_db} {
                foreach load $psrr_loads {
                    set f [dict get $results $strategy $name psrr $load]
                    lappend cells [expr {[dict exists $f $figure] ? [number [dict get $f $figure]] : "none"}]
                }
            }
            set step [dict get $results $strategy $name load_step 0]
            foreach figure {undershoot_mv overshoot_mv} {
                lappend cells [expr {[dict exists $step $figure] ? [number [dict get $step $figure]] : "none"}]
            }
            lappend lines "| $name | [join $cells { | }] |"
        }
        lappend lines {}

        foreach row {pm gm psrr_10k undershoot overshoot rhp} {
            lassign [dict get $verdicts $row] value where holds note
            if {$note ne {}} {
                lappend lines "Note on $row: $note." {}
            }
        }

        foreach corner $shown {
            set name [dict get $corner name]
            set picture [file join $figures_folder ${strategy}_bode_$name.png]
            if {[bode_plot $runs $strategy $name $picture]} {
                lappend lines "!\[strategy ($strategy), $name\](loopstudy/[file tail $picture])" {}
            }
        }
        set picture [file join $figures_folder ${strategy}_step.png]
        if {[step_plot $runs $strategy $shown $picture]} {
            lappend lines "!\[strategy ($strategy), load step\](loopstudy/[file tail $picture])" {}
        }
    }

    if {[llength $undecided]} {
        lappend lines "## Pole searches that did not decide" {}
        lappend lines "ngspice's search gave up or found spurious roots at these points with every tie, so they are neither a pass nor a fail." {}
        foreach line $undecided {
            lappend lines "- $line"
        }
        lappend lines {}
    }
    if {[llength $failures]} {
        lappend lines "## Runs that failed" {}
        foreach failure $failures {
            lappend lines "- $failure"
        }
        lappend lines {}
    }
    spicerun::write_text [file join $out ldo_loop_study.md] [join $lines \n]
}

proc loopstudy::main {argv} {
    variable root
    variable strategies
    set out [file join $root doc]
    set work [file join $root build loopstudy]
    foreach {key value} $argv {
        switch -- $key {
            --out { set out $value }
            --work { set work $value }
            --strategies { set strategies [split $value ,] }
            default { error "loopstudy: unknown option $key" }
        }
    }
    if {[catch {exec sh -c {command -v gnuplot}}]} {
        error "loopstudy: gnuplot is not installed"
    }
    set limits [limits [file join $root signoff ldo.limits.toml]]
    file delete -force $work
    lassign [prepare $work] corners runs scale measured
    set folders {}
    dict for {strategy by_corner} $runs {
        dict for {corner by_bench} $by_corner {
            dict for {bench by_load} $by_bench {
                lappend folders {*}[dict values $by_load]
            }
        }
    }
    spicerun::run $folders
    lassign [collect $runs] results failures undecided
    variable hand_strategy
    set hand [hand_checks $work $hand_strategy]
    set shares [sensitivity $work]
    variable chosen
    variable measured_share
    set targets {}
    set ops {}
    if {$chosen in $measured_share} {
        set ops [operating_points $work $chosen $corners $scale $measured]
    } else {
        set targets [targets $work $chosen]
    }
    report $corners $runs $scale $results $failures $undecided $limits $hand $shares $targets $measured $ops $out
    foreach line [concat $failures $undecided] {
        puts "loopstudy: $line"
    }
    puts "loopstudy: [llength $folders] runs, [llength $failures] failed, [llength $undecided] pole searches undecided, report in [file join $out ldo_loop_study.md]"
    return [expr {[llength $failures] ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loopstudy::main $argv} code]} {
        puts stderr $code
        exit 1
    }
    exit $code
}
