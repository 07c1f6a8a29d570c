# Shared start of the tools that run inside Magic

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root mat]

# Magic's own exit status is 0 after a script error, so the tools leave through here
proc finish {code} {
    flush stdout
    exit $code
}
