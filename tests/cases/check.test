# Unit tests of mat::check: real sign-off of a clean and a broken cell, and every refusal

namespace import -force ::tcltest::test

proc check_root {} {
    return [file dirname $mat::home]
}

# The sweep's input pair under a name of its own, drawn once
proc check_cell {name} {
    if {[cellname list exists $name] in {0 {}}} {
        return [mat::pair -name $name -dev nfet_01v8 -w 2 -l 1 -nf 4 -pattern ABBA -dummies 1]
    }
    return {}
}

# A stand-in for signoff on PATH that runs the given shell lines
proc check_standin {lines} {
    set dir [file join $mat::build standin]
    file mkdir $dir
    set path [file join $dir signoff]
    set f [open $path w]
    puts $f "#!/bin/sh"
    puts $f $lines
    close $f
    file attributes $path -permissions 0755
    return $dir
}

# A report in the cell's run folder, or none when text is empty
proc check_report_file {cell text} {
    set dir [mat::check::run_folder [check_root] $cell]
    if {$text eq {}} {
        file delete -force $dir
        return
    }
    file mkdir $dir
    set f [open [file join $dir report.json] w]
    puts $f $text
    close $f
}

proc check_with_path {dir body} {
    set saved $::env(PATH)
    set ::env(PATH) $dir
    try {
        return [uplevel 1 $body]
    } finally {
        set ::env(PATH) $saved
    }
}

# Real sign-off runs
test check-clean {a clean sweep cell passes drc, lvs and pex} -body {
    check_cell chk_inp
    set verdict [mat::check chk_inp]
    set report [mat::check_report chk_inp]
    list [string match "SIGNOFF PARTIAL *" $verdict] \
        [string match "*: 3 passed;*" $verdict] \
        [regexp -nocase {fail} $verdict] \
        [dict get $report drc] [dict get $report lvs] [dict get $report pex]
} -result {1 1 0 pass pass pass}

test check-files {the check folder holds the GDS, the SPICE view, the configuration and the whole output} -body {
    lassign [mat::check::folder chk_inp] root rel
    set dir [file join $root $rel]
    set text [mat::read_text [file join $dir signoff.txt]]
    set lines [split [string trimright $text \n] \n]
    list [file isfile [file join $dir chk_inp.gds]] \
        [expr {[mat::read_text [file join $dir chk_inp.spice]] eq \
            [mat::read_text [file join [mat::outdir spice] chk_inp.spice]]}] \
        [file isfile [file join $dir check_chk_inp.toml]] \
        [string match "signoff *" [lindex $lines 0]] \
        [string match "SIGNOFF PARTIAL *" [lindex $lines end]]
} -result {1 1 1 1 1}

test check-cut {a gate rail cut by test code fails lvs} -body {
    set r [check_cell chk_cut]
    lassign [dict get [dict get $r ports] GA rect] x1 y1 x2 y2
    set mid [mat::u [expr {($x1 + $x2) / 2.0}]]
    set half [mat::u 0.1]
    load chk_cut -silent
    mat::setbox [expr {$mid - $half}] [mat::u $y1] [expr {$mid + $half}] [mat::u $y2]
    magic::erase m2
    set verdict [mat::check chk_cut]
    set report [mat::check_report chk_cut]
    list [string match "SIGNOFF FAIL *" $verdict] [dict get $report drc] [dict get $report lvs]
} -result {1 pass fail}

# Refusals before anything is written
test check-missing {a cell that Magic does not have is refused by name} -body {
    mat::check chk_none
} -returnCodes error -match glob -result {*no cell named chk_none*}

