# ft_mirror layout

set cell ft_mirror

# unit sizes, as in spice/ft_mirror.spice
set p_unit_w 4
set p_unit_l 4
set n_unit_w 2
set n_unit_l 8

# single devices: name, device, w, l, drain, gate, source
set p_singles {
    XMAC   sky130_fd_pr__pfet_01v8_lvt 8  1   IA     VPC  IAM
    XMBC2  sky130_fd_pr__pfet_01v8_lvt 8  1   IB     VPC  IBM
    XM0C   sky130_fd_pr__pfet_01v8_lvt 4  1   I0     VPC  I0M
    XMOPC  sky130_fd_pr__pfet_01v8_lvt 4  1   OFFD   VPC  OFFPM
    XMCALC sky130_fd_pr__pfet_01v8_lvt 6  1   ICAL   VPC  ICALM
    XMLLC  sky130_fd_pr__pfet_01v8_lvt 32 1   LVLLO  VPC  LVLLOM
    XMLHC  sky130_fd_pr__pfet_01v8_lvt 20 1   LVLHI  VPC  LVLHIM
    XMINPC sky130_fd_pr__pfet_01v8_lvt 16 1   IINP   VPC  IINPM
    XMBD   sky130_fd_pr__pfet_01v8_lvt 4  4   REFB   REFB VDD
    XMBC   sky130_fd_pr__pfet_01v8_lvt 4  4   VNC    REFB VDD
    XMBPD  sky130_fd_pr__pfet_01v8_lvt 1  8   VPC    VPC  VDD
}
set n_singles {
    XMRFC  sky130_fd_pr__nfet_01v8 4   1  REFP  VNC  REFF
    XMPFC  sky130_fd_pr__nfet_01v8 4   1  PIP   VNC  PIPF
    XMBND  sky130_fd_pr__nfet_01v8 4   4  VBN   VBN  VSS
    XMBPC  sky130_fd_pr__nfet_01v8 2.25 16 VPC  IC   VSS
    XMBPP  sky130_fd_pr__nfet_01v8 1.75 16 VPC  IP   VSS
    XMODC  sky130_fd_pr__nfet_01v8 1   1  OFFD  VNC  OFFDM
    XMOFFC sky130_fd_pr__nfet_01v8 1   1  IOFF  VNC  IOFFM
    XMINNC sky130_fd_pr__nfet_01v8 2   1  IINN  VNC  IINNM
    XMBCD  sky130_fd_pr__nfet_01v8 0.5 16 VNC   VNC  VSS
}

# the input lines run only in the lower channel, so an n single on them joins it there
set lower_nets {IP IC}

# Unit arrays, top row first. Each letter is one unit (prefix, gate, drain),
# d is a dummy. Every group mirrors through the array's centre, and the end
# columns get one more dummy each. Spines run down the left edge unless the
# array asks for the right.
set refp_array {
    type p
    map {
        {R N L H B A L R N H L}
        {L H C Z N R L H A B L}
        {O N R H L C L H R N O}
        {L B A H L R N Z C H L}
        {L H N R L A B H L N R}
    }
    groups {
        R {XMRD REFP REFP}   N {XMBN REFP VBN}    A {XMA REFP IAM}
        B {XMB REFP IBM}     Z {XM0 REFP I0M}     C {XMCAL REFP ICALM}
        L {XMLL REFP LVLLOM} H {XMLH REFP LVLHIM}   O {XMOP REFP OFFPM}
    }
    nets {REFP upper VBN upper IAM upper IBM upper I0M upper ICALM upper LVLLOM upper LVLHIM upper OFFPM upper}
}
set pip_array {
    type p
    map {
        {D I D I D}
        {I D I D I}
        {D I D I D}
    }
    groups {D {XMPD PIP PIP} I {XMINP PIP IINPM}}
    nets {PIP upper IINPM upper}
}
set ip_array {
    type n
    map {
        {F D R D F}
        {D F R F D}
        {D F B F D}
        {F D R D F}
    }
    groups {D {XMIPD IP IP} R {XMRP IP REFF} B {XMBF IP REFB} F {XMPF IPF PIPF}}
    nets {IP lower IPF lower REFF upper REFB upper PIPF upper}
}
set ic_array {
    type n
    map {
        {R D N D R}
        {N D d R N}
        {R D N D R}
    }
    groups {D {XMICD IC IC} R {XMRC IC REFF} N {XMINN ICF IINNM}}
    nets {IC lower ICF lower REFF upper IINNM upper}
}
set offset_array {
    type n
    map {
        {D O}
        {O D}
    }
    groups {D {XMOD OFFD OFFDM} O {XMOFF OFFD IOFFM}}
    nets {OFFD upper OFFDM upper IOFFM upper}
    spines right
}

