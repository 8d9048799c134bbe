# sram64x4 array: bit cell, replica cell and row footer drawn in Magic, tiled 16 x 16
# with the replica column on the right and the footers on the left.

drc off
file mkdir build/layout

set rows 16
set columns 16
set positions 4
set cell_width 5.84
set cell_height 4.85
set footer_width 5.97

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer cx cy size {grow_x 0} {grow_y 0}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$cx - $half - $grow_x}] [expr {$cy - $half - $grow_y}] \
        [expr {$cx + $half + $grow_x}] [expr {$cy + $half + $grow_y}]
}

# contact stacks, centred on (cx, cy)
proc licon {type cx cy} {
    square $type $cx $cy 0.17
    square li $cx $cy 0.17 0 0.08
}
proc mcon {cx cy} {
    square li $cx $cy 0.17 0 0.08
    square mcon $cx $cy 0.17
    square m1 $cx $cy 0.17 0.03 0.06
}
proc via1 {cx cy} {
    square via1 $cx $cy 0.26
    square m1 $cx $cy 0.26 0 0.03
    square m2 $cx $cy 0.26 0 0.03
}
proc via2 {cx cy} {
    square via2 $cx $cy 0.28
    square m2 $cx $cy 0.28 0 0.045
    square m3 $cx $cy 0.28 0.025 0.025
}

# row tracks on met3 and column lines on met2
array set track {WL 0.325 WWLB 0.97 VSS 1.63 VVSS 2.37 VDD 4.17}
array set line {BL 0.345 WWL 1.61 VDDA 5.11 VSSA 5.63}

proc row_track {name x1 x2} {
    global track
    rect m3 $x1 [expr {$track($name) - 0.17}] $x2 [expr {$track($name) + 0.17}]
}
proc column_line {name y1 y2} {
    global line
    rect m2 [expr {$line($name) - 0.14}] $y1 [expr {$line($name) + 0.14}] $y2
}

