#!/usr/bin/env tclsh
# writes the datasheet's curves as ImageMagick drawing files (MVG) from the benches' wrdata tables; `make plots` turns them into PNG

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]]]
package require wimqfg::measure
namespace import ::wimqfg::measure::*

set width 640
set height 400
set left 70
set right 20
set top 30
set bottom 50
set colours {#1f4e9c #c0392b #2e8b57 #7f7f7f}

proc nice_step {span} {
    set raw [expr {$span / 6.0}]
    set power [expr {pow(10, floor(log10($raw)))}]
    foreach factor {1 2 5 10} {
        if {$factor * $power >= $raw} {
            return [expr {$factor * $power}]
        }
    }
}

proc number {value} {
    if {$value == 0} {
        return 0
    }
    return [format %g $value]
}

# curves: list of {label xs ys}; xscale is lin or log
proc plot {path title xlabel ylabel xscale curves} {
    global width height left right top bottom colours
    set xmin inf; set xmax -inf; set ymin inf; set ymax -inf
    foreach curve $curves {
        lassign $curve label xs ys
        foreach x $xs y $ys {
            if {$xscale eq "log"} {
                set x [expr {log10($x)}]
            }
            set xmin [expr {min($xmin, $x)}]; set xmax [expr {max($xmax, $x)}]
            set ymin [expr {min($ymin, $y)}]; set ymax [expr {max($ymax, $y)}]
        }
    }
    set ystep [nice_step [expr {$ymax - $ymin}]]
    set ymin [expr {floor($ymin / $ystep) * $ystep}]
    set ymax [expr {ceil($ymax / $ystep) * $ystep}]
    set plotwidth [expr {$width - $left - $right}]
    set plotheight [expr {$height - $top - $bottom}]
    set sx [expr {$plotwidth / ($xmax - $xmin)}]
    set sy [expr {$plotheight / ($ymax - $ymin)}]

    set font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
    set mvg [list "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height"]
    lappend mvg "font '$font'" "stroke none" "fill black" "font-size 14" "text-anchor middle"
    lappend mvg "text [expr {$width / 2}],18 '$title'" "font-size 12"

    # grid and ticks
    set grid {}
    set labels {}
    for {set y $ymin} {$y <= $ymax + 1e-9 * $ystep} {set y [expr {$y + $ystep}]} {
        set py [expr {$top + ($ymax - $y) * $sy}]
        lappend grid "line $left,$py [expr {$left + $plotwidth}],$py"
        lappend labels "text-anchor end" "text [expr {$left - 6}],[expr {$py + 4}] '[number [expr {round($y / $ystep) * $ystep}]]'"
    }
    if {$xscale eq "log"} {
        set ticks {}
        for {set decade [expr {int(floor($xmin))}]} {$decade <= ceil($xmax)} {incr decade} {
            if {$decade >= $xmin - 1e-9 && $decade <= $xmax + 1e-9} {
                lappend ticks $decade [number [expr {pow(10, $decade)}]]
            }
        }
    } else {
        set xstep [nice_step [expr {$xmax - $xmin}]]
        set ticks {}
        for {set x [expr {ceil($xmin / $xstep) * $xstep}]} {$x <= $xmax + 1e-9 * $xstep} {set x [expr {$x + $xstep}]} {
            lappend ticks $x [number [expr {round($x / $xstep) * $xstep}]]
        }
    }
    foreach {x label} $ticks {
        set px [expr {$left + ($x - $xmin) * $sx}]
        lappend grid "line $px,$top $px,[expr {$top + $plotheight}]"
        lappend labels "text-anchor middle" "text $px,[expr {$top + $plotheight + 16}] '$label'"
    }
    lappend mvg {*}$labels
    lappend mvg "fill none" "stroke #dddddd" "stroke-width 1" {*}$grid
    lappend mvg "stroke black" "rectangle $left,$top [expr {$left + $plotwidth}],[expr {$top + $plotheight}]"
    lappend mvg "stroke none" "fill black" "text-anchor middle"
    lappend mvg "text [expr {$left + $plotwidth / 2}],[expr {$height - 12}] '$xlabel'"
    lappend mvg "push graphic-context" "translate 16,[expr {$top + $plotheight / 2}]" "rotate -90" "text 0,0 '$ylabel'" "pop graphic-context"

    # curves and legend
    set index 0
    foreach curve $curves {
        lassign $curve label xs ys
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set points {}
        foreach x $xs y $ys {
            if {$xscale eq "log"} {
                set x [expr {log10($x)}]
            }
            lappend points [format %.1f,%.1f [expr {$left + ($x - $xmin) * $sx}] [expr {$top + ($ymax - $y) * $sy}]]
        }
        set ly [expr {$top + 16 + 16 * $index}]
        lappend mvg "fill none" "stroke $colour" "stroke-width 1.5" "polyline [join $points { }]"
        lappend mvg "line [expr {$left + $plotwidth - 150}],$ly [expr {$left + $plotwidth - 125}],$ly"
        lappend mvg "stroke none" "fill black" "text-anchor start" "text [expr {$left + $plotwidth - 120}],[expr {$ly + 4}] '$label'"
        incr index
    }
    set file [open $path w]
    puts $file [join $mvg \n]
    close $file
}

# thin a record to at most count points, keeping the first and last
proc thin {xs ys count} {
    set length [llength $xs]
    if {$length <= $count} {
        return [list $xs $ys]
    }
    set stride [expr {int(ceil($length / double($count)))}]
    set keptx {}; set kepty {}
    for {set i 0} {$i < $length} {incr i $stride} {
        lappend keptx [lindex $xs $i]; lappend kepty [lindex $ys $i]
    }
    lappend keptx [lindex $xs end]; lappend kepty [lindex $ys end]
    return [list $keptx $kepty]
}

lassign $argv runs out
if {$runs eq "" || $out eq ""} {
    puts stderr "usage: plot.tcl RUN_FOLDER OUT_FOLDER (RUN_FOLDER holds ac, noise and wakeup at tt, slow and fast)"
    exit 1
}

# closed-loop gain, each mode at the three corners
foreach mode {ecg emg} {
    set curves {}
    foreach corner {tt slow fast} {
        set table [read_table [file join $runs ac $corner ac_$mode.dat] {frequency gdb}]
        lappend curves [list $corner [column $table frequency] [column $table gdb]]
    }
    plot [file join $out ac_gain_$mode.mvg] "Closed-loop gain, [string toupper $mode] mode" "frequency (Hz)" "gain (dB)" log $curves
}

# input-referred noise density, ECG mode
set curves {}
foreach corner {tt slow fast} {
    set table [read_table [file join $runs noise $corner noise_density.dat] {frequency density}]
    lappend curves [list $corner [column $table frequency] [lmap v [column $table density] {expr {20.0 * log10($v / 1e-6)}}]]
}
plot [file join $out noise_density.mvg] "Input-referred noise density, ECG mode" "frequency (Hz)" "density (dB re 1 uV/sqrt(Hz))" log $curves

# wake-up
set table [read_table [file join $runs wakeup tt wakeup.dat] {time vod vodref vocm vdd}]
set time [lmap t [column $table time] {expr {$t * 1e3}}]
set curves {}
foreach name {vod vodref} label {"differential output" "reference instance"} {
    lassign [thin $time [lmap v [column $table $name] {expr {$v * 1e3}}] 2000] xs ys
    lappend curves [list $label $xs $ys]
}
plot [file join $out wakeup_differential.mvg] "Wake-up from a dead supply, tt" "time (ms)" "differential output (mV)" lin $curves
lassign [thin $time [column $table vocm] 2000] xs ys
lassign [thin $time [lmap v [column $table vdd] {expr {$v / 2}}] 2000] xs2 ys2
plot [file join $out wakeup_common_mode.mvg] "Wake-up from a dead supply, tt" "time (ms)" "output common mode (V)" lin \
    [list [list "common mode" $xs $ys] [list "VDD/2" $xs2 $ys2]]
