# ft_copier layout

set cell ft_copier

# drawing procs
source [file join [file dirname [file normalize [info script]]] common draw.tcl]

# start from an empty cell
puts "$cell: drawing"
file delete -force $cell.mag
load $cell -silent
snap internal
drc off

# Rows from the bottom edge up are the n band (sinks and switches), the
# channel, the p row with the memory gate, and the hold capacitor.
set band 3.2
set band_top [expr {$band + 5.43}]
set prow [expr {$band_top + 8.0}]
set cap_bottom [expr {$prow + 20.0}]
set tracks {XV S P D R X PC}
foreach net $tracks {
    set track($net) [expr {$band_top + 1.2 + [lsearch $tracks $net]}]
}

# Gates leave the p row and the sinks at the top and the switches at the
# bottom. Rings get metal on the side away from the gate contact.
set pfet {topc 1 botc 0 viagb 100}
set nfet {topc 1 botc 0 viagb 100}
set switch {topc 0 botc 1 viagb 0 viagt 0}

# place the memory device between its two replica units
set memory {XMR1 7.8 XMM 12.9 XMR2 18.0}
set memory_y [expr {$prow + 7.74}]
foreach {name x} $memory {
    place $name sky130_fd_pr__pfet_01v8 $x $memory_y [concat {w 14 l 2} $pfet]
}

# place the cascodes, the replica's two beside the memory's own
set cascodes {XMRC1 22.35 XMRC2 25.95 XMMC 30.41}
set cascode_y [expr {$prow + 5.74}]
foreach {name x} $cascodes {
    place $name sky130_fd_pr__pfet_01v8_lvt $x $cascode_y [concat {w 10 l 0.5} $pfet]
}

# place the sense mirror and the cascode bias diode in the same well
set mirror_out 34.26
set mirror_diode 39.61
set bias_diode 47.48
place XMPO sky130_fd_pr__pfet_01v8_lvt $mirror_out [expr {$prow + 2.74}] [concat {w 4 l 1} $pfet]
place XMPD sky130_fd_pr__pfet_01v8_lvt $mirror_diode [expr {$prow + 1.74}] [concat {w 2 l 1} $pfet]
place XMQD sky130_fd_pr__pfet_01v8_lvt $bias_diode [expr {$prow + 0.99}] [concat {w 0.5 l 8} $pfet]
rect nwell 5.82 [expr {$prow - 0.18}] 52.46 [expr {$prow + 15.66}]

# place the sample switch, the zero resistor and the hold capacitor
set sample_x 2.875
set sample_y [expr {$prow + 14.515}]
place XSG sky130_fd_pr__nfet_01v8_lvt $sample_x $sample_y [concat {w 0.5 l 0.35} $switch]
set rz_x 11.4
set rz_y [expr {$prow + 17.35}]
place XRZ sky130_fd_pr__res_high_po_0p35 $rz_x $rz_y {l 8 viagb 0} 90
place XCM sky130_fd_pr__cap_mim_m3_1 32.43 [expr {$cap_bottom + 31.7}] {w 63 l 63}

# place the cascode, the bias sink and output sink units, and the sense device
set sink_y [expr {$band + 2.715}]
set cascode 4.1
place XMC sky130_fd_pr__nfet_01v8 $cascode $sink_y [concat {w 4 l 1} $nfet]
set sinks {XMB 9.0 XMS 15.8 XMV1 22.6 XMV2 29.4 XMV3 36.2}
foreach {name x} $sinks {
    place $name sky130_fd_pr__nfet_01v8 $x $sink_y [concat {w 4 l 4} $nfet]
}
set bias_sink 43.0
place XMQ sky130_fd_pr__nfet_01v8 $bias_sink [expr {$band + 0.965}] [concat {w 0.5 l 4} $nfet]
set sense 48.8
set sense_y [expr {$band + 1.715}]
place XMI sky130_fd_pr__nfet_01v8 $sense $sense_y [concat {w 2 l 2} $nfet]

