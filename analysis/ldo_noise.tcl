# Hand estimate of the LDO's output noise density at 100 Hz and 5 mA.  The
# first stage's devices are read from an ngspice operating point at tt, and
# the drain-current noise of each comes from a noise run of that device alone
# at its own bias.  By hand, those currents are referred through the folded
# cascode to the input pair and through the divider to VOUT, and the sum is
# set beside the noise bench and its own summary of each device's share.

set ldonoise_home [file dirname [file dirname [file normalize [info script]]]]
source [file join $ldonoise_home tools ldo_op.tcl]

namespace eval ldonoise {
    variable root $::ldonoise_home
    variable typical tt
    variable load 5m
    variable frequency 100.0
    # 10 % catches a factor of 2 either way and one folding sink left out of
    # the sum, and leaves room for a second stage or bias line that the
    # estimate does not count
    variable agreement 0.1
    variable boltzmann 1.380649e-23
    variable jobs 4
    variable quantities {id gm gds gmbs}
    variable first_stage {M1 M2 MT M3 M4 M5 M6 M7 M8}
    variable counted {M1 M2 M3 M4 M5 M6 M7 M8}
    variable neglected {
        MT {tail, whose current splits equally between M1 and M2 and cancels at n1}
    }
    variable divider_prefix rf
    variable bias_block xibias
}

# Vector of each port of the ldo subcircuit in a bench, from the ports of
# the netlist and the bench's line of Xdut.  A port on ground is 0.
proc ldonoise::ports {netlist deck} {
    if {![regexp -nocase -line {^\.subckt\s+ldo\s+(.*)$} [spicerun::read_text $netlist] -> ports]} {
        error "ldo_noise: $netlist holds no subcircuit ldo"
    }
    if {![regexp -nocase -line {^Xdut\s+(.*)\s+ldo\s*$} [spicerun::read_text $deck] -> nets]} {
        error "ldo_noise: $deck has no line of Xdut"
    }
    set ports [regexp -all -inline {\S+} $ports]
    set nets [regexp -all -inline {\S+} $nets]
    if {[llength $ports] != [llength $nets]} {
        error "ldo_noise: Xdut of $deck has [llength $nets] nets for the [llength $ports] ports of ldo"
    }
    set vectors [dict create]
    foreach port $ports net $nets {
        dict set vectors [string tolower $port] [expr {$net eq "0" ? 0 : "v($net)"}]
    }
    return $vectors
}

# Vector of a node of the ldo subcircuit in a bench
proc ldonoise::node_vector {node ports} {
    set node [string tolower $node]
    if {[dict exists $ports $node]} {
        return [dict get $ports $node]
    }
    return "v(xdut.$node)"
}

# Control block of the operating point: gm, id and gds of the first stage's
# devices and the voltages of their terminals, vfb, VOUT and the divider's
# current
proc ldonoise::op_control {instances ports} {
    variable first_stage
    variable quantities
    set vectors [list vout_v v(vout) vfb_v v(xdut.vfb) divider_a [ldoop::resistor_vector Rf1_0]]
    foreach device $first_stage {
        if {![dict exists $instances $device]} {
            error "ldo_noise: the netlist holds no $device"
        }
        foreach quantity $quantities {
            lappend vectors [ldoop::figure_name $device $quantity] \
                [ldoop::vector $device [dict get $instances $device model] $quantity]
        }
        foreach terminal {d g s b} node [dict get $instances $device nodes] {
            lappend vectors [ldoop::figure_name $device v$terminal] [node_vector $node $ports]
        }
    }
    set block {.control}
    foreach {name vector} $vectors {
        if {$vector ne "0"} {
            lappend block "save $vector"
        }
    }
    lappend block op
    foreach {name vector} $vectors {
        lappend block "let $name = $vector" "echo \"$name = \$&$name\""
    }
    lappend block .endc
    return $block
}

