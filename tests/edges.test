# ============================================================================
# edges.test   tests of the edge and delay measurement
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts edges.tcl]
set cases [file join $here cases]

# ---------------------------------------------------------------- synthetic channel
# A slow triangle (1.25 mV, 4 ms) and a fast one (2.5 mV, 2 ms), each from
# its negative peak, with trip levels +1 mV and -1 mV, then a tooth field of
# 1.5 mV starting on its negative half. Each output edge follows its trip
# crossing by the delay given for it (rising and falling apart); on the
# triangles the rising edges lag by -lag, the first rising delay by default.
proc synthetic {folder stem args} {
    array set option {-rise {} -fall 3e-6 -amplitude 1.5e-3 -skip {} -periods 20 -start 0 -lag {}}
    array set option $args
    if {$option(-lag) eq {}} {
        set option(-lag) [lindex $option(-rise) 0]
    }
    set tsine 15.25e-3
    set tstop 35.5e-3
    set level 1e-3
    # start, peak, period, periods
    set triangles {{1.5e-3 1.25e-3 4e-3 2} {10.0e-3 2.5e-3 2e-3 2}}

    set events {}
    if {$option(-start)} {
        lappend events [list 1e-4 1]
    }
    set pieces {}
    foreach triangle $triangles {
        lassign $triangle start peak period count
        set first [expr {$start + 50e-6}]
        set last [expr {$first + $count * $period}]
        lappend pieces [list $start $first 0.0 [expr {-$peak}]]
        set reset [expr {$start + 50e-6 * $level / $peak}]
        lappend events [list [expr {$reset + $option(-fall)}] 0]
        for {set k 0} {$k < $count} {incr k} {
            set base [expr {$first + $k * $period}]
            set middle [expr {$base + $period / 2}]
            lappend pieces [list $base $middle [expr {-$peak}] $peak]
            lappend pieces [list $middle [expr {$base + $period}] $peak [expr {-$peak}]]
            set up [expr {$base + $period * ($level + $peak) / (4 * $peak)}]
            set down [expr {$middle + $period * ($peak + $level) / (4 * $peak)}]
            lappend events [list [expr {$up + $option(-lag)}] 1]
            lappend events [list [expr {$down + $option(-fall)}] 0]
        }
        lappend pieces [list $last [expr {$last + 50e-6}] [expr {-$peak}] 0.0]
    }
    set phase [expr {asin($level / $option(-amplitude)) / (2 * acos(-1))}]
    for {set k 0} {$k < $option(-periods)} {incr k} {
        set up [expr {$tsine + ($k + 0.5 + $phase) * 1e-3}]
        set down [expr {$tsine + ($k + 1 - $phase) * 1e-3}]
        if {$k in $option(-skip)} {
            continue
        }
        set delay [lindex $option(-rise) [expr {$k % [llength $option(-rise)]}]]
        lappend events [list [expr {$up + $delay}] 1]
        lappend events [list [expr {$down + $option(-fall)}] 0]
    }
    set events [lsort -real -index 0 $events]

    set times {}
    for {set i 0} {$i <= 17750} {incr i} {
        lappend times [expr {$i * 2e-6}]
    }
    foreach event $events {
        lappend times [expr {[lindex $event 0] - 1e-7}] [expr {[lindex $event 0] + 1e-7}]
    }
    set times [lsort -real $times]

    set channel [open [file join $folder $stem.txt] w]
    puts $channel " time signal level"
    set state 0
    set index 0
    foreach time $times {
        while {$index < [llength $events] && [lindex $events $index 0] <= $time} {
            set state [lindex $events $index 1]
            incr index
        }
        set signal 0.0
        foreach piece $pieces {
            lassign $piece from to start_value end_value
            if {$time >= $from && $time < $to} {
                set signal [expr {$start_value + ($end_value - $start_value) * ($time - $from) / ($to - $from)}]
            }
        }
        if {$time >= $tsine} {
            set signal [expr {-$option(-amplitude) * sin(2 * acos(-1) * 1e3 * ($time - $tsine))}]
        }
        puts $channel [format " %.9e %.9e %.9e" $time $signal [expr {double($state)}]]
    }
    close $channel

    set channel [open [file join $folder $stem.win] w]
    puts $channel "1.5e-3 9.6e-3 10.0e-3 14.1e-3 $tsine $tstop"
    close $channel
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    error "no figure $name"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set folder [makeDirectory edges_work]

# ---------------------------------------------------------------- known answers
test known-1 {twenty edges, delay and trip levels read back} -body {
    synthetic $folder channel_1mv -rise {7e-6}
    set lines [edges::report $folder channel 1mv]
    list [figure $lines edges_1mv] \
        [near [figure $lines delay_1mv_us] 7.0 0.05] \
        [near [figure $lines trip_pos_1mv_mv] 1.0 0.002] \
        [near [figure $lines trip_neg_1mv_mv] -1.0 0.002]
} -result {20 1 1 1}

test known-2 {a delay is not read as half or twice itself} -body {
    synthetic $folder channel_3mv -rise {14e-6}
    set delay [figure [edges::report $folder channel 3mv] delay_3mv_us]
    list [near $delay 14.0 0.05] [near $delay 7.0 1.0] [near $delay 28.0 1.0]
} -result {1 0 0}

test known-3 {rising edges are timed, not the slower falling ones} -body {
    synthetic $folder swapped -rise {4e-6} -fall 30e-6
    near [figure [edges::report $folder swapped ""] delay_us] 4.0 0.05
} -result 1

test known-4 {a missing tooth edge is counted as missing} -body {
    synthetic $folder missed -rise {5e-6} -skip {7}
    figure [edges::report $folder missed ""] edges
} -result 19

test known-5 {no output edge at all counts zero} -body {
    synthetic $folder none -rise {5e-6} -skip {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19}
    figure [edges::report $folder none ""] edges
} -result 0

test known-6 {an output that starts high is reset, not read as a trip} -body {
    synthetic $folder high -rise {5e-6} -start 1
    set lines [edges::report $folder high ""]
    list [near [figure $lines trip_pos_mv] 1.0 0.002] [near [figure $lines trip_neg_mv] -1.0 0.002] \
        [figure $lines edges]
} -result {1 1 20}

test known-7 {the triangles' lag is taken out of the trip levels} -body {
    synthetic $folder lagging -rise {6e-6} -lag 40e-6
    set lines [edges::report $folder lagging ""]
    set slow [lindex [edges::triangle_levels [edges::read_wave [file join $folder lagging.txt]] 1.5e-3 9.6e-3] 0]
    list [near [figure $lines trip_pos_mv] 1.0 0.002] [near [figure $lines trip_neg_mv] -1.0 0.002] \
        [near [expr {$slow * 1e3}] 1.0 0.02] [near [figure $lines delay_us] 6.0 0.05]
} -result {1 1 0 1}

# ---------------------------------------------------------------- worst of unequal delays
test worst-1 {longest delay found when it comes first} -body {
    synthetic $folder first -rise {12e-6 6e-6 6e-6 6e-6}
    near [figure [edges::report $folder first ""] delay_us] 12.0 0.05
} -result 1

test worst-2 {longest delay found when it comes last} -body {
    synthetic $folder last -rise {6e-6 6e-6 6e-6 12e-6}
    near [figure [edges::report $folder last ""] delay_us] 12.0 0.05
} -result 1

# ---------------------------------------------------------------- bad input
test bad-1 {a missing waveform fails} -body {
    edges::report $folder absent ""
} -returnCodes error -match glob -result {*absent.txt*}

test bad-2 {a garbled number fails} -body {
    edges::read_wave [file join $cases garbled_row.txt]
} -returnCodes error -match glob -result {*is not a number*}

test bad-3 {a short row fails} -body {
    edges::read_wave [file join $cases short_row.txt]
} -returnCodes error -match glob -result {*expected three columns*}

test bad-4 {a waveform without the level column fails} -body {
    edges::read_wave [file join $cases two_columns.txt]
} -returnCodes error -match glob -result {*three columns*}

test bad-5 {a window file with three times fails} -body {
    edges::read_windows [file join $cases garbled.win]
} -returnCodes error -match glob -result {*six times*}

test bad-6 {a triangle without output edges fails} -body {
    synthetic $folder flat -rise {5e-6}
    set channel [open [file join $folder flat.win] w]
    puts $channel "0 1e-3 10.0e-3 14.1e-3 15.25e-3 35.5e-3"
    close $channel
    edges::report $folder flat ""
} -returnCodes error -match glob -result {*no rising output edge*}

test bad-8 {two triangles of one slope fail} -body {
    synthetic $folder same -rise {5e-6}
    set channel [open [file join $folder same.win] w]
    puts $channel "1.5e-3 9.6e-3 1.5e-3 9.6e-3 15.25e-3 35.5e-3"
    close $channel
    edges::report $folder same ""
} -returnCodes error -match glob -result {*too close*}

test bad-7 {the command fails without SIGNOFF_DIR} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set code [catch {edges::main {channel 1mv}} message]
    array set ::env $saved
    list $code $message
} -result {1 {SIGNOFF_DIR is not set}}

cleanupTests
