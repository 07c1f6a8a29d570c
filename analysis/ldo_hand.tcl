# Hand analysis of the transistor-level LDO.  Equations (4) to (10) of the
# reference paper are evaluated from the ngspice operating point at tt, zero
# load and 5 mA, with the output pole added, and set beside the loop bench
# and a pole search of the loop opened at VSENSE.  The pole search also runs
# at every corner and load, and the regions and gm of the EAF branch are
# judged at every corner.  Failures that tests/cases/ldo_hand_misses.txt
# lists are printed as misses; any other fails the run.

set ldohand_home [file dirname [file dirname [file normalize [info script]]]]
source [file join $ldohand_home tools loopstudy.tcl]
source [file join $ldohand_home tools ldo_op.tcl]

namespace eval ldohand {
    variable root $::ldohand_home
    variable loads {0 5m}
    variable pz_loads {0 10u 100u 1m 5m}
    variable typical tt
    variable agreement 0.4
    variable load_capacitance 100e-12
    variable n1_floor 250e-15
    variable eaf {MK1 MK2 MF}
    variable ties {1m 10u 300u 30m}
    variable pi 3.14159265358979
    variable quantities {id gm gds gmbs vgs vth vds vdsat cgg cdd css capbd capbs}
    variable nodes {n1 n2 nk x vfb}
    variable resistors {R2 Rs Rok Rf1_0}
    variable capacitors {Ck Ct1 Cm}
}

# Drain, gate, source and bulk of every MOS of a netlist, by device name
proc ldohand::terminals {netlist} {
    dict map {name instance} [ldoop::instances $netlist] {dict get $instance nodes}
}

# Further vectors of the operating point: the capacitance of each MIM array
# and the resistance of Rk, whose current is zero
proc ldohand::extras {} {
    variable capacitors
    set extras {}
    foreach name $capacitors {
        lappend extras c_[string tolower $name] "@c.xdut.x[string tolower $name].c1\[capacitance\]"
    }
    lappend extras rk_body {@r.xdut.xrk.x0.rbody[resistance]} rk_head {@r.xdut.xrk.x0.rhead[resistance]}
    return $extras
}

# A figure of an operating point as a finite number
proc ldohand::get {op name} {
    if {![dict exists $op $name]} {
        error "ldo_hand: the operating point holds no $name"
    }
    return [ldoop::number [dict get $op $name] $name]
}

# Self-capacitance of a node from the devices on it: gate cgg, drain cdd and
# its junction, source css and its junction
proc ldohand::node_capacitance {op terminals node} {
    set total 0.0
    dict for {device pins} $terminals {
        lassign $pins d g s
        set prefix [string tolower $device]
        if {$g eq $node} {
            set total [expr {$total + abs([get $op ${prefix}_cgg])}]
        }
        if {$d eq $node} {
            set total [expr {$total + abs([get $op ${prefix}_cdd]) + abs([get $op ${prefix}_capbd])}]
        }
        if {$s eq $node} {
            set total [expr {$total + abs([get $op ${prefix}_css]) + abs([get $op ${prefix}_capbs])}]
        }
    }
    return $total
}

# Capacitance of n1 besides Ck and Ct1: its devices', but never less than the
# floor that the plan keeps for the layout's wiring and plates there
proc ldohand::n1_capacitance {devices} {
    variable n1_floor
    return [expr {max([ldoop::number $devices "the capacitance of n1"], $n1_floor)}]
}

# Resistance of a kit resistor from its voltage and current
proc ldohand::resistance {volts amperes what} {
    if {abs($amperes) <= 0} {
        error "ldo_hand: $what carries no current"
    }
    return [expr {abs($volts / $amperes)}]
}

