# Model fit procedures
# Sourced by scripts/model_bench.tcl and tests/model_fit.test.

namespace eval model_fit {}

# read "name = value" lines of a simulation log
# A line that starts with "Error" fails, as does a value that is not a number. Lines that
# print two numbers (VCTRL and a current) keep both.
proc model_fit::figures {text source} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*Error} $line]} {
            error "$source: simulation error: [string trim $line]"
        }
        if {![regexp {^\s*([A-Za-z][A-Za-z0-9_.+-]*)\s*=\s*(.*)$} $line -> name values]} {
            continue
        }
        set values [lindex [split [string trim $values] ,] 0]
        regsub {\s+at=.*$} $values {} values
        set numbers {}
        foreach value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "$source: $name is not a number: [string trim $line]"
            }
            lappend numbers [expr {double($value)}]
        }
        if {[llength $numbers] == 0} {
            error "$source: $name has no value: [string trim $line]"
        }
        dict set result $name $numbers
    }
    return $result
}

# look up one figure, failing when the simulation did not print it
proc model_fit::figure {figures name source {index 0}} {
    if {![dict exists $figures $name]} {
        error "$source: no figure $name"
    }
    set values [dict get $figures $name]
    if {$index >= [llength $values]} {
        error "$source: $name has no value $index"
    }
    return [lindex $values $index]
}

# check that a fitted value lies inside its physical range
proc model_fit::require {name value low high} {
    if {!($value > $low && $value < $high)} {
        error "fit has no solution: $name = $value, outside $low to $high"
    }
    return $value
}

# pair current, leaving node x towards node y, each voltage taken from rest
# I = I_S (exp(x / V_E) - exp(y / V_E)) / (1 + exp(y / V_E)) exp(K_R |x - y|)
# Two devices in weak inversion in series: the first has its gate and well fixed, and the second
# either follows y (bootstrapped, as the feedback pairs are) or is fixed as well (y = 0, the pair
# on VREF). K_R lets the side that saturates rise with voltage.
proc model_fit::pair_current {saturation slope_voltage reverse_slope x {y 0.0}} {
    set ey [expr {exp($y / $slope_voltage)}]
    return [expr {$saturation * (exp($x / $slope_voltage) - $ey) / (1.0 + $ey)
                  * exp($reverse_slope * abs($x - $y))}]
}

# fit a pair from its currents with y at rest, given as a dict voltage -> current
# The current is the one that leaves the node through the pair. The points at -span and +span set
# V_E, the points at -span and -span/3 set K_R, and the fit returns I_S, V_E, K_R and the error at
# +span/3 in percent of the measured current.
proc model_fit::fit_pair {name currents span} {
    set third [format %g [expr {$span / 3.0}]]
    foreach voltage [list -$span -$third $span $third] {
        if {![dict exists $currents $voltage]} {
            error "$name: no current at $voltage V"
        }
    }
    set reverse [dict get $currents -$span]
    set reverse_third [dict get $currents -$third]
    set forward [dict get $currents $span]
    if {!($reverse < 0.0) || !($reverse_third < 0.0) || !($forward > 0.0)} {
        error "fit has no solution: $name conducts $reverse A at -$span V and $forward A at $span V,\
               a pair must conduct towards its lower end"
    }
    if {!($forward > -$reverse)} {
        error "fit has no solution: $name conducts no more forward than reverse"
    }

    # the reverse factor cancels in the ratio of the two ends
    set slope_voltage [expr {$span / log(-$forward / $reverse)}]
    require "$name slope voltage" $slope_voltage 0.005 1.0
    set shape [expr {(1.0 - exp(-$span / $slope_voltage)) / (1.0 - exp(-$third / $slope_voltage))}]
    set reverse_slope [expr {log($reverse / $reverse_third / $shape) / ($span - $third)}]
    require "$name reverse slope" $reverse_slope -10.0 10.0
    set saturation [expr {-2.0 * $reverse / ((1.0 - exp(-$span / $slope_voltage)) * exp($reverse_slope * $span))}]

    # error at the point that the fit did not use
    set measured [dict get $currents $third]
    set predicted [pair_current $saturation $slope_voltage $reverse_slope $third]
    set error [expr {abs($predicted - $measured) / abs($measured) * 100.0}]
    return [list $saturation $slope_voltage $reverse_slope $error]
}