# place the switches with their tops in line
set switches {
    XSK 52.775 2 1.715
    XSV 56.725 1 1.215
    XSS 60.675 0.5 0.965
    XSR 63.825 4 2.715
    XST 66.975 4 2.715
    XSP 70.925 6 3.715
}
foreach {name x width half} $switches {
    place $name sky130_fd_pr__nfet_01v8_lvt $x [expr {$band_top - $half}] [concat "w $width l 0.35" $switch]
}

# tie the p sources to their rings and join the rings
foreach x [dict values $memory] {
    vwire metal1 [expr {$x - 1.145}] $prow [expr {$prow + 0.6}] 0.23
}
foreach x [list $mirror_out $mirror_diode] {
    vwire metal1 [expr {$x - 0.645}] $prow [expr {$prow + 0.6}] 0.23
}
vwire metal1 [expr {$bias_diode - 4.145}] $prow [expr {$prow + 0.6}] 0.23
hwire metal1 6.0 55.75 $prow 0.4

# tie the n sources to their rings and join the rings
foreach x [dict values $sinks] {
    vwire metal1 [expr {$x + 2.145}] $band [expr {$band + 0.6}] 0.23
}
vwire metal1 [expr {$bias_sink + 2.145}] $band [expr {$band + 0.6}] 0.23
vwire metal1 [expr {$sense + 1.145}] $band [expr {$band + 0.6}] 0.23
hwire metal1 2.9 51.42 $band 0.4

# take the memory gate to the sample switch and the resistor
set gate_bar [expr {$prow + 15.95}]
vwire metal1 12.9 [expr {$prow + 14.8}] $gate_bar 0.96
hwire metal1 4.25 13.38 $gate_bar
set sample_stub [expr {$sample_y + 0.155}]
hwire metal1 [expr {$sample_x + 0.2}] 4.55 $sample_stub
vwire metal1 4.4 $sample_stub $gate_bar
vwire metal1 6.15 $rz_y $gate_bar
hwire metal1 5.35 6.3 $rz_y 0.25

# join the cascode gates to the bias diode
set cascode_bar [expr {$prow + 11.95}]
foreach x [dict values $cascodes] {
    vwire metal1 $x [expr {$prow + 10.8}] $cascode_bar 0.46
}
set bias_pad [expr {$bias_diode + 5.62}]
vwire metal1 $bias_diode [expr {$prow + 1.3}] $cascode_bar
vwire metal1 $bias_pad [expr {$prow + 0.81}] $cascode_bar
hwire metal1 [expr {22.35 - 0.23}] [expr {$bias_pad + 0.15}] $cascode_bar

# Lift the resistor's far end to the top plate. The metal3 landing keeps
# 1.34 um from the MIM (capm.11), so the stack sits below the plate.
set top_x [expr {$rz_x + 5.5}]
set landing [expr {$cap_bottom - 1.6}]
via1 $top_x $rz_y
vwire metal2 $top_x $rz_y $landing

# Hang the replica gates on the plate side of the resistor, on metal2 over
# the memory gate, so that only XMM loads the gate pole.
set plate_bar [expr {$prow + 15.1}]
foreach x {7.8 18.0} {
    vwire metal1 $x [expr {$prow + 14.8}] [expr {$plate_bar + 0.22}] 0.96
    via1 $x $plate_bar
}
hwire metal2 7.8 18.0 $plate_bar 0.44
vwire metal2 $top_x $plate_bar $rz_y
via2 $top_x $landing
hwire metal3 $top_x [expr {$top_x + 0.8}] $landing 0.52
via3 [expr {$top_x + 0.8}] $landing
vwire metal4 [expr {$top_x + 0.8}] $landing [expr {$cap_bottom + 0.6}] 0.52

