# Unit tests of the loop, supply-rejection and pole-zero benches on analytic circuits

namespace import -force ::tcltest::test
source [file join $root tools spicerun.tcl]

# Study driver
# A missing or broken driver fails its own tests rather than the whole run.
if {![catch {source [file join $root tools loopstudy.tcl]} loopstudy_failure]} {
    set loopstudy_failure {}
}

proc loopstudy_present {} {
    global loopstudy_failure
    if {$loopstudy_failure ne {}} {
        error "tools/loopstudy.tcl did not load: $loopstudy_failure"
    }
    foreach command {::loopstudy::worst ::loopstudy::rhp} {
        if {[info commands $command] eq {}} {
            error "tools/loopstudy.tcl provides no $command"
        }
    }
}

# Benches and circuits
# The loop and psrr decks are the ones that make netlists from xschem/tb.
set loopmeas_cases {
    two_pole      build/ldo/tb/loop.spice  two_pole
    three_pole    build/ldo/tb/loop.spice  three_pole
    flat          build/ldo/tb/loop.spice  flat
    rising        build/ldo/tb/loop.spice  rising
    psrr_lowpass  build/ldo/tb/psrr.spice  psrr_lowpass
    psrr_highpass build/ldo/tb/psrr.spice  psrr_highpass
    pz_stable     xschem/study/pz.sp       two_pole
    pz_positive   xschem/study/pz.sp       positive
}

proc loopmeas_run {root cases} {
    set limits [file join $root signoff ldo.limits.toml]
    set header [spicerun::header [lindex [spicerun::corners $limits tt] 0] {iload 0 rscale 1 tie 1m}]
    set folders {}
    foreach {name bench circuit} $cases {
        set deck [file join $root $bench]
        set includes [spicerun::ibias_source $root $deck]
        lappend includes [file join $root tests cases loops $circuit.spice]
        lappend folders [spicerun::prepare [file join [mat::outdir loopmeas] $name] $header $includes $deck]
    }
    spicerun::run $folders
}

# Every bench in one parallel run
if {![catch {loopmeas_run $root $loopmeas_cases} loopmeas_failure]} {
    set loopmeas_failure {}
}

proc loopmeas_folder {name} {
    global loopmeas_failure
    if {$loopmeas_failure ne {}} {
        error "the benches did not run: $loopmeas_failure"
    }
    return [file join [mat::outdir loopmeas] $name]
}

proc loopmeas_figure {figures name} {
    if {![dict exists $figures $name]} {
        error "the run printed no $name"
    }
    return [dict get $figures $name]
}

proc loopmeas_within {name measured expected tolerance} {
    if {abs($measured - $expected) <= $tolerance} {
        return ok
    }
    return "$name measured $measured against [format %.4g $expected]"
}

# Analytic responses
# Poles and zeros are in Hz, and the zero of highpass at the origin is added apart. The 1 ohm
# output into the bench's 100 pF and VSENSE's 480 kohm adds a pole near 1.6 GHz and a DC loss
# of 1 + 1/480k, so every answer holds both.
set loopmeas_loops {
    two_pole   {dc 1000 zeros {} poles {1e3 3e6}}
    three_pole {dc 2 zeros {} poles {1e6 1e6 1e6}}
    flat       {dc 0.5 zeros {} poles {}}
    rising     {dc 0.5 zeros {10} poles {100 1e6}}
    lowpass    {dc 0.1 zeros {} poles {1e4}}
    highpass   {dc 1 zeros {} poles {1e9}}
}

proc loopmeas_response {name f} {
    global loopmeas_loops
    set loop [dict get $loopmeas_loops $name]
    set output 1.0
    set sense 480e3
    set load 100e-12
    set poles [dict get $loop poles]
    lappend poles [expr {(1 + $output/$sense)/(6.2831853*$output*$load)}]
    set gain [expr {[dict get $loop dc]/(1 + $output/$sense)}]
    set degrees 0.0
    foreach zero [dict get $loop zeros] {
        set gain [expr {$gain*hypot(1, $f/$zero)}]
        set degrees [expr {$degrees + atan($f/$zero)*180/acos(-1)}]
    }
    foreach pole $poles {
        set gain [expr {$gain/hypot(1, $f/$pole)}]
        set degrees [expr {$degrees - atan($f/$pole)*180/acos(-1)}]
    }
    return [list [expr {20*log10($gain)}] $degrees]
}

proc loopmeas_db {name f} {
    lindex [loopmeas_response $name $f] 0
}

proc loopmeas_degrees {name f} {
    lindex [loopmeas_response $name $f] 1
}

