# Tests of tools/ringcheck: good rings pass, and every broken list, record
# or ring, each made by the test from a good one, fails with its reason

namespace import -force ::tcltest::test

# A plain core cell to ring, whose GDS box is its metal2 box
proc rc_core {} {
    if {[cellname list exists rc_core] in {0 {}}} {
        mat::begin_cell rc_core rc_core
        mat::paint m2 0 0 400 200
        mat::end_cell rc_core
    }
    return rc_core
}

# A block of its own folder: instances at the given points (um), each ringed
# by the ring calls the script gives.  Returns the folder.
proc rc_block {case places script} {
    set saved [mat::setup]
    mat::setup -block rc_$case
    set dir [mat::outdir {}]
    file delete -force $dir
    file mkdir $dir
    rc_core
    mat::begin_cell rc_block rc_$case
    foreach {id x y} $places {
        mat::instance rc_core -name $id -at [list $x $y]
    }
    uplevel 1 $script
    mat::setup {*}$saved
    return $dir
}

proc rc_gds {case} {
    set saved [mat::setup]
    mat::setup -block rc_$case
    load rc_$case -silent
    gds write [file join [mat::outdir gds] rc_$case.gds]
    mat::setup {*}$saved
}

# Run ringcheck on a block's folder with the given list text.  Returns the
# exit code and the output.
proc rc_run {dir list {gds {}}} {
    set path [file join $dir rings.list]
    if {$list ne "-"} {
        set f [open $path w]
        puts -nonewline $f $list
        close $f
    }
    if {$gds eq {}} {
        set gds [file join $dir gds {{cell}.gds}]
    }
    set code 0
    if {[catch {exec [file join $::root tools ringcheck] $path [file join $dir rings] $gds 2>@1} out opts]} {
        set code [lindex [dict get $opts -errorcode] end]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $code $out]
}

# The exit code and the first line of a run
proc rc_first {run} {
    lassign $run code out
    return [list $code [lindex [split $out \n] 0]]
}

# Erase one Magic layer of a ring cell in a box (grid units)
proc rc_cut {ring layer x1 y1 x2 y2} {
    set parent [cellname list self]
    load $ring -silent
    box values $x1 $y1 $x2 $y2
    erase $layer
    load $parent -silent
}

proc rc_write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# One ptap ring around one core, and its GDS
proc rc_good {case {type ptap}} {
    set dir [rc_block $case {inp 0 0} [list mat::guardring -around inp -type $type -name rc_${case}_ring]]
    rc_gds $case
    return $dir
}

# Bottom strip of a ring: x1 y1 x2 y2 of the tap band, in grid units
proc rc_bottom {case} {
    set ring rc_${case}_ring
    lassign [mat::instance_bbox $ring] x1 y1 x2 y2
    set tw [mat::u $mat::guardring::tap_width]
    return [list $x1 $y1 $x2 [expr {$y1 + $tw}]]
}

# Good rings

test ringcheck-good-ptap {a closed ptap ring around its instance passes} -body {
    set dir [rc_good gp]
    rc_run $dir "rc_gp_ring rc_gp inp\n"
} -match glob -result {0 {PASS rc_gp_ring: ptap on VSS, tap, li1 and met1 closed around inp in rc_gp*0 failures}}

test ringcheck-good-ntap {a closed ntap ring in its n-well passes} -body {
    set dir [rc_good gn ntap]
    rc_run $dir "rc_gn_ring rc_gn inp\n"
} -match glob -result {0 {PASS rc_gn_ring: ntap on VDD*0 failures}}

test ringcheck-good-two-orders {two instances pass in either order of the list} -body {
    set dir [rc_block g2 {inp 0 0 ld 4 0} {mat::guardring -around {inp ld} -type ptap -name rc_g2_ring}]
    rc_gds g2
    list [lindex [rc_run $dir "rc_g2_ring rc_g2 inp ld\n"] 0] [lindex [rc_run $dir "rc_g2_ring rc_g2 ld inp\n"] 0]
} -result {0 0}

