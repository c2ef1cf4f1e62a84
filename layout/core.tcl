# device sizes, from ip/fdda.spice and ip/cmfb.spice: finger width and length (um), fingers, then drain gate source bulk
set devices {
    MB1   pmos 2    4    1   IB1  IB1  VDD  VDD
    MBN1  pmos 2    4    1   VBN  IB1  VDD  VDD
    MBN2  nmos 2    8    1   VBN  VBN  VSS  VSS
    MT1   pmos 2    4    10  S1   IB1  VDD  VDD
    MT2   pmos 2    4    10  S2   IB1  VDD  VDD
    M1PA  pmos 5    2    1   DP   GAP  S1   AP
    M1PB  pmos 5    2    1   DP   GAP  S1   AP
    M1NA  pmos 5    2    1   DN   GAN  S1   AN
    M1NB  pmos 5    2    1   DN   GAN  S1   AN
    M2PA  pmos 5    2    1   DN   GBP  S2   BP
    M2PB  pmos 5    2    1   DN   GBP  S2   BP
    M2NA  pmos 5    2    1   DP   GBN  S2   BN
    M2NB  pmos 5    2    1   DP   GBN  S2   BN
    MCP   pmos 5    2    12  O1P  VGB  DP   DP
    MCN   pmos 5    2    12  O1N  VGB  DN   DN
    MLFP  nmos 2    8    5   O1P  VBN  VSS  VSS
    MLFN  nmos 2    8    5   O1N  VBN  VSS  VSS
    MLTP  nmos 2    8    5   O1P  CMC  VSS  VSS
    MLTN  nmos 2    8    5   O1N  CMC  VSS  VSS
    MB2   pmos 2    4    1   IB2  IB2  VDD  VDD
    M4P   pmos 2    4    8   D4P  IB2  VDD  VDD
    M4N   pmos 2    4    8   D4N  IB2  VDD  VDD
    M4CP  pmos 2    1    8   OUTP VPC  D4P  VDD
    M4CN  pmos 2    1    8   OUTN VPC  D4N  VDD
    MPC1  pmos 0.5  8    1   VPC  VPC  VDD  VDD
    MPC2  nmos 2    8    1   VPC  VBN  VSS  VSS
    M3P   nmos 5    2    2   D3P  O1P  VSS  VSS
    M3N   nmos 5    2    2   D3N  O1N  VSS  VSS
    M3CP  nmos 5    1    2   OUTP VNC  D3P  VSS
    M3CN  nmos 5    1    2   OUTN VNC  D3N  VSS
    MBC1  pmos 2    4    1   VNC  IB2  VDD  VDD
    MBC2  nmos 0.5  8    1   VNC  VNC  VSS  VSS
    LAP1  pmos 1.7  57   1   VGB  VGB  GAP  VCM
    LAP2  pmos 1.7  57   1   GAP  GAP  VGB  VCM
    LAN1  pmos 1.7  57   1   VGB  VGB  GAN  VCM
    LAN2  pmos 1.7  57   1   GAN  GAN  VGB  VCM
    LBP1  pmos 1.7  57   1   VGB  VGB  GBP  VCM
    LBP2  pmos 1.7  57   1   GBP  GBP  VGB  VCM
    LBN1  pmos 1.7  57   1   VGB  VGB  GBN  VCM
    LBN2  pmos 1.7  57   1   GBN  GBN  VGB  VCM
    RAP   nmos 0.15 4    1   GAP  FSG  VGR  VSS
    RAN   nmos 0.15 4    1   GAN  FSG  VGR  VSS
    RBP   nmos 0.15 4    1   GBP  FSG  VGR  VSS
    RBN   nmos 0.15 4    1   GBN  FSG  VGR  VSS
    RT1   nmos 0.15 4    1   VGRB FSG  VGRM VSS
    RT2   nmos 0.15 4    1   VGRM FSG  VGR  VSS
    RBT   pmos 2    4    5   TR   IB1  VDD  VDD
    RBE   pmos 1    0.13 1   TB   FSGB TR   VDD
    RB1   pmos 4    1    1   XR   VGR0 TB   VDD
    RB2   pmos 4    1    1   VGRB VGRB TB   VDD
    RB3   nmos 1    8    1   XR   XR   VSS  VSS
    RB4   nmos 1    8    1   VGRB XR   XS   VSS
    RBU   pmos 0.5  0.13 1   VGRB FSG  VDD  VDD
    RBIP  pmos 0.5  0.13 1   FSGB FSG  VDD  VDD
    RBIN  nmos 0.3  0.13 1   FSGB FSG  VSS  VSS
    RBS   nmos 2    2    1   XS   FSG  VSS  VSS
    MCB   pmos 2    4    1   IB3  IB3  VDD  VDD
    MCT   pmos 2    4    2   SC   IB3  VDD  VDD
    MC1   pmos 4    1    1   CMC  CMS  SC   SC
    MC2   pmos 4    1    1   CMD  REF  SC   SC
    MCD1  nmos 2    8    1   CMC  CMC  VSS  VSS
    MCD2  nmos 2    8    1   CMD  CMD  VSS  VSS
}

