# Finger merge tests
package require tcltest
namespace import ::tcltest::*

set merger [file join $root scripts merge_fingers.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests]

# run the merge and return its exit code and output
proc merge {args} {
    global merger
    set code [catch {exec tclsh $merger {*}$args 2>@1} output]
    return [list $code $output]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# device lines of a merged netlist as name, nodes and chosen values
proc devices {text} {
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match X* [lindex $words 0]]} continue
        set values [dict create]
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            dict set values $key $value
        }
        lappend found [list [lrange $words 0 5] [dict get $values w] [dict get $values ng] \
            [dict get $values as] [dict get $values ad]]
    }
    return $found
}

test merge-pair "four fingers a side become one instance with summed width and areas" -body {
    set path [file join $scratch merged_pair.spice]
    merge [file join $cases extracted_pair.spice] $path
    devices [read_text $path]
} -result [list \
    {{X0 DP PLUS TAIL TAIL sg13_hv_pmos} 40u 4 10.6p 7.6p} \
    {{X1 DM MINUS TAIL TAIL sg13_hv_pmos} 40u 4 10.6p 7.6p} \
    {{X8 DP DP mid VSS sg13_lv_nmos} 0.9u 1 0.3p 0.3p} \
    {{X9 mid DP VSS VSS sg13_lv_nmos} 0.9u 1 0.3p 0.3p}]

test merge-wires "wires and the subcircuit lines are kept" -body {
    set text [read_text [file join $scratch merged_pair.spice]]
    list [regexp -line {^Cw0 DP VSS 1.5e-15$} $text] [regexp -line {^\.subckt pair } $text] \
        [regexp -line {^\.ends pair$} $text] [string match "* Written by scripts/merge_fingers.tcl*" $text]
} -result {1 1 1 1}

test merge-order "the fingers listed in the other order give the same sums" -body {
    set lines [split [string trim [read_text [file join $cases extracted_pair.spice]]] \n]
    set head [lrange $lines 0 1]
    set body [lrange $lines 2 end-1]
    set joined {}
    foreach line $body {
        if {[string match +* $line]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set reversed [lreverse [lsearch -all -inline -regexp $joined {^X}]]
    set path [file join $scratch extracted_reversed.spice]
    write_text $path [join [concat $head $reversed [list "Cw0 DP VSS 1.5e-15" [lindex $lines end]]] \n]
    merge $path [file join $scratch merged_reversed.spice]
    lmap device [devices [read_text [file join $scratch merged_reversed.spice]]] {
        list [lindex $device 0 5] [lindex $device 1] [lindex $device 2]
    }
} -result {{sg13_lv_nmos 0.9u 1} {sg13_lv_nmos 0.9u 1} {sg13_hv_pmos 40u 4} {sg13_hv_pmos 40u 4}}

test merge-garbled "a garbled device line fails and writes nothing" -body {
    set path [file join $scratch garbled.spice]
    write_text $path ".subckt bad A B\nX0 A B A A sg13_lv_nmos w=ten l=1u\n.ends bad\n"
    set out [file join $scratch merged_garbled.spice]
    file delete -force $out
    set result [merge $path $out]
    list [lindex $result 0] [file exists $out] [string match *w* [lindex $result 1]]
} -result {1 0 1}

test merge-no-device "a netlist without a MOS fails" -body {
    set path [file join $scratch empty.spice]
    write_text $path ".subckt empty A B\nC1 A B 1f\n.ends empty\n"
    merge $path [file join $scratch merged_empty.spice]
} -match glob -result {1 *no MOS*}

test merge-missing "a missing netlist fails" -body {
    merge [file join $scratch no_such.spice] [file join $scratch merged_missing.spice]
} -match glob -result {1 *no extracted netlist*}

test merge-usage "a missing argument fails with usage" -body {
    merge [file join $cases extracted_pair.spice]
} -match glob -result {1 *usage*}

# remove scratch files
foreach name {merged_pair.spice extracted_reversed.spice merged_reversed.spice garbled.spice empty.spice merged_empty.spice} {
    file delete -force [file join $scratch $name]
}

cleanupTests