# Frequency between low and high where the command gives the target, by bisection in log frequency
proc loopmeas_bisect {command target low high} {
    set below [expr {[{*}$command $low] < $target}]
    if {([{*}$command $high] < $target) == $below} {
        error "$command does not cross $target between $low and $high"
    }
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {sqrt($low*$high)}]
        if {([{*}$command $middle] < $target) == $below} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low*$high)}]
}

# Loop gain
# The two-pole loop crosses near 0.95 MHz with about 72.4 degrees of margin.
test loopmeas-pm {phase margin of the two-pole loop within 1 degree} -body {
    set figures [spicerun::figures [loopmeas_folder two_pole]]
    set ugf [loopmeas_bisect {loopmeas_db two_pole} 0 1e3 1e9]
    loopmeas_within pm_deg [loopmeas_figure $figures pm_deg] \
        [expr {180 + [loopmeas_degrees two_pole $ugf]}] 1
} -result ok

test loopmeas-ugf {unity-gain frequency of the two-pole loop within 2 %} -body {
    set figures [spicerun::figures [loopmeas_folder two_pole]]
    set ugf [expr {[loopmeas_bisect {loopmeas_db two_pole} 0 1e3 1e9]/1e6}]
    loopmeas_within ugf_mhz [loopmeas_figure $figures ugf_mhz] $ugf [expr {0.02*$ugf}]
} -result ok

# Three equal poles reach -180 degrees at sqrt(3) MHz, where the gain of 2 has fallen by 8,
# so the margin is close to 12.04 dB.
test loopmeas-gm {gain margin of the three-pole loop within 0.5 dB} -body {
    set figures [spicerun::figures [loopmeas_folder three_pole]]
    set crossing [loopmeas_bisect {loopmeas_degrees three_pole} -180 1e5 1e8]
    loopmeas_within gm_db [loopmeas_figure $figures gm_db] [expr {-[loopmeas_db three_pole $crossing]}] 0.5
} -result ok

test loopmeas-gm-pm {phase margin of the three-pole loop within 1 degree} -body {
    set figures [spicerun::figures [loopmeas_folder three_pole]]
    set ugf [loopmeas_bisect {loopmeas_db three_pole} 0 1e4 1e8]
    loopmeas_within pm_deg [loopmeas_figure $figures pm_deg] \
        [expr {180 + [loopmeas_degrees three_pole $ugf]}] 1
} -result ok

test loopmeas-flat {a loop gain of 0.5 prints no phase margin or unity-gain frequency} -body {
    set folder [loopmeas_folder flat]
    set figures [spicerun::figures $folder]
    set transcript [spicerun::read_text [file join $folder run.log]]
    list [dict keys $figures] \
        [regexp -line {^loop: the loop gain has no 0 dB crossing from 1 Hz to 10 GHz$} $transcript] \
        [regexp -line {^\s*(pm_deg|ugf_mhz)\M} $transcript]
} -result {gm_db 1 0}

test loopmeas-flat-gm {a phase that never reaches -180 degrees gives the attenuation at 10 GHz} -body {
    set figures [spicerun::figures [loopmeas_folder flat]]
    loopmeas_within gm_db [loopmeas_figure $figures gm_db] [expr {-[loopmeas_db flat 1e10]}] 0.5
} -result ok

# Starts at -6 dB, rises through 0 dB near 17 Hz and falls through it again near 5 MHz
test loopmeas-rising {a loop below 0 dB at 1 Hz is measured at its falling crossing} -body {
    set figures [spicerun::figures [loopmeas_folder rising]]
    set ugf [loopmeas_bisect {loopmeas_db rising} 0 1e5 1e9]
    list [loopmeas_within pm_deg [loopmeas_figure $figures pm_deg] \
            [expr {180 + [loopmeas_degrees rising $ugf]}] 1] \
        [loopmeas_within ugf_mhz [loopmeas_figure $figures ugf_mhz] [expr {$ugf/1e6}] \
            [expr {0.02*$ugf/1e6}]]
} -result {ok ok}

# Supply rejection
test loopmeas-psrr-lowpass {a gain of 0.1 with a 10 kHz pole at 10 kHz and 1 MHz within 0.3 dB} -body {
    set figures [spicerun::figures [loopmeas_folder psrr_lowpass]]
    list \
        [loopmeas_within psrr_10k_db [loopmeas_figure $figures psrr_10k_db] [loopmeas_db lowpass 1e4] 0.3] \
        [loopmeas_within psrr_1m_db [loopmeas_figure $figures psrr_1m_db] [loopmeas_db lowpass 1e6] 0.3]
} -result {ok ok}

