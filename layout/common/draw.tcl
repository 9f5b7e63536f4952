# Drawing procs shared by the layout scripts

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc hwire {layer x0 x1 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $half}] [expr {max($x0, $x1)}] [expr {$y + $half}]
}

# Vertical wires given a net are kept for a script's own short check.
set verticals {}
proc vwire {layer x y0 y1 {width 0.3} {net ""}} {
    global verticals
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
    if {$net ne ""} {
        lappend verticals [list $layer $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] $net]
    }
}

# Cuts are drawn larger than the minimum, with 0.06 um of metal all round,
# because Magic's overlap rules refuse cuts flush with their metals.
proc via {layer bottom top size x y} {
    set cut [expr {$size / 2.0}]
    set pad [expr {$cut + 0.06}]
    rect $bottom [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $top [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $layer [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}
proc via1 {x y} { via via1 metal1 metal2 0.32 $x $y }
proc via2 {x y} { via via2 metal2 metal3 0.40 $x $y }
proc via3 {x y} { via via3 metal3 metal4 0.40 $x $y }

# place a kit device with its origin at x, y
set devices {}
proc place {name device x y params {orient 0}} {
    global devices
    set generated [magic::gencell_makecell sky130::$device {*}$params]
    box [um $x] [um $y] [um $x] [um $y]
    if {$orient == 0} {
        getcell $generated child 0 0
    } else {
        getcell $generated $orient child 0 0
    }
    identify $name
    if {[lsearch $devices $generated] < 0} {
        lappend devices $generated
    }
}

# check the top cell with the full rule deck
proc check_drc {cell} {
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    puts "$cell: [drc list count total] Magic DRC errors in drc(full)"
}

# label a port with a 0.3 um box centred at x, y
proc port_label {name layer x y order} {
    box [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
    label $name c $layer
    port $name make $order
}

# save the generated devices and the top cell, never the kit's own cells
proc save_cell {cell} {
    global devices
    writeall force {*}$devices
    save $cell
    puts "$cell: wrote [file normalize $cell.mag]"
}
