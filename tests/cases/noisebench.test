# Unit tests of the noise bench on stand-in LDOs with known output noise, and of the hand estimate

namespace import -force ::tcltest::test
source [file join $root tools spicerun.tcl]

# ldo_op.tcl sources the mat package again, which resets its build folder
set noisebench_setup [mat::setup]
source [file join $root analysis ldo_noise.tcl]
mat::setup {*}$noisebench_setup

# Stand-in LDOs
# thermal: VOUT is 1.2 V behind {ohms}, which carries no current because Ihold feeds the load.
# flicker: VOUT is 1.25 V behind 10 ohm of a resistor with flicker noise, which carries the load.
# ibias: the thermal stand-in, with a thousand times the IBIAS current driven into VOUT and
# 1 mA drawn back out of it.
set noisebench_standins {
    thermal {* Stand-in LDO whose output noise is the thermal noise of one resistor
.subckt ldo vin vss vref ibias vout vsense
Vdrive drive vss 1.2
Rout drive vout 10k
Ihold vin vout 5m
Rbias ibias vss 10k
.ends
}
    flicker {* Stand-in LDO whose output noise is mostly the flicker noise of one resistor
.subckt ldo vin vss vref ibias vout vsense
Vdrive drive vss 1.25
Rout drive vout rflicker r=10
.model rflicker r (kf=1.6e-7 af=2)
Rbias ibias vss 10k
.ends
}
    ibias {* Stand-in LDO that drives a thousand times its IBIAS current into its output resistor
.subckt ldo vin vss vref ibias vout vsense
Vdrive drive vss 1.2
Rout drive vout 10k
Ihold vin vout 4m
Vbias ibias vss 0
Fcopy vss vout Vbias 1000
.ends
}
}

# Bench variants: the deck as drawn, the band to 1 MHz or from 1 Hz, the bias block wired
# into IBIAS beside Ibias, and the deck that also prints the IBIAS current it fed
proc noisebench_variant {text variant} {
    switch -- $variant {
        drawn {
            return $text
        }
        to_1meg {
            set map {{dec 50 10 100k} {dec 50 10 1meg}}
        }
        from_1hz {
            set map {{dec 50 10 100k} {dec 50 1 100k}}
        }
        block_wired {
            set map {{Vcopy ibias_block 0 0} {Vcopy ibias_block ibias 0}}
        }
        fed {
            set map [list "\n.endc" "\nlet fed = @ibias\[dc\]\nlet block = op1.ibias_a\necho \"ibias_fed = \$&fed\"\necho \"ibias_block = \$&block\"\n.endc"]
        }
    }
    set changed [string map $map $text]
    if {$changed eq $text} {
        error "the noise bench has no place for the variant $variant"
    }
    return $changed
}

# Runs by name: stand-in, bench variant and temperature
set noisebench_cases {
    thermal {thermal drawn 27}
    flicker {flicker drawn 27}
    ibias {ibias drawn 27}
    ibias_wired {ibias block_wired 27}
    to_1meg {thermal to_1meg 27}
    from_1hz {thermal from_1hz 27}
    fed_27 {thermal fed 27}
    fed_125 {thermal fed 125}
}

proc noisebench_run {root} {
    set work [mat::outdir noisebench]
    set deck [spicerun::read_text [file join $root build ldo tb noise.spice]]
    set folders [dict create]
    dict for {name values} $::noisebench_cases {
        lassign $values standin variant temp
        set standin_path [file join $work $standin.spice]
        spicerun::write_text $standin_path [dict get $::noisebench_standins $standin]
        set bench [file join $work $name.bench.spice]
        spicerun::write_text $bench [noisebench_variant $deck $variant]
        set corner [dict create name tt process tt vdd 1.8 temp $temp]
        dict set folders $name [spicerun::prepare [file join $work $name] [spicerun::header $corner] \
            [list {*}[spicerun::ibias_source $root $bench] $standin_path] $bench]
    }
    spicerun::run [dict values $folders] 4
    return $folders
}

if {[catch {noisebench_run $root} noisebench_folders]} {
    set noisebench_failure $noisebench_folders
} else {
    set noisebench_failure {}
}

proc noisebench_figures {name} {
    if {$::noisebench_failure ne {}} {
        error "the benches did not run: $::noisebench_failure"
    }
    return [spicerun::figures [dict get $::noisebench_folders $name]]
}

proc noisebench_figure {name figure} {
    set figures [noisebench_figures $name]
    if {![dict exists $figures $figure]} {
        error "the run $name printed no $figure"
    }
    return [dict get $figures $figure]
}

# Analytic noise at 27 C, as ngspice computes it
set noisebench_kt [expr {1.38064852e-23 * 300.15}]
set noisebench_pi [expr {acos(-1)}]