# The noise bench's own control block up to its noise analysis, which is
# replaced by one point at the estimate's frequency with every source's
# share written out
proc ldonoise::summary_control {deck} {
    variable frequency
    set lines [split [spicerun::read_text $deck] \n]
    set start [lsearch -exact $lines .control]
    set at [lsearch -regexp $lines {^noise\s}]
    if {$start < 0 || $at < $start} {
        error "ldo_noise: $deck has no noise analysis in its control block"
    }
    if {![regexp {^noise\s+(v\([^)]*\))\s+(\S+)\s} [lindex $lines $at] -> output source]} {
        error "ldo_noise: cannot read the noise line '[lindex $lines $at]' of $deck"
    }
    return [concat [lrange $lines $start [expr {$at - 1}]] [list \
        "noise $output $source dec 1 $frequency $frequency 1" \
        "setplot noise1" "set wr_vecnames" "set wr_singlescale" "wrdata summary.dat all" .endc]]
}

# A device alone at the terminal voltages of the operating point, its
# source on ground and its drain current copied onto out.  The terminal
# voltages are taken rather than the vgs, vds and vbs that ngspice reports,
# because those lie between the model's inner nodes.
proc ldonoise::device_deck {device instance op path} {
    variable frequency
    set prefix [string tolower $device]
    foreach terminal {d g s b} {
        set $terminal [ldoop::number [dict get $op ${prefix}_v$terminal] ${prefix}_v$terminal]
    }
    set vds [expr {$d - $s}]
    set vgs [expr {$g - $s}]
    set vbs [expr {$b - $s}]
    set lines [list "* $device of the LDO alone at its operating point" \
        "Vd d 0 dc $vds" "Vg g 0 dc $vgs ac 1" "Vb b 0 dc $vbs" "Hcopy out 0 Vd 1" \
        "X$device d g 0 b [dict get $instance model] [dict get $instance rest]" \
        .control "noise v(out) vg dec 1 $frequency $frequency 1" op \
        {let id_a = abs(i(vd))} {echo "id_a = $&id_a"} \
        "setplot noise1" "set wr_vecnames" "set wr_singlescale" "wrdata device.dat all" .endc .end]
    spicerun::write_text $path "[join $lines \n]\n"
    return $path
}

# The single row of a wrdata file written with its vector names, as a dict
proc ldonoise::columns {path} {
    set rows {}
    foreach line [split [spicerun::read_text $path] \n] {
        if {[string trim $line] ne {}} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    if {[llength $rows] != 2} {
        error "ldo_noise: $path holds [expr {max([llength $rows] - 1, 0)}] rows of values, not one"
    }
    lassign $rows names values
    if {[llength $names] != [llength $values]} {
        error "ldo_noise: $path has [llength $names] names for [llength $values] values"
    }
    set columns [dict create]
    foreach name $names value $values {
        dict set columns $name [ldoop::number $value "$name in $path"]
    }
    return $columns
}

# Drain-current noise of a device run alone, in A/sqrt(Hz), and the part of
# it that is flicker noise
proc ldonoise::device_noise {columns device} {
    set prefix "onoise.m.x[string tolower $device]."
    set total {}
    set flicker {}
    dict for {name value} $columns {
        if {![string match $prefix* $name]} continue
        set tail [string range $name [string length $prefix] end]
        if {[regexp {^m[a-z0-9_]+$} $tail]} {
            set total $value
        } elseif {[regexp {^m[a-z0-9_]+\.1overf$} $tail]} {
            set flicker $value
        }
    }
    if {$total eq {} || $flicker eq {}} {
        error "ldo_noise: the device run of $device holds no noise of $device"
    }
    return [dict create total $total flicker $flicker]
}

# Output noise density of each element from the bench's summary, in
# V/sqrt(Hz): MOS by device name, resistors by their instance path.  The
# squares must add up to the total.
proc ldonoise::breakdown {columns} {
    if {![dict exists $columns onoise_spectrum]} {
        error "ldo_noise: the summary holds no onoise_spectrum"
    }
    set total [dict get $columns onoise_spectrum]
    set parts [dict create]
    dict for {name value} $columns {
        if {[regexp {^onoise\.m\.xdut\.x([a-z0-9_]+)\.m[a-z0-9_]+$} $name -> device]} {
            dict set parts [string toupper $device] $value
        } elseif {[regexp {^onoise_r\.(\S+)$} $name -> path] && ![regexp {_(thermal|1overf)$} $path]} {
            dict set parts $path $value
        }
    }
    set sum 0.0
    dict for {name value} $parts {
        set sum [expr {$sum + $value * $value}]
    }
    if {$total <= 0 || abs(sqrt($sum) / $total - 1) > 1e-3} {
        error "ldo_noise: the summary's parts add up to [format %.4g [expr {sqrt($sum)}]] V/sqrt(Hz), its total is $total"
    }
    return [dict create total $total parts $parts]
}

# Root of the sum of squares of the summary's parts whose names match a pattern
proc ldonoise::share {parts pattern} {
    set sum 0.0
    dict for {name value} $parts {
        if {[string match -nocase $pattern $name]} {
            set sum [expr {$sum + $value * $value}]
        }
    }
    return [expr {sqrt($sum)}]
}

# Loop gain in dB and degrees at a frequency, read from a loop bench's Bode
# data (frequency, gain in dB, frequency, phase) and interpolated in log
# frequency
proc ldonoise::loop_at {path frequency} {
    set points {}
    foreach line [split [spicerun::read_text $path] \n] {
        if {[string trim $line] eq {}} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "ldo_noise: $path has the line '$line'"
        }
        lassign $fields f db f_again deg
        ldoop::number $f_again frequency
        lappend points [list [ldoop::number $f frequency] [ldoop::number $db "loop gain"] [ldoop::number $deg phase]]
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        lassign $low f0 db0 deg0
        lassign $high f1 db1 deg1
        if {$f0 <= $frequency && $frequency <= $f1 && $f1 > $f0} {
            set share [expr {log($frequency / $f0) / log($f1 / $f0)}]
            return [list [expr {$db0 + $share * ($db1 - $db0)}] [expr {$deg0 + $share * ($deg1 - $deg0)}]]
        }
    }
    error "ldo_noise: $path does not span [ldoop::eng $frequency Hz]"
}