test check-name {a garbled cell name is refused} -body {
    mat::check {chk inp"}
} -returnCodes error -match glob -result {*'chk inp"' is not a cell name*}

test check-no-view {a cell without a SPICE view is refused with the path looked for} -body {
    set previous [cellname list self]
    cellname create chk_bare
    load chk_bare -silent
    mat::paint m1 0 0 200 200
    load $previous -silent
    set code [catch {mat::check chk_bare} err]
    lassign [mat::check::folder chk_bare] root rel
    list $code [string match "*chk_bare has no SPICE view*chk_bare.spice" $err] \
        [file exists [file join $root $rel]]
} -result {1 1 0}

test check-outside {a build folder beside the root, whose name starts with the root's, is refused} -setup {
    set saved [mat::setup]
    mat::setup -build [check_root]x
} -body {
    check_cell chk_inp
    set code [catch {mat::check chk_inp} err]
    list $code [string match "*lies outside the project root*" $err] [file exists [check_root]x]
} -cleanup {
    mat::setup {*}$saved
} -result {1 1 0}

test check-above {a build folder above the root is refused} -setup {
    set saved [mat::setup]
    mat::setup -build [file dirname [check_root]]
} -body {
    mat::check::folder chk_inp
} -cleanup {
    mat::setup {*}$saved
} -returnCodes error -match glob -result {*lies outside the project root*}

test check-inside {a build folder at the root itself gives a check folder relative to it} -setup {
    set saved [mat::setup]
    mat::setup -build [check_root]
} -body {
    lassign [mat::check::folder chk_inp] root rel
    list [expr {$root eq [file normalize [check_root]]}] $rel
} -cleanup {
    mat::setup {*}$saved
} -result {1 check/chk_inp}

# signoff absent, broken or stood in for
test check-no-signoff {a PATH without signoff is an error, never a pass} -body {
    check_cell chk_inp
    set empty [file join $mat::build empty]
    file mkdir $empty
    check_with_path $empty {mat::check chk_inp}
} -returnCodes error -match glob -result {*signoff is not on PATH*}

test check-no-verdict {output without a verdict line is an error} -body {
    check_cell chk_inp
    set dir [check_standin {echo "signoff 1.6c: check_chk_inp (analog, sky130)"
echo "PASS  drc          1 of 1 items passed, 4 s"
exit 0}]
    check_with_path $dir:$::env(PATH) {mat::check chk_inp}
} -returnCodes error -match glob -result {*signoff gave no verdict line for chk_inp*}

test check-killed {a signoff that is killed is an error} -body {
    check_cell chk_inp
    set dir [check_standin {echo "SIGNOFF PASS check_chk_inp"
kill -9 $$}]
    check_with_path $dir:$::env(PATH) {mat::check chk_inp}
} -returnCodes error -match glob -result {*signoff did not finish*}

test check-verdict-last-fail {the last verdict line is returned, and exit 1 is no error} -body {
    check_cell chk_inp
    set dir [check_standin {echo "SIGNOFF PARTIAL first"
echo "SIGNOFF FAIL last"
exit 1}]
    check_with_path $dir:$::env(PATH) {mat::check chk_inp}
} -result {SIGNOFF FAIL last}

test check-verdict-last-partial {the last verdict line is returned in the other order too} -body {
    check_cell chk_inp
    set dir [check_standin {echo "SIGNOFF FAIL first"
echo "SIGNOFF PARTIAL last"
exit 0}]
    check_with_path $dir:$::env(PATH) {mat::check chk_inp}
} -result {SIGNOFF PARTIAL last}

test check-session-kept {the designer's edit cell is loaded back after the check} -body {
    check_cell chk_inp
    set previous [cellname list self]
    if {[cellname list exists chk_kept] in {0 {}}} {
        cellname create chk_kept
    }
    load chk_kept -silent
    set dir [check_standin {echo "SIGNOFF PARTIAL kept"}]
    check_with_path $dir:$::env(PATH) {mat::check chk_inp}
    set now [cellname list self]
    load $previous -silent
    set now
} -result chk_kept

# Reports
test check-report-stale {a report from an earlier run is not read after a run that wrote none} -body {
    check_cell chk_inp
    check_report_file chk_inp {{"name": "check_chk_inp", "checks": {"drc": {"status": "pass"}}}}
    set before [mat::check_report chk_inp]
    set dir [check_standin {echo "SIGNOFF PARTIAL no report"}]
    check_with_path $dir:$::env(PATH) {mat::check chk_inp}
    list $before [catch {mat::check_report chk_inp} err] $err
} -match glob -result {{drc pass} 1 {*chk_inp has no sign-off report*}}

test check-report-missing {a cell never checked has no report} -body {
    mat::check_report chk_never
} -returnCodes error -match glob -result {*chk_never has no sign-off report*}

test check-report-garbled {a report that is not JSON is an error} -body {
    check_report_file chk_garbled {"name": "check_chk_garbled", "checks": [}
    mat::check_report chk_garbled
} -cleanup {
    check_report_file chk_garbled {}
} -returnCodes error -match glob -result {*is not a JSON report*}

test check-report-truncated {a report cut short is an error} -body {
    set whole {{"name": "check_chk_short", "checks": {"drc": {"status": "pass"}}}}
    check_report_file chk_short [string range $whole 0 end-1]
    mat::check_report chk_short
} -cleanup {
    check_report_file chk_short {}
} -returnCodes error -match glob -result {*is not a JSON report*}

test check-report-other {a report of another run is an error} -body {
    check_report_file chk_other {{"name": "prims", "checks": {"drc": {"status": "pass"}}}}
    mat::check_report chk_other
} -cleanup {
    check_report_file chk_other {}
} -returnCodes error -match glob -result {*is not the report of check_chk_other*}

test check-report-empty {a report without checks is an error} -body {
    check_report_file chk_empty {{"name": "check_chk_empty", "checks": {}}}
    mat::check_report chk_empty
} -cleanup {
    check_report_file chk_empty {}
} -returnCodes error -match glob -result {*holds no checks*}

test check-report-no-status {a check without a status is an error} -body {
    check_report_file chk_nostatus {{"name": "check_chk_nostatus", "checks": {"drc": {"status": "pass"}, "lvs": {"seconds": 1}}}}
    mat::check_report chk_nostatus
} -cleanup {
    check_report_file chk_nostatus {}
} -returnCodes error -match glob -result {*gives no status for lvs*}

# Agreement with a whole sign-off report

# A sweep report of the given item statuses, {check {cell status ...} ...}
proc check_sweep_file {name items} {
    set parts {}
    dict for {check list} $items {
        set entries {}
        foreach {cell status} $list {
            lappend entries "{\"name\": \"$cell\", \"status\": \"$status\", \"text\": \"\"}"
        }
        lappend parts "\"$check\": {\"status\": \"pass\", \"items\": \[[join $entries {, }]\]}"
    }
    set path [file join $mat::build $name.json]
    set f [open $path w]
    puts $f "{\"name\": \"prims\", \"checks\": {[join $parts {, }]}}"
    close $f
    return $path
}

proc check_own {cell lvs} {
    check_report_file $cell "{\"name\": \"check_$cell\", \"checks\": {\"drc\": {\"status\": \"pass\"}, \"lvs\": {\"status\": \"$lvs\"}, \"pex\": {\"status\": \"pass\"}}}"
}

test check-agrees {a cell with the same statuses in both reports agrees} -body {
    check_own chk_agree pass
    set sweep [check_sweep_file agree {drc {x fail chk_agree pass} lvs {chk_agree pass} pex {chk_agree pass}}]
    mat::check_agrees chk_agree $sweep
} -cleanup {
    check_report_file chk_agree {}
} -result {}

test check-agrees-sweep-fails {a sweep that fails a check that mat::check passed disagrees} -body {
    check_own chk_agree pass
    set sweep [check_sweep_file differ1 {drc {chk_agree pass} lvs {chk_agree fail} pex {chk_agree pass}}]
    mat::check_agrees chk_agree $sweep
} -cleanup {
    check_report_file chk_agree {}
} -match glob -result {lvs is fail in * and pass in mat::check}

test check-agrees-check-fails {a check that fails what the sweep passed disagrees} -body {
    check_own chk_agree fail
    set sweep [check_sweep_file differ2 {drc {chk_agree pass} lvs {chk_agree pass} pex {chk_agree pass}}]
    mat::check_agrees chk_agree $sweep
} -cleanup {
    check_report_file chk_agree {}
} -match glob -result {lvs is pass in * and fail in mat::check}

test check-agrees-absent {a cell that the sweep report lacks is an error} -body {
    check_own chk_agree pass
    set sweep [check_sweep_file absent {drc {chk_other pass} lvs {chk_agree pass} pex {chk_agree pass}}]
    mat::check_agrees chk_agree $sweep
} -cleanup {
    check_report_file chk_agree {}
} -returnCodes error -match glob -result {*has 0 drc items of chk_agree*}

test check-agrees-twice {a cell listed twice in the sweep report is an error} -body {
    check_own chk_agree pass
    set sweep [check_sweep_file twice {drc {chk_agree pass chk_agree pass} lvs {chk_agree pass} pex {chk_agree pass}}]
    mat::check_agrees chk_agree $sweep
} -cleanup {
    check_report_file chk_agree {}
} -returnCodes error -match glob -result {*has 2 drc items of chk_agree*}

test check-agrees-no-check {a sweep report without pex items is an error} -body {
    check_own chk_agree pass
    set sweep [check_sweep_file nopex {drc {chk_agree pass} lvs {chk_agree pass}}]
    mat::check_agrees chk_agree $sweep
} -cleanup {
    check_report_file chk_agree {}
} -returnCodes error -match glob -result {*has no pex items*}

test check-agrees-garbled {a garbled sweep report is an error} -body {
    check_own chk_agree pass
    set path [file join $mat::build garbled.json]
    set f [open $path w]
    puts $f "\{\"name\": \"prims\", \"checks\": "
    close $f
    mat::check_agrees chk_agree $path
} -cleanup {
    check_report_file chk_agree {}
} -returnCodes error -match glob -result {*is not a JSON report*}

test check-agrees-missing {a missing sweep report is an error} -body {
    check_own chk_agree pass
    mat::check_agrees chk_agree [file join $mat::build nothere.json]
} -cleanup {
    check_report_file chk_agree {}
} -returnCodes error -match glob -result {*cannot be read*}