# rhigh chains in series units of 0.5u x 169u: units, then the two ends
set resistors {
    RSP  64  SNP  CMS
    RSB  20  CMS  VSS
    RSN  64  SNN  CMS
    RRB  20  REF  VSS
    RRT  32  VCM  REF
}
set unit {w 0.5 l 169}

# cap_cmim sense capacitors: side (um), then top and bottom plate
set capacitors {
    CSB  29.1  CMS  VSS
    CSP  16.3  SNP  CMS
    CSN  16.3  SNN  CMS
}

# rows from the resistors up: devices left to right; a row marked own gives each device a well of its own and a guard ring
# the 57 um leakers go two to a row, in a well on VCM
set rows {
    {MLFP MLTP MLTN MLFN MBN2 MPC2 RB3 RB4 RBS RBIN}
    {MCD1 MCD2 MBC2 M3P M3CP M3CN M3N RT1 RT2 RAP RAN RBP RBN}
    {own MCP DUMA M1PA M1NA M1NB M1PB M2PA M2NA M2NB M2PB DUMB MCN}
    {LAP1 LAP2}
    {LAN1 LAN2}
    {LBP1 LBP2}
    {LBN1 LBN2}
    {MB1 MBN1 MT1 MT2 RBT MCB MCT MC1 MC2}
    {MB2 MBC1 M4P M4N M4CP M4CN MPC1 RBE RB1 RB2 RBU RBIP}
}

set ports {VDD VSS AP AN BP BN GAP GAN GBP GBN O1P O1N OUTP OUTN SNP SNN VGB VGR0 VCM IB1 IB2 IB3 FSG}

# high-impedance nets, each run between VSS shields in the channels and among the trunks; next to an output, a
# gate track took enough of the output to change the closed-loop gain
set quiet {AP AN BP BN GAP GAN GBP GBN VGB VGR REF}

set table $devices
set devices {}
foreach {name type w l fingers drain gate source bulk} $table {
    dict set devices $name [dict create type $type w $w l $l fingers $fingers D $drain G $gate S $source B $bulk]
}

# end dummies of the input row take the input device's size, with every terminal on VDD
foreach name {DUMA DUMB} {
    dict set devices $name [dict merge [dict get $devices M1PA] {D VDD G VDD S VDD B VDD}]
}

set pitch 0.5
set well_space 1.8

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc cut {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# labels of a generated cell and the cell's box, in its own coordinates, read once per cell
proc cell_pins {cell} {
    global pin_cache
    if {![info exists pin_cache($cell)]} {
        load $cell
        select top cell
        set pins [list [box values]]
        for {set index [port first]} {$index > 0} {set index [port next $index]} {
            set label [port $index name]
            findlabel $label
            lappend pins $label {*}[lrange [box values] 0 1]
        }
        set pin_cache($cell) $pins
        load core
    }
    return $pin_cache($cell)
}

# a generated cell with its lower left corner at x y; returns its box and its labels in core coordinates
proc place {instance generator x y parameters} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::$generator $instance {*}$parameters
    set pins [lassign [cell_pins [instance list celldef $instance]] cell_box]
    set dx [expr {$x - [lindex $cell_box 0]}]
    set dy [expr {$y - [lindex $cell_box 1]}]
    set moved {}
    foreach {label px py} $pins {
        lappend moved $label [expr {$px + $dx}] [expr {$py + $dy}]
    }
    select cell $instance
    return [list [box values] $moved]
}

