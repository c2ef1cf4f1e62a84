source [file join [file dirname [file normalize [info script]]] common.tcl]

set relative 1e-9

set frequency [log_grid 0.01 1e4 5]
set sparse [log_grid 0.01 1e4 1]
set white [lmap f $frequency {expr {20e-9}}]

# 100 nV/rtHz at 1 Hz
set flicker [lmap f $sparse {expr {sqrt(1e-14 / $f)}}]
set inverse [lmap f $sparse {expr {1e-7 / $f}}]
set rising [lmap f $sparse {expr {1e-9 * $f}}]

test rms-1.1 {white density between off-grid limits} -body {
    integrate_rms $frequency $white 0.5 150.0
} -match near -result [expr {20e-9 * sqrt(149.5)}]

test rms-1.2 {1/f power, one point a decade} -body {
    integrate_rms $sparse $flicker 0.5 150.0
} -match near -result [expr {sqrt(1e-14 * log(300.0))}]

test rms-1.3 {1/f^2 power} -body {
    integrate_rms $sparse $inverse 0.5 150.0
} -match near -result [expr {1e-7 * sqrt(1.0 / 0.5 - 1.0 / 150.0)}]

test rms-1.4 {f^2 power} -body {
    integrate_rms $sparse $rising 0.5 150.0
} -match near -result [expr {1e-9 * sqrt((150.0 ** 3 - 0.5 ** 3) / 3.0)}]

test rms-1.5 {limits on grid points, whole record} -body {
    integrate_rms $sparse $flicker 0.01 1e4
} -match near -result [expr {sqrt(1e-14 * log(1e6))}]

test rms-1.6 {limits inside one segment} -body {
    integrate_rms $sparse $flicker 2.0 3.0
} -match near -result [expr {sqrt(1e-14 * log(1.5))}]

test rms-1.7 {separate bands add in power} -body {
    expr {hypot([integrate_rms $sparse $flicker 0.5 10.0], [integrate_rms $sparse $flicker 10.0 150.0])}
} -match near -result [integrate_rms $sparse $flicker 0.5 150.0]

test rms-1.8 {zero density is taken linear in power} -body {
    integrate_rms {1 2 3} {0 2 2} 1.0 3.0
} -match near -result [expr {sqrt(2.0 + 4.0)}]

test rms-2.1 {upper limit beyond the data} -body {
    integrate_rms $sparse $flicker 0.5 2e4
} -returnCodes error -match glob -result {0.5 to 2e4 Hz is not inside the data*}

test rms-2.2 {lower limit below the data} -body {
    integrate_rms $sparse $flicker 0.001 150.0
} -returnCodes error -match glob -result {0.001 to 150.0 Hz is not inside the data*}

test rms-2.3 {limits in the wrong order} -body {
    integrate_rms $sparse $flicker 150.0 0.5
} -returnCodes error -result {lower limit 150.0 is not below the upper limit 0.5}

test rms-2.4 {negative density} -body {
    integrate_rms {1 10 100} {1e-8 -1e-8 1e-8} 1.0 100.0
} -returnCodes error -result {density -1e-8 at 10 Hz is negative}

test rms-2.5 {density with fewer points than frequency} -body {
    integrate_rms {1 10 100} {1e-8 1e-8} 1.0 100.0
} -returnCodes error -result {frequency has 3 points and density has 2}

test rms-2.6 {non-numeric limit} -body {
    integrate_rms {1 10 100} {1e-8 1e-8 1e-8} 1.0 top
} -returnCodes error -match glob -result {upper limit is not a number*}

# device totals

set print [read_print [file join $cases table print.txt]]

test devices-1.1 {device totals only, components and output noise left out} -body {
    dict keys [noise_devices $print]
} -result {d.xdut.xcore.xfdda.xdap.douter d.xdut.xcore.xfdda.xdap.douteredge0 n.xdut.xcore.xcmfb.xrsp.nr1 n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos n.xdut.xfb.xpap1.nsg13_lv_pmos}

test devices-1.2 {values, the larger kept of a device listed twice} -body {
    dict values [noise_devices $print]
} -match near -result {1.349344e-07 4.871262e-08 5.668052e-10 2.235439e-05 3.301870e-06}

test devices-1.3 {output noise under its own prefix} -body {
    set devices [noise_devices $print onoise_total]
    list [dict keys $devices] [format %.6e [dict values $devices]]
} -result {n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos 6.884117e-04}

test devices-1.4 {a diode generator is dropped only when its diode is listed} -body {
    dict keys [noise_devices {
        inoise_total_d.xdut.xcore.xfdda.xdap.douter_id 1e-7
        inoise_total_d.xdut.xcore.xfdda.xdbp.douter 2e-7
        inoise_total_d.xdut.xcore.xfdda.xdbp.douter_id 2e-7
    }]
} -result {d.xdut.xcore.xfdda.xdap.douter_id d.xdut.xcore.xfdda.xdbp.douter}

test devices-1.5 {top-level and other elements are not device totals} -body {
    noise_devices {
        inoise_total 1e-6 inoise_total_r1 1e-7 inoise_total_r.xelectrode.r1 1e-7
        inoise_total_n.xdut.xcore.xfdda.xm1pa.nsg13_hv_pmos 1e-7 inoise_total_n.xdut.xm1.nsg13_lv_nmos 2e-7
    }
} -result {n.xdut.xm1.nsg13_lv_nmos 2e-7}

test devices-1.6 {no device totals at all} -body {
    noise_devices {inoise_total 1e-6 onoise_total 1e-4}
} -result {}

test devices-2.1 {negative device total} -body {
    noise_devices [read_print [file join $cases table print_negative.txt]]
} -returnCodes error -result {inoise_total_n.xdut.xcore.xfdda.xm1pb.nsg13_lv_pmos -2.235439e-5 is negative}

test devices-2.2 {pair list of odd length} -body {
    noise_devices {inoise_total 1e-6 inoise_total_n.xdut.xm1.nsg13_lv_nmos}
} -returnCodes error -result {pair list has an odd number of elements}

test devices-2.3 {non-numeric device total} -body {
    noise_devices {inoise_total_n.xdut.xm1.nsg13_lv_nmos high}
} -returnCodes error -result {inoise_total_n.xdut.xm1.nsg13_lv_nmos is not a number: "high"}

cleanupTests