# The paper's small-signal symbols of one operating point.  The EAF branch of
# this circuit is a common-gate MK1 fed from n2 through Rs into Rok, so gmk1
# is 1/(Rs + 1/gm(MK1)) and the second EAF stage gmk2 is the conductance that
# loads nk.
proc ldohand::symbols {op terminals} {
    variable load_capacitance
    foreach device {M2 M4 M6 M8 M9 M10 M11 MPO MF MK1 Mt1} {
        set prefix [string tolower $device]
        foreach quantity {gm gds gmbs cgg} {
            set $prefix.$quantity [expr {abs([get $op ${prefix}_$quantity])}]
        }
    }
    set vin [get $op vin_v]
    set vout [get $op vout_v]
    set r2 [resistance [expr {$vin - [get $op v_n2]}] [get $op r2_i] R2]
    set rs [resistance [expr {[get $op v_x] - [get $op v_n2]}] [get $op rs_i] Rs]
    set rok [resistance [get $op v_nk] [get $op rok_i] Rok]
    set rdivider [resistance $vout [get $op rf1_0_i] "the divider"]

    # First stage: M4 against the cascode M6 over M8 and M2
    set ro1_down [expr {1.0 / ${m6.gds} + (1.0 + (${m6.gm} + ${m6.gmbs}) / ${m6.gds}) / (${m8.gds} + ${m2.gds})}]
    set ro1 [expr {1.0 / (${m4.gds} + 1.0 / $ro1_down)}]

    # Second stage: R2, M11, the EAF branch through Rs and the cascode M10 over M9
    set ro2_down [expr {1.0 / ${m10.gds} + (1.0 + (${m10.gm} + ${m10.gmbs}) / ${m10.gds}) / ${m9.gds}}]
    set reaf [expr {$rs + 1.0 / ${mk1.gm}}]
    set ro2 [expr {1.0 / (1.0 / $r2 + ${m11.gds} + 1.0 / $reaf + 1.0 / $ro2_down)}]

    set rop [expr {1.0 / (${mpo.gds} + ${mf.gds} + 1.0 / $rdivider)}]
    set co1_devices [node_capacitance $op $terminals n1]
    set co1 [n1_capacitance $co1_devices]
    set cok [node_capacitance $op $terminals nk]
    set cop [expr {$load_capacitance + [node_capacitance $op $terminals VOUT]}]
    return [dict create \
        gmI ${m2.gm} Ro1 $ro1 gmII ${m9.gm} Ro2 $ro2 gmp ${mpo.gm} Rop $rop gmf ${mf.gm} \
        gmk1 [expr {1.0 / $reaf}] gm_mk1 ${mk1.gm} gmk2 [expr {1.0 / $rok}] Rok $rok \
        Ck [get $op c_ck] Rk [expr {[get $op rk_body] + [get $op rk_head]}] \
        Cm [get $op c_cm] Ct1 [get $op c_ct1] Rt1 [expr {1.0 / ${mt1.gds}}] \
        Co1 $co1 Co1_devices $co1_devices Cok $cok Cop $cop Cgg ${mpo.cgg} beta [expr {[get $op v_vfb] / $vout}] \
        R2 $r2 Rs $rs Rdiv $rdivider]
}

# Equations (4) to (10) and the output pole, in rad/s where a frequency
proc ldohand::equations {symbols} {
    foreach name {gmI Ro1 gmII Ro2 gmp Rop gmf gmk1 gmk2 Rok Ck Rk Cm Ct1 Rt1 Co1 Cok Cop Cgg beta} {
        if {![dict exists $symbols $name]} {
            error "ldo_hand: the symbols hold no $name"
        }
        set value [ldoop::number [dict get $symbols $name] $name]
        if {$value <= 0} {
            error "ldo_hand: $name is $value, not above zero"
        }
        set $name $value
    }
    set adc [expr {$gmI * $gmII * $gmp * $Ro1 * $Ro2 * $Rop * $beta}]
    set p1 [expr {1.0 / ($Ck * $gmk1 * $gmII * $Rok * $Ro1 * $Ro2)}]
    set p2 [expr {$gmII * $gmk1 / ($Cm * $gmp * $gmk2 * $Rop - $Cm * $gmk1 * $gmf * $Rop + $Ct1 * $gmII * $gmk1 * $Rt1)}]
    set p3 [expr {$gmk2 * $Ck / ($Co1 * $Cok + $Ck * $Co1 + $Ck * $Cok)}]
    set z1 [expr {$gmk2 * ($gmII + $gmk1) / ($Ck * (($gmk2 - $gmII - $gmk1) - $gmk2 * ($gmII + $gmk1) * $Rk))}]
    set z2 [expr {1.0 / ($Ct1 * $Rt1)}]
    set ugf10 [expr {$gmI * $gmp * $Rop / ($Ck * $gmk1 * $Rok) * $beta}]
    set pout [expr {($gmp + $gmf) * $Cm / (($Cm + $Cgg) * $Cop)}]

    # n1 as it is: Ck multiplied by one plus the EAF loop's gain, Ct1 and the
    # node's own capacitance, and the pole where Rt1 takes over from Ct1
    set miller [expr {$Co1 + $Ck * (1.0 + $gmII * $Ro2 * $gmk1 * $Rok)}]
    set p1n [expr {1.0 / ($Ro1 * ($miller + $Ct1))}]
    set pt [expr {($miller + $Ct1) / ($miller * $Ct1 * $Rt1)}]
    return [dict create adc $adc p1 $p1 p2 $p2 p3 $p3 z1 $z1 z2 $z2 ugf10 $ugf10 pout $pout p1n $p1n pt $pt \
        zk [expr {1.0 / ($Ck * $Rk)}]]
}

