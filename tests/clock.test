# ============================================================================
# clock.test   tests of the generated servo clock
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts clock.tcl]

# ---------------------------------------------------------------- waveform
test clock-points-1 {every period has a rising and a falling edge of 10 ns} -body {
    set points [servoclock::points]
    set wrong {}
    foreach {start rise top fall} [lrange $points 1 end] {
        if {abs([lindex $rise 0] - [lindex $start 0] - 10e-9) > 1e-15} {
            lappend wrong $start
        }
        if {abs([lindex $fall 0] - [lindex $top 0] - 10e-9) > 1e-15} {
            lappend wrong $top
        }
    }
    list [llength $points] [llength $wrong]
} -result {1601 0}

test clock-points-2 {rising edges 20 ms apart from 1 ms, high for 10 ms} -body {
    set points [servoclock::points]
    list [lindex $points 1] [lindex $points 5] [lindex $points 3] [lindex $points 4 1]
} -result {{0.001 0} {0.021 0} {0.011 vdd} 0}

test clock-points-3 {times rise strictly, written apart to the nanosecond} -body {
    set previous -1
    foreach point [servoclock::points] {
        set time [servoclock::format_time [lindex $point 0]]
        if {$time <= $previous} {
            return "not rising at $time"
        }
        set previous $time
    }
    servoclock::format_time [lindex [servoclock::points] end 0]
} -result 7.99100001

# ---------------------------------------------------------------- ticks
test clock-ticks-1 {a corner every 5 us from 6 ms to 8.1 ms after the triangle's start} -body {
    set points [servoclock::tick_points]
    set wrong 0
    set previous [lindex $points 0 0]
    foreach point [lrange $points 1 end] {
        if {abs([lindex $point 0] - $previous - 5e-6) > 1e-12} {
            incr wrong
        }
        set previous [lindex $point 0]
    }
    list [llength $points] [lindex $points 0] [lindex $points end 0] $wrong
} -result {421 {0.006 0} 0.0081 0}

test clock-ticks-2 {tick times are offsets from ttriangle in the deck} -body {
    regexp -all {\{ttriangle \+ [0-9.e-]+\} [01]} [servoclock::tick_deck]
} -result 421

# ---------------------------------------------------------------- committed files
test clock-file-1 {benches/clock.inc is what the script writes} -body {
    set channel [open [file join $here .. benches clock.inc] r]
    set committed [read $channel]
    close $channel
    expr {$committed eq [servoclock::deck]}
} -result 1

test clock-file-2 {benches/tick.inc is what the script writes} -body {
    set channel [open [file join $here .. benches tick.inc] r]
    set committed [read $channel]
    close $channel
    expr {$committed eq [servoclock::tick_deck]}
} -result 1

cleanupTests
