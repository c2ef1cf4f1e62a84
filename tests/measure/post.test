source [file join [file dirname [file normalize [info script]]] common.tcl]

set relative 1e-3

proc post_case {name} {
    file join $::cases post $name
}


# wake-up

set wake {t_wake_ms t_ready_ms t_diff_ms t_cm_ms}

test wakeup-1.1 {READY last} -body {
    pick [run_post wakeup [post_case wakeup_ready]] $wake
} -match near -result [list 1.2 1.2 [expr {0.1 * log(30.0)}] [expr {0.15 * log(10.0)}]]

test wakeup-1.2 {differential output last} -body {
    pick [run_post wakeup [post_case wakeup_diff]] $wake
} -match near -result [list [expr {0.25 * log(40.0)}] 0.3 [expr {0.25 * log(40.0)}] [expr {0.15 * log(10.0)}]]

test wakeup-1.3 {common mode last, both outputs from below} -body {
    pick [run_post wakeup [post_case wakeup_cm]] $wake
} -match near -result [list [expr {0.3 * log(12.5)}] 0.3 [expr {0.1 * log(30.0)}] [expr {0.3 * log(12.5)}]]

test wakeup-1.4 {figures and nothing on stderr} -body {
    set run [run_post wakeup [post_case wakeup_ready]]
    list [dict get $run status] [dict keys [figures $run]] [dict get $run errors]
} -result [list 0 $wake {}]

test wakeup-2.1 {differential output never settles} -body {
    failure [run_post wakeup [post_case wakeup_unsettled]]
} -match glob -result {1 {wakeup: differential output: signal never settles*}}

test wakeup-2.2 {READY never rises} -body {
    failure [run_post wakeup [post_case wakeup_noready]]
} -match glob -result {1 {wakeup: READY: signal never rises*}}

test wakeup-2.3 {PD never released once the supply is up} -body {
    failure [run_post wakeup [post_case wakeup_stuck]]
} -match glob -result {1 {wakeup: PD release: signal never falls*}}

test wakeup-2.4 {record ends inside the hold} -body {
    failure [run_post wakeup [post_case wakeup_short]]
} -match glob -result {1 {wakeup: differential output: record ends * short of the hold*}}

test wakeup-2.5 {vocm column missing} -body {
    failure [run_post wakeup [post_case wakeup_nocolumn]]
} -match glob -result {1 {wakeup: *wakeup.dat has no column vocm*}}

test wakeup-2.6 {ragged row} -body {
    failure [run_post wakeup [post_case wakeup_garbled]]
} -match glob -result {1 {wakeup: *wakeup.dat line 102: 6 values for 7 columns}}

test wakeup-2.7 {no wakeup.dat} -body {
    failure [run_post wakeup [post_case ac]]
} -match glob -result {1 {wakeup: *wakeup.dat: no such readable file}}

test wakeup-2.8 {a failed run prints no figure} -body {
    dict get [run_post wakeup [post_case wakeup_short]] output
} -result {}

# benches that measure in the deck and only have their log checked

test op-1.1 {a clean log passes and prints nothing} -body {
    run_post op [post_case ac]
} -result {status 0 output {} errors {}}

# stability

set loops {
    ecg {1000.0 {10.0 10e3}}
    emg {3000.0 {10.0 60e3}}
    cmfb_ecg {100.0 {100.0 20e3 200e3}}
    cmfb_emg {300.0 {50.0 30e3}}
    fs_ecg {1e4 {10.0 1e3 3e3}}
}

proc loop_figures {loops names} {
    concat {*}[lmap name $names {
        lassign [dict get $loops $name] gain poles
        lreverse [expected_margin $gain $poles]
    }]
}

proc margin_names {names} {
    concat {*}[lmap name $names {list pm_${name}_deg fc_${name}_hz}]
}

test stability-1.1 {every loop file is measured under its own name} -body {
    pick [run_post stability [post_case stability]] [margin_names [dict keys $loops]]
} -match near -result [loop_figures $loops [dict keys $loops]]

