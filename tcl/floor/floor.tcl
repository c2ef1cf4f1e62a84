#!/usr/bin/env tclsh
# input-referred noise of the quasi-floating-gate input from its device and node figures

package require Tcl 8.6
package require math::calculus

namespace eval floor {
    variable q 1.602176634e-19
    variable k 1.380649e-23
    variable pi [expr {acos(-1)}]
    variable f1 0.5
    variable f2 150.0
}

# printed figures

proc floor::read_figures {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s+=\s+(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value] || [regexp {[^-+.0-9eE]} $value]} {
                error "$path: $name is not a number: $value"
            }
            dict set figures [string tolower $name] $value
        }
    }
    return $figures
}

proc floor::need {figures names where} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$where has no figure $name"
        }
    }
}

# follow.dat: frequency, then the real and imaginary gate-following ratio of pair 1 and pair 2
proc floor::read_follow {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set lines [split [string trim [read $file]] \n]
    close $file
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 5} {
            error "$path: expected 5 columns in \"$line\""
        }
        foreach value $values {
            if {![string is double -strict $value] || [regexp {[^-+.0-9eE]} $value]} {
                error "$path: not a number: $value"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] < 2} {
        error "$path holds fewer than two rows"
    }
    return $rows
}

# gate-referred flicker coefficient Kg in V2 um2, from the device bench's 20 um2 device with its gate on its well:
# v2 = Kg / A * ln(f2/f1) * (gm / (gm + gmb))^2
proc floor::flicker_coefficient {device} {
    need $device {flicker_follow_uv gm_us gmb_us flicker_area_um2} "the device bench"
    variable f1
    variable f2
    set v [expr {[dict get $device flicker_follow_uv] * 1e-6}]
    set gm [dict get $device gm_us]
    set gmb [dict get $device gmb_us]
    set area [dict get $device flicker_area_um2]
    expr {$v * $v * $area / log($f2 / $f1) * (($gm + $gmb) / $gm) ** 2}
}

# integral of a density over the band, in ln f so that 1/f and 1/f2 terms are smooth
proc floor::band {density} {
    variable f1
    variable f2
    set integrand [list apply {{density u} {
        set f [expr {exp($u)}]
        expr {$f * [{*}$density $f]}
    }} $density]
    lindex [math::calculus::romberg $integrand [expr {log($f1)}] [expr {log($f2)}] -relerror 1e-7] 0
}

# one input device side, referred to the electrodes. The gate G is coupled by cq to its well A, which sits on cin;
# H = v(G)/v(A) for a signal, so the gate's own admittance is j w cq (1/H - 1). A noise current on G (shot noise,
# leaker flicker with leaker transconductance gl and area al) sees j w cq (1/H - k) with k = cq/(cin + cq) and
# moves A by k v(G); the device's own flicker is a drain current gm vf.
proc floor::device_density {kg area r shot gl al cq cin hre him f} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set h2 [expr {$hre * $hre + $him * $him}]
    set k [expr {$cq / ($cin + $cq)}]
    # 1/H
    set ire [expr {$hre / $h2}]
    set iim [expr {-$him / $h2}]
    set node [expr {$shot + $gl * $gl * $kg / ($al * $f)}]
    set gate [expr {$node * (1 + $r * $k) ** 2 / ($w * $cq) ** 2 / (($ire - $k) ** 2 + $iim ** 2)}]
    set drain [expr {$kg / ($area * $f) + $gate}]
    # signal gain from the electrode, relative to gm: (H + r) cin / (cin + cq (1 - H))
    set dre [expr {1 + $cq / $cin * (1 - $hre)}]
    set dim [expr {-$cq / $cin * $him}]
    set gain2 [expr {((($r + $hre) ** 2 + $him ** 2)) / ($dre * $dre + $dim * $dim)}]
    expr {$drain / $gain2}
}

# a well node: shot noise of its currents on the input capacitance
proc floor::node_density {shot c f} {
    variable pi
    expr {$shot / (2 * $pi * $f * $c) ** 2}
}

# gate-following ratio of a gate with capacitance cg, coupling cq and conductance g
proc floor::follow {cq cg g f} {
    variable pi
    set w [expr {2 * $pi * $f}]
    set den [expr {($w * $cg) ** 2 + $g * $g}]
    list [expr {$w * $w * $cq * $cg / $den}] [expr {$w * $cq * $g / $den}]
}

# the sum of one side's density with the ratio interpolated from the table
proc floor::side_density {kg area r shot gl al cq cin rows column f} {
    set previous {}
    foreach row $rows {
        if {[lindex $row 0] >= $f} {
            break
        }
        set previous $row
    }
    if {$previous eq {}} {
        set previous [lindex $rows 0]
        set row [lindex $rows 1]
    } elseif {[lindex $row 0] < $f} {
        set previous [lindex $rows end-1]
        set row [lindex $rows end]
    }
    set x0 [expr {log([lindex $previous 0])}]
    set x1 [expr {log([lindex $row 0])}]
    set t [expr {(log($f) - $x0) / ($x1 - $x0)}]
    set values {}
    foreach index [list $column [expr {$column + 1}]] {
        set y0 [lindex $previous $index]
        set y1 [lindex $row $index]
        lappend values [expr {$y0 + $t * ($y1 - $y0)}]
    }
    device_density $kg $area $r $shot $gl $al $cq $cin {*}$values $f
}

