# S-parameter reduction tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require lnameas

proc near {expected actual} {
    lassign $expected value tolerance
    expr {[string is double -strict $actual] && abs($actual - $value) <= $tolerance}
}
customMatch near near

# Series resistor between two 50 ohm ports
puts "testing Rollett K, |Delta| and mu on a series resistor"

# A series element gives K = mu = 1 and Delta = (R - 100) / (R + 100) for any R.
foreach resistance {10 50 100 400} {
    set s11 [list [expr {$resistance / ($resistance + 100.0)}] 0.0]
    set s21 [list [expr {100.0 / ($resistance + 100.0)}] 0.0]
    set expected_delta [expr {abs($resistance - 100.0) / ($resistance + 100.0)}]

    test series-k-$resistance "K of a series $resistance ohm resistor" -body {
        lnameas::rollett_k $s11 $s21 $s21 $s11
    } -match near -result {1.0 1e-12}

    test series-delta-$resistance "|Delta| of a series $resistance ohm resistor" -body {
        lnameas::cabs [lnameas::delta $s11 $s21 $s21 $s11]
    } -match near -result [list $expected_delta 1e-12]

    test series-mu-$resistance "mu of a series $resistance ohm resistor" -body {
        lnameas::mu $s11 $s21 $s21 $s11
    } -match near -result {1.0 1e-12}
}

# Matched attenuator of power loss L
puts "testing Rollett K, |Delta| and mu on matched attenuators"

# S11 = S22 = 0 and S21 = S12 = 1/sqrt(L) give K = (L^2 + 1) / 2L, mu = L and |Delta| = 1/L.
foreach loss {2.0 4.0 10.0} {
    set zero {0.0 0.0}
    set through [list [expr {1.0 / sqrt($loss)}] 0.0]

    test pad-k-$loss "K of a matched pad of loss $loss" -body {
        lnameas::rollett_k $zero $through $through $zero
    } -match near -result [list [expr {($loss ** 2 + 1.0) / (2.0 * $loss)}] 1e-12]

    test pad-delta-$loss "|Delta| of a matched pad of loss $loss" -body {
        lnameas::cabs [lnameas::delta $zero $through $through $zero]
    } -match near -result [list [expr {1.0 / $loss}] 1e-12]

    test pad-mu-$loss "mu of a matched pad of loss $loss" -body {
        lnameas::mu $zero $through $through $zero
    } -match near -result [list $loss 1e-12]
}

# Active two-port with K < 1
puts "testing Rollett K, |Delta| and mu on an active two-port with K < 1"

# S11 = 0.5j, S12 = 0.1, S21 = 4, S22 = 0.4, so Delta = 0.2j - 0.4.
# K = (1 - 0.25 - 0.16 + 0.2) / (2 * 0.4).
# D conj(S11) = (-0.4 + 0.2j)(-0.5j) = 0.1 + 0.2j, so |S22 - D conj(S11)| = |0.3 - 0.2j|.
# Port for port reversed, |S11 - D conj(S22)| = |0.5j + 0.16 - 0.08j| = |0.16 + 0.42j|.
set s11 {0.0 0.5}
set s12 {0.1 0.0}
set s21 {4.0 0.0}
set s22 {0.4 0.0}

test active-delta "Delta of the active two-port" -body {
    lassign [lnameas::delta $s11 $s12 $s21 $s22] re im
    format "%.12f %.12f" $re $im
} -result "-0.400000000000 0.200000000000"

test active-k "K of the active two-port" -body {
    lnameas::rollett_k $s11 $s12 $s21 $s22
} -match near -result [list [expr {0.79 / 0.8}] 1e-12]

test active-mu "mu of the active two-port" -body {
    lnameas::mu $s11 $s12 $s21 $s22
} -match near -result [list [expr {0.75 / (sqrt(0.13) + 0.4)}] 1e-12]

test active-mu-reversed "mu of the active two-port with its ports exchanged" -body {
    lnameas::mu $s22 $s21 $s12 $s11
} -match near -result [list [expr {0.84 / (hypot(0.16, 0.42) + 0.4)}] 1e-12]

test active-k-unbounded "K fails when S12 S21 is zero" -body {
    lnameas::rollett_k $s11 {0.0 0.0} $s21 $s22
} -returnCodes error -match glob -result "*S12 S21 is zero*"

# Reduction of a table
puts "testing the S-parameter reduction on tests/cases/sp/sp.dat"

# The case holds a 3 dB pad at 0.5 GHz, the active two-port above at 15 GHz, and in-band rows
# whose worst S21 and S11 sit on the band edges. S21 at 5.2 and 5.3 GHz is 5 + 3j and 5 - 3j.
# S21 is 1 at 2.45 GHz and peaks at 8 on 3.2 GHz, below the band.
set table [lnameas::read_table [file join $root tests cases sp sp.dat]]
set figures [lnameas::sp_figures $table]

test table-shape "the case reads as a frequency scale and four complex columns" -body {
    list [dict get $table scale_name] [dict get $table rows] [dict get $table kinds]
} -result {frequency 10 {S_1_1 complex S_2_1 complex S_1_2 complex S_2_2 complex}}