# Thermal noise of R into C: density in V/sqrt(Hz) at f, and the integral in V from f1 to f2
proc noisebench_rc_density {ohms farads f} {
    set pole [expr {1.0 / (2 * $::noisebench_pi * $ohms * $farads)}]
    return [expr {sqrt(4 * $::noisebench_kt * $ohms / (1 + ($f / $pole) ** 2))}]
}

proc noisebench_rc_power {ohms farads f1 f2} {
    set pole [expr {1.0 / (2 * $::noisebench_pi * $ohms * $farads)}]
    return [expr {4 * $::noisebench_kt * $ohms * $pole * (atan($f2 / $pole) - atan($f1 / $pole))}]
}

# Flicker noise kf I^2 R^2 / f of a resistor carrying I, with its thermal noise
proc noisebench_flicker_density {f} {
    set flicker [expr {1.6e-7 * 5e-3 ** 2 * 10.0 ** 2}]
    return [expr {sqrt($flicker / $f + [noisebench_rc_density 10 100e-12 $f] ** 2)}]
}

proc noisebench_flicker_rms {f1 f2} {
    set flicker [expr {1.6e-7 * 5e-3 ** 2 * 10.0 ** 2}]
    return [expr {sqrt($flicker * log($f2 / $f1) + [noisebench_rc_power 10 100e-12 $f1 $f2])}]
}

proc noisebench_thermal_rms {f1 f2} {
    return [expr {sqrt([noisebench_rc_power 10e3 100e-12 $f1 $f2])}]
}

# Whether a printed figure lies within 1 % of an expected value
proc noisebench_close {printed expected} {
    return [expr {abs($printed / $expected - 1) <= 0.01}]
}

# The bench on the stand-ins
test noisebench-thermal {10 kohm into 100 pF gives sqrt(4kTR) at 100 Hz and its integral to 100 kHz, within 1 %} -body {
    list [noisebench_close [noisebench_figure thermal vn_100hz_uv] [expr {1e6 * [noisebench_rc_density 10e3 100e-12 100]}]] \
        [noisebench_close [noisebench_figure thermal vn_rms_uv] [expr {1e6 * [noisebench_thermal_rms 10 100e3]}]]
} -result {1 1}

test noisebench-flicker {a 1/f density of 2 uV/sqrt(Hz) at 100 Hz integrates to 2 uV sqrt(100 ln(1e4)), within 1 %} -body {
    list [noisebench_close [noisebench_figure flicker vn_100hz_uv] [expr {1e6 * [noisebench_flicker_density 100]}]] \
        [noisebench_close [noisebench_figure flicker vn_rms_uv] [expr {1e6 * [noisebench_flicker_rms 10 100e3]}]]
} -result {1 1}

# The 1 % window must tell the right band and a square root from the wrong ones
test noisebench-window {a band to 1 MHz and a total left squared both fall outside the 1 % window} -body {
    set thermal [noisebench_thermal_rms 10 100e3]
    set flicker [noisebench_flicker_rms 10 100e3]
    list [noisebench_close [noisebench_thermal_rms 10 1e6] $thermal] [noisebench_close [noisebench_flicker_rms 10 1e6] $flicker] \
        [noisebench_close [expr {1e6 * $thermal ** 2}] [expr {1e6 * $thermal}]] \
        [noisebench_close [expr {1e6 * $flicker ** 2}] [expr {1e6 * $flicker}]]
} -result {0 0 0 0}

test noisebench-band {a band to 1 MHz or from 1 Hz prints no figure, so both rows fail} -body {
    list [dict size [noisebench_figures to_1meg]] [dict size [noisebench_figures from_1hz]] \
        [string match "*the band is not 10 Hz to 100 kHz*" [spicerun::finished [dict get $noisebench_folders to_1meg]]]
} -result {0 0 1}

# IBIAS without the bias block's noise
test noisebench-ibias-quiet {IBIAS driven a thousand times into 10 kohm adds no noise, because it carries none of the block's} -body {
    list [noisebench_close [noisebench_figure ibias vn_100hz_uv] [expr {1e6 * [noisebench_rc_density 10e3 100e-12 100]}]] \
        [noisebench_close [noisebench_figure ibias vn_rms_uv] [expr {1e6 * [noisebench_thermal_rms 10 100e3]}]]
} -result {1 1}

# The body of res_xhigh_po is a behavioural resistor, which ngspice keeps noiseless, so the
# block's noise is that of the two heads of Rbias (224 ohm in all) over 480 kohm, 4 fA/sqrt(Hz).
# A thousand times into 10 kohm that is 40 nV/sqrt(Hz), against the stand-in's own 13 nV/sqrt(Hz).
test noisebench-ibias-wired {with the bias block wired into IBIAS the same stand-in is twice as noisy or more} -body {
    expr {[noisebench_figure ibias_wired vn_100hz_uv] > 2e6 * [noisebench_rc_density 10e3 100e-12 100]}
} -result 1