# tie the bottom plate to VDD
set plate_tie 55.5
rect metal3 [expr {$plate_tie - 0.5}] [expr {$cap_bottom - 1.9}] [expr {$plate_tie + 0.5}] [expr {$cap_bottom + 0.2}]
via2 $plate_tie $landing
vwire metal2 $plate_tie $prow $landing
via1 $plate_tie $prow

# join the sense mirror gates to its diode
set mirror_bar [expr {$prow + 5.95}]
vwire metal1 $mirror_out [expr {$prow + 4.8}] $mirror_bar 0.96
vwire metal1 $mirror_diode [expr {$prow + 2.8}] $mirror_bar 0.96
hwire metal1 [expr {$mirror_out - 0.48}] [expr {$mirror_diode + 2.2}] $mirror_bar
vwire metal1 [expr {$mirror_diode + 2.05}] [expr {$prow + 1.56}] $mirror_bar

# bias the sink gates and the cascode gate
set bias_bar [expr {$band_top + 0.45}]
foreach x [dict values $sinks] {
    vwire metal1 $x [expr {$band_top - 0.6}] $bias_bar 2.0
}
hwire metal1 7.0 38.2 $bias_bar
vwire metal1 $bias_sink [expr {$band + 1.3}] $bias_bar 0.96
hwire metal1 38.0 [expr {$bias_sink + 0.48}] $bias_bar
vwire metal1 $cascode [expr {$band_top - 0.6}] $bias_bar 0.96

# join the bias sink to its cascode
hwire metal1 [expr {$cascode + 0.53}] 6.97 [expr {$sink_y - 0.155}]

# Each terminal that leaves its device is listed as net, stub start, pad x
# and pad y. A stub runs at the middle of the device's strip.
set strip [expr {$memory_y - 0.18}]
set cascode_strip [expr {$cascode_y - 0.18}]
set terminals [list \
    X [expr {$sample_x - 0.32}] 1.3 $sample_stub \
    RM [expr {7.8 + 1.145}] 10.35 $strip \
    DM [expr {12.9 + 1.145}] 15.45 $strip \
    RM [expr {18.0 + 1.145}] 20.55 $strip \
    RM [expr {22.35 - 0.395}] 20.55 $cascode_strip \
    R [expr {22.35 + 0.395}] 24.15 $cascode_strip \
    R [expr {25.95 - 0.395}] 24.15 $cascode_strip \
    RM [expr {25.95 + 0.395}] 27.75 $cascode_strip \
    DM [expr {30.41 - 0.395}] 28.61 $cascode_strip \
    D [expr {30.41 + 0.395}] 32.21 $cascode_strip \
    X [expr {$mirror_out + 0.645}] 36.31 [expr {$prow + 2.56}] \
    P [expr {$mirror_diode + 0.645}] 41.66 [expr {$prow + 1.56}] \
    PC [expr {$bias_diode + 4.145}] $bias_pad [expr {$prow + 0.81}] \
    D [expr {$cascode - 0.645}] 2.2 [expr {$sink_y - 0.155}] \
    X [expr {15.8 - 2.145}] 12.4 [expr {$sink_y - 0.155}] \
    XV [expr {22.6 - 2.145}] 19.2 [expr {$sink_y - 0.155}] \
    XV [expr {29.4 - 2.145}] 26.0 [expr {$sink_y - 0.155}] \
    XV [expr {36.2 - 2.145}] 32.8 [expr {$sink_y - 0.155}] \
    PC [expr {$bias_sink - 2.145}] 39.6 [expr {$band + 0.81}] \
    P [expr {$sense - 1.145}] 46.4 [expr {$sense_y - 0.155}] \
]
set switch_stub [expr {$band_top - 0.81}]
foreach {net x pad} {
    R 52.775 54.35
    X 56.725 55.15  XV 56.725 58.3
    S 60.675 59.1   RX 60.675 62.25
    RX 63.825 62.25 D 63.825 65.4
    D 66.975 65.4   TX 66.975 68.55
    R 70.925 69.35  REP 70.925 72.5
} {
    set side [expr {$pad < $x ? -0.32 : 0.32}]
    lappend terminals $net [expr {$x + $side}] $pad $switch_stub
}

