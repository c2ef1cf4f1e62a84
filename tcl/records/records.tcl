package require Tcl 8.6
package require math::fourier
package require math::linearalgebra
package require wimqfg::measure
package require wimqfg::model

namespace eval ::wimqfg::records {
    namespace export band_power band_rms gain_fit baseline_recovery compression compression_point \
        write_section list_table page_head model_bench simulate revision
}

proc ::wimqfg::records::Number {value what} {
    if {![string is double -strict $value] || [regexp {[^-+.0-9eE]} $value]} {
        error "$what is not a number: \"$value\""
    }
    return $value
}

proc ::wimqfg::records::Numbers {values what} {
    foreach value $values {
        Number $value $what
    }
}

# band-limited noise

# power of a record in V^2 between f1 and f2, from Welch's average of Hann-windowed periodograms on
# segments of `segment` samples (a power of two) that overlap by half; every bin counts for the
# part of its own width that lies in the band
proc ::wimqfg::records::band_power {values rate f1 f2 segment} {
    Number $rate "sample rate"
    Number $f1 "lower band edge"
    Number $f2 "upper band edge"
    if {$rate <= 0.0} {
        error "sample rate $rate is not positive"
    }
    if {$f1 < 0.0 || $f1 >= $f2 || $f2 > $rate / 2.0} {
        error "band $f1 to $f2 Hz does not lie between 0 and the Nyquist frequency [expr {$rate / 2.0}] Hz"
    }
    if {![string is integer -strict $segment] || $segment < 16 || ($segment & ($segment - 1))} {
        error "segment length $segment is not a power of two of at least 16"
    }
    set count [llength $values]
    if {$count < $segment} {
        error "$count samples, fewer than one segment of $segment"
    }
    Numbers $values sample
    set width [expr {double($rate) / $segment}]
    if {$f2 - $f1 < 2.0 * $width} {
        error "band $f1 to $f2 Hz is narrower than two bins of $width Hz"
    }

    # periodic Hann window and its mean square
    set pi [expr {acos(-1.0)}]
    set window {}
    set square 0.0
    for {set index 0} {$index < $segment} {incr index} {
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * $index / $segment)}]
        lappend window $weight
        set square [expr {$square + $weight * $weight}]
    }
    set square [expr {$square / $segment}]

    # share of each bin's width inside the band
    set bins {}
    for {set bin 0} {$bin <= $segment / 2} {incr bin} {
        set low [expr {max(($bin - 0.5) * $width, $f1)}]
        set high [expr {min(($bin + 0.5) * $width, $f2)}]
        if {$high > $low} {
            lappend bins $bin [expr {($high - $low) / $width}]
        }
    }

    # one-sided density of each segment, mean removed, summed over the band
    set half [expr {$segment / 2}]
    set scale [expr {2.0 / ($rate * $segment * $square)}]
    set total 0.0
    set segments 0
    for {set start 0} {$start + $segment <= $count} {incr start $half} {
        set piece [lrange $values $start [expr {$start + $segment - 1}]]
        set mean [expr {[::tcl::mathop::+ {*}$piece] / double($segment)}]
        set spectrum [::math::fourier::dft [lmap value $piece weight $window {expr {($value - $mean) * $weight}}]]
        set power 0.0
        foreach {bin share} $bins {
            lassign [lindex $spectrum $bin] re im
            set density [expr {$scale * ($re * $re + $im * $im)}]
            if {$bin == 0 || $bin == $half} {
                set density [expr {$density / 2.0}]
            }
            set power [expr {$power + $density * $share * $width}]
        }
        set total [expr {$total + $power}]
        incr segments
    }
    expr {$total / $segments}
}

proc ::wimqfg::records::band_rms {values rate f1 f2 segment} {
    expr {sqrt([band_power $values $rate $f1 $f2 $segment])}
}

# gain through a record

# least-squares gain of output against input, with an offset and a ramp in time beside it
proc ::wimqfg::records::gain_fit {time input output} {
    set count [llength $time]
    if {[llength $input] != $count || [llength $output] != $count} {
        error "time, input and output have [llength $time], [llength $input] and [llength $output] points"
    }
    if {$count < 10} {
        error "$count samples, fewer than ten"
    }
    Numbers $time time
    Numbers $input input
    Numbers $output output
    set middle [expr {0.5 * ([lindex $time 0] + [lindex $time end])}]
    set length [expr {double([lindex $time end] - [lindex $time 0])}]
    if {$length <= 0.0} {
        error "time does not advance"
    }
    set mean [expr {[::tcl::mathop::+ {*}$input] / double($count)}]
    set rows [lmap t $time value $input {list [expr {$value - $mean}] 1.0 [expr {($t - $middle) / $length}]}]
    set singular [lindex [::math::linearalgebra::determineSVD $rows] 1]
    if {[::tcl::mathfunc::min {*}$singular] <= 1e-9 * [::tcl::mathfunc::max {*}$singular]} {
        error "the input cannot be told from an offset and a ramp"
    }
    lindex [::math::linearalgebra::leastSquaresSVD $rows $output] 0
}

# time after which every baseline sample stays within tolerance of the last one
proc ::wimqfg::records::baseline_recovery {time baseline tolerance after} {
    if {[llength $time] < 3} {
        error "[llength $time] baseline samples, fewer than three"
    }
    ::wimqfg::measure::settle_time $time $baseline [lindex $baseline end] $tolerance $after 0.0
}

# compression

