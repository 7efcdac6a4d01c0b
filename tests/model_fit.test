# Model fit and corner search tests
package require tcltest
namespace import ::tcltest::*

source [file join $root scripts model_fit.tcl]

# print every test as it ends
set saved_verbose [configure -verbose]
configure -verbose {pass error}

# first-order response in dB on the bench's frequency grid
proc first_order {corner {gain 52.0}} {
    set response {}
    foreach frequency [concat {2.0 4.0 8.0} [model_fit::grid 10.0 1000.0 21]] {
        lappend response [list $frequency [expr {$gain - 10.0 * log10(1.0 + pow($frequency / $corner, 2))}]]
    }
    return $response
}

# first-order high-pass response in dB on the model bench's high-pass grid
proc first_order_highpass {corner {gain 52.0}} {
    set response {}
    foreach frequency [concat [model_fit::grid 0.02 2.0 11] {4.0 8.0}] {
        lappend response [list $frequency [expr {$gain - 10.0 * log10(1.0 + pow($corner / $frequency, 2))}]]
    }
    return $response
}

# admittance points of a pair with a middle node, from its far end into the node
# Two devices of conductance 2 G each meet at a middle node of capacitance c_middle, and the
# feedback capacitance c_feedback lies across the pair. Each point is {frequency conductance capacitance}.
proc pair_admittance {conductance c_middle c_feedback} {
    set points {}
    foreach frequency [model_fit::grid 0.001 100.0 26] {
        set w [expr {2.0 * acos(-1.0) * $frequency}]
        # G1 G2 / (G1 + G2 + j w C_m), with G1 = G2 = 2 G
        set g [expr {2.0 * $conductance}]
        set denominator [expr {pow(2.0 * $g, 2) + pow($w * $c_middle, 2)}]
        set real [expr {$g * $g * 2.0 * $g / $denominator}]
        set imaginary [expr {-$g * $g * $w * $c_middle / $denominator}]
        lappend points [list $frequency $real [expr {$imaginary / $w + $c_feedback}]]
    }
    return $points
}

# recover a known corner
test model_fit-1.1 {corner search recovers a first-order corner within 1 %} -body {
    set corners {}
    foreach corner {37.3 47.9 212.0 268.5} {
        set found [model_fit::upper_corner [first_order $corner]]
        lappend corners [expr {abs($found - $corner) / $corner < 0.01}]
    }
    set corners
} -result {1 1 1 1}

test model_fit-1.2 {a fine grid around the corner narrows the search} -body {
    set corner 47.9
    set response [first_order $corner]
    foreach frequency [model_fit::grid [expr {$corner / 1.15}] [expr {$corner * 1.15}] 9] {
        lappend response [list $frequency [expr {52.0 - 10.0 * log10(1.0 + pow($frequency / $corner, 2))}]]
    }
    expr {abs([model_fit::upper_corner $response] - $corner) / $corner < 0.001}
} -result 1

# catch a factor of 2 and a swapped sign
test model_fit-2.1 {a model corner off by a factor of 2 either way fails the 10 % row} -body {
    set reference [model_fit::upper_corner [first_order 47.9]]
    list [expr {[model_fit::error_pct [model_fit::upper_corner [first_order 95.8]] $reference] > 10}] \
         [expr {[model_fit::error_pct [model_fit::upper_corner [first_order 23.95]] $reference] > 10}]
} -result {1 1}

test model_fit-2.2 {pair currents of swapped sign have no fit} -body {
    model_fit::fit_pair pair [dict create -0.3 1.6e-15 -0.1 1.5e-15 0.1 -6.8e-14 0.3 -1.5e-10] 0.3
} -returnCodes error -match glob -result {fit has no solution: pair conducts*}

test model_fit-2.3 {a transconductance of swapped sign has no fit} -body {
    set core [dict create low_c_sn 2.3e-11 low_c_sp 2.3e-11 low_beta 0.0087 low_beta_in 0.87 \
                  low_beta_p 0.00067 low_vnm_rest 0.637 low_vnp_rest 0.637 low_gm -5.9e-7]
    model_fit::parameters [dict map {name value} $core {list $value}] {} {} {}
} -returnCodes error -match glob -result {fit has no solution: gm low*}

test model_fit-2.4 {a response that never falls 3 dB has no corner} -body {
    model_fit::upper_corner {{10 40} {100 39} {1000 38}}
} -returnCodes error -match glob -result {corner search: the response never falls*}