# Magnitude of equation (3) at w rad/s, with n1 as it is (P1 from n1's whole
# capacitance and the pole where Rt1 takes over from Ct1) and the output pole
proc ldohand::magnitude {figures w} {
    set value [dict get $figures adc]
    foreach zero {z1 z2} {
        set value [expr {$value * hypot(1.0, $w / [dict get $figures $zero])}]
    }
    foreach pole {p1n pt p2 p3 pout} {
        set value [expr {$value / hypot(1.0, $w / [dict get $figures $pole])}]
    }
    return $value
}

# First falling unity crossing of that magnitude between 1 and 1e12 rad/s,
# by a scan of 50 points a decade and halving of the step that crosses
proc ldohand::crossover {figures} {
    set previous [magnitude $figures 1.0]
    if {$previous <= 1.0} {
        error "ldo_hand: the hand loop gain is below 1 already at 1 rad/s"
    }
    set low 0.0
    for {set k 1} {$k <= 600} {incr k} {
        set high [expr {$k / 50.0}]
        if {[magnitude $figures [expr {10 ** $high}]] <= 1.0} {
            for {set step 0} {$step < 40} {incr step} {
                set middle [expr {($low + $high) / 2}]
                if {[magnitude $figures [expr {10 ** $middle}]] > 1.0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            return [expr {10 ** (($low + $high) / 2)}]
        }
        set low $high
    }
    error "ldo_hand: the hand loop gain does not fall through 1 below 1e12 rad/s"
}

# Whether a hand value lies within the agreement limit of the simulated one,
# as a fraction of the simulated value
proc ldohand::agrees {hand simulated} {
    variable agreement
    ldoop::agrees $hand $simulated $agreement ldo_hand
}

# Low-frequency gain and its -3 dB frequency from a loop bench's Bode data
# (frequency, gain in dB, frequency, phase).  The first point must lie on the
# flat part, three times below the -3 dB point or more.
proc ldohand::bode {path} {
    set points {}
    foreach line [split [spicerun::read_text $path] \n] {
        if {[string trim $line] eq {}} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "ldo_hand: $path has the line '$line'"
        }
        lassign $fields frequency gain
        lappend points [ldoop::number $frequency frequency] [ldoop::number $gain "loop gain"]
    }
    if {[llength $points] < 4} {
        error "ldo_hand: $path holds too few points"
    }
    lassign $points f0 g0
    set target [expr {$g0 - 3.0}]
    set previous_f $f0
    set previous_g $g0
    foreach {f g} [lrange $points 2 end] {
        if {$g <= $target} {
            set share [expr {($previous_g - $target) / ($previous_g - $g)}]
            set corner [expr {exp(log($previous_f) + $share * (log($f) - log($previous_f)))}]
            if {$corner < 3 * $f0} {
                error "ldo_hand: the loop gain in $path falls 3 dB by [format %.3g $corner] Hz, too close to its first point"
            }
            return [list [expr {10 ** ($g0 / 20.0)}] $corner]
        }
        set previous_f $f
        set previous_g $g
    }
    error "ldo_hand: the loop gain in $path never falls 3 dB"
}

# Whether two roots are the same to the five digits that ngspice prints
proc ldohand::same_root {first second} {
    foreach a $first b $second {
        if {abs($a - $b) > 1e-5 * max(abs($a), abs($b))} {
            return 0
        }
    }
    return 1
}

# Verdict of one pole search: decided with its count of right-half-plane
# poles, or undecided with the reason.  A search decides when it ran to the
# end, found the network's pole count and found no root twice.
proc ldohand::pz_verdict {poles gave_up count} {
    if {$gave_up} {
        return [list undecided "the search gave up"]
    }
    if {[llength $poles] != $count} {
        return [list undecided "[llength $poles] poles found where the network has $count"]
    }
    set sorted [lsort -real -index 0 [lsort -real -index 1 $poles]]
    set previous {}
    foreach pole $sorted {
        if {$previous ne {} && [same_root $pole $previous]} {
            return [list undecided "the root [format %.4g [lindex $pole 0]]+j[format %.4g [lindex $pole 1]] rad/s found twice or more"]
        }
        set previous $pole
    }
    return [list decided [loopstudy::rhp $poles]]
}

# Poles of a finished search, with whether it gave up
proc ldohand::search {folder} {
    set gave_up [spicerun::search_gave_up $folder]
    if {[catch {spicerun::poles $folder} poles]} {
        if {!$gave_up} {
            error $poles
        }
        set poles {}
    }
    return [list $poles $gave_up]
}

# Pole searches at every corner and pz load.  A search that does not decide
# is run again with each further tie, and the network's pole count is the
# usual count of the first searches.
proc ldohand::pole_searches {work corners netlist} {
    variable pz_loads
    variable ties
    variable root
    set deck [file join $root build ldo tb pz.spice]
    set folders [dict create]
    foreach corner $corners {
        foreach load $pz_loads {
            dict set folders [dict get $corner name] $load [spicerun::prepare \
                [file join $work pz [dict get $corner name]-$load] \
                [spicerun::header $corner [list iload $load tie [lindex $ties 0]]] \
                [list {*}[spicerun::ibias_source $root $deck] $netlist] $deck]
        }
    }
    spicerun::run [concat {*}[lmap {name by_load} $folders {dict values $by_load}]]
    set counts {}
    set found [dict create]
    dict for {name by_load} $folders {
        dict for {load folder} $by_load {
            dict set found $name $load [search $folder]
            set poles [lindex [dict get $found $name $load] 0]
            if {[llength $poles]} {
                lappend counts [llength $poles]
            }
        }
    }
    set count [loopstudy::usual_count $counts]

    set verdicts [dict create]
    dict for {name by_load} $folders {
        dict for {load folder} $by_load {
            lassign [dict get $found $name $load] poles gave_up
            dict set verdicts $name $load [list {*}[pz_verdict $poles $gave_up $count] $poles]
        }
    }

    # Each round runs every undecided point again with the next tie
    foreach tie [lrange $ties 1 end] {
        set again {}
        dict for {name by_load} $verdicts {
            dict for {load verdict} $by_load {
                if {[lindex $verdict 0] ne "decided"} {
                    set folder [loopstudy::retry [dict get $folders $name $load] $tie]
                    dict set folders $name $load $folder
                    lappend again $folder
                }
            }
        }
        if {![llength $again]} break
        spicerun::run $again
        dict for {name by_load} $verdicts {
            dict for {load verdict} $by_load {
                if {[lindex $verdict 0] ne "decided"} {
                    lassign [search [dict get $folders $name $load]] poles gave_up
                    dict set verdicts $name $load [list {*}[pz_verdict $poles $gave_up $count] $poles]
                }
            }
        }
    }
    return [list $count $verdicts]
}

# The dominant pole of a decided search without a right-half-plane pole, the
# real pole of least magnitude above 1 rad/s, or an empty string
proc ldohand::dominant {verdict} {
    lassign $verdict state rhp poles
    if {$state ne "decided" || $rhp > 0} {
        return {}
    }
    set least {}
    foreach pole $poles {
        lassign $pole re im
        if {$im != 0 || hypot($re, $im) < 1.0} continue
        if {$least eq {} || abs($re) < $least} {
            set least [expr {abs($re)}]
        }
    }
    return $least
}

# Listed misses: an item pattern and its reason on each line
proc ldohand::listed {path} {
    set listed [dict create]
    set n 0
    foreach line [split [spicerun::read_text $path] \n] {
        incr n
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> pattern reason]} {
            error "ldo_hand: $path line $n: cannot read '$line'"
        }
        dict set listed $pattern $reason
    }
    return $listed
}