# A differentiator (f/10 MHz) with a 1 GHz pole, so about -60 dB and -20 dB
test loopmeas-psrr-highpass {a differentiator at 10 kHz and 1 MHz within 0.3 dB} -body {
    set figures [spicerun::figures [loopmeas_folder psrr_highpass]]
    set expected {}
    foreach frequency {1e4 1e6} {
        lappend expected [expr {20*log10($frequency/1e7) + [loopmeas_db highpass $frequency]}]
    }
    list [loopmeas_within psrr_10k_db [loopmeas_figure $figures psrr_10k_db] [lindex $expected 0] 0.3] \
        [loopmeas_within psrr_1m_db [loopmeas_figure $figures psrr_1m_db] [lindex $expected 1] 0.3]
} -result {ok ok}

test loopmeas-psrr-order {each frequency is reported under its own name} -body {
    set lowpass [spicerun::figures [loopmeas_folder psrr_lowpass]]
    set highpass [spicerun::figures [loopmeas_folder psrr_highpass]]
    list [expr {[loopmeas_figure $lowpass psrr_1m_db] < [loopmeas_figure $lowpass psrr_10k_db] - 30}] \
        [expr {[loopmeas_figure $highpass psrr_10k_db] < [loopmeas_figure $highpass psrr_1m_db] - 30}]
} -result {1 1}

# Poles
proc loopmeas_has_pole {poles re} {
    foreach pole $poles {
        lassign $pole real imaginary
        if {abs($real - $re) <= 0.01*abs($re) && abs($imaginary) <= 0.01*abs($re)} {
            return 1
        }
    }
    return 0
}

test loopmeas-pz-stable {the two-pole loop has no right-half-plane pole} -body {
    loopstudy::rhp [spicerun::poles [loopmeas_folder pz_stable]]
} -result 0

test loopmeas-pz-stable-poles {the two-pole loop has its poles at 1 kHz and 3 MHz} -body {
    set poles [spicerun::poles [loopmeas_folder pz_stable]]
    list [loopmeas_has_pole $poles [expr {-6.2831853e3}]] [loopmeas_has_pole $poles [expr {-6.2831853*3e6}]]
} -result {1 1}

test loopmeas-pz-positive {the positive local loop gives a right-half-plane pole} -body {
    expr {[loopstudy::rhp [spicerun::poles [loopmeas_folder pz_positive]]] >= 1}
} -result 1

test loopmeas-pz-positive-pole {the right-half-plane pole lies at +1 mS over 1 nF} -body {
    loopmeas_has_pole [spicerun::poles [loopmeas_folder pz_positive]] 1e6
} -result 1

# Worst value
test loopmeas-worst-min {the smallest value is found first, inside and last} -setup loopstudy_present -body {
    list [loopstudy::worst {ss_cold 48.25 tt 62.5 ff_hot 71.75} min] \
        [loopstudy::worst {tt 62.5 ss_cold 48.25 ff_hot 71.75} min] \
        [loopstudy::worst {tt 62.5 ff_hot 71.75 ss_cold 48.25} min]
} -result {{ss_cold 48.25} {ss_cold 48.25} {ss_cold 48.25}}

test loopmeas-worst-max {the largest value is found first, inside and last} -setup loopstudy_present -body {
    list [loopstudy::worst {ss_hot -40.25 tt -52.5 ff_cold -61.5} max] \
        [loopstudy::worst {tt -52.5 ss_hot -40.25 ff_cold -61.5} max] \
        [loopstudy::worst {tt -52.5 ff_cold -61.5 ss_hot -40.25} max]
} -result {{ss_hot -40.25} {ss_hot -40.25} {ss_hot -40.25}}

test loopmeas-worst-two {two values in both orders} -setup loopstudy_present -body {
    list [loopstudy::worst {a 1.5 b 2.5} min] [loopstudy::worst {b 2.5 a 1.5} min] \
        [loopstudy::worst {a 1.5 b 2.5} max] [loopstudy::worst {b 2.5 a 1.5} max]
} -result {{a 1.5} {a 1.5} {b 2.5} {b 2.5}}

test loopmeas-worst-empty {an empty dict fails} -setup loopstudy_present -body {
    loopstudy::worst {} min
} -returnCodes error -match glob -result *

test loopmeas-worst-text {a value that is not a number fails for both senses} -setup loopstudy_present -body {
    list [catch {loopstudy::worst {tt 62.5 ss_cold abc ff_hot 71.75} min}] \
        [catch {loopstudy::worst {tt 62.5 ss_cold abc ff_hot 71.75} max}]
} -result {1 1}

