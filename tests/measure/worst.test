source [file join [file dirname [file normalize [info script]]] common.tcl]

test worst-1.1 {minimum by default, in the middle} -body {
    worst {3.0 1.0 2.0}
} -result {value 1.0 index 1}

test worst-1.2 {minimum first} -body {
    worst {1.0 3.0 2.0} min
} -result {value 1.0 index 0}

test worst-1.3 {minimum last} -body {
    worst {2.0 3.0 1.0} min
} -result {value 1.0 index 2}

test worst-1.4 {maximum last} -body {
    worst {1.0 2.0 3.0} max
} -result {value 3.0 index 2}

test worst-1.5 {maximum first} -body {
    worst {3.0 2.0 1.0} max
} -result {value 3.0 index 0}

test worst-1.6 {negative values} -body {
    list [worst {-66.5 -70.2 -68.0}] [worst {-66.5 -70.2 -68.0} max]
} -result {{value -70.2 index 1} {value -66.5 index 0}}

test worst-1.7 {a tie keeps the first} -body {
    list [worst {2.0 1.0 1.0}] [worst {3.0 1.0 3.0} max]
} -result {{value 1.0 index 1} {value 3.0 index 0}}

test worst-1.8 {a single value} -body {
    worst {67.1} max
} -result {value 67.1 index 0}

test worst-2.1 {empty list} -body {
    worst {}
} -returnCodes error -result {no values to pick from}

test worst-2.2 {unknown mode} -body {
    worst {1 2} worst
} -returnCodes error -result {mode must be min or max, not "worst"}

test worst-2.3 {non-numeric value} -body {
    worst {1 nan 2}
} -returnCodes error -result {value is not a number: "nan"}

cleanupTests