test noisebench-ibias-value {Ibias carries the block's current of the corner, which moves with temperature} -body {
    set cold [noisebench_figure fed_27 ibias_fed]
    set hot [noisebench_figure fed_125 ibias_fed]
    list [expr {$cold == [noisebench_figure fed_27 ibias_block]}] [expr {$hot == [noisebench_figure fed_125 ibias_block]}] \
        [expr {abs($cold / 1e-6 - 1) < 0.01}] [expr {abs($hot / $cold - 1) > 0.05}]
} -result {1 1 1 1}

# Hand estimate on made-up numbers
# alpha is 10/10.25 on the side of M1 and 20/21 on the side of M2, and the mirror passes 1.25
proc noisebench_op {} {
    set op [dict create vout_v 1.2 vfb_v 0.5 divider_a -2.5e-6 temp_c 27]
    foreach {device gm gds gmbs} {
        M1 5e-6 0.1e-6 0 M2 5e-6 0.4e-6 0 M3 4e-6 0 0 M4 5e-6 0 0
        M5 9e-6 0.1e-6 0.9e-6 M6 18e-6 0.2e-6 1.8e-6 M7 0 0.15e-6 0 M8 0 0.6e-6 0
    } {
        set prefix [string tolower $device]
        dict set op ${prefix}_gm $gm
        dict set op ${prefix}_gds $gds
        dict set op ${prefix}_gmbs $gmbs
        dict set op ${prefix}_id 1e-6
    }
    return $op
}

proc noisebench_noises {} {
    return [dict create M1 1e-12 M2 1e-12 M3 1e-12 M4 1e-12 M5 1e-12 M6 1e-12 M7 4e-12 M8 4e-12]
}

test noisebench-gains {each device's share at n1: the pair (1.25 alpha_a + alpha_b)/2, M3 1.25, M5 1.25 (1 - alpha_a), M6 1 - alpha_b} -body {
    set shares [ldonoise::gains [noisebench_op]]
    set result [list [format %.6g [dict get $shares alpha_a]] [format %.6g [dict get $shares alpha_b]] \
        [format %.6g [dict get $shares pair]]]
    foreach device {M1 M2 M3 M4 M5 M6 M7 M8} {
        lappend result [format %.6g [dict get $shares gains $device]]
    }
    set result
} -result {0.97561 0.952381 1.08595 1.08595 1.08595 1.25 1 0.0304878 0.047619 1.21951 0.952381}

# M1 is 1 pA over 5 uS times 2.4.  M4 is 1 pA over 5 uS times 1.08595, times 2.4, and the
# others are M4 times their share.  The divider is 480 kohm, 116.7 kohm from vfb, 43.97 nV
# times 2.4.
test noisebench-estimate {every term of the estimate at VOUT, in uV/sqrt(Hz), and their root sum of squares} -body {
    set hand [ldonoise::estimate [noisebench_op] [noisebench_noises] 1.0]
    set result {}
    foreach term {M1 M2 M3 M4 M5 M6 M7 M8 divider} {
        lappend result [format %.5g [expr {[dict get $hand terms $term] * 1e6}]]
    }
    lappend result [format %.5g [expr {[dict get $hand total] * 1e6}]]
} -result {0.48 0.48 0.55251 0.44201 0.013476 0.021048 2.1561 1.6839 0.10554 2.9082}

test noisebench-estimate-closed {the estimate follows |T/(1 + T)|, which is 1/sqrt(2) for T of 0 dB at -90 degrees} -body {
    set closed [ldonoise::closed_factor 0 -90]
    list [format %.6f $closed] [format %.6f [ldonoise::closed_factor 60 0]] \
        [format %.5g [expr {[dict get [ldonoise::estimate [noisebench_op] [noisebench_noises] $closed] terms M1] * 1e6}]]
} -result {0.707107 0.999001 0.33941}

test noisebench-estimate-missing {an op without a device's gds, a noise without M7, a word, or vfb above VOUT fails} -body {
    set op [noisebench_op]
    list [catch {ldonoise::estimate [dict remove $op m8_gds] [noisebench_noises] 1.0} message] $message \
        [catch {ldonoise::estimate $op [dict remove [noisebench_noises] M7] 1.0} message] $message \
        [catch {ldonoise::estimate [dict replace $op m1_gm abc] [noisebench_noises] 1.0}] \
        [catch {ldonoise::estimate $op [dict replace [noisebench_noises] M3 abc] 1.0}] \
        [catch {ldonoise::estimate [dict replace $op vfb_v 1.3] [noisebench_noises] 1.0}] \
        [catch {ldonoise::estimate $op [noisebench_noises] abc}]
} -result {1 {ldo_noise: the operating point holds no m8_gds} 1 {ldo_noise: the device noise holds no M7} 1 1 1 1}