# fit the pair and the tuning law
test model_fit-3.1 {pair fit recovers its saturation current and slope} -body {
    set currents [dict create]
    foreach voltage {-0.3 -0.1 0.1 0.3} {
        dict set currents $voltage [model_fit::pair_current 3.2e-15 0.027 0.45 $voltage]
    }
    lassign [model_fit::fit_pair pair $currents 0.3] saturation forward reverse error
    list [format %.4g $saturation] [format %.4g $forward] [format %.4g $reverse] [expr {$error < 1e-6}]
} -result {3.2e-15 0.027 0.45 1}

test model_fit-3.3 {a bootstrapped pair saturates both ways when its far end moves} -body {
    list [format %.3g [model_fit::pair_current 3.2e-15 0.027 0.0 0.0 -0.3]] \
         [format %.3g [model_fit::pair_current 3.2e-15 0.027 0.0 0.0 0.3]]
} -result {3.2e-15 -3.2e-15}

test model_fit-3.2 {tuning fit recovers its range, middle and width} -body {
    set points {}
    foreach vctrl {0 0.5 0.55 0.6 0.65 0.7 1.2} {
        lappend points [list $vctrl [expr {1.6e-15 * (1.0 + 19.0 / (1.0 + exp(-($vctrl - 0.6) / 0.042)))}]]
    }
    lassign [model_fit::fit_tuning $points] base gain middle width
    list [expr {abs($gain - 19.0) < 0.01}] [format %.3f $middle] [format %.3f $width]
} -result {1 0.600 0.042}

# high-pass corner search, pair conductances and their tuning
test model_fit-5.1 {high-pass search, coarse then fine as the bench takes it, recovers a first-order corner within 0.5 %} -body {
    set corners {}
    foreach corner {0.063 0.0704 0.127 1.48} low {0.02 0.02 0.02 0.2} {
        set response {}
        foreach frequency [concat [model_fit::grid $low [expr {$low * 100.0}] 11] [expr {$low * 200.0}] [expr {$low * 400.0}]] {
            lappend response [list $frequency [expr {52.0 - 10.0 * log10(1.0 + pow($corner / $frequency, 2))}]]
        }
        set estimate [model_fit::lower_corner $response]
        foreach frequency [model_fit::grid [expr {$estimate / 1.15}] [expr {$estimate * 1.15}] 7] {
            lappend response [list $frequency [expr {52.0 - 10.0 * log10(1.0 + pow($corner / $frequency, 2))}]]
        }
        set found [model_fit::lower_corner $response]
        lappend corners [expr {abs($found - $corner) / $corner < 0.005}]
    }
    set corners
} -result {1 1 1 1}

test model_fit-5.2 {a high-pass corner off by a factor of 2 either way fails the 20 % row} -body {
    set reference [model_fit::lower_corner [first_order_highpass 0.0704]]
    list [expr {[model_fit::error_pct [model_fit::lower_corner [first_order_highpass 0.1408]] $reference] > 20}] \
         [expr {[model_fit::error_pct [model_fit::lower_corner [first_order_highpass 0.0352]] $reference] > 20}]
} -result {1 1}

test model_fit-5.3 {a sweep that starts inside the passband has no high-pass corner} -body {
    model_fit::lower_corner [first_order_highpass 0.005]
} -returnCodes error -match glob -result {corner search: the response at 0.02 Hz is already within 3 dB*}

test model_fit-5.4 {pole conductance recovers a flat conductance within 0.1 %} -body {
    set found [model_fit::pole_conductance pair [pair_admittance 1.085e-12 0.0 4.01e-12]]
    expr {abs($found - 1.085e-12) / 1.085e-12 < 0.001}
} -result 1

test model_fit-5.5 {pole conductance is taken at the pair's own pole when a middle node bends it} -body {
    # the pole lies near 0.037 Hz, and the middle node's own pole near 0.5 Hz
    set points [pair_admittance 1.0e-12 1.2e-12 4.0e-12]
    set found [model_fit::pole_conductance pair $points]
    set w [expr {$found / 4.0e-12}]
    set g 2.0e-12
    set expected [expr {$g * $g * 2.0 * $g / (pow(2.0 * $g, 2) + pow($w * 1.2e-12, 2))}]
    list [expr {abs($found - $expected) / $expected < 0.01}] [expr {$found < 1.0e-12}]
} -result {1 1}