# |T/(1 + T)| for a loop gain T given in dB and degrees
proc ldonoise::closed_factor {db deg} {
    set magnitude [expr {10 ** ([ldoop::number $db "loop gain"] / 20.0)}]
    set angle [expr {[ldoop::number $deg phase] * acos(-1) / 180.0}]
    set re [expr {$magnitude * cos($angle)}]
    set im [expr {$magnitude * sin($angle)}]
    return [expr {$magnitude / hypot(1.0 + $re, $im)}]
}

# A positive number from an operating point or a result
proc ldonoise::positive {values name what} {
    if {![dict exists $values $name]} {
        error "ldo_noise: $what holds no $name"
    }
    set value [ldoop::number [dict get $values $name] $name]
    if {$value <= 0} {
        error "ldo_noise: $name is $value in $what, not above zero"
    }
    return $value
}

# A device's gm, gds or gmbs from the operating point, as a magnitude
proc ldonoise::small_signal {op device quantity} {
    set name [string tolower $device]_$quantity
    if {![dict exists $op $name]} {
        error "ldo_noise: the operating point holds no $name"
    }
    return [expr {abs([ldoop::number [dict get $op $name] $name])}]
}

# Share of each first-stage device's drain-current noise that reaches n1,
# with n1 held, and the share of the pair's signal current.  A cascode
# passes alpha of a current at its source to its drain, its own conductance
# against that of the sink and the pair device at its source, and 1 - alpha
# of its own noise.  The mirror M3, M4 passes m = gm(M4)/gm(M3), and the
# pair's signal reaches n1 as the mean of the two sides.
proc ldonoise::gains {op} {
    foreach device {M1 M2 M3 M4 M5 M6 M7 M8} {
        foreach quantity {gm gds gmbs} {
            set [string tolower $device].$quantity [small_signal $op $device $quantity]
        }
    }
    set cascode_a [expr {${m5.gm} + ${m5.gmbs} + ${m5.gds}}]
    set cascode_b [expr {${m6.gm} + ${m6.gmbs} + ${m6.gds}}]
    set alpha_a [expr {$cascode_a / ($cascode_a + ${m7.gds} + ${m1.gds})}]
    set alpha_b [expr {$cascode_b / ($cascode_b + ${m8.gds} + ${m2.gds})}]
    set mirror [expr {${m4.gm} / ${m3.gm}}]
    set pair [expr {($mirror * $alpha_a + $alpha_b) / 2.0}]
    return [dict create alpha_a $alpha_a alpha_b $alpha_b mirror $mirror pair $pair gains [dict create \
        M1 $pair M2 $pair M3 $mirror M4 1.0 \
        M5 [expr {$mirror * (1.0 - $alpha_a)}] M6 [expr {1.0 - $alpha_b}] \
        M7 [expr {$mirror * $alpha_a}] M8 $alpha_b]]
}

