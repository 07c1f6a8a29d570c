# Kit rules and electromigration limits used by the mat primitives

namespace eval mat::rules {
    # Manufacturing grid and the 1.8 V MOS devices the primitives accept
    variable grid 0.005
    variable mos18 {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt pfet_01v8_hvt}

    # Layer widths, spacings and enclosures in microns
    variable rule [dict create \
        poly.width 0.15      poly.space 0.21 \
        diff.space 0.27      tap.width 0.17 \
        li.width 0.17        li.space 0.17 \
        mcon.size 0.17       mcon.space 0.19 \
        m1.width 0.14        m1.space 0.14      m1.wide_space 0.28 \
        via1.size 0.15       via1.space 0.17    via1.border 0.055 via1.area 0.26 \
        m2.width 0.14        m2.space 0.14      m2.wide_space 0.28 \
        via2.size 0.20       via2.space 0.20    via2.border 0.04  via2.area 0.28 \
        m3.width 0.30        m3.space 0.30      m3.wide_space 0.40 \
        nwell.width 0.84     nwell.space 1.27 \
        nwell.over_tap 0.18  nwell.over_pdiff 0.18 \
        ptap.to_nwell 0.13   ndiff.to_nwell 0.34 \
        licon.size 0.17      licon.space 0.17 \
        licon.poly_over 0.08 licon.li_over 0.08  licon.tap_over 0.12 \
        mcon.m1_over 0.03    mcon.m1_over_end 0.06 \
        via1.metal_grow 0.05 via2.metal_grow 0.05 \
        latchup.tap_distance 15.0]

    # Geometry of the kit's MOS generator that the wiring lands on: the
    # shortest gate it spaces fingers for and its metal1 over a contact column
    variable generator [dict create min_effl 0.185 column_m1 0.23]

    # The kit states DC current limits at Tj = 90 C.  We hold the same
    # lifetime at 125 C by Black's equation, J2/J1 = exp(Ea/(n k) (1/T2 - 1/T1)),
    # with Ea = 0.9 eV and n = 2 for the aluminium metals, which gives 0.28.
    variable em_activation_ev 0.9
    variable em_exponent 2.0
    variable em_lef_temp_c 90.0
    variable em_design_temp_c 125.0

    # Kit rules of the two MIM devices, in microns.  A via size holds the
    # cut and its enclosure as Magic draws a contact (via3.1 + 2 via3.4,
    # via4.1 + 2 via4.4).  The metal spacings are the wide-metal values
    # (met3.3d, met4.5b) or met5.2, and the unit gaps are the generator's
    # end_spacing and cap_spacing.
    variable mim [dict create \
        cap_mim_m3_1 [dict create \
            bot metal3 top metal4 via via3 capm mimcap contact mimcapcontact \
            via_size 0.32 top_over_via 0.005 bot_space 0.40 top_space 0.40 \
            capm_space 0.84 capm_to_bot 1.34 unit_gap_x 1.2 unit_gap_y 1.2] \
        cap_mim_m3_2 [dict create \
            bot metal4 top metal5 via via4 capm mimcap2 contact mimcap2contact \
            via_size 1.18 top_over_via 0.12 bot_space 0.40 top_space 1.60 \
            capm_space 0.84 capm_to_bot 1.34 unit_gap_x 2.0 unit_gap_y 1.2]]

    # Poly resistor segments as the kit generator draws them.  It centres a
    # segment on its origin on the 5 nm grid, so only lengths in steps of
    # 0.01 um come out as asked.  It draws the body 0.16 um shorter than l,
    # which Magic adds back on extraction, and the body must still be
    # 0.35 um long (poly.1a of P+ poly), so the generator's own lmin of
    # 0.5 um fails DRC.
    variable poly_res [dict create length_step 0.01 body_short 0.16 body_min 0.35]

    variable techlef {}
    variable em {}
}

proc mat::rules::get {key} {
    variable rule
    if {![dict exists $rule $key]} {
        error "mat: no kit rule named $key"
    }
    return [dict get $rule $key]
}

proc mat::rules::mim {dev} {
    variable mim
    if {![dict exists $mim $dev]} {
        error "mat: no MIM rules for $dev"
    }
    return [dict get $mim $dev]
}

proc mat::rules::poly_res {key} {
    variable poly_res
    return [dict get $poly_res $key]
}

proc mat::rules::generator {key} {
    variable generator
    return [dict get $generator $key]
}

# Finger pitch of the kit generator for gate length l
proc mat::rules::finger_pitch {l} {
    set g2c [dict get $::sky130::ruleset gate_to_diffcont]
    return [expr {max($l, [generator min_effl]) + 2 * $g2c}]
}

