# Operating point of the transistor-level LDO.  The psrr bench runs at every
# corner of the specification at 0 and 5 mA with an op and one ac point at
# 10 kHz, and prints what ngspice reports for every MOS of the netlist.  The
# figures are set beside the targets of strategy (d), judged for region and
# gm(MK1) spread, and written to doc/ldo_op.md.

set ldoop_home [file dirname [file dirname [file normalize [info script]]]]
source [file join $ldoop_home tools spicerun.tcl]
source [file join $ldoop_home mat mat.tcl]

namespace eval ldoop {
    variable root $::ldoop_home
    variable loads {0 5m}
    variable typical tt
    variable share_frequency 10k
    # MPO is so wide that at zero load it carries microamperes with its gate
    # more than 0.3 V short of threshold, so a device counts as off only
    # further below
    variable off_margin 0.4
    variable ratio_limit 2.0
    variable quantities {id gm gds vgs vth vds vdsat}
    variable nodes {n1 n2 nk x}
    variable resistors {R2 Rs}

    # Device groups in the order of the report
    variable groups {
        {first stage} {M1 M2 MT M3 M4 M5 M6 M7 M8}
        {Ct1 with Mt1} {Mt1}
        {second stage} {M9 M10 M11}
        {pass device and MF} {MPO MF}
        {EAF branch} {MK2 MK1 MKB MB4 MB4C}
        {bias} {MB0 MB1 MB1C MB2 MB3 M12}
        {bias start-up} {MSU MSD MSP}
        {hold-off} {MWA MNA MIP MIN MHOLD}
        {transient path} {MAR MSAR MA MSA MTN MTNL MBR MSBR MB MSB MTP MTPL}
    }

    # Devices that must keep vds above vdsat at every corner and load.  MPO
    # is left out because it may enter triode at dropout.
    variable saturated {M1 M2 MT M3 M4 M5 M6 M7 M8 M9 M10 M11 MF MK1 MK2}

    # Rows of the loop study's target table and the device figures they set
    variable target_rows {
        {first stage M1 to M8} gmI {M1 M2} gm
        {first stage M1 to M8} {folding branch current} {M5 M6} id
        {first stage M1 to M8} tail {MT} id
        {second stage M9, M10} gmII {M9} gm
        {second stage M9, M10} {M9 current} {M9 M10} id
        {second stage M11} {current at IBIAS 1 uA} {M11} id
        {pass device MPO} gmp {MPO} gm
        {MK1} current {MK1} id
        {MK1} gm {MK1} gm
        {MK2} {current at IBIAS 1 uA} {MK2} id
        {MF} current {MF} id
        {MF} gmf {MF} gm
        {second stage R2} R2 {R2} r
    }
}