# Failures split into listed ones (item, text and reason) and unlisted ones
# (item and text), and the listed patterns that no failure matches any more.
# failures is a dict of item and text.
proc ldohand::judge {failures listed} {
    set misses {}
    set unlisted {}
    set used {}
    dict for {item text} $failures {
        set reason {}
        dict for {pattern why} $listed {
            if {[string match $pattern $item]} {
                set reason $why
                lappend used $pattern
                break
            }
        }
        if {$reason eq {}} {
            lappend unlisted $item $text
        } else {
            lappend misses $item $text $reason
        }
    }
    set stale {}
    foreach pattern [dict keys $listed] {
        if {$pattern ni $used} {
            lappend stale $pattern
        }
    }
    return [list $misses $unlisted $stale]
}

proc ldohand::hz {w} {
    variable pi
    return [ldoop::eng [expr {$w / (2 * $pi)}] Hz]
}

proc ldohand::label {load} {
    return [dict get {0 {zero load} 10u {10 uA} 100u {100 uA} 1m {1 mA} 5m {5 mA}} $load]
}

# The report
proc ldohand::report {symbols figures measured regions gm_mk1 count verdicts failures listed} {
    variable loads
    variable pz_loads
    variable eaf
    variable agreement
    lassign [judge $failures $listed] misses unlisted stale
    set lines [list "# Hand analysis of the LDO" {} \
        "Generated by \`make ldo-hand\` (\`analysis/ldo_hand.tcl\`) from the netlist of \`xschem/ldo.sch\`. Do not edit." {} \
        "Equations (4) to (10) of \"Enhanced active feedback technique with dynamic compensation for low-dropout voltage regulator\" (section 3.2) are evaluated from the ngspice operating point at tt, with the output pole (gmp + gmf) Cm / ((Cm + Cgg) Cop) added. The crossover of the hand model is where the magnitude of equation (3), with the output pole as a fourth pole, falls through 1. The loop bench gives the crossover and the low-frequency gain and its -3 dB point, which is the dominant pole. A hand value more than [expr {round($agreement * 100)}] % from the simulated one is a disagreement." {} \
        "## Symbols at tt" {} \
        "gmk1 is the EAF branch's transconductance from n2 into nk, 1/(Rs + 1/gm(MK1)), and gmk2 the conductance that loads nk (1/Rok), because in this circuit MK1 is a common-gate stage into Rok rather than two gain stages. Co1_devices, Cok and Cop are the self-capacitances of n1, nk and VOUT from the devices on them (VOUT with the 100 pF load). Co1 is Co1_devices, but at least [ldoop::eng $::ldohand::n1_floor F], the floor that the plan keeps on n1 for the layout. Ck, Ct1 and Cm are the MIM arrays, and Rt1 is 1/gds of Mt1." {} \
        "| symbol | zero load | 5 mA |" "| --- | --- | --- |"]
    foreach {name unit} {gmI S Ro1 ohm gmII S Ro2 ohm gmp S Rop ohm gmf S gm_mk1 S gmk1 S gmk2 S Rok ohm \
        Ck F Rk ohm Cm F Ct1 F Rt1 ohm Co1_devices F Co1 F Cok F Cop F Cgg F} {
        lappend lines "| $name | [ldoop::eng [dict get $symbols 0 $name] $unit] | [ldoop::eng [dict get $symbols 5m $name] $unit] |"
    }
    lappend lines "| beta | [format %.4f [dict get $symbols 0 beta]] | [format %.4f [dict get $symbols 5m beta]] |" {}

    lappend lines "## Poles, zeros and crossover at tt" {} \
        "| figure | hand, zero load | simulated, zero load | hand, 5 mA | simulated, 5 mA |" "| --- | --- | --- | --- | --- |"
    set row "| A_DC, equation (4) |"
    foreach load $loads {
        append row " [format %.4g [dict get $figures $load adc]] | [format %.4g [dict get $measured $load adc]] (loop bench) |"
    }
    lappend lines $row
    foreach {key text} {p1 "P1, equation (5)" p1n "P1 with n1 as it is" p2 "P2, equation (6)" p3 "P3, equation (7)" \
        z1 "Z1, equation (8)" z2 "Z2, equation (9)" pt "pole where Rt1 takes over from Ct1" pout "output pole" \
        zk "zero of Ck and Rk, 1/(Ck Rk)" ugf10 "UGF, equation (10)" \
        ugf "UGF of equation (3) with n1 as it is and the output pole" ugf_zk "the same UGF with Z1 at 1/(Ck Rk)"} {
        set row "| $text |"
        foreach load $loads {
            set value [dict get $figures $load $key]
            set hand [expr {$value < 0 ? "[hz [expr {-$value}]] (right half-plane)" : [hz $value]}]
            switch -- $key {
                p1n {
                    set simulated "[hz [dict get $measured $load p1]] (loop bench); [dict get $measured $load pz_p1] (pole search)"
                }
                ugf {
                    set simulated "[hz [dict get $measured $load ugf]] (loop bench)"
                }
                default {
                    set simulated {}
                }
            }
            append row " $hand | $simulated |"
        }
        lappend lines $row
    }
    lappend lines {}

    lappend lines "## The EAF branch and MF at every corner" {} \
        "gm(MK1) is judged on the device's own gm, which the branch's 1/(Rs + 1/gm) would hide behind Rs. It may move by a factor of 2 at most between zero load and 5 mA." {} \
        "| corner | load | MK1 | MK2 | MF | n2 (V) | nk (V) |" "| --- | --- | --- | --- | --- | --- | --- |"
    dict for {corner by_load} $regions {
        dict for {load row} $by_load {
            lassign $row device_regions n2 nk
            lappend lines "| $corner | [label $load] | [join $device_regions { | }] | [format %.3f $n2] | [format %.3f $nk] |"
        }
    }
    lappend lines {} "| corner | gm(MK1), zero load | gm(MK1), 5 mA | ratio |" "| --- | --- | --- | --- |"
    dict for {corner pair} $gm_mk1 {
        lassign $pair zero full
        lappend lines "| $corner | [ldoop::eng $zero S] | [ldoop::eng $full S] | [format %.2f [ldoop::ratio $zero $full]] |"
    }
    lappend lines {}

    lappend lines "## Pole search of the loop opened at VSENSE" {} \
        "ngspice's \`pz\` runs on \`build/ldo/tb/pz.spice\` at every corner and load, with the tie time constants [join $::ldohand::ties {, }] s in turn until a search decides. A search decides when it runs to the end, finds the network's pole count ($count, the count that most first searches found) and finds no root twice. A decided search with a pole in the right half-plane fails, and so does a point where no search decides." {} \
        "| corner | [join [lmap load $pz_loads {label $load}] { | }] |" "| --- |[string repeat { --- |} [llength $pz_loads]]"
    dict for {corner by_load} $verdicts {
        set row "| $corner |"
        foreach load $pz_loads {
            lassign [dict get $by_load $load] state detail
            if {$state eq "decided"} {
                append row [expr {$detail ? " $detail right-half-plane poles |" : " no right-half-plane pole |"}]
            } else {
                append row " undecided: $detail |"
            }
        }
        lappend lines $row
    }
    lappend lines {}

    lappend lines "## Failures" {}
    if {![dict size $failures]} {
        lappend lines "None."
    }
    foreach {item text reason} $misses {
        lappend lines "- \`$item\` (listed miss): $text. $reason"
    }
    foreach {item text} $unlisted {
        lappend lines "- \`$item\` (not listed): $text"
    }
    foreach pattern $stale {
        lappend lines "- \`$pattern\` is listed but nothing fails under it"
    }
    return "[join $lines \n]\n"
}