# fit the tuning law I_S(VCTRL) = I_S0 (1 + K / (1 + exp(-(VCTRL - MID) / WIDTH)))
# points is a list of {vctrl saturation_current}; the lowest and highest VCTRL set I_S0 and K,
# and the points between set MID and WIDTH by a straight-line fit of the logit.
proc model_fit::fit_tuning {points} {
    set points [lsort -real -index 0 $points]
    if {[llength $points] < 4} {
        error "fit has no solution: tuning law needs four points, got [llength $points]"
    }
    set base [lindex $points 0 1]
    set top [lindex $points end 1]
    require "tuning floor current" $base 0.0 1.0
    set gain [expr {$top / $base - 1.0}]
    require "tuning range" $gain 0.5 1e6
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    set count 0
    foreach point [lrange $points 1 end-1] {
        lassign $point vctrl current
        set share [expr {($current / $base - 1.0) / $gain}]
        if {$share <= 0.02 || $share >= 0.98} {
            continue
        }
        set logit [expr {log($share / (1.0 - $share))}]
        set sum_x [expr {$sum_x + $vctrl}]
        set sum_y [expr {$sum_y + $logit}]
        set sum_xx [expr {$sum_xx + $vctrl * $vctrl}]
        set sum_xy [expr {$sum_xy + $vctrl * $logit}]
        incr count
    }
    if {$count < 2} {
        error "fit has no solution: tuning law has $count points inside its transition"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / ($count * $sum_xx - $sum_x * $sum_x)}]
    require "tuning slope" $slope 1.0 1e4
    set width [expr {1.0 / $slope}]
    set middle [expr {($sum_x - $sum_y * $width) / $count}]
    return [list $base $gain $middle $width]
}

# admittance points of one node, lines "PREFIX_K = frequency conductance capacitance"
# The points return sorted by frequency. A prefix with no points fails.
proc model_fit::admittance {figures prefix source} {
    set points {}
    dict for {name values} $figures {
        if {![regexp "^${prefix}_(\\d+)\$" $name]} {
            continue
        }
        if {[llength $values] != 3} {
            error "$source: $name needs frequency, conductance and capacitance"
        }
        lappend points $values
    }
    if {[llength $points] < 2} {
        error "$source: no admittance $prefix"
    }
    return [lsort -real -index 0 $points]
}

# conductance of a pair at its own pole, from its admittance points {frequency conductance capacitance}
# The pole is where the conductance equals the susceptance of the capacitance across the pair, and the
# conductance is interpolated there against log frequency. A pole below the lowest point takes that
# point's conductance, and a pole above the highest point has no fit.
proc model_fit::pole_conductance {name points} {
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] frequency conductance capacitance
    if {!($capacitance > 0.0)} {
        error "fit has no solution: $name has a capacitance of $capacitance F at $frequency Hz"
    }
    set previous {}
    foreach point $points {
        lassign $point frequency conductance capacitance
        set ratio [expr {$conductance / (2.0 * acos(-1.0) * $frequency * $capacitance)}]
        if {$ratio <= 1.0} {
            if {$previous eq ""} {
                set found $conductance
            } else {
                lassign $previous low_frequency low_conductance low_ratio
                set share [expr {($low_ratio - 1.0) / ($low_ratio - $ratio)}]
                set found [expr {$low_conductance + $share * ($conductance - $low_conductance)}]
            }
            if {!($found > 0.0)} {
                error "fit has no solution: $name conducts $found S at its pole, a pair must conduct"
            }
            return $found
        }
        set previous [list $frequency $conductance $ratio]
    }
    error "fit has no solution: $name has its pole above [lindex $points end 0] Hz, the sweep's end"
}

# range K of the tuning law 1 + K / (1 + exp(-(VCTRL - MID) / WIDTH)) that multiplies a
# conductance by ratio between VCTRL = 0 and VCTRL = top
proc model_fit::tuning_range {name ratio middle width top} {
    if {!($ratio > 0.0)} {
        error "fit has no solution: $name changes by $ratio over the tuning range"
    }
    set share_low [expr {1.0 / (1.0 + exp($middle / $width))}]
    set share_high [expr {1.0 / (1.0 + exp(-($top - $middle) / $width))}]
    set divisor [expr {$share_high - $ratio * $share_low}]
    if {!($divisor > 0.0)} {
        error "fit has no solution: $name changes by $ratio, more than the tuning law reaches"
    }
    return [require "$name tuning range" [expr {($ratio - 1.0) / $divisor}] -1.0 1e6]
}

