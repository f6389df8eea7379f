# Production trim tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts kadrix_trim.tcl]
set cases [file join $here cases]
set trim_script [file join $here .. scripts trim.tcl]

# Trim one readings file at a fixed correction
proc trim_case {name {ncount 4096} {c2 0.0}} {
    global cases
    kadrix::trim::compute [kadrix::trim::read_readings [file join $cases $name]] $ncount $c2
}

# Keep the fields that the words depend on
proc trim_words {result} {
    dict with result {
        return [list $code $offset $slope $insertions $ratio_codes]
    }
}

# Recover known words in both orders

test trim-words-exact {codes 1600 and 2240 of 4096 at 0 and 70 C give -175 C and 448 C exactly} -body {
    trim_words [trim_case trim_good.txt]
} -result {3 -11200 28672 {0.0 70.0} {1600 2240}}

test trim-words-hot-first {the hot insertion read first gives the same words} -body {
    trim_words [trim_case trim_good_hot_first.txt]
} -result {3 -11200 28672 {0.0 70.0} {1600 2240}}

test trim-words-rounded {inexact words round to the nearest 1/64 C} -body {
    set result [trim_case trim_rounding.txt 1024]
    list [dict get $result offset] [dict get $result slope]
} -result {-12005 29984}

test trim-words-rounded-line {the rounded line stays within 0.01 C of both insertions} -body {
    set result [trim_case trim_rounding.txt 1024]
    set cold [kadrix::trim::temperature $result 410 1024 0.0]
    set hot [kadrix::trim::temperature $result 563 1024 0.0]
    list [expr {abs($cold) < 0.01}] [expr {abs($hot - 70.0) < 0.01}]
} -result {1 1}

test trim-words-envelope {word rounding adds at most 0.05 C over ratios 0.2 to 0.8 and 0.2 to 1.2 %/K} -body {
    set ncount 65535
    set c2 -3e-3
    set worst 0.0
    set count 0
    foreach tempco {0.002 0.005 0.008 0.012} {
        set top [expr {0.8 / (1.0 + 70.0 * $tempco)}]
        foreach ratio_cold [list 0.2 0.3 0.4 0.5 0.6 0.7 $top] {
            set ratio_hot [expr {$ratio_cold * (1.0 + 70.0 * $tempco)}]
            if {$ratio_hot > 0.8 + 1e-9} {
                continue
            }
            set code_cold [expr {round($ratio_cold * $ncount)}]
            set code_hot [expr {round($ratio_hot * $ncount)}]
            lassign [kadrix::trim::words {0.0 70.0} [list [expr {double($code_cold) / $ncount}] [expr {double($code_hot) / $ncount}]] 3] offset slope
            set words [dict create offset $offset slope $slope insertions {0.0 70.0}]
            for {set step 0} {$step <= 14} {incr step} {
                set code [expr {$code_cold + ($code_hot - $code_cold) * $step / 14}]
                set linear [expr {70.0 * ($code - $code_cold) / ($code_hot - $code_cold)}]
                set exact [expr {$linear + $c2 * $linear * ($linear - 70.0)}]
                set error [expr {abs([kadrix::trim::temperature $words $code $ncount $c2] - $exact)}]
                set worst [expr {max($worst, $error)}]
            }
            incr count
        }
    }
    list [expr {$count >= 12}] [expr {$worst > 0.0 && $worst <= 0.05}]
} -result {1 1}

test trim-words-falling {a ratio that falls from cold to hot has no slope word} -body {
    kadrix::trim::words {0.0 70.0} {0.5 0.4} 3
} -returnCodes error -match glob -result {the ratio of code 3 does not rise*}

test trim-words-overflow {a slope beyond 18 bits fails} -body {
    kadrix::trim::words {0.0 70.0} {0.5 0.5001} 3
} -returnCodes error -match glob -result {slope word * does not fit 18 unsigned bits*}

# Keep the flattest code

test trim-pick-low {code 2 at +0.5 % is kept over code 3 at -0.8 %} -body {
    list [dict get [trim_case trim_pick_low.txt] code] [dict get [trim_case trim_pick_low_hot_first.txt] code]
} -result {2 2}

