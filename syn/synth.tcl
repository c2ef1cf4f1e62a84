set top     $::env(SEQ_TOP)
set source  $::env(SEQ_SOURCE)
set liberty $::env(SEQ_LIBERTY)
set json    $::env(SEQ_JSON)
set report  $::env(SEQ_STAT)
set params  [expr {[info exists ::env(SEQ_PARAMS)] ? $::env(SEQ_PARAMS) : ""}]

set keep_out {
  sg13g2_sdf* sg13g2_dl* sg13g2_lgcp* sg13g2_slgcp* sg13g2_decap*
  sg13g2_antennanp sg13g2_sighold sg13g2_fill* sg13g2_ebufn* sg13g2_einvn*
  sg13g2_dfrbpq* sg13g2_dfrbp_2
}
set dont_use {}
foreach cell $keep_out {
  lappend dont_use -dont_use $cell
}

# outputs that drive analog switches or reset the counting part, and must come from a flop pin
set flop_ports {
  seq_aon {rst_n}
  seq_count {fs_gate_c fs_c ready_c mode_bias_c}
}

# elaborate
set overrides {}
foreach assignment $params {
  lappend overrides -G $assignment
}
yosys read_liberty -lib $liberty
yosys read_slang {*}$overrides --top $top $source
yosys hierarchy -check -top $top

# generic synthesis
yosys synth -top $top -flatten -nofsm

# map to the kit cells
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO

# split buses and purge aliases first, because insbuf would otherwise buffer
# the internal names of flop outputs and put a gate after the register
yosys splitnets
yosys opt_clean -purge
yosys insbuf -buf sg13g2_buf_1 A X
yosys opt_clean
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:*

# structural checks
yosys check -assert
yosys select -assert-none {t:$*}
yosys select -assert-none {*}[lmap cell $keep_out {string cat t: $cell}]
yosys select -assert-min 1 t:sg13g2_*

if {[dict exists $flop_ports $top]} {
  foreach port [dict get $flop_ports $top] {
    yosys select -assert-count 1 w:$port %ci1 w:$port %d
    yosys select -assert-count 1 w:$port %ci1:+\[Q,Q_N\] t:sg13g2_dfrbp_1 %i
  }
}

# results
yosys tee -q -o $report stat -liberty $liberty
yosys write_json $json
