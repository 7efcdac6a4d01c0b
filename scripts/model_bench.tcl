#!/usr/bin/env tclsh
# Model fit bench
# Runs as the sign-off's command bench `model`, once for each corner, from the project's root.

source [file join [file dirname [info script]] model_fit.tcl]

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

# check the sign-off environment
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this through `signoff sim signoff/lecbio.toml model`"
    }
}
set root [pwd]
set folder $::env(SIGNOFF_DIR)
set corner $::env(SIGNOFF_CORNER)
foreach path [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) benches/ac.sp benches/model/tuned_ac.sp spice/lecbio_frontend.sp] {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
}
foreach tool {ngspice iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# read a file whole
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# capacitors of lecbio_frontend on the preamp output and OUT, renamed for the stage-2 deck
proc frontend_loads {} {
    set lines {}
    foreach line [split [slurp spice/lecbio_frontend.sp] \n] {
        if {[regexp {^(X\S+)\s+(VPRE|OUT)\s+VSS\s+((cap_cmim|cparasitic)\s.*)$} $line -> name node rest]} {
            lappend lines "XL$name [string tolower $node] 0 $rest"
        }
    }
    if {[llength $lines] == 0} {
        fail "spice/lecbio_frontend.sp has no capacitor on VPRE or OUT"
    }
    return [join $lines \n]
}

# write a block deck with the corner's models and cells, run it and return its figures
proc run_deck {name template includes {substitutions {}}} {
    global folder
    set body [slurp $template]
    set title [lindex [split $body \n] 0]
    set body [join [lrange [split $body \n] 1 end] \n]
    set body [string map $substitutions $body]
    set deck "$title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    foreach include $includes {
        append deck ".include $include\n"
    }
    append deck $body
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set messages [file join $folder $name.err]
    write_file $path $deck
    puts "model: running $name"
    flush stdout

    # keep ngspice's notes apart, since they can split a printed line
    if {[catch {exec ngspice -b $path > $log 2> $messages} message]} {
        fail "$name: ngspice failed ($message), see $log and $messages"
    }
    foreach line [split [slurp $messages] \n] {
        if {[regexp {^\s*Error} $line]} {
            fail "$name: simulation error: [string trim $line], see $messages"
        }
    }
    if {[catch {model_fit::figures [slurp $log] $name} figures]} {
        fail $figures
    }
    return $figures
}

# simulate the blocks alone
set stage2_includes {spice/lecbio_pseudores.sp spice/lecbio_stage2.sp}
set core [run_deck core_ac benches/model/core_ac.sp {}]
set stage2 [run_deck stage2_ac benches/model/stage2_ac.sp $stage2_includes [list LOADS [frontend_loads]]]
set pairs [run_deck pairs benches/model/pairs.sp $stage2_includes]
set stage2_pairs [run_deck pairs_stage2 benches/model/pairs_stage2.sp $stage2_includes]

set phases [run_deck restore_phases benches/model/restore_phases.sp {}]
set windows [run_deck satdet benches/model/satdet.sp {}]

# fit the parameters
if {[catch {model_fit::parameters $core $stage2 $pairs $stage2_pairs} fitted]} {
    fail $fitted
}
lassign $fitted parameters fit_errors

# restore release delays and SAT thresholds, read as the blocks give them
foreach {name figure source low high} {
    RELEASE_1 release_1_s restore_phases 1e-4 1e-1
    RELEASE_2 release_2_s restore_phases 1e-4 1e-1
    SAT_PRE_ABOVE sat_pre_above_v satdet 0.05 0.6
    SAT_PRE_BELOW sat_pre_below_v satdet 0.05 0.6
    SAT_OUT_LOW sat_out_low_v satdet 0.0 0.5
    SAT_OUT_HIGH sat_out_high_v satdet 0.5 1.5
} {
    set figures [expr {$source eq "satdet" ? $windows : $phases}]
    if {[catch {model_fit::figure $figures $figure $source} value]} {
        fail $value
    }
    if {[catch {model_fit::require $name $value $low $high} message]} {
        fail $message
    }
    dict set parameters $name $value
}
set title "Model parameters at $corner, written by scripts/model_bench.tcl from block simulations"
set params [file join $folder params.svh]
write_file $params [model_fit::macro $parameters $title]

