package require Tcl 8.6
package require math::interpolate
package require math::linearalgebra
package require math::complexnumbers

namespace eval ::wimqfg::measure {
    namespace path ::math::complexnumbers
    namespace export read_table column signoff_dir figure crossing settle_time \
        phase_margin worst require_dc_op read_print noise_devices tian_loop sine_fit step \
        pd_release
}

# checks

proc ::wimqfg::measure::IsNumber {text} {
    # string is double also takes nan, inf and hex, which never stand in a data file
    expr {[string is double -strict $text] && ![regexp {[^-+.0-9eE]} $text]}
}

proc ::wimqfg::measure::Number {value what} {
    if {![IsNumber $value]} {
        error "$what is not a number: \"$value\""
    }
    return $value
}

proc ::wimqfg::measure::Series {x y xname yname} {
    if {[llength $x] != [llength $y]} {
        error "$xname has [llength $x] points and $yname has [llength $y]"
    }
    if {[llength $x] < 2} {
        error "$xname has fewer than two points"
    }
    set previous {}
    foreach a $x b $y {
        Number $a $xname
        Number $b $yname
        if {$previous ne {} && $a <= $previous} {
            error "$xname does not increase at $a"
        }
        set previous $a
    }
}

proc ::wimqfg::measure::Positive {values what} {
    foreach value $values {
        if {$value <= 0} {
            error "$what holds $value, which is not positive"
        }
    }
}

# angle in degrees, above -180 and up to 180
proc ::wimqfg::measure::Degrees {radians} {
    set degrees [expr {$radians * 180.0 / acos(-1.0)}]
    expr {$degrees <= -180.0 ? $degrees + 360.0 : $degrees}
}

# data files

proc ::wimqfg::measure::ReadText {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path: no such readable file"
    }
    set channel [open $path r]
    try {
        read $channel
    } finally {
        close $channel
    }
}

proc ::wimqfg::measure::read_table {path {required {}}} {
    set text [ReadText $path]

    set names {}
    set rows 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }

        if {![llength $names]} {
            foreach field $fields {
                set name [string tolower $field]
                if {[IsNumber $field]} {
                    error "$path line $number: header holds a number ($field) where a column name belongs"
                }
                if {$name in $names} {
                    error "$path line $number: column $name is named twice"
                }
                lappend names $name
            }
            set width [llength $names]
            continue
        }

        if {[llength $fields] != $width} {
            error "$path line $number: [llength $fields] values for $width columns"
        }
        set column 0
        foreach field $fields {
            if {![IsNumber $field]} {
                error "$path line $number: \"$field\" in column [lindex $names $column] is not a number"
            }
            lappend values($column) [expr {double($field)}]
            incr column
        }
        set scale [lindex $fields 0]
        if {$rows && $scale <= $previous} {
            error "$path line $number: [lindex $names 0] $scale does not increase from $previous"
        }
        set previous $scale
        incr rows
    }

    if {![llength $names]} {
        error "$path is empty"
    }
    if {$rows < 2} {
        error "$path holds $rows data rows, fewer than two"
    }

    set table [dict create]
    set column 0
    foreach name $names {
        dict set table $name $values($column)
        incr column
    }
    foreach name $required {
        if {![dict exists $table [string tolower $name]]} {
            error "$path has no column $name (columns: [join $names { }])"
        }
    }
    return $table
}

proc ::wimqfg::measure::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "no column $name (columns: [join [dict keys $table] { }])"
    }
    dict get $table $key
}

proc ::wimqfg::measure::read_print {path} {
    set text [ReadText $path]

    set pairs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        # a name can hold spaces, so only the last " = " separates it from the value
        set split [string last " = " $line]
        if {$split < 0} {
            error "$path line $number: \"$line\" is not a name = value line"
        }
        set name [string tolower [string trim [string range $line 0 $split-1]]]
        set value [string trim [string range $line $split+3 end]]
        if {$name eq {}} {
            error "$path line $number: value without a name"
        }
        if {![IsNumber $value]} {
            error "$path line $number: value of $name is not a number: \"$value\""
        }
        lappend pairs $name [expr {double($value)}]
    }
    if {![llength $pairs]} {
        error "$path is empty"
    }
    return $pairs
}

# post script support

