# Unit tests of the LDO hand analysis

namespace import -force ::tcltest::test
source [file join $root analysis ldo_hand.tcl]

# Symbols of a loop whose figures are easy by hand
proc ldohand_symbols {} {
    return [dict create gmI 1e-5 Ro1 1e8 gmII 1e-4 Ro2 5e5 gmp 1e-3 Rop 1e4 gmf 1e-6 \
        gmk1 1e-6 gmk2 5e-6 Rok 2e5 Ck 1e-11 Rk 2e4 Cm 1e-12 Ct1 1e-11 Rt1 1e5 \
        Co1 3e-13 Cok 1e-14 Cop 1e-10 Cgg 1e-12 beta 0.5]
}

# Agreement, just inside and just past 40 % on each side
test ldohand-agree-edges {40 % above and below the simulation agree, a little more does not} -body {
    list [ldohand::agrees 1.4 1.0] [ldohand::agrees 1.401 1.0] [ldohand::agrees 0.6 1.0] [ldohand::agrees 0.599 1.0]
} -result {1 0 1 0}

test ldohand-agree-garbled {a word, zero or a negative value cannot be compared} -body {
    list [catch {ldohand::agrees abc 1.0}] [catch {ldohand::agrees 1.0 0}] [catch {ldohand::agrees -1.0 1.0}]
} -result {1 1 1}

# Equations against hand values
test ldohand-p1-hand {P1 of equation (5) is 1/(Ck gmk1 gmII Rok Ro1 Ro2), 100 rad/s here} -body {
    format %.6g [dict get [ldohand::equations [ldohand_symbols]] p1]
} -result 100

test ldohand-p1-n1-hand {P1 with n1 as it is takes Ck times one plus the EAF gain, Ct1 and Co1, and Rt1 sets the pole after Ct1} -body {
    set figures [ldohand::equations [ldohand_symbols]]
    list [format %.6g [dict get $figures p1n]] [format %.6g [dict get $figures pt]]
} -result {83.1255 1.09066e+06}

test ldohand-adc-hand {A_DC of equation (4) is gmI gmII gmp Ro1 Ro2 Rop beta, 2.5e5 here} -body {
    format %.6g [dict get [ldohand::equations [ldohand_symbols]] adc]
} -result 250000

test ldohand-z2-pout-hand {Z2 is 1/(Ct1 Rt1) and the output pole (gmp + gmf) Cm / ((Cm + Cgg) Cop)} -body {
    set figures [ldohand::equations [ldohand_symbols]]
    list [format %.6g [dict get $figures z2]] [format %.6g [dict get $figures pout]]
} -result {1e+06 5.005e+06}

test ldohand-equation-missing {a symbol that is missing, a word or zero fails} -body {
    set symbols [ldohand_symbols]
    list [catch {ldohand::equations [dict remove $symbols Ck]} message] $message \
        [catch {ldohand::equations [dict replace $symbols Rok abc]}] \
        [catch {ldohand::equations [dict replace $symbols Cm 0]}]
} -result {1 {ldo_hand: the symbols hold no Ck} 1 1}

# Crossover of the hand model
test ldohand-crossover-one-pole {one pole of 100 rad/s and a gain of 1000 cross at 100 sqrt(1000^2 - 1) rad/s} -body {
    set figures [dict create adc 1000 p1n 100 pt 1e15 p2 1e15 p3 1e15 pout 1e15 z1 1e15 z2 1e15]
    expr {abs([ldohand::crossover $figures] / (100 * sqrt(999999)) - 1) < 1e-6}
} -result 1

test ldohand-crossover-output-pole {a second pole at 1e4 rad/s brings the crossover to about 1e4 * sqrt(10)} -body {
    set figures [dict create adc 1000 p1n 100 pt 1e15 p2 1e4 p3 1e15 pout 1e15 z1 1e15 z2 1e15]
    format %.3g [expr {[ldohand::crossover $figures] / 1e4}]
} -result 3.08