test stability-1.2 {exactly the loops present are printed} -body {
    lsort [dict keys [figures [run_post stability [post_case stability]]]]
} -result [lsort [margin_names [dict keys $loops]]]

test stability-2.1 {a required loop missing} -body {
    failure [run_post stability [post_case stability_three]]
} -match glob -result {1 {stability: * lacks loop_cmfb_emg.dat}}

test stability-2.2 {a loop without a crossing fails the run} -body {
    failure [run_post stability [post_case stability_nocross]]
} -result {1 {stability: loop_emg.dat: loop gain never falls through 0 dB inside the data}}

test stability-2.3 {the loops that cross are still printed} -body {
    pick [run_post stability [post_case stability_nocross]] [margin_names {ecg cmfb_ecg cmfb_emg}]
} -match near -result [loop_figures $loops {ecg cmfb_ecg cmfb_emg}]

test stability-2.4 {no loop files} -body {
    failure [run_post stability [post_case ac]]
} -match glob -result {1 {stability: * lacks loop_ecg.dat, loop_emg.dat, loop_cmfb_ecg.dat, loop_cmfb_emg.dat}}

test stability-2.5 {a loop file in the old loop-gain format} -body {
    failure [run_post stability [post_case stability_old]]
} -match glob -result {1 {stability: loop_ecg.dat: *loop_ecg.dat has no column vxa_re (columns: frequency tdb tdeg)}}

test stability-2.6 {the loops in the probe format are still printed} -body {
    pick [run_post stability [post_case stability_old]] [margin_names {emg cmfb_ecg cmfb_emg fs_ecg}]
} -match near -result [loop_figures $loops {emg cmfb_ecg cmfb_emg fs_ecg}]

# noise shares

# device totals of the case, with the group each must land in
set devices {
    n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos 1.10e-6 input_pairs
    n.xdut.xcore.xfdda.xm1pb.nsg13_lv_pmos 1.08e-6 input_pairs
    n.xdut.xcore.xfdda.xm1na.nsg13_lv_pmos 1.06e-6 input_pairs
    n.xdut.xcore.xfdda.xm1nb.nsg13_lv_pmos 1.04e-6 input_pairs
    n.xdut.xcore.xfdda.xm2pa.nsg13_lv_pmos 0.62e-6 input_pairs
    n.xdut.xcore.xfdda.xm2pb.nsg13_lv_pmos 0.61e-6 input_pairs
    n.xdut.xcore.xfdda.xm2na.nsg13_lv_pmos 0.60e-6 input_pairs
    n.xdut.xcore.xfdda.xm2nb.nsg13_lv_pmos 0.59e-6 input_pairs
    n.xdut.xcore.xfdda.xmt1.nsg13_lv_pmos 0.21e-6 other
    n.xdut.xcore.xfdda.xmt2.nsg13_lv_pmos 0.12e-6 other
    n.xdut.xcore.xfdda.xmlfp.nsg13_lv_nmos 0.45e-6 other
    n.xdut.xcore.xfdda.xmlfn.nsg13_lv_nmos 0.44e-6 other
    n.xdut.xcore.xfdda.xmltp.nsg13_lv_nmos 0.43e-6 other
    n.xdut.xcore.xfdda.xmltn.nsg13_lv_nmos 0.42e-6 other
    n.xdut.xcore.xfdda.xm3p.nsg13_lv_nmos 0.05e-6 other
    n.xdut.xcore.xfdda.xlap1.nsg13_lv_pmos 0.35e-6 leakers
    n.xdut.xcore.xfdda.xlap2.nsg13_lv_pmos 0.34e-6 leakers
    n.xdut.xcore.xfdda.xlbp1.nsg13_lv_pmos 0.18e-6 leakers
    n.xdut.xcore.xfdda.xlbn2.nsg13_lv_pmos 0.17e-6 leakers
    n.xdut.xcore.xfdda.xrap.nsg13_lv_nmos 0.28e-6 gate_resets
    n.xdut.xcore.xfdda.xrbn.nsg13_lv_nmos 0.27e-6 gate_resets
    d.xdut.xcore.xfdda.xdap.douter 0.09e-6 well_diodes
    d.xdut.xcore.xfdda.xdap.douteredge0 0.03e-6 well_diodes
    d.xdut.xcore.xfdda.xdbp.douter 0.08e-6 well_diodes
    n.xdut.xfb.xpap1.nsg13_lv_pmos 0.52e-6 pseudo_resistors
    n.xdut.xfb.xpap2.nsg13_lv_pmos 0.51e-6 pseudo_resistors
    n.xdut.xfb.xpbp1.nsg13_lv_pmos 0.25e-6 pseudo_resistors
    n.xdut.xfb.xsap.nsg13_lv_pmos 0.07e-6 fast_settle
    n.xdut.xfb.xsbp.nsg13_lv_pmos 0.06e-6 fast_settle
    n.xdut.xcore.xcmfb.xrsp.nr1 0.015e-6 other
    n.xdut.xcore.xcmfb.xrsn.nr1 0.014e-6 other
    n.xdut.xcore.xcmfb.xmc1.nsg13_lv_pmos 0.04e-6 other
    n.xdut.xbias.xm1e.nsg13_lv_nmos 0.11e-6 other
    n.xdut.xbias.xs1e.nsg13_lv_nmos 0.02e-6 other
    n.xdut.xcaps.xrzp.nr1 0.01e-6 other
}
set groups {input_pairs leakers gate_resets pseudo_resistors fast_settle well_diodes other}