# Kit MOS of a netlist by device name, each as its four nodes, its model and
# the rest of its line with continuations joined
proc ldoop::instances {netlist} {
    set joined {}
    foreach line [split [spicerun::read_text $netlist] \n] {
        if {[string index $line 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set instances [dict create]
    foreach line $joined {
        if {![regexp -nocase {^X} $line] || ![regexp {sky130_fd_pr__[np]fet} $line]} continue
        if {![regexp {^X(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\w+)\s+(.*)$} \
                $line -> name d g s b model rest]} {
            error "ldo_op: $netlist: cannot read the MOS '[string range $line 0 60]'"
        }
        dict set instances $name [dict create nodes [list $d $g $s $b] model $model rest [string trim $rest]]
    }
    if {![dict size $instances]} {
        error "ldo_op: $netlist holds no MOS"
    }
    return $instances
}

# MOS of a netlist as a dict from device name to kit model
proc ldoop::devices {netlist} {
    dict map {name instance} [instances $netlist] {dict get $instance model}
}

# Every MOS in exactly one group, and every grouped device in the netlist
proc ldoop::check_groups {devices} {
    variable groups
    variable saturated
    set seen {}
    foreach {group members} $groups {
        foreach name $members {
            if {![dict exists $devices $name]} {
                error "ldo_op: the group $group names $name, which the netlist does not hold"
            }
            if {$name in $seen} {
                error "ldo_op: $name sits in two groups"
            }
            lappend seen $name
        }
    }
    foreach name [dict keys $devices] {
        if {$name ni $seen} {
            error "ldo_op: $name of the netlist is in no group"
        }
    }
    foreach name $saturated {
        if {$name ni $seen} {
            error "ldo_op: the saturation list names $name, which no group holds"
        }
    }
}

proc ldoop::figure_name {device quantity} {
    return "[string tolower $device]_$quantity"
}

proc ldoop::vector {device model quantity} {
    return "@m.xdut.x[string tolower $device].m$model\[$quantity\]"
}

proc ldoop::resistor_vector {name} {
    return "@r.xdut.x[string tolower $name].x0.rbody\[i\]"
}

# Names of every figure that a run must print.  extras are further figures
# as pairs of name and ngspice vector.
proc ldoop::expected {devices {extras {}}} {
    variable quantities
    variable nodes
    variable resistors
    set names {vin_v vout_v share_n2}
    foreach {name vector} $extras {
        lappend names $name
    }
    foreach node $nodes {
        lappend names v_$node
    }
    foreach name $resistors {
        lappend names [figure_name $name i]
    }
    foreach device [dict keys $devices] {
        foreach quantity $quantities {
            lappend names [figure_name $device $quantity]
        }
    }
    return $names
}

# The control block, which measures VIN's ripple on n2 at one frequency and
# then runs the op that prints every figure
proc ldoop::control {devices {extras {}}} {
    variable quantities
    variable nodes
    variable resistors
    variable share_frequency
    set saves {v(vin)}
    set lines {}
    foreach node $nodes {
        lappend saves v(xdut.$node)
        lappend lines "let v_$node = v(xdut.$node)" "echo \"v_$node = \$&v_$node\""
    }
    lappend saves v(vout)
    lappend lines {let vin_v = v(vin)} {echo "vin_v = $&vin_v"} {let vout_v = v(vout)} {echo "vout_v = $&vout_v"}
    foreach name $resistors {
        set figure [figure_name $name i]
        lappend saves [resistor_vector $name]
        lappend lines "let $figure = [resistor_vector $name]" "echo \"$figure = \$&$figure\""
    }
    foreach {name vector} $extras {
        lappend saves $vector
        lappend lines "let $name = $vector" "echo \"$name = \$&$name\""
    }
    dict for {device model} $devices {
        foreach quantity $quantities {
            set figure [figure_name $device $quantity]
            lappend saves [vector $device $model $quantity]
            lappend lines "let $figure = [vector $device $model $quantity]" "echo \"$figure = \$&$figure\""
        }
    }
    set block {.control}
    foreach vector $saves {
        lappend block "save $vector"
    }
    # ngspice writes its notes to stderr unbuffered, and they can split a
    # buffered figure line, so both analyses run before the first echo
    lappend block "ac lin 1 $share_frequency $share_frequency"
    lappend block {let share = mag(v(xdut.n2))/mag(v(vin))}
    lappend block op {let share_n2 = ac1.share} {echo "share_n2 = $&share_n2"} {*}$lines
    lappend block .endc
    return $block
}

# The psrr bench with its control block replaced by ours
proc ldoop::bench {psrr devices path {extras {}}} {
    spicerun::with_control $psrr [control $devices $extras] $path
}

# Run folders by corner and load
proc ldoop::prepare {work corners bench netlist} {
    variable loads
    set folders [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach load $loads {
            dict set folders $name $load [spicerun::prepare [file join $work $name-$load] \
                [spicerun::header $corner [list iload $load]] [list $netlist] $bench]
        }
    }
    return $folders
}

# The figures of a run, every expected one present
proc ldoop::figures {folder names} {
    set figures [spicerun::figures $folder]
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "ldo_op: the run in $folder printed no $name"
        }
    }
    return $figures
}

# A finite number, or an error naming what it should have been
proc ldoop::number {value what} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
        error "ldo_op: $what is '$value', not a number"
    }
    return $value
}

# Whether a hand value lies within a share of the simulated one, both
# numbers above zero
proc ldoop::agrees {hand simulated share what} {
    foreach value [list $hand $simulated] {
        if {[number $value "a compared value"] <= 0} {
            error "$what: cannot compare '$hand' with '$simulated'"
        }
    }
    return [expr {abs($hand - $simulated) <= $share * $simulated}]
}