# compile the model with a testbench at a given step
proc compile {name testbench step} {
    global folder params
    set program [file join $folder $name.vvp]
    if {[catch {exec iverilog -g2012 -I model -DLECBIO_DT=$step -o $program $params \
            model/lecbio_frontend.sv $testbench 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    return $program
}

# compile the model and its sweeps, at a 20 us step for the upper corners and longer steps for
# the high-pass corners
# The model's poles update exactly over a step, so a 5 ms step, longer than the low-mode preamp
# pole, only delays OUT and leaves the gain that the high-pass sweep reads.
set program [compile sweep model/sweep_tb.sv 20.0e-6]
set highpass_program [compile sweep_highpass model/sweep_tb.sv 5.0e-3]
set tuned_program [compile sweep_tuned model/sweep_tb.sv 0.5e-3]

# run one sweep of the model at code 01 and return {frequency gain_db} pairs
# Each frequency settles for whole periods, at least two and at least the given time, then
# takes three periods.
proc sweep {program mode vctrl settle_time frequencies name} {
    global folder
    puts "model: sweeping $name"
    flush stdout
    set list [file join $folder $name.txt]
    set lines {}
    foreach frequency $frequencies {
        set settle [expr {max(2, int(ceil($settle_time * $frequency)))}]
        lappend lines "[format %.6e $frequency] $settle 3"
    }
    write_file $list "[join $lines \n]\n"
    set log [file join $folder $name.log]
    if {[catch {exec vvp -n $program +freqs=$list +mode=$mode +vctrl=$vctrl +code=01 > $log 2>@1} message]} {
        fail "$name: vvp failed ($message), see $log"
    }
    if {[catch {model_fit::sweep_response [slurp $log] [llength $frequencies] $name} response]} {
        fail "$response, see $log"
    }
    return $response
}

# find the model's upper corner in each mode, a coarse sweep and then a fine one around it
# Each frequency settles for at least 40 ms, for the upper pole.
set passband {2.0 4.0 8.0}
foreach mode {0 1} label {low high} {
    set coarse [concat $passband [model_fit::grid 10.0 1000.0 21]]
    set response [sweep $program $mode 0.0 0.04 $coarse sweep_${label}_coarse]
    if {[catch {model_fit::upper_corner $response} corner_estimate]} {
        fail "model, $label mode: $corner_estimate"
    }
    set fine [model_fit::grid [expr {$corner_estimate / 1.15}] [expr {$corner_estimate * 1.15}] 9]
    set response [concat $response [sweep $program $mode 0.0 0.04 $fine sweep_${label}_fine]]
    if {[catch {model_fit::upper_corner $response} corner]} {
        fail "model, $label mode: $corner"
    }
    set model_corner($label) $corner
}

# find the model's high-pass corner, low mode at the default VCTRL and high mode at VCTRL = VDD
# Each frequency settles for five or more time constants of the high-pass poles.
set vdd $::env(SIGNOFF_VDD)
foreach label {highpass tuned} mode {0 1} vctrl [list 0.0 $vdd] low {0.02 0.2} settle_time {12.0 1.0} \
        sweep_program [list $highpass_program $tuned_program] {
    set coarse [concat [model_fit::grid $low [expr {$low * 100.0}] 11] [expr {$low * 200.0}] [expr {$low * 400.0}]]
    set response [sweep $sweep_program $mode $vctrl $settle_time $coarse sweep_${label}_coarse]
    if {[catch {model_fit::lower_corner $response} corner_estimate]} {
        fail "model, $label: $corner_estimate"
    }
    set fine [model_fit::grid [expr {$corner_estimate / 1.15}] [expr {$corner_estimate * 1.15}] 7]
    set response [concat $response [sweep $sweep_program $mode $vctrl $settle_time $fine sweep_${label}_fine]]
    if {[catch {model_fit::lower_corner $response} corner]} {
        fail "model, $label: $corner"
    }
    set model_corner($label) $corner
}

# simulate the whole front end's ac on transistors, and its high-pass corner at VCTRL = VDD
set transistors [run_deck ac benches/ac.sp {}]
foreach label {low high} {
    set transistor_corner($label) [model_fit::figure $transistors fh_${label}_hz ac]
}
set transistor_corner(highpass) [model_fit::figure $transistors fhp_hz ac]
set tuned_transistors [run_deck tuned_ac benches/model/tuned_ac.sp {}]
set transistor_corner(tuned) [model_fit::figure $tuned_transistors fhp_tuned_hz tuned_ac]

# run one record and return its printed lines as a dict
proc run_record {program name arguments} {
    global folder
    set log [file join $folder $name.log]
    puts "model: running $name"
    flush stdout
    if {[catch {exec vvp -n $program {*}$arguments > $log 2>@1} message]} {
        fail "$name: vvp failed ($message), see $log"
    }
    set result [dict create]
    foreach line [split [slurp $log] \n] {
        if {[regexp -nocase {error|nan} $line]} {
            fail "$name: $line"
        }
        if {[regexp {^(\w+)\s+(.+)$} $line -> key values] && $key ne "VCD"} {
            dict lappend result $key $values
        }
    }
    return $result
}

# ECG records on the model, both heart rates and both modes
set ecg_program [compile ecg model/record_tb.sv 50.0e-6]
file mkdir [file join $folder ecg]
foreach rate {60 120} {
    set case tests/cases/ecg_${rate}bpm.txt
    if {![file readable $case]} {
        fail "cannot read $case"
    }
    foreach mode {0 1} label {low high} {
        set record [file join $folder ecg ecg_${rate}bpm_$label.txt]
        set levels [run_record $ecg_program ecg_${rate}bpm_$label \
                        [list +record=ecg +mode=$mode +input=$case +out=$record]]
        set ecg($rate,$label,mean) [lindex [dict get $levels out_mean_v] 0]
        set ecg($rate,$label,gain) [model_fit::r_wave_gain [slurp $record]]
    }
}

# electrode steps on the model, high mode, up to two hours
set step_program [compile step model/record_tb.sv 5.0e-3]
foreach polarity {positive negative} volts {0.3 -0.3} {
    set step_record($polarity) [run_record $step_program step_$polarity \
                             [list +record=step +mode=1 +step=$volts +limit=7200]]
}

# electrode steps with a restore 200 ms after them, both signs, recovery within 20 mV
foreach polarity {positive negative} volts {0.3 -0.3} {
    set restore_record($polarity) [run_record $step_program restore_$polarity \
                             [list +record=step +mode=1 +step=$volts +limit=60 +restore=1 +band=0.02]]
}

# the positive step on transistors, until the preamp leaves saturation
set level [expr {[dict get $parameters V_PRE0] + 0.75 * ([dict get $parameters V_PRE_MAX] - [dict get $parameters V_PRE0])}]
set node_capacitance [expr {[dict get $parameters C_SP] * (1.0 - pow([dict get $parameters KAPPA], 2))}]
set transistor_step [run_deck step benches/model/step.sp {} \
                         [list PREAMP_LEVEL [format %.6f $level] NODE_CAPACITANCE [format %.6e $node_capacitance]]]
set currents [model_fit::compare_currents [dict get $step_record(positive) current] \
                  [slurp [file join $folder step.log]]]

# report
foreach label {low high} {
    puts "fh_${label}_model_hz = [format %.4g $model_corner($label)]"
    puts "fh_${label}_transistor_hz = [format %.4g $transistor_corner($label)]"
    puts "fh_${label}_error_pct = [format %.3f [model_fit::error_pct $model_corner($label) $transistor_corner($label)]]"
}
foreach label {highpass tuned} name {fhp fhp_tuned} {
    puts "${name}_model_hz = [format %.4g $model_corner($label)]"
    puts "${name}_transistor_hz = [format %.4g $transistor_corner($label)]"
    puts "${name}_error_pct = [format %.3f [model_fit::error_pct $model_corner($label) $transistor_corner($label)]]"
}
foreach name {GM_LOW GM_HIGH G_TOTAL_LOW G_TOTAL_HIGH} {
    puts "[string tolower $name]_ns = [format %.5g [expr {[dict get $parameters $name] * 1e9}]]"
}
foreach name {C_CORE_LOW C_CORE_HIGH C_SN C_SP C_IN} {
    puts "[string tolower $name]_pf = [format %.5g [expr {[dict get $parameters $name] * 1e12}]]"
}
puts "c_f_ff = [format %.5g [expr {[dict get $parameters C_F] * 1e15}]]"
puts "kappa = [format %.4g [dict get $parameters KAPPA]]"
puts "pair_saturation_fa = [format %.4g [expr {[dict get $parameters I_SP] * 1e15}]]"
foreach name {TUNE_KN TUNE_KP} {
    puts "[string tolower $name] = [format %.4g [dict get $parameters $name]]"
}
foreach code {00 01 10 11} {
    puts "stage2_gain_$code = [format %.5g [expr {-[dict get $parameters GAIN2_$code]}]]"
    puts "stage2_pole_${code}_hz = [format %.5g [dict get $parameters F_H2_$code]]"
    puts "c_load_${code}_pf = [format %.5g [expr {[dict get $parameters C_LOAD_$code] * 1e12}]]"
    puts "tune_k2_$code = [format %.4g [dict get $parameters TUNE_K2_$code]]"
}
dict for {name value} $fit_errors {
    puts "$name = [format %.4g $value]"
}
foreach rate {60 120} {
    foreach label {low high} {
        puts "ecg_${rate}bpm_${label}_r_wave_gain_db = [format %.3f $ecg($rate,$label,gain)]"
        puts "ecg_${rate}bpm_${label}_out_mean_mv = [format %.2f [expr {$ecg($rate,$label,mean) * 1e3}]]"
    }
}
puts "out_rest_mv = [format %.2f [expr {[dict get $parameters V_OUT0_01] * 1e3}]]"
foreach polarity {positive negative} {
    set recovery [lindex [dict get $step_record($polarity) recovery_s] 0]
    set left [lindex [dict get $step_record($polarity) saturation_left_s] 0]
    if {$recovery < 0} {
        puts "model: after the $polarity step, OUT exceeds the 7200 s record"
        puts "step_${polarity}_exceeds_record_s = 7200"
    } else {
        puts "step_${polarity}_recovery_s = [format %.1f $recovery]"
    }
    if {$left >= 0} {
        puts "step_${polarity}_saturation_model_s = [format %.1f $left]"
    }
}
foreach polarity {positive negative} {
    set recovery [lindex [dict get $restore_record($polarity) recovery_s] 0]
    if {$recovery < 0} {
        fail "the model's OUT is not back within 20 mV 60 s after the $polarity step with a restore"
    }
    puts "restore_${polarity}_recovery_model_s = [format %.4f $recovery]"
    puts "restore_${polarity}_sat_delay_model_ms = [format %.3f [expr {[lindex [dict get $restore_record($polarity) sat_delay_s] 0] * 1e3}]]"
}
foreach name {RELEASE_1 RELEASE_2} {
    puts "[string tolower $name]_ms = [format %.4g [expr {[dict get $parameters $name] * 1e3}]]"
}
foreach name {SAT_PRE_ABOVE SAT_PRE_BELOW SAT_OUT_LOW SAT_OUT_HIGH} {
    puts "[string tolower $name]_mv = [format %.4g [expr {[dict get $parameters $name] * 1e3}]]"
}
puts "step_saturation_transistor_s = [format %.1f [model_fit::figure $transistor_step saturation_left_s step]]"
puts "step_current_points = [dict get $currents points]"
puts "step_current_ratio = [format %.3f [dict get $currents worst]]"