proc ::wimqfg::measure::signoff_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq {}} {
        error "SIGNOFF_DIR is not set"
    }
    set folder $::env(SIGNOFF_DIR)
    if {![file isdirectory $folder]} {
        error "SIGNOFF_DIR $folder is not a folder"
    }
    return $folder
}

proc ::wimqfg::measure::require_dc_op {path} {
    set text [ReadText $path]
    if {[string trim $text] eq {}} {
        error "$path is empty"
    }

    # ngspice reports success after its transient fallback, which leaves high-impedance nodes unsettled
    set number 0
    foreach line [split $text \n] {
        incr number
        set lower [string tolower $line]
        foreach marker {{transient op started} {transient op failed} {dc solution failed}} {
            if {[string first $marker $lower] >= 0} {
                error "$path line $number: the DC operating point did not converge (\"[string trim $line]\")"
            }
        }
    }
}

# the error of script, named by label
# time of PD's fall through VDD/2 once the supply has reached 90 % of its highest value, and of READY's first rise
# through VDD/2 after it, both taken sample by sample against vdd
proc ::wimqfg::measure::pd_release {time pd ready vdd} {
    set half [lmap value $vdd {expr {$value / 2.0}}]
    set up [expr {0.9 * [dict get [worst $vdd max] value]}]
    if {[lindex $vdd 0] >= $up} {
        set t_up [lindex $time 0]
    } else {
        set t_up [step "supply" {crossing $time $vdd $up rise}]
    }
    set t_release [step "PD release" {
        crossing $time [lmap a $pd b $half {expr {$a - $b}}] 0.0 fall $t_up
    }]
    set t_ready [step "READY" {
        crossing $time [lmap a $ready b $half {expr {$a - $b}}] 0.0 rise $t_release
    }]
    list $t_release $t_ready
}

proc ::wimqfg::measure::step {label script} {
    try {
        uplevel 1 $script
    } on error message {
        error "$label: $message"
    }
}

proc ::wimqfg::measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# time domain

proc ::wimqfg::measure::crossing {x y level direction {after {}}} {
    Series $x $y x y
    Number $level level
    switch -- $direction {
        rise {set sign 1.0}
        fall {set sign -1.0}
        default {error "direction must be rise or fall, not \"$direction\""}
    }
    if {$after eq {}} {
        set after [lindex $x 0]
    }
    Number $after after

    set x0 [lindex $x 0]
    set d0 [expr {$sign * ([lindex $y 0] - $level)}]
    foreach x1 [lrange $x 1 end] y1 [lrange $y 1 end] {
        set d1 [expr {$sign * ($y1 - $level)}]
        if {$d0 < 0 && $d1 >= 0} {
            set at [expr {$x0 + ($x1 - $x0) * $d0 / ($d0 - $d1)}]
            if {$at >= $after} {
                return $at
            }
        }
        set x0 $x1
        set d0 $d1
    }
    error "signal never [dict get {rise rises fall falls} $direction] through $level at or after $after"
}

proc ::wimqfg::measure::settle_time {t y ref tol {after {}} {hold {}}} {
    Series $t $y time signal
    set count [llength $t]
    if {[llength $ref] == 1} {
        set ref [lrepeat $count [Number $ref reference]]
    } elseif {[llength $ref] == $count} {
        foreach value $ref {
            Number $value reference
        }
    } else {
        error "reference has [llength $ref] points for $count samples"
    }
    Number $tol tolerance
    if {$tol <= 0} {
        error "tolerance $tol is not positive"
    }

    set start [lindex $t 0]
    set end [lindex $t end]
    if {$after eq {}} {
        set after $start
    }
    Number $after after
    if {$after < $start || $after >= $end} {
        error "after $after is outside the record ($start to $end)"
    }
    # the band must hold for a tenth of the window unless the caller states a hold
    if {$hold eq {}} {
        set hold [expr {0.1 * ($end - $after)}]
    }
    Number $hold hold
    if {$hold < 0} {
        error "hold $hold is negative"
    }

    set deviation [lmap a $y b $ref {expr {$a - $b}}]
    if {abs([lindex $deviation end]) > $tol} {
        error "signal never settles: it is [lindex $deviation end] from the reference at the end of the record, beyond $tol"
    }

    for {set index [expr {$count - 2}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $deviation $index]) > $tol} {
            break
        }
    }
    if {$index < 0} {
        set exit $start
    } else {
        set e0 [lindex $deviation $index]
        set e1 [lindex $deviation $index+1]
        set edge [expr {$e0 > 0 ? $tol : -$tol}]
        set t0 [lindex $t $index]
        set t1 [lindex $t $index+1]
        set exit [expr {$t0 + ($t1 - $t0) * double($e0 - $edge) / ($e0 - $e1)}]
    }

    set settled [expr {max($exit, $after)}]
    if {$end - $settled < $hold} {
        error "record ends [expr {$end - $settled}] after the signal settles at $settled, short of the hold $hold"
    }
    return $settled
}

