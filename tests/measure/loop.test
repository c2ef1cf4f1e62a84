source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join [file dirname [file normalize [info script]]] probe.tcl]

set relative 1e-6

proc polar {db deg} {
    set magnitude [expr {10.0 ** ($db / 20.0)}]
    set angle [expr {$deg * acos(-1.0) / 180.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# largest error of a loop gain {db deg} relative to the expected complex value
proc worst_miss {expected actual} {
    set worst 0.0
    foreach want_db [lindex $expected 0] want_deg [lindex $expected 1] \
            got_db [lindex $actual 0] got_deg [lindex $actual 1] {
        set want [polar $want_db $want_deg]
        set miss [complex_subtract [polar $got_db $got_deg] $want]
        set worst [expr {max($worst, hypot([lindex $miss 0], [lindex $miss 1])
            / hypot([lindex $want 0], [lindex $want 1]))}]
    }
    return $worst
}

proc near_loop {expected actual} {
    if {[llength $actual] != 2 || [llength [lindex $actual 0]] != [llength [lindex $expected 0]]} {
        return 0
    }
    expr {[worst_miss $expected $actual] <= $::relative}
}
customMatch loop near_loop

# two-pole amplifier, 80 dB with poles at 10 Hz and 20 kHz, behind a divider of 0.1
proc amplifier {f} {
    complex_multiply [pole_gain $f 1e4 {10.0 20e3}] {0.1 0.0}
}

# probe data and expected loop gain of the amplifier behind zo driving zi, both resistance
# and shunt capacitance given as ohm and corner frequency
proc model {f zo zi} {
    set probe {}
    set loop {}
    foreach x $f {
        set a [amplifier $x]
        set output [rc_impedance $x {*}$zo]
        set input [rc_impedance $x {*}$zi]
        lappend probe [injections {*}[amplifier_two_port $a $output $input]]
        lappend loop [amplifier_loop $a $output $input]
    }
    dict create \
        vxa [lmap row $probe {lindex $row 0}] \
        vya [lmap row $probe {lindex $row 1}] \
        irb [lmap row $probe {lindex $row 2}] \
        db [lmap value $loop {complex_db $value}] \
        deg [lmap value $loop {complex_deg $value}]
}

proc recovered {f data} {
    dict with data {}
    tian_loop $f $vxa $vya $irb
}

proc expected {data} {
    list [dict get $data db] [dict get $data deg]
}

proc margin_values {margin} {
    list [dict get $margin fc] [dict get $margin pm]
}

# loop gain of the amplifier alone at f, for the exact crossing
proc loop_db_of {zo zi f} {
    complex_db [amplifier_loop [amplifier $f] [rc_impedance $f {*}$zo] [rc_impedance $f {*}$zi]]
}

proc loop_deg_of {zo zi f} {
    complex_deg [amplifier_loop [amplifier $f] [rc_impedance $f {*}$zo] [rc_impedance $f {*}$zi]]
}

set frequency [log_grid 1.0 1e7 40]

# 20 kOhm to 50 kHz at the output, 100 kOhm to 2 kHz into the feedback network
set moderate_zo {20e3 50e3}
set moderate_zi {100e3 2e3}
set moderate [model $frequency $moderate_zo $moderate_zi]

# output impedance five times the load
set heavy_zo {500e3 50e3}
set heavy_zi {100e3 2e3}
set heavy [model $frequency $heavy_zo $heavy_zi]

# the same amplifier with 2 pF from its output back to its input, which sits in a 90 k and 10 k divider
# loaded by 10 pF
proc reverse_model {f} {
    set probe {}
    set loop {}
    set unilateral {}
    foreach x $f {
        set gain [pole_gain $x 1e4 {10.0 20e3}]
        set zo [rc_impedance $x {*}$::moderate_zo]
        set gf [list [expr {1.0 / 90e3}] 0.0]
        set gg [complex_add [list [expr {1.0 / 10e3}] 0.0] [capacitor_admittance $x 10e-12]]
        set yr [capacitor_admittance $x 2e-12]
        lappend probe [injections {*}[reverse_two_port $gain $zo $gf $gg $yr]]
        lappend loop [reverse_loop $gain $zo $gf $gg $yr]
        lappend unilateral [reverse_loop $gain $zo $gf $gg {0.0 0.0}]
    }
    dict create \
        vxa [lmap row $probe {lindex $row 0}] \
        vya [lmap row $probe {lindex $row 1}] \
        irb [lmap row $probe {lindex $row 2}] \
        db [lmap value $loop {complex_db $value}] \
        deg [lmap value $loop {complex_deg $value}] \
        unilateral [list [lmap value $unilateral {complex_db $value}] \
            [lmap value $unilateral {complex_deg $value}]]
}
set reverse [reverse_model $frequency]

# recovery

test tian-1.1 {loop gain behind non-ideal output and input impedances} -body {
    recovered $frequency $moderate
} -match loop -result [expected $moderate]

test tian-1.2 {phase margin as from the exact loop gain on the same grid} -body {
    margin_values [phase_margin $frequency {*}[recovered $frequency $moderate]]
} -match near -result [margin_values [phase_margin $frequency {*}[expected $moderate]]]

test tian-1.3 {phase margin at the exact crossing, within the grid interpolation} -setup {
    set saved $relative
    set relative 1e-3
} -body {
    margin_values [phase_margin $frequency {*}[recovered $frequency $moderate]]
} -cleanup {
    set relative $saved
} -match near -result [apply {{zo zi} {
    set fc [bisect [list loop_db_of $zo $zi] 1e3 1e5]
    list $fc [expr {180.0 + [loop_deg_of $zo $zi $fc]}]
}} $moderate_zo $moderate_zi]

test tian-1.4 {reverse path through the amplifier} -body {
    recovered $frequency $reverse
} -match loop -result [expected $reverse]

test tian-1.5 {phase margin with the reverse path} -body {
    margin_values [phase_margin $frequency {*}[recovered $frequency $reverse]]
} -match near -result [margin_values [phase_margin $frequency {*}[expected $reverse]]]

test tian-1.6 {the reverse path moves the loop gain by more than 10 %} -body {
    expr {[worst_miss [dict get $reverse unilateral] [expected $reverse]] > 0.1}
} -result 1

test tian-1.7 {non-reciprocal two-port with reverse transmission} -body {
    set probe {}
    set loop {}
    foreach f $frequency {
        set y11 [complex_add {2e-5 0.0} [capacitor_admittance $f 5e-12]]
        set y12 [complex_subtract [complex_multiply [pole_gain $f 2e-2 {30.0 5e4}] {1.0 0.0}] \
            [capacitor_admittance $f 1e-12]]
        set y21 [complex_add {-1e-6 0.0} [complex_negate [capacitor_admittance $f 0.5e-12]]]
        set y22 [complex_add {1e-5 0.0} [capacitor_admittance $f 20e-12]]
        lappend probe [injections $y11 $y12 $y21 $y22]
        # return ratio of the non-reciprocal part with x and y joined
        lappend loop [complex_divide [complex_subtract $y12 $y21] \
            [complex_add [complex_add $y11 $y22] [complex_multiply {2.0 0.0} $y21]]]
    }
    set result [tian_loop $frequency [lmap row $probe {lindex $row 0}] \
        [lmap row $probe {lindex $row 1}] [lmap row $probe {lindex $row 2}]]
    expr {[worst_miss [list [lmap value $loop {complex_db $value}] [lmap value $loop {complex_deg $value}]] \
        $result] < $relative}
} -result 1

test tian-1.8 {output impedance five times the load} -body {
    recovered $frequency $heavy
} -match loop -result [expected $heavy]

test tian-1.9 {phase margin with the heavy load} -body {
    margin_values [phase_margin $frequency {*}[recovered $frequency $heavy]]
} -match near -result [margin_values [phase_margin $frequency {*}[expected $heavy]]]

# what a wrong combination would give

test tian-1.10 {the voltage injection alone misses the margin by more than 30 degrees} -body {
    set naive [lmap x [dict get $moderate vxa] y [dict get $moderate vya] {
        complex_negate [complex_divide $x $y]
    }]
    set margin [phase_margin $frequency [lmap value $naive {complex_db $value}] \
        [lmap value $naive {complex_deg $value}]]
    expr {abs([dict get $margin pm] - [dict get [phase_margin $frequency {*}[expected $moderate]] pm]) > 30.0}
} -result 1

test tian-1.11 {with the heavy load the voltage injection alone never crosses 0 dB} -body {
    set naive [lmap x [dict get $heavy vxa] y [dict get $heavy vya] {
        complex_negate [complex_divide $x $y]
    }]
    phase_margin $frequency [lmap value $naive {complex_db $value}] [lmap value $naive {complex_deg $value}]
} -returnCodes error -result {loop gain never falls through 0 dB inside the data}

test tian-1.12 {a reversed current probe is caught} -body {
    set data $moderate
    dict set data irb [lmap value [dict get $data irb] {complex_negate $value}]
    expr {[worst_miss [expected $moderate] [recovered $frequency $data]] > 0.1}
} -result 1

test tian-1.13 {a reversed voltage probe is caught} -body {
    set data $moderate
    dict set data vxa [lmap value [dict get $data vxa] {complex_negate $value}]
    expr {[worst_miss [expected $moderate] [recovered $frequency $data]] > 0.1}
} -result 1

test tian-1.14 {a reversed current probe moves the margin by more than 30 degrees} -body {
    set data $moderate
    dict set data irb [lmap value [dict get $data irb] {complex_negate $value}]
    set margin [phase_margin $frequency {*}[recovered $frequency $data]]
    expr {abs([dict get $margin pm] - [dict get [phase_margin $frequency {*}[expected $moderate]] pm]) > 30.0}
} -result 1

test tian-1.15 {a loop gain of -1 has its phase given as 180 degrees, whatever the sign of zero} -body {
    tian_loop {1 2} {{1.0 0.0} {1.0 -0.0}} {{1.0 0.0} {1.0 0.0}} {{0.5 0.0} {0.5 -0.0}}
} -result {{0.0 0.0} {180.0 180.0}}

# refused data

test tian-2.1 {probe data with fewer points than frequency} -body {
    tian_loop {1 10 100} {{1 0} {1 0} {1 0}} {{1 0} {1 0}} {{1 0} {1 0} {1 0}}
} -returnCodes error -result {frequency has 3 points and vya has 2}

test tian-2.2 {a real number where a complex one belongs} -body {
    tian_loop {1 10} {{1 0} 1} {{1 0} {1 0}} {{1 0} {1 0}}
} -returnCodes error -result {vxa holds "1" where a real and an imaginary part belong}

test tian-2.3 {nan in the current injection} -body {
    tian_loop {1 10} {{1 0} {1 0}} {{1 0} {1 0}} {{1 0} {nan 0}}
} -returnCodes error -result {irb is not a number: "nan"}

test tian-2.4 {no current into the feedback side} -body {
    tian_loop {1 10} {{-2 0} {-2 0}} {{1 0} {1 0}} {{0.5 0} {0 0}}
} -returnCodes error -result {irb of the current injection is zero at 10 Hz}

test tian-2.5 {no voltage on the feedback side} -body {
    tian_loop {1 10} {{-1 0} {-1 0}} {{0 0} {1 0}} {{0.5 0} {0.5 0}}
} -returnCodes error -result {V(y) of the voltage injection is zero at 1 Hz}

test tian-2.6 {injections that cancel} -body {
    tian_loop {1 10} {{-2 0} {3 0}} {{1 0} {1 0}} {{0.5 0} {0.5 0}}
} -returnCodes error -result {Tv + Ti is -2 at 10 Hz, so the loop gain is undefined there}

test tian-2.7 {no loop gain at all} -body {
    tian_loop {1 10} {{-2 0} {-1 0}} {{1 0} {1 0}} {{0.5 0} {0.5 0}}
} -returnCodes error -result {loop gain is zero at 10 Hz}

test tian-2.8 {frequency that does not increase} -body {
    tian_loop {1 10 10} {{1 0} {1 0} {1 0}} {{1 0} {1 0} {1 0}} {{1 0} {1 0} {1 0}}
} -returnCodes error -result {frequency does not increase at 10}

test tian-2.9 {zero frequency} -body {
    tian_loop {0 10} {{1 0} {1 0}} {{1 0} {1 0}} {{1 0} {1 0}}
} -returnCodes error -result {frequency holds 0, which is not positive}

cleanupTests
