# Node capacitance balance tests
package require tcltest
namespace import ::tcltest::*

set reporter [file join $root scripts node_caps.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests]

proc node_caps {args} {
    global reporter
    set code [catch {exec tclsh $reporter {*}$args 2>@1} output]
    return [list $code $output]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# figure printed under a name
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)" $output -> value]} {return missing}
    return $value
}

test caps-totals "each node's total counts both orders of a line and drops self loops" -body {
    lassign [node_caps [file join $cases node_caps.spice]] code output
    list $code [figure $output nm_total_ff] [figure $output np_total_ff] [figure $output imbalance_ff]
} -result {0 12.75 13.00 0.25}

test caps-shares "the share to each net is summed over lines" -body {
    lassign [node_caps [file join $cases node_caps.spice]] code output
    list [regexp -line {^nm to inp = 0.75 fF$} $output] [regexp -line {^np to vss = 11.00 fF$} $output]
} -result {1 1}

test caps-swapped "naming the nodes in the other order swaps the totals, not the imbalance" -body {
    lassign [node_caps [file join $cases node_caps.spice] NP NM] code output
    list $code [figure $output np_total_ff] [figure $output nm_total_ff] [figure $output imbalance_ff]
} -result {0 13.00 12.75 0.25}

test caps-garbled "a capacitor without a readable value fails" -body {
    set path [file join $scratch caps_garbled.spice]
    write_text $path ".subckt core NM NP\nCw0 NM NP ten\nCw1 NP 0 1f\n.ends core\n"
    node_caps $path
} -match glob -result {1 *cannot read the value*}

test caps-absent "a node with no capacitor fails" -body {
    set path [file join $scratch caps_absent.spice]
    write_text $path ".subckt core NM NP\nCw0 NM 0 1f\n.ends core\n"
    node_caps $path
} -match glob -result {1 *node np has no capacitor*}

test caps-missing "a missing netlist fails" -body {
    node_caps [file join $scratch no_such.spice]
} -match glob -result {1 *no extracted netlist*}

file delete -force [file join $scratch caps_garbled.spice] [file join $scratch caps_absent.spice]

cleanupTests
