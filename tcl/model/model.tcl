package require Tcl 8.6
package require math::linearalgebra
package require math::complexnumbers

namespace eval ::wimqfg::model {
    namespace path ::math::complexnumbers
    namespace export read_figures require_figures open_loop fit_pole fit_noise noise_rms \
        with_overrides parameter_lines gain_db_of
}

proc ::wimqfg::model::Number {value what} {
    if {![string is double -strict $value] || [regexp {[^-+.0-9eE]} $value]} {
        error "$what is not a number: \"$value\""
    }
    return $value
}

# figures

# every "name = number" line of an ngspice log, as print and meas write them
proc ::wimqfg::model::read_figures {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such readable file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp {^\s*([a-z][a-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        Number $value "$path line $number: $name"
        if {[dict exists $figures $name]} {
            error "$path line $number: $name is printed twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

proc ::wimqfg::model::require_figures {figures names what} {
    set missing {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            lappend missing $name
        }
    }
    if {[llength $missing]} {
        error "$what printed no [join $missing {, }]"
    }
}

# open-loop gains

# gains from the A and B inputs out of two runs, one driving each side, where vo = Aa va - Ab vb;
# each argument is a list of complex values {re im}, one for each frequency
proc ::wimqfg::model::open_loop {va1 vb1 vo1 va2 vb2 vo2} {
    set count [llength $va1]
    foreach name {vb1 vo1 va2 vb2 vo2} {
        if {[llength [set $name]] != $count} {
            error "$name has [llength [set $name]] points and va1 has $count"
        }
    }
    if {!$count} {
        error "no points"
    }
    set gains {}
    foreach a1 $va1 b1 $vb1 o1 $vo1 a2 $va2 b2 $vb2 o2 $vo2 {
        foreach value [list $a1 $b1 $o1 $a2 $b2 $o2] {
            if {[llength $value] != 2} {
                error "\"$value\" is not a real and an imaginary part"
            }
            Number [lindex $value 0] "real part"
            Number [lindex $value 1] "imaginary part"
        }
        set det [- [* $b1 $a2] [* $a1 $b2]]
        if {[mod $det] == 0.0} {
            error "the two runs drive the sides alike, so the gains cannot be told apart"
        }
        set aa [/ [- [* $b1 $o2] [* $o1 $b2]] $det]
        set ab [/ [- [* $a1 $o2] [* $o1 $a2]] $det]
        lappend gains [list $aa $ab]
    }
    return $gains
}

# one-pole fit A0 / (1 + j f / fp) over f1 to f2, linear in 1/A = 1/A0 + j f / (A0 fp)
proc ::wimqfg::model::fit_pole {f gains f1 f2} {
    if {[llength $f] != [llength $gains]} {
        error "[llength $f] frequencies and [llength $gains] gains"
    }
    set real_sum 0.0
    set count 0
    set cross 0.0
    set square 0.0
    foreach frequency $f gain $gains {
        Number $frequency frequency
        if {$frequency < $f1 || $frequency > $f2} {
            continue
        }
        if {[mod $gain] == 0.0} {
            error "gain is zero at $frequency Hz"
        }
        set inverse [/ {1.0 0.0} $gain]
        set real_sum [expr {$real_sum + [real $inverse]}]
        set cross [expr {$cross + $frequency * [imag $inverse]}]
        set square [expr {$square + $frequency * $frequency}]
        incr count
    }
    if {$count < 3} {
        error "$count points between $f1 and $f2 Hz, fewer than three"
    }
    set c0 [expr {$real_sum / $count}]
    set c1 [expr {$cross / $square}]
    if {$c0 <= 0.0 || $c1 <= 0.0} {
        error "the gain between $f1 and $f2 Hz does not fall like one pole (1/A0 $c0, 1/GBW $c1)"
    }
    dict create gain [expr {1.0 / $c0}] pole [expr {$c0 / $c1}]
}

# noise

# density V/sqrt(Hz) fitted as white + flicker / f + leakage / f^2 in V^2/Hz over f1 to f2, each point weighted by
# its own level; a term that the fit makes negative is held at zero and the others are fitted again
proc ::wimqfg::model::fit_noise {f density f1 f2} {
    if {[llength $f] != [llength $density]} {
        error "[llength $f] frequencies and [llength $density] densities"
    }
    set points {}
    foreach frequency $f value $density {
        Number $frequency frequency
        Number $value density
        if {$frequency < $f1 || $frequency > $f2} {
            continue
        }
        if {$frequency <= 0.0 || $value <= 0.0} {
            error "density $value at $frequency Hz is not positive"
        }
        lappend points $frequency [expr {$value * $value}]
    }
    if {[llength $points] < 8} {
        error "[expr {[llength $points] / 2}] points between $f1 and $f2 Hz, fewer than four"
    }

    set terms {white 0 flicker 1 leakage 2}
    while 1 {
        set rows {}
        set ones {}
        foreach {frequency power} $points {
            lappend rows [lmap {name exponent} $terms {expr {1.0 / ($power * $frequency ** $exponent)}}]
            lappend ones 1.0
        }
        set solution [::math::linearalgebra::leastSquaresSVD $rows $ones]
        set lowest [::tcl::mathfunc::min {*}$solution]
        if {$lowest >= 0.0} {
            break
        }
        set index [lsearch -exact $solution $lowest]
        set terms [lreplace $terms [expr {2 * $index}] [expr {2 * $index + 1}]]
        if {![llength $terms]} {
            error "no term of the fit stays positive"
        }
    }
    set fit [dict create white 0.0 flicker 0.0 leakage 0.0]
    foreach {name exponent} $terms value $solution {
        dict set fit $name $value
    }
    if {[dict get $fit flicker] + [dict get $fit leakage] <= 0.0} {
        error "the density does not fall with frequency between $f1 and $f2 Hz"
    }
    return $fit
}

proc ::wimqfg::model::noise_rms {fit f1 f2} {
    dict with fit {
        expr {sqrt($white * ($f2 - $f1) + $flicker * log(double($f2) / $f1) + $leakage * (1.0 / $f1 - 1.0 / $f2))}
    }
}

# decks and parameter files

# deck text with .param overrides placed ahead of its control section, where they replace the deck's own
proc ::wimqfg::model::with_overrides {text overrides} {
    if {![llength $overrides]} {
        return $text
    }
    set at [string first "\n.control" $text]
    if {$at < 0} {
        error "deck has no .control section"
    }
    set lines {}
    dict for {name value} $overrides {
        Number $value $name
        lappend lines ".param $name=$value"
    }
    string cat [string range $text 0 $at] [join $lines \n] [string range $text $at end]
}

# one ".NAME(value)," a line, for the parameter list of the model's instance
proc ::wimqfg::model::parameter_lines {parameters} {
    set lines {}
    dict for {name value} $parameters {
        if {![regexp {^[A-Z][A-Z0-9_]*$} $name]} {
            error "\"$name\" is not a parameter name"
        }
        Number $value $name
        lappend lines [format ".%s(%.9g)," $name $value]
    }
    join $lines \n
}

# gain in dB of a sine through a record, from sine fits of input and output over its window
proc ::wimqfg::model::gain_db_of {time input output frequency t1 t2} {
    set in [::wimqfg::measure::sine_fit $time $input $frequency $t1 $t2]
    set out [::wimqfg::measure::sine_fit $time $output $frequency $t1 $t2]
    if {[dict get $in amplitude] <= 0.0} {
        error "the input holds no sine at $frequency Hz"
    }
    if {[dict get $out amplitude] <= 0.0} {
        error "the output holds no sine at $frequency Hz"
    }
    expr {20.0 * log10([dict get $out amplitude] / [dict get $in amplitude])}
}

package provide wimqfg::model 1.0
