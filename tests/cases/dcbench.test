# Unit tests of the dc bench on a stand-in LDO whose divider is the schematic's

namespace import -force ::tcltest::test
source [file join $root tools spicerun.tcl]

# Stand-in LDO
# VOUT is held at 2.4 VREF and its current is drawn from VIN. The divider is the schematic's
# twelve res_high_po segments, whose body coefficients ngspice keeps.
set dcbench_standin {* Ideal LDO with the schematic's divider for the dc bench
.subckt ldo vin vss vref ibias vout vsense
Eout drive vss vref vss 2.4
Vout drive vout 0
Fout vin vss Vout 1
Iown vin vss 5u
Rbias ibias vss 10k
X1 vsense d1 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
X2 d1 d2 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
X3 d2 d3 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
X4 d3 d4 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
X5 d4 d5 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
X6 d5 d6 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
X7 d6 d7 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
X8 d7 d8 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
X9 d8 d9 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
X10 d9 d10 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
X11 d10 d11 vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
X12 d11 vss vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
.ends
}

# The kit's declared body coefficients of res_high_po, about 30 C
set dcbench_tc {tc1 0.514e-3 tc2 0.122e-5 tnom 30}

# Body resistance at a temperature over that at 27 C
proc dcbench_factor {temp} {
    set tc1 [dict get $::dcbench_tc tc1]
    set tc2 [dict get $::dcbench_tc tc2]
    set tnom [dict get $::dcbench_tc tnom]
    set at [expr {$temp - $tnom}]
    set ref [expr {27.0 - $tnom}]
    expr {(1 + $tc1*$at + $tc2*$at*$at)/(1 + $tc1*$ref + $tc2*$ref*$ref)}
}

# The typical process at -40, 27 and 125 C, so that only temperature moves the divider
proc dcbench_run {root} {
    set work [mat::outdir dcbench]
    set standin [file join $work standin.spice]
    spicerun::write_text $standin $::dcbench_standin
    set deck [file join $root build ldo tb dc.spice]
    set folders [dict create]
    foreach temp {-40 27 125} {
        set corner [dict create name t$temp process tt vdd 1.8 temp $temp]
        set header [spicerun::header $corner {iload 0}]
        dict set folders $temp [spicerun::prepare [file join $work t$temp] $header [list $standin] $deck]
    }
    spicerun::run [dict values $folders]
    return $folders
}

if {[catch {dcbench_run $root} dcbench_folders]} {
    set dcbench_failure $dcbench_folders
} else {
    set dcbench_failure {}
}

# A figure of a finished run, which must be printed as a number
proc dcbench_figure {folder name} {
    set figures [spicerun::figures $folder]
    if {![dict exists $figures $name]} {
        error "the run in $folder printed no $name"
    }
    return [dict get $figures $name]
}

proc dcbench_folder {temp} {
    if {$::dcbench_failure ne {}} {
        error "the dc bench did not run: $::dcbench_failure"
    }
    return [dict get $::dcbench_folders $temp]
}

# Divider current at a temperature over that at 27 C
proc dcbench_ratio {temp} {
    expr {[dcbench_figure [dcbench_folder $temp] divider_ua]/[dcbench_figure [dcbench_folder 27] divider_ua]}
}

proc dcbench_within {measured expected tolerance} {
    if {abs($measured - $expected) <= $tolerance*abs($expected)} {
        return ok
    }
    return "measured $measured against [format %.5g $expected]"
}

# The heads of each segment carry no coefficient and hold about 3 % of its value, which
# moves the ratio by less than 0.3 %
test dcbench-hot {the divider current at 125 C falls by the declared body factor of 1.060 within 0.5 %} -body {
    dcbench_within [dcbench_ratio 125] [expr {1.0/[dcbench_factor 125]}] 5e-3
} -result ok

test dcbench-cold {the divider current at -40 C rises by the declared body factor of 0.966 within 0.5 %} -body {
    dcbench_within [dcbench_ratio -40] [expr {1.0/[dcbench_factor -40]}] 5e-3
} -result ok

test dcbench-sign {the divider current falls hot and rises cold} -body {
    list [expr {[dcbench_ratio 125] < 0.97}] [expr {[dcbench_ratio -40] > 1.02}]
} -result {1 1}

test dcbench-iq {iq at zero load is the stand-in's own 5 uA and IBIAS's share plus the divider current} -body {
    set folder [dcbench_folder 27]
    set expected [expr {5.0 + [dcbench_figure $folder divider_ua]}]
    set iq [dcbench_figure $folder iq_ua]
    # IBIAS is about 1 uA, so iq must lie between 0.5 and 1.5 uA above the rest
    list [expr {$iq - $expected > 0.5}] [expr {$iq - $expected < 1.5}]
} -result {1 1}

test dcbench-vout {every run prints the stand-in's 1.2 V} -body {
    set result {}
    foreach temp {-40 27 125} {
        lappend result [dcbench_within [dcbench_figure [dcbench_folder $temp] vout_v] 1.2 1e-4]
    }
    set result
} -result {ok ok ok}

# Runs that went wrong
proc dcbench_fake {name log} {
    set folder [file join [mat::outdir dcbench_faults] $name]
    file delete -force $folder
    file mkdir $folder
    spicerun::write_text [file join $folder status] "0\n"
    spicerun::write_text [file join $folder run.log] $log
    return $folder
}

test dcbench-missing {a run that prints no iq fails} -body {
    dcbench_figure [dcbench_fake missing "vout_v = 1.2\n"] iq_ua
} -returnCodes error -match glob -result {*printed no iq_ua*}

test dcbench-garbled {a run that prints iq as text fails} -body {
    dcbench_figure [dcbench_fake garbled "vout_v = 1.2\niq_ua = 8.9.2\n"] iq_ua
} -returnCodes error -match glob -result {*printed iq_ua as '8.9.2'*}

test dcbench-nan {a run that prints iq as nan fails} -body {
    dcbench_figure [dcbench_fake nan "vout_v = 1.2\niq_ua = nan\n"] iq_ua
} -returnCodes error -match glob -result {*printed iq_ua as 'nan'*}