# routing pitches
set track_pitch 0.9
set upper_tracks 17
set lower_tracks 6

# drawing procs
source [file join [file dirname [file normalize [info script]]] common draw.tcl]

# Offsets of a generated transistor with its ring, from its origin. The ring
# bottom carries metal1, the gate contact is on top, S/D strips at -sd and +sd.
proc ring_x {l} { expr {$l / 2.0 + 0.715} }
proc ring_y {type w} { expr {$w / 2.0 + ($type eq "p" ? 0.655 : 0.63)} }
proc gate_y {type w} { expr {[ring_y $type $w] - ($type eq "p" ? 0.515 : 0.51)} }
proc strip_x {l} { expr {$l / 2.0 + 0.145} }
proc strip_y {type} { expr {$type eq "p" ? -0.18 : -0.155} }
proc strip_top {type w} { expr {$w / 2.0 + [strip_y $type]} }

# tie one S/D strip (side -1 left, 1 right) to the ring bottom
proc tie_strip {type w l x y side} {
    set sx [expr {$x + $side * [strip_x $l]}]
    set bottom [expr {$y - [ring_y $type $w]}]
    vwire metal1 $sx $bottom [expr {$bottom + 0.6}] 0.23
}

# join the gate contact to one S/D strip
proc bridge_gate {type w l x y side} {
    set inner [expr {$x + $side * ($l / 2.0 - 0.1)}]
    set outer [expr {$x + $side * ([strip_x $l] + 0.115)}]
    set y0 [expr {$y + [strip_top $type $w] - 0.1}]
    set y1 [expr {$y + [gate_y $type $w] + 0.115}]
    rect metal1 [expr {min($inner, $outer)}] $y0 [expr {max($inner, $outer)}] $y1
}

# Pins that leave their block for a channel, as net, x, y, layer. Pins of
# the n band rise on metal2 to the band top and change to metal4 there.
set pins(upper) {}
set pins(lower) {}
set rising {}