test ringcheck-good-comments {comments and blank lines of the list are skipped} -body {
    set dir [rc_good gc]
    lindex [rc_run $dir "# ring block instances\n\nrc_gc_ring rc_gc inp   # the core\n"] 0
} -result 0

# Gaps of one grid step

test ringcheck-gap-met1 {a 5 nm gap in the metal1 alone fails on metal1} -body {
    set dir [rc_block gm {inp 0 0} {mat::guardring -around inp -type ptap -name rc_gm_ring}]
    lassign [rc_bottom gm] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    rc_cut rc_gm_ring m1 $x $y1 [expr {$x + 1}] $y2
    rc_gds gm
    rc_first [rc_run $dir "rc_gm_ring rc_gm inp\n"]
} -result {1 {FAIL rc_gm_ring: met1 is not a closed loop}}

test ringcheck-gap-li1 {a 5 nm gap in the local interconnect alone fails on li1} -body {
    set dir [rc_block gl {inp 0 0} {mat::guardring -around inp -type ptap -name rc_gl_ring}]
    lassign [rc_bottom gl] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    rc_cut rc_gl_ring li $x $y1 [expr {$x + 1}] $y2
    rc_gds gl
    rc_first [rc_run $dir "rc_gl_ring rc_gl inp\n"]
} -result {1 {FAIL rc_gl_ring: li1 is not a closed loop}}

test ringcheck-gap-tap {a 5 nm gap in the tap alone fails on tap} -body {
    set dir [rc_block gt {inp 0 0} {mat::guardring -around inp -type ptap -name rc_gt_ring}]
    lassign [rc_bottom gt] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    rc_cut rc_gt_ring psd $x $y1 [expr {$x + 1}] $y2
    rc_gds gt
    rc_first [rc_run $dir "rc_gt_ring rc_gt inp\n"]
} -result {1 {FAIL rc_gt_ring: tap is not a closed loop}}

test ringcheck-gap-ntap {a 5 nm gap in the tap of an ntap ring fails on tap} -body {
    set dir [rc_block gu {inp 0 0} {mat::guardring -around inp -type ntap -name rc_gu_ring}]
    lassign [dict get [mat::guardring::plan ntap [mat::instance_bbox inp]] tap] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    rc_cut rc_gu_ring nsd $x $y1 [expr {$x + 1}] [expr {$y1 + [mat::u $mat::guardring::tap_width]}]
    rc_gds gu
    rc_first [rc_run $dir "rc_gu_ring rc_gu inp\n"]
} -result {1 {FAIL rc_gu_ring: tap is not a closed loop}}

test ringcheck-gap-corner {metal1 cut by one grid step where a strip meets the corner fails} -body {
    set dir [rc_block gk {inp 0 0} {mat::guardring -around inp -type ptap -name rc_gk_ring}]
    lassign [mat::instance_bbox rc_gk_ring] x1 y1 x2 y2
    set tw [mat::u $mat::guardring::tap_width]
    rc_cut rc_gk_ring m1 [expr {$x1 + $tw}] $y1 [expr {$x1 + $tw + 1}] [expr {$y1 + $tw}]
    rc_gds gk
    rc_first [rc_run $dir "rc_gk_ring rc_gk inp\n"]
} -result {1 {FAIL rc_gk_ring: met1 is not a closed loop}}

test ringcheck-notch {a cut halfway across a strip leaves the loop closed} -body {
    set dir [rc_block gj {inp 0 0} {mat::guardring -around inp -type ptap -name rc_gj_ring}]
    lassign [rc_bottom gj] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2}]
    rc_cut rc_gj_ring m1 $x $y1 [expr {$x + 1}] [expr {($y1 + $y2) / 2}]
    rc_gds gj
    rc_first [rc_run $dir "rc_gj_ring rc_gj inp\n"]
} -result {0 {PASS rc_gj_ring: ptap on VSS, tap, li1 and met1 closed around inp in rc_gj}}

# Instances against the hole, from the GDS