# Region from the magnitudes of vgs, vth, vds and vdsat.  A device below
# threshold by more than off_margin is off, one with vds below vdsat is in
# triode, and one below threshold with vds above vdsat is in weak inversion.
proc ldoop::region {vgs vth vds vdsat} {
    variable off_margin
    foreach {name value} [list vgs $vgs vth $vth vds $vds vdsat $vdsat] {
        set $name [expr {abs([number $value $name])}]
    }
    set overdrive [expr {$vgs - $vth}]
    if {$overdrive < -$off_margin} {
        return off
    }
    if {$vds < $vdsat} {
        return triode
    }
    if {$overdrive < 0} {
        return {weak inversion}
    }
    return saturation
}

# Whether a region keeps the device a current source
proc ldoop::saturated {region} {
    return [expr {$region in {saturation {weak inversion}}}]
}

proc ldoop::device_region {figures device} {
    set values {}
    foreach quantity {vgs vth vds vdsat} {
        lappend values [dict get $figures [figure_name $device $quantity]]
    }
    return [region {*}$values]
}

# The larger of two positive values over the smaller
proc ldoop::ratio {first second} {
    foreach value [list $first $second] {
        if {[number $value "a value of the ratio"] <= 0} {
            error "ldo_op: a ratio of $first and $second needs two positive values"
        }
    }
    if {$first >= $second} {
        return [expr {double($first) / $second}]
    }
    return [expr {double($second) / $first}]
}

proc ldoop::ratio_missed {ratio} {
    variable ratio_limit
    return [expr {[number $ratio ratio] > $ratio_limit}]
}

# Smallest and largest of a dict of values, as key and value each
proc ldoop::range {values} {
    if {![dict size $values]} {
        error "ldo_op: no value to range"
    }
    set low {}
    set high {}
    dict for {key value} $values {
        number $value $key
        if {$low eq {} || $value < [lindex $low 1]} {
            set low [list $key $value]
        }
        if {$high eq {} || $value > [lindex $high 1]} {
            set high [list $key $value]
        }
    }
    return [concat $low $high]
}

# The worst of a dict of values, the smallest for min and the largest for
# max, as key and value
proc ldoop::worst {values sense} {
    if {$sense ni {min max}} {
        error "ldo_op: unknown sense '$sense'"
    }
    lassign [range $values] low_key low high_key high
    if {$sense eq "min"} {
        return [list $low_key $low]
    }
    return [list $high_key $high]
}

# A SPICE-style value such as 3.72uS or 137megohm as a number, its unit
# dropped before the library's own suffix reader takes it
proc ldoop::spice_number {text} {
    if {![regexp {^(.*?)(S|A|ohm|F|V|Hz)?$} $text -> number]
        || [set value [mat::si_value $number]] eq {}} {
        error "ldo_op: cannot read the value '$text'"
    }
    return $value
}

# Targets of strategy (d) by device, quantity and load, read from the loop
# study's table
proc ldoop::targets {path} {
    variable target_rows
    set text [spicerun::read_text $path]
    set table {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "## Targets of strategy (d) at tt*" $line]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[string match "## *" $line]} break
        if {[regexp {^\| ([^|]+) \| ([^|]+) \| ([^|]+) \| ([^|]+) \|$} $line -> group figure zero full]} {
            dict set table [list [string trim $group] [string trim $figure]] [list [string trim $zero] [string trim $full]]
        }
    }
    if {!$inside} {
        error "ldo_op: $path has no section of the targets of strategy (d)"
    }
    set targets [dict create]
    foreach {group figure devices quantity} $target_rows {
        if {![dict exists $table [list $group $figure]]} {
            error "ldo_op: $path has no target '$figure' of $group"
        }
        lassign [dict get $table [list $group $figure]] zero full
        foreach device $devices {
            dict set targets $device $quantity 0 [spice_number $zero]
            dict set targets $device $quantity 5m [spice_number $full]
        }
    }
    return $targets
}

# A value with an SI prefix and its unit, such as 3.08 uA
proc ldoop::eng {value unit} {
    set value [number $value $unit]
    if {$value == 0} {
        return "0 $unit"
    }
    foreach {prefix scale} {G 1e9 M 1e6 k 1e3 {} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {abs($value) >= $scale * 0.9995} {
            return "[format %.3g [expr {$value / $scale}]] $prefix$unit"
        }
    }
    return "[format %.3g [expr {$value / 1e-15}]] f$unit"
}

