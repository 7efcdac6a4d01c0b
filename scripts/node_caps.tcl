#!/usr/bin/env tclsh
# Input node capacitance balance

proc fail {message} {
    puts stderr "node_caps: $message"
    exit 2
}

source [file join [file dirname [info script]] spice_number.tcl]

# read arguments
if {[llength $argv] ni {1 3}} {
    fail "usage: tclsh scripts/node_caps.tcl EXTRACTED.spice \[NODE NODE\]"
}
lassign $argv input first second
if {$first eq ""} {
    set first nm
    set second np
}
set first [string tolower $first]
set second [string tolower $second]
if {![file isfile $input]} {
    fail "no extracted netlist at $input"
}

# sum wiring capacitance from each node to every other net
set channel [open $input]
set lines [split [read $channel] \n]
close $channel
set totals [dict create $first {} $second {}]
set seen [dict create $first 0 $second 0]
foreach line $lines {
    if {![regexp -nocase {^C\S*\s} $line]} continue
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 4} {
        fail "cannot read the capacitor line: $line"
    }
    lassign $words name a b value
    set farads [spice_number $value]
    if {$farads eq ""} {
        fail "cannot read the value in: $line"
    }
    set a [string tolower $a]
    set b [string tolower $b]
    foreach {node other} [list $a $b $b $a] {
        if {[dict exists $totals $node] && $node ne $other} {
            dict set seen $node 1
            set before [expr {[dict exists $totals $node $other] ? [dict get $totals $node $other] : 0.0}]
            dict set totals $node $other [expr {$before + $farads}]
        }
    }
}
foreach node [list $first $second] {
    if {![dict get $seen $node]} {
        fail "node $node has no capacitor in $input"
    }
}

# print each node's share and the imbalance
set sums {}
foreach node [list $first $second] {
    set sum 0.0
    foreach other [lsort [dict keys [dict get $totals $node]]] {
        set farads [dict get $totals $node $other]
        set sum [expr {$sum + $farads}]
        puts [format "%s to %s = %.2f fF" $node $other [expr {$farads * 1e15}]]
    }
    lappend sums $sum
    puts [format "%s_total_ff = %.2f" $node [expr {$sum * 1e15}]]
}
puts [format "imbalance_ff = %.2f" [expr {abs([lindex $sums 0] - [lindex $sums 1]) * 1e15}]]
