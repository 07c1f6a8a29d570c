# Unit tests of mat::guardring and mat::instance: refusals, clearances at
# both edges, the hole, the net and the closure record

namespace import -force ::tcltest::test

# A block with plain core cells at the given points (um)
proc gr_block {name places} {
    if {[cellname list exists gr_core] in {0 {}}} {
        mat::begin_cell gr_core gr_core
        mat::paint m2 0 0 400 200
        mat::end_cell gr_core
    }
    mat::begin_cell gr_block $name
    foreach {id x y} $places {
        mat::instance gr_core -name $id -at [list $x $y]
    }
    return $name
}

proc gr_drawn {name} {
    return [expr {[cellname list exists $name] ni {0 {}}}]
}

proc gr_record {name} {
    return [mat::read_text [file join [mat::outdir rings] $name.ring]]
}

# Clearance of a ptap ring, in um
proc gr_gap {} {
    return [mat::um [dict get [mat::guardring::plan ptap {0 0 1 1}] gap]]
}

# Options

test guardring-option-unknown {an unknown option is refused by name} -body {
    gr_block gb1 {inp 0 0}
    mat::guardring -around inp -type ptap -width 1
} -returnCodes error -match glob -result {*unknown option '-width'*}

test guardring-type-missing {a missing -type is refused} -body {
    gr_block gb2 {inp 0 0}
    mat::guardring -around inp
} -returnCodes error -match glob -result {*option -type is required*}

test guardring-type-unknown {an unknown ring type is refused by name} -body {
    gr_block gb3 {inp 0 0}
    mat::guardring -around inp -type ntub
} -returnCodes error -match glob -result {*-type must be ptap or ntap, got 'ntub'*}

test guardring-around-empty {an empty -around is refused} -body {
    gr_block gb4 {inp 0 0}
    mat::guardring -around {} -type ptap
} -returnCodes error -match glob -result {*-around must be a list of one or more instance names*}

test guardring-around-absent {an instance the block lacks is refused by name} -body {
    gr_block gb5 {inp 0 0}
    mat::guardring -around {inp ld} -type ptap
} -returnCodes error -match glob -result {*-around names ld, which is not an instance of gb5 (it holds: inp)*}

test guardring-around-twice {an instance named twice is refused} -body {
    gr_block gb6 {inp 0 0}
    mat::guardring -around {inp inp} -type ptap
} -returnCodes error -match glob -result {*-around names an instance twice*}

test guardring-name-taken {a ring name that a cell holds is refused} -body {
    gr_block gb7 {inp 0 0}
    mat::guardring -around inp -type ptap -name gr_core
} -returnCodes error -match glob -result {*-name gr_core is taken by a cell*}

test guardring-nothing-drawn {no ring cell and no record are left after a refusal} -body {
    gr_block gb8 {inp 0 0}
    catch {mat::guardring -around {inp ld} -type ptap -name gb8_ring}
    list [gr_drawn gb8_ring] [file exists [file join [mat::outdir rings] gb8_ring.ring]]
} -result {0 0}

# Other instances at the ring's clearance, on both sides of the limit

test guardring-other-past {another instance one grid step inside the clearance is refused} -body {
    set gap [gr_gap]
    set tw $mat::guardring::tap_width
    gr_block gb9 [list inp 0 0 ld [expr {2 + 2 * $gap + $tw - 0.005}] 0]
    mat::guardring -around inp -type ptap
} -returnCodes error -match glob -result {*would overlap or come too close to ld, which -around does not name*}

test guardring-other-inside {another instance at the clearance is accepted} -body {
    set gap [gr_gap]
    set tw $mat::guardring::tap_width
    gr_block gb10 [list inp 0 0 ld [expr {2 + 2 * $gap + $tw}] 0]
    dict get [mat::guardring -around inp -type ptap] cell
} -result gb10_ring0

test guardring-other-over {another instance across the ring is refused} -body {
    gr_block gb11 {inp 0 0 ld 1 0.5}
    mat::guardring -around inp -type ptap
} -returnCodes error -match glob -result {*too close to ld*}

test guardring-other-enclosed {another instance well inside the hole is accepted} -body {
    gr_block gb12 {inp 0 0 ld 6 4 mid 3 2}
    dict get [mat::guardring -around {inp ld} -type ptap -name gb12_ring] around
} -result {inp ld}

# Geometry, net and record