test loopmeas-worst-sense {an unknown sense fails} -setup loopstudy_present -body {
    loopstudy::worst {tt 62.5 ss_cold 48.25} median
} -returnCodes error -match glob -result *

# Right-half-plane count
test loopmeas-rhp-right {a pole just right of zero is counted} -setup loopstudy_present -body {
    loopstudy::rhp {{1e-9 2e3} {-6.3e3 0}}
} -result 1

test loopmeas-rhp-left {a pole just left of zero is not counted} -setup loopstudy_present -body {
    loopstudy::rhp {{-1e-9 2e3} {-6.3e3 0}}
} -result 0

test loopmeas-rhp-small {a right-half-plane pole under 1 rad/s is ignored} -setup loopstudy_present -body {
    loopstudy::rhp {{0.5 0.5} {1e-3 0} {-6.3e3 0}}
} -result 0

test loopmeas-rhp-mixed {poles from 1 rad/s up are counted, conjugates each} -setup loopstudy_present -body {
    loopstudy::rhp {{1.0 0.0} {2e5 3e6} {2e5 -3e6} {0.5 0.0} {-1e3 0.0}}
} -result 3

# Run library faults
proc loopmeas_fake {name status log} {
    set folder [file join [mat::outdir loopmeas_faults] $name]
    file delete -force $folder
    file mkdir $folder
    spicerun::write_text [file join $folder status] "$status\n"
    spicerun::write_text [file join $folder run.log] $log
    return $folder
}

proc loopmeas_limits {name text} {
    set path [file join [mat::outdir loopmeas_faults] $name.toml]
    spicerun::write_text $path $text
    return $path
}

test loopmeas-fault-good {a finished run gives its figures} -body {
    spicerun::figures [loopmeas_fake good 0 "Circuit: x\npm_deg = 61.5\nugf_mhz = 2.5e-1\n"]
} -result {pm_deg 61.5 ugf_mhz 2.5e-1}

test loopmeas-fault-missing {a missing run folder fails} -body {
    spicerun::figures [file join [mat::outdir loopmeas_faults] absent]
} -returnCodes error -match glob -result {*holds no finished run*}

test loopmeas-fault-status {a run with a non-zero status fails} -body {
    spicerun::figures [loopmeas_fake status 1 "pm_deg = 61.5\n"]
} -returnCodes error -match glob -result {*ngspice exited with 1*}

test loopmeas-fault-error {a log with an error line fails} -body {
    spicerun::figures [loopmeas_fake error 0 "Error: unknown subckt: xdut\npm_deg = 61.5\n"]
} -returnCodes error -match glob -result {*ngspice error*Error: unknown subckt*}

test loopmeas-fault-nan {a figure printed as nan fails} -body {
    spicerun::figures [loopmeas_fake nan 0 "pm_deg = nan\n"]
} -returnCodes error -match glob -result {*printed pm_deg as 'nan'*}

test loopmeas-fault-text {a figure printed as text fails} -body {
    spicerun::figures [loopmeas_fake text 0 "pm_deg = abc\n"]
} -returnCodes error -match glob -result {*printed pm_deg as 'abc'*}

test loopmeas-fault-pole {a pole with a garbled part fails} -body {
    spicerun::poles [loopmeas_fake pole 0 "pole(1) = -6.28e+03,0.0e+00\npole(2) = -1.88e+07,abc\n"]
} -returnCodes error -match glob -result {*printed the pole 'pole(2) = -1.88e+07,abc'*}

test loopmeas-fault-pole-part {a pole without its imaginary part fails} -body {
    spicerun::poles [loopmeas_fake pole_part 0 "pole(1) = -6.28e+03\n"]
} -returnCodes error -match glob -result {*printed the pole 'pole(1) = -6.28e+03'*}

test loopmeas-fault-pole-none {a run without poles fails} -body {
    spicerun::poles [loopmeas_fake pole_none 0 "No. of Data Rows : 1\n"]
} -returnCodes error -match glob -result {*printed no pole*}

test loopmeas-fault-corner {a limits file without the corner asked for fails} -body {
    set limits [loopmeas_limits corner \
        "\[\[corner\]\]\nname = \"ss\"\nprocess = \"ss\"\nvdd = 1.6\ntemp = 27\n"]
    spicerun::corners $limits tt
} -returnCodes error -match glob -result {*has no corner tt*}

test loopmeas-fault-process {a corner row without process fails} -body {
    spicerun::corners [loopmeas_limits process "\[\[corner\]\]\nname = \"tt\"\nvdd = 1.8\ntemp = 27\n"] tt
} -returnCodes error -match glob -result {*has no process*}