proc mat::rules::em_derate {} {
    variable em_activation_ev
    variable em_exponent
    variable em_lef_temp_c
    variable em_design_temp_c
    set k 8.617333e-5
    set t1 [expr {$em_lef_temp_c + 273.15}]
    set t2 [expr {$em_design_temp_c + 273.15}]
    return [expr {exp($em_activation_ev / ($em_exponent * $k) * (1.0 / $t2 - 1.0 / $t1))}]
}

proc mat::rules::default_techlef {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "mat: PDK_ROOT is not set, so the technology LEF cannot be found"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
}

# Parse the DC current limits and resistances of the routing and cut
# layers.  Limits come back derated to 125 C, in mA per um of width for
# a routing layer and mA per cut for a cut layer.
proc mat::rules::read_em {{path {}}} {
    if {$path eq {}} {
        set path [default_techlef]
    }
    if {![file readable $path]} {
        error "mat: technology LEF $path cannot be read"
    }
    set f [open $path]
    set text [read $f]
    close $f

    set derate [em_derate]
    set table [dict create]
    set layer {}
    set type {}
    set limit {}
    set res {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim [lindex [split $line #] 0]]
        if {[regexp {^LAYER\s+(\S+)$} $line -> name]} {
            set layer $name
            set type {}
            set limit {}
            set res {}
        } elseif {$layer eq {}} {
            continue
        } elseif {[regexp {^TYPE\s+(\S+)\s*;$} $line -> word]} {
            set type [string tolower $word]
        } elseif {[string match DCCURRENTDENSITY* $line]} {
            if {![regexp {^DCCURRENTDENSITY\s+AVERAGE\s+([0-9.eE+-]+)\s*;$} $line -> limit]
                    || ![string is double -strict $limit] || $limit <= 0} {
                error "mat: $path line $lineno: cannot read the current limit '$line'"
            }
        } elseif {[regexp {^RESISTANCE\s+RPERSQ\s+([0-9.eE+-]+)\s*;$} $line -> value]} {
            set res $value
        } elseif {[regexp {^RESISTANCE\s+([0-9.eE+-]+)\s*;$} $line -> value]} {
            set res $value
        } elseif {$line eq "END $layer"} {
            if {$limit ne {}} {
                if {$type ni {routing cut}} {
                    error "mat: $path: layer $layer has a current limit but type '$type'"
                }
                if {$res eq {}} {
                    error "mat: $path: layer $layer has a current limit but no resistance"
                }
                dict set table $layer [dict create type $type \
                    limit_90c $limit limit [expr {$limit * $derate}] res $res]
            }
            set layer {}
        }
    }
    foreach need {met1 met2 met3 mcon via via2} {
        if {![dict exists $table $need]} {
            error "mat: $path gives no DC current limit for $need"
        }
    }
    return $table
}

# Resistance of one contact cut, in ohms, from the first extraction style
# of the kit's Magic technology file (its values are in milliohms)
proc mat::rules::contact_ohm {type {path {}}} {
    if {$path eq {}} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "mat: PDK_ROOT is not set, so the Magic technology file cannot be found"
        }
        set path [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
    }
    if {![file readable $path]} {
        error "mat: Magic technology file $path cannot be read"
    }
    set f [open $path]
    set text [read $f]
    close $f
    set inside 0
    foreach line [split $text \n] {
        if {$line eq "extract"} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$line eq "end"} break
        if {![regexp {^\s*contact\s+(\S+)\s+(\S+)\s*$} $line -> types value]} continue
        if {$type in [split $types ,]} {
            if {![string is double -strict $value] || $value <= 0} {
                error "mat: $path: cannot read the resistance of contact $type, '$value'"
            }
            return [expr {$value / 1000.0}]
        }
    }
    error "mat: $path gives no resistance for contact $type"
}

proc mat::rules::em {layer field} {
    variable em
    if {[dict size $em] == 0} {
        set em [read_em]
    }
    if {![dict exists $em $layer $field]} {
        error "mat: the electromigration table has no $field for $layer"
    }
    return [dict get $em $layer $field]
}

# Minimum drawn W and L of a kit MOS device, as the kit's own generator states them
proc mat::rules::mos_min {dev} {
    set proc ::sky130::sky130_fd_pr__${dev}_defaults
    if {[info commands $proc] eq {}} {
        error "mat: the kit has no defaults for $dev"
    }
    set defaults [$proc]
    return [list [dict get $defaults wmin] [dict get $defaults lmin]]
}
