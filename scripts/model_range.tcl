#!/usr/bin/env tclsh
# MOS model range check

set root [file normalize [file join [file dirname [info script]] ..]]
set errors 0
fconfigure stdout -buffering line

proc fail {message} {
    puts stderr "model_range: $message"
    exit 2
}

proc report_error {message} {
    global errors
    puts stderr "error: $message"
    incr errors
}

# kit devices and their model cards
# The kit wraps each model card in a subcircuit that takes w as the total over ng fingers.
set devices {
    sg13_lv_nmos {file sg13g2_moslv_parm.lib card sg13g2_lv_nmos_psp polarity nmos}
    sg13_lv_pmos {file sg13g2_moslv_parm.lib card sg13g2_lv_pmos_psp polarity pmos}
    sg13_hv_nmos {file sg13g2_moshv_parm.lib card sg13g2_hv_nmos_psp polarity nmos}
    sg13_hv_pmos {file sg13g2_moshv_parm.lib card sg13g2_hv_pmos_psp polarity pmos}
}

# convert a bound of the kit comment to um
proc bound_um {number unit} {
    switch -- [string tolower $unit] {
        um - u {return [expr {double($number)}]}
        nm - n {return [expr {double($number) / 1000.0}]}
    }
    return {}
}

# read the range comment above one model card
# Returns a dict of L and W ranges for the polarity, or an empty dict.
proc range_of_block {block polarity} {
    set number {[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?}
    set item "(\[LW\])\\s*=\\s*\\(\\s*($number)\\s*-\\s*($number)\\s*\\)\\s*(um|u|nm|n)?\\s*(nmos|pmos)?\\s*$"
    set found {}
    set inside 0
    foreach line $block {
        set text [string trim [string trimleft $line "*"]]
        if {!$inside} {
            if {![regexp -nocase {^Valid range for model:\s*(.*)$} $text -> text]} {continue}
            set inside 1
        }
        if {![regexp -nocase $item $text -> name low high unit tag]} {break}
        set name [string toupper $name]
        set tag [string tolower $tag]
        if {$tag ne "" && $tag ne $polarity} {continue}
        set low_um [bound_um $low $unit]
        set high_um [bound_um $high $unit]
        if {$low_um eq "" || $high_um eq ""} {continue}

        # a bound tagged with the polarity wins over an untagged one
        if {[dict exists $found $name] && [dict get $found $name tagged] && $tag eq ""} {continue}
        dict set found $name [dict create low $low_um high $high_um tagged [expr {$tag ne ""}]]
    }
    if {![dict exists $found L] || ![dict exists $found W]} {return {}}
    return [dict create \
        l_min [dict get $found L low] l_max [dict get $found L high] \
        w_min [dict get $found W low] w_max [dict get $found W high]]
}

# read the ranges of every kit device
proc read_kit_ranges {} {
    global env devices
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the kit's model ranges cannot be read"
    }
    set folder [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set ranges {}
    set blocks {}
    foreach {device info} $devices {
        set path [file join $folder [dict get $info file]]
        if {![dict exists $blocks $path]} {
            if {[catch {open $path r} channel]} {
                fail "cannot read the kit model file $path"
            }
            puts "reading model ranges from $path"
            set cards {}
            set block {}
            while {[gets $channel line] >= 0} {
                set text [string trim $line]
                if {$text eq "" || [string index $text 0] eq "*"} {
                    lappend block $line
                    continue
                }
                if {[regexp -nocase {^\.model\s+(\S+)} $text -> card]} {
                    dict set cards [string tolower $card] $block
                }
                set block {}
            }
            close $channel
            dict set blocks $path $cards
        }
        set cards [dict get $blocks $path]
        set card [dict get $info card]
        if {![dict exists $cards $card]} {
            fail "no .model $card in $path, so the range of $device is unknown"
        }
        set range [range_of_block [dict get $cards $card] [dict get $info polarity]]
        if {[dict size $range] == 0} {
            fail "no valid range for L and W above .model $card in $path, so the range of $device is unknown"
        }
        dict set ranges $device $range
        puts [format "  %s  L %g to %g um, width per finger %g to %g um" $device \
            [dict get $range l_min] [dict get $range l_max] [dict get $range w_min] [dict get $range w_max]]
    }
    return $ranges
}

# parse a SPICE length into um
# Returns {value} or {{} reason}.
proc length_um {text} {
    if {[regexp "\[\{\}'()\]" $text]} {
        return [list {} "expression $text is not evaluated"]
    }
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $text -> number unit]} {
        return [list {} "$text is not a number"]
    }
    switch -- [string tolower $unit] {
        "" {set value [expr {double($number) * 1e6}]}
        u - um {set value [expr {double($number)}]}
        n - nm {set value [expr {double($number) / 1000.0}]}
        default {
            return [list {} "unit '$unit' in $text is not taken, write u, n or plain metres"]
        }
    }
    if {$value <= 0} {
        return [list {} "$text is not a positive length"]
    }
    return [list $value]
}