# Bit cell. Strip A carries MAR, MAW, MNN and MNB in series (BL X Q QF VSS), MRB sits
# above MAR, inverter A is the column on the right, and MNP with MPB share the p strip.
proc draw_bitcell {replica} {
    global cell_width cell_height track line

    # strip A
    rect ndiff 0.20 0.60 4.02 1.60
    rect ndiff 0.20 0.60 1.27 1.86
    rect ndiff 1.95 0.60 2.95 2.60
    rect nfetlvt 0.52 0.60 1.02 1.86
    rect nfetlvt 1.36 0.60 1.86 1.60
    rect nfetlvt 2.20 0.60 2.70 2.60
    rect nfet 3.20 0.60 3.70 1.60
    rect psd 4.02 0.60 4.36 1.60

    # MRB and inverter A
    rect ndiff 0.50 2.33 1.64 2.75
    rect nfetlvt 0.82 2.33 1.32 2.75
    rect ndiff 4.63 0.60 5.77 1.60
    rect nfet 4.95 0.60 5.45 1.60

    # p strip, tap and MPA
    rect nwell 0.00 3.09 $cell_width 4.45
    rect pdiff 2.42 3.27 3.70 4.27
    rect pfet 2.74 3.27 2.89 4.27
    rect pfet 3.23 3.27 3.38 4.27
    rect nsd 3.70 3.27 4.09 4.27
    rect pdiff 4.805 3.27 5.595 4.27
    rect pfet 5.125 3.27 5.275 4.27

    # gate poly
    rect poly 0.52 0.16 1.02 1.99
    rect poly 1.36 0.16 1.86 1.73
    rect poly 2.20 0.16 2.70 2.73
    rect poly 3.20 0.47 3.70 2.15
    rect poly 3.23 2.15 3.38 4.40
    rect poly 0.82 2.20 1.32 3.19
    rect poly 2.74 3.14 2.89 4.50
    rect poly 2.68 4.425 2.95 4.755
    rect poly 4.95 0.47 5.45 2.50
    rect poly 5.125 2.50 5.275 4.40

    # poly contacts: WL, WWL, WWLB, QB, Q (MRB), Q (inverter A), WWL (MNP)
    foreach {cx cy} {0.77 0.325  1.61 0.325  2.45 0.325  3.45 1.985  1.07 3.025  5.305 1.985  2.815 4.59} {
        licon pc $cx $cy
    }

    # diffusion contacts
    foreach {type cx cy} {ndc 0.345 1.085  ndc 1.19 1.085  ndc 2.03 1.085  ndc 3.06 1.085
                          ndc 3.84 0.885  psc 4.18 0.885  ndc 4.785 1.085  ndc 5.615 0.885
                          ndc 0.66 2.54  ndc 1.49 2.54
                          pdc 2.58 3.685  pdc 3.06 3.685  pdc 3.55 3.685  nsc 3.895 3.685
                          pdc 4.965 3.685  pdc 5.445 3.685} {
        licon $type $cx $cy
    }

    # local interconnect: X, Q, QF, QB, VSS, VDD
    rect li 1.105 1.00 1.275 2.20
    rect li 1.105 2.03 1.575 2.20
    rect li 1.405 2.03 1.575 2.625
    rect li 1.945 1.00 2.115 3.03
    rect li 2.495 2.86 2.665 3.77
    rect li 5.22 1.90 5.39 3.03
    rect li 2.975 1.00 3.145 3.77
    rect li 3.365 1.90 4.87 2.07
    rect li 4.70 1.00 4.87 2.07
    rect li 4.70 1.90 5.05 2.07
    rect li 4.88 1.90 5.05 3.77
    rect li 3.755 0.72 4.265 1.05
    rect li 3.465 3.52 3.98 3.85

    # Q bus on met1
    foreach cx {1.07 2.03 2.58 5.305} { mcon $cx 2.945 }
    rect m1 0.925 2.80 5.45 3.09

    # BL, WWL (MAW), VSSA and VDDA to their column lines
    mcon 0.345 1.085
    via1 $line(BL) 1.085
    mcon 1.61 0.325
    via1 $line(WWL) 0.325
    mcon 5.615 0.885
    via1 $line(VSSA) 0.885
    mcon 5.445 3.685
    rect m1 4.98 3.54 5.56 3.83
    via1 $line(VDDA) 3.685

    # WWL of MNP over the top
    mcon 2.815 4.59
    rect m1 1.48 4.475 2.96 4.705
    via1 $line(WWL) 4.59

    # WL, VSS, VVSS and VDD to their row tracks
    mcon 0.77 0.325
    via1 0.77 0.325
    via2 0.77 $track(WL)
    mcon 4.025 0.885
    rect m1 3.895 0.74 4.155 1.77
    via1 4.025 $track(VSS)
    via2 4.025 $track(VSS)
    mcon 0.66 2.54
    rect m1 0.63 2.24 0.93 2.655
    via1 0.79 $track(VVSS)
    via2 0.79 $track(VVSS)
    mcon 3.725 3.685
    rect m1 3.595 3.54 3.855 4.30
    via1 3.725 $track(VDD)
    via2 3.725 $track(VDD)

    # WWLB: to its row track, or tied to VDD through the Q bus in the replica
    mcon 2.45 0.325
    if {$replica} {
        rect m1 2.32 0.18 2.58 3.09
    } else {
        rect m1 2.32 0.18 2.58 1.10
        via1 2.45 $track(WWLB)
        via2 2.45 $track(WWLB)
    }

    # lines and tracks
    foreach name {BL WWL VDDA VSSA} { column_line $name 0 $cell_height }
    foreach name {WL VSS VVSS VDD} { row_track $name 0 $cell_width }
    if {!$replica} {
        row_track WWLB 0 $cell_width
    } else {
        # Q, VDDA and WWLB to VDD, WWL and VSSA to VSS
        via1 $line(VDDA) 2.945
        via2 $line(VDDA) $track(VDD)
        via2 $line(WWL) $track(VSS)
        via2 $line(VSSA) $track(VSS)
    }
}

