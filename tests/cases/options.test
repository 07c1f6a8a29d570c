# Unit tests of the shared option kinds and of the sweep's centroid check

namespace import -force ::tcltest::test

proc opt_parse {args} {
    return [mat::parse_options mat::t $args {
        {-units counts required}
        {-centroid flag 0}
    }]
}

test options-counts {a list of positive whole numbers is read} -body {
    dict get [opt_parse -units {2 1}] -units
} -result {2 1}

test options-counts-empty {an empty list is refused by name} -body {
    opt_parse -units {}
} -returnCodes error -match glob -result {*-units must be a list of positive whole numbers*}

test options-counts-zero {a zero in the list is refused} -body {
    opt_parse -units {1 0}
} -returnCodes error -match glob -result {*-units must be a list of positive whole numbers*}

test options-counts-fraction {a fraction in the list is refused} -body {
    opt_parse -units {1 2.5}
} -returnCodes error -match glob -result {*-units must be a list of positive whole numbers*}

test options-counts-garbled {an unbalanced list is refused} -body {
    opt_parse -units "1 \{2"
} -returnCodes error -match glob -result {*-units must be a list of positive whole numbers*}

proc opt_count {args} {
    return [mat::parse_options mat::t $args {
        {-nf count 1}
        {-dummies count0 1}
        {-units counts 1}
    }]
}

# The message of a refused parse, or a failure when it was read
proc opt_refusal {args} {
    if {![catch {opt_count {*}$args} message]} {
        error "[list $args] was read as [list $message]"
    }
    return $message
}

test options-count-plain {counts in plain decimal digits are read, leading zeros as decimal} -body {
    list [dict get [opt_count -nf 23] -nf] [dict get [opt_count -nf 010] -nf] \
        [dict get [opt_count -dummies 0] -dummies] [dict get [opt_count -dummies 00] -dummies] \
        [dict get [opt_count -units {010 2}] -units]
} -result {23 10 0 0 {10 2}}

test options-count-hex {a hex count is refused by name} -body {
    opt_count -nf 0x17
} -returnCodes error -result {mat::t: -nf must be a positive whole number in decimal digits, got '0x17'}

test options-count-space {a count with a leading space is refused by name} -body {
    opt_count -nf " 23"
} -returnCodes error -result {mat::t: -nf must be a positive whole number in decimal digits, got ' 23'}

test options-count-forms {signs, padding, other bases and fractions are refused by name} -body {
    lmap value [list "23 " "\t23" "23\n" +23 0o27 027.0 0b10111 2.3e1 -23 {}] {
        string match "mat::t: -nf must be a positive whole number in decimal digits, got '*'" \
            [opt_refusal -nf $value]
    }
} -result {1 1 1 1 1 1 1 1 1 1}

test options-count-zero {zero is refused for a positive count} -body {
    opt_count -nf 0
} -returnCodes error -result {mat::t: -nf must be a positive whole number in decimal digits, got '0'}

test options-count0-hex {a hex count of zero or more is refused by name} -body {
    opt_count -dummies 0x1
} -returnCodes error -result {mat::t: -dummies must be a whole number of zero or more in decimal digits, got '0x1'}

test options-count0-space {a count of zero or more with a leading space is refused by name} -body {
    opt_count -dummies " 1"
} -returnCodes error -result {mat::t: -dummies must be a whole number of zero or more in decimal digits, got ' 1'}

test options-counts-hex {a hex number in a list of counts is refused by name} -body {
    opt_count -units {1 0x2}
} -returnCodes error -result {mat::t: -units must be a list of positive whole numbers in decimal digits such as {1 4}, got '1 0x2'}

test options-counts-space {a number with a leading space in a list of counts is refused by name} -body {
    opt_count -units [list 1 " 2"]
} -returnCodes error -result {mat::t: -units must be a list of positive whole numbers in decimal digits such as {1 4}, got '1 { 2}'}

test options-flag {a flag takes no value and reads 1} -body {
    list [dict get [opt_parse -units 1] -centroid] [dict get [opt_parse -centroid -units 1] -centroid]
} -result {0 1}

proc centroid_result {ask points} {
    return [dict create common_centroid $ask centroids $points]
}

test centroid-same {equal centroids pass} -body {
    mat::centroid_mismatch [centroid_result 1 {A {1.0 2.0} B {1.0 2.0}}]
} -result {}

test centroid-one-step {a difference of one grid step passes} -body {
    mat::centroid_mismatch [centroid_result 1 {A {1.0 2.0} B {1.005 2.0}}]
} -result {}

test centroid-past-x {a difference just past one grid step in x fails} -body {
    mat::centroid_mismatch [centroid_result 1 {A {1.0 2.0} B {1.0051 2.0}}]
} -match glob -result {centroids differ*}

test centroid-past-x-reversed {the same difference in the other order fails} -body {
    mat::centroid_mismatch [centroid_result 1 {A {1.0051 2.0} B {1.0 2.0}}]
} -match glob -result {centroids differ*}

test centroid-past-y-third {a third device off in y fails} -body {
    mat::centroid_mismatch [centroid_result 1 {A {1 2} B {1 2} C {1 2.01}}]
} -match glob -result {centroids differ*}

test centroid-not-asked {differing centroids pass when none was asked for} -body {
    mat::centroid_mismatch [centroid_result 0 {A {0 0} B {5 5}}]
} -result {}

test centroid-unsaid {a result that does not say fails} -body {
    mat::centroid_mismatch [dict create centroids {A {0 0} B {0 0}}]
} -match glob -result {*does not say*}

test centroid-one-device {one centroid cannot show a common centroid} -body {
    mat::centroid_mismatch [centroid_result 1 {A {0 0}}]
} -match glob -result {*fewer than two*}

test centroid-garbled {a centroid that is not a point fails} -body {
    mat::centroid_mismatch [centroid_result 1 {A {0 0} B {x 0}}]
} -match glob -result {*not a point*}

test centroid-garbled-first {a first centroid that is not a point fails} -body {
    mat::centroid_mismatch [centroid_result 1 {A {0} B {0 0}}]
} -match glob -result {*not a point*}

proc opt_choice {args} {
    return [mat::parse_options mat::t $args {
        {-dummies {choice ring none} ring}
    }]
}

test options-choice {a known word is read and the default holds} -body {
    list [dict get [opt_choice] -dummies] [dict get [opt_choice -dummies none] -dummies]
} -result {ring none}

test options-choice-unknown {an unknown word is refused with the known ones} -body {
    opt_choice -dummies "ri ng"
} -returnCodes error -match glob -result {*-dummies must be ring or none, got 'ri ng'*}
