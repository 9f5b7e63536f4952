# ft_pnp_pair layout

# The E1 unit sits in the centre of the 3x3 array. The pitch keeps the bases
# 1.27 um apart (nwell.2a) and makes the collector rings of neighbours abut.
set cell ft_pnp_pair

# drawing procs
source [file join [file dirname [file normalize [info script]]] common draw.tcl]

set unit sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
set size 6.7
set pitch 6.44
set units {
    0 0 E8   1 0 E8   2 0 E8
    0 1 E8   1 1 E1   2 1 E8
    0 2 E8   1 2 E8   2 2 E8
}

proc rect_um {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# square ring inset from the outline of the unit at x, y
proc ring_um {layer x y outer inner} {
    global size
    set far [expr {$size - $outer}]
    set near [expr {$size - $inner}]
    rect_um $layer [expr {$x + $outer}] [expr {$y + $outer}] [expr {$x + $far}] [expr {$y + $inner}]
    rect_um $layer [expr {$x + $outer}] [expr {$y + $near}] [expr {$x + $far}] [expr {$y + $far}]
    rect_um $layer [expr {$x + $outer}] [expr {$y + $outer}] [expr {$x + $inner}] [expr {$y + $far}]
    rect_um $layer [expr {$x + $near}] [expr {$y + $outer}] [expr {$x + $far}] [expr {$y + $far}]
}

# start from an empty cell
puts "$cell: drawing"
file delete -force $cell.mag
load $cell -silent
snap internal
drc off

# place the units
set index 1
foreach {col row net} $units {
    set x [expr {$col * $pitch}]
    set y [expr {$row * $pitch}]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $unit child 0 0
    identify Q$index
    incr index
}

# cover collector and base rings with metal1, contact the bases
foreach {col row net} $units {
    set x [expr {$col * $pitch}]
    set y [expr {$row * $pitch}]
    ring_um metal1 $x $y 0.13 1.305
    ring_um viali $x $y 1.005 1.245
}

# Contact the collector rings one ring line at a time. Abutting rings drawn
# unit by unit would leave two contact strips closer than the mcon spacing.
set last [expr {2 * $pitch + $size - 0.19}]
for {set line 0} {$line < 4} {incr line} {
    set a [expr {max(0.19, $line * $pitch - 0.305)}]
    set b [expr {min($line * $pitch + 0.565, $last)}]
    rect_um viali $a 0.19 $b $last
    rect_um viali 0.19 $a $last $b
}

# lift each emitter to a metal2 pad, then E8 to metal3 or E1 to the spine
foreach {col row net} $units {
    set x [expr {$col * $pitch + $size / 2}]
    set y [expr {$row * $pitch + $size / 2}]
    rect_um metal2 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect_um via1 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    if {$net eq "E8"} {
        rect_um via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    } else {
        rect_um metal2 $x [expr {$y - 0.25}] [expr {$x + 1.25}] [expr {$y + 0.25}]
    }
}

# run the E1 spine up the centre column on metal2
set spine [expr {$pitch + $size / 2 + 0.75}]
set top [expr {2 * $pitch + $size - 0.13}]
rect_um metal2 $spine [expr {$pitch + 3.1}] [expr {$spine + 0.5}] $top

# join E8 on metal3, three rows and both side columns
set low 2.85
set high [expr {2 * $pitch + 3.85}]
foreach row {0 1 2} {
    set y [expr {$row * $pitch + $low}]
    rect_um metal3 $low $y $high [expr {$y + 1.0}]
}
rect_um metal3 $low 0.13 [expr {$low + 1.0}] $high
rect_um metal3 [expr {$high - 1.0}] $low $high $high

# label the ports
box 2.85um 0.13um 3.85um 1.13um
label E8 c metal3
box ${spine}um [expr {$top - 0.5}]um [expr {$spine + 0.5}]um ${top}um
label E1 c metal2
box 0.13um 0.13um 1.13um 1.13um
label VSS c metal1
port E1 make 1
port E8 make 2
port VSS make 3

# check with the full rule deck
check_drc $cell

# save the top cell alone, never the kit's unit
save $cell
puts "$cell: wrote [file normalize $cell.mag]"
quit -noprompt