proc ::wimqfg::measure::sine_fit {t y f t1 t2} {
    Series $t $y time signal
    Number $f frequency
    if {$f <= 0} {
        error "frequency $f is not positive"
    }
    Number $t1 "window start"
    Number $t2 "window end"
    if {$t1 >= $t2} {
        error "window start $t1 is not before its end $t2"
    }
    if {$t1 < [lindex $t 0]} {
        error [format "window starts at %.6g, before the record does at %.6g" $t1 [lindex $t 0]]
    }
    if {$t2 > [lindex $t end]} {
        error [format "record ends at %.6g, before the window does at %.6g" [lindex $t end] $t2]
    }

    set times {}
    set values {}
    foreach time $t value $y {
        if {$time >= $t1 && $time <= $t2} {
            lappend times $time
            lappend values $value
        }
    }
    set count [llength $times]
    if {$count < 50} {
        error [format "%d samples fall in the window %.6g to %.6g, fewer than 50" $count $t1 $t2]
    }

    # trapezoidal weights, summing to one
    set span [expr {double([lindex $times end] - [lindex $times 0])}]
    set weights {}
    for {set index 0} {$index < $count} {incr index} {
        set before [lindex $times [expr {max($index - 1, 0)}]]
        set after [lindex $times [expr {min($index + 1, $count - 1)}]]
        lappend weights [expr {0.5 * ($after - $before) / $span}]
    }

    # basis sin, cos, 1 and a ramp scaled to the window so that the normal matrix stays near unity
    set omega [expr {2.0 * acos(-1.0) * $f}]
    set middle [expr {0.5 * ($t1 + $t2)}]
    set length [expr {double($t2 - $t1)}]
    set rows {}
    foreach time $times {
        lappend rows [list [expr {sin($omega * $time)}] [expr {cos($omega * $time)}] 1.0 \
            [expr {($time - $middle) / $length}]]
    }

    set weighted [lmap row $rows weight $weights {::math::linearalgebra::scale $weight $row}]
    set transposed [::math::linearalgebra::transpose $weighted]
    set normal [::math::linearalgebra::matmul $transposed $rows]
    set singular [lindex [::math::linearalgebra::determineSVD $normal] 1]
    if {[::tcl::mathfunc::min {*}$singular] <= 1e-12 * [::tcl::mathfunc::max {*}$singular]} {
        error [format "a sine of %.6g Hz cannot be told from an offset and a ramp in the window %.6g to %.6g" $f $t1 $t2]
    }
    lassign [::math::linearalgebra::solvePGauss $normal [::math::linearalgebra::matmul $transposed $values]] a b c d

    set power 0.0
    foreach row $rows weight $weights value $values {
        lassign $row sine cosine constant ramp
        set deviation [expr {$value - $a * $sine - $b * $cosine - $c * $constant - $d * $ramp}]
        set power [expr {$power + $weight * $deviation * $deviation}]
    }

    dict create amplitude [expr {hypot($a, $b)}] phase [Degrees [expr {atan2($b, $a)}]] \
        offset $c slope [expr {$d / $length}] residual [expr {sqrt($power)}]
}

# frequency domain