test loopmeas-fault-limits {a missing limits file fails} -body {
    spicerun::corners [file join [mat::outdir loopmeas_faults] absent.toml] tt
} -returnCodes error -match glob -result {*cannot read*}

# Pole searches that give up
test loopmeas-gave-up-read {a search that reached its iteration limit is noticed} -body {
    spicerun::search_gave_up [loopmeas_fake gave_up 0 \
        "pole(1) = -6.28e+03,0.0e+00\nWarning: Pole-zero iteration limit reached; giving up after 271 trials\n"]
} -result 1

test loopmeas-gave-up-none {a complete search is taken as complete} -body {
    spicerun::search_gave_up [loopmeas_fake complete 0 "pole(1) = -6.28e+03,0.0e+00\n"]
} -result 0

test loopmeas-decided-complete {a complete search decides} -body {
    loopstudy_present
    loopstudy::pz_decided {{-6.28e3 0} {-1.9e7 0}} 0
} -result 1

test loopmeas-decided-above {a search that gave up just above the reach decides} -body {
    loopstudy_present
    loopstudy::pz_decided {{-6.28e3 0} {-1.01e11 0}} 1
} -result 1

test loopmeas-decided-below {a search that gave up just below the reach does not} -body {
    loopstudy_present
    loopstudy::pz_decided {{-6.28e3 0} {-0.99e11 0}} 1
} -result 0

test loopmeas-decided-order {the largest pole counts wherever it is listed} -body {
    loopstudy_present
    list [loopstudy::pz_decided {{-2e11 0} {-6.28e3 0}} 1] [loopstudy::pz_decided {{-6.28e3 0} {-2e11 0}} 1]
} -result {1 1}

test loopmeas-search-gave-up-short {a search that gave up after one pole asks for another try} -body {
    loopstudy_present
    set folder [loopmeas_fake short 0 \
        "all = -1.00000e+00,0.000000e+00\nWarning: Pole-zero iteration limit reached; giving up after 271 trials\n"]
    list [catch {loopstudy::search $folder} message options] [dict get $options -errorcode]
} -result {1 GAVE_UP}

test loopmeas-search-garbled {a garbled pole from a search that finished fails outright} -body {
    loopstudy_present
    set folder [loopmeas_fake garbled_search 0 "pole(1) = -6.28e+03,abc\n"]
    list [catch {loopstudy::search $folder} message options] [dict get $options -errorcode] $message
} -match glob -result {1 NONE *printed the pole*}

test loopmeas-retry-tie {a second try changes the tie and nothing else} -body {
    loopstudy_present
    set folder [loopmeas_fake retry 0 ""]
    spicerun::write_text [file join $folder .spiceinit] "set num_threads=1\n"
    spicerun::write_text [file join $folder run.sp] "pz deck\n.param iload=0\n.param tie=1m\nCslow slow 0 {tie}\n.end\n"
    spicerun::read_text [file join [loopstudy::retry $folder 100u] run.sp]
} -result "pz deck\n.param iload=0\n.param tie=100u\nCslow slow 0 {tie}\n.end\n"

test loopmeas-retry-no-tie {a deck without a tie cannot be tried again} -body {
    loopstudy_present
    set folder [loopmeas_fake retry_none 0 ""]
    spicerun::write_text [file join $folder .spiceinit] "set num_threads=1\n"
    spicerun::write_text [file join $folder run.sp] "pz deck\n.param iload=0\n.end\n"
    loopstudy::retry $folder 100u
} -returnCodes error -match glob -result {*sets no tie*}

test loopmeas-usual-count {the usual pole count is the most common one, in either order} -body {
    loopstudy_present
    list [loopstudy::usual_count {19 19 56}] [loopstudy::usual_count {56 19 19}] [loopstudy::usual_count {20 19 20 19 19}]
} -result {19 19 19}

test loopmeas-usual-count-tie {between equally common counts the smaller is taken} -body {
    loopstudy_present
    list [loopstudy::usual_count {56 19}] [loopstudy::usual_count {19 56}]
} -result {19 19}

test loopmeas-usual-count-none {no decided search fails} -body {
    loopstudy_present
    loopstudy::usual_count {}
} -returnCodes error -match glob -result {*no pole search decided*}

test loopmeas-run-vanished {a run folder that is gone leaves no status behind and fails} -body {
    set folder [file join [mat::outdir loopmeas_faults] vanished]
    file delete -force $folder
    set here [pwd]
    file delete -force [file join $here status]
    spicerun::run [list $folder]
    list [file exists [file join $here status]] [catch {spicerun::figures $folder} message] $message
} -match glob -result {0 1 *holds no finished run*}
