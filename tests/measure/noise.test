source [file join [file dirname [file normalize [info script]]] common.tcl]

set relative 1e-9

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