proc ldoop::load_label {load} {
    return [expr {$load eq "0" ? "zero load" : "5 mA"}]
}

proc ldoop::region_phrase {region} {
    return [expr {$region eq "off" ? "off" : "in $region"}]
}

# Headroom |vds| - |vdsat| of a device in a run
proc ldoop::headroom {figures device} {
    return [expr {abs([dict get $figures [figure_name $device vds]]) - abs([dict get $figures [figure_name $device vdsat]])}]
}

# Devices of the saturation list out of saturation in one run, as misses
proc ldoop::region_misses {figures corner load} {
    variable saturated
    set misses {}
    foreach device $saturated {
        set region [device_region $figures $device]
        if {![saturated $region]} {
            set vds [expr {abs([dict get $figures [figure_name $device vds]])}]
            set vdsat [expr {abs([dict get $figures [figure_name $device vdsat]])}]
            lappend misses [format "%s is %s at %s, %s (vds %.0f mV, vdsat %.0f mV)" \
                $device [region_phrase $region] $corner [load_label $load] [expr {$vds * 1e3}] [expr {$vdsat * 1e3}]]
        }
    }
    return $misses
}

# The miss of a gm(MK1) spread beyond the limit, or nothing.  currents may
# give MK1's current at zero load and 5 mA for the text.
proc ldoop::gm_mk1_miss {corner zero full {currents {}}} {
    set ratio [ratio $zero $full]
    if {![ratio_missed $ratio]} {
        return {}
    }
    set values [list [eng $zero S] [eng $full S]]
    if {[llength $currents] == 2} {
        set values [list "[lindex $values 0] at [eng [lindex $currents 0] A]" "[lindex $values 1] at [eng [lindex $currents 1] A]"]
    }
    return [format "gm(MK1) moves by a factor of %.2f between zero load and 5 mA at %s (%s, %s)" \
        $ratio $corner {*}$values]
}

proc ldoop::millivolts {value} {
    return [format %.0f [expr {$value * 1e3}]]
}

proc ldoop::volts {value} {
    return [format %.3f $value]
}

