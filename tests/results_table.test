# ============================================================================
# results_table.test   tests of the README results table writer
# ============================================================================
package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts results_table.tcl]

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set folder [makeDirectory results_work]

# ---------------------------------------------------------------- configuration
# The gain bench reaches servo_core through an include, the noise bench not.
write [file join $folder core.inc] "xcore a b c   servo_core\n"
write [file join $folder gain.sp] "* gain\n.include core.inc\n.end\n"
write [file join $folder noise.sp] "* noise\nxamp a b   ota_main\n* xcore a b servo_core\n.end\n"
write [file join $folder limits.toml] "\[\[spec\]\]\nname = \"noise\"\nfigure = \"noise.in_uv\"\nabout = \"noise row\"\n\n\[\[spec\]\]\nname = \"fhp\"\nfigure = \"model.fhp_hz\"\nabout = \"model row\"\n"
write [file join $folder config.toml] "include = \"[file join $folder limits.toml]\"\n\n\[\[bench\]\]\nname = \"gain\"\ndeck = \"[file join $folder gain.sp]\"\n\n\[\[bench\]\]\nname = \"noise\"\ndeck = \"[file join $folder noise.sp]\"\n\n\[\[spec\]\]\nname = \"gain\"\nfigure = \"gain.gain_db\"\nabout = \"gain row\"\n"
set config [file join $folder config.toml]

set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
set readme "# Title\n\n<!-- results begin -->\nold\n<!-- results end -->\n\nTail.\n"

test table-1 {rows land between the markers, in order, with their units} -body {
    write [file join $folder t1.md] "$header| gain row | at least 60 | 75 | dB | tt | 75 | 80 | met on the schematic |\n| noise row | at most 30 | 12 | uVrms | fast_hot | 9 | 12 | met on the schematic |\n"
    write [file join $folder r1.md] $readme
    exec tclsh $script [file join $folder t1.md] "run X" [file join $folder r1.md] $config
    set text [slurp [file join $folder r1.md]]
    list [string match "*| gain row | at least 60 dB | 75 | tt | extracted |*| noise row | at most 30 uVrms | 12 | fast_hot | not in the bench |*" $text] \
        [string match "*old*" $text] [string match "*written from run X.*" $text] [string match "*Tail.*" $text]
} -result {1 0 1 1}

test table-2 {a garbled row fails} -body {
    write [file join $folder t2.md] "$header| only | three | cells |\n"
    write [file join $folder r2.md] $readme
    exec tclsh $script [file join $folder t2.md] "run X" [file join $folder r2.md] $config
} -returnCodes error -match glob -result {*cannot read row*}

test table-3 {a missing table fails} -body {
    write [file join $folder r3.md] $readme
    exec tclsh $script [file join $folder absent.md] "run X" [file join $folder r3.md] $config
} -returnCodes error -match glob -result {*cannot read*}

test table-4 {a README without markers fails} -body {
    write [file join $folder t4.md] "$header| gain row | at least 60 | 75 | dB | tt | 75 | 80 | met |\n"
    write [file join $folder r4.md] "# Title\n"
    exec tclsh $script [file join $folder t4.md] "run X" [file join $folder r4.md] $config
} -returnCodes error -match glob -result {*no results markers*}

test table-5 {a row of a bench not yet written says so} -body {
    write [file join $folder t5.md] "$header| model row | at most 1.5 | | Hz | | | | not measured |\n"
    write [file join $folder r5.md] $readme
    exec tclsh $script [file join $folder t5.md] "run X" [file join $folder r5.md] $config
    string match "*| model row | at most 1.5 Hz |  |  | no bench yet | not measured |*" [slurp [file join $folder r5.md]]
} -result 1

test table-6 {a row that the configuration does not hold fails} -body {
    write [file join $folder t6.md] "$header| stray row | at most 1 | 0.5 | V | tt | 0.5 | 0.5 | met |\n"
    write [file join $folder r6.md] $readme
    exec tclsh $script [file join $folder t6.md] "run X" [file join $folder r6.md] $config
} -returnCodes error -match glob -result {*no row of the configuration has the words 'stray row'*}

test table-7 {a missing configuration argument fails} -body {
    write [file join $folder t7.md] "$header| gain row | at least 60 | 75 | dB | tt | 75 | 80 | met |\n"
    write [file join $folder r7.md] $readme
    exec tclsh $script [file join $folder t7.md] "run X" [file join $folder r7.md]
} -returnCodes error -match glob -result {*usage*}

test table-8 {a missing deck fails} -body {
    write [file join $folder c8.toml] "\[\[bench\]\]\nname = \"gain\"\ndeck = \"[file join $folder absent.sp]\"\n\n\[\[spec\]\]\nname = \"gain\"\nfigure = \"gain.gain_db\"\nabout = \"gain row\"\n"
    write [file join $folder t8.md] "$header| gain row | at least 60 | 75 | dB | tt | 75 | 80 | met |\n"
    write [file join $folder r8.md] $readme
    exec tclsh $script [file join $folder t8.md] "run X" [file join $folder r8.md] [file join $folder c8.toml]
} -returnCodes error -match glob -result {*cannot read*absent.sp*}

cleanupTests