test model_fit-5.6 {a pole below the sweep takes the lowest point's conductance} -body {
    model_fit::pole_conductance node {{0.001 5.8e-14 2.3e-11} {0.01 5.8e-14 2.3e-11} {0.1 5.9e-14 2.3e-11}}
} -result 5.8e-14

test model_fit-5.7 {a pair conductance of swapped sign has no fit} -body {
    model_fit::pole_conductance pair [pair_admittance -1.085e-12 0.0 4.01e-12]
} -returnCodes error -match glob -result {fit has no solution: pair conducts*}

test model_fit-5.8 {a pole above the sweep has no fit} -body {
    model_fit::pole_conductance pair [pair_admittance 1.0e-8 0.0 4.0e-12]
} -returnCodes error -match glob -result {fit has no solution: pair has its pole above*}

test model_fit-5.9 {tuning range recovers K from the conductance ratio at both ends} -body {
    set middle 0.599
    set width 0.040
    set ratio [expr {[model_fit::tuning 1.2 18.5 $middle $width] / [model_fit::tuning 0.0 18.5 $middle $width]}]
    format %.6f [model_fit::tuning_range pair $ratio $middle $width 1.2]
} -result 18.500000

test model_fit-5.10 {a tuning ratio of swapped sign has no fit} -body {
    model_fit::tuning_range pair -20.0 0.599 0.040 1.2
} -returnCodes error -match glob -result {fit has no solution: pair changes by -20.0*}

# refuse a missing or garbled simulation output
test model_fit-4.1 {a figure missing from the log fails} -body {
    model_fit::figure [model_fit::figures "other = 1.0\n" ac] fh_low_hz ac
} -returnCodes error -result {ac: no figure fh_low_hz}

test model_fit-4.2 {a garbled value fails} -body {
    model_fit::figures "fh_low_hz = 4.7e+0x1\n" ac
} -returnCodes error -match glob -result {ac: fh_low_hz is not a number*}

test model_fit-4.3 {a NaN value fails} -body {
    model_fit::figures "low_gm = nan\n" core_ac
} -returnCodes error -match glob -result {core_ac: low_gm is not a number*}

test model_fit-4.4 {a simulation error line fails} -body {
    model_fit::figures "Error: no operating point at rest\n" core_ac
} -returnCodes error -match glob -result {core_ac: simulation error*}

test model_fit-4.5 {measure lines are read with their at= suffix} -body {
    model_fit::figures "peak                =  3.990208e+00 at=  1.995262e+01\nf_h2 =  8.33e+03\n" stage2
} -result {peak 3.990208 f_h2 8330.0}

test model_fit-4.7 {an admittance left out of the log fails} -body {
    model_fit::admittance [model_fit::figures "low_nm_own_0 = 0.001 6e-14 2.3e-11\n" core_ac] low_nm_back core_ac
} -returnCodes error -result {core_ac: no admittance low_nm_back}

test model_fit-4.8 {an admittance point without its capacitance fails} -body {
    model_fit::admittance [model_fit::figures "low_nm_back_0 = 0.001 6e-14\nlow_nm_back_1 = 0.01 6e-14\n" core_ac] \
        low_nm_back core_ac
} -returnCodes error -match glob -result {core_ac: low_nm_back_* needs frequency, conductance and capacitance}

test model_fit-4.9 {a NaN or unknown gain from Icarus fails the sweep} -body {
    list [catch {model_fit::sweep_response "gain_db 1.000000e-01 nan\n" 1 sweep} first] \
         [catch {model_fit::sweep_response "gain_db 1.000000e-01 x\n" 1 sweep} second] \
         [catch {model_fit::sweep_response "gain_db 1.000000e-01 5.19e+01\n" 2 sweep} third] $third
} -result {1 1 1 {sweep: 1 of 2 gains printed}}

test model_fit-4.10 {a clean sweep log reads back} -body {
    model_fit::sweep_response "gain_db 1.000000e-01 5.19e+01\nsweep_tb.sv:60: \$finish called at 5 (1ps)\n" 1 sweep
} -result {{1.000000e-01 5.19e+01}}

test model_fit-4.6 {the bench refuses to run outside the sign-off} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec tclsh [file join $root scripts model_bench.tcl] 2>@1} output]
    array set ::env $saved
    list $status [string match {*SIGNOFF_DIR is not set*} $output]
} -result {1 1}

configure -verbose $saved_verbose
cleanupTests
