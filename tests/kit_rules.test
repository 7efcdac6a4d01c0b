# Kit rule margin tests
package require tcltest
namespace import ::tcltest::*

set measurer [file join $root scripts kit_rules.py]
set drawer [file join $root tests draw_rule_cases.py]
set cases [file join $root build tests kit_rules]
file delete -force $cases
file mkdir $cases

# print every test as it ends
set saved_verbose [configure -verbose]
configure -verbose {pass error}

# the Python with klayout
# A missing one is an error, so every test that needs it fails.
proc python_exe {} {
    global env
    if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
        error "PYTHON_EXE is not set, and these tests need a Python with the klayout module"
    }
    return $env(PYTHON_EXE)
}

# run a Python script and return its exit status, output and messages
proc run_python {args} {
    global cases
    set messages [file join $cases messages.txt]
    set status 0
    if {[catch {exec [python_exe] {*}$args 2> $messages} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "[python_exe] did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $messages]
    set text [read $channel]
    close $channel
    return [list $status $output $text]
}

# measure one case and return its figures as a dict
proc figures {case args} {
    global measurer cases
    lassign [run_python $measurer [file join $cases $case.gds] {*}$args] status output messages
    if {$status != 0} {
        error "kit_rules.py failed on $case: $messages"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {dict set result $name $value}
    }
    return $result
}

# one figure against its expected value
proc near {value expected tolerance} {
    if {![string is double -strict $value]} {return $value}
    expr {abs($value - $expected) <= $tolerance}
}

test rules-python "PYTHON_EXE has the klayout module" -body {
    exec [python_exe] -c "import klayout.db"
} -result {}

test rules-draw "the case layouts are drawn" -body {
    lassign [run_python $drawer $cases] status output messages
    list $status [llength [glob -nocomplain -directory $cases *.gds]]
} -result {0 28}

# latch-up tie distance
set distances {
    lub_19        19
    lub_21        21
    lub_order_a   21
    lub_order_b   21
    lub_nwell     19
    lub_hierarchy 19
}
foreach {case expected} $distances {
    test rules-$case "farthest N+ point of $case is $expected um from a tie" -body {
        near [dict get [figures $case] lub_max_distance_um] $expected 0.05
    } -result 1
}

test rules-lub-no-tie "N+ with no tie is reported as none with a reason" -body {
    lassign [run_python $measurer [file join $cases lub_no_tie.gds]] status output
    list $status [regexp -line {^lub_max_distance_um = none\n# no substrate tie} $output]
} -result {0 1}

test rules-no-activ "a layout without Activ measures and says so" -body {
    lassign [run_python $measurer [file join $cases no_activ.gds]] status output
    list $status [regexp -line {^lub_max_distance_um = none\n# no Activ in the layout} $output]
} -result {0 1}

# wide-line spaces
set spaces {
    m1_above            m1_wide_space_um    0.23
    m1_below            m1_wide_space_um    0.21
    m1_short_run        m1_wide_space_um    0.5
    m1_notch            m1_wide_space_um    0.3
    m1_order_ab         m1_wide_space_um    0.25
    m1_order_ba         m1_wide_space_um    0.25
    m2_above            m2_wide_space_um    0.25
    m2_below            m2_wide_space_um    0.23
    m2_short_run        m2_wide_space_um    0.6
    m2_both_wide        m2_wide_space_um    0.23
    m2_wide10_above     m2_wide10_space_um  0.61
    m2_wide10_below     m2_wide10_space_um  0.59
    m2_wide10_short_run m2_wide10_space_um  0.7
    m2_wide10_short_run m2_wide_space_um    0.3
    upper_metals        m3_wide_space_um    0.26
    upper_metals        m4_wide_space_um    0.27
    upper_metals        m5_wide_space_um    0.28
    tm2_above           tm2_wide_space_um   5.05
    tm2_below           tm2_wide_space_um   4.95
    tm2_short_run       tm2_wide_space_um   6
}
foreach {case name expected} $spaces {
    test rules-$case-$name "$name of $case is $expected um" -body {
        near [dict get [figures $case] $name] $expected 0.0005
    } -result 1
}

set nones {
    m1_narrow     m1_wide_space_um   {no Metal1 wider than 0.3 um}
    m1_above      m3_wide_space_um   {no Metal3 wider than 0.39 um}
    m2_above      m2_wide10_space_um {no Metal2 wider than 10 um}
    tm2_inductor  tm2_wide_space_um  {no TopMetal2 outside IND wider than 5 um}
    lub_19        m1_wide_space_um   {no Metal1 wider than 0.3 um}
}
foreach {case name reason} $nones {
    test rules-$case-$name-none "$name of $case is none with its reason" -body {
        lassign [run_python $measurer [file join $cases $case.gds]] status output
        list $status [regexp -line "^$name = none\\n# $reason\$" $output]
    } -result {0 1}
}

test rules-every-figure "every figure is printed once beside a rule value and nothing is judged" -body {
    lassign [run_python $measurer [file join $cases m1_above.gds]] status output
    set names {}
    set lines [split $output \n]
    foreach line $lines {
        if {[regexp {^([a-z0-9_]+) = } $line -> name]} {lappend names $name}
    }
    set ruled [regexp -all -line {^# \S+ rule [0-9.]+ um, } $output]
    list $status [lsort $names] $ruled [regexp -nocase {pass|fail|violat} $output]
} -result {0 {lub_max_distance_um m1_wide_space_um m2_wide10_space_um m2_wide_space_um m3_wide10_space_um m3_wide_space_um m4_wide10_space_um m4_wide_space_um m5_wide10_space_um m5_wide_space_um tm2_wide_space_um} 11 0}

test rules-two-tops "two top cells fail without a name and measure with one" -body {
    lassign [run_python $measurer [file join $cases two_tops.gds]] status output messages
    list $status $output [regexp {several top cells} $messages] \
        [near [dict get [figures two_tops second] m1_wide_space_um] 0.21 0.0005]
} -result {2 {} 1 1}

test rules-wrong-top "a missing top cell name fails" -body {
    lassign [run_python $measurer [file join $cases m1_above.gds] nosuch] status output messages
    list $status $output [regexp {has no cell nosuch} $messages]
} -result {2 {} 1}

test rules-missing-file "a missing layout fails" -body {
    lassign [run_python $measurer [file join $cases absent.gds]] status output messages
    list $status $output [regexp {no such file} $messages]
} -result {2 {} 1}

test rules-text-file "a text file named .gds fails" -body {
    set path [file join $cases text.gds]
    set channel [open $path w]
    puts $channel "Metal1 0 0 1 5"
    close $channel
    lassign [run_python $measurer $path] status output messages
    list $status $output [regexp {is not a GDS file} $messages]
} -result {2 {} 1}

test rules-cut-file "a cut GDS file fails" -body {
    set channel [open [file join $cases m1_above.gds] rb]
    set bytes [read $channel 200]
    close $channel
    set path [file join $cases cut.gds]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    lassign [run_python $measurer $path] status output messages
    list $status $output [regexp {cannot read .* as GDS} $messages]
} -result {2 {} 1}

test rules-no-pdk-root "an unset PDK_ROOT fails, as the rule values come from the kit" -body {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    try {
        lassign [run_python $measurer [file join $cases m1_above.gds]] status output messages
    } finally {
        set env(PDK_ROOT) $saved
    }
    list $status $output [regexp {PDK_ROOT is not set} $messages]
} -result {2 {} 1}

# remove scratch files
file delete -force $cases
configure -verbose $saved_verbose

cleanupTests
