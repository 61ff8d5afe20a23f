# ============================================================================
# edges.tcl   edge count and delay of the channel's output
# ============================================================================
# Usage: tclsh edges.tcl STEM SUFFIX ...
# Reads STEM_SUFFIX.txt (time, signal, level with a header line, as wrdata
# writes them) and STEM_SUFFIX.win (start and end of the slow triangle, of
# the fast triangle and of the tooth field) from $SIGNOFF_DIR, and prints
# edges_SUFFIX, delay_SUFFIX_us and the static trip levels.

namespace eval edges {}

# ---------------------------------------------------------------- reading
proc edges::read_wave {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "$path: fewer than two samples"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $header] != 3} {
        error "$path: header '[lindex $lines 0]' does not name three columns"
    }
    set wave {}
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "$path:$number: expected three columns, got '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: '$field' is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "$path:$number: time runs backwards"
        }
        set previous $time
        lappend wave $fields
    }
    return $wave
}

proc edges::read_windows {path} {
    set channel [open $path r]
    set fields [regexp -all -inline {\S+} [read $channel]]
    close $channel
    if {[llength $fields] != 6} {
        error "$path: expected six times, got '$fields'"
    }
    foreach field $fields {
        if {![string is double -strict $field]} {
            error "$path: '$field' is not a time"
        }
    }
    return $fields
}

# ---------------------------------------------------------------- crossings
# Times at which column crosses threshold in direction (rise or fall),
# interpolated between samples, within [start, stop].
proc edges::crossings {wave column threshold direction start stop} {
    set times {}
    set last {}
    foreach sample $wave {
        set time [lindex $sample 0]
        set value [lindex $sample $column]
        if {$last ne {} && $time >= $start && [lindex $last 0] <= $stop} {
            set time0 [lindex $last 0]
            set value0 [lindex $last $column]
            set up [expr {$value0 < $threshold && $value >= $threshold}]
            set down [expr {$value0 > $threshold && $value <= $threshold}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                set at [expr {$time0 + ($threshold - $value0) * ($time - $time0) / ($value - $value0)}]
                if {$at >= $start && $at <= $stop} {
                    lappend times $at
                }
            }
        }
        set last $sample
    }
    return $times
}

proc edges::value_at {wave column at} {
    set last {}
    foreach sample $wave {
        set time [lindex $sample 0]
        if {$time >= $at} {
            if {$last eq {} || $time == [lindex $last 0]} {
                return [lindex $sample $column]
            }
            set time0 [lindex $last 0]
            set value0 [lindex $last $column]
            set value [lindex $sample $column]
            return [expr {$value0 + ($value - $value0) * ($at - $time0) / ($time - $time0)}]
        }
        set last $sample
    }
    error "time $at lies after the last sample"
}

# ---------------------------------------------------------------- trip levels
# Slope of column at time at, from the samples span either side.
proc edges::slope {wave column at span} {
    set after [value_at $wave $column [expr {$at + $span}]]
    set before [value_at $wave $column [expr {$at - $span}]]
    return [expr {($after - $before) / (2.0 * $span)}]
}

# Signal and its slope at the last rising output edge of a triangle, and at
# the first falling edge after it. The last period is taken because the
# filter under the thresholds needs one period to reach its steady ripple.
proc edges::triangle_levels {wave start stop} {
    set rising [lindex [crossings $wave 2 0.5 rise $start $stop] end]
    if {$rising eq {}} {
        error "the triangle from $start to $stop s gave no rising output edge"
    }
    set falling [lindex [crossings $wave 2 0.5 fall $rising $stop] 0]
    if {$falling eq {}} {
        error "the triangle from $start to $stop s gave no falling output edge after the rising one"
    }
    set levels {}
    foreach at [list $rising $falling] {
        lappend levels [value_at $wave 1 $at] [slope $wave 1 $at 10e-6]
    }
    return $levels
}

# A triangle reads the static level plus its slope times the channel's lag.
# Two triangles of different slope give the lag and so the static level.
proc edges::static_level {level1 slope1 level2 slope2} {
    if {$slope1 * $slope2 <= 0 || abs($slope2) < 1.5 * abs($slope1)} {
        error "triangle slopes $slope1 and $slope2 V/s are too close to part lag from level"
    }
    set lag [expr {($level2 - $level1) / ($slope2 - $slope1)}]
    return [expr {$level1 - $slope1 * $lag}]
}

proc edges::trip_levels {wave slow_start slow_stop fast_start fast_stop} {
    lassign [triangle_levels $wave $slow_start $slow_stop] up1 rise1 down1 fall1
    lassign [triangle_levels $wave $fast_start $fast_stop] up2 rise2 down2 fall2
    return [list [static_level $up1 $rise1 $up2 $rise2] [static_level $down1 $fall1 $down2 $fall2]]
}

# ---------------------------------------------------------------- edges and delay
# Rising output edges in the tooth window, and the longest delay from the
# signal rising through the positive trip level to the edge that follows.
proc edges::count_and_delay {wave positive start stop} {
    set edges [crossings $wave 2 0.5 rise $start $stop]
    set triggers [crossings $wave 1 $positive rise $start $stop]
    set longest 0.0
    foreach edge $edges {
        set trigger {}
        foreach candidate $triggers {
            if {$candidate <= $edge} {
                set trigger $candidate
            }
        }
        if {$trigger eq {}} {
            error "output edge at $edge s has no trip crossing before it"
        }
        set longest [expr {max($longest, $edge - $trigger)}]
    }
    return [list [llength $edges] $longest]
}

# ---------------------------------------------------------------- report
proc edges::report {folder stem suffix} {
    set base [file join $folder [expr {$suffix eq "" ? $stem : "${stem}_$suffix"}]]
    set wave [read_wave $base.txt]
    lassign [read_windows $base.win] slow_start slow_stop fast_start fast_stop tooth_start tooth_stop
    lassign [trip_levels $wave $slow_start $slow_stop $fast_start $fast_stop] positive negative
    lassign [count_and_delay $wave $positive $tooth_start $tooth_stop] count delay
    set tag [expr {$suffix eq "" ? "" : "_$suffix"}]
    return [list \
        "edges$tag = $count" \
        "delay${tag}_us = [format %.4g [expr {$delay * 1e6}]]" \
        "trip_pos${tag}_mv = [format %.4g [expr {$positive * 1e3}]]" \
        "trip_neg${tag}_mv = [format %.4g [expr {$negative * 1e3}]]"]
}

proc edges::main {arguments} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    if {[llength $arguments] < 1} {
        error "usage: edges.tcl STEM ?SUFFIX ...?"
    }
    set suffixes [lrange $arguments 1 end]
    if {![llength $suffixes]} {
        set suffixes [list ""]
    }
    foreach suffix $suffixes {
        puts [join [report $::env(SIGNOFF_DIR) [lindex $arguments 0] $suffix] \n]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {edges::main $::argv} message]} {
        puts stderr "edges.tcl: $message"
        exit 1
    }
}
