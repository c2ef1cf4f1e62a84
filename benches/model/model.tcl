#!/usr/bin/env tclsh
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require wimqfg::measure
package require wimqfg::model
namespace import ::wimqfg::measure::read_table ::wimqfg::measure::column ::wimqfg::measure::figure \
    ::wimqfg::measure::require_dc_op ::wimqfg::measure::signoff_dir ::wimqfg::measure::step
namespace import ::wimqfg::model::*

set modes {ecg emg}

# bands of the fits: the open-loop pole above the quasi-floating gates' corner, the noise over the row's band
set pole_band {5.0 200.0}
set noise_band {0.5 150.0}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq {}} {
        error "$name is not set"
    }
    return $::env($name)
}

# one deck of benches/model, with the corner's header, the cells and the channel ahead of its body
proc spice {name {overrides {}} {tag {}}} {
    global root folder
    set channel [open [file join $root benches model $name.sp] r]
    set text [read $channel]
    close $channel
    set split [string first \n $text]
    set body [with_overrides [string range $text $split end] $overrides]
    set run [expr {$tag eq {} ? $name : "${name}_$tag"}]
    set deck [file join $folder $run.sp]
    set log [file join $folder $run.log]
    set channel [open $deck w]
    puts $channel [string range $text 0 $split-1]
    puts $channel ".include [environment SIGNOFF_HEADER]"
    puts $channel ".include [environment SIGNOFF_NETLIST]"
    puts $channel ".include [file join $root ip chan.spice]"
    puts -nonewline $channel $body
    close $channel

    set status [catch {
        exec -ignorestderr env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b $deck >& $log
    } message]
    if {$status} {
        error "$run: ngspice failed ($message), see $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error} $line] || [string match -nocase "*not plausible*" $line]} {
            error "$run: [string trim $line], see $log"
        }
    }
    # every analysis starts from an operating point
    require_dc_op $log
    read_figures $log
}

proc complex_column {table name} {
    lmap re [column $table real($name)] im [column $table imag($name)] {list $re $im}
}