# the channel as simulated: the noise deck's operating point and gate-following ratio
proc floor::channel {device run rows} {
    variable q
    set kg [flicker_coefficient $device]
    set names {cq_f cin_f}
    foreach pair {1 2} {
        lappend names p${pair}_gm_us p${pair}_gmb_us p${pair}_area_um2 p${pair}_gate_sum_pa p${pair}_well_sum_pa \
            p${pair}_leaker_gm_us p${pair}_leaker_area_um2
    }
    need $run $names "the noise run"
    set cq [dict get $run cq_f]
    set parts [dict create]
    set total 0.0
    foreach pair {1 2} column {1 3} {
        set r [expr {[dict get $run p${pair}_gmb_us] / [dict get $run p${pair}_gm_us]}]
        set area [dict get $run p${pair}_area_um2]
        set shot [expr {2 * $q * [dict get $run p${pair}_gate_sum_pa] * 1e-12}]
        set gl [expr {[dict get $run p${pair}_leaker_gm_us] * 1e-6}]
        set al [dict get $run p${pair}_leaker_area_um2]
        set side [band [list floor::side_density $kg $area $r $shot $gl $al $cq [dict get $run cin_f] $rows $column]]
        set well [band [list floor::node_density \
            [expr {2 * $q * [dict get $run p${pair}_well_sum_pa] * 1e-12}] [dict get $run cin_f]]]
        # p and n sides alike
        dict set parts pair${pair}_devices [expr {sqrt(2 * $side) * 1e6}]
        dict set parts pair${pair}_wells [expr {sqrt(2 * $well) * 1e6}]
        set total [expr {$total + 2 * ($side + $well)}]
    }
    dict set parts total [expr {sqrt($total) * 1e6}]
    return $parts
}

# the floor over input-device area and cq, for a leaker that carries the gate current alone:
# gate current j per um2, shot 4 q Ig, conductance Ig / (n UT), gate capacitance cq + cgg per um2
proc floor::sweep {device run cqs areas nut} {
    variable q
    set kg [flicker_coefficient $device]
    need $run {p1_gm_us p1_gmb_us p1_area_um2 p1_tunnel_pa p1_cgg_ff cin_f} "the noise run"
    set cin [dict get $run cin_f]
    set r [expr {[dict get $run p1_gmb_us] / [dict get $run p1_gm_us]}]
    set j [expr {[dict get $run p1_tunnel_pa] * 1e-12 / [dict get $run p1_area_um2]}]
    set cgg [expr {[dict get $run p1_cgg_ff] * 1e-15 / [dict get $run p1_area_um2]}]
    set table {}
    foreach cq $cqs {
        set row {}
        foreach area $areas {
            set ig [expr {$j * $area}]
            set density [list apply {{kg area r ig cq cin cg nut q f} {
                floor::device_density $kg $area $r [expr {4 * $q * $ig}] 0 1 $cq $cin \
                    {*}[floor::follow $cq $cg [expr {$ig / $nut}] $f] $f
            }} $kg $area $r $ig $cq $cin [expr {$cq + $cgg * $area}] $nut $q]
            lappend row [expr {sqrt(4 * [band $density]) * 1e6}]
        }
        lappend table $row
    }
    return $table
}

proc floor::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: floor.tcl DEVICE_LOG NOISE_RUN_FOLDER"
    }
    lassign $argv device_path folder
    set device [read_figures $device_path]
    set run [dict merge [read_figures [file join $folder run.log]] [read_figures [file join $folder post.log]]]
    set rows [read_follow [file join $folder follow.dat]]
    need $run {vin_rms_uv temp_c} $folder

    set model [channel $device $run $rows]
    dict for {name value} $model {
        puts [format "model_%s_uv = %.4g" $name $value]
    }
    set noise [dict get $run vin_rms_uv]
    puts [format "noise_vin_rms_uv = %.4g" $noise]
    puts [format "model_over_noise = %.3f" [expr {[dict get $model total] / $noise}]]

    set nut [expr {1.3 * $floor::k * ([dict get $run temp_c] + 273.15) / $floor::q}]
    set cqs {10e-12 20e-12 40e-12 80e-12}
    set areas {2.5 5 10 20 40 80 160 320}
    set table [sweep $device $run $cqs $areas $nut]
    puts "floor_uv cq_pf \\ area_um2 [join $areas { }]"
    foreach cq $cqs row $table {
        puts "floor_uv [expr {$cq * 1e12}] [lmap value $row {format %.1f $value}]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {floor::main $argv} message]} {
        puts stderr "floor: $message"
        exit 1
    }
}