# Draw one unit array with its left edge at x0 and its bottom ring at y0.
# Returns its right edge, its top and the top edge of its last ring.
proc draw_array {name spec x0 y0} {
    global p_unit_w p_unit_l n_unit_w n_unit_l track_pitch pins rising
    set type [dict get $spec type]
    set rows [lreverse [dict get $spec map]]
    set groups [dict get $spec groups]
    set nets [dict keys [dict get $spec nets]]
    if {$type eq "p"} {
        set device sky130_fd_pr__pfet_01v8_lvt
        set w $p_unit_w
        set l $p_unit_l
    } else {
        set device sky130_fd_pr__nfet_01v8
        set w $n_unit_w
        set l $n_unit_l
    }
    set params [list w $w l $l topc 1 botc 0 viagb 100]

    # Give each net the lowest track that no net of its rows holds, so nets
    # that never meet in a row share a track height. Every row keeps the
    # same pitch, so the groups stay centred.
    set row_nets {}
    foreach letters $rows {
        set used {}
        foreach letter $letters {
            if {$letter ne "d"} {
                lappend used {*}[lrange [dict get $groups $letter] 1 2]
            }
        }
        lappend row_nets [lsort -unique $used]
    }
    set slots 0
    foreach net $nets {
        set taken {}
        foreach used $row_nets {
            if {$net in $used} {
                foreach other $used {
                    if {[info exists slot($other)]} {
                        lappend taken $slot($other)
                    }
                }
            }
        }
        for {set slot($net) 0} {$slot($net) in $taken} {incr slot($net)} {}
        set slots [expr {max($slots, $slot($net) + 1)}]
    }

    set half_x [ring_x $l]
    set half_y [ring_y $type $w]
    set pitch_x [expr {2 * $half_x + 0.6}]
    set pitch_y [expr {2 * $half_y + 2.0 + ($slots - 1) * $track_pitch}]
    set columns [expr {[llength [lindex $rows 0]] + 2}]
    set right [expr {$x0 + $columns * $pitch_x}]
    foreach net $nets {
        set step [expr {0.6 + [lsearch $nets $net] * $track_pitch}]
        if {[dict exists $spec spines] && [dict get $spec spines] eq "right"} {
            set spine($net) [expr {$right + $step}]
        } else {
            set spine($net) [expr {$x0 - $step}]
        }
    }

    # place the units row by row, dummies at both ends
    foreach letter [dict keys $groups] {
        set count($letter) 0
    }
    set dummies 0
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set letters [concat d [lindex $rows $row] d]
        set y [expr {$y0 + $row * $pitch_y + $half_y}]
        set track_base [expr {$y0 + $row * $pitch_y + 2 * $half_y + 1.0}]
        for {set column 0} {$column < $columns} {incr column} {
            set letter [lindex $letters $column]
            set x [expr {$x0 + 0.3 + $half_x + $column * $pitch_x}]
            if {$letter eq "d"} {
                place XD${name}[incr dummies] $device $x $y $params
                tie_strip $type $w $l $x $y -1
                tie_strip $type $w $l $x $y 1
                bridge_gate $type $w $l $x $y -1
                continue
            }
            lassign [dict get $groups $letter] prefix gate drain
            place $prefix[incr count($letter)] $device $x $y $params
            tie_strip $type $w $l $x $y -1

            # lift gate and drain to their tracks above the row
            set gate_x [expr {$x - min($l / 4.0, $l / 2.0 - 0.45)}]
            set drain_x [expr {$x + [strip_x $l]}]
            foreach {net px py} [list $gate $gate_x [expr {$y + [gate_y $type $w]}] \
                                     $drain $drain_x [expr {$y + [strip_y $type]}]] {
                set ty [expr {$track_base + $slot($net) * $track_pitch}]
                via1 $px $py
                vwire metal2 $px $py $ty 0.3 $net
                via2 $px $ty
                lappend reach($row,$net) $px
            }
        }

        # run the row tracks to the spines and join the ring bottoms
        foreach net $nets {
            if {![info exists reach($row,$net)]} {
                continue
            }
            set ty [expr {$track_base + $slot($net) * $track_pitch}]
            set span [concat $spine($net) $reach($row,$net)]
            hwire metal3 [tcl::mathfunc::min {*}$span] [tcl::mathfunc::max {*}$span] $ty 0.52
            via2 $spine($net) $ty
            lappend spine_y($net) $ty
        }
        hwire metal1 $x0 [expr {$right + 0.75}] [expr {$y0 + $row * $pitch_y}] 0.4
    }
    set top_ring [expr {$y0 + ([llength $rows] - 1) * $pitch_y}]
    vwire metal1 [expr {$right + 0.5}] $y0 $top_ring 0.5

    # hand each spine to its channel
    foreach {net channel} [dict get $spec nets] {
        set low [tcl::mathfunc::min {*}$spine_y($net)]
        set high [tcl::mathfunc::max {*}$spine_y($net)]
        if {$channel eq "lower" || $type eq "p"} {
            vwire metal2 $spine($net) $low $high 0.3 $net
            lappend pins($channel) [list $net $spine($net) $high metal2]
        } else {
            lappend rising [list $net $spine($net) $low]
        }
    }
    set height [expr {[llength $rows] * $pitch_y}]
    set found [lmap letter [dict keys $groups] {set count($letter)}]
    puts "ft_mirror: array $name, [llength $rows] rows of $columns, units [join $found /], $dummies dummies, $slots tracks a row"
    return [list $right [expr {$y0 + $height}] [expr {$top_ring + 2 * $half_y}]]
}

# draw a row of single devices from x0 with their ring bottoms at y0
proc draw_singles {type singles x0 y0 channel} {
    global pins rising lower_nets
    set x $x0
    set top $y0
    foreach {name device w l drain gate source} $singles {
        set half_x [ring_x $l]
        set half_y [ring_y $type $w]
        set x [expr {$x + 1.4 + $half_x}]
        set y [expr {$y0 + $half_y}]
        place $name $device $x $y [list w $w l $l topc 1 botc 0 viagb 100]
        set top [expr {max($top, $y + $half_y)}]
        set device_pins {}

        # take the gate out to the left of the ring
        set gate_x [expr {$x - $half_x - 0.5}]
        set gy [expr {$y + [gate_y $type $w]}]
        hwire metal1 $gate_x [expr {$x - $l / 2.0 + 0.02}] $gy 0.23
        via1 $gate_x $gy
        lappend device_pins $gate $gate_x $gy

        # source to the ring or out, drain out unless it is a diode
        set sy [expr {$y + [strip_y $type]}]
        if {$source in {VDD VSS}} {
            tie_strip $type $w $l $x $y -1
        } else {
            set sx [expr {$x - [strip_x $l]}]
            via1 $sx $sy
            lappend device_pins $source $sx $sy
        }
        if {$drain eq $gate} {
            bridge_gate $type $w $l $x $y 1
        } else {
            set dx [expr {$x + [strip_x $l]}]
            via1 $dx $sy
            lappend device_pins $drain $dx $sy
        }
        foreach {net px py} $device_pins {
            if {$type eq "p"} {
                lappend pins($channel) [list $net $px $py metal2]
            } elseif {$net in $lower_nets} {
                lappend pins(lower) [list $net $px $py metal2]
            } else {
                lappend rising [list $net $px $py]
            }
        }
        set x [expr {$x + $half_x}]
    }
    hwire metal1 $x0 [expr {$x + 0.3}] $y0 0.4
    return [list $x $top]
}