# a narrow device gets its gate contact along half the length, clear of its source and drain pads; on a gate shorter
# than the contact head, the head is moved 0.18 um further out, where its metal2 clears the pads' metal2
proc mos_parameters {spec} {
    set parameters [list w [dict get $spec w] l [dict get $spec l] nf [dict get $spec fingers] botc 0]
    if {[dict get $spec w] < 0.35} {
        lappend parameters polycov 50 viagate 50
    }
    if {[dict get $spec l] < 0.3} {
        lappend parameters gate_to_polycont 0.4
    }
    return $parameters
}

proc mos_width {spec} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_[dict get $spec type] probe {*}[mos_parameters $spec]
    set cell [instance list celldef probe]
    select cell probe
    delete
    lassign [lindex [cell_pins $cell] 0] x1 - x2
    return [expr {$x2 - $x1}]
}

proc strap {channel net x y} {
    global straps
    lappend straps($channel) [list $net $x $y]
}

# diffusion bar with a row of contacts under metal1, horizontal or vertical
proc tap_bar {type x1 y1 x2 y2} {
    set contact [dict get {nsd nsc psd psc} $type]
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        rect $type $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
        rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.08}] [expr {$x2 - 0.1}] [expr {$y + 0.08}]
        rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.13}] [expr {$x2 - 0.05}] [expr {$y + 0.13}]
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        rect $type [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2
        rect $contact [expr {$x - 0.08}] [expr {$y1 + 0.5}] [expr {$x + 0.08}] [expr {$y2 - 0.5}]
        rect metal1 [expr {$x - 0.13}] [expr {$y1 + 0.05}] [expr {$x + 0.13}] [expr {$y2 - 0.05}]
    }
}

# tracks of a channel upwards from y, one for each net, with a VSS shield on both sides of every quiet net
proc tracks {channel nets y} {
    global track shields pitch quiet
    set nets [lsort -unique $nets]
    set order [lmap net $nets {expr {$net in $quiet ? [continue] : $net}}]
    foreach net $quiet {
        if {$net in $nets} {
            lappend order shield $net
        }
    }
    if {[lindex $order end] in $quiet} {
        lappend order shield
    }
    set shields($channel) {}
    foreach net $order {
        if {$net eq "shield"} {
            lappend shields($channel) $y
        } else {
            set track($channel,$net) $y
        }
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch}]
}

load core

# resistor chains, joined in series on metal2 at alternate ends so that both ends of a chain are at the top
set x 0
set resistor_nets {}
foreach {name units end_a end_b} $resistors {
    lassign [place $name rhigh $x 0 [list {*}$unit nx $units bar 0 guard 0]] area pins
    foreach {label px py} $pins {
        set head($label) [list $px $py]
    }
    for {set k 0} {$k < $units - 1} {incr k} {
        set end [expr {$k % 2 ? "R1" : "R2"}]
        lassign $head(${end}_$k) x1 y1
        lassign $head(${end}_[expr {$k + 1}]) x2
        rect metal2 [expr {$x1 - 0.18}] [expr {$y1 - 0.1}] [expr {$x2 + 0.18}] [expr {$y1 + 0.1}]
    }
    strap 0 $end_a {*}$head(R1_0)
    strap 0 $end_b {*}$head(R1_[expr {$units - 1}])
    lappend resistor_nets $end_a $end_b
    lappend implant_areas $area
    set x [expr {[lindex $area 2] + 2.0}]
    array unset head
}
set resistor_right [lindex $area 2]
set right $resistor_right
set y [expr {[lindex $area 3] + 0.8}]
set y [expr {[tracks 0 $resistor_nets $y] + 1.2}]

