# Unit tests of the kit rules: the electromigration table read from the technology LEF

namespace import -force ::tcltest::test

proc lef_copy {name edit} {
    set src [mat::rules::default_techlef]
    set f [open $src]
    set text [read $f]
    close $f
    set text [{*}$edit $text]
    set path [file join [mat::outdir lef] $name.tlef]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

test rules-derate {Black's equation from 90 C to 125 C with Ea 0.9 eV and n 2} -body {
    format %.4f [mat::rules::em_derate]
} -result 0.2825

test rules-kit-values {the kit's 90 C limits come through and are derated} -body {
    set t [mat::rules::read_em]
    list [dict get $t met1 limit_90c] [dict get $t via limit_90c] [dict get $t met3 limit_90c] \
        [format %.3f [dict get $t met3 limit]] [dict get $t via2 res]
} -result {2.8 0.29 6.8 1.921 3.41}

test rules-lef-missing {a missing technology LEF fails} -body {
    mat::rules::read_em /nonexistent/sky130.tlef
} -returnCodes error -match glob -result {*cannot be read*}

test rules-lef-garbled {a garbled current limit fails} -body {
    mat::rules::read_em [lef_copy garbled {apply {{t} {
        regsub {DCCURRENTDENSITY AVERAGE 2.8 ;} $t {DCCURRENTDENSITY AVERAGE 2.x8 ;}
    }}}]
} -returnCodes error -match glob -result {*cannot read the current limit*}

test rules-lef-no-met3 {a LEF without the met3 limit fails} -body {
    mat::rules::read_em [lef_copy nomet3 {apply {{t} {
        regsub {(LAYER met3.*?)DCCURRENTDENSITY AVERAGE 6.8 ;} $t {\1}
    }}}]
} -returnCodes error -match glob -result {*gives no DC current limit for met3*}

test rules-lef-no-resistance {a limit without a resistance fails} -body {
    mat::rules::read_em [lef_copy nores {apply {{t} {
        regsub {(LAYER met2.*?)RESISTANCE RPERSQ 0.125 ;} $t {\1}
    }}}]
} -returnCodes error -match glob -result {*met2 has a current limit but no resistance*}

test rules-mos-min {the kit's minimum W and L per flavour} -body {
    list [mat::rules::mos_min nfet_01v8] [mat::rules::mos_min pfet_01v8_lvt]
} -result {{0.42 0.15} {0.42 0.35}}

test rules-si {SPICE scale suffixes} -body {
    list [mat::si_value 5m] [mat::si_value 500u] [mat::si_value 2e-3] [mat::si_value 5x]
} -result {0.005 0.0005 0.002 {}}

test rules-si-large {giga and tera suffixes and a sign} -body {
    list [mat::si_value 1g] [mat::si_value 2T] [mat::si_value -30k] [mat::si_value 1meg] [mat::si_value 1gg]
} -result {1000000000.0 2000000000000.0 -30000.0 1000000.0 {}}

proc mag_file {name header} {
    set path [file join [mat::outdir mag_read] $name.mag]
    set f [open $path w]
    puts $f "magic\ntech sky130A\n${header}timestamp 0\n<< metal1 >>\nrect -3 -1 5 7\n<< end >>"
    close $f
    return $path
}

test mag-scale-lambda {a cell written in whole lambdas reads back on the 5 nm grid} -body {
    dict get [mat::read_mag [mag_file lambda {}]] layers metal1
} -result {{-6 -2 10 14}}

test mag-scale-half {a cell written in half lambdas reads back unchanged} -body {
    dict get [mat::read_mag [mag_file half "magscale 1 2\n"]] layers metal1
} -result {{-3 -1 5 7}}

test mag-scale-off-grid {a cell in units finer than the grid fails} -body {
    mat::read_mag [mag_file quarter "magscale 1 4\n"]
} -returnCodes error -match glob -result {*off the internal grid*}