# Route a channel whose tracks start at bottom. Nets share a track where
# their spans leave room, left edge first. Pins above come down on metal2,
# pins below come up on metal4 (metal2 for the resistor ends). Tracks are as
# wide as the via pads, because narrower ones leave notches between pads.
# Port tracks run on 1 um past their last pin to carry the label.
set tracks {}
set ports {IP IC IA IB I0 IINP IINN ICAL IOFF LVLLO LVLHI VBN VNC VDD VSS}
proc route_channel {channel bottom capacity} {
    global pins track_pitch tracks ports
    foreach pin $pins($channel) {
        lassign $pin net x
        if {![info exists low($net)]} {
            set low($net) $x
            set high($net) $x
        }
        set low($net) [expr {min($low($net), $x)}]
        set high($net) [expr {max($high($net), $x)}]
    }
    foreach net [array names high] {
        if {$net in $ports} {
            set high($net) [expr {$high($net) + 1.0}]
        }
    }
    set spans {}
    foreach net [array names low] {
        lappend spans [list $low($net) $net]
    }
    set ends {}
    foreach span [lsort -real -index 0 $spans] {
        set net [lindex $span 1]
        set slot -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + 1.2 < $low($net)} {
                set slot $i
                break
            }
        }
        if {$slot < 0} {
            set slot [llength $ends]
            lappend ends 0
        }
        lset ends $slot $high($net)
        set y [expr {$bottom + 0.8 + $slot * $track_pitch}]
        set track($net) $y
        hwire metal3 [expr {$low($net) - 0.26}] [expr {$high($net) + 0.26}] $y 0.52
        lappend tracks $net [expr {$high($net) + 0.26}] $y
    }
    if {[llength $ends] > $capacity} {
        error "ft_mirror: $channel channel needs [llength $ends] tracks, room for $capacity"
    }
    foreach pin $pins($channel) {
        lassign $pin net x y layer
        vwire $layer $x $y $track($net) 0.3 $net
        if {$layer eq "metal4"} {
            via3 $x $track($net)
        } else {
            via2 $x $track($net)
        }
    }
    puts "ft_mirror: $channel channel, [llength [array names low]] nets on [llength $ends] tracks"
}

# start from an empty cell
puts "$cell: drawing"
file delete -force $cell.mag
load $cell -silent
snap internal
drc off

# place the filter capacitors, top plates up
set cap_y 16.4
set caps {XCIPF 17.2 IPF XCICF 53.2 ICF}
foreach {name x net} $caps {
    place $name sky130_fd_pr__cap_mim_m3_1 $x $cap_y {w 32 l 32}
    vwire metal4 $x [expr {$cap_y + 15.0}] [expr {$cap_y + 15.8}] 0.4
    lappend pins(lower) [list $net $x [expr {$cap_y + 15.0}] metal4]
    lappend pins(lower) [list VSS [expr {$x + 16.67}] [expr {$cap_y + 15.5}] metal4]
}

# place the filter resistors lengthwise above the capacitors
set resistors {XRIPF 57.0 34.6 IP IPF XRICF 61.0 37.6 IC ICF}
foreach {name x y left right} $resistors {
    place $name sky130_fd_pr__res_high_po_0p35 $x $y {l 100} 90
    foreach net [list $left $right] side {-1 1} {
        set end [expr {$x + $side * 51.0}]
        via1 $end $y
        lappend pins(lower) [list $net $end $y metal2]
    }
}