# The estimate at VOUT in V/sqrt(Hz), term by term.  op holds the operating
# point's figures and the temperature in C (temp_c), noises each counted
# device's drain-current noise in A/sqrt(Hz), and closed |T/(1 + T)|.  Each
# device's current at n1 is referred to vfb by the pair's gm (the mean of M1
# and M2) times the share of the pair's signal that reaches n1.  The
# divider's thermal noise is that of Rf1 and Rf2 in parallel at vfb.  Both
# reach VOUT multiplied by VOUT/vfb.
proc ldonoise::estimate {op noises closed} {
    variable counted
    variable boltzmann
    foreach device $counted {
        positive $noises $device "the device noise"
    }
    if {[ldoop::number $closed "the closed-loop factor"] <= 0} {
        error "ldo_noise: the closed-loop factor is $closed, not above zero"
    }
    set shares [gains $op]
    set gm [expr {([small_signal $op M1 gm] + [small_signal $op M2 gm]) / 2.0}]
    if {$gm <= 0} {
        error "ldo_noise: the input pair has no gm"
    }
    set vout [positive $op vout_v "the operating point"]
    set vfb [positive $op vfb_v "the operating point"]
    if {$vfb >= $vout} {
        error "ldo_noise: vfb ($vfb V) is not below VOUT ($vout V)"
    }
    if {![dict exists $op temp_c]} {
        error "ldo_noise: the operating point holds no temp_c"
    }
    set kelvin [expr {[ldoop::number [dict get $op temp_c] temp_c] + 273.15}]
    if {![dict exists $op divider_a]} {
        error "ldo_noise: the operating point holds no divider_a"
    }
    set current [expr {abs([ldoop::number [dict get $op divider_a] divider_a])}]
    if {$current <= 0} {
        error "ldo_noise: the divider carries no current"
    }
    set inverse_beta [expr {$vout / $vfb}]
    set resistance [expr {$vout / $current}]
    set parallel [expr {$resistance * ($vfb / $vout) * (1.0 - $vfb / $vout)}]
    set transconductance [expr {$gm * [dict get $shares pair]}]

    set terms [dict create]
    set sum 0.0
    foreach device $counted {
        set term [expr {[dict get $noises $device] * [dict get $shares gains $device] / $transconductance \
            * $inverse_beta * $closed}]
        dict set terms $device $term
        set sum [expr {$sum + $term * $term}]
    }
    set divider [expr {sqrt(4.0 * $boltzmann * $kelvin * $parallel) * $inverse_beta * $closed}]
    dict set terms divider $divider
    set sum [expr {$sum + $divider * $divider}]
    return [dict merge $shares [dict create terms $terms total [expr {sqrt($sum)}] gm $gm \
        transconductance $transconductance inverse_beta $inverse_beta resistance $resistance \
        parallel $parallel closed $closed]]
}

# Whether the estimate lies within the agreement limit of the bench, as a
# fraction of the bench's value
proc ldonoise::agrees {hand bench} {
    variable agreement
    ldoop::agrees $hand $bench $agreement ldo_noise
}

