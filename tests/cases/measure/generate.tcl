# writes the closed-form cases under post/ (run with tclsh from anywhere); the table/ cases are written by hand
set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] measure probe.tcl]

# stale cases would otherwise linger
file delete -force [file join $here post]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# wrdata layout, as ngspice writes it with wr_singlescale and wr_vecnames
proc write_table {path names rows} {
    set text " [join [lmap name $names {format %-15s $name}] { }]\n"
    foreach row $rows {
        append text [join [lmap value $row {format "% .8e" $value}] " "] " \n"
    }
    write_file $path $text
}

# wake-up

proc ramp {t start width} {
    expr {min(1.0, max(0.0, ($t - $start) / $width))}
}

proc wakeup_rows {settings} {
    set ready_delay 0.3e-3
    set tau_diff 0.1e-3
    set step_diff 0.3
    set offset_diff 0.0
    set tau_cm 0.15e-3
    set step_cm 0.2
    set stop 4.5e-3
    set release 0.5e-3
    set ready 1
    dict with settings {}

    set t0 [expr {$release + 5e-6}]
    set vodref 0.012
    set rows {}
    for {set index 0} {$index * 10e-6 <= $stop + 1e-9} {incr index} {
        set t [expr {$index * 10e-6}]

        # supply ramp, then a 40 mV sag once the circuit draws current
        set vdd [expr {0.9 * [ramp $t 0.0 0.1e-3]}]
        if {$t > $release + 10e-6} {
            set vdd [expr {0.9 - 0.04 * (1.0 - exp(-($t - $release - 10e-6) / 0.2e-3))}]
        }

        # a glitch on PD while the supply is still ramping
        set pd [expr {$vdd * (1.0 - [ramp $t $release 10e-6])}]
        if {$t >= 40e-6 && $t <= 60e-6} {
            set pd 0.0
        }

        set ready_level [expr {$ready ? $vdd * [ramp $t [expr {$t0 + $ready_delay - 5e-6}] 10e-6] : 0.0}]
        set elapsed [expr {max(0.0, $t - $t0)}]
        set vod [expr {$vodref + $offset_diff + $step_diff * exp(-$elapsed / $tau_diff)}]
        set vocm [expr {$vdd / 2.0 + $step_cm * exp(-$elapsed / $tau_cm)}]
        lappend rows [list $t $pd $ready_level $vod $vodref $vocm $vdd]
    }
    return $rows
}

set wakeup_names {time pd ready vod vodref vocm vdd}
set wakeup_cases {
    wakeup_ready {ready_delay 1.2e-3}
    wakeup_diff {tau_diff 0.25e-3 step_diff 0.4}
    wakeup_cm {step_diff -0.3 tau_cm 0.3e-3 step_cm -0.25}
    wakeup_unsettled {offset_diff 0.015}
    wakeup_noready {ready 0}
    wakeup_stuck {release 10e-3}
    wakeup_short {tau_diff 0.25e-3 step_diff 0.4 stop 1.62e-3}
}
dict for {name settings} $wakeup_cases {
    write_table [file join $here post $name wakeup.dat] $wakeup_names [wakeup_rows $settings]
}

set rows [wakeup_rows {ready_delay 1.2e-3}]
write_table [file join $here post wakeup_nocolumn wakeup.dat] [lrange $wakeup_names 0 end-2] \
    [lmap row $rows {lrange $row 0 end-2}]
lset rows 100 [lrange [lindex $rows 100] 0 end-1]
write_table [file join $here post wakeup_garbled wakeup.dat] $wakeup_names $rows

# closed-loop response, one pole each side

proc bandpass_rows {gain low high first last} {
    set rows {}
    for {set step [expr {round(20 * log10($first))}]} {$step <= round(20 * log10($last))} {incr step} {
        set f [expr {10.0 ** ($step / 20.0)}]
        set gdb [expr {$gain - 10.0 * log10(1.0 + ($low / $f) ** 2) - 10.0 * log10(1.0 + ($f / $high) ** 2)}]
        lappend rows [list $f $gdb]
    }
    return $rows
}