proc ::wimqfg::measure::phase_margin {f mag_db phase_deg} {
    Series $f $mag_db frequency magnitude
    Series $f $phase_deg frequency phase
    Positive $f frequency

    # a start on another branch would shift the margin by whole turns and could pass a limit
    set previous [lindex $phase_deg 0]
    if {$previous <= -180.0 || $previous > 180.0} {
        error "phase $previous at the lowest frequency is outside -180 to 180 degrees"
    }
    set offset 0.0
    set unwrapped {}
    foreach value $phase_deg {
        set value [expr {$value + $offset}]
        while {$value - $previous > 180.0} {
            set value [expr {$value - 360.0}]
            set offset [expr {$offset - 360.0}]
        }
        while {$value - $previous < -180.0} {
            set value [expr {$value + 360.0}]
            set offset [expr {$offset + 360.0}]
        }
        lappend unwrapped $value
        set previous $value
    }

    set logf [lmap value $f {expr {log10($value)}}]
    if {[catch {crossing $logf $mag_db 0.0 fall} crossing]} {
        error "loop gain never falls through 0 dB inside the data"
    }
    set phase [::math::interpolate::interp-linear [concat {*}[lmap x $logf y $unwrapped {list $x $y}]] $crossing]
    dict create fc [expr {10.0 ** $crossing}] pm [expr {180.0 + $phase}]
}

proc ::wimqfg::measure::ComplexSeries {values count what} {
    if {[llength $values] != $count} {
        error "frequency has $count points and $what has [llength $values]"
    }
    foreach value $values {
        if {[llength $value] != 2} {
            error "$what holds \"$value\" where a real and an imaginary part belong"
        }
        Number [lindex $value 0] $what
        Number [lindex $value 1] $what
    }
}

proc ::wimqfg::measure::tian_loop {f vxa vya irb} {
    Series $f $f frequency frequency
    Positive $f frequency
    set count [llength $f]
    ComplexSeries $vxa $count vxa
    ComplexSeries $vya $count vya
    ComplexSeries $irb $count irb

    set db {}
    set deg {}
    foreach frequency $f vx $vxa vy $vya current $irb {
        if {[mod $vy] == 0.0} {
            error "V(y) of the voltage injection is zero at $frequency Hz"
        }
        if {[mod $current] == 0.0} {
            error "irb of the current injection is zero at $frequency Hz"
        }
        set tv [- [/ $vx $vy]]
        set ti [/ [- {1.0 0.0} $current] $current]
        set denominator [+ [+ $tv $ti] {2.0 0.0}]
        if {[mod $denominator] == 0.0} {
            error "Tv + Ti is -2 at $frequency Hz, so the loop gain is undefined there"
        }
        set loop [/ [- [* $tv $ti] {1.0 0.0}] $denominator]
        if {[mod $loop] == 0.0} {
            error "loop gain is zero at $frequency Hz"
        }
        lappend db [expr {20.0 * log10([mod $loop])}]
        lappend deg [Degrees [arg $loop]]
    }
    list $db $deg
}

# noise

proc ::wimqfg::measure::noise_devices {pairs {prefix inoise_total}} {
    if {[llength $pairs] % 2} {
        error "pair list has an odd number of elements"
    }

    # device totals end in a kit MOS, the rhigh resistor or a diode
    set candidates [dict create]
    foreach {name value} $pairs {
        if {![string match ${prefix}_* $name]} {
            continue
        }
        set device [string range $name [string length $prefix]+1 end]
        if {![regexp {^[a-z]\.\S+\.(nsg13_lv_nmos|nsg13_lv_pmos|nr1|d\w*)$} $device]} {
            continue
        }
        Number $value $name
        if {$value < 0} {
            error "$name $value is negative"
        }
        # ngspice can print one name twice, and the larger value is kept
        if {![dict exists $candidates $device] || $value > [dict get $candidates $device]} {
            dict set candidates $device $value
        }
    }

    # a diode generator (douter_id) reads like a diode name, so a name that extends a device by _ is dropped
    set devices [dict create]
    dict for {device value} $candidates {
        set stem $device
        set generator 0
        while {[set split [string last _ $stem]] > 0} {
            set stem [string range $stem 0 $split-1]
            if {[dict exists $candidates $stem]} {
                set generator 1
                break
            }
        }
        if {!$generator} {
            dict set devices $device $value
        }
    }
    return $devices
}

# picks

proc ::wimqfg::measure::worst {values {mode min}} {
    if {$mode ni {min max}} {
        error "mode must be min or max, not \"$mode\""
    }
    if {![llength $values]} {
        error "no values to pick from"
    }
    set pick 0
    set best [Number [lindex $values 0] value]
    set index 0
    foreach value $values {
        Number $value value
        if {($mode eq "min" && $value < $best) || ($mode eq "max" && $value > $best)} {
            set best $value
            set pick $index
        }
        incr index
    }
    dict create value $best index $pick
}

package provide wimqfg::measure 1.0