# device rows, each between its source-drain channel below and its gate channel above
set channel 0
foreach row $rows {
    set own [expr {[lindex $row 0] eq "own"}]
    if {$own} {
        set row [lrange $row 1 end]
    }
    set type [dict get $devices [lindex $row 0] type]
    set lower [incr channel]
    set upper [incr channel]

    set nets {}
    foreach name $row {
        foreach role {D S B} {
            lappend nets [dict get $devices $name $role]
        }
    }
    if {$own} {
        lappend nets VSS
    }
    set y [tracks $lower $nets $y]
    set ring_bottom [expr {$y + 0.8}]
    set y_tap [expr {$y + 0.8 + ($own ? 1.3 : 0)}]
    set bottom [expr {$y_tap + 0.5}]

    # groups of devices on one bulk net share a well and its tap
    set groups {}
    set previous ""
    foreach name $row {
        set bulk [dict get $devices $name B]
        if {$own || $bulk ne $previous} {
            lappend groups [list $bulk]
        }
        lset groups end [list {*}[lindex $groups end] $name]
        set previous $bulk
    }

    # rows end at the right edge of the resistors, next to the trunks, to keep the tracks short
    set x 0
    foreach group $groups {
        foreach name [lrange $group 1 end] {
            set x [expr {$x + [mos_width [dict get $devices $name]] + 0.6}]
        }
        set row_width [expr {$x - 0.6}]
        if {$type eq "pmos"} {
            set x [expr {$x + $well_space}]
        }
    }
    set x [expr {$resistor_right - $row_width}]

    set top $bottom
    set gates {}
    set wells {}
    foreach group $groups {
        set names [lassign $group bulk]
        set left $x
        set group_gates {}
        foreach name $names {
            set spec [dict get $devices $name]
            set narrow [expr {[dict get $spec w] < 0.35}]
            lassign [place $name sg13_lv_[dict get $spec type] $x $bottom [mos_parameters $spec]] area pins
            set stripes {}
            foreach {label px py} $pins {
                if {[string index $label 0] eq "G"} {
                    lappend group_gates [dict get $spec G] $px $py
                } else {
                    lappend stripes [list $px $py]
                }
            }

            # source and drain stripes alternate from a drain at the left; the generator labels all but the last
            set stripes [lsort -real -index 0 $stripes]
            lassign [lindex $stripes 0] first_x py
            set step [expr {[lindex $stripes 1 0] - $first_x}]
            for {set k 0} {$k <= [dict get $spec fingers]} {incr k} {
                set px [expr {$first_x + $k * $step}]
                strap $lower [dict get $spec [expr {$k % 2 ? "S" : "D"}]] $px $py

                # a narrow device's contact pads are below the metal1 minimum area, so they are extended downwards
                if {$narrow} {
                    rect metal1 [expr {$px - 0.15}] [expr {$py - 0.3}] [expr {$px + 0.15}] [expr {$py + 0.105}]
                }
            }
            set x [expr {[lindex $area 2] + 0.6}]
            set top [expr {max($top, [lindex $area 3])}]
        }
        set group_right [expr {$x - 0.6}]
        lappend gates {*}$group_gates

        # tap under the group, reached at its first gate where no source-drain strap runs
        if {$type eq "pmos"} {
            tap_bar nsd $left [expr {$y_tap - 0.18}] $group_right [expr {$y_tap + 0.18}]
            lappend wells [list [expr {$left - 0.3}] [expr {$y_tap - 0.5}] [expr {$group_right + 0.3}]]
            set x [expr {$group_right + 0.6 + $well_space}]
        } else {
            tap_bar psd $left [expr {$y_tap - 0.18}] $group_right [expr {$y_tap + 0.18}]
        }
        set tap_x [lindex $group_gates 1]
        cut via1 $tap_x $y_tap
        strap $lower $bulk $tap_x [expr {$y_tap + 0.145}]
    }
    foreach well $wells {
        lassign $well x1 y1 x2
        rect nwell $x1 $y1 $x2 [expr {$top + 0.1}]
    }
    set right [expr {max($right, $x)}]

    # substrate guard ring around a row of separate wells
    set y [expr {$top + 0.8}]
    if {$own} {
        set ring_top [expr {$top + 0.1 + 0.8}]
        set ring_left [expr {[lindex $wells 0 0] - 0.8}]
        set ring_right [expr {[lindex $wells end 2] + 0.8}]
        foreach ring_y [list $ring_bottom $ring_top] {
            tap_bar psd [expr {$ring_left - 0.18}] [expr {$ring_y - 0.18}] [expr {$ring_right + 0.18}] [expr {$ring_y + 0.18}]
        }
        foreach ring_x [list $ring_left $ring_right] {
            tap_bar psd [expr {$ring_x - 0.18}] [expr {$ring_bottom - 0.18}] [expr {$ring_x + 0.18}] [expr {$ring_top + 0.18}]
        }
        cut via1 [expr {$ring_left + 0.5}] $ring_bottom
        strap $lower VSS [expr {$ring_left + 0.5}] [expr {$ring_bottom + 0.145}]
        set y [expr {$ring_top + 0.8}]
    }

    set gate_nets {}
    foreach {net px py} $gates {
        lappend gate_nets $net
        strap $upper $net $px $py
    }
    set y [expr {[tracks $upper $gate_nets $y] + 1.2}]
}

