#!/usr/bin/env tclsh
# Parallel finger merge

proc fail {message} {
    puts stderr "merge_fingers: $message"
    exit 2
}

# read arguments
if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice MERGED.spice"
}
lassign $argv input output
if {![file isfile $input]} {
    fail "no extracted netlist at $input"
}
if {[file isdirectory $output]} {
    fail "output $output is a folder, not a file"
}
if {![file isdirectory [file dirname $output]]} {
    fail "folder [file dirname $output] does not exist"
}

source [file join [file dirname [info script]] spice_number.tcl]

# join continuation lines
set channel [open $input]
set text [read $channel]
close $channel
set lines {}
foreach line [split $text \n] {
    if {[string match +* $line] && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

# group parallel MOS of one type, length and finger width
# Fingers alternate source and drain, so a reversed finger counts with its areas exchanged.
set mos {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
set groups [dict create]
set order {}
set kept {}
set count 0
set subckts 0
foreach line $lines {
    if {[regexp -nocase {^\.subckt\s} $line]} {incr subckts}
    set words [regexp -all -inline {\S+} $line]
    set model [string tolower [lindex $words 5]]
    if {![string match -nocase x* [lindex $words 0]] || $model ni $mos} {
        lappend kept [list line $line]
        continue
    }
    lassign [lrange $words 1 4] drain gate source body
    set values [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
            fail "cannot read '$word' in: $line"
        }
        dict set values [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $values $key] || [spice_number [dict get $values $key]] eq ""} {
            fail "no readable $key in: $line"
        }
    }
    if {[dict exists $values ng] && [dict get $values ng] ne "1"} {
        fail "a device with ng=[dict get $values ng] is already merged: $line"
    }
    foreach key {as ad ps pd} {
        if {![dict exists $values $key]} {dict set values $key 0}
        if {[spice_number [dict get $values $key]] eq ""} {
            fail "no readable $key in: $line"
        }
    }
    set others [dict remove $values w l as ad ps pd ng]
    set ends [lsort [list $drain $source]]
    set key [list $model $ends $gate $body [spice_number [dict get $values l]] \
        [spice_number [dict get $values w]] [lsort -stride 2 $others]]
    if {![dict exists $groups $key]} {
        dict set groups $key [list name [lindex $words 0] drain $drain source $source gate $gate \
            body $body model $model l [dict get $values l] others $others \
            fingers 0 w 0.0 as 0.0 ad 0.0 ps 0.0 pd 0.0]
        lappend kept [list group $key]
    }
    set group [dict get $groups $key]
    set reversed [expr {$drain ne [dict get $group drain]}]
    foreach {own theirs} {as as ad ad ps ps pd pd} {
        if {$reversed} {set theirs [string map {as ad ad as ps pd pd ps} $theirs]}
        dict set group $theirs [expr {[dict get $group $theirs] + [spice_number [dict get $values $own]]}]
    }
    dict set group w [expr {[dict get $group w] + [spice_number [dict get $values w]]}]
    dict incr group fingers
    dict set groups $key $group
    incr count
}
if {$subckts == 0} {
    fail "$input holds no .subckt"
}
if {$count == 0} {
    fail "$input holds no MOS device"
}

# write one instance for each group
set out {}
foreach item $kept {
    lassign $item kind value
    if {$kind eq "line"} {
        lappend out $value
        continue
    }
    set group [dict get $groups $value]
    set line [format "%s %s %s %s %s %s w=%.6gu l=%s ng=%d as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu" \
        [dict get $group name] [dict get $group drain] [dict get $group gate] [dict get $group source] \
        [dict get $group body] [dict get $group model] [expr {[dict get $group w] * 1e6}] [dict get $group l] \
        [dict get $group fingers] [expr {[dict get $group as] * 1e12}] [expr {[dict get $group ad] * 1e12}] \
        [expr {[dict get $group ps] * 1e6}] [expr {[dict get $group pd] * 1e6}]]
    dict for {key setting} [dict get $group others] {
        append line " $key=$setting"
    }
    lappend out $line
}

# write through a temporary file so that a failed run leaves the old netlist
set header "* Written by scripts/merge_fingers.tcl from $input: parallel MOS fingers as one instance each"
set temporary $output.tmp
if {[catch {
    set channel [open $temporary w]
    puts $channel $header
    puts -nonewline $channel [join $out \n]
    close $channel
    file rename -force $temporary $output
} message]} {
    file delete -force $temporary
    fail "cannot write $output: $message"
}
puts "merge_fingers: $count MOS fingers into [dict size $groups] instances, written to $output"