# The report
proc ldoop::report {corners results targets misses} {
    variable groups
    variable saturated
    variable loads
    variable typical
    variable off_margin
    variable ratio_limit
    variable share_frequency
    set frequency [eng [spice_number $share_frequency] Hz]
    set overdrives [dict create]
    foreach corner $corners {
        set figures [dict get $results [dict get $corner name] 0]
        dict set overdrives [dict get $corner name] \
            [expr {abs([dict get $figures mpo_vgs]) - abs([dict get $figures mpo_vth])}]
    }
    lassign [worst $overdrives min] mpo_where mpo_overdrive
    set mpo_current [expr {abs([dict get $results $mpo_where 0 mpo_id])}]
    set lines {}
    lappend lines "# Operating point of the transistor-level LDO" {}
    lappend lines "This report is written by `make ldo-op` (`tclsh tools/ldo_op.tcl`) from `build/ldo/ldo.spice` and the psrr bench `build/ldo/tb/psrr.spice`, so edits to it are lost at the next run." {}
    lappend lines "Every corner of `signoff/ldo.limits.toml` runs the psrr bench at 0 and 5 mA, with VOUT closed onto VSENSE and IBIAS from the bench's own source. An op gives what ngspice reports for every MOS, and one ac point at $frequency gives the share of the VIN ripple that reaches n2, |v(n2)|/|v(VIN)|. Targets are those of strategy (d) at IBIAS 1 uA from `doc/ldo_loop_study.md`, where its macromodel had one." {}
    lappend lines "The region comes from the magnitudes of vgs, vth, vds and vdsat that ngspice reports. A device whose vgs lies more than [format %.0f [expr {$off_margin * 1e3}]] mV below vth is off. Otherwise it is in triode when vds is below vdsat, in weak inversion when vgs is below vth, and in saturation when neither holds. The margin is that wide because MPO at zero load still carries [eng $mpo_current A] with its gate [millivolts [expr {-$mpo_overdrive}]] mV short of threshold ($mpo_where). Saturation and weak inversion both count as saturated. The devices that must stay saturated at every corner and load are [join $saturated {, }]. MPO is not on that list, because it may enter triode at dropout." {}

    lappend lines "## Device groups" {}
    lappend lines "| group | devices |" "| --- | --- |"
    foreach {group members} $groups {
        lappend lines "| $group | [join $members {, }] |"
    }
    lappend lines {}

    lappend lines "## Devices at $typical" {}
    lappend lines "The overdrive is |vgs| - |vth| and the headroom |vds| - |vdsat|. Devices on the saturation list carry an asterisk, and one out of saturation is set in bold." {}
    foreach load $loads {
        set figures [dict get $results $typical $load]
        lappend lines "### [expr {$load eq "0" ? "Zero load" : "At 5 mA"}]" {}
        lappend lines "| group | device | region | overdrive (mV) | headroom (mV) | id | target id | gm | target gm | gds |"
        lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
        foreach {group members} $groups {
            foreach device $members {
                set value {}
                foreach quantity {id gm gds vgs vth} {
                    dict set value $quantity [expr {abs([dict get $figures [figure_name $device $quantity]])}]
                }
                set region [device_region $figures $device]
                if {$device in $saturated && ![saturated $region]} {
                    set region "**$region**"
                }
                set cells [list $group [expr {$device in $saturated ? "$device*" : $device}] $region \
                    [millivolts [expr {[dict get $value vgs] - [dict get $value vth]}]] \
                    [millivolts [headroom $figures $device]] [eng [dict get $value id] A]]
                lappend cells [expr {[dict exists $targets $device id] ? [eng [dict get $targets $device id $load] A] : ""}]
                lappend cells [eng [dict get $value gm] S]
                lappend cells [expr {[dict exists $targets $device gm] ? [eng [dict get $targets $device gm $load] S] : ""}]
                lappend cells [eng [dict get $value gds] S]
                lappend lines "| [join $cells { | }] |"
            }
        }
        lappend lines {}
        set current [expr {abs([dict get $figures r2_i])}]
        set drop [expr {[dict get $figures vin_v] - [dict get $figures v_n2]}]
        set below [expr {[dict get $figures vin_v] - [dict get $figures v_x]}]
        lappend lines "VOUT is [volts [dict get $figures vout_v]] V and x sits [millivolts $below] mV below VIN. R2 carries [eng $current A] with [volts $drop] V across it, so it is [eng [expr {$drop / $current}] ohm] against a target of [eng [dict get $targets R2 r $load] ohm]." {}
    }

    lappend lines "## Corners" {}
    lappend lines "Node levels are in volts. The share is |v(n2)|/|v(VIN)| at $frequency. The folding current is that of M5 and of M6 at 5 mA. gm(MK1) is the gm of MK1 alone, and its ratio is the larger of its two values over the smaller, which must not exceed [format %.1f $ratio_limit]." {}
    lappend lines "| corner | n1 at 0 | n1 at 5 mA | n2 at 0 | n2 at 5 mA | nk at 0 | nk at 5 mA | share at 0 | share at 5 mA | M5 at 5 mA | M6 at 5 mA | gm(MK1) at 0 | gm(MK1) at 5 mA | ratio |"
    lappend lines "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"
    set by [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        set cells [list $name]
        foreach node {n1 n2 nk} {
            foreach load $loads {
                set value [dict get $results $name $load v_$node]
                dict set by $node "$name at [load_label $load]" $value
                lappend cells [volts $value]
            }
        }
        foreach load $loads {
            set value [dict get $results $name $load share_n2]
            dict set by share "$name at [load_label $load]" $value
            lappend cells [format %.3f $value]
        }
        foreach device {M5 M6} {
            set value [expr {abs([dict get $results $name 5m [figure_name $device id]])}]
            dict set by $device $name $value
            lappend cells [eng $value A]
        }
        set zero [expr {abs([dict get $results $name 0 mk1_gm])}]
        set full [expr {abs([dict get $results $name 5m mk1_gm])}]
        set ratio [ratio $zero $full]
        dict set by ratio $name $ratio
        lappend cells [eng $zero S] [eng $full S]
        set text [format %.2f $ratio]
        if {[ratio_missed $ratio]} {
            set text "**$text**"
        }
        lappend cells $text
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines {}

    lappend lines "| figure | lowest | highest |" "| --- | --- | --- |"
    foreach {key label} {n1 {n1 (V)} n2 {n2 (V)} nk {nk (V)} share {share of the VIN ripple on n2}
        M5 {M5 at 5 mA} M6 {M6 at 5 mA} ratio {gm(MK1) ratio}} {
        lassign [range [dict get $by $key]] low_key low high_key high
        switch -- $key {
            M5 - M6 {
                set low [eng $low A]
                set high [eng $high A]
            }
            share - ratio {
                set low [format %.3f $low]
                set high [format %.3f $high]
            }
            default {
                set low [volts $low]
                set high [volts $high]
            }
        }
        lappend lines "| $label | $low, $low_key | $high, $high_key |"
    }
    lappend lines {}
    lassign [worst [dict get $by share] min] share_where share
    lassign [worst [dict get $by ratio] max] ratio_where ratio
    lappend lines [format "The smallest share of the VIN ripple on n2 is %.3f, at %s. The largest gm(MK1) ratio is %.2f, at %s." \
        $share $share_where $ratio $ratio_where] {}

    lappend lines "### Headroom over the corners" {}
    lappend lines "The smallest |vds| - |vdsat| of each device on the saturation list over every corner and both loads." {}
    lappend lines "| device | smallest headroom (mV) | where |" "| --- | --- | --- |"
    foreach device $saturated {
        set values [dict create]
        foreach corner $corners {
            set name [dict get $corner name]
            foreach load $loads {
                dict set values "$name at [load_label $load]" [headroom [dict get $results $name $load] $device]
            }
        }
        lassign [worst $values min] where value
        lappend lines "| $device | [millivolts $value] | $where |"
    }
    lappend lines {}

    lappend lines "## Misses" {}
    if {[llength $misses]} {
        foreach miss $misses {
            lappend lines "- $miss"
        }
    } else {
        lappend lines "Every device of the saturation list is saturated at every corner and load, and no gm(MK1) ratio exceeds [format %.1f $ratio_limit]."
    }
    lappend lines {}
    return [join $lines \n]
}

proc ldoop::main {argv} {
    variable root
    variable loads
    if {[llength $argv]} {
        error "ldo_op: takes no arguments"
    }
    set out [file join $root doc ldo_op.md]
    set work [file join $root build ldo_op]
    set netlist [file join $root build ldo ldo.spice]
    set limits [file join $root signoff ldo.limits.toml]
    set devices [devices $netlist]
    check_groups $devices
    set targets [targets [file join $root doc ldo_loop_study.md]]
    set names {}
    foreach row [spicerun::rows $limits corner] {
        lappend names [dict get $row name]
    }
    set corners [spicerun::corners $limits $names]

    file delete -force $work
    file mkdir $work
    set bench [bench [file join $root build ldo tb psrr.spice] $devices [file join $work bench.spice]]
    set folders [prepare $work $corners $bench $netlist]
    set all {}
    dict for {name by_load} $folders {
        lappend all {*}[dict values $by_load]
    }
    spicerun::run $all

    # Every run is read before any is judged, so one failure stops the report
    set expected [expected $devices]
    set results [dict create]
    dict for {name by_load} $folders {
        dict for {load folder} $by_load {
            dict set results $name $load [figures $folder $expected]
        }
    }

    set misses {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach load $loads {
            lappend misses {*}[region_misses [dict get $results $name $load] $name $load]
        }
        set gm {}
        set current {}
        foreach load $loads {
            lappend gm [expr {abs([dict get $results $name $load mk1_gm])}]
            lappend current [expr {abs([dict get $results $name $load mk1_id])}]
        }
        set miss [gm_mk1_miss $name {*}$gm $current]
        if {$miss ne {}} {
            lappend misses $miss
        }
    }
    spicerun::write_text $out [report $corners $results $targets $misses]
    foreach miss $misses {
        puts "ldo_op: miss: $miss"
    }
    puts "ldo_op: [llength $all] runs, [llength $misses] misses, report in $out"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ldoop::main $argv} code]} {
        puts stderr $code
        exit 1
    }
    exit $code
}
