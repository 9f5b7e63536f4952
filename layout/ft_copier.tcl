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
set prow [expr {$band_top + 7.0}]
set cap_bottom [expr {$prow + 16.0}]
set tracks {XV S P D R X}
foreach net $tracks {
    set track($net) [expr {$band_top + 1.2 + [lsearch $tracks $net]}]
}

# Gates leave the p row and the sinks at the top and the switches at the
# bottom. Rings get metal on the side away from the gate contact.
set pfet {topc 1 botc 0 viagb 100}
set nfet {topc 1 botc 0 viagb 100}
set switch {topc 0 botc 1 viagb 0 viagt 0}

# place the memory device between its two replica units
set memory {XMR1 7.3 XMM 11.4 XMR2 15.5}
set memory_y [expr {$prow + 5.74}]
foreach {name x} $memory {
    place $name sky130_fd_pr__pfet_01v8 $x $memory_y [concat {w 10 l 1} $pfet]
}

# place the sense mirror in the same well
set mirror_out 19.6
set mirror_diode 24.95
place XMPO sky130_fd_pr__pfet_01v8_lvt $mirror_out [expr {$prow + 2.74}] [concat {w 4 l 1} $pfet]
place XMPD sky130_fd_pr__pfet_01v8_lvt $mirror_diode [expr {$prow + 1.74}] [concat {w 2 l 1} $pfet]
rect nwell 5.82 [expr {$prow - 0.18}] 26.43 [expr {$prow + 11.66}]

# place the sample switch, the zero resistor and the hold capacitor
set sample_x 2.875
set sample_y [expr {$prow + 10.515}]
place XSG sky130_fd_pr__nfet_01v8_lvt $sample_x $sample_y [concat {w 0.5 l 0.35} $switch]
set rz_x 11.4
set rz_y [expr {$prow + 13.35}]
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
set sense 42.0
set sense_y [expr {$band + 1.715}]
place XMI sky130_fd_pr__nfet_01v8 $sense $sense_y [concat {w 2 l 2} $nfet]

# place the switches with their tops in line
set switches {
    XSV 45.975 1 1.215
    XSS 49.925 0.5 0.965
    XSR 53.075 4 2.715
    XST 56.225 4 2.715
    XSP 60.175 6 3.715
}
foreach {name x width half} $switches {
    place $name sky130_fd_pr__nfet_01v8_lvt $x [expr {$band_top - $half}] [concat "w $width l 0.35" $switch]
}

# tie the p sources to their rings and join the rings
foreach x [concat [dict values $memory] $mirror_out $mirror_diode] {
    vwire metal1 [expr {$x - 0.645}] $prow [expr {$prow + 0.6}] 0.23
}
hwire metal1 6.0 28.65 $prow 0.4

# tie the n sources to their rings and join the rings
foreach x [dict values $sinks] {
    vwire metal1 [expr {$x + 2.145}] $band [expr {$band + 0.6}] 0.23
}
vwire metal1 [expr {$sense + 1.145}] $band [expr {$band + 0.6}] 0.23
hwire metal1 2.9 43.7 $band 0.4

# join the memory gates and take G to the sample switch and the resistor
set gate_bar [expr {$prow + 11.95}]
foreach x [dict values $memory] {
    vwire metal1 $x [expr {$prow + 10.8}] $gate_bar 0.96
}
hwire metal1 4.25 15.98 $gate_bar
set sample_stub [expr {$sample_y + 0.155}]
hwire metal1 [expr {$sample_x + 0.2}] 4.55 $sample_stub
vwire metal1 4.4 $sample_stub $gate_bar
vwire metal1 6.15 $rz_y $gate_bar
hwire metal1 5.35 6.3 $rz_y 0.25

# Lift the resistor's far end to the top plate. The metal3 landing keeps
# 1.34 um from the MIM (capm.11), so the stack sits below the plate.
set top_x [expr {$rz_x + 5.5}]
set landing [expr {$cap_bottom - 1.6}]
via1 $top_x $rz_y
vwire metal2 $top_x $rz_y $landing
via2 $top_x $landing
hwire metal3 $top_x [expr {$top_x + 0.8}] $landing 0.52
via3 [expr {$top_x + 0.8}] $landing
vwire metal4 [expr {$top_x + 0.8}] $landing [expr {$cap_bottom + 0.6}] 0.52