proc main {} {
    global root folder modes pole_band noise_band
    set folder [signoff_dir]
    set corner [environment SIGNOFF_CORNER]
    set vdd [environment SIGNOFF_VDD]
    file copy -force [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    cd $folder

    # core open loop, both modes
    set core [spice core]
    set wanted {vcm_ohm}
    foreach mode $modes {
        lappend wanted op_${mode}_outcm_v op_${mode}_vcm_v op_${mode}_ap_v op_${mode}_bp_v op_${mode}_vpr_v \
            alpha_${mode}_db beta_${mode}_db bias_${mode}_ib1_na bias_${mode}_ib2_na bias_${mode}_ib3_na
    }
    require_figures $core $wanted "core bench"

    set parameters [dict create VDD $vdd]
    foreach mode $modes {
        set key [string toupper $mode]
        step "open loop, $mode" {
            set columns {frequency real(va) imag(va) real(vb) imag(vb) real(vo) imag(vo)}
            set a [read_table a_$mode.dat $columns]
            set b [read_table b_$mode.dat $columns]
            set f [column $a frequency]
            if {$f ne [column $b frequency]} {
                error "the two runs have different frequencies"
            }
            set gains [open_loop [complex_column $a va] [complex_column $a vb] [complex_column $a vo] \
                [complex_column $b va] [complex_column $b vb] [complex_column $b vo]]
            set side_a [fit_pole $f [lmap pair $gains {lindex $pair 0}] {*}$pole_band]
            set side_b [fit_pole $f [lmap pair $gains {lindex $pair 1}] {*}$pole_band]
        }
        dict set parameters GAIN_A_$key [dict get $side_a gain]
        dict set parameters GAIN_B_$key [dict get $side_b gain]
        dict set parameters POLE_$key [dict get $side_b pole]
        figure pole_a_${mode}_hz [dict get $side_a pole]

        # gain network at this mode's operating point
        set levels [dict create ap_v [dict get $core op_${mode}_ap_v] bp_v [dict get $core op_${mode}_bp_v] \
            out_v [dict get $core op_${mode}_outcm_v] vcm_v [dict get $core op_${mode}_vcm_v] \
            vpr_v [dict get $core op_${mode}_vpr_v]]
        set network [spice network $levels $mode]
        require_figures $network {cin_f cf_f c2_f cpa_network_f ga_s gb_s} "network bench, $mode"
        dict set parameters GA_$key [dict get $network ga_s]
        dict set parameters GB_$key [dict get $network gb_s]
        if {$mode eq "ecg"} {
            set cin [dict get $network cin_f]
            set cf [dict get $network cf_f]
            set c2 [dict get $network c2_f]
            set alpha [expr {10.0 ** ([dict get $core alpha_ecg_db] / 20.0)}]
            set beta [expr {10.0 ** ([dict get $core beta_ecg_db] / 20.0)}]
            dict set parameters CIN $cin
            dict set parameters CF $cf
            dict set parameters C2 $c2
            dict set parameters CPA [expr {$cin / $alpha - $cin}]
            dict set parameters CPB [expr {$cf / $beta - $cf - $c2}]
            figure cpa_network_f [dict get $network cpa_network_f]
        }
    }
    foreach name {CIN CF C2 CPA CPB GA_ECG GB_ECG GA_EMG GB_EMG} {
        if {[dict get $parameters $name] <= 0.0} {
            error "$name [dict get $parameters $name] is not positive"
        }
    }
    dict set parameters VOCM [dict get $core op_ecg_outcm_v]
    dict set parameters TAU_CM [expr {[dict get $core vcm_ohm] * 2.0 * ([dict get $parameters CIN] + [dict get $parameters CPA])}]

    # input-referred noise density, ECG mode
    set noise [spice noise]
    require_figures $noise {noise_total_uv} "noise bench"
    step "noise fit" {
        set table [read_table noise_density.dat {frequency density}]
        set fit [fit_noise [column $table frequency] [column $table density] {*}$noise_band]
    }
    dict set parameters NOISE_WHITE [dict get $fit white]
    dict set parameters NOISE_FLICKER [dict get $fit flicker]
    dict set parameters NOISE_LEAKAGE [dict get $fit leakage]
    figure noise_spice_uv [dict get $noise noise_total_uv]
    figure noise_fit_uv [expr {1e6 * [noise_rms $fit {*}$noise_band]}]

    # parameter file and the model in Icarus
    set channel [open model_params.svh w]
    puts $channel [parameter_lines $parameters]
    close $channel
    dict for {name value} $parameters {
        figure param_[string tolower $name] $value
    }
    set sources [lmap file {model/chan_model.sv model/afe_model.sv rtl/seq_clamp.sv rtl/seq_aon.sv
        rtl/seq_count.sv rtl/seq.sv benches/model/awake_model.sv benches/model/gain_tb.sv} {file join $root $file}]
    file delete -force model_gain.dat
    step "iverilog" {exec -ignorestderr iverilog -g2012 -I $folder -o gain_tb.vvp {*}$sources >& iverilog.log}
    step "vvp" {exec -ignorestderr vvp -n gain_tb.vvp >& vvp.log}
    set log [read_figures vvp.log]
    require_figures $log {ready_ms} "model run"
    figure model_ready_ms [dict get $log ready_ms]
    set record [read_table model_gain.dat {time vin vout}]
    set time [column $record time]
    set model_db [gain_db_of $time [column $record vin] [column $record vout] 20.0 [lindex $time 0] [lindex $time end]]

    # transistors, same corner
    set channel_gain [spice gain]
    require_figures $channel_gain {gain_pins_db gain_source_db} "gain bench"
    set transistor_db [dict get $channel_gain gain_pins_db]

    figure gain_model_db $model_db
    figure gain_transistor_db $transistor_db
    figure gain_error_db [expr {abs($model_db - $transistor_db)}]
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
