# Model range checker tests
package require tcltest
namespace import ::tcltest::*

set checker [file join $root scripts model_range.tcl]
set scratch [file join $root build tests model_range]
file delete -force $scratch
file mkdir $scratch

# print every test as it ends
set saved_verbose [configure -verbose]
configure -verbose {pass error}

# run the checker and return its exit status and output
proc run_checker {args} {
    global checker
    set status 0
    if {[catch {exec tclsh $checker {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "checker did not run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# run the checker against another kit folder
# An empty folder means PDK_ROOT unset.
proc run_with_kit {kit args} {
    global env
    set saved $env(PDK_ROOT)
    if {$kit eq ""} {unset env(PDK_ROOT)} else {set env(PDK_ROOT) $kit}
    try {
        return [run_checker {*}$args]
    } finally {
        set env(PDK_ROOT) $saved
    }
}

proc write_netlist {name lines} {
    global scratch
    set path [file join $scratch $name]
    set channel [open $path w]
    puts $channel "* $name"
    puts $channel ".subckt case d g s b"
    puts $channel [join $lines \n]
    puts $channel ".ends case"
    close $channel
    return $path
}

# names of the instances reported outside
proc outside_names {output} {
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^\S+\.sp:\d+ (\S+) } $line -> name]} {lappend names $name}
    }
    return $names
}

test range-project "every MOS of the project's netlists is inside the model range" -body {
    lassign [run_checker] status output
    puts $output
    list $status [regexp {, 0 outside, 0 unparsed$} $output]
} -result {0 1}

# bound pairs, one device at the bound and one just past it
# Each pair is checked in both orders, so a checker that reads only the first or the last device fails.
set pairs {
    lv-nmos-lmin   sg13_lv_nmos {w=1u l=0.13u}        {w=1u l=0.129u}        {L below 0.13 um}
    lv-nmos-lmax   sg13_lv_nmos {w=1u l=10u}          {w=1u l=10.01u}        {L above 10 um}
    lv-nmos-wmin   sg13_lv_nmos {w=0.15u l=1u}        {w=0.149u l=1u}        {width per finger below 0.15 um}
    lv-nmos-wmax   sg13_lv_nmos {w=20u l=1u ng=2}     {w=20.02u l=1u ng=2}   {width per finger above 10 um}
    lv-pmos-lmin   sg13_lv_pmos {w=1u l=130n}         {w=1u l=129n}          {L below 0.13 um}
    lv-pmos-lmax   sg13_lv_pmos {w=1u l=10um}         {w=1u l=10.01um}       {L above 10 um}
    lv-pmos-wmin   sg13_lv_pmos {l=1u w=150n}         {l=1u w=149n}          {width per finger below 0.15 um}
    lv-pmos-wmax   sg13_lv_pmos {ng=4 w=40u l=1u}     {ng=4 w=40.04u l=1u}   {width per finger above 10 um}
    hv-nmos-lmin   sg13_hv_nmos {w=1u l=0.45e-6}      {w=1u l=0.44e-6}       {L below 0.45 um}
    hv-nmos-lmax   sg13_hv_nmos {w=1u l=1e-5}         {w=1u l=1.001e-5}      {L above 10 um}
    hv-nmos-wmin   sg13_hv_nmos {w=0.6u l=1u ng=2}    {w=0.58u l=1u ng=2}    {width per finger below 0.3 um}
    hv-nmos-wmax   sg13_hv_nmos {W=30U L=1U NG=3}     {W=30.03U L=1U NG=3}   {width per finger above 10 um}
    hv-pmos-lmin   sg13_hv_pmos {w=1u l=0.40u}        {w=1u l=0.39u}         {L below 0.4 um}
    hv-pmos-lmax   sg13_hv_pmos {w=1u l=10u}          {w=1u l=10.01u}        {L above 10 um}
    hv-pmos-wmin   sg13_hv_pmos {w=0.30u l=1u}        {w=0.29u l=1u}         {width per finger below 0.3 um}
    hv-pmos-wmax   sg13_hv_pmos {w=10u l=1u}          {w=10.01u l=1u}        {width per finger above 10 um}
}

# write one pair in an order
# PMOS pairs put their parameters on continuation lines with a trailing comment.
proc pair_lines {device inside outside order} {
    set lines {}
    foreach {name parameters} [list XIN $inside XOUT $outside] {
        if {[string match *pmos $device]} {
            set line "$name d g s b $device\n+ $parameters \$ pair device"
        } else {
            set line "$name d g s b $device $parameters"
        }
        lappend lines $line
    }
    if {$order eq "outside-first"} {set lines [lreverse $lines]}
    return $lines
}

foreach {case device inside outside broken} $pairs {
    foreach order {inside-first outside-first} {
        test range-$case-$order "$device at and past a bound, $order" -body {
            set path [write_netlist $case-$order.sp [pair_lines $device $inside $outside $order]]
            lassign [run_checker $path] status output
            set named [regexp -line "^\\S+ XOUT \\S+ .*: [string map {. \\.} $broken]\$" $output]
            list $status [outside_names $output] $named [regexp {2 MOS .* 1 outside, 0 unparsed} $output]
        } -result {1 XOUT 1 1}
    }
}

test range-fingers "wide devices split into fingers inside the range pass" -body {
    set path [write_netlist fingers.sp {
        "XLV d g s b sg13_lv_nmos w=1000u l=1u ng=100"
        "XLP d g s b sg13_lv_pmos w=40u l=0.5u ng=4 m=8"
        "XHN d g s b sg13_hv_nmos w=45u l=2u ng=9"
        "XHP d g s b sg13_hv_pmos w=45.6u l=4u ng=152"
    }]
    lassign [run_checker $path] status output
    list $status [outside_names $output]
} -result {0 {}}

test range-continuation "a device split over continuation lines is reported at its first line" -body {
    set path [write_netlist continuation.sp {
        "XOK d g s b sg13_hv_nmos w=1u l=1u"
        "XLONG d g"
        "* a comment inside the statement"
        "+ s b sg13_hv_pmos"
        "+ l=20u"
        "+ w=1u"
    }]
    lassign [run_checker $path] status output
    list $status [regexp -line {^\S+continuation\.sp:4 XLONG sg13_hv_pmos L=20 um} $output]
} -result {1 1}

test range-comments "commented devices and trailing comments are ignored" -body {
    set path [write_netlist comments.sp {
        "* XOLD d g s b sg13_lv_nmos w=1u l=20u"
        "XNEW d g s b sg13_lv_nmos w=1u l=1u $ was l=20u"
        "XSP d g s b SG13_LV_PMOS L = 2U W = 0.5U"
        "XCAP a b cap_cmim w=51.6u l=51.6u"
    }]
    lassign [run_checker $path] status output
    list $status [regexp {2 MOS .* 0 outside, 0 unparsed} $output]
} -result {0 1}

# unparsed lines, each must fail and name the file and line
set garbled {
    missing-l    "XBAD d g s b sg13_lv_nmos w=1u"
    braces       "XBAD d g s b sg13_lv_nmos w=1u l={lunit}"
    quoted       "XBAD d g s b sg13_lv_nmos w=1u l='2*lunit'"
    not-number   "XBAD d g s b sg13_lv_nmos w=1u l=long"
    milli        "XBAD d g s b sg13_lv_nmos w=1u l=1m"
    empty-value  "XBAD d g s b sg13_lv_nmos w=1u l="
    trailing     "XBAD d g s b sg13_lv_nmos w=1u l=1u junk"
    fingers      "XBAD d g s b sg13_lv_nmos w=1u l=1u ng=two"
    twice        "XBAD d g s b sg13_lv_nmos w=1u l=1u l=2u"
}

foreach {case line} $garbled {
    test range-garbled-$case "an unparsed MOS line fails with its place, $case" -body {
        set path [write_netlist garbled-$case.sp [list "XOK d g s b sg13_lv_nmos w=1u l=1u" $line]]
        lassign [run_checker $path] status output
        list $status [regexp -line "^error: \\S+garbled-$case\\.sp:4: XBAD" $output]
    } -result {2 1}
}

test range-garbled-with-outside "an unparsed line outranks a device outside the range" -body {
    set path [write_netlist garbled-outside.sp {
        "XLONG d g s b sg13_lv_nmos w=1u l=20u"
        "XBAD d g s b sg13_lv_nmos w=1u l={lunit}"
    }]
    lindex [run_checker $path] 0
} -result 2

test range-missing-file "a missing netlist fails" -body {
    set path [file join $scratch absent.sp]
    lassign [run_checker $path] status output
    list $status [regexp {absent\.sp: cannot read the netlist} $output]
} -result {2 1}

test range-no-pdk-root "an unset PDK_ROOT fails" -body {
    lassign [run_with_kit "" [write_netlist plain.sp {"XOK d g s b sg13_lv_nmos w=1u l=1u"}]] status output
    list $status [regexp {PDK_ROOT is not set} $output]
} -result {2 1}

test range-nokit "a kit folder without model files fails" -body {
    set kit [file join $scratch nokit]
    file mkdir [file join $kit ihp-sg13g2 libs.tech ngspice models]
    lassign [run_with_kit $kit [file join $scratch plain.sp]] status output
    list $status [regexp {cannot read the kit model file} $output]
} -result {2 1}

# copy the kit model files, leaving out lines that match a pattern
# An empty pattern copies every line.
proc copy_kit {name pattern} {
    global scratch env
    set from [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set to [file join $scratch $name ihp-sg13g2 libs.tech ngspice models]
    file mkdir $to
    foreach file {sg13g2_moslv_parm.lib sg13g2_moshv_parm.lib} {
        set input [open [file join $from $file]]
        set output [open [file join $to $file] w]
        while {[gets $input line] >= 0} {
            if {$pattern eq "" || ![regexp $pattern $line]} {puts $output $line}
        }
        close $input
        close $output
    }
    return [file join $scratch $name]
}

test range-kit-copy "an unchanged copy of the kit's model files passes" -body {
    set kit [copy_kit kit_copy ""]
    lindex [run_with_kit $kit [file join $scratch plain.sp]] 0
} -result 0

test range-kit-no-comments "model files without the range comments fail" -body {
    set kit [copy_kit kit_stripped {Valid range|^\*\s+[LW] = \(}]
    lassign [run_with_kit $kit [file join $scratch plain.sp]] status output
    list $status [regexp {no valid range for L and W above \.model sg13g2_lv_nmos_psp} $output]
} -result {2 1}

test range-kit-no-pmos-length "a missing HV PMOS length bound fails, not falls back to the NMOS one" -body {
    set kit [copy_kit kit_no_pmos_length {L = \(0\.40 - 10\)um\s+pmos}]
    lassign [run_with_kit $kit [file join $scratch plain.sp]] status output
    list $status [regexp {range of sg13_hv_pmos is unknown} $output]
} -result {2 1}

# remove scratch files
file delete -force $scratch
configure -verbose $saved_verbose

cleanupTests
