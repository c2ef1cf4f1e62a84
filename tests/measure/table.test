source [file join [file dirname [file normalize [info script]]] common.tcl]

proc table_case {name} {
    file join $::cases table $name
}

# readable tables

test table-1.1 {ngspice layout gives lower-case columns in file order} -body {
    dict keys [read_table [table_case good.dat]]
} -result {time v(in) v(out) vdd}

test table-1.2 {values are read as numbers} -body {
    set table [read_table [table_case good.dat]]
    concat [column $table time] [column $table v(out)]
} -match near -result {0 1e-3 2e-3 3e-3 0 0.632120559 0.864664717 0.950212932}

test table-1.3 {columns are matched case-insensitively} -body {
    set table [read_table [table_case good.dat] {TIME v(IN) VDD}]
    column $table V(In)
} -match near -result {0 1 1 1}

test table-1.4 {a required column that is absent fails} -body {
    read_table [table_case good.dat] {time vocm}
} -returnCodes error -match glob -result {*good.dat has no column vocm*}

test table-1.5 {an absent column fails on lookup} -body {
    column [read_table [table_case good.dat]] vod
} -returnCodes error -match glob -result {no column vod*}

# unreadable tables

test table-2.1 {missing file} -body {
    read_table [table_case absent.dat]
} -returnCodes error -match glob -result {*absent.dat: no such readable file}

test table-2.2 {empty file} -body {
    read_table [table_case empty.dat]
} -returnCodes error -match glob -result {*empty.dat is empty}

test table-2.3 {blank lines only} -body {
    read_table [table_case blank.dat]
} -returnCodes error -match glob -result {*blank.dat is empty}

test table-2.4 {header without data} -body {
    read_table [table_case header_only.dat]
} -returnCodes error -match glob -result {*header_only.dat holds 0 data rows*}

test table-2.5 {one data row gives no scale} -body {
    read_table [table_case one_row.dat]
} -returnCodes error -match glob -result {*one_row.dat holds 1 data rows*}

test table-2.6 {word in a data row} -body {
    read_table [table_case word.dat]
} -returnCodes error -match glob -result {*word.dat line 3: "error" in column vod is not a number}

test table-2.7 {nan in a data row} -body {
    read_table [table_case nan.dat]
} -returnCodes error -match glob -result {*nan.dat line 3: "nan" in column tdb is not a number}

test table-2.8 {short row} -body {
    read_table [table_case short_row.dat]
} -returnCodes error -match glob -result {*short_row.dat line 3: 2 values for 3 columns}

test table-2.9 {long row} -body {
    read_table [table_case long_row.dat]
} -returnCodes error -match glob -result {*long_row.dat line 3: 4 values for 3 columns}

test table-2.10 {repeated scale value} -body {
    read_table [table_case repeated_scale.dat]
} -returnCodes error -match glob -result {*repeated_scale.dat line 4: time 1.00000000e-03 does not increase*}

test table-2.11 {falling scale} -body {
    read_table [table_case falling_scale.dat]
} -returnCodes error -match glob -result {*falling_scale.dat line 4: frequency 1.00000000e+01 does not increase*}

test table-2.12 {column named twice, differing in case} -body {
    read_table [table_case duplicate_name.dat]
} -returnCodes error -match glob -result {*duplicate_name.dat line 1: column vod is named twice}

test table-2.13 {data without a header line} -body {
    read_table [table_case no_header.dat]
} -returnCodes error -match glob -result {*no_header.dat line 1: header holds a number*}

# ngspice print lines

test print-1.1 {names keep their spaces and file order, repeats included} -body {
    set pairs [read_print [table_case print.txt]]
    list [llength $pairs] [lindex $pairs 16] [lindex $pairs 20] [lindex $pairs 22]
} -result {34 {inoise_total_n.xdut.xcore.xcmfb.xrsp.nr1_body thermal noise} inoise_total_n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos_flicker inoise_total_n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos_flicker}

test print-1.2 {values are read as numbers} -body {
    set pairs [read_print [table_case print.txt]]
    list [lindex $pairs 1] [lindex $pairs 17] [lindex $pairs end]
} -match near -result {1.295478e-04 5.036977e-08 6.884117e-04}

test print-2.1 {missing file} -body {
    read_print [table_case absent.txt]
} -returnCodes error -match glob -result {*absent.txt: no such readable file}

test print-2.2 {empty file} -body {
    read_print [table_case empty.dat]
} -returnCodes error -match glob -result {*empty.dat is empty}

test print-2.3 {blank lines only} -body {
    read_print [table_case blank.dat]
} -returnCodes error -match glob -result {*blank.dat is empty}

test print-2.4 {a line without the equals sign} -body {
    read_print [table_case print_garbled.txt]
} -returnCodes error -match glob -result {*print_garbled.txt line 2: "inoise_total_n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos 2.235439e-05" is not a name = value line}

test print-2.5 {a word for a value} -body {
    read_print [table_case print_word.txt]
} -returnCodes error -match glob -result {*print_word.txt line 2: value of inoise_total_n.xdut.xcore.xfdda.xm1pa.nsg13_lv_pmos is not a number: "n/a"}

test print-2.6 {a wrdata table is not a print file} -body {
    read_print [table_case good.dat]
} -returnCodes error -match glob -result {*good.dat line 1: "Time * vdd" is not a name = value line}

# operating point in the ngspice log

test dcop-1.1 {a log whose operating point converged, after gmin stepping} -body {
    require_dc_op [table_case run_clean.log]
} -result {}

test dcop-2.1 {fallback to a transient that reports success} -body {
    require_dc_op [table_case run_fallback.log]
} -returnCodes error -match glob -result {*run_fallback.log line 18: the DC operating point did not converge ("Note: Transient op started")}

test dcop-2.2 {fallback to a transient that fails} -body {
    require_dc_op [table_case run_transient_failed.log]
} -returnCodes error -match glob -result {*run_transient_failed.log line 19: * ("Note: Transient op started")}

test dcop-2.3 {failed transient operating point on its own} -body {
    require_dc_op [table_case run_unrecorded.log]
} -returnCodes error -match glob -result {*run_unrecorded.log line 6: * ("Error: Transient op failed, cause unrecorded")}

test dcop-2.4 {failed DC solution} -body {
    require_dc_op [table_case run_dc_failed.log]
} -returnCodes error -match glob -result {*run_dc_failed.log line 10: * ("DC solution failed -")}

test dcop-2.5 {missing log} -body {
    require_dc_op [table_case absent.log]
} -returnCodes error -match glob -result {*absent.log: no such readable file}

test dcop-2.6 {empty log} -body {
    require_dc_op [table_case empty.dat]
} -returnCodes error -match glob -result {*empty.dat is empty}

test dcop-2.7 {log of blank lines} -body {
    require_dc_op [table_case blank.dat]
} -returnCodes error -match glob -result {*blank.dat is empty}

cleanupTests
