# ============================================================================
# teeth.tcl   output edges counted in each tooth period
# ============================================================================
# Usage: tclsh teeth.tcl STEM SUFFIX ...
# Reads STEM_SUFFIX.txt (time, signal, level, as field.ctl writes them) and
# STEM_SUFFIX.win (the period boundaries in seconds, rising) from
# $SIGNOFF_DIR, and prints the number of periods, the rising output edges
# in all of them, and the fewest and most that any one period holds.

source [file join [file dirname [file normalize [info script]]] edges.tcl]

namespace eval teeth {}

proc teeth::read_bounds {path} {
    set channel [open $path r]
    set fields [regexp -all -inline {[^\s"]+} [read $channel]]
    close $channel
    if {[llength $fields] < 2} {
        error "$path: fewer than two period boundaries"
    }
    set previous -Inf
    foreach field $fields {
        if {![string is double -strict $field]} {
            error "$path: '$field' is not a time"
        }
        if {$field <= $previous} {
            error "$path: boundaries do not rise at $field"
        }
        set previous $field
    }
    return $fields
}

# ---------------------------------------------------------------- counting
proc teeth::per_period {wave bounds} {
    set last [lindex $wave end 0]
    if {[lindex $bounds end] > $last} {
        error "the last period ends at [lindex $bounds end] s, after the run's end at $last s"
    }
    set edges [edges::crossings $wave 2 0.5 rise [lindex $bounds 0] [lindex $bounds end]]
    set counts {}
    foreach start [lrange $bounds 0 end-1] stop [lrange $bounds 1 end] {
        set count 0
        foreach edge $edges {
            if {$edge >= $start && $edge < $stop} {
                incr count
            }
        }
        lappend counts $count
    }
    return $counts
}

# ---------------------------------------------------------------- report
proc teeth::report {folder stem suffix} {
    set base [file join $folder ${stem}_$suffix]
    set counts [per_period [edges::read_wave $base.txt] [read_bounds $base.win]]
    set sorted [lsort -integer $counts]
    return [list \
        "periods_$suffix = [llength $counts]" \
        "edges_$suffix = [tcl::mathop::+ {*}$counts]" \
        "fewest_$suffix = [lindex $sorted 0]" \
        "most_$suffix = [lindex $sorted end]"]
}

proc teeth::main {arguments} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    if {[llength $arguments] < 2} {
        error "usage: teeth.tcl STEM SUFFIX ?SUFFIX ...?"
    }
    foreach suffix [lrange $arguments 1 end] {
        puts [join [report $::env(SIGNOFF_DIR) [lindex $arguments 0] $suffix] \n]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {teeth::main $::argv} message]} {
        puts stderr "teeth.tcl: $message"
        exit 1
    }
}