# the tuning law at one VCTRL
proc model_fit::tuning {vctrl range_k middle width} {
    return [expr {1.0 + $range_k / (1.0 + exp(-($vctrl - $middle) / $width))}]
}

# gains of a model sweep, lines "gain_db FREQUENCY GAIN", as {frequency gain_db} pairs
# An error, NaN, infinity or unknown value anywhere in the log fails, as does a count of gains
# other than the sweep's.
proc model_fit::sweep_response {text count source} {
    set response {}
    foreach line [split $text \n] {
        if {[regexp -nocase {error|nan|\minf\M|\mx\M|\mz\M} $line] && ![regexp {finish called} $line]} {
            error "$source: [string trim $line]"
        }
        if {[regexp {^gain_db\s+(\S+)\s+(\S+)$} $line -> frequency gain]} {
            if {![string is double -strict $gain] || ![string is double -strict $frequency]} {
                error "$source: unreadable line: $line"
            }
            lappend response [list $frequency $gain]
        }
    }
    if {[llength $response] != $count} {
        error "$source: [llength $response] of $count gains printed"
    }
    return $response
}

# a response sorted by frequency and its highest gain, failing on too few points or a gain that is no number
proc model_fit::sorted_response {response} {
    set response [lsort -real -index 0 $response]
    if {[llength $response] < 3} {
        error "corner search: [llength $response] points are too few"
    }
    set peak -1e300
    foreach point $response {
        lassign $point frequency gain
        if {![string is double -strict $gain] || $gain != $gain} {
            error "corner search: gain at $frequency Hz is not a number"
        }
        if {$gain > $peak} {
            set peak $gain
        }
    }
    return [list $response $peak]
}

# upper -3 dB corner of a response, given as a list of {frequency gain_db}
# The reference is the highest gain, as the front end's ac bench takes it, and the corner is
# the last falling crossing, interpolated linearly in dB against log frequency.
proc model_fit::upper_corner {response} {
    lassign [sorted_response $response] response peak
    set edge [expr {$peak - 3.0}]
    for {set index [expr {[llength $response] - 2}]} {$index >= 0} {incr index -1} {
        lassign [lindex $response $index] low_frequency low_gain
        lassign [lindex $response [expr {$index + 1}]] high_frequency high_gain
        if {$low_gain >= $edge && $high_gain < $edge} {
            set share [expr {($low_gain - $edge) / ($low_gain - $high_gain)}]
            return [expr {exp(log($low_frequency) + $share * (log($high_frequency) - log($low_frequency)))}]
        }
    }
    error "corner search: the response never falls 3 dB below its peak of $peak dB"
}

# high-pass -3 dB corner of a response, given as a list of {frequency gain_db}
# The reference is the highest gain, as the front end's ac bench takes it, and the corner is
# the first rising crossing, interpolated linearly in dB against log frequency.
proc model_fit::lower_corner {response} {
    lassign [sorted_response $response] response peak
    set edge [expr {$peak - 3.0}]
    if {[lindex $response 0 1] >= $edge} {
        error "corner search: the response at [lindex $response 0 0] Hz is already within 3 dB of its peak of $peak dB"
    }
    for {set index 0} {$index < [llength $response] - 1} {incr index} {
        lassign [lindex $response $index] low_frequency low_gain
        lassign [lindex $response [expr {$index + 1}]] high_frequency high_gain
        if {$low_gain < $edge && $high_gain >= $edge} {
            set share [expr {($edge - $low_gain) / ($high_gain - $low_gain)}]
            return [expr {exp(log($low_frequency) + $share * (log($high_frequency) - log($low_frequency)))}]
        }
    }
    error "corner search: the response never rises to 3 dB below its peak of $peak dB"
}

# frequencies around a corner, geometric, count points from low to high
proc model_fit::grid {low high count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$low * pow($high / $low, double($index) / ($count - 1))}]
    }
    return $result
}