# n band: rail, the three unit arrays and the single devices
set lower_bottom 40.0
set n_rail [expr {$lower_bottom + 1.6 + $lower_tracks * $track_pitch}]
lassign [draw_array ip [dict create {*}$ip_array] 5.0 $n_rail] ip_right ip_top
set ic_left [expr {$ip_right + 6.0}]
lassign [draw_array ic [dict create {*}$ic_array] $ic_left $n_rail] ic_right ic_top ic_ring
lassign [draw_singles n $n_singles [expr {$ic_right + 2.0}] $n_rail upper] n_right n_top
hwire metal1 0.5 $n_right $n_rail 0.4
via1 1.0 $n_rail
lappend pins(lower) [list VSS 1.0 $n_rail metal2]

# Stack the offset quad on the ic array, its rings as far apart as the
# columns. Its spines sit inside the ic's right edge, so its nets join the
# channel right of the busy span over the pip array. That also puts its
# columns 3 um off those below, so its risers clear the ic's top-row risers.
set n_pitch [expr {2 * [ring_x $n_unit_l] + 0.6}]
set offset_columns [expr {[llength [lindex [dict get $offset_array map] 0]] + 2}]
set offset_left [expr {$ic_right - 3.0 - $offset_columns * $n_pitch}]
set offset_bottom [expr {$ic_ring + 0.6}]
lassign [draw_array offset [dict create {*}$offset_array] $offset_left $offset_bottom] offset_right offset_top

# tie the quad's rings down to the rail
hwire metal1 $offset_right [expr {$ic_right + 0.75}] $offset_bottom 0.4
vwire metal1 [expr {$ic_right + 0.5}] $n_rail $offset_bottom 0.5

# take the rising pins to metal4 above the n band
set n_band_top [expr {max($ip_top, $ic_top, $offset_top, $n_top) + 0.5}]
foreach pin $rising {
    lassign $pin net x y
    vwire metal2 $x $y $n_band_top 0.3 $net
    via2 $x $n_band_top
    vwire metal3 $x $n_band_top [expr {$n_band_top + 0.6}] 0.52
    via3 $x [expr {$n_band_top + 0.6}]
    lappend pins(upper) [list $net $x [expr {$n_band_top + 0.6}] metal4]
}

# p band: rail, the two unit arrays and the single devices
set upper_bottom [expr {$n_band_top + 1.2}]
set p_rail [expr {$upper_bottom + 2.0 + $upper_tracks * $track_pitch}]
lassign [draw_array refp [dict create {*}$refp_array] 9.0 $p_rail] refp_right refp_top
lassign [draw_array pip [dict create {*}$pip_array] [expr {$refp_right + 4.0}] $p_rail] pip_right pip_top
lassign [draw_singles p $p_singles [expr {$pip_right + 2.0}] $p_rail upper] p_right p_top
hwire metal1 0.5 $p_right $p_rail 0.4
# cover each p block with one well, and the gaps between them
set left 0.0
foreach {right top} [list $refp_right $refp_top $pip_right $pip_top [expr {$p_right + 1.0}] $p_top] {
    rect nwell $left [expr {$p_rail - 0.6}] [expr {$right + 1.0}] [expr {$top + 0.5}]
    set left $right
}

# route both channels
route_channel lower $lower_bottom $lower_tracks
route_channel upper $upper_bottom $upper_tracks

# Stop on two nets' vertical wires whose via pads could touch, since that is
# a short or a spacing error that DRC would report far from its cause.
set shorts 0
set clearance {metal2 0.66 metal4 0.82}
foreach a $verticals {
    lassign $a layer x y0 y1 net
    foreach b $verticals {
        lassign $b layer_b x_b y0_b y1_b net_b
        if {$layer eq $layer_b && $net ne $net_b && abs($x - $x_b) < [dict get $clearance $layer]
                && $y0 < $y1_b && $y0_b < $y1} {
            puts "ft_mirror: $net and $net_b cross on $layer at x = $x"
            incr shorts
        }
    }
}
if {$shorts > 0} {
    error "ft_mirror: $shorts crossings of vertical wires"
}

# label the ports in the schematic's order
set order 1
foreach name $ports {
    if {$name eq "VDD"} {
        set layer metal1
        set x 0.8
        set y $p_rail
    } elseif {$name eq "VSS"} {
        set layer metal1
        set x 0.8
        set y $n_rail
    } else {
        set layer metal3
        set at [lsearch -exact $tracks $name]
        set x [expr {[lindex $tracks [expr {$at + 1}]] - 0.15}]
        set y [lindex $tracks [expr {$at + 2}]]
    }
    port_label $name $layer $x $y $order
    incr order
}

# check with the full rule deck
check_drc $cell

# save the generated devices and the top cell
save_cell $cell
quit -noprompt
