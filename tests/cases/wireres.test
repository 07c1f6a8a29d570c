# Unit tests of tools/wireres.tcl on small netlists with a hand answer

namespace import -force ::tcltest::test
source [file join $root tools wireres.tcl]

proc netlist {name text} {
    set path [file join [mat::outdir wireres] $name.spice]
    set f [open $path w]
    puts $f "* $name\n.subckt top N G S B"
    puts -nonewline $f $text
    puts $f ".ends"
    close $f
    return $path
}

test wireres-one {one terminal behind one ohm} -body {
    format %.4f [wireres::net_ohm [netlist one "R1 N N__a 1\nX1 N__a G S B sky130_fd_pr__pfet_01v8 w=1 l=1\n"] N]
} -result 1.0000

# Half an ampere each at a (1 ohm from N) and b (2 ohm further): Va = 1,
# Vb = 1 + 0.5 * 2 = 2, so P = 0.5 * 1 + 0.5 * 2 = 1.5.
test wireres-ladder {two terminals on a ladder} -body {
    format %.4f [wireres::net_ohm [netlist ladder "R1 N N__a 1\nR2 N__a N__b 2\nX1 N__a G S B sky130_fd_pr__pfet_01v8 w=1 l=1\nX2 S G N__b B sky130_fd_pr__pfet_01v8 w=1 l=1\nC1 N__a 0 1f\n"] N]
} -result 1.5000

test wireres-suffix {values with a scale suffix} -body {
    format %.4f [wireres::net_ohm [netlist suffix "R1 N N__a 500m\nR2 N N__a 1.5\nX1 N__a G S B sky130_fd_pr__pfet_01v8 w=1 l=1\n"] N]
} -result 0.3750

test wireres-missing {a missing netlist fails} -body {
    wireres::net_ohm /nonexistent/top.spice N
} -returnCodes error -match glob -result {*cannot read*}

test wireres-garbled {a garbled resistance fails} -body {
    wireres::net_ohm [netlist garbled "R1 N N__a 1x\nX1 N__a G S B sky130_fd_pr__pfet_01v8 w=1 l=1\n"] N
} -returnCodes error -match glob -result {*cannot read the value '1x'*}

test wireres-unparsed {an element of an unknown kind fails} -body {
    wireres::net_ohm [netlist unparsed "R1 N N__a 1\nL1 N__a N 1n\nX1 N__a G S B sky130_fd_pr__pfet_01v8 w=1 l=1\n"] N
} -returnCodes error -match glob -result {*cannot read 'L1 N__a N 1n'*}

test wireres-bridge {a resistor from the net to another fails} -body {
    wireres::net_ohm [netlist bridge "R1 N N__a 1\nR2 N__a S 1\nX1 N__a G S B sky130_fd_pr__pfet_01v8 w=1 l=1\n"] N
} -returnCodes error -match glob -result {*joins N to another net*}

test wireres-no-port {a network that never reaches the port node fails} -body {
    wireres::net_ohm [netlist noport "R1 N__b N__a 1\nX1 N__a G S B sky130_fd_pr__pfet_01v8 w=1 l=1\n"] N
} -returnCodes error -match glob -result {*no resistor touches the port node N*}

test wireres-island {a terminal on a piece apart from the port fails} -body {
    wireres::net_ohm [netlist island "R1 N N__a 1\nR2 N__b N__c 1\nX1 N__c G S B sky130_fd_pr__pfet_01v8 w=1 l=1\n"] N
} -returnCodes error -match glob -result {*not joined to its port node*}

test wireres-no-terminal {a net without device terminals fails} -body {
    wireres::net_ohm [netlist noterm "R1 N N__a 1\n"] N
} -returnCodes error -match glob -result {*no device terminal lies on N*}

test wireres-ratio-low {an extraction just under half the estimate fails} -body {
    wireres::compare 0.99 2.0
} -returnCodes error -match glob -result {*0.49 times the estimate*}

test wireres-ratio-low-inside {an extraction at half the estimate passes} -body {
    format %.2f [wireres::compare 1.01 2.0]
} -result 0.51

test wireres-ratio-high {an extraction just over twice the estimate fails} -body {
    wireres::compare 4.02 2.0
} -returnCodes error -match glob -result {*2.01 times the estimate*}

test wireres-ratio-high-inside {an extraction just under twice the estimate passes} -body {
    format %.2f [wireres::compare 3.98 2.0]
} -result 1.99

test wireres-estimate-missing {a result dict without path_ohm fails} -body {
    set path [file join [mat::outdir wireres] noest.dict]
    set f [open $path w]
    puts $f {cell x strap_ohm 1.0}
    close $f
    wireres::estimate $path
} -returnCodes error -match glob -result {*holds no path_ohm*}