# The comparison's limit of 10 %, just inside and just past with the estimate above and below
test noisebench-agree-edges {an estimate 10 % above or below the bench agrees, one a little further does not} -body {
    list [ldonoise::agrees 11 10] [ldonoise::agrees 11.001 10] [ldonoise::agrees 9 10] [ldonoise::agrees 8.999 10]
} -result {1 0 1 0}

test noisebench-agree-garbled {a word, zero or a negative value cannot be compared} -body {
    list [catch {ldonoise::agrees abc 10}] [catch {ldonoise::agrees 10 0}] [catch {ldonoise::agrees -10 10}] \
        [catch {ldonoise::agrees 10 {}}]
} -result {1 1 1 1}

# Readers of the simulations
proc noisebench_file {lines name} {
    return [tcltest::makeFile [join $lines \n] $name]
}

test noisebench-loop-at {the loop gain at 100 Hz lies halfway in log frequency between 10 Hz and 1 kHz} -body {
    ldonoise::loop_at [noisebench_file {"10 80 10 -10" "1000 40 1000 -90"} bode.dat] 100
} -result {60.0 -50.0}

test noisebench-loop-at-garbled {Bode data that stops short of 100 Hz, a short line or a word in any field fails} -body {
    list [catch {ldonoise::loop_at [noisebench_file {"200 80 200 -10" "1000 40 1000 -90"} bode.dat] 100}] \
        [catch {ldonoise::loop_at [noisebench_file {"10 80 10" "1000 40 1000 -90"} bode.dat] 100}] \
        [catch {ldonoise::loop_at [noisebench_file {"10 80 10 -10" "1000 x 1000 -90"} bode.dat] 100}] \
        [catch {ldonoise::loop_at [noisebench_file {"10 80 10 -10" "1000 40 abc -90"} bode.dat] 100}]
} -result {1 1 1 1}

test noisebench-device-noise {a device run gives the device's total and flicker noise, and one without them fails} -body {
    set good [noisebench_file [list "frequency onoise.m.xm7.msky130_fd_pr__nfet_01v8 onoise.m.xm7.msky130_fd_pr__nfet_01v8.1overf onoise.m.xm7.msky130_fd_pr__nfet_01v8.id" \
        "100 5e-12 4e-12 3e-12"] device.dat]
    list [ldonoise::device_noise [ldonoise::columns $good] M7] \
        [catch {ldonoise::device_noise [ldonoise::columns $good] M8} message] $message
} -result {{total 5e-12 flicker 4e-12} 1 {ldo_noise: the device run of M8 holds no noise of M8}}

test noisebench-columns-garbled {a file without values, with two rows, with a value short or with a word fails} -body {
    list [catch {ldonoise::columns [noisebench_file {"a b"} c.dat]}] \
        [catch {ldonoise::columns [noisebench_file {"a b" "1 2" "3 4"} c.dat]}] \
        [catch {ldonoise::columns [noisebench_file {"a b" "1"} c.dat]}] \
        [catch {ldonoise::columns [noisebench_file {"a b" "1 x"} c.dat]}]
} -result {1 1 1 1}

test noisebench-breakdown {the summary's parts by device and resistor must add up to its total} -body {
    set names {onoise_spectrum onoise.m.xdut.xm7.msky130_fd_pr__nfet_01v8 onoise.m.xdut.xm7.msky130_fd_pr__nfet_01v8.1overf onoise_r.xdut.xrf1_0.x0.rbody onoise_r.xdut.xrf1_0.x0.rbody_thermal}
    set parts [dict get [ldonoise::breakdown [ldonoise::columns [noisebench_file [list $names "5e-6 4e-6 3.9e-6 3e-6 3e-6"] s.dat]]] parts]
    list $parts [catch {ldonoise::breakdown [ldonoise::columns [noisebench_file [list $names "6e-6 4e-6 3.9e-6 3e-6 3e-6"] s.dat]]}]
} -result {{M7 4e-6 xdut.xrf1_0.x0.rbody 3e-6} 1}

# The estimate beside the bench on the schematic at tt and 5 mA
test noisebench-schematic {the hand estimate at 100 Hz lies within 10 % of the noise bench at tt and 5 mA} -body {
    set result [ldonoise::compare [mat::outdir noisebench_schematic]]
    list [dict get $result agrees] [expr {[dict get $result ratio] > 0.9 && [dict get $result ratio] < 1.1}]
} -result {1 1}
