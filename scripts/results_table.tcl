# ============================================================================
# results_table.tcl   writes the README's results table from a sign-off run
# ============================================================================
# Usage: tclsh results_table.tcl TABLE.md RUN_LABEL README.md CONFIG.toml
# TABLE.md is the spec/table.md that signoff leaves after a run. The rows go
# between the README's "results begin" and "results end" markers. CONFIG is
# the sign-off configuration that made the run, read from the project's root:
# a row whose bench deck places servo_core is marked as simulated with the
# core's extraction.

proc fail {message} {
    puts stderr "results_table.tcl: $message"
    exit 1
}

lassign $argv table label readme config
if {$config eq ""} {
    fail "usage: results_table.tcl TABLE.md RUN_LABEL README.md CONFIG.toml"
}

proc slurp {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- configuration
# The row's words (about) lead to its figure, and the figure's bench to its
# deck. Only one-line string values are read.
proc read_config {path} {
    global benches figures
    set section ""
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            read_config $included
        } elseif {[regexp {^\[\[(\w+)\]\]} $line -> section]} {
            set entry [dict create]
        } elseif {[regexp {^(\w+)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set entry $key $value
            if {$section eq "bench" && [dict exists $entry name] && [dict exists $entry deck]} {
                set benches([dict get $entry name]) [dict get $entry deck]
            }
            if {$section eq "spec" && [dict exists $entry about] && [dict exists $entry figure]} {
                set figures([dict get $entry about]) [dict get $entry figure]
            }
        }
    }
}

# A deck holds the core where it, or a file it includes, places servo_core.
proc holds_core {deck} {
    foreach line [split [slurp $deck] \n] {
        if {[regexp -nocase {^\s*x\S*\s.*\sservo_core\s*$} $line]} {
            return 1
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)} $line -> included]} {
            if {[holds_core [file join [file dirname $deck] $included]]} {
                return 1
            }
        }
    }
    return 0
}

proc core_netlist {about} {
    global benches figures
    if {![info exists figures($about)]} {
        fail "no row of the configuration has the words '$about'"
    }
    set bench [lindex [split $figures($about) .] 0]
    if {![info exists benches($bench)]} {
        return "no bench yet"
    }
    expr {[holds_core $benches($bench)] ? "extracted" : "not in the bench"}
}

read_config $config
set lines [split [string trim [slurp $table]] \n]

# ---------------------------------------------------------------- rows
set header [lindex $lines 0]
if {![string match "| Row | Limit | Worst | Unit | Where |*| Status |" $header]} {
    fail "$table: unexpected header '$header'"
}
set rows {}
foreach line [lrange $lines 2 end] {
    set cells [lmap cell [lrange [split $line |] 1 end-1] {string trim $cell}]
    if {[llength $cells] != 8} {
        fail "$table: cannot read row '$line'"
    }
    lassign $cells row limit worst unit where least greatest status
    lappend rows "| $row | $limit $unit | $worst | $where | [core_netlist $row] | $status |"
}
if {![llength $rows]} {
    fail "$table holds no rows"
}

set block [join [list \
    "<!-- results begin: written by scripts/results_table.tcl -->" \
    "The table below was written from $label." \
    "" \
    "| Row | Limit | Worst | Where | servo_core | Status |" \
    "|---|---|---|---|---|---|" \
    {*}$rows \
    "<!-- results end -->"] \n]

# ---------------------------------------------------------------- README
set text [slurp $readme]
set first [string first "<!-- results begin" $text]
set last [string first "<!-- results end -->" $text]
if {$first < 0 || $last < $first} {
    fail "$readme has no results markers"
}
set text [string replace $text $first [expr {$last + [string length "<!-- results end -->"] - 1}] $block]
set channel [open $readme w]
puts -nonewline $channel $text
close $channel