proc device_power {devices} {
    set power 0.0
    foreach {device value group} $devices {
        set power [expr {$power + $value * $value}]
    }
    return $power
}

# twenty largest as device, uV and percent of the total power
proc share_rows {devices ratio} {
    set power [device_power $devices]
    set rows {}
    foreach {device value group} [lrange [lsort -real -decreasing -stride 3 -index 1 $devices] 0 59] {
        lappend rows [list $device [expr {$value * 1e6}] [expr {100.0 * $ratio * $value * $value / $power}]]
    }
    return $rows
}

proc share_lines {run} {
    lmap line [lsearch -all -inline [split [dict get $run output] \n] {share *}] {lrange $line 1 end}
}

proc near_rows {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[lindex $want 0] ne [lindex $got 0] || ![near [lrange $want 1 end] [lrange $got 1 end]]} {
            return 0
        }
    }
    return 1
}
customMatch rows near_rows

proc group_sums {devices} {
    foreach group $::groups {
        set sum($group) 0.0
    }
    foreach {device value group} $devices {
        set sum($group) [expr {$sum($group) + $value * $value}]
    }
    lmap group $::groups {expr {sqrt($sum($group)) * 1e6}}
}

proc group_names {} {
    lmap group $::groups {format share_%s_uv $group}
}

test noise-1.1 {twenty largest devices in order with their power percentages} -body {
    share_lines [run_post noise [post_case noise]]
} -match rows -result [share_rows $devices 0.99]

test noise-1.2 {total, and the root sum of squares of the device totals} -body {
    pick [run_post noise [post_case noise]] {vin_rms_uv vin_share_sum_uv}
} -match near -result [list [expr {sqrt([device_power $devices] / 0.99) * 1e6}] \
    [expr {sqrt([device_power $devices]) * 1e6}]]

test noise-1.3 {group sums} -body {
    pick [run_post noise [post_case noise]] [group_names]
} -match near -result [group_sums $devices]

test noise-1.4 {the groups add up to the device totals in power} -body {
    set values [pick [run_post noise [post_case noise]] [concat [group_names] vin_share_sum_uv]]
    set power 0.0
    foreach value [lrange $values 0 end-1] {
        set power [expr {$power + $value * $value}]
    }
    list [expr {sqrt($power)}] [lindex $values end]
} -match near -result [lrepeat 2 [expr {sqrt([device_power $devices]) * 1e6}]]