# compression in dB of each gain below the first, which must be at the smallest amplitude
proc ::wimqfg::records::compression {amplitudes gains} {
    if {[llength $amplitudes] != [llength $gains]} {
        error "[llength $amplitudes] amplitudes and [llength $gains] gains"
    }
    if {[llength $amplitudes] < 2} {
        error "fewer than two amplitudes"
    }
    Numbers $amplitudes amplitude
    Numbers $gains gain
    set previous 0.0
    foreach amplitude $amplitudes {
        if {$amplitude <= $previous} {
            error "amplitude $amplitude does not increase from $previous"
        }
        set previous $amplitude
    }
    set reference [lindex $gains 0]
    lmap gain $gains {expr {$reference - $gain}}
}

# first amplitude where the compression reaches `level` dB, linear between amplitudes, or {} when it never does
proc ::wimqfg::records::compression_point {amplitudes compression level} {
    Number $level level
    if {[llength $amplitudes] != [llength $compression] || [llength $amplitudes] < 2} {
        error "[llength $amplitudes] amplitudes and [llength $compression] compression figures"
    }
    Numbers $amplitudes amplitude
    Numbers $compression compression
    if {[lindex $compression 0] >= $level} {
        error "the smallest amplitude is already compressed by [lindex $compression 0] dB"
    }
    if {[::tcl::mathfunc::max {*}$compression] < $level} {
        return {}
    }
    ::wimqfg::measure::crossing $amplitudes $compression $level rise
}

# runs

# the model bench at one corner in its own folder: the folder holding model_params.svh and the bench's figures
proc ::wimqfg::records::model_bench {root corner out} {
    set here [pwd]
    cd $root
    set status [catch {
        exec -ignorestderr signoff sim signoff/wimqfg.toml model --corner $corner -j 1 --out $out 2>@1
    } message]
    cd $here
    set lines [lsearch -all -inline -not -exact [split [string trim $message] \n] "child process exited abnormally"]
    set folder [file join $out spec model $corner]
    if {$status} {
        error "model bench at $corner failed: [lindex $lines end]"
    }
    set figures [::wimqfg::model::read_figures [file join $folder command.log]]
    ::wimqfg::model::require_figures $figures {noise_spice_uv noise_fit_uv gain_model_db} "model bench at $corner"
    if {![file isfile [file join $folder model_params.svh]]} {
        error "model bench at $corner wrote no model_params.svh"
    }
    dict create folder $folder figures $figures
}

# one testbench of benches/records on the model in Icarus, run in folder with the parameters
# of the model bench; the figures it displays
proc ::wimqfg::records::simulate {root bench parameters folder {overrides {}}} {
    file mkdir $folder
    set sources [lmap file [list model/chan_model.sv model/afe_model.sv rtl/seq_clamp.sv rtl/seq_aon.sv \
        rtl/seq_count.sv rtl/seq.sv benches/model/awake_model.sv benches/records/$bench.sv] {file join $root $file}]
    set defines {}
    dict for {name value} $overrides {
        lappend defines -P$bench.$name=$value
    }
    set log [file join $folder vvp.log]
    if {[catch {
        exec -ignorestderr iverilog -g2012 -I $parameters {*}$defines -o [file join $folder $bench.vvp] \
            {*}$sources >& [file join $folder iverilog.log]
    } message]} {
        error "iverilog failed on $bench, see [file join $folder iverilog.log]"
    }
    set here [pwd]
    cd $folder
    set status [catch {exec -ignorestderr vvp -n $bench.vvp >& vvp.log} message]
    cd $here
    if {$status} {
        error "vvp failed on $bench, see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^(ERROR|FATAL|.*never rose).*$} $text line]} {
        error "$bench: $line"
    }
    ::wimqfg::model::read_figures $log
}

proc ::wimqfg::records::revision {root} {
    exec git -C $root describe --always --dirty
}

# document

proc ::wimqfg::records::page_head {} {
    set text "Long records on the model\n=========================\n\n"
    append text "These records run the real-number model of the front end (afe_model, with the sequencer's own RTL) "
    append text "in Icarus Verilog for longer than CI can afford, at parameters that the model bench fits at the same corner "
    append text "from block runs on transistors. The figures therefore come from the model, not from the transistors. "
    append text "Each section is written by its own make target, which replaces only that section, and states the command "
    append text "and the revision of its run. A corner or a record that failed is listed with its message.\n"
    foreach {name title} {noise "noise record" ecg "ECG trace" linearity "compression record"} {
        append text "\n.. begin $name\nThe $title has not been run yet.\n.. end $name\n"
    }
    return $text
}

# reStructuredText list table
proc ::wimqfg::records::list_table {headings rows} {
    set text ".. list-table::\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $headings] {
        if {[llength $row] != [llength $headings]} {
            error "row \"$row\" has [llength $row] cells for [llength $headings] headings"
        }
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    append text \n
}

# the page with the text between ".. begin NAME" and ".. end NAME" replaced, or the page
# written from `head` with the section appended when it is missing or lacks the markers
proc ::wimqfg::records::write_section {path head name text} {
    set begin ".. begin $name\n"
    set end ".. end $name\n"
    set page {}
    if {[file exists $path]} {
        set channel [open $path r]
        set page [read $channel]
        close $channel
    }
    if {$page eq {}} {
        set page $head
    }
    set first [string first $begin $page]
    set last [string first $end $page]
    if {$first >= 0 && $last > $first} {
        set page [string cat [string range $page 0 [expr {$first + [string length $begin] - 1}]] \
            $text [string range $page $last end]]
    } elseif {$first < 0 && $last < 0} {
        append page \n $begin $text $end
    } else {
        error "$path holds the markers of section $name out of order"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $page
    close $channel
}

package provide wimqfg::records 1.0
