# Wiring resistance of one net in an extracted netlist.  Every device
# terminal on the net draws an equal share of one ampere, the net's port
# node is the reference, and the result is the power-equivalent resistance
# sum(I_k V_k) / I^2 of the net's resistor network.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] mat]
package require mat

namespace eval wireres {}

proc wireres::si {text} {
    set value [mat::si_value $text]
    if {$value eq {}} {
        error "wireres: cannot read the value '$text'"
    }
    return $value
}

proc wireres::on_net {node net} {
    return [expr {$node eq $net || [string match "${net}__*" $node]}]
}

# Resistors of the net and the number of device terminals at each node
proc wireres::load_net {path net} {
    if {![file readable $path]} {
        error "wireres: cannot read $path"
    }
    set f [open $path]
    set lines [split [::read $f] \n]
    close $f
    set resistors {}
    set terminals [dict create]
    set n 0
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set kind [string toupper [string index $line 0]]
        if {[string match -nocase .subckt* $line] || [string match -nocase .ends* $line]} continue
        if {$kind eq "R"} {
            if {[llength $words] < 4} {
                error "wireres: $path line $n: cannot read the resistor '$line'"
            }
            lassign $words name a b value
            set ina [on_net $a $net]
            set inb [on_net $b $net]
            if {$ina != $inb} {
                error "wireres: $path line $n: $name joins $net to another net"
            }
            if {$ina} {
                set r [si $value]
                if {$r <= 0} {
                    error "wireres: $path line $n: $name is not a positive resistance"
                }
                lappend resistors [list $a $b $r]
            }
        } elseif {$kind eq "C"} {
            continue
        } elseif {$kind eq "X"} {
            foreach node [lrange $words 1 end] {
                if {[string first = $node] >= 0} break
                if {[on_net $node $net]} {
                    dict incr terminals $node
                }
            }
        } else {
            error "wireres: $path line $n: cannot read '$line'"
        }
    }
    return [list $resistors $terminals]
}

proc wireres::solve {resistors terminals net} {
    set index [dict create]
    foreach r $resistors {
        foreach node [lrange $r 0 1] {
            if {![dict exists $index $node]} {
                dict set index $node [dict size $index]
            }
        }
    }
    if {![dict exists $index $net]} {
        error "wireres: no resistor touches the port node $net"
    }
    if {[dict size $terminals] == 0} {
        error "wireres: no device terminal lies on $net"
    }
    dict for {node count} $terminals {
        if {![dict exists $index $node] && $node ne $net} {
            error "wireres: device terminal $node is not joined to the network of $net"
        }
    }

    # Conductance matrix without the port node, which is the reference
    set port [dict get $index $net]
    set size [dict size $index]
    set map {}
    set k 0
    for {set i 0} {$i < $size} {incr i} {
        if {$i == $port} {
            lappend map -1
        } else {
            lappend map $k
            incr k
        }
    }
    set m [expr {$size - 1}]
    set g [lrepeat $m [lrepeat [expr {$m + 1}] 0.0]]
    foreach r $resistors {
        lassign $r a b value
        set i [lindex $map [dict get $index $a]]
        set j [lindex $map [dict get $index $b]]
        set c [expr {1.0 / $value}]
        if {$i >= 0} {
            lset g $i $i [expr {[lindex $g $i $i] + $c}]
        }
        if {$j >= 0} {
            lset g $j $j [expr {[lindex $g $j $j] + $c}]
        }
        if {$i >= 0 && $j >= 0} {
            lset g $i $j [expr {[lindex $g $i $j] - $c}]
            lset g $j $i [expr {[lindex $g $j $i] - $c}]
        }
    }
    set total 0
    dict for {node count} $terminals {
        incr total $count
    }
    set current [dict create]
    dict for {node count} $terminals {
        if {$node eq $net} continue
        set i [lindex $map [dict get $index $node]]
        set share [expr {double($count) / $total}]
        dict set current $i $share
        lset g $i $m [expr {[lindex $g $i $m] + $share}]
    }

    # Gaussian elimination with partial pivoting
    for {set col 0} {$col < $m} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $m} {incr row} {
            if {abs([lindex $g $row $col]) > abs([lindex $g $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $g $pivot $col]) < 1e-15} {
            error "wireres: part of $net is not joined to its port node"
        }
        if {$pivot != $col} {
            set tmp [lindex $g $col]
            lset g $col [lindex $g $pivot]
            lset g $pivot $tmp
        }
        set prow [lindex $g $col]
        set p [lindex $prow $col]
        for {set row [expr {$col + 1}]} {$row < $m} {incr row} {
            set f [expr {[lindex $g $row $col] / $p}]
            if {$f == 0} continue
            set r [lindex $g $row]
            for {set c $col} {$c <= $m} {incr c} {
                lset r $c [expr {[lindex $r $c] - $f * [lindex $prow $c]}]
            }
            lset g $row $r
        }
    }
    set v [lrepeat $m 0.0]
    for {set row [expr {$m - 1}]} {$row >= 0} {incr row -1} {
        set s [lindex $g $row $m]
        for {set c [expr {$row + 1}]} {$c < $m} {incr c} {
            set s [expr {$s - [lindex $g $row $c] * [lindex $v $c]}]
        }
        lset v $row [expr {$s / [lindex $g $row $row]}]
    }
    set power 0.0
    dict for {i share} $current {
        set power [expr {$power + $share * [lindex $v $i]}]
    }
    return $power
}

proc wireres::net_ohm {path net} {
    lassign [load_net $path $net] resistors terminals
    return [solve $resistors $terminals $net]
}

# Extracted wiring against the primitive's own estimate: within a factor of 2
proc wireres::compare {extracted estimate} {
    if {$estimate <= 0 || $extracted <= 0} {
        error "wireres: cannot compare $extracted ohm with an estimate of $estimate ohm"
    }
    set ratio [expr {$extracted / $estimate}]
    if {$ratio < 0.5 || $ratio > 2.0} {
        error [format "wireres: extracted %.3f ohm is %.2f times the estimate of %.3f ohm" \
            $extracted $ratio $estimate]
    }
    return $ratio
}

proc wireres::estimate {path} {
    if {![file readable $path]} {
        error "wireres: cannot read $path"
    }
    set f [open $path]
    set result [::read $f]
    close $f
    if {[catch {dict get $result path_ohm} value] || ![string is double -strict $value]} {
        error "wireres: $path holds no path_ohm"
    }
    return $value
}

if {[info exists argv0] && [file tail $argv0] eq "wireres.tcl"} {
    set usage "usage: tclsh tools/wireres.tcl NETLIST NET ... \[--estimate RESULT_DICT\]"
    set nets {}
    set result {}
    set args [lrange $argv 1 end]
    while {[llength $args]} {
        set args [lassign $args word]
        if {$word eq "--estimate"} {
            set args [lassign $args result]
        } else {
            lappend nets $word
        }
    }
    if {[llength $argv] < 2 || [llength $nets] == 0 || ($result eq {} && "--estimate" in $argv)} {
        puts stderr $usage
        exit 2
    }
    if {[catch {
        set total 0.0
        foreach net $nets {
            set ohm [wireres::net_ohm [lindex $argv 0] $net]
            set total [expr {$total + $ohm}]
            puts [format "%s_wiring_ohm = %.4f" $net $ohm]
        }
        if {$result ne {}} {
            set est [wireres::estimate $result]
            set ratio [wireres::compare $total $est]
            puts [format "wiring_ohm = %.4f, estimate %.4f, ratio %.2f" $total $est $ratio]
        }
    } err]} {
        puts stderr $err
        exit 1
    }
}
