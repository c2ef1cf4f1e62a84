proc fail {message} {
  puts stderr "check_tran: $message"
  exit 1
}

if {[llength $argv] != 4} {
  fail "usage: check_tran.tcl LOG N_BIAS N_GATE N_FS"
}
lassign $argv log n_bias n_gate n_fs
foreach count [list $n_bias $n_gate $n_fs] {
  if {![string is integer -strict $count] || $count < 1} {
    fail "counts must be positive integers: $n_bias $n_gate $n_fs"
  }
}
if {[catch {open $log r} handle]} {
  fail "cannot read $log"
}
set text [read $handle]
close $handle

# run must have finished its one analysis
foreach pattern {{Timestep too small} {aborted} {failed!} {^Error}} {
  if {[regexp -line -- $pattern $text line]} {
    fail "ngspice reported: $line"
  }
}
if {[regexp -all {Measurements for Transient Analysis} $text] != 1} {
  fail "expected exactly one block of transient measurements in $log"
}

# name = value lines of the measurement block
set figures [dict create]
set block [string range $text [string first "Measurements for Transient Analysis" $text] end]
foreach line [split $block \n] {
  if {[regexp {^\s*([a-z_0-9]+)\s+=\s+(\S+)} $line -> name value]} {
    if {[dict exists $figures $name]} {
      fail "figure $name printed twice"
    }
    dict set figures $name $value
  }
}

set settled [expr {$n_bias + $n_gate + $n_fs}]

# figure, rule, limit
set rules [list \
  rst_n_edge          edge 2 \
  fs_gate_edge        edge [expr {3 + $n_bias}] \
  fs_edge             edge [expr {3 + $n_bias + $n_gate}] \
  ready_edge          edge [expr {3 + $settled}] \
  t_ready_us          show {} \
  fs_gate_close_us    below 1 \
  drop_edge           edge 3 \
  fs_gate_up_edge     edge 3 \
  mode_bias_edge      edge 4 \
  return_edge         edge [expr {4 + $settled}] \
  t_return_us         show {} \
  vddl_pd_mv          show {} \
  vddl_pd_fraction    below 0.1 \
  vddl_up_periods     below 1 \
  clk_g_pd_fraction   below 0.1 \
  ready_pd_fraction   below 0.1 \
  fs_gate_pd_fraction below 0.1 \
  idd_pd_na           show {} \
  idd_ready_na        show {} \
]

set passed 0
set failed 0
foreach {name rule limit} $rules {
  set value [expr {[dict exists $figures $name] ? [dict get $figures $name] : "-"}]
  if {![string is double -strict $value]} {
    puts [format "%-20s %-12s FAIL not measured" $name $value]
    incr failed
    continue
  }
  set shown [format %.4g $value]
  switch -- $rule {
    edge {
      # the output moves one clk-to-q delay after its edge
      set whole [expr {int(floor($value))}]
      set good [expr {$whole == $limit && $value - $whole < 0.5}]
      set want "edge $limit"
      set shown $whole
    }
    below {
      set good [expr {$value < $limit}]
      set want "below $limit"
    }
    show {
      puts [format "%-20s %s" $name $shown]
      continue
    }
  }
  if {$good} {
    incr passed
    puts [format "%-20s %-12s ok, %s" $name $shown $want]
  } else {
    incr failed
    puts [format "%-20s %-12s FAIL, %s" $name $shown $want]
  }
}

puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