write_table [file join $here post ac ac_ecg.dat] {frequency gdb} [bandpass_rows 40.0 0.5 250.0 0.01 1e5]
write_table [file join $here post ac ac_emg.dat] {frequency gdb} [bandpass_rows 40.0 2.0 2000.0 0.01 1e5]

# probe data of loops with a known return ratio, the amplifier behind a non-ideal output impedance zo
# driving a feedback network of input impedance zi (ohm and shunt corner frequency each)

proc loop_rows {gain poles zo zi last} {
    set rows {}
    for {set step 0} {$step <= round(40 * log10($last))} {incr step} {
        set f [expr {10.0 ** ($step / 40.0)}]
        set output [rc_impedance $f {*}$zo]
        set input [rc_impedance $f {*}$zi]
        set a [amplifier_gain [pole_gain $f $gain $poles] $output $input]
        lassign [injections {*}[amplifier_two_port $a $output $input]] vxa vya irb
        lappend rows [concat $f $vxa $vya $irb]
    }
    return $rows
}

# the format the bench wrote before the probe data
proc loop_gain_rows {gain poles last} {
    set rows {}
    for {set step 0} {$step <= round(40 * log10($last))} {incr step} {
        set f [expr {10.0 ** ($step / 40.0)}]
        set loop [pole_gain $f $gain $poles]
        lappend rows [list $f [complex_db $loop] [complex_deg $loop]]
    }
    return $rows
}

set loop_names {frequency vxa_re vxa_im vya_re vya_im irb_re irb_im}
set loops {
    ecg {1000.0 {10.0 10e3} {30e3 20e3} {150e3 1e3}}
    emg {3000.0 {10.0 60e3} {30e3 20e3} {150e3 6e3}}
    cmfb_ecg {100.0 {100.0 20e3 200e3} {60e3 5e3} {1e6 200.0}}
    cmfb_emg {300.0 {50.0 30e3} {60e3 5e3} {1e6 200.0}}
    fs_ecg {1e4 {10.0 1e3 3e3} {5e3 100e3} {20e3 10e3}}
}
dict for {name loop} $loops {
    lassign $loop gain poles zo zi
    write_table [file join $here post stability loop_$name.dat] $loop_names [loop_rows $gain $poles $zo $zi 1e7]
    if {$name ne "fs_ecg"} {
        set last [expr {$name eq "emg" ? 1e3 : 1e7}]
        write_table [file join $here post stability_nocross loop_$name.dat] $loop_names \
            [loop_rows $gain $poles $zo $zi $last]
    }
    if {$name in {ecg emg cmfb_ecg}} {
        write_table [file join $here post stability_three loop_$name.dat] $loop_names \
            [loop_rows $gain $poles $zo $zi 1e7]
    }
    if {$name eq "ecg"} {
        write_table [file join $here post stability_old loop_$name.dat] {frequency tdb tdeg} \
            [loop_gain_rows $gain $poles 1e7]
    } else {
        write_table [file join $here post stability_old loop_$name.dat] $loop_names \
            [loop_rows $gain $poles $zo $zi 1e7]
    }
}

# noise shares as ngspice prints the noise2 plot, total set for a chosen power ratio of the device totals

