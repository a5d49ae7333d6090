# Helper procs sourced by every generated cell script (build/layout/<cell>.tcl).
# Coordinates are microns; Magic snaps to its 5 nm internal grid.
# Kit devices come only from the kit's Magic generators (magic::gencell_makecell).

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a single via cut of the given type centred at (x, y), 0.2 um square as the kit generators draw it
proc cut {type x y} {
    set h 0.1
    box [expr {$x - $h}]um [expr {$y - $h}]um [expr {$x + $h}]um [expr {$y + $h}]um
    paint $type
}

# labelled port on a layer (KLayout LVS reads the text)
# a port label; index: its port number (the position of the pin in the cell's symbol, so the
# layout's port order is the symbol's and the schematic netlist's), next free number if ""
proc pin {name layer x1 y1 x2 y2 {index ""}} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index eq ""} {
        port make
    } else {
        port make $index
    }
}

# kit device from the kit's generator; returns the generated cell name
proc device {kind args} {
    return [magic::gencell_makecell sg13g2::$kind {*}$args]
}

proc place {cell name x y {orient 0}} {
    select clear
    if {$orient == 0} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
    select clear
}

# net name label without a port (names an internal net for the extraction)
proc netlabel {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}