proc ldohand::main {argv} {
    variable root
    variable loads
    variable typical
    variable eaf
    variable quantities
    variable nodes
    variable resistors
    if {[llength $argv]} {
        error "ldo_hand: takes no arguments"
    }
    set ldoop::quantities $quantities
    set ldoop::nodes $nodes
    set ldoop::resistors $resistors
    set out [file join $root doc ldo_hand_analysis.md]
    set work [file join $root build ldo_hand]
    set netlist [file join $root build ldo ldo.spice]
    set limits [file join $root signoff ldo.limits.toml]
    set listed [listed [file join $root tests cases ldo_hand_misses.txt]]
    set devices [ldoop::devices $netlist]
    set terminals [terminals $netlist]
    set names [lmap row [spicerun::rows $limits corner] {dict get $row name}]
    set corners [spicerun::corners $limits $names]
    set typical_corner [lindex [spicerun::corners $limits [list $typical]] 0]

    file delete -force $work
    file mkdir $work
    set extras [extras]
    set bench [ldoop::bench [file join $root build ldo tb psrr.spice] $devices [file join $work bench.spice] $extras]
    set folders [ldoop::prepare [file join $work op] $corners $bench $netlist]
    set loop [file join $root build ldo tb loop.spice]
    set loop_folders [dict create]
    foreach load $loads {
        dict set loop_folders $load [spicerun::prepare [file join $work loop-$load] \
            [spicerun::header $typical_corner [list iload $load]] \
            [list {*}[spicerun::ibias_source $root $loop] $netlist] $loop]
    }
    spicerun::run [concat [dict values $loop_folders] {*}[lmap {name by_load} $folders {dict values $by_load}]]
    lassign [pole_searches $work $corners $netlist] count verdicts

    set expected [ldoop::expected $devices $extras]
    set failures [dict create]
    set regions [dict create]
    set gm_mk1 [dict create]
    dict for {name by_load} $folders {
        set pair {}
        foreach load $loads {
            set op [ldoop::figures [dict get $by_load $load] $expected]
            set row {}
            foreach device $eaf {
                set region [ldoop::device_region $op $device]
                lappend row $region
                if {![ldoop::saturated $region]} {
                    dict set failures region/$device/$name/$load "$device is $region at $name, [label $load]"
                }
            }
            dict set regions $name $load [list $row [get $op v_n2] [get $op v_nk]]
            lappend pair [expr {abs([get $op mk1_gm])}]
            if {$name eq $typical} {
                dict set typical_ops $load $op
            }
        }
        dict set gm_mk1 $name $pair
        set miss [ldoop::gm_mk1_miss $name {*}$pair]
        if {$miss ne {}} {
            dict set failures gmk1_ratio/$name $miss
        }
    }
    dict for {name by_load} $verdicts {
        dict for {load verdict} $by_load {
            lassign $verdict state detail
            if {$state ne "decided"} {
                dict set failures pz/$name/$load "no pole search decides at $name, [label $load] ($detail)"
            } elseif {$detail > 0} {
                dict set failures pz/$name/$load "$detail right-half-plane poles at $name, [label $load]"
            }
        }
    }

    # Hand figures at tt beside the loop bench and the pole search
    set symbols [dict create]
    set figures [dict create]
    set measured [dict create]
    foreach load $loads {
        dict set symbols $load [symbols [dict get $typical_ops $load] $terminals]
        set hand [equations [dict get $symbols $load]]
        dict set hand ugf [crossover $hand]
        dict set hand ugf_zk [crossover [dict replace $hand z1 [dict get $hand zk]]]
        dict set figures $load $hand
        set folder [dict get $loop_folders $load]
        set bench_figures [spicerun::figures $folder]
        if {![dict exists $bench_figures ugf_mhz]} {
            error "ldo_hand: the loop bench printed no crossover at [label $load]"
        }
        lassign [bode [file join $folder bode.dat]] adc corner
        set pz_p1 [dominant [dict get $verdicts $typical $load]]
        dict set measured $load [dict create adc $adc p1 [expr {2 * $::ldohand::pi * $corner}] \
            ugf [expr {2 * $::ldohand::pi * 1e6 * [dict get $bench_figures ugf_mhz]}] \
            pz_p1 [expr {$pz_p1 eq {} ? "no search decides without a right-half-plane pole" : [hz $pz_p1]}]]
        foreach {key bench_key text} {ugf ugf "the crossover" p1n p1 "the dominant pole"} {
            set hand_value [dict get $figures $load $key]
            set simulated [dict get $measured $load $bench_key]
            if {![agrees $hand_value $simulated]} {
                dict set failures agreement/$key/$load [format "%s at tt, %s is %s by hand and %s on the loop bench" \
                    $text [label $load] [hz $hand_value] [hz $simulated]]
            }
        }
    }

    spicerun::write_text $out [report $symbols $figures $measured $regions $gm_mk1 $count $verdicts $failures $listed]
    lassign [judge $failures $listed] misses unlisted stale
    foreach {item text reason} $misses {
        puts "ldo_hand: listed miss: $item: $text"
    }
    foreach {item text} $unlisted {
        puts "ldo_hand: FAILED: $item: $text"
    }
    foreach pattern $stale {
        puts "ldo_hand: listed miss now passes, remove it from ldo_hand_misses.txt: $pattern"
    }
    puts "ldo_hand: [dict size $failures] failures, [expr {[llength $misses] / 3}] listed; report in $out"
    return [expr {[llength $unlisted] || [llength $stale] ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ldohand::main $argv} code]} {
        puts stderr $code
        exit 1
    }
    exit $code
}