# Runs every simulation in work and returns the estimate beside the bench
proc ldonoise::compare {work} {
    variable root
    variable typical
    variable load
    variable frequency
    variable jobs
    variable counted
    variable first_stage
    set netlist [file join $root build ldo ldo.spice]
    set deck [file join $root build ldo tb noise.spice]
    set corner [lindex [spicerun::corners [file join $root signoff ldo.limits.toml] [list $typical]] 0]
    set instances [ldoop::instances $netlist]
    file delete -force $work
    file mkdir $work

    # The operating point, the loop gain, the bench and its summary
    set psrr [file join $root build ldo tb psrr.spice]
    set op_bench [spicerun::with_control $psrr [op_control $instances [ports $netlist $psrr]] [file join $work op.spice]]
    set summary_bench [spicerun::with_control $deck [summary_control $deck] [file join $work summary.spice]]
    set loop [file join $root build ldo tb loop.spice]
    set folders [dict create]
    dict set folders op [spicerun::prepare [file join $work op] \
        [spicerun::header $corner [list iload $load]] [list $netlist] $op_bench]
    dict set folders loop [spicerun::prepare [file join $work loop] \
        [spicerun::header $corner [list iload $load]] [list {*}[spicerun::ibias_source $root $loop] $netlist] $loop]
    dict set folders bench [spicerun::prepare [file join $work bench] \
        [spicerun::header $corner] [list $netlist] $deck]
    dict set folders summary [spicerun::prepare [file join $work summary] \
        [spicerun::header $corner] [list $netlist] $summary_bench]
    spicerun::run [dict values $folders] $jobs

    set op [spicerun::figures [dict get $folders op]]
    dict set op temp_c [dict get $corner temp]
    set figures [spicerun::figures [dict get $folders bench]]
    foreach name {vn_100hz_uv vn_rms_uv} {
        positive $figures $name "the noise bench's output"
    }
    spicerun::finished [dict get $folders summary]
    set summary [breakdown [columns [file join [dict get $folders summary] summary.dat]]]
    set bench_density [expr {[dict get $figures vn_100hz_uv] * 1e-6}]
    if {abs([dict get $summary total] / $bench_density - 1) > 1e-3} {
        error "ldo_noise: the summary gives [dict get $summary total] V/sqrt(Hz) at [ldoop::eng $frequency Hz], the bench $bench_density"
    }
    spicerun::finished [dict get $folders loop]
    lassign [loop_at [file join [dict get $folders loop] bode.dat] $frequency] loop_db loop_deg

    # Each device of the first stage alone
    set device_folders [dict create]
    foreach device $first_stage {
        set folder [file join $work device-[string tolower $device]]
        dict set device_folders $device [spicerun::prepare $folder [spicerun::header $corner] {} \
            [device_deck $device [dict get $instances $device] $op [file join $work [string tolower $device].spice]]]
    }
    spicerun::run [dict values $device_folders] $jobs
    set devices [dict create]
    set noises [dict create]
    dict for {device folder} $device_folders {
        set current [dict get [spicerun::figures $folder] id_a]
        set expected [expr {abs([dict get $op [string tolower $device]_id])}]
        if {abs($current / $expected - 1) > 1e-3} {
            error "ldo_noise: $device alone carries [ldoop::eng $current A], in the LDO [ldoop::eng $expected A]"
        }
        set noise [device_noise [columns [file join $folder device.dat]] $device]
        dict set devices $device $noise
        dict set noises $device [dict get $noise total]
    }

    set closed [closed_factor $loop_db $loop_deg]
    set hand [estimate $op [dict filter $noises script {device value} {expr {$device in $counted}}] $closed]
    set bench [dict get $figures vn_100hz_uv]
    set hand_uv [expr {[dict get $hand total] * 1e6}]
    return [dict create corner $corner op $op devices $devices hand $hand loop_db $loop_db loop_deg $loop_deg \
        figures $figures summary $summary ratio [expr {$hand_uv / $bench}] agrees [agrees $hand_uv $bench]]
}

proc ldonoise::uv {value} {
    return [format %.4g [expr {$value * 1e6}]]
}