# Row footer: MNF as six fingers of 2 um (12 um in all) under the row, MPF in the row's well.
proc draw_footer {} {
    global footer_width

    rect ndiff 0.20 0.60 5.54 2.60
    rect psd 5.54 0.60 5.90 2.60
    foreach x {0.52 1.36 2.20 3.04 3.88 4.72} {
        rect nfetlvt $x 0.60 [expr {$x + 0.5}] 2.60
        rect poly $x 0.16 [expr {$x + 0.5}] 2.73
        licon pc [expr {$x + 0.25}] 0.325
    }
    rect poly 2.20 2.73 2.70 3.10
    rect poly 2.32 3.10 2.67 4.40

    rect nwell 0.00 3.09 $footer_width 4.45
    rect pdiff 2.00 3.27 2.99 4.27
    rect pfetlvt 2.32 3.27 2.67 4.27
    rect nsd 1.61 3.27 2.00 4.27

    # FEN
    rect li 0.685 0.24 5.055 0.41
    mcon 0.77 0.325
    rect m1 0.20 0.18 0.90 0.47

    # VSS: sources and tap
    foreach x {0.345 2.03 3.71 5.36} {
        licon ndc $x 0.885
        mcon $x 0.885
    }
    licon psc 5.73 0.885
    mcon 5.73 0.885
    rect m1 0.23 0.74 5.845 1.03
    rect m1 2.87 0.74 3.13 1.79
    via1 3.0 1.63
    via2 3.0 1.63

    # VVSS: drains of both devices
    foreach x {1.19 2.87 4.55} { licon ndc $x 2.285 }
    rect li 1.105 2.20 4.635 2.37
    licon pdc 2.84 3.685
    rect li 2.755 2.20 2.925 3.77
    mcon 2.87 2.285
    via1 2.87 2.37
    via2 2.87 2.37

    # VDD: source and tap
    licon nsc 1.805 3.685
    licon pdc 2.15 3.685
    rect li 1.72 3.52 2.235 3.85
    mcon 1.98 3.685
    rect m1 1.85 3.54 2.11 4.30
    via1 1.98 4.17
    via2 1.98 4.17

    foreach name {WL WWLB VSS VVSS VDD} { row_track $name 0 $footer_width }
}

proc new_cell {name} {
    load $name -silent
    cellname rename $name $name
    box values 0 0 0 0
}

new_cell bitcell
draw_bitcell 0
new_cell bitcell_replica
draw_bitcell 1
new_cell footer
draw_footer

# Array: footers, 16 data columns, then the replica column beside column 15
new_cell array
set replica_x [expr {$footer_width + $columns * $cell_width}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $cell_height}]
    box values 0um ${y}um 0um ${y}um
    getcell footer child 0 0
    identify xfooter_$row
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$footer_width + $column * $cell_width}]
        box values ${x}um ${y}um ${x}um ${y}um
        getcell bitcell child 0 0
        identify xcell_${row}_$column
    }
    box values ${replica_x}um ${y}um ${replica_x}um ${y}um
    getcell bitcell_replica child 0 0
    identify xreplica_$row
}

# Position lines join on met3 straps under the array, WWL0 VDDA0 VSSA0 WWL1 ... from the top.
set top [expr {$rows * $cell_height}]
set straps {}
for {set position 0} {$position < $positions} {incr position} {
    foreach name {WWL VDDA VSSA} { lappend straps $name$position }
}
set strap_pitch 0.64
set bottom [expr {-0.6 - [llength $straps] * $strap_pitch}]
set strap_right [expr {$replica_x - 0.2}]
foreach strap $straps {
    set y [expr {-0.6 - [lsearch $straps $strap] * $strap_pitch}]
    rect m3 $footer_width [expr {$y - 0.17}] $strap_right [expr {$y + 0.17}]
    box values ${footer_width}um [expr {$y - 0.17}]um [expr {$footer_width + 0.3}]um [expr {$y + 0.17}]um
    label $strap center met3
}
for {set column 0} {$column < $columns} {incr column} {
    set x0 [expr {$footer_width + $column * $cell_width}]
    set position [expr {$column % $positions}]
    foreach name {WWL VDDA VSSA} {
        set x [expr {$x0 + $line($name)}]
        set y [expr {-0.6 - [lsearch $straps $name$position] * $strap_pitch}]
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] 0
        via2 $x $y
    }
    set x [expr {$x0 + $line(BL)}]
    rect m2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] 0
    box values [expr {$x - 0.14}]um ${bottom}um [expr {$x + 0.14}]um [expr {$bottom + 0.3}]um
    label BL$column center met2
}
set x [expr {$replica_x + $line(BL)}]
rect m2 [expr {$x - 0.14}] $bottom [expr {$x + 0.14}] 0
box values [expr {$x - 0.14}]um ${bottom}um [expr {$x + 0.14}]um [expr {$bottom + 0.3}]um
label RBL center met2

# row ports at the left edge
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $cell_height}]
    foreach name {WL WWLB} {
        rect m3 0 [expr {$y + $track($name) - 0.17}] 0.3 [expr {$y + $track($name) + 0.17}]
        label $name$row center met3
    }
    rect m1 0.2 [expr {$y + 0.18}] 0.5 [expr {$y + 0.47}]
    label FEN$row center met1
}
foreach name {VDD VSS} {
    rect m3 0 [expr {$track($name) - 0.17}] 0.3 [expr {$track($name) + 0.17}]
    label $name center met3
}

select top cell
gds write build/layout/array.gds
quit -noprompt