test noise-1.5 {figures in order, share lines between the total and the groups, nothing on stderr} -body {
    set run [run_post noise [post_case noise]]
    set lines [split [string trim [dict get $run output]] \n]
    list [dict get $run status] [llength $lines] [lindex $lines 0 0] [lindex $lines 1 0] [lindex $lines 20 0] \
        [lrange [dict keys [figures $run]] 1 end] [dict get $run errors]
} -result [list 0 29 vin_rms_uv share share [concat [group_names] vin_share_sum_uv] {}]

test noise-1.6 {device totals 0.5 % above the total pass} -body {
    pick [run_post noise [post_case noise_within]] {vin_rms_uv vin_share_sum_uv}
} -match near -result [list [expr {sqrt([device_power $devices] / 1.005) * 1e6}] \
    [expr {sqrt([device_power $devices]) * 1e6}]]

test noise-2.1 {device totals 2 % above the total} -body {
    failure [run_post noise [post_case noise_over]]
} -match glob -result {1 {noise: *carry 102.00% of the total power*}}

test noise-2.2 {no total line} -body {
    failure [run_post noise [post_case noise_nototal]]
} -match glob -result {1 {noise: *has no inoise_total line}}

test noise-2.3 {non-numeric device total} -body {
    failure [run_post noise [post_case noise_garbled]]
} -match glob -result {1 {noise: *noise_shares.txt line *: value of *xm2pb.nsg13_lv_pmos is not a number: "n/a"}}

test noise-2.4 {negative device total} -body {
    failure [run_post noise [post_case noise_negative]]
} -match glob -result {1 {noise: *noise_shares.txt: *xlbp1.nsg13_lv_pmos -1.8e-7 is negative}}

test noise-2.5 {no noise_shares.txt} -body {
    failure [run_post noise [post_case ac]]
} -match glob -result {1 {noise: *noise_shares.txt: no such readable file}}

test noise-2.6 {totals without any device} -body {
    failure [run_post noise [post_case noise_nodevice]]
} -match glob -result {1 {noise: *noise_shares.txt lists no device totals}}

test noise-2.7 {a failed run prints no share} -body {
    dict get [run_post noise [post_case noise_over]] output
} -result {}

# ECG transient

set ecg {gain_db phase_deg fit_residual_mv}

test ecg-1.1 {gain and phase of the 20 Hz signal after READY} -body {
    pick [run_post ecg [post_case ecg]] {gain_db phase_deg}
} -match near -result {40.0 -5.0}

test ecg-1.2 {residual of an exact signal is below 10 nV} -body {
    expr {[pick [run_post ecg [post_case ecg]] fit_residual_mv] < 1e-5}
} -result 1

test ecg-1.3 {figures and nothing on stderr} -body {
    set run [run_post ecg [post_case ecg]]
    list [dict get $run status] [dict keys [figures $run]] [dict get $run errors]
} -result [list 0 $ecg {}]

test ecg-1.4 {an output of twice the gain reads 6 dB high} -body {
    pick [run_post ecg [post_case ecg_double]] {gain_db phase_deg}
} -match near -result [list [expr {20.0 * log10(200.0)}] -5.0]

test ecg-1.5 {an inverted output keeps its gain and is caught by its phase} -body {
    pick [run_post ecg [post_case ecg_inverted]] {gain_db phase_deg}
} -match near -result {40.0 175.0}

# the 5 mV of 50 Hz on the 100 mV output is not orthogonal to the fit over one 20 Hz period and can move
# the amplitude by 0.39 of itself, which is 0.17 dB, and the phase by 1.12 degrees
test ecg-1.6 {a 50 Hz term on the output within its leak} -body {
    lassign [pick [run_post ecg [post_case ecg_mains]] $ecg] gain phase residual
    list [expr {abs($gain - 40.0) < -20.0 * log10(1.0 - 0.39 * 0.05)}] [expr {abs($phase + 5.0) < 1.12}] \
        [expr {$residual > 0.0 && $residual < 5.0 / sqrt(2.0)}]
} -result {1 1 1}