# straps on metal2 from each pin to its track, tracks on metal3 to the trunks on metal4 right of the rows
set strapped {}
foreach channel [array names straps] {
    lappend strapped {*}[lmap item $straps($channel) {lindex $item 0}]
}
set all_nets [lsort -unique [concat $ports $strapped]]
set order [lmap net $all_nets {expr {$net in $quiet ? [continue] : $net}}]
foreach net $quiet {
    if {$net in $all_nets} {
        lappend order shield $net
    }
}
lappend order shield
set trunk_x [expr {$right + 2.0}]
set ground_trunks {}
foreach net $order {
    if {$net eq "shield"} {
        lappend ground_trunks $trunk_x
    } else {
        set trunk($net) $trunk_x
        set span($net) {}
    }
    set trunk_x [expr {$trunk_x + $pitch}]
}
lappend ground_trunks $trunk(VSS)
set ground_end [tcl::mathfunc::max {*}$ground_trunks]

# a VSS track or shield reaches every VSS trunk
proc ground_track {x y} {
    global ground_trunks ground_end span
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$ground_end + 0.145}] [expr {$y + 0.1}]
    foreach trunk_x $ground_trunks {
        cut via3 $trunk_x $y
    }
    lappend span(VSS) $y
}

foreach channel [lsort -integer [array names straps]] {
    array unset reach
    foreach item $straps($channel) {
        lassign $item net px py
        set ty $track($channel,$net)
        if {$py > $ty} {
            rect metal2 [expr {$px - 0.1}] [expr {$ty - 0.145}] [expr {$px + 0.1}] $py
        } else {
            rect metal2 [expr {$px - 0.1}] $py [expr {$px + 0.1}] [expr {$ty + 0.145}]
        }
        cut via2 $px $ty
        if {![info exists reach($net)] || $px < $reach($net)} {
            set reach($net) $px
        }
    }
    foreach net [array names reach] {
        set ty $track($channel,$net)
        if {$net eq "VSS"} {
            ground_track $reach($net) $ty
            continue
        }
        rect metal3 [expr {$reach($net) - 0.145}] [expr {$ty - 0.1}] [expr {$trunk($net) + 0.145}] [expr {$ty + 0.1}]
        cut via3 $trunk($net) $ty
        lappend span($net) $ty
    }
    set channel_left [tcl::mathfunc::min {*}[lmap net [array names reach] {set reach($net)}]]
    foreach ty $shields($channel) {
        ground_track $channel_left $ty
    }
}

# sense capacitors over the resistors, plates taken right to the trunks on metal5 and TopMetal1
set cap_y 20.0
foreach {name side top_net bottom_net} $capacitors {
    set cap_x [expr {[lindex $implant_areas end 2] - $side - 4.0}]
    lassign [place $name cap_cmim $cap_x $cap_y [list w $side l $side]] area
    lassign $area x1 y1 x2 y2
    set bottom_y [expr {$y1 + 0.6}]
    rect metal5 [expr {$x2 - 1.0}] [expr {$bottom_y - 0.1}] [expr {$trunk($bottom_net) + 0.145}] [expr {$bottom_y + 0.1}]
    cut via4 $trunk($bottom_net) $bottom_y
    lappend span($bottom_net) $bottom_y
    set top_y [expr {$y2 - 2.0}]
    rect metal6 [expr {($x1 + $x2) / 2.0}] [expr {$top_y - 0.82}] [expr {$trunk($top_net) + 0.82}] [expr {$top_y + 0.82}]
    cut metal5 $trunk($top_net) $top_y 0.82
    cut via5 $trunk($top_net) $top_y 0.62
    cut via4 $trunk($top_net) $top_y
    lappend span($top_net) $top_y
    set cap_y [expr {$y2 + 6.0}]
}

