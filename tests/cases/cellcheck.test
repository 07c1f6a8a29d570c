# Unit tests of tools/cellcheck.tcl: the configuration's cells against the drawn ones

namespace import -force ::tcltest::test
source [file join $root tools cellcheck.tcl]

proc cellcheck_file {name text} {
    set path [file join [mat::outdir cellcheck] $name]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

test cellcheck-read {a cells list over several lines is read} -body {
    config_cells [cellcheck_file good.toml "kind = \"analog\"\n\[library\]\ncells = \[\n    \"a\", \"b_1\",\n    \"c\",\n\]\nlayout = \"x\"\n"]
} -result {a b_1 c}

test cellcheck-missing {a missing configuration fails} -body {
    config_cells /nonexistent/prims.toml
} -returnCodes error -match glob -result {*cannot read*}

test cellcheck-garbled {an unquoted cell name fails} -body {
    config_cells [cellcheck_file garbled.toml "cells = \[\"a\", b\]\n"]
} -returnCodes error -match glob -result {*cannot read the cell entry 'b'*}

test cellcheck-no-list {a configuration without a cells list fails} -body {
    config_cells [cellcheck_file nolist.toml "kind = \"analog\"\n"]
} -returnCodes error -match glob -result {*has no cells*}

test cellcheck-empty {an empty cells list fails} -body {
    config_cells [cellcheck_file empty.toml "cells = \[\]\n"]
} -returnCodes error -match glob -result {*lists no cells*}

test cellcheck-listed-only {a listed cell that was not drawn is reported} -body {
    compare {a b c} {a b}
} -result {{listed but not drawn: c}}

test cellcheck-drawn-only {a drawn cell that is not listed is reported} -body {
    compare {a b} {a b c}
} -result {{drawn but not listed: c}}

test cellcheck-twice {a cell listed twice is reported} -body {
    compare {a b a} {a b}
} -result {{a cell is listed twice}}

test cellcheck-equal {the same cells in another order pass} -body {
    compare {c a b} {a b c}
} -result {}

test cellcheck-drawn-missing {a missing list of drawn cells fails} -body {
    drawn_cells /nonexistent/cells.txt
} -returnCodes error -match glob -result {*cannot read*}
