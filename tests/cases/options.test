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