test ldohand-crossover-none {a gain below 1 at 1 rad/s, or one that never falls, fails} -body {
    list [catch {ldohand::crossover [dict create adc 0.5 p1n 100 pt 1e15 p2 1e15 p3 1e15 pout 1e15 z1 1e15 z2 1e15]}] \
        [catch {ldohand::crossover [dict create adc 1e9 p1n 1e13 pt 1e15 p2 1e15 p3 1e15 pout 1e15 z1 1e15 z2 1e15]}]
} -result {1 1}

# Node capacitance
test ldohand-node-capacitance {gate, drain and source terms add, a diode's gate and drain both} -body {
    set terminals [dict create MA {n1 g s VSS} MB {d n1 s VSS} MC {n1 n1 s VSS} MD {d g n1 VSS}]
    set op [dict create]
    foreach name {ma mb mc md} {
        dict set op ${name}_cgg 1e-15
        dict set op ${name}_cdd -2e-15
        dict set op ${name}_capbd 4e-15
        dict set op ${name}_css 8e-15
        dict set op ${name}_capbs 16e-15
    }
    format %.6g [ldohand::node_capacitance $op $terminals n1]
} -result 3.8e-14

test ldohand-node-capacitance-missing {a device on the node without its capacitance fails} -body {
    list [catch {ldohand::node_capacitance [dict create ma_cgg 1e-15] [dict create MA {n1 n1 s VSS}] n1} message] $message
} -result {1 {ldo_hand: the operating point holds no ma_cdd}}

test ldohand-n1-floor {n1 keeps at least 250 fF, and more when its devices bring more} -body {
    list [ldohand::n1_capacitance 46e-15] [ldohand::n1_capacitance 300e-15] [catch {ldohand::n1_capacitance abc}]
} -result {2.5e-13 3e-13 1}

# Pole-search verdicts
test ldohand-pz-decided {a complete search in the left half-plane decides with no RHP pole} -body {
    ldohand::pz_verdict {{-100 0} {-1e5 2e5} {-1e5 -2e5}} 0 3
} -result {decided 0}

test ldohand-pz-rhp {a right-half-plane pole is counted} -body {
    ldohand::pz_verdict {{-100 0} {1e5 2e5} {1e5 -2e5}} 0 3
} -result {decided 2}

test ldohand-pz-count {a search with another pole count does not decide, with fewer or more} -body {
    list [lindex [ldohand::pz_verdict {{-100 0} {-1e5 0}} 0 3] 0] \
        [lindex [ldohand::pz_verdict {{-100 0} {-1e5 0} {-1e6 0} {-1e7 0}} 0 3] 0]
} -result {undecided undecided}

test ldohand-pz-repeated {a root found twice does not decide, wherever it sits in the list} -body {
    list [lindex [ldohand::pz_verdict {{-3.49639e+06 1e8} {-100 0} {-3.49639e+06 1e8}} 0 3] 0] \
        [lindex [ldohand::pz_verdict {{-3.49639e+06 1e8} {-3.49639e+06 1e8} {-100 0}} 0 3] 0]
} -result {undecided undecided}

test ldohand-pz-conjugates {a conjugate pair is two roots, not one found twice} -body {
    lindex [ldohand::pz_verdict {{-1e5 2e5} {-1e5 -2e5}} 0 2] 0
} -result decided

test ldohand-pz-gave-up {a search that gave up does not decide} -body {
    lindex [ldohand::pz_verdict {{-100 0}} 1 1] 0
} -result undecided

test ldohand-dominant-orders {the dominant pole is the real one of least magnitude, in either order, and only from a search that decided without a right-half-plane pole} -body {
    list [ldohand::dominant {decided 0 {{-500 0} {-70 0} {-10 3000}}}] \
        [ldohand::dominant {decided 0 {{-10 3000} {-70 0} {-500 0}}}] \
        [ldohand::dominant {undecided {gave up} {{-70 0}}}] \
        [ldohand::dominant {decided 1 {{-70 0} {5 0}}}]
} -result {70 70 {} {}}

# Bode data
proc ldohand_bode {lines} {
    return [tcltest::makeFile [join $lines \n] bode.dat]
}