set devices {
    n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos 1.10e-6
    n.xdut.xcore.xfdda.xm1pb.nsg13_lv_pmos 1.08e-6
    n.xdut.xcore.xfdda.xm1na.nsg13_lv_pmos 1.06e-6
    n.xdut.xcore.xfdda.xm1nb.nsg13_lv_pmos 1.04e-6
    n.xdut.xcore.xfdda.xm2pa.nsg13_lv_pmos 0.62e-6
    n.xdut.xcore.xfdda.xm2pb.nsg13_lv_pmos 0.61e-6
    n.xdut.xcore.xfdda.xm2na.nsg13_lv_pmos 0.60e-6
    n.xdut.xcore.xfdda.xm2nb.nsg13_lv_pmos 0.59e-6
    n.xdut.xcore.xfdda.xmt1.nsg13_lv_pmos 0.21e-6
    n.xdut.xcore.xfdda.xmt2.nsg13_lv_pmos 0.12e-6
    n.xdut.xcore.xfdda.xmlfp.nsg13_lv_nmos 0.45e-6
    n.xdut.xcore.xfdda.xmlfn.nsg13_lv_nmos 0.44e-6
    n.xdut.xcore.xfdda.xmltp.nsg13_lv_nmos 0.43e-6
    n.xdut.xcore.xfdda.xmltn.nsg13_lv_nmos 0.42e-6
    n.xdut.xcore.xfdda.xm3p.nsg13_lv_nmos 0.05e-6
    n.xdut.xcore.xfdda.xlap1.nsg13_lv_pmos 0.35e-6
    n.xdut.xcore.xfdda.xlap2.nsg13_lv_pmos 0.34e-6
    n.xdut.xcore.xfdda.xlbp1.nsg13_lv_pmos 0.18e-6
    n.xdut.xcore.xfdda.xlbn2.nsg13_lv_pmos 0.17e-6
    n.xdut.xcore.xfdda.xrap.nsg13_lv_nmos 0.28e-6
    n.xdut.xcore.xfdda.xrbn.nsg13_lv_nmos 0.27e-6
    d.xdut.xcore.xfdda.xdap.douter 0.09e-6
    d.xdut.xcore.xfdda.xdap.douteredge0 0.03e-6
    d.xdut.xcore.xfdda.xdbp.douter 0.08e-6
    n.xdut.xfb.xpap1.nsg13_lv_pmos 0.52e-6
    n.xdut.xfb.xpap2.nsg13_lv_pmos 0.51e-6
    n.xdut.xfb.xpbp1.nsg13_lv_pmos 0.25e-6
    n.xdut.xfb.xsap.nsg13_lv_pmos 0.07e-6
    n.xdut.xfb.xsbp.nsg13_lv_pmos 0.06e-6
    n.xdut.xcore.xcmfb.xrsp.nr1 0.015e-6
    n.xdut.xcore.xcmfb.xrsn.nr1 0.014e-6
    n.xdut.xcore.xcmfb.xmc1.nsg13_lv_pmos 0.04e-6
    n.xdut.xbias.xm1e.nsg13_lv_nmos 0.11e-6
    n.xdut.xbias.xs1e.nsg13_lv_nmos 0.02e-6
    n.xdut.xcaps.xrzp.nr1 0.01e-6
}

# generators beside each device total, as fractions of it, with _idid above its device as OSDI prints it
proc generators {device} {
    switch -glob -- $device {
        *.nr1 {return {{_body thermal noise} 0.98 _1overf 0.2}}
        d.* {return {_id 0.99 _rs 0.01 _1overf 0.1}}
        default {return {_flicker 0.8 _flicker 0.85 _idid 3.0 _igs 0.001}}
    }
}

proc shares_text {devices ratio {extra {}}} {
    set power 0.0
    set lines {}
    foreach {device value} $devices {
        set power [expr {$power + $value * $value}]
        lappend lines [format "inoise_total_%s = %e" $device $value]
        lappend lines [format "onoise_total_%s = %e" $device [expr {100.0 * $value}]]
        foreach {generator share} [generators $device] {
            lappend lines [format "inoise_total_%s%s = %e" $device $generator [expr {$share * $value}]]
        }
    }
    if {$ratio ne {}} {
        set total [expr {sqrt($power / $ratio)}]
        lappend lines [format "inoise_total = %e" $total] [format "onoise_total = %e" [expr {100.0 * $total}]]
    }
    join [concat [lsort $lines] $extra] \n
}

# the first input device is listed a second time with a smaller value
set again [list [format "inoise_total_%s = %e" [lindex $devices 0] 0.5e-6]]

write_file [file join $here post noise noise_shares.txt] [shares_text $devices 0.99 $again]\n
write_file [file join $here post noise_within noise_shares.txt] [shares_text $devices 1.005]\n
write_file [file join $here post noise_over noise_shares.txt] [shares_text $devices 1.02]\n
write_file [file join $here post noise_nototal noise_shares.txt] [shares_text $devices {}]\n
write_file [file join $here post noise_garbled noise_shares.txt] \
    [string map {"xm2pb.nsg13_lv_pmos = 6.100000e-07" "xm2pb.nsg13_lv_pmos = n/a"} [shares_text $devices 0.99]]\n
