package require json

proc fail {message} {
  puts stderr "write_spice: $message"
  exit 1
}

proc read_text {path} {
  if {[catch {open $path r} handle]} {
    fail "cannot read $path"
  }
  set text [read $handle]
  close $handle
  return $text
}

# pin order of every kit cell, continuation lines joined
proc read_pin_order {path} {
  set text [regsub -all {\r?\n\+} [read_text $path] " "]
  set order [dict create]
  foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name pins]} {
      set names {}
      foreach pin $pins {
        if {[string first = $pin] < 0} {
          lappend names $pin
        }
      }
      dict set order $name $names
    }
  }
  if {[dict size $order] == 0} {
    fail "no .subckt found in $path"
  }
  return $order
}

# plain spice node name, unique without regard to case
proc node_name {raw} {
  global used
  set name [regsub -all {[^A-Za-z0-9_]+} [string trimleft $raw \\] _]
  set name [string trim $name _]
  if {$name eq "" || [string is digit [string index $name 0]]} {
    set name n$name
  }
  if {[string tolower $name] in {0 gnd vdd vss}} {
    set name ${name}_net
  }
  set unique $name
  set suffix 1
  while {[dict exists $used [string tolower $unique]]} {
    set unique ${name}_$suffix
    incr suffix
  }
  dict set used [string tolower $unique] 1
  return $unique
}

proc bit_names {base bits} {
  if {[llength $bits] == 1} {
    return [list $base]
  }
  set names {}
  for {set index 0} {$index < [llength $bits]} {incr index} {
    lappend names ${base}_$index
  }
  return $names
}

# arguments
set options [dict create -note ""]
if {[llength $argv] % 2} {
  fail "odd argument list: $argv"
}
foreach {key value} $argv {
  if {$key ni {-json -cells -top -source -out -note}} {
    fail "unknown option $key"
  }
  dict set options $key $value
}
foreach key {-json -cells -top -source -out} {
  if {![dict exists $options $key]} {
    fail "missing $key"
  }
}
set top [dict get $options -top]

set pin_order [read_pin_order [dict get $options -cells]]

if {[catch {json::json2dict [read_text [dict get $options -json]]} design]} {
  fail "cannot parse [dict get $options -json]: $design"
}
if {![dict exists $design modules $top]} {
  fail "module $top not found in [dict get $options -json]"
}
set module [dict get $design modules $top]

set used [dict create vdd 1 vss 1]
set net [dict create]
set port_list {}

# ports keep their names, buses are split msb first
dict for {port info} [dict get $module ports] {
  set bits [dict get $info bits]
  set names [bit_names $port $bits]
  for {set index [expr {[llength $bits] - 1}]} {$index >= 0} {incr index -1} {
    set bit [lindex $bits $index]
    if {![string is integer -strict $bit]} {
      fail "port $port is tied to constant $bit"
    }
    if {[dict exists $net $bit]} {
      fail "port $port shares a net with port [dict get $net $bit]"
    }
    set name [node_name [lindex $names $index]]
    if {$name ne [lindex $names $index]} {
      fail "port $port does not make a plain node name"
    }
    dict set net $bit $name
    lappend port_list $name
  }
}

# named nets, public names first
set public {}
set private {}
dict for {name info} [dict get $module netnames] {
  if {[dict get $info hide_name]} {
    lappend private $name
  } else {
    lappend public $name
  }
}
foreach name [concat [lsort -dictionary $public] [lsort -dictionary $private]] {
  set bits [dict get $module netnames $name bits]
  foreach bit $bits raw [bit_names $name $bits] {
    if {[string is integer -strict $bit] && ![dict exists $net $bit]} {
      dict set net $bit [node_name $raw]
    }
  }
}

# cell instances in kit pin order
set lines {}
set cells [dict get $module cells]
foreach cell [lsort -dictionary [dict keys $cells]] {
  set type [dict get $cells $cell type]
  if {![dict exists $pin_order $type]} {
    fail "cell $cell of type $type is not in [dict get $options -cells]"
  }
  set pins [dict get $pin_order $type]
  set connections [dict get $cells $cell connections]
  set directions [dict get $cells $cell port_directions]
  dict for {pin bits} $connections {
    if {$pin ni $pins} {
      fail "cell $cell ($type) has pin $pin that the kit does not list"
    }
  }
  set instance X[node_name $cell]
  set nodes {}
  foreach pin $pins {
    if {$pin in {VDD VSS}} {
      lappend nodes $pin
      continue
    }
    if {![dict exists $connections $pin] || [llength [dict get $connections $pin]] == 0} {
      if {[dict exists $directions $pin] && [dict get $directions $pin] eq "output"} {
        lappend nodes [node_name ${cell}_$pin]
        continue
      }
      fail "input $pin of cell $cell ($type) is not connected"
    }
    set bits [dict get $connections $pin]
    if {[llength $bits] != 1} {
      fail "pin $pin of cell $cell is [llength $bits] bits wide"
    }
    set bit [lindex $bits 0]
    if {![string is integer -strict $bit]} {
      fail "pin $pin of cell $cell is tied to constant $bit"
    }
    if {![dict exists $net $bit]} {
      dict set net $bit [node_name n$bit]
    }
    lappend nodes [dict get $net $bit]
  }
  lappend lines "$instance [join $nodes] $type"
}
if {[llength $lines] == 0} {
  fail "module $top has no cells"
}

# netlist
set note [dict get $options -note]
set header "* $top written by [info script] from [dict get $options -source]"
if {$note ne ""} {
  append header " ($note)"
}
set text "$header\n.subckt $top [join $port_list] VDD VSS\n[join $lines \n]\n.ends $top\n"

set out [dict get $options -out]
if {[catch {open $out.tmp w} handle]} {
  fail "cannot write $out"
}
puts -nonewline $handle $text
close $handle
file rename -force $out.tmp $out