test ldohand-bode-pole {a pole at 10 Hz under 60 dB is read within 1 %} -body {
    set lines {}
    foreach f {0.01 0.1 1 2 5 8 10 12 20 50 100} {
        set db [expr {60 - 10 * log10(1 + ($f / 10.0) ** 2)}]
        lappend lines "$f $db $f -45"
    }
    lassign [ldohand::bode [ldohand_bode $lines]] gain corner
    list [format %.4g $gain] [expr {abs($corner / 10.0 - 1) < 0.01}]
} -result {1000 1}

test ldohand-bode-not-flat {a corner within three times the first frequency fails, also at the second point} -body {
    list [catch {ldohand::bode [ldohand_bode {"1 60 1 0" "2 50 2 0"}]} message] \
        [string match "*too close to its first point" $message] \
        [catch {ldohand::bode [ldohand_bode {"1 60 1 0" "2 59 2 0" "2.5 50 2.5 0"}]} message] \
        [string match "*too close to its first point" $message]
} -result {1 1 1 1}

test ldohand-bode-garbled {a short line, a word or a gain that never falls fails} -body {
    list [catch {ldohand::bode [ldohand_bode {"1 60 1" "2 50 2 0"}]}] \
        [catch {ldohand::bode [ldohand_bode {"1 60 1 0" "x 50 2 0"}]}] \
        [catch {ldohand::bode [ldohand_bode {"1 60 1 0" "10 59 10 0"}]}]
} -result {1 1 1}

# Listed misses
test ldohand-judge {a listed failure is a miss, an unlisted one fails, a pattern with nothing under it is stale} -body {
    ldohand::judge [dict create gmk1_ratio/ss_cold "ratio 106" pz/tt/0 "undecided"] \
        [dict create gmk1_ratio/* "MK1 starves" agreement/* "left out"]
} -result {{gmk1_ratio/ss_cold {ratio 106} {MK1 starves}} {pz/tt/0 undecided} agreement/*}

test ldohand-listed-garbled {a line with no reason fails, and so does a missing list} -body {
    set path [ldohand_bode {"pz/*"}]
    list [catch {ldohand::listed $path}] [catch {ldohand::listed [file join [tcltest::temporaryDirectory] none.txt]}]
} -result {1 1}

# The pole-search deck on stand-ins with one known pole each, at 1e6 rad/s in the left or the
# right half-plane. VSENSE drives a transconductance into 1 kohm and 1 nF, whose node VOUT
# follows, so the opened loop has that pole and the tie's own pole at 1e3 rad/s.
set ldohand_standin {* Stand-in LDO with one pole
.subckt ldo vin vss vref ibias vout vsense
Gin vss node vref vsense 1e-3
Rnode node vss {r}
Cnode node vss 1n
Eout vout vss node vss 1
Rdivider vsense vss 480k
Rbias ibias vss 10k
.ends
}

proc ldohand_pz {root} {
    set work [mat::outdir ldohand_pz]
    set corner [dict create name tt process tt vdd 1.8 temp 27]
    set deck [file join $root build ldo tb pz.spice]
    set folders [dict create]
    foreach {name r} {stable 1k unstable -1k} {
        set standin [file join $work $name.spice]
        spicerun::write_text $standin [string map [list {{r}} $r] $::ldohand_standin]
        dict set folders $name [spicerun::prepare [file join $work $name] \
            [spicerun::header $corner {iload 0 tie 1u}] [list {*}[spicerun::ibias_source $root $deck] $standin] $deck]
    }
    spicerun::run [dict values $folders]
    set verdicts [dict create]
    dict for {name folder} $folders {
        lassign [ldohand::search $folder] poles gave_up
        dict set verdicts $name [list {*}[ldohand::pz_verdict $poles $gave_up 2] $poles]
    }
    return $verdicts
}

test ldohand-pz-deck {the deck finds the stand-in's pole, and its right-half-plane twin fails} -body {
    set verdicts [ldohand_pz $root]
    set stable [dict get $verdicts stable]
    set unstable [dict get $verdicts unstable]
    list [lrange $stable 0 1] [expr {abs([ldohand::dominant $stable] / 1e3 - 1) < 1e-3}] \
        [lrange $unstable 0 1] \
        [llength [lmap pole [lindex $stable 2] {expr {abs([lindex $pole 0] / -1e6 - 1) < 1e-3 ? 1 : [continue]}}]]
} -result {{decided 0} 1 {decided 1} 1}
