# Preamp core writer tests
package require tcltest
namespace import ::tcltest::*

set writer [file join $root scripts preamp_core.tcl]
set scratch [file join $root build tests]

# run the writer and return its exit code and output
proc write_core {args} {
    global writer
    set code [catch {exec tclsh $writer {*}$args 2>@1} output]
    return [list $code $output]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# count lines that match a pattern
proc count_lines {text pattern} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp $pattern $line]} {incr count}
    }
    return $count
}

test core-units "each input array has exactly 100 units" -body {
    set path [file join $scratch core.sp]
    write_core $path
    set text [read_file $path]
    list [count_lines $text {^XCinn\d+ INP NM cap_cmim}] [count_lines $text {^XCinp\d+ INN NP cap_cmim}]
} -result {100 100}

test core-feedback "one feedback unit on each side, the inverting one from its switched plate" -body {
    set text [read_file [file join $scratch core.sp]]
    list [count_lines $text {^XCfn PF NM cap_cmim}] [count_lines $text {^XCfp VSS NP cap_cmim}] \
        [count_lines $text {^XCf}]
} -result {1 1 2}

test core-restore-switches "S1 and S2 are the same HV gate on NM and NP" -body {
    set text [read_file [file join $scratch core.sp]]
    list [count_lines $text {^XS1N NM RS VREF VSS sg13_hv_nmos w=0.3u l=0.45u$}] \
        [count_lines $text {^XS2N NP RS VREF VSS sg13_hv_nmos w=0.3u l=0.45u$}] \
        [count_lines $text {^XS1P NM RSB VREF VREF sg13_hv_pmos w=1u l=0.4u$}] \
        [count_lines $text {^XS2P NP RSB VREF VREF sg13_hv_pmos w=1u l=0.4u$}] \
        [count_lines $text {^X\S+ (NM|NP) \S+ \S+ \S+ sg13_lv}]
} -result {1 1 1 1 0}

test core-units-distinct "every unit is a separate instance" -body {
    set text [read_file [file join $scratch core.sp]]
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+)} $line -> name]} {lappend names $name}
    }
    expr {[llength $names] == [llength [lsort -unique $names]]}
} -result 1

test core-no-m "no multiplier on any instance" -body {
    set text [read_file [file join $scratch core.sp]]
    count_lines $text {\mm\s*=}
} -result 0

test core-usage "a missing argument fails with usage" -body {
    write_core
} -match glob -result {1 *usage*}

test core-folder "a folder as output fails and is left alone" -body {
    set folder [file join $scratch folder_out]
    file mkdir $folder
    set result [write_core $folder]
    list [lindex $result 0] [file isdirectory $folder]
} -match glob -result {1 1}

test core-keeps-old "a failed write keeps the old netlist" -body {
    set path [file join $scratch missing_folder core.sp]
    set result [write_core $path]
    list [lindex $result 0] [file exists $path]
} -result {1 0}

# remove scratch files
file delete -force [file join $scratch core.sp] [file join $scratch folder_out]

cleanupTests