test ecg-1.7 {a READY glitch before PD release is not taken} -body {
    pick [run_post ecg [post_case ecg_glitch]] {gain_db phase_deg}
} -match near -result {40.0 -5.0}

test ecg-1.8 {the glitch taken as READY would start the window with the output at the rail} -body {
    set table [read_table [file join [post_case ecg_glitch] ecg.dat]]
    set fit [sine_fit [column $table time] [column $table vod] 20.0 2.3e-3 52.3e-3]
    expr {abs(20.0 * log10([dict get $fit amplitude] / 1e-3) - 40.0) > 0.5}
} -result 1

test ecg-2.1 {record ends inside the window} -body {
    failure [run_post ecg [post_case ecg_short]]
} -match glob -result {1 {ecg: vin: record ends at 0.02994*, before the window does at 0.05348*}}

test ecg-2.2 {fewer than 50 samples in the window} -body {
    failure [run_post ecg [post_case ecg_sparse]]
} -match glob -result {1 {ecg: vin: 40 samples fall in the window *, fewer than 50}}

test ecg-2.3 {flat input} -body {
    failure [run_post ecg [post_case ecg_flat]]
} -match glob -result {1 {ecg: vin: input amplitude at 20 Hz is not positive*}}

test ecg-2.4 {READY never rises} -body {
    failure [run_post ecg [post_case ecg_noready]]
} -match glob -result {1 {ecg: READY: signal never rises*}}

test ecg-2.9 {READY high only before PD release} -body {
    failure [run_post ecg [post_case ecg_glitch_only]]
} -match glob -result {1 {ecg: READY: signal never rises through 0.0 at or after 0.00099*}}

test ecg-2.10 {PD never released} -body {
    failure [run_post ecg [post_case ecg_nopd]]
} -match glob -result {1 {ecg: PD release: signal never falls*}}

test ecg-2.11 {pd column missing} -body {
    failure [run_post ecg [post_case ecg_nopdcolumn]]
} -match glob -result {1 {ecg: *ecg.dat has no column pd*}}

test ecg-2.5 {vin column missing} -body {
    failure [run_post ecg [post_case ecg_nocolumn]]
} -match glob -result {1 {ecg: *ecg.dat has no column vin*}}

test ecg-2.6 {ragged row} -body {
    failure [run_post ecg [post_case ecg_garbled]]
} -match glob -result {1 {ecg: *ecg.dat line 102: 5 values for 6 columns}}

test ecg-2.7 {no ecg.dat} -body {
    failure [run_post ecg [post_case ac]]
} -match glob -result {1 {ecg: *ecg.dat: no such readable file}}

test ecg-2.8 {a failed run prints no figure} -body {
    dict get [run_post ecg [post_case ecg_short]] output
} -result {}

# signoff folder

foreach bench {wakeup op stability noise ecg} {
    test folder-1.$bench "$bench without SIGNOFF_DIR" -body {
        failure [run_post $bench {}]
    } -result [list 1 "$bench: SIGNOFF_DIR is not set"]

    test folder-2.$bench "$bench with SIGNOFF_DIR naming no folder" -body {
        failure [run_post $bench [post_case absent]]
    } -match glob -result [list 1 "$bench: SIGNOFF_DIR * is not a folder"]

    test folder-3.$bench "$bench refuses a run whose operating point fell back to a transient" -body {
        failure [run_post $bench [post_case fallback]]
    } -match glob -result [list 1 "$bench: *run.log line 15: the DC operating point did not converge (\"Note: Transient op started\")"]

    test folder-4.$bench "$bench without run.log" -body {
        failure [run_post $bench [post_case nolog]]
    } -match glob -result [list 1 "$bench: *run.log: no such readable file"]
}

cleanupTests