# relative error in percent, as an absolute value
proc model_fit::error_pct {model reference} {
    if {!($reference > 0.0)} {
        error "reference corner $reference is not positive"
    }
    return [expr {abs($model - $reference) / $reference * 100.0}]
}

# parameters of the model from the block figures
# core, stage2, pairs and stage2_pairs are the figure dicts of the four block decks.
proc model_fit::parameters {core stage2 pairs stage2_pairs} {
    set c core_ac
    set s stage2_ac
    set p pairs
    set q pairs_stage2

    # input nodes, from the low mode
    # The input pair's gate capacitance couples the two nodes through its tail, so each node's
    # capacitance is measured with the other one free, and KAPPA is the share of one node's
    # swing that reaches the other.
    set c_sn_free [require C_SN [figure $core low_c_sn $c] 1e-12 1e-9]
    set c_sp_free [require C_SP [figure $core low_c_sp $c] 1e-12 1e-9]
    set beta [require beta [figure $core low_beta $c] 0.0 1.0]
    set beta_in [require beta_in [figure $core low_beta_in $c] 0.0 1.0]
    set kappa [require KAPPA [expr {[figure $core low_beta_p $c] / $beta}] -0.5 0.5]
    dict set result KAPPA $kappa
    dict set result C_IN [expr {$beta_in * $c_sn_free}]
    dict set result C_F [expr {$beta * $c_sn_free}]
    # Both nodes take the mean capacitance, so that the model passes no common mode. The two
    # measured capacitances differ by far more than the transistors' CMRR allows for, and
    # their difference is reported.
    set c_s [expr {($c_sn_free + $c_sp_free) / 2.0 / (1.0 - $kappa * $kappa)}]
    dict set result C_SN $c_s
    dict set result C_SP $c_s
    dict set fit node_capacitance_difference_ff [expr {($c_sp_free - $c_sn_free) * 1e15}]
    dict set result V_NM0 [figure $core low_vnm_rest $c]
    dict set result V_NP0 [figure $core low_vnp_rest $c]

    # amplifier per mode, its output with FB and OUT joined
    foreach mode {low high} suffix {LOW HIGH} {
        dict set result GM_$suffix [require "gm $mode" [figure $core ${mode}_gm $c] 0.0 1e-3]
        dict set result G_TOTAL_$suffix [require "g_total $mode" [figure $core ${mode}_g_total $c] 0.0 1e-3]
        dict set result C_CORE_$suffix [require "c_core $mode" [figure $core ${mode}_c_core $c] 0.0 1e-9]
    }
    dict set result V_PRE0 [figure $core low_vpre_rest $c]

    # tuning law's middle and width, from the saturation current of the non-inverting pair
    set points {}
    dict for {name values} $pairs {
        if {[string match tune_* $name]} {
            if {[llength $values] != 2} {
                error "$p: $name needs VCTRL and a current"
            }
            lappend points $values
        }
    }
    lassign [fit_tuning $points] base gain middle width
    set top [lindex [lsort -real -index 0 $points] end 0]
    dict set result TUNE_MID $middle
    dict set result TUNE_WIDTH $width

    # conductances at rest, at the default VCTRL and with VCTRL at VDD
    # The feedback pair's conductance is the current that FB drives into NM, since the loop holds
    # NM still and only that current sets the corner. NP's pair returns to VREF, so its
    # conductance is NP's own.
    set conductance(n) [pole_conductance "NM pair" [admittance $core low_nm_back $c]]
    set conductance(p) [pole_conductance "NP pair" [admittance $core low_np_own $c]]
    set tuned(n) [pole_conductance "NM pair at VCTRL = $top V" [admittance $core tuned_nm_back $c]]
    set tuned(p) [pole_conductance "NP pair at VCTRL = $top V" [admittance $core tuned_np_own $c]]
    dict set fit nm_own_conductance_fs [expr {[pole_conductance "NM node" [admittance $core low_nm_own $c]] * 1e15}]

    # preamp pairs at the default VCTRL, their law and tuning
    foreach side {n p} name {N P} {
        set currents [dict create]
        foreach voltage {-0.3 -0.1 0.1 0.3} {
            # the holding source's current enters the node, so the pair's current is its negative
            dict set currents $voltage [expr {-[figure $pairs pair_${side}_$voltage $p]}]
        }
        lassign [fit_pair "pair $side" $currents 0.3] saturation slope_voltage reverse_slope error
        set range_k [tuning_range "pair $side" [expr {$tuned($side) / $conductance($side)}] $middle $width $top]
        set at_zero [tuning 0.0 $range_k $middle $width]
        dict set result I_S$name [expr {$saturation / $at_zero}]
        dict set result V_E$name $slope_voltage
        dict set result K_R$name $reverse_slope
        dict set result G_$name [expr {$conductance($side) / $at_zero}]
        dict set result TUNE_K$name $range_k
        dict set fit pair_${side}_fit_error_pct $error
        dict set fit pair_${side}_conductance_fs [expr {$conductance($side) * 1e15}]
        dict set fit pair_${side}_tuned_conductance_fs [expr {$tuned($side) * 1e15}]
        dict set fit pair_${side}_law_share [require "pair $side conductance against its law" \
            [expr {2.0 * $slope_voltage * $conductance($side) / $saturation}] 0.05 20.0]

        # the feedback pair with its far end moved instead, a check of the form
        if {$side eq "n"} {
            foreach y {-0.3 0.3} {
                set measured [expr {-[figure $pairs pair_n_far_$y $p]}]
                set predicted [pair_current $saturation $slope_voltage $reverse_slope 0.0 $y]
                dict set fit pair_n_far_${y}_error_pct [expr {abs($predicted - $measured) / abs($measured) * 100.0}]
            }
        }
    }

    # output limits
    set low [figure $pairs limit_pre_-0.3 $p]
    set high [figure $pairs limit_pre_0.3 $p]
    if {!($high > $low)} {
        error "fit has no solution: preamp limits $low V and $high V are inverted"
    }
    dict set result V_PRE_MIN $low
    dict set result V_PRE_MAX $high
    set first [figure $stage2_pairs limit_out_-0.3 $q]
    set second [figure $stage2_pairs limit_out_0.3 $q]
    dict set result V_OUT_MIN [expr {min($first, $second)}]
    dict set result V_OUT_MAX [expr {max($first, $second)}]

    # second stage at each gain code
    foreach code {00 01 10 11} {
        set gain2 [figure $stage2 gain2_$code $s]
        require "stage-2 gain magnitude at code $code" [expr {-$gain2}] 0.5 100.0
        dict set result GAIN2_$code $gain2
        dict set result F_H2_$code [require "F_H2 at code $code" [figure $stage2 f_h2_$code $s] 10.0 1e8]
        set c_s2 [require "C_S2 at code $code" [figure $stage2 c_s2_$code $s] 1e-12 1e-9]
        set beta_in2 [require "beta_in2 at code $code" [figure $stage2 beta_in2_$code $s] 0.0 1.0]
        dict set result C_IN2_$code [expr {$beta_in2 * $c_s2}]
        dict set result C_S2_$code $c_s2
        dict set result C_LOAD_$code [require "C_LOAD at code $code" [figure $stage2 c_load_$code $s] 0.0 1e-9]
        dict set result V_INV0_$code [figure $stage2 vinv_rest_$code $s]
        dict set result V_OUT0_$code [figure $stage2 vout_rest_$code $s]

        # the feedback pair: its law, the current that FB drives into the summing node, and its tuning
        set currents [dict create]
        foreach voltage {-0.3 -0.1 0.1 0.3} {
            dict set currents $voltage [expr {-[figure $stage2_pairs pair_2_${code}_$voltage $q]}]
        }
        lassign [fit_pair "stage-2 pair at code $code" $currents 0.3] saturation slope_voltage reverse_slope error
        set conductance2 [pole_conductance "stage-2 pair at code $code" [admittance $stage2 default_inv_back_$code $s]]
        set tuned2 [pole_conductance "stage-2 pair at code $code, VCTRL = $top V" \
                        [admittance $stage2 tuned_inv_back_$code $s]]
        set range_k [tuning_range "stage-2 pair at code $code" [expr {$tuned2 / $conductance2}] $middle $width $top]
        set at_zero [tuning 0.0 $range_k $middle $width]
        dict set result I_S2_$code [expr {$saturation / $at_zero}]
        dict set result V_E2_$code $slope_voltage
        dict set result K_R2_$code $reverse_slope
        dict set result G_2_$code [expr {$conductance2 / $at_zero}]
        dict set result TUNE_K2_$code $range_k
        dict set fit pair_2_${code}_fit_error_pct $error
        dict set fit pair_2_${code}_conductance_fs [expr {$conductance2 * 1e15}]
        dict set fit pair_2_${code}_tuned_conductance_fs [expr {$tuned2 * 1e15}]
        dict set fit inv_${code}_own_conductance_fs \
            [expr {[pole_conductance "summing node at code $code" [admittance $stage2 default_inv_own_$code $s]] * 1e15}]
        dict set fit pair_2_${code}_law_share [require "stage-2 pair at code $code conductance against its law" \
            [expr {2.0 * $slope_voltage * $conductance2 / $saturation}] 0.05 20.0]
        foreach y {-0.3 0.3} {
            set measured [expr {-[figure $stage2_pairs pair_2_far_${code}_$y $q]}]
            set predicted [pair_current $saturation $slope_voltage $reverse_slope 0.0 $y]
            dict set fit pair_2_${code}_far_${y}_error_pct [expr {abs($predicted - $measured) / abs($measured) * 100.0}]
        }
    }

    return [list $result $fit]
}