# tie the bottom plate to VDD
rect metal3 27.9 [expr {$cap_bottom - 1.9}] 28.9 [expr {$cap_bottom + 0.2}]
via2 28.4 $landing
vwire metal2 28.4 $prow $landing
via1 28.4 $prow

# join the sense mirror gates to its diode
set mirror_bar [expr {$prow + 5.95}]
vwire metal1 $mirror_out [expr {$prow + 4.8}] $mirror_bar 0.96
vwire metal1 $mirror_diode [expr {$prow + 2.8}] $mirror_bar 0.96
hwire metal1 [expr {$mirror_out - 0.48}] 27.15 $mirror_bar
vwire metal1 27.0 [expr {$prow + 1.56}] $mirror_bar

# bias the sink gates and the cascode gate
set bias_bar [expr {$band_top + 0.45}]
foreach x [dict values $sinks] {
    vwire metal1 $x [expr {$band_top - 0.6}] $bias_bar 2.0
}
hwire metal1 7.0 38.2 $bias_bar
vwire metal1 $cascode [expr {$band_top - 0.6}] $bias_bar 0.96

# join the bias sink to its cascode
hwire metal1 [expr {$cascode + 0.53}] 6.97 [expr {$sink_y - 0.155}]

# Each terminal that leaves its device is listed as net, stub start, pad x
# and pad y. A stub runs at the middle of the device's strip.
set terminals [list \
    X [expr {$sample_x - 0.32}] 1.3 $sample_stub \
    R [expr {7.3 + 0.645}] 9.35 [expr {$memory_y - 0.18}] \
    D [expr {11.4 + 0.645}] 13.45 [expr {$memory_y - 0.18}] \
    R [expr {15.5 + 0.645}] 17.55 [expr {$memory_y - 0.18}] \
    X [expr {$mirror_out + 0.645}] 21.65 [expr {$prow + 2.56}] \
    P [expr {$mirror_diode + 0.645}] 27.0 [expr {$prow + 1.56}] \
    D [expr {$cascode - 0.645}] 2.2 [expr {$sink_y - 0.155}] \
    X [expr {15.8 - 2.145}] 12.4 [expr {$sink_y - 0.155}] \
    XV [expr {22.6 - 2.145}] 19.2 [expr {$sink_y - 0.155}] \
    XV [expr {29.4 - 2.145}] 26.0 [expr {$sink_y - 0.155}] \
    XV [expr {36.2 - 2.145}] 32.8 [expr {$sink_y - 0.155}] \
    P [expr {$sense - 1.145}] 39.6 [expr {$sense_y - 0.155}] \
]
set switch_stub [expr {$band_top - 0.81}]
foreach {net x pad} {
    X 45.975 44.4   XV 45.975 47.55
    S 49.925 48.35  RX 49.925 51.5
    RX 53.075 51.5  D 53.075 54.65
    D 56.225 54.65  TX 56.225 57.8
    R 60.175 58.6   REP 60.175 61.75
} {
    set side [expr {$pad < $x ? -0.32 : 0.32}]
    lappend terminals $net [expr {$x + $side}] $pad $switch_stub
}

# draw the stubs and pads, and run each pad to its track or to the bottom edge
foreach {net from pad y} $terminals {
    hwire metal1 $from $pad $y
    via1 $pad $y
    if {[info exists track($net)]} {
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

# take the switch gates to the bottom edge, RECEIVE for both of its switches
set gate_pad 0.6
foreach {name x width half} $switches {
    vwire metal1 $x [expr {$band_top - 2 * $half + 0.6}] $gate_pad 0.31
}
hwire metal1 49.925 53.075 $gate_pad
foreach x {45.975 53.075 56.225 60.175} {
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
    RX metal2 51.5 0.15 \
    TX metal2 57.8 0.15 \
    REP metal2 61.75 0.15 \
    SAMPLE metal2 0.4 0.15 \
    RECEIVE metal2 53.075 0.15 \
    SEND metal2 56.225 0.15 \
    REPLICA metal2 60.175 0.15 \
    RECOVER metal2 45.975 0.15 \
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