test reduce-s21-min "lowest in-band S21 on the 5.35 GHz band edge" -body {
    dict get $figures s21_min_db
} -match near -result [list [expr {20.0 * log10(4.5)}] 1e-9]

test reduce-s11-max "highest in-band S11 on the 5.15 GHz band edge" -body {
    dict get $figures s11_max_db
} -match near -result [list [expr {20.0 * log10(0.316)}] 1e-9]

test reduce-s21-center "S21 at 5.25 GHz interpolates the complex values" -body {
    dict get $figures s21_db
} -match near -result [list [expr {20.0 * log10(5.0)}] 1e-9]

test reduce-k-min "lowest K comes from the active row" -body {
    dict get $figures k_min
} -match near -result [list [expr {0.79 / 0.8}] 1e-9]

test reduce-delta-max "highest |Delta| comes from the pad row" -body {
    dict get $figures delta_max
} -match near -result {0.5 1e-8}

test reduce-mu-min "lowest mu comes from the active row" -body {
    dict get $figures mu_min
} -match near -result [list [expr {0.75 / (sqrt(0.13) + 0.4)}] 1e-9]

test reduce-s21-peak "the gain peak lies at 3.2 GHz, off the band" -body {
    dict get $figures s21_peak_ghz
} -match near -result {3.2 1e-9}

test reduce-rejection "in-band minimum over S21 at 2.45 GHz" -body {
    dict get $figures s21_2g45_rejection_db
} -match near -result [list [expr {20.0 * log10(4.5)}] 1e-9]

# Noise parameters
puts "testing the noise parameters on tests/cases/sp/spnoise.dat"

# The case holds NF 2 dB, NFmin 1.5 dB, Gamma_opt 0.3 at 120 degrees and Rn 12.5 ohm.
test noise-parameters "Gamma_opt in polar form, NFmin and Rn" -body {
    set parameters [lnameas::noise_parameters [lnameas::read_table [file join $root tests cases sp spnoise.dat]]]
    lmap name {gamma_opt_mag gamma_opt_deg nfmin_db rn_ohm} {format %.4f [dict get $parameters $name]}
} -result {0.3000 120.0000 1.5000 12.5000}

proc noise_case {gamma_re gamma_im {frequency 5.25e9} {nf 2.0} {nfmin 1.5} {rn 12.5}} {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lnameas-spnoise-[pid].dat]
    set channel [open $path w]
    puts $channel " frequency NF NF NFmin NFmin SOpt SOpt Rn Rn"
    puts $channel " $frequency $nf 0 $nfmin 0 $gamma_re $gamma_im $rn 0"
    close $channel
    try {
        lnameas::noise_parameters [lnameas::read_table $path]
    } finally {
        file delete $path
    }
}

test noise-parameters-sign "a Gamma_opt below the real axis keeps its sign" -body {
    format %.4f [dict get [noise_case 0.1 -0.1] gamma_opt_deg]
} -result -45.0000

test noise-parameters-outside "a Gamma_opt outside the unit circle is refused" -body {
    noise_case 0.9 0.5
} -returnCodes error -match glob -result "*outside the unit circle*"

test noise-parameters-nfmin "an NFmin over NF is refused" -body {
    noise_case 0.1 0.1 5.25e9 1.0 1.5
} -returnCodes error -match glob -result "*does not lie between 0 and NF*"

test noise-parameters-rn "a negative Rn is refused" -body {
    noise_case 0.1 0.1 5.25e9 2.0 1.5 -3.0
} -returnCodes error -match glob -result "*not positive*"

test noise-parameters-frequency "noise parameters off 5.25 GHz are refused" -body {
    noise_case 0.1 0.1 5.2e9
} -returnCodes error -match glob -result "*one row at 5.25 GHz*"

# Lookup and interpolation
puts "testing interpolation and lookup"

test interpolate-complex "complex values interpolate part by part" -body {
    lnameas::interpolate {1.0 3.0} {{5.0 3.0} {5.0 -3.0}} 2.0
} -result {5.0 0.0}

test interpolate-real "real values interpolate linearly" -body {
    lnameas::interpolate {1.0 2.0 4.0} {10.0 20.0 0.0} 3.0
} -match near -result {10.0 1e-12}

test interpolate-row "a point on a row returns that row" -body {
    lnameas::interpolate {1.0 2.0 4.0} {10.0 20.0 0.0} 4.0
} -result 0.0

test interpolate-outside "a point outside the data fails" -body {
    lnameas::interpolate {1.0 2.0} {10.0 20.0} 2.5
} -returnCodes error -match glob -result "*outside the data*"

test value-outside "S21 above the sweep fails" -body {
    lnameas::s21_db_at $table 16e9
} -returnCodes error -match glob -result "*does not reach 16 GHz*"

test value-slack "a row within 1 kHz is taken as it is" -body {
    lnameas::value_at $table S_2_1 [expr {5.35e9 + 500.0}]
} -result {4.5 0.0}

test db-of-zero "dB of zero fails" -body {
    lnameas::db20 0.0
} -returnCodes error -match glob -result "*cannot take dB*"

cleanupTests