test guardring-hole-ptap {the ptap hole is the union box grown by the clearance} -body {
    gr_block gb13 {inp 0 0 ld 6 1}
    set gap [gr_gap]
    set hole [dict get [mat::guardring -around {inp ld} -type ptap] hole]
    list $gap [lmap v $hole {format %.3f $v}]
} -result {0.28 {-0.280 -0.280 8.280 2.280}}

test guardring-hole-order {the hole is the same whichever instance -around names first} -body {
    gr_block gb14 {inp 0 0 ld 6 1}
    set a [dict get [mat::guardring -around {inp ld} -type ptap -name gb14_a] hole]
    gr_block gb15 {inp 0 0 ld 6 1}
    set b [dict get [mat::guardring -around {ld inp} -type ptap -name gb15_a] hole]
    expr {$a eq $b}
} -result 1

test guardring-hole-ntap {the ntap ring keeps its n-well at the well spacing} -body {
    gr_block gb16 {inp 0 0}
    set r [mat::guardring -around inp -type ntap]
    set plan [mat::guardring::plan ntap {0 0 400 200}]
    set well [mat::um [dict get $plan well]]
    set inner [expr {-[lindex [dict get $r hole] 0] - $well}]
    list [format %.3f $inner] [expr {[dict get $r bbox] eq [mat::rect_um [dict get $plan outer]]}]
} -result {1.270 1}

test guardring-ntap-well {the ntap ring's n-well is at least the kit's width} -body {
    set plan [mat::guardring::plan ntap {0 0 400 200}]
    expr {[dict get $plan tw] + 2 * [dict get $plan well] >= [mat::u [mat::rules::get nwell.width]]}
} -result 1

test guardring-net-default {a ptap ring is on VSS and an ntap ring on VDD unless told} -body {
    gr_block gb17 {inp 0 0}
    set a [dict get [mat::guardring -around inp -type ptap -name gb17_p] net]
    gr_block gb18 {inp 0 0}
    set b [dict get [mat::guardring -around inp -type ntap -name gb18_n] net]
    gr_block gb19 {inp 0 0}
    set c [dict keys [dict get [mat::guardring -around inp -type ntap -name gb19_n -net VIN] ports]]
    list $a $b $c
} -result {VSS VDD VIN}

test guardring-record {the record names the ring cell, block, type, net and instances} -body {
    gr_block gb20 {inp 0 0 ld 6 0}
    mat::guardring -around {inp ld} -type ntap -name gb20_ring -net VIN
    string trim [gr_record gb20_ring]
} -result {cell gb20_ring block gb20 type ntap net VIN around {inp ld}}

test guardring-placed {the ring is an instance of the block under its own name} -body {
    gr_block gb21 {inp 0 0}
    mat::guardring -around inp -type ptap -name gb21_ring
    lsort [cellname list childinst gb21]
} -result {gb21_ring inp}

test guardring-name-default {rings without a name are numbered in their block} -body {
    gr_block gb22 {inp 0 0}
    set a [dict get [mat::guardring -around inp -type ptap] cell]
    set b [dict get [mat::guardring -around {inp gb22_ring0} -type ntap] cell]
    list $a $b
} -result {gb22_ring0 gb22_ring1}

test guardring-spice {the ring's view is a subcircuit of its net without devices} -body {
    gr_block gb23 {inp 0 0}
    set r [mat::guardring -around inp -type ptap -name gb23_ring]
    lrange [split [string trim [mat::read_text [dict get $r spice]]] \n] 1 end
} -result {{.subckt gb23_ring VSS} .ends}

# mat::instance

test instance-cell-absent {placing a cell Magic lacks is refused} -body {
    gr_block gb24 {}
    mat::instance gr_nocell -name x
} -returnCodes error -match glob -result {*there is no cell named gr_nocell*}

test instance-name-taken {an instance name in use is refused} -body {
    gr_block gb25 {inp 0 0}
    mat::instance gr_core -name inp -at {5 0}
} -returnCodes error -match glob -result {*-name inp is taken*}

test instance-self {a cell cannot be placed in itself} -body {
    gr_block gb26 {}
    mat::instance gb26 -name x
} -returnCodes error -match glob -result {*cannot be placed inside itself*}

test instance-at-garbled {a point that is not two numbers is refused} -body {
    gr_block gb27 {}
    mat::instance gr_core -name x -at {1 2 3}
} -returnCodes error -match glob -result {*-at must be a point {x y} in microns*}

test instance-bbox {the instance's box follows its origin on the grid} -body {
    gr_block gb28 {}
    dict get [mat::instance gr_core -name x -at {1.2345 -3}] bbox
} -result {1.235 -3.0 3.235 -2.0}