# join continuation lines into statements
# Returns a list of {line text}, with comments removed.
proc statements {path} {
    set channel [open $path r]
    set result {}
    set number 0
    set control 0
    while {[gets $channel line] >= 0} {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {continue}

        # skip control blocks
        if {[regexp -nocase {^\.control\M} $text]} {set control 1; continue}
        if {[regexp -nocase {^\.endc\M} $text]} {set control 0; continue}
        if {$control} {continue}

        # drop trailing comments
        regsub {(^|\s)\$.*$} $text {} text
        set text [string trim $text]

        if {[string index $text 0] eq "+"} {
            if {[llength $result] == 0} {
                lappend result [list $number [string range $text 1 end]]
            } else {
                set last [lindex $result end]
                lset result end 1 "[lindex $last 1] [string range $text 1 end]"
            }
            continue
        }
        if {$text ne ""} {lappend result [list $number $text]}
    }
    close $channel
    return $result
}

proc um {value} {
    return [format %g $value]
}

# judge one MOS instance
# Returns L, the width per finger and the broken bounds, or raises an error on an unparsed line.
proc check_instance {name parameters range} {
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$name has no $key="
        }
        lassign [length_um [dict get $parameters $key]] value reason
        if {$value eq ""} {
            error "$name $key=[dict get $parameters $key]: $reason"
        }
        set $key $value
    }
    set fingers 1
    if {[dict exists $parameters ng]} {
        set fingers [dict get $parameters ng]
        if {![regexp {^[0-9]+$} $fingers] || [scan $fingers %d] < 1} {
            error "$name ng=$fingers is not a whole number of fingers"
        }
        set fingers [scan $fingers %d]
    }
    set finger [expr {$w / $fingers}]

    # compare with a relative margin
    # The margin only absorbs rounding of decimal figures such as 0.13u.
    set margin 1e-9
    set broken {}
    if {$l < [dict get $range l_min] * (1 - $margin)} {
        lappend broken "L below [um [dict get $range l_min]] um"
    }
    if {$l > [dict get $range l_max] * (1 + $margin)} {
        lappend broken "L above [um [dict get $range l_max]] um"
    }
    if {$finger < [dict get $range w_min] * (1 - $margin)} {
        lappend broken "width per finger below [um [dict get $range w_min]] um"
    }
    if {$finger > [dict get $range w_max] * (1 + $margin)} {
        lappend broken "width per finger above [um [dict get $range w_max]] um"
    }
    return [list $l $finger $broken]
}

# check every MOS instance of one netlist
proc check_netlist {path shown ranges} {
    global checked outside
    if {![file isfile $path] || ![file readable $path]} {
        report_error "$shown: cannot read the netlist"
        return
    }
    puts "checking $shown"
    foreach statement [statements $path] {
        lassign $statement number text
        if {![regexp -nocase {^x} $text]} {continue}

        # split nodes, model word and parameters
        regsub -all {\s*=\s*} $text = text
        set words [regexp -all -inline {\S+} $text]
        set positional {}
        set parameters {}
        set garbled {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0} {
                lappend positional $word
                continue
            }
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> key value]} {
                lappend garbled $word
                continue
            }
            set key [string tolower $key]
            if {[dict exists $parameters $key]} {lappend garbled "$key given twice"}
            dict set parameters $key $value
        }
        set model [string tolower [lindex $positional end]]
        set kit_words {}
        foreach word $positional {
            if {[dict exists $ranges [string tolower $word]]} {lappend kit_words $word}
        }
        if {![dict exists $ranges $model]} {
            if {[llength $kit_words] > 0} {
                report_error "$shown:$number: [lindex $words 0] names [lindex $kit_words 0] but ends in $model"
            }
            continue
        }
        if {[llength $garbled] > 0} {
            report_error "$shown:$number: [lindex $words 0] has unparsed parameters: [join $garbled {, }]"
            continue
        }

        incr checked
        if {[catch {check_instance [lindex $words 0] $parameters [dict get $ranges $model]} result]} {
            report_error "$shown:$number: $result"
            continue
        }
        lassign $result l finger broken
        if {[llength $broken] > 0} {
            incr outside
            puts [format "%s:%d %s %s L=%g um width per finger %g um: %s" $shown $number \
                [lindex $words 0] $model $l $finger [join $broken {, }]]
        }
    }
}

# gather netlists
if {[llength $argv] > 0} {
    set netlists {}
    foreach path $argv {lappend netlists [list $path $path]}
} else {
    set netlists {}
    foreach path [lsort [glob -nocomplain -directory [file join $root spice] *.sp]] {
        lappend netlists [list $path [file join spice [file tail $path]]]
    }
    if {[llength $netlists] == 0} {
        fail "no netlists in [file join $root spice]"
    }
}

set ranges [read_kit_ranges]

# check every netlist
set checked 0
set outside 0
foreach netlist $netlists {
    lassign $netlist path shown
    check_netlist $path $shown $ranges
}

# summary
set inside [expr {$checked - $outside}]
puts "$checked MOS in [llength $netlists] netlists, $inside inside the model range, $outside outside, $errors unparsed"
if {$errors > 0} {exit 2}
if {$outside > 0} {exit 1}
exit 0
