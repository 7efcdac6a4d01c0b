# Model testbench runs
package require tcltest
namespace import ::tcltest::*

set scratch [file join $root build tests model_tb]
file delete -force $scratch
file mkdir $scratch

# print every test as it ends
set saved_verbose [configure -verbose]
configure -verbose {pass error}

# compile the model and its testbench with a parameter file at a step, run one check
# Returns the exit status and the testbench's last line.
proc run_testbench {params step check} {
    global root scratch
    set program [file join $scratch [file rootname [file tail $params]]_$check.vvp]
    exec iverilog -g2012 -I [file join $root model] -DLECBIO_DT=$step -o $program $params \
        [file join $root model lecbio_frontend.sv] [file join $root model lecbio_frontend_tb.sv] 2>@1
    set status 0
    if {[catch {exec vvp -n $program +check=$check 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "testbench did not run: $output"
        }
        set status [lindex $code 2]
    }
    puts $output
    set summary [lsearch -inline -glob [split $output \n] {lecbio_frontend_tb: *checks*}]
    return [list $status $summary]
}

set parameter_files [lsort [glob -nocomplain -directory [file join $root model params] *.svh]]

test model_tb-0.1 {parameter files of the three corners are committed} -body {
    lmap path $parameter_files {file rootname [file tail $path]}
} -result {fast_hot slow_cold tt}

# passband, upper corners, clipping and the high-pass corner at every corner
foreach params $parameter_files {
    set corner [file rootname [file tail $params]]
    test model_tb-1.$corner "passband, upper corners and clipping at $corner" -body {
        run_testbench $params 20.0e-6 band
    } -match glob -result {0 {lecbio_frontend_tb: * checks, 0 failed}}

    test model_tb-2.$corner "high-pass corner at $corner" -body {
        run_testbench $params 5.0e-3 highpass
    } -match glob -result {0 {lecbio_frontend_tb: * checks, 0 failed}}
}

# a parameter left out leaves OUT NaN, which the testbench must catch
test model_tb-3.1 {a missing parameter fails the testbench} -body {
    puts "model_tb: GM_HIGH left out, so the run below must fail"
    set channel [open [lindex $parameter_files 0] r]
    set text [read $channel]
    close $channel
    regsub {\.GM_HIGH\([^)]*\), } $text {} text
    set broken [file join $scratch missing_gm_high.svh]
    set channel [open $broken w]
    puts -nonewline $channel $text
    close $channel
    lindex [run_testbench $broken 20.0e-6 band] 0
} -result 1

configure -verbose $saved_verbose
cleanupTests