write_file [file join $here post noise_negative noise_shares.txt] \
    [string map {"xlbp1.nsg13_lv_pmos = 1.800000e-07" "xlbp1.nsg13_lv_pmos = -1.800000e-07"} \
        [shares_text $devices 0.99]]\n
write_file [file join $here post noise_nodevice noise_shares.txt] \
    "inoise_total = 4.000000e-06\nonoise_total = 4.000000e-04\n"

# ECG transient, 20 Hz through the amplifier after READY, on an uneven time grid

proc ecg_rows {settings} {
    set gain 100.0
    set shift -5.0
    set amplitude 1e-3
    set input_offset 0.1
    set output_offset 0.02
    set drift 0.5
    set mains 0.0
    set release 1.0e-3
    set ready_at 1.5e-3
    set ready 1
    set glitch 0
    set step 50e-6
    set stop 60e-3
    dict with settings {}

    set pi [expr {acos(-1.0)}]
    set omega [expr {2.0 * $pi * 20.0}]
    set rows {}
    set t 0.0
    for {set index 0} {$t <= $stop} {incr index} {
        set vdd [expr {0.9 * min(1.0, $t / 0.1e-3)}]
        set pd [expr {$vdd * (1.0 - [ramp $t $release 10e-6])}]
        set level [expr {$ready && $t > $ready_at ? $vdd : 0.0}]

        # READY high for 0.1 ms while PD still holds the channel down
        if {$glitch && $t >= 0.3e-3 && $t <= 0.4e-3} {
            set level $vdd
        }
        set vin [expr {$input_offset + $amplitude * sin($omega * $t)}]

        # the output sits at the rail until READY
        if {$t <= $ready_at} {
            set vod 0.45
        } else {
            set vod [expr {$output_offset + $drift * ($t - 0.03)
                + $gain * $amplitude * sin($omega * $t + $shift * $pi / 180.0)
                + $mains * sin(2.0 * $pi * 50.0 * $t + 0.7)}]
        }
        lappend rows [list $t $vod $vin $level $pd $vdd]
        set t [expr {$t + $step * (0.4 + 1.2 * (0.5 + 0.5 * sin(0.37 * $index)))}]
    }
    return $rows
}

set ecg_names {time vod vin ready pd vdd}
set ecg_cases {
    ecg {}
    ecg_mains {mains 5e-3}
    ecg_double {gain 200.0}
    ecg_inverted {gain -100.0}
    ecg_short {stop 30e-3}
    ecg_sparse {step 1.2e-3 release 5e-3 ready_at 6e-3}
    ecg_flat {amplitude 0.0}
    ecg_noready {ready 0}
    ecg_glitch {glitch 1 ready_at 4e-3}
    ecg_glitch_only {glitch 1 ready 0}
    ecg_nopd {release 100e-3}
}
dict for {name settings} $ecg_cases {
    write_table [file join $here post $name ecg.dat] $ecg_names [ecg_rows $settings]
}

set rows [ecg_rows {}]
write_table [file join $here post ecg_nocolumn ecg.dat] {time vod ready pd vdd} \
    [lmap row $rows {lreplace $row 2 2}]
write_table [file join $here post ecg_nopdcolumn ecg.dat] {time vod vin ready vdd} \
    [lmap row $rows {lreplace $row 4 4}]
lset rows 100 [lrange [lindex $rows 100] 0 end-1]
write_table [file join $here post ecg_garbled ecg.dat] $ecg_names $rows

# ngspice logs, every case converged but the two that test the operating-point check

set clean_log {
Note: No compatibility mode selected!


Circuit: wimqfg testbench

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

No. of Data Rows : 281
Note: Simulation executed from .control section 
}
set fallback_log {
Note: No compatibility mode selected!


Circuit: wimqfg testbench

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully

No. of Data Rows : 281
Note: Simulation executed from .control section 
}

foreach folder [glob -types d -directory [file join $here post] *] {
    write_file [file join $folder run.log] [string trimleft $clean_log \n]
}
write_file [file join $here post fallback run.log] [string trimleft $fallback_log \n]
write_table [file join $here post nolog ac_ecg.dat] {frequency gdb} [bandpass_rows 40.0 0.5 250.0 0.01 1e5]