test trim-pick-high {code 3 at -0.5 % is kept over code 2 at +0.8 %} -body {
    list [dict get [trim_case trim_pick_high.txt] code] [dict get [trim_case trim_pick_high_hot_first.txt] code]
} -result {3 3}

test trim-pick-tie {an exact tie of +1 % and -1 % keeps the lower code} -body {
    list [dict get [trim_case trim_tie.txt] code] [dict get [trim_case trim_tie_hot_first.txt] code]
} -result {2 2}

test trim-pick-ratio-codes {the words take the kept code's ratio codes} -body {
    dict get [trim_case trim_pick_low.txt] ratio_codes
} -result {1864 2480}

# Reject bad readings

test trim-reject-missing-code {a code absent at one insertion fails} -body {
    trim_case trim_missing_code.txt
} -returnCodes error -result {the insertion at 70 C has no reading for code 5}

test trim-reject-missing-insertion {a single insertion fails} -body {
    trim_case trim_missing_insertion.txt
} -returnCodes error -result {the readings hold 1 insertions (0 C), not exactly two}

test trim-reject-extra-insertion {a third insertion fails} -body {
    trim_case trim_extra_insertion.txt
} -returnCodes error -result {the readings hold 3 insertions (0 C, 27 C, 70 C), not exactly two}

test trim-reject-duplicate {a reading given twice fails} -body {
    trim_case trim_duplicate.txt
} -returnCodes error -result {the reading at 0 C, code 2 is duplicated}

test trim-reject-garbled-line {a line of three fields fails with its number} -body {
    trim_case trim_garbled_line.txt
} -returnCodes error -match glob -result {line 6 of *trim_garbled_line.txt holds 3 fields, not 4*}

test trim-reject-garbled-number {a garbled frequency fails with its line} -body {
    trim_case trim_garbled_number.txt
} -returnCodes error -match glob -result {line 15 of *trim_garbled_number.txt has f_ref '16O139', not a number}

test trim-reject-fref-zero {f_ref of zero fails} -body {
    trim_case trim_fref_zero.txt
} -returnCodes error -result {the reading at 0 C, code 6 has f_ref '0.0' Hz, not a positive number}

test trim-reject-fref-negative {a negative f_ref fails} -body {
    trim_case trim_fref_negative.txt
} -returnCodes error -result {the reading at 70 C, code 1 has f_ref '-117975.0' Hz, not a positive number}

test trim-reject-ratio-zero {a ratio code of 0 fails} -body {
    trim_case trim_ratio_zero.txt
} -returnCodes error -match glob -result {the reading at 0 C, code 5 has ratio code 0,*}

test trim-reject-ratio-ncount {a ratio code at Ncount fails} -body {
    trim_case trim_ratio_ncount.txt
} -returnCodes error -result {the reading at 70 C, code 0 has ratio code 4096, at or above Ncount 4096}