foreach net $all_nets {
    set low [tcl::mathfunc::min {*}$span($net)]
    set high [expr {max([tcl::mathfunc::max {*}$span($net)], $low + 0.8)}]
    rect metal4 [expr {$trunk($net) - 0.1}] [expr {$low - 0.145}] [expr {$trunk($net) + 0.1}] [expr {$high + 0.145}]
}
set heights [concat {*}[lmap {net values} [array get span] {set values}]]
set low [tcl::mathfunc::min {*}$heights]
set high [tcl::mathfunc::max {*}$heights]
foreach trunk_x $ground_trunks {
    rect metal4 [expr {$trunk_x - 0.1}] [expr {$low - 0.145}] [expr {$trunk_x + 0.1}] [expr {$high + 0.145}]
}

# port labels at the top of the trunks
set index 0
foreach net $ports {
    set high [tcl::mathfunc::max {*}$span($net)]
    box [snap [expr {$trunk($net) - 0.1}]]um [snap [expr {$high - 0.1}]]um [snap [expr {$trunk($net) + 0.1}]]um [snap [expr {$high + 0.1}]]um
    label $net c metal4
    port make [incr index]
}

select top cell
puts "core box [box values]"

# GDS real: sign and excess-64 exponent of 16, then a 56-bit fraction
proc gds_real {bytes} {
    binary scan $bytes Wu word
    set head [expr {$word >> 56}]
    set fraction [expr {$word & 0xFFFFFFFFFFFFFF}]
    set value [expr {$fraction / 2.0**56 * 16.0**(($head & 0x7F) - 64)}]
    return [expr {$head & 0x80 ? -$value : $value}]
}

# boxes (um) added to the end of a cell in a GDS file
proc add_boxes {path cell boxes} {
    set file [open $path rb]
    set data [read $file]
    close $file
    set offset 0
    set inside 0
    set end -1
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4} {
            error "$path: broken record at byte $offset"
        }
        if {$type == 0x03} {
            set metres [gds_real [string range $data [expr {$offset + 12}] [expr {$offset + 19}]]]
        } elseif {$type == 0x06} {
            set inside [expr {[string trimright [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]] "\0"] eq $cell}]
        } elseif {$type == 0x07 && $inside} {
            set end $offset
            break
        }
        incr offset $length
    }
    if {$end < 0} {
        error "$path: no cell $cell"
    }
    set scale [expr {1e-6 / $metres}]
    set records ""
    foreach {layer datatype x1 y1 x2 y2} $boxes {
        set points [lmap value [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {expr {round($value * $scale)}}]
        append records [binary format SS 4 0x0800] [binary format SSS 6 0x0D02 $layer] [binary format SSS 6 0x0E02 $datatype]
        append records [binary format SSI* 44 0x1003 $points] [binary format SS 4 0x1100]
    }
    set file [open $path wb]
    puts -nonewline $file [string range $data 0 [expr {$end - 1}]]$records[string range $data $end end]
    close $file
}

# written under another name and renamed last, so that a failed run leaves no GDS behind
file mkdir build/layout
file delete build/layout/core.gds
gds write build/layout/core_part.gds

# Magic writes rhigh without nSD (7/0) and EXTBlock (111/0), so both are added over each chain as its pSD is drawn
set boxes {}
foreach area $implant_areas {
    lassign $area x1 y1 x2 y2
    foreach layer {{7 0} {111 0}} {
        lappend boxes {*}$layer [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    }
}
add_boxes build/layout/core_part.gds core $boxes
file rename build/layout/core_part.gds build/layout/core.gds
quit -noprompt
