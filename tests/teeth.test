# ============================================================================
# teeth.test   tests of the per-period edge count
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts teeth.tcl]
set cases [file join $here cases]

# ---------------------------------------------------------------- synthetic runs
# Samples every 10 ms up to stop; OUT rises at each time given and falls
# 100 ms later. The signal column is a plain ramp, unused by the count.
proc pulses {rises stop} {
    set wave {}
    for {set step 0} {$step <= round($stop / 0.01)} {incr step} {
        set time [expr {$step * 0.01}]
        set level 0
        foreach rise $rises {
            if {$time >= $rise && $time < $rise + 0.1} {
                set level 1
            }
        }
        lappend wave [list $time $time $level]
    }
    return $wave
}

proc write_run {folder stem rises stop bounds} {
    set channel [open [file join $folder $stem.txt] w]
    puts $channel "time signal level"
    foreach sample [pulses $rises $stop] {
        puts $channel [join $sample " "]
    }
    close $channel
    set channel [open [file join $folder $stem.win] w]
    puts $channel "\"$bounds\""
    close $channel
}

set folder [makeDirectory teeth]

# ---------------------------------------------------------------- counts
test teeth-count-1 {one edge in each of three periods} -body {
    teeth::per_period [pulses {0.505 1.505 2.505} 3.2] {0 1 2 3}
} -result {1 1 1}

test teeth-count-2 {a double edge and a missed one, in either order} -body {
    list [teeth::per_period [pulses {0.305 1.205 1.705} 3.2] {0 1 2 3}] \
         [teeth::per_period [pulses {0.305 0.705 2.505} 3.2] {0 1 2 3}]
} -result {{1 2 0} {2 0 1}}

test teeth-count-3 {unequal periods, edges before the first boundary left out} -body {
    teeth::per_period [pulses {0.105 0.505 0.805 1.805} 3.2] {0.3 0.7 2.9}
} -result {1 2}

test teeth-report-1 {fewest and most, in either order of the periods} -body {
    write_run $folder run_up {0.305 1.205 1.705} 3.2 {0 1 2 3}
    write_run $folder run_down {0.305 0.705 2.505} 3.2 {0 1 2 3}
    list [teeth::report $folder run up] [teeth::report $folder run down]
} -result {{{periods_up = 3} {edges_up = 3} {fewest_up = 0} {most_up = 2}} {{periods_down = 3} {edges_down = 3} {fewest_down = 0} {most_down = 2}}}

test teeth-report-2 {the total leaves out edges before the first boundary and after the last} -body {
    write_run $folder run_edge {0.105 0.505 0.805 1.805 2.95} 3.2 {0.3 0.7 2.9}
    teeth::report $folder run edge
} -result {{periods_edge = 2} {edges_edge = 3} {fewest_edge = 1} {most_edge = 2}}

test teeth-report-3 {twenty periods with the first one missed} -body {
    set rises {}
    for {set period 1} {$period < 20} {incr period} {
        lappend rises [expr {$period * 0.2 + 0.05}]
    }
    set bounds {}
    for {set period 0} {$period <= 20} {incr period} {
        lappend bounds [expr {$period * 0.2}]
    }
    write_run $folder run_first $rises 4.2 $bounds
    teeth::report $folder run first
} -result {{periods_first = 20} {edges_first = 19} {fewest_first = 0} {most_first = 1}}

# ---------------------------------------------------------------- bad input
test teeth-bad-1 {a missing run fails} -body {
    teeth::report $folder absent up
} -returnCodes error -match glob -result {couldn't open*}

test teeth-bad-2 {a garbled boundary fails} -body {
    teeth::read_bounds [file join $cases garbled_bounds.win]
} -returnCodes error -match glob -result {*is not a time}

test teeth-bad-3 {boundaries that do not rise fail} -body {
    write_run $folder run_back {0.505} 3.2 {0 2 1}
    teeth::report $folder run back
} -returnCodes error -match glob -result {*do not rise at 1}

test teeth-bad-4 {a period that ends after the run fails} -body {
    write_run $folder run_long {0.505} 3.2 {0 1 4}
    teeth::report $folder run long
} -returnCodes error -match glob -result {*after the run's end*}

test teeth-bad-5 {a single boundary fails} -body {
    write_run $folder run_one {0.505} 3.2 {1}
    teeth::report $folder run one
} -returnCodes error -match glob -result {*fewer than two period boundaries}

cleanupTests