test trim-reject-ratio-ones {a saturated ratio code fails} -body {
    trim_case trim_ratio_ones.txt
} -returnCodes error -match glob -result {the reading at 70 C, code 7 has ratio code 1048575, all ones of the code's 20 bits*}

test trim-reject-ncount-low {an Ncount below 1024 fails} -body {
    trim_case trim_good.txt 1023
} -returnCodes error -result {Ncount 1023 lies outside 1024 to 65535}

test trim-reject-ncount-high {an Ncount beyond kadrix_ctrl's 16 bits fails} -body {
    trim_case trim_good.txt 65536
} -returnCodes error -result {Ncount 65536 lies outside 1024 to 65535}

test trim-reject-ncount-garbled {a garbled Ncount fails} -body {
    trim_case trim_good.txt 4k
} -returnCodes error -result {Ncount '4k' is not a whole number}

test trim-reject-alpha-code {an alpha code outside 0 to 7 fails} -body {
    kadrix::trim::compute {{0 8 100000 1600}} 4096 0.0
} -returnCodes error -match glob -result {*alpha code '8', not one of 0 1 2 3 4 5 6 7}

test trim-reject-no-file {a missing readings file fails} -body {
    trim_case trim_no_such_file.txt
} -returnCodes error -match glob -result {no readings file at *trim_no_such_file.txt}

# Fit the second-order correction

# Make model points on a known line bent by a known correction
proc bent_points {c2} {
    set points {}
    for {set linear 0.0} {$linear <= 70.0} {set linear [expr {$linear + 5.0}]} {
        set temperature [expr {$linear + $c2 * $linear * ($linear - 70.0)}]
        lappend points [list $temperature [expr {0.4 + 0.004 * $linear}]]
    }
    return $points
}

test trim-fit-known {a correction of -2.9e-3 is recovered} -body {
    format %.4e [kadrix::trim::fit_correction [bent_points -2.9e-3] 0 70]
} -result -2.9000e-03

test trim-fit-positive {a correction of +1.5e-3 is recovered with its sign} -body {
    format %.4e [kadrix::trim::fit_correction [bent_points 1.5e-3] 0 70]
} -result 1.5000e-03

test trim-fit-order {the insertions may be given hot first} -body {
    format %.4e [kadrix::trim::fit_correction [lreverse [bent_points -2.9e-3]] 70 0]
} -result -2.9000e-03

test trim-fit-exponential {a ratio rising as exp(0.57 %/K) needs a negative correction} -body {
    set points {}
    for {set temperature 0} {$temperature <= 70} {incr temperature 5} {
        lappend points [list $temperature [expr {0.4 * exp(0.0057 * $temperature)}]]
    }
    set c2 [kadrix::trim::fit_correction $points 0 70]
    expr {$c2 < -1e-3 && $c2 > -5e-3}
} -result 1

test trim-fit-no-insertion {points without the hot insertion fail} -body {
    kadrix::trim::fit_correction [lrange [bent_points -2.9e-3] 0 end-1] 0 70
} -returnCodes error -result {no model point at the insertion 70 C}

test trim-fit-garbled {a garbled point fails} -body {
    kadrix::trim::fit_correction [linsert [bent_points -2.9e-3] 3 {35 abc}] 0 70
} -returnCodes error -result {model point '35 abc' is not a temperature and a positive ratio}

test trim-fit-two-points {the insertions alone fail} -body {
    kadrix::trim::fit_correction {{0 0.4} {70 0.68}} 0 70
} -returnCodes error -result {no model point lies away from the insertions}

# Read temperatures from the words

test trim-temperature-insertions {the insertion codes read 0 and 70 C with the correction} -body {
    set result [trim_case trim_good.txt 4096 -2.9e-3]
    list [format %.3f [kadrix::trim::temperature $result 1600 4096 -2.9e-3]] \
        [format %.3f [kadrix::trim::temperature $result 2240 4096 -2.9e-3]]
} -result {0.000 70.000}

test trim-temperature-middle {code 1920 reads 35 C on the line and 37.45 C with -2e-3} -body {
    set result [trim_case trim_good.txt]
    list [format %.3f [kadrix::trim::temperature $result 1920 4096 0.0]] \
        [format %.3f [kadrix::trim::temperature $result 1920 4096 -2e-3]]
} -result {35.000 37.450}

test trim-temperature-ncount {the same ratio at Ncount 64 reads the same temperature} -body {
    set result [trim_case trim_good.txt]
    format %.3f [kadrix::trim::temperature $result 30 64 0.0]
} -result 35.000

test trim-temperature-real {a real-valued model ratio code reads between its neighbours} -body {
    set result [trim_case trim_good.txt]
    format %.4f [kadrix::trim::temperature $result 1920.5 4096 0.0]
} -result 35.0547

test trim-temperature-garbled {a garbled ratio code fails} -body {
    kadrix::trim::temperature [trim_case trim_good.txt] 19x0 4096 0.0
} -returnCodes error -result {the conversion has ratio code '19x0', not a number}

test trim-temperature-negative {a negative ratio code fails} -body {
    kadrix::trim::temperature [trim_case trim_good.txt] -5 4096 0.0
} -returnCodes error -match glob -result {the conversion has ratio code -5.0,*}

test trim-temperature-zero {a ratio code of 0 fails} -body {
    kadrix::trim::temperature [trim_case trim_good.txt] 0 4096 0.0
} -returnCodes error -match glob -result {the conversion has ratio code 0.0, so the sensor ring did not count}

test trim-temperature-ncount-low {an Ncount below the logic's 64 fails} -body {
    kadrix::trim::temperature [trim_case trim_good.txt] 20 63 0.0
} -returnCodes error -result {Ncount 63 lies outside 64 to 65535}

test trim-temperature-no-slope {words without a slope fail} -body {
    kadrix::trim::temperature {offset -11200 insertions {0 70}} 1920 4096 0.0
} -returnCodes error -match glob -result {trim words * hold no slope}

test trim-temperature-garbled-word {a garbled offset word fails} -body {
    kadrix::trim::temperature {offset -0x10 slope 28672 insertions {0 70}} 1920 4096 0.0
} -returnCodes error -result {offset word '-0x10' is not a 17-bit signed word}

# Write and read the correction file

test trim-correction-round-trip {a written correction reads back with its header} -body {
    set handle [file tempfile path kadrix_trim_correction.tcl]
    close $handle
    kadrix::trim::write_correction -2.875e-3 $path "trim.test"
    set reader [open $path r]
    set first [gets $reader]
    close $reader
    set value [kadrix::trim::load_correction $path]
    file delete $path
    list $first $value
} -result {{# Generated by trim.test from the typical model. Do not edit.} -0.002875}

test trim-correction-default {compute without c2 reads the committed file} -body {
    set handle [file tempfile path kadrix_trim_correction.tcl]
    close $handle
    kadrix::trim::write_correction -1.25e-3 $path "trim.test"
    set saved $kadrix::trim::correction_file
    set kadrix::trim::correction_file $path
    set result [kadrix::trim::compute [kadrix::trim::read_readings [file join $cases trim_good.txt]] 4096]
    set kadrix::trim::correction_file $saved
    file delete $path
    dict get $result correction
} -result -0.00125

test trim-correction-missing {compute without c2 and without the committed file fails} -body {
    set saved $kadrix::trim::correction_file
    set kadrix::trim::correction_file [file join $cases trim_no_correction.tcl]
    set code [catch {kadrix::trim::compute [kadrix::trim::read_readings [file join $cases trim_good.txt]] 4096} message]
    set kadrix::trim::correction_file $saved
    list $code [string match "no second-order correction at *trim_no_correction.tcl*" $message]
} -result {1 1}

test trim-correction-garbled {a garbled correction file fails} -body {
    kadrix::trim::load_correction [file join $cases trim_correction_garbled.tcl]
} -returnCodes error -match glob -result {line 2 of *trim_correction_garbled.tcl sets the correction to '-2.9e-3x', not a number}

test trim-correction-empty {a correction file without the setting fails} -body {
    kadrix::trim::load_correction [file join $cases trim_correction_empty.tcl]
} -returnCodes error -match glob -result {*trim_correction_empty.tcl sets no second-order correction}

test trim-correction-not-number {writing a correction that is not a number fails} -body {
    kadrix::trim::write_correction nan [file join [temporaryDirectory] unused.tcl] "trim.test"
} -returnCodes error -result {second-order correction 'nan' is not a number}

# Run the command line

test trim-command-words {the command prints the kept code, both words and the ratio codes} -body {
    set text [exec tclsh $trim_script [file join $cases trim_good.txt] 4096 0]
    list [regexp -line {^kept code\s+3\s+0x3\s} $text] \
        [regexp -line {^offset word\s+-11200\s+0x1D440\s+-175.0000 C$} $text] \
        [regexp -line {^slope word\s+28672\s+0x07000\s+448.0000 C} $text] \
        [regexp -line {^0 C\s+1600$} $text] \
        [regexp -line {^70 C\s+2240$} $text]
} -result {1 1 1 1 1}

test trim-command-rejected {a rejected reading exits 1 with its message} -body {
    set code [catch {exec tclsh $trim_script [file join $cases trim_ratio_zero.txt] 4096 0} message options]
    list $code [lindex [dict get $options -errorcode] 2] \
        [string match "*trim rejected: the reading at 0 C, code 5 has ratio code 0*" $message]
} -result {1 1 1}

test trim-command-usage {the command without Ncount exits 2} -body {
    set code [catch {exec tclsh $trim_script [file join $cases trim_good.txt]} message options]
    list $code [lindex [dict get $options -errorcode] 2]
} -result {1 2}

cleanupTests