test ringcheck-outside-one-step {an instance one grid step past the hole fails on the tap} -body {
    set dir [rc_block go {inp 0 0} {mat::guardring -around inp -type ptap -name rc_go_ring}]
    set gap [dict get [mat::guardring::plan ptap [mat::instance_bbox inp]] gap]
    select cell inp
    delete
    mat::instance rc_core -name inp -at [list [mat::um [expr {-$gap - 1}]] 0]
    rc_gds go
    rc_run $dir "rc_go_ring rc_go inp\n"
} -match glob -result {1 {FAIL rc_go_ring: tap loop's hole does not hold inp by 0.005 um*}}

test ringcheck-at-hole-edge {an instance that touches the hole's edge passes} -body {
    set dir [rc_block ge {inp 0 0} {mat::guardring -around inp -type ptap -name rc_ge_ring}]
    set gap [dict get [mat::guardring::plan ptap [mat::instance_bbox inp]] gap]
    select cell inp
    delete
    mat::instance rc_core -name inp -at [list [mat::um [expr {-$gap}]] 0]
    rc_gds ge
    lindex [rc_run $dir "rc_ge_ring rc_ge inp\n"] 0
} -result 0

test ringcheck-outside-either-order {the instance outside is named whichever order the list gives} -body {
    set dir [rc_block gw {inp 0 0 ld 4 0} {mat::guardring -around {inp ld} -type ptap -name rc_gw_ring}]
    select cell ld
    delete
    mat::instance rc_core -name ld -at {4 3}
    rc_gds gw
    set a [lindex [rc_run $dir "rc_gw_ring rc_gw inp ld\n"] 1]
    set b [lindex [rc_run $dir "rc_gw_ring rc_gw ld inp\n"] 1]
    list [regexp {does not hold ld by} $a] [regexp {does not hold ld by} $b] [regexp {hold inp} $a$b]
} -result {1 1 0}

test ringcheck-instance-absent {a listed instance that the GDS lacks fails} -body {
    set dir [rc_good ia]
    rc_write [file join $dir rings rc_ia_ring.ring] "cell rc_ia_ring block rc_ia type ptap net VSS around {inp ld}\n"
    rc_run $dir "rc_ia_ring rc_ia inp ld\n"
} -match glob -result {1 {FAIL rc_ia_ring: rc_ia holds no instance named ld*}}

# Lists and records

test ringcheck-no-records {no closure records at all fails} -body {
    set dir [rc_good nr]
    file delete -force [file join $dir rings rc_nr_ring.ring]
    rc_run $dir "rc_nr_ring rc_nr inp\n"
} -match glob -result {1 {FAIL: no closure records in *cannot run}}

test ringcheck-record-missing {a listed ring without its record fails} -body {
    set dir [rc_block rm {inp 0 0} {
        mat::guardring -around inp -type ptap -name rc_rm_a
        mat::guardring -around {inp rc_rm_a} -type ntap -name rc_rm_b
    }]
    rc_gds rm
    file delete [file join $dir rings rc_rm_a.ring]
    rc_run $dir "rc_rm_a rc_rm inp\nrc_rm_b rc_rm inp rc_rm_a\n"
} -match glob -result {1 {FAIL rc_rm_a: no closure record, so rc_rm was drawn without it*PASS rc_rm_b*1 failures}}

test ringcheck-record-extra {a record that the list does not name fails} -body {
    set dir [rc_block re {inp 0 0} {
        mat::guardring -around inp -type ptap -name rc_re_a
        mat::guardring -around {inp rc_re_a} -type ntap -name rc_re_b
    }]
    rc_gds re
    rc_run $dir "rc_re_a rc_re inp\n"
} -match glob -result {1 {FAIL rc_re_b: a closure record exists, but the list names no such ring*}}

test ringcheck-record-garbled {a record that is not a dict fails} -body {
    set dir [rc_good rg]
    rc_write [file join $dir rings rc_rg_ring.ring] "cell rc_rg_ring block \{rc_rg type ptap\n"
    rc_run $dir "rc_rg_ring rc_rg inp\n"
} -match glob -result {1 {FAIL rc_rg_ring: record * is garbled: an open brace*}}

test ringcheck-record-keys {a record with a key missing fails} -body {
    set dir [rc_good rk]
    rc_write [file join $dir rings rc_rk_ring.ring] "cell rc_rk_ring block rc_rk type ptap around inp\n"
    rc_run $dir "rc_rk_ring rc_rk inp\n"
} -match glob -result {1 {FAIL rc_rk_ring: record * is garbled: keys *}}

test ringcheck-record-type {a record of an unknown ring type fails} -body {
    set dir [rc_good rt]
    rc_write [file join $dir rings rc_rt_ring.ring] "cell rc_rt_ring block rc_rt type ring net VSS around inp\n"
    rc_run $dir "rc_rt_ring rc_rt inp\n"
} -match glob -result {1 {FAIL rc_rt_ring: record * is garbled: type 'ring'*}}

test ringcheck-record-around {a record drawn around other instances than the list's fails} -body {
    set dir [rc_block ra {inp 0 0 ld 4 0} {mat::guardring -around {inp ld} -type ptap -name rc_ra_ring}]
    rc_gds ra
    rc_run $dir "rc_ra_ring rc_ra inp\n"
} -match glob -result {1 {FAIL rc_ra_ring: the record says it surrounds inp ld, the list wants inp*}}

test ringcheck-record-block {a record of another block than the list's fails} -body {
    set dir [rc_good rb]
    rc_run $dir "rc_rb_ring rc_other inp\n"
} -match glob -result {1 {FAIL rc_rb_ring: the record puts it in rc_rb, the list in rc_other*}}

test ringcheck-cell-absent {a record whose ring cell the GDS lacks fails} -body {
    set dir [rc_good ca]
    rc_write [file join $dir rings rc_ghost.ring] "cell rc_ghost block rc_ca type ptap net VSS around inp\n"
    rc_run $dir "rc_ca_ring rc_ca inp\nrc_ghost rc_ca inp\n"
} -match glob -result {1 {*FAIL rc_ghost: the ring cell rc_ghost is absent from rc_ca*1 failures}}

test ringcheck-list-missing {a missing list fails} -body {
    set dir [rc_good lm]
    file delete -force [file join $dir rings.list]
    rc_run $dir -
} -match glob -result {1 {FAIL: the ring list * is missing*cannot run}}

test ringcheck-list-garbled {a list line it cannot read fails} -body {
    set dir [rc_good lg]
    rc_run $dir "rc_lg_ring rc_lg inp\nrc_lg_ring2 rc_lg\n"
} -match glob -result {1 {FAIL: *rings.list:2: cannot read 'rc_lg_ring2 rc_lg'*cannot run}}

test ringcheck-list-empty {a list of comments only fails} -body {
    set dir [rc_good le]
    rc_run $dir "# no rings\n"
} -match glob -result {1 {FAIL: the ring list * lists no rings*cannot run}}

test ringcheck-list-twice {a ring listed twice fails} -body {
    set dir [rc_good lt]
    rc_run $dir "rc_lt_ring rc_lt inp\nrc_lt_ring rc_lt inp\n"
} -match glob -result {1 {FAIL: *ring rc_lt_ring is listed twice*}}

test ringcheck-gds-missing {a missing GDS fails} -body {
    set dir [rc_good gx]
    rc_run $dir "rc_gx_ring rc_gx inp\n" [file join $dir nothere.gds]
} -match glob -result {1 {FAIL rc_gx_ring: the GDS * is missing*1 failures}}

test ringcheck-gds-garbled {a file that is not GDS fails} -body {
    set dir [rc_good gg]
    rc_write [file join $dir gds rc_gg.gds] "not a stream file\n"
    rc_run $dir "rc_gg_ring rc_gg inp\n"
} -match glob -result {1 {FAIL rc_gg_ring: the GDS * cannot be read*}}

test ringcheck-usage {ringcheck without its three arguments fails} -body {
    set code 0
    if {[catch {exec [file join $::root tools ringcheck] only-one 2>@1} out opts]} {
        set code [lindex [dict get $opts -errorcode] end]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    list $code $out
} -match glob -result {2 {usage: *}}
