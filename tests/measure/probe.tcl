# complex numbers as {re im}, kept apart from the package so that the cases do not lean on the code under test

proc complex_add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc complex_subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {double($br * $br + $bi * $bi)}]
    list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]
}

proc complex_negate {a} {
    complex_subtract {0.0 0.0} $a
}

proc complex_db {a} {
    expr {20.0 * log10(hypot([lindex $a 0], [lindex $a 1]))}
}

proc complex_deg {a} {
    set deg [expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1.0)}]
    expr {$deg <= -180.0 ? $deg + 360.0 : $deg}
}

# first-order parts

proc one_pole {f corner} {
    complex_divide {1.0 0.0} [complex_add {1.0 0.0} [list 0.0 [expr {double($f) / $corner}]]]
}

# resistance shunted by a capacitance, as its corner frequency
proc rc_impedance {f ohm corner} {
    complex_multiply [list $ohm 0.0] [one_pole $f $corner]
}

proc capacitor_admittance {f farad} {
    list 0.0 [expr {2.0 * acos(-1.0) * $f * $farad}]
}

# gain over poles
proc pole_gain {f gain poles} {
    set value [list [expr {double($gain)}] 0.0]
    foreach pole $poles {
        set value [complex_multiply $value [one_pole $f $pole]]
    }
    return $value
}

# the break point as a two-port seen from x and y, currents flowing into the circuit
#   i(x) = y11 v(x) + y12 v(y)    i(y) = y21 v(x) + y22 v(y)
# returns vxa, vya and irb of the two injections
proc injections {y11 y12 y21 y22} {
    set p [complex_add $y11 $y21]
    set q [complex_add $y12 $y22]
    set sum [complex_add $p $q]

    # voltage injection, v(y) - v(x) = 1 and no net current into the circuit
    set vya [complex_divide $p $sum]
    set vxa [complex_negate [complex_divide $q $sum]]

    # current injection, x and y joined and 1 A into them
    set irb [complex_divide [complex_add $y21 $y22] $sum]
    list $vxa $vya $irb
}

# amplifier of loop gain a (A times the divider) behind zo, driving a feedback network of input impedance zi
proc amplifier_two_port {a zo zi} {
    set go [complex_divide {1.0 0.0} $zo]
    list $go [complex_multiply $a $go] {0.0 0.0} [complex_divide {1.0 0.0} $zi]
}

# amplifier of gain a behind zo, its input u in a divider gf from y and gg to ground, and a reverse
# admittance yr from x to u, with u eliminated
proc reverse_two_port {a zo gf gg yr} {
    set go [complex_divide {1.0 0.0} $zo]
    set node [complex_add [complex_add $gf $gg] $yr]
    set from_y [complex_divide $gf $node]
    set from_x [complex_divide $yr $node]
    set drive [complex_subtract [complex_multiply $a $go] $yr]
    list [complex_add [complex_add $go $yr] [complex_multiply $drive $from_x]] \
        [complex_multiply $drive $from_y] \
        [complex_negate [complex_multiply $gf $from_x]] \
        [complex_subtract $gf [complex_multiply $gf $from_y]]
}

# its loop gain at the break, a gf / (a yr + gf gg zo + gf + gg yr zo + gg + yr)
proc reverse_loop {a zo gf gg yr} {
    set sum [complex_add [complex_multiply $a $yr] [complex_multiply [complex_multiply $gf $gg] $zo]]
    set sum [complex_add [complex_add $sum $gf] [complex_multiply [complex_multiply $gg $yr] $zo]]
    set sum [complex_add [complex_add $sum $gg] $yr]
    complex_divide [complex_multiply $a $gf] $sum
}

# return ratio of that loop, a zi / (zi + zo)
proc amplifier_loop {a zo zi} {
    complex_divide [complex_multiply $a $zi] [complex_add $zi $zo]
}

# loop gain a that gives the return ratio t behind zo and zi
proc amplifier_gain {t zo zi} {
    complex_multiply $t [complex_divide [complex_add $zi $zo] $zi]
}