# The report
proc ldonoise::report {result} {
    variable frequency
    variable agreement
    variable counted
    variable first_stage
    variable neglected
    variable divider_prefix
    variable bias_block
    set op [dict get $result op]
    set hand [dict get $result hand]
    set summary [dict get $result summary]
    set parts [dict get $summary parts]
    set figures [dict get $result figures]
    set terms [dict get $hand terms]
    set corner [dict get $result corner]
    set at [ldoop::eng $frequency Hz]

    set lines [list "# Hand estimate of the LDO's output noise" {} \
        "Generated by \`make ldo-noise\` (\`tclsh analysis/ldo_noise.tcl\`) from \`build/ldo/ldo.spice\` and the noise bench \`build/ldo/tb/noise.spice\`. Do not edit." {} \
        "The estimate is made at [dict get $corner name], 5 mA and $at, where the noise specification is set. The drain-current noise of each device of the first stage comes from a noise run of that device alone, held at the terminal voltages of the operating point, because the kit's BSIM4 flicker model is binned and we do not evaluate it by hand. Everything after that is the hand part." {} \
        "The first stage is a folded cascode. With n1 held, a current at the source of a cascode (fa or fb) reaches its drain multiplied by alpha = (gm + gmbs + gds) / (gm + gmbs + gds + gds(sink) + gds(pair device)), which here lies a few percent below one. The noise of a cascode's own channel reaches its drain multiplied by 1 - alpha. The mirror passes m = gm(M4)/gm(M3) from da to n1, so the input pair's signal reaches n1 as (m alpha_a + alpha_b) / 2 of the pair's gm, and so does the noise of M1 and M2. The sinks reach n1 with m alpha_a (M7) and alpha_b (M8), M3 with m and M4 directly. Dividing each current at n1 by the pair's transconductance to n1 refers it to vfb, and the loop makes VOUT follow vfb multiplied by VOUT/vfb. The thermal noise of the divider sits at vfb as that of Rf1 and Rf2 in parallel." {} \
        "We leave out the tail MT, whose current splits equally between the pair and cancels at n1. The bias lines also cancel, because IBIAS drives both sinks alike and pb drives the tail. The second stage and everything after it are divided by the first stage's gain at $at. The bench's own summary of each device's share, at the end, shows what those omissions are worth." {} \
        "## Operating point of the first stage" {} \
        "| device | id | gm | gds |" "| --- | --- | --- | --- |"]
    foreach device $first_stage {
        set prefix [string tolower $device]
        lappend lines "| $device | [ldoop::eng [expr {abs([dict get $op ${prefix}_id])}] A] | [ldoop::eng [expr {abs([dict get $op ${prefix}_gm])}] S] | [ldoop::eng [expr {abs([dict get $op ${prefix}_gds])}] S] |"
    }
    lappend lines {} "VOUT is [format %.4f [dict get $op vout_v]] V and vfb [format %.4f [dict get $op vfb_v]] V, so VOUT/vfb is [format %.4f [dict get $hand inverse_beta]]. The divider is [ldoop::eng [dict get $hand resistance] ohm] in all, [ldoop::eng [dict get $hand parallel] ohm] seen from vfb. The gm of the pair is [ldoop::eng [dict get $hand gm] S]. The cascodes pass alpha = [format %.4f [dict get $hand alpha_a]] on the side of M1 (fa) and [format %.4f [dict get $hand alpha_b]] on the side of M2 (fb), and the mirror m = [format %.4f [dict get $hand mirror]], so the pair reaches n1 with [ldoop::eng [dict get $hand transconductance] S]." {}

    set loop_gain [expr {10 ** ([dict get $result loop_db] / 20.0)}]
    lappend lines "## Loop gain at $at" {} \
        "The loop bench at [dict get $corner name] and 5 mA gives a loop gain of [format %.0f $loop_gain] ([format %.1f [dict get $result loop_db]] dB) at [format %.1f [dict get $result loop_deg]] degrees at $at. |T/(1 + T)| is therefore [format %.5f [dict get $hand closed]], and VOUT follows vfb multiplied by VOUT/vfb there." {}

    lappend lines "## Terms at $at" {} \
        "The drain-current noise is that of the device alone, and the flicker share is the part of its power that the model gives as flicker noise. The gain is that from the device's drain current to the current into n1. Output densities are in uV/sqrt(Hz) at VOUT. The summary is ngspice's noise summary of the bench itself, run at $at only, which gives each device's share of the output density." {} \
        "| source | drain-current noise | flicker share of power | gain to n1 | hand, at VOUT | bench summary, at VOUT | hand over summary |" \
        "| --- | --- | --- | --- | --- | --- | --- |"
    set devices [dict get $result devices]
    set counted_sum 0.0
    foreach device $counted {
        set noise [dict get $devices $device]
        set simulated [dict get $parts $device]
        set counted_sum [expr {$counted_sum + $simulated * $simulated}]
        lappend lines [format "| %s | %s/sqrt(Hz) | %.3f | %.4f | %s | %s | %.3f |" $device \
            [ldoop::eng [dict get $noise total] A] [expr {([dict get $noise flicker] / [dict get $noise total]) ** 2}] \
            [dict get $hand gains $device] [uv [dict get $terms $device]] [uv $simulated] \
            [expr {[dict get $terms $device] / $simulated}]]
    }
    set divider [share $parts "xdut.x${divider_prefix}*"]
    set counted_sum [expr {sqrt($counted_sum + $divider * $divider)}]
    lappend lines [format "| divider, thermal | | | | %s | %s | %.3f |" [uv [dict get $terms divider]] [uv $divider] \
        [expr {[dict get $terms divider] / $divider}]]
    lappend lines [format "| sum of the above | | | | %s | %s | %.3f |" [uv [dict get $hand total]] [uv $counted_sum] \
        [expr {[dict get $hand total] / $counted_sum}]] {}

    lappend lines "## Left out of the estimate" {} "| source | reason | bench summary, at VOUT |" "| --- | --- | --- |"
    set left 0.0
    foreach {device reason} $neglected {
        set value [dict get $parts $device]
        set left [expr {$left + $value * $value}]
        lappend lines "| $device | $reason | [uv $value] |"
    }
    set bias [share $parts "${bias_block}.*"]
    lappend lines "| bias block resistor | fed through Vcopy, never into IBIAS | [uv $bias] |"
    set total [dict get $summary total]
    set rest [expr {sqrt(max($total * $total - $counted_sum * $counted_sum - $left - $bias * $bias, 0.0))}]
    lappend lines "| everything else | bias lines, second stage, pass device and EAF branch | [uv $rest] |" {}

    set bench [dict get $figures vn_100hz_uv]
    lappend lines "## Against the bench" {} \
        "| figure | value |" "| --- | --- |" \
        "| hand estimate at $at | [uv [dict get $hand total]] uV/sqrt(Hz) |" \
        "| noise bench, \`vn_100hz_uv\` | [format %.4g $bench] uV/sqrt(Hz) |" \
        "| hand over bench | [format %.3f [dict get $result ratio]] |" \
        "| noise bench, \`vn_rms_uv\` (10 Hz to 100 kHz) | [format %.4g [dict get $figures vn_rms_uv]] uV |" {}
    set verdict [expr {[dict get $result agrees] ? "within" : "outside"}]
    lappend lines "The estimate lies $verdict [expr {round($agreement * 100)}] % of the bench. That limit catches a factor of 2 either way, and also one of the folding sinks, which carry most of the noise here, left out of the sum. It leaves room for a second stage or a bias line that the estimate does not count, which here are worth [format %.2g [expr {100.0 * ($left + $bias * $bias + $rest * $rest) / ($total * $total)}]] % of the power." {}
    return [join $lines \n]
}

proc ldonoise::main {argv} {
    variable root
    variable agreement
    if {[llength $argv]} {
        error "ldo_noise: takes no arguments"
    }
    set out [file join $root doc ldo_noise_hand.md]
    set result [compare [file join $root build ldo_noise]]
    spicerun::write_text $out "[report $result]\n"
    set hand [uv [dict get $result hand total]]
    set bench [format %.4g [dict get $result figures vn_100hz_uv]]
    puts "ldo_noise: $hand uV/sqrt(Hz) by hand, $bench uV/sqrt(Hz) on the bench, ratio [format %.3f [dict get $result ratio]]; report in $out"
    if {![dict get $result agrees]} {
        puts "ldo_noise: FAILED: the estimate is more than [expr {round($agreement * 100)}] % from the bench"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ldonoise::main $argv} code]} {
        puts stderr $code
        exit 1
    }
    exit $code
}
