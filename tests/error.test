# Temperature error tests
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts kadrix_error.tcl]

# Model a part whose code 3 is flat and whose ratio is (400 + 2*T)/1024
proc synthetic_model {temperatures codes} {
    set model [dict create]
    foreach temperature $temperatures {
        foreach code $codes {
            set f_ref [expr {1e5 * (1 + 0.1 * $code) * (1 + (3 - $code) * 1e-3 * $temperature)}]
            set ratio [expr {(400.0 + 2.0 * $temperature) / 1024.0}]
            dict set model [list $temperature $code] [list $f_ref [expr {$f_ref * $ratio}]]
        }
    }
    return $model
}
# Compare within the rounding of the trim words, 0.015 C
proc near {value expected} {
    expr {abs($value - $expected) <= 0.015}
}
set rating {0 5 10 15 20 25 30 35 40 45 50 55 60 65 70}

test error-exact {a straight ratio on whole codes reads back with no error} -body {
    set result [kadrix::rated_error [synthetic_model {0 70} {0 1 2 3 4 5 6 7}] [synthetic_model $rating 3] {0 70} 1024 {0} 0.0]
    list [dict get $result code] [format %.4f [dict get $result worst]] [format %.4f [dict get $result exact]]
} -result {3 0.0000 0.0000}

test error-counts {one count off at both insertions and the reading gives 140/138 - 1 of the span} -body {
    set result [kadrix::rated_error [synthetic_model {0 70} {0 1 2 3 4 5 6 7}] [synthetic_model $rating 3] {0 70} 1024 {-1 0 1} 0.0]
    lassign [dict get $result worst_at] temperature cold hot shift
    list [near [expr {abs([dict get $result worst])}] [expr {140.0 / 138.0 * 70 - 70}]] \
        [expr {$temperature == 0 || $temperature == 70}] [expr {$cold == 1 && $hot == -1}]
} -result {1 1 1}

test error-ncount {twice the Ncount halves the worst error} -body {
    set result [kadrix::rated_error [synthetic_model {0 70} {0 1 2 3 4 5 6 7}] [synthetic_model $rating 3] {0 70} 2048 {-1 0 1} 0.0]
    near [expr {abs([dict get $result worst])}] [expr {280.0 / 278.0 * 70 - 70}]
} -result 1

test error-order {the hot insertion first gives the same worst} -body {
    set result [kadrix::rated_error [synthetic_model {0 70} {0 1 2 3 4 5 6 7}] [synthetic_model $rating 3] {70 0} 1024 {1 0 -1} 0.0]
    near [expr {abs([dict get $result worst])}] [expr {140.0 / 138.0 * 70 - 70}]
} -result 1

test error-correction {a second-order term moves the exact error away from the insertions} -body {
    set result [kadrix::rated_error [synthetic_model {0 70} {0 1 2 3 4 5 6 7}] [synthetic_model $rating 3] {0 70} 1024 {0} -1e-3]
    format %.4f [dict get $result exact]
} -result 1.2250

test error-missing {a missing model reading fails} -body {
    set model [synthetic_model {0 70} {0 1 2 3 4 5 6 7}]
    dict unset model {70 5}
    kadrix::rated_error $model [synthetic_model $rating 3] {0 70} 1024 {0} 0.0
} -returnCodes error -result {no model reading at 70 C, code 5}

test error-garbled {a model reading that is not a frequency fails} -body {
    set model [synthetic_model {0 70} {0 1 2 3 4 5 6 7}]
    dict set model {0 2} {1e5 -3e4}
    kadrix::rated_error $model [synthetic_model $rating 3] {0 70} 1024 {0} 0.0
} -returnCodes error -result {model reading '1e5 -3e4' holds no two positive frequencies}

test error-no-range {a rating at another code than the kept one fails} -body {
    kadrix::rated_error [synthetic_model {0 70} {0 1 2 3 4 5 6 7}] [synthetic_model $rating 4] {0 70} 1024 {0} 0.0
} -returnCodes error -result {the rating holds 0 temperatures at the kept code 3}

cleanupTests
