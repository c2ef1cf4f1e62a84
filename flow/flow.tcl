# usage: flow.tcl BUILD N_BIAS=n N_GATE=n N_FS=n, prints the worse sequencer module's violations and slack
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here reports.tcl]

set corners {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        if {[file readable $log]} {
            set file [open $log]
            set lines [split [string trimright [read $file]] \n]
            close $file
            puts stderr [join [lrange $lines end-19 end] \n]
        }
        fail "[lindex $args 0] failed ([lindex [split $message \n] end]), log in $log"
    }
}

proc write_config {work module supply params} {
    global root here
    set file [open [file join $work config.mk] w]
    puts $file "export DESIGN_NAME = $module"
    puts $file "export VERILOG_FILES = [file join $root rtl $module.sv]"
    puts $file "export SDC_FILE = [file join $here $module.sdc]"
    if {[llength $params]} {
        puts $file "export VERILOG_TOP_PARAMS = $params"
    }
    if {$supply ne "VDD"} {
        puts $file "export FLOW_SUPPLY = $supply"
        puts $file "export POST_PDN_TCL = [file join $here supply.tcl]"
        puts $file "export PWR_NETS_VOLTAGES = $supply 1.2"
    }
    puts $file "include [file join $here config.mk]"
    close $file
}

# one module from RTL to the final database, then DRC and slack at each corner
proc module_figures {build module supply params} {
    global env corners here
    set work [file join $build $module]
    file delete -force $work
    file mkdir $work
    write_config $work $module $supply $params
    set platform ihp-sg13g2
    set results [file join $work results $platform $module base]
    set reports [file join $work reports $platform $module base]
    set logs [file join $work logs $platform $module base]

    run [file join $work flow.log] make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $work config.mk] WORK_HOME=$work finish

    # the kit's minimal deck without its density rules, which hold for the whole chip after fill
    set drc [file join $work drc.lyrdb]
    run [file join $work drc.log] klayout -zz -rd in_gds=[file join $results 6_final.gds] \
        -rd report_file=$drc -rd densityRules=false -rd threads=2 \
        -r [file join $env(FLOW_HOME) platforms $platform drc sg13g2_minimal.lydrc]

    set figures [dict create violations [expr {
        [flowreport::route_violations [file join $logs 5_2_route.log]]
        + [flowreport::final_violations [file join $reports 6_finish.rpt]]
        + [flowreport::drc_violations $drc]}]]

    foreach {corner liberty} $corners {
        set log [file join $work slack_$corner.log]
        set env(FLOW_LIBERTY) [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib $liberty]
        set env(FLOW_ODB) [file join $results 6_final.odb]
        set env(FLOW_SDC) [file join $results 6_final.sdc]
        set env(FLOW_SPEF) [file join $results 6_final.spef]
        run $log openroad -exit -no_init -threads 1 [file join $here slack.tcl]
        dict for {check value} [flowreport::slack $log] {
            dict set figures ${check}_slack_${corner}_ns $value
        }
    }
    return $figures
}

if {[llength $argv] != 4} {
    fail "usage: flow.tcl BUILD N_BIAS=n N_GATE=n N_FS=n"
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set build [file normalize [lindex $argv 0]]
set params {}
foreach assignment [lrange $argv 1 end] {
    if {![regexp {^(N_BIAS|N_GATE|N_FS)=([0-9]+)$} $assignment -> name value]} {
        fail "not a count: $assignment"
    }
    lappend params $name $value
}

set figures {}
if {[catch {
    foreach {module supply module_params} [list seq_aon VDD {} seq_count VDDL $params] {
        set these [module_figures $build $module $supply $module_params]
        dict set figures $module $these
        puts "$module: [join [lmap {name value} $these {string cat $name " " $value}] {, }]"
    }
    set worst [flowreport::worst $figures]
} message]} {
    fail $message
}

foreach name {violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns} {
    puts "$name = [dict get $worst $name]"
}