# the parameters as a SystemVerilog macro for the testbenches, which take the step as LECBIO_DT
proc model_fit::macro {parameters title} {
    set entries {}
    foreach name [lsort [dict keys $parameters]] {
        lappend entries ".$name\([format %.9e [dict get $parameters $name]]\)"
    }
    return "// $title\n`define LECBIO_PARAMS [join $entries {, }]\n"
}

# R-wave gain of an ECG record, lines "time v_inp v_inn out" with '#' lines skipped
# The last R peak of the inputs is found in the record's second half, the level 100 ms before it
# (between P and Q) is the reference, and OUT's peak is taken within 10 ms before to 50 ms after.
proc model_fit::r_wave_gain {text} {
    set samples {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[llength $line] != 4} {
            error "ECG record: bad line: $line"
        }
        lappend samples $line
    }
    if {[llength $samples] < 1000} {
        error "ECG record: [llength $samples] samples are too few"
    }
    set half [expr {[lindex $samples end 0] / 2.0}]
    set peak -1e300
    foreach sample $samples {
        lassign $sample time inp inn out
        if {$time >= $half && $inp - $inn > $peak} {
            set peak [expr {$inp - $inn}]
            set peak_time $time
        }
    }
    set out_peak -1e300
    foreach sample $samples {
        lassign $sample time inp inn out
        if {abs($time - ($peak_time - 0.1)) < 0.0005} {
            set in_reference [expr {$inp - $inn}]
            set out_reference $out
        }
        if {$time >= $peak_time - 0.01 && $time <= $peak_time + 0.05 && $out > $out_peak} {
            set out_peak $out
        }
    }
    if {![info exists in_reference]} {
        error "ECG record: no sample 100 ms before the R peak at $peak_time s"
    }
    return [expr {20.0 * log10(($out_peak - $out_reference) / ($peak - $in_reference))}]
}

# compare the model's node discharge currents with the transistors' at the same times
# model is a list of "time current node_voltage ..." strings, and the transistor log holds
# lines "current TIME CURRENT NODE_VOLTAGE". The worst ratio, either way, and the count of
# times compared are returned.
proc model_fit::compare_currents {model log} {
    foreach entry $model {
        dict set model_current [expr {double([lindex $entry 0])}] [lindex $entry 1]
    }
    set worst 0.0
    set points 0
    foreach line [split $log \n] {
        if {![regexp {^current\s+(\S+)\s+(\S+)\s+(\S+)} $line -> time current voltage]} {
            continue
        }
        if {![string is double -strict $current] || !($current > 0.0)} {
            error "step: transistor discharge current at $time s is $current"
        }
        set time [expr {double($time)}]
        if {![dict exists $model_current $time]} {
            continue
        }
        set modelled [dict get $model_current $time]
        if {!($modelled > 0.0)} {
            error "step: model discharge current at $time s is $modelled"
        }
        set ratio [expr {max($modelled / $current, $current / $modelled)}]
        set worst [expr {max($worst, $ratio)}]
        incr points
    }
    if {$points == 0} {
        error "step: no time at which both discharge currents were recorded"
    }
    return [dict create worst $worst points $points]
}
