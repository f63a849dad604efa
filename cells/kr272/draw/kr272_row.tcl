proc open_cell {cell} {
    # Coordinates are internal units of 5 nm, as the .mag stores them at magscale 1 2
    units internal
    snap internal
    # scnmos and scpmoshvt are locked types in the sky130A tech, and paint refuses them until unlocked
    tech unlock scnmos
    tech unlock scpmoshvt
    drc off
    file delete -force $cell.mag
    load $cell
}

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# A contact of 0.17 um with its lower left corner at x y
proc cut {layer x y} {
    rect $layer $x $y [expr {$x + 34}] [expr {$y + 34}]
}

# Wells, rails and rail contacts
proc rails {width} {
    rect nwell -38 261 [expr {$width + 38}] 582
    rect pwell 29 -17 63 21
    rect metal1 0 -48 $width 48
    rect metal1 0 496 $width 592
    rect locali 0 -17 $width 17
    rect locali 0 527 $width 561
    for {set x 29} {$x < $width} {incr x 92} {
        cut viali $x -17
        cut viali $x 527
    }
}

# Signal pin on the track centred at x y.
# Label size counts eighths of a unit, so 42.5 and 25 write the kit's 340 and 200.
proc pin {name index kind x y} {
    box [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    label $name FreeSans 42.5 0 0 0 c locali
    port make $index
    port $name class $kind
    port $name use signal
}

# Supply flabels, numbered from first in the order VGND, VNB, VPB, VPWR
proc supplies {first {order {VGND VNB VPB VPWR}}} {
    set places {VGND {metal1 -17 0} VNB {pwell -17 1} VPB {nwell 527 2} VPWR {metal1 527 3}}
    foreach name $order {
        lassign [dict get $places $name] layer y offset
        box 29 $y 63 [expr {$y + 34}]
        label $name FreeSans 25 0 0 0 c $layer
        port make [expr {$first + $offset}]
    }
}

# A port made on a north label faces north only, so the rail labels are made centred and turned afterwards
proc rail_labels {width ground power} {
    foreach {name y index} [list VGND -48 $ground VPWR 496 $power] {
        box 0 $y $width [expr {$y + 96}]
        label $name c metal1
        port make $index
    }
    foreach y {-48 496} {
        box 0 $y $width [expr {$y + 96}]
        select area labels
        setlabel justify n
        select clear
    }
    # Selecting a rail also catches the supply flabels inside it, so they go back to centre
    foreach y {-17 527} {
        box 29 $y 63 [expr {$y + 34}]
        select area labels
        setlabel justify c
        select clear
    }
}

# Port classes, sticky labels, row properties, DRC count, then save and quit
proc finish {width} {
    foreach {name use} {VGND ground VNB ground VPB power VPWR power} {
        port $name class bidirectional
        port $name use $use
    }
    port VGND shape abutment
    port VPWR shape abutment

    box -100 -100 [expr {$width + 100}] 700
    select area labels
    setlabel sticky true
    select clear

    property FIXED_BBOX "0 0 $width 544"
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
    # A mask hint must be given as four separate numbers, because Magic drops a quoted string
    property MASKHINTS_HVTP 0 250 $width 544
    property MASKHINTS_NSDM 0 -38 $width 203
    property MASKHINTS_PSDM 0 271 $width 582

    drc check
    drc catchup
    puts "DRC errors: [drc list count total]"
    puts [drc listall why]
    save
    quit -noprompt
}
