# Runs plain ngspice benches at the corners of a limits file, the way signoff
# composes them: the kit's models for the corner, its temperature and VIN,
# the bench's parameters, the circuits under test, then the bench body.
# Every run has a folder of its own and one thread, and its figures are the
# "name = number" lines it prints.

namespace eval spicerun {
    variable library {}
}

proc spicerun::library {} {
    variable library
    if {$library eq {}} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "spicerun: PDK_ROOT is not set"
        }
        set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    }
    if {![file readable $library]} {
        error "spicerun: cannot read the model library $library"
    }
    return $library
}

proc spicerun::read_text {path} {
    if {![file readable $path]} {
        error "spicerun: cannot read $path"
    }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spicerun::write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# A copy of a deck with its control block replaced by the given lines
proc spicerun::with_control {deck block path} {
    set lines [split [read_text $deck] \n]
    set start [lsearch -exact $lines .control]
    set end [lsearch -exact $lines .endc]
    if {$start < 0 || $end < $start} {
        error "spicerun: $deck has no control block"
    }
    write_text $path [join [concat [lrange $lines 0 [expr {$start - 1}]] $block \
        [lrange $lines [expr {$end + 1}] end]] \n]
    return $path
}

# Table rows of a limits file, such as [[corner]] or [[spec]], as dicts
proc spicerun::rows {path kind} {
    set rows {}
    set row {}
    set inside 0
    set n 0
    foreach line [split [read_text $path] \n] {
        incr n
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} continue
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend rows $row
            }
            set inside [expr {$line eq "\[\[$kind\]\]"}]
            set row {}
            continue
        }
        if {!$inside} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "spicerun: $path line $n: cannot read '$line'"
        }
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        }
        dict set row $key $value
    }
    if {$inside} {
        lappend rows $row
    }
    return $rows
}

# The named corners of a limits file, in the order asked for
proc spicerun::corners {path names} {
    set found [dict create]
    foreach row [rows $path corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $row $key]} {
                error "spicerun: a corner in $path has no $key"
            }
        }
        dict set found [dict get $row name] $row
    }
    set corners {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "spicerun: $path has no corner $name"
        }
        lappend corners [dict get $found $name]
    }
    return $corners
}

# Model cards of a corner.  The kit pairs its resistor and capacitor corners
# with typical transistors only, so they are swapped into the process section
# as signoff does.
proc spicerun::models {corner} {
    set library [library]
    set process [dict get $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    if {$res eq "typ" && $cap eq "typ"} {
        return [list ".lib $library $process"]
    }
    if {$res ni {low high} || $cap ni {low high}} {
        error "spicerun: corner [dict get $corner name] has res $res and cap $cap"
    }
    set folder [file dirname $library]
    set cards {}
    set inside 0
    foreach line [split [read_text $library] \n] {
        if {[regexp "^\\.lib $process\\s*$" $line]} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {[string match .endl* $line]} break
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> file]} {
            set file [string map [list res_nom res_$res cap_nom cap_$cap \
                res_typical__cap_typical res_${res}__cap_$cap] $file]
            lappend cards ".include [file join $folder $file]"
        } elseif {[string index $line 0] eq "."} {
            lappend cards $line
        }
    }
    if {!$inside || ![llength $cards]} {
        error "spicerun: the model library has no section $process"
    }
    return $cards
}

# The lines that set a corner and the bench parameters before the circuits
proc spicerun::header {corner {parameters {}}} {
    set lines [models $corner]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    dict for {name value} $parameters {
        lappend lines ".param $name=$value"
    }
    return $lines
}

# The netlisted IBIAS source of the LDO benches as a list of one file to
# include, or an empty list when the deck carries the subcircuit itself
proc spicerun::ibias_source {root deck} {
    if {[regexp -nocase -line {^\.subckt\s+ibias_source\s} [read_text $deck]]} {
        return {}
    }
    return [list [file join $root build ldo tb ibias_source.spice]]
}

# A run folder: the start-up file, and the deck made of the bench's title,
# the header, the included circuits and the rest of the bench
proc spicerun::prepare {folder header includes bench} {
    set text [read_text $bench]
    set lines [split $text \n]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder .spiceinit] \
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set deck [list [lindex $lines 0]]
    lappend deck {*}$header
    foreach path $includes {
        if {![file readable $path]} {
            error "spicerun: cannot read $path"
        }
        lappend deck ".include [file normalize $path]"
    }
    lappend deck {*}[lrange $lines 1 end]
    write_text [file join $folder run.sp] [join $deck \n]
    return $folder
}

# Runs the prepared folders, at most jobs at a time, each leaving run.log and
# the exit status of ngspice in status
proc spicerun::run {folders {jobs 0}} {
    if {![llength $folders]} {
        error "spicerun: no run to make"
    }
    if {[catch {exec sh -c {command -v ngspice}}]} {
        error "spicerun: ngspice is not installed"
    }
    if {$jobs < 1} {
        set jobs [exec nproc]
    }
    set list [file join [file dirname [lindex $folders 0]] runs.txt]
    set normalized {}
    foreach folder $folders {
        file delete -force [file join $folder run.log] [file join $folder status]
        lappend normalized [file normalize $folder]
    }
    write_text $list "[join $normalized \n]\n"
    exec env OMP_NUM_THREADS=1 xargs -P $jobs -I@ sh -c \
        {cd "@" 2>/dev/null || exit 0; ngspice -b run.sp > run.log 2>&1; echo $? > status} < $list
    file delete $list
}

# The log of a run that ended well.  A run that did not finish, exited
# non-zero or printed an ngspice error gives an error.
proc spicerun::finished {folder} {
    set status_file [file join $folder status]
    set log_file [file join $folder run.log]
    if {![file readable $status_file] || ![file readable $log_file]} {
        error "spicerun: $folder holds no finished run"
    }
    set status [string trim [read_text $status_file]]
    if {$status ne "0"} {
        error "spicerun: ngspice exited with $status in $folder"
    }
    set log [read_text $log_file]
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|error)\y} $line] || [string match "*fatal error*" $line]} {
            error "spicerun: ngspice error in $folder: [string trim $line]"
        }
    }
    return $log
}

# The figures that a run printed.  A figure that is not a number gives an
# error.
proc spicerun::figures {folder} {
    set figures [dict create]
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split [finished $folder] \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (.*)$} $line -> name value]} {
            set value [string trim $value]
            if {![regexp $number $value]} {
                error "spicerun: $folder printed $name as '$value'"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Whether ngspice's pole search gave up before it had found every pole
proc spicerun::search_gave_up {folder} {
    return [regexp {iteration limit reached|giving up after} [read_text [file join $folder run.log]]]
}

# The poles that a pole-zero run printed, each as a list of real and
# imaginary part in rad/s
proc spicerun::poles {folder} {
    set poles {}
    foreach line [split [finished $folder] \n] {
        if {[regexp {^pole\(\d+\) = ([^,\s]+),([^,\s]+)$} $line -> re im]} {
            if {![string is double -strict $re] || ![string is double -strict $im]} {
                error "spicerun: $folder printed the pole '$line'"
            }
            lappend poles [list $re $im]
        } elseif {[string match pole(* $line]} {
            error "spicerun: $folder printed the pole '$line'"
        }
    }
    if {![llength $poles]} {
        error "spicerun: $folder printed no pole"
    }
    return $poles
}