# Run the memory and replica drains to their cascodes above the stubs, DM on
# metal3 and RM on metal2, so that they cross the pads that go down.
set local(DM) [expr {$prow + 10.0}]
set local(RM) [expr {$prow + 11.0}]

# draw the stubs and pads, and run each pad to its track, its local bus or the bottom edge
foreach {net from pad y} $terminals {
    hwire metal1 $from $pad $y
    via1 $pad $y
    if {[info exists local($net)]} {
        vwire metal2 $pad $y $local($net)
        lappend reach($net) $pad
    } elseif {[info exists track($net)]} {
        vwire metal2 $pad $y $track($net)
        via2 $pad $track($net)
        lappend reach($net) $pad
    } else {
        vwire metal2 $pad $y 0
    }
}

# lift the sense device gate to track S
set sense_pad [expr {$band + 3.95}]
vwire metal1 $sense [expr {$band + 2.8}] $sense_pad 0.96
via1 $sense $sense_pad
vwire metal2 $sense $sense_pad $track(S)
via2 $sense $track(S)
lappend reach(S) $sense

# run the tracks
foreach net $tracks {
    set xs [lsort -real $reach($net)]
    hwire metal3 [lindex $xs 0] [lindex $xs end] $track($net) 0.4
}

# run the local buses
set xs [lsort -real $reach(RM)]
hwire metal2 [lindex $xs 0] [lindex $xs end] $local(RM) 0.44
foreach x [lsort -real $reach(DM)] {
    via2 $x $local(DM)
}
set xs [lsort -real $reach(DM)]
hwire metal3 [lindex $xs 0] [lindex $xs end] $local(DM) 0.52

# tie the park switch's source to the sink ring
set park_pad 51.2
hwire metal1 [expr {52.775 - 0.32}] $park_pad $switch_stub
vwire metal1 $park_pad $band $switch_stub

# take the switch gates to the bottom edge, RECEIVE for both of its switches
set gate_pad 0.6
foreach {name x width half} $switches {
    vwire metal1 $x [expr {$band_top - 2 * $half + 0.6}] $gate_pad 0.31
}
hwire metal1 60.675 63.825 $gate_pad
foreach x {52.775 56.725 63.825 66.975 70.925} {
    via1 $x $gate_pad
    vwire metal2 $x $gate_pad 0
}

# take SAMPLE down the far edge, away from G and the plate
set sample_pad [expr {$sample_y - 1.4}]
vwire metal1 $sample_x [expr {$sample_y - 0.3}] $sample_pad 0.31
hwire metal1 0.4 $sample_x $sample_pad
via1 0.4 $sample_pad
vwire metal2 0.4 $sample_pad 0

# label the ports in the schematic's order
set labels [list \
    RX metal2 62.25 0.15 \
    TX metal2 68.55 0.15 \
    REP metal2 72.5 0.15 \
    SAMPLE metal2 0.4 0.15 \
    RECEIVE metal2 63.825 0.15 \
    SEND metal2 66.975 0.15 \
    REPLICA metal2 70.925 0.15 \
    PARK metal2 52.775 0.15 \
    RECOVER metal2 56.725 0.15 \
    VBN metal1 7.15 $bias_bar \
    VNC metal1 $cascode [expr {$bias_bar - 0.15}] \
    VDD metal1 6.2 $prow \
    VSS metal1 3.1 $band \
]
set order 1
foreach {name layer x y} $labels {
    port_label $name $layer $x $y $order
    incr order
}

# check with the full rule deck
check_drc $cell

# save the generated devices and the top cell
save_cell $cell
quit -noprompt
