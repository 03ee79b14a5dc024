# Kutiq 2/3 cell, drawn from the kit's device generators

# Drawing helpers, all coordinates in um

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A kit device from the PDK's own generator, its origin (the device's centre) at x y
proc device {gencell name x y args} {
    set cell [magic::gencell_makecell sky130::$gencell {*}$args]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $name
    return $cell
}

# A kit standard cell with its lower-left corner at x y
proc stdcell {cell name x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq "0"} {
        getcell $cell
    } else {
        getcell $cell $orient
    }
    identify $name
}

# Contact stack centred on x y, from one of li m1 m2 m3 up to a higher one. Metal3 passed
# through gets a 0.5 um pad, because the two cuts' enclosures miss its least area.
proc via {x y from to} {
    set layers {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    set sizes {0.17 0.26 0.28 0.32}
    set first [lsearch $layers $from]
    set last [lsearch $layers $to]
    for {set i $first} {$i < $last} {incr i} {
        set half [expr {[lindex $sizes $i] / 2.0}]
        box values [expr {$x - $half}]um [expr {$y - $half}]um [expr {$x + $half}]um [expr {$y + $half}]um
        sky130::[lindex $cuts $i]_draw
        if {$i > $first && [lindex $layers $i] eq "m3"} {
            rect [lindex $layers $i] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

# Substrate tap strip, p+ in the p-substrate with li on top
proc ptap {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::subconn_draw
}

# A labelled port on metal
proc pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make
}

# Input stage

set input_axis 11.7

# A kit device turned by orient (90, 270, h, ...), its origin at x y
proc input_device {gencell name x y orient args} {
    set cell [magic::gencell_makecell sky130::$gencell {*}$args]
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0
    identify $name
    return $cell
}

# Mirrored drawing: x offsets are measured from the centre line, side -1 is left, 1 is right
proc input_wing {side layer dx1 y1 dx2 y2} {
    global input_axis
    set x1 [expr {$input_axis + $side * $dx1}]
    set x2 [expr {$input_axis + $side * $dx2}]
    rect $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc input_wing_via {side dx y from to} {
    global input_axis
    via [expr {$input_axis + $side * $dx}] $y $from $to
}

proc input_wing_pin {side name layer dx1 y1 dx2 y2} {
    global input_axis
    set x1 [expr {$input_axis + $side * $dx1}]
    set x2 [expr {$input_axis + $side * $dx2}]
    pin $name $layer [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
}

proc draw_cml23_in {} {
    global input_axis
    set axis $input_axis
    set width [expr {2 * $axis}]
    set height 19.4

    # rails and substrate tie
    pin vss m1 0 0 $width 0.6
    pin vdd m1 0 [expr {$height - 0.6}] $width $height
    ptap 0.4 0.265 [expr {$width - 0.4}] 0.435
    for {set x 0.9} {$x < $width - 0.5} {set x [expr {$x + 1.0}]} {
        via $x 0.35 li m1
    }

    # tail
    device sky130_fd_pr__nfet_01v8 xtail $axis 3.4 w 5 l 0.5 nf 8 guard 0 topc 0 botc 1 viagate 0
    for {set k -4} {$k <= 4} {incr k} {
        set x [expr {$axis + 0.79 * $k}]
        if {$k % 2 == 0} {
            rect m1 [expr {$x - 0.115}] 0.6 [expr {$x + 0.115}] 1.1
        } else {
            rect m1 [expr {$x - 0.115}] 6.0 [expr {$x + 0.115}] 6.43
        }
    }
    rect m1 [expr {$axis - 2.485}] 6.2 [expr {$axis + 2.485}] 6.43

    # The tail gates are strapped on li, which passes under the vss legs and ends in the gate of xbias.
    rect li [expr {$axis - 3.015}] 0.695 [expr {$axis + 4.45}] 0.865

    # substrate tap between the pair, tied on li to the centre source stripe
    ptap [expr {$axis - 0.085}] 7.4 [expr {$axis + 0.085}] 10.9
    rect li [expr {$axis - 0.085}] 6.0 [expr {$axis + 0.085}] 7.4

    foreach {side pair load cap bias in out orient} {
        -1 xinp xrln xccp xrbp inp outn 0
         1 xinn xrlp xccn xrbn inn outp h
    } {
        # input device, source leg kept 0.14 clear of the gate contact
        device sky130_fd_pr__nfet_01v8 $pair [expr {$axis + $side * 1.19}] 9.0 w 4 l 0.15 nf 1 guard 0 topc 0 botc 1
        input_wing $side m1 0.675 6.2 0.905 7.6
        input_wing $side m1 0.675 7.155 1.085 7.6

        # gate to the bottom plate of the coupling cap
        input_wing $side m1 1.045 6.765 3.2 6.995
        input_wing_via $side 3.0 6.88 m1 m3

        # load right above the drain
        device sky130_fd_pr__res_high_po_0p69 $load [expr {$axis + $side * 1.7}] 14.38 l 1 guard 0
        input_wing $side m1 1.295 11.0 1.995 12.0
        input_wing_via $side 1.7 12.9 m1 m2
        input_wing_pin $side $out m2 1.14 12.67 1.6 13.13

        # coupling cap, its bottom plate contact row toward the pair
        input_device sky130_fd_pr__cap_mim_m3_1 $cap [expr {$axis + $side * 5.4}] 4.63 $orient w 5 l 5

        # top plate down to the input landing at the bottom edge
        input_wing $side m4 4.4 0.09 5.0 2.5
        input_wing $side m3 4.4 0.09 5.0 0.69
        input_wing_via $side 4.7 0.39 m2 m4
        input_wing_pin $side $in m2 4.47 0.16 4.93 0.62

        # gate bias resistor in four 10 um segments, gate end innermost
        device sky130_fd_pr__res_high_po_0p35 $bias [expr {$axis + $side * 7.29}] 8.08 l 10 nx 4 guard 0
        input_wing $side m1 6.75 1.03 7.83 1.4
        input_wing $side m1 5.92 14.76 7.0 15.13
        input_wing $side m1 7.58 14.76 8.66 15.13
        input_wing_via $side 6.045 1.65 m1 m3
        input_wing $side m3 5.785 1.45 6.305 2.0
        input_wing_via $side 8.535 1.1 m1 m2
    }

    # shared load, turned to lie under the vdd rail
    input_device sky130_fd_pr__res_high_po_1p41 xrshift $axis 18.0 90 l 1 guard 0
    rect m1 [expr {$axis - 2.55}] 18.5 [expr {$axis - 0.445}] [expr {$height - 0.6}]
    rect m1 [expr {$axis + 1.405}] 16.8 [expr {$axis + 1.995}] 17.5
    rect m1 [expr {$axis - 1.995}] 16.3 [expr {$axis + 1.995}] 16.7

    # vbias along the bottom
    set replica [expr {$axis + 10.0}]
    rect m2 1.06 0.95 [expr {$replica + 1.15}] 1.25

    # gate bias divider, three 10 um segments from vdd down to vbias
    device sky130_fd_pr__res_high_po_0p35 xrbias 1.505 8.08 l 10 nx 3 guard 0
    rect m1 0.55 1.03 1.63 1.4
    rect m1 1.38 14.76 2.46 15.13
    rect m1 2.21 1.03 3.29 1.4
    rect m1 0.55 15.0 0.8 [expr {$height - 0.3}]

    # Decoupling turned so its bottom plate contact row faces up, away from the vbias landing.
    # Other metal3 must stay 1.34 um from a cap, hence the long drops to the landings.
    input_device sky130_fd_pr__cap_mim_m3_1 xcdec 4.4 13.43 270 w 8 l 8
    rect m4 0.95 6.7 1.45 9.0
    rect m3 0.9 6.7 1.5 7.3
    via 1.2 7.0 m2 m4
    rect m2 1.06 0.95 1.34 7.2
    via 0.6 17.2 m2 m3
    rect m2 0.46 0.15 0.74 17.39
    via 0.6 0.3 m1 m2

    # bias diode beside the tail, gate and drain joined on li
    set diode [expr {$axis + 4.2}]
    device sky130_fd_pr__nfet_01v8 xbias $diode 1.9 w 2 l 0.5 nf 1 guard 0 topc 0 botc 1 viagate 0
    rect m1 [expr {$diode - 0.51}] 0.6 [expr {$diode - 0.28}] 1.1
    rect li [expr {$diode - 0.25}] 0.695 [expr {$diode + 0.48}] 0.865
    rect li [expr {$diode + 0.31}] 0.695 [expr {$diode + 0.48}] 1.1
    rect m1 [expr {$diode + 0.28}] 3.0 [expr {$diode + 0.51}] 18.26
    via [expr {$diode + 0.395}] 18.03 m1 m2
    pin ib m2 [expr {$diode + 0.165}] 17.8 [expr {$diode + 0.625}] 18.26

    # replica of the pair stacked on a wide diode
    ptap [expr {$replica + 0.9}] 0.265 [expr {$replica + 1.07}] 7.4
    device sky130_fd_pr__nfet_01v8 xrep2 $replica 3.35 w 4 l 0.15 nf 1 guard 0 topc 1 botc 0
    rect m1 [expr {$replica - 0.335}] 0.6 [expr {$replica - 0.105}] 1.3
    rect m1 [expr {$replica - 0.145}] 5.355 [expr {$replica + 0.335}] 5.585
    rect m1 [expr {$replica + 0.105}] 5.1 [expr {$replica + 0.335}] 5.585
    device sky130_fd_pr__nfet_01v8 xrep1 $replica 6.6 w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0
    rect m1 [expr {$replica + 0.105}] 5.5 [expr {$replica + 0.335}] 6.3
    rect m1 [expr {$replica - 0.335}] 6.855 [expr {$replica + 0.145}] 7.5
    rect m1 [expr {$replica - 0.335}] 6.6 [expr {$replica - 0.105}] 7.085
    via [expr {$replica - 0.1}] 7.35 m1 m2
    rect m2 [expr {$replica - 0.23}] 7.17 [expr {$replica + 1.15}] 7.53
    rect m2 [expr {$replica + 0.85}] 0.95 [expr {$replica + 1.15}] 7.53
}

# CML latches

# Source or drain stripe
proc latch_stripe {x y1 y2} {
    rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# Mcon cut without enclosures
proc latch_mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Via1 for narrow vertical straps, with the metal1 end caps above and below it
# instead of beside it.
proc latch_via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc draw_cml23_latch {} {
    # Supplies and substrate ties
    pin vss m1 0 0 8.7 0.5
    pin vdd m1 0 12.9 8.7 13.4
    ptap 0.26 0.14 8.44 0.38
    rect mcon 0.3 0.175 8.4 0.345
    ptap 0.14 0.26 0.39 12.3
    rect mcon 0.18 0.6 0.35 12.2
    rect m1 0.12 0 0.4 12.45
    ptap 8.2 0.26 8.45 5.2
    rect mcon 8.24 0.6 8.41 5.1
    rect m1 8.18 0 8.47 5.25

    # Tail and clock pair
    # The generator centres a device on its bounding box, so with the gate
    # contact at one end only the diffusion sits 0.155 um off the given y.
    # Gate contacts of the tail carry no metal1, so that its source stripes
    # can drop straight onto the vss rail over the li gate strap.
    device sky130_fd_pr__nfet_01v8 xtail 4.35 3.745 w 5 l 0.5 nf 4 guard 0 topc 0 viagate 0
    device sky130_fd_pr__nfet_01v8 xckt 1.99 3.245 w 4 l 0.15 nf 1 guard 0 topc 0
    device sky130_fd_pr__nfet_01v8 xckh 6.71 3.245 w 4 l 0.15 nf 1 guard 0 topc 0

    # Tail sources to vss
    foreach x {2.77 4.35 5.93} {
        latch_stripe $x 0.5 1.4
    }

    # Bias gate strap and ib pin
    rect li 2.915 1.04 5.785 1.21
    latch_mcon 3.56 1.125
    rect m1 3.38 0.72 3.74 1.25
    via 3.56 0.86 m1 m2
    pin ib m2 3.36 0.66 3.76 1.06

    # Clock gates and pins
    rect m1 1.81 0.72 2.17 1.25
    via 1.99 0.86 m1 m2
    pin ck m2 1.79 0.66 2.19 1.06
    rect m1 6.53 0.72 6.89 1.25
    via 6.71 0.86 m1 m2
    pin ckb m2 6.51 0.66 6.91 1.06

    # Tail node
    rect m2 1.64 3.27 7.06 3.53
    foreach x {1.77 3.56 5.14 6.93} {
        via $x 3.4 m1 m2
    }

    # Data and hold pairs
    # Gate contacts carry li only, so drain and source stripes may run past them.
    device sky130_fd_pr__nfet_01v8 xdn 2.83 8.855 w 3 l 0.15 nf 1 guard 0 botc 0 viagate 0
    device sky130_fd_pr__nfet_01v8 xdp 3.83 8.855 w 3 l 0.15 nf 1 guard 0 botc 0 viagate 0
    # hp takes its gate from the qp strap on top, hn from qn underneath.
    device sky130_fd_pr__nfet_01v8 xhp 4.83 9.855 w 5 l 0.15 nf 1 guard 0 botc 0 viagate 0
    device sky130_fd_pr__nfet_01v8 xhn 5.83 9.545 w 5 l 0.15 nf 1 guard 0 topc 0 viagate 0

    # Track node
    latch_stripe 2.21 5.4 6.79
    rect m1 2.095 6.56 3.725 6.79
    latch_stripe 2.61 6.56 7.2
    latch_stripe 3.61 6.56 7.2

    # Hold node
    latch_stripe 6.49 5.4 6.79
    rect m1 4.935 6.56 6.605 6.79
    latch_stripe 5.05 6.56 7.2
    latch_stripe 5.61 6.56 7.2

    # qn: drains and hn gate
    rect m1 3.935 6.56 4.725 6.79
    latch_stripe 4.05 6.56 7.2
    latch_stripe 4.61 6.56 7.2
    rect li 4.495 6.62 5.995 7.01
    latch_mcon 4.61 6.925

    # qp: drains and hp gate
    rect m1 2.935 12.36 6.165 12.59
    latch_stripe 3.05 10.2 12.59
    latch_stripe 6.05 12.2 12.59
    latch_mcon 4.83 12.475

    # Load resistors
    # Placed 0.55 um clear of the hold pair and 0.51 um above the ckh poly: the
    # resistor implant needs 0.525 um to n+ diffusion and 0.48 um to other poly.
    device sky130_fd_pr__res_high_po_0p69 xrp 7.09 9.62 l 3 guard 0
    device sky130_fd_pr__res_high_po_0p69 xrn 7.99 9.62 l 3 guard 0

    # Outputs
    rect m1 6.05 7.3 6.9 7.6
    via 7.09 7.7 m1 m2
    pin qp m2 6.89 7.5 7.29 7.9
    via 4.33 6.675 m1 m2
    rect m2 4.2 6.545 8.12 6.805
    via 7.99 6.675 m1 m2
    pin qn m2 7.79 6.475 8.19 6.875

    # Data inputs
    rect li 2.39 10.39 2.995 10.62
    latch_mcon 2.5 10.505
    rect m1 2.32 10.36 2.68 10.65
    via 2.5 10.505 m1 m2
    rect m2 0.685 10.375 2.63 10.635
    pin dn m2 0.485 10.305 0.885 10.705
    rect li 3.665 10.39 3.995 11.42
    latch_mcon 3.83 11.3
    rect m1 3.65 11.17 4.01 11.43
    via 3.83 11.3 m1 m2
    rect m2 0.685 11.17 3.96 11.43
    pin dp m2 0.485 11.1 0.885 11.5
}

proc draw_cml23_latchf {} {
    draw_cml23_latch

    # Force device left of dn
    device sky130_fd_pr__nfet_01v8 xforce 1.57 9.45 w 4.5 l 0.15 nf 2 guard 0 viagate 0

    # Track and qp extended
    rect m1 0.975 6.56 2.095 6.79
    latch_stripe 1.09 6.56 7.2
    latch_stripe 2.05 6.56 7.2
    rect m1 1.455 12.36 2.935 12.59
    latch_stripe 1.57 11.7 12.59

    # The kit puts the gate contacts of the two fingers at opposite ends, so a
    # metal1 strap on the left joins them.
    rect li 0.575 6.84 1.495 7.01
    rect li 0.575 11.89 1.975 12.06
    latch_mcon 0.685 6.925
    latch_mcon 0.685 11.975
    rect m1 0.555 6.78 0.815 12.12
    latch_via1 0.685 9.6
    pin force m2 0.485 9.4 0.885 9.8
}

# CMOS converter and retiming

# Coordinates rounded to the 5 nm grid, so computed edges keep their spacing
proc output_um {value} {
    format %.3f $value
}

# Metal1 over a source/drain stripe, 0.23 wide like the generator's
proc output_stripe {x y1 y2} {
    rect m1 [output_um [expr {$x - 0.115}]] $y1 [output_um [expr {$x + 0.115}]] $y2
}

# Poly contact with li, mcon and a metal1 pad, centred on x y
proc output_polycont {x y} {
    via $x $y li m1
    output_gate $x $y
}

# Poly contact with its li pad only
proc output_gate {x y} {
    set x1 [output_um [expr {$x - 0.085}]]
    set x2 [output_um [expr {$x + 0.085}]]
    set y1 [output_um [expr {$y - 0.085}]]
    set y2 [output_um [expr {$y + 0.085}]]
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint pc
    rect poly [output_um [expr {$x - 0.165}]] [output_um [expr {$y - 0.135}]] \
        [output_um [expr {$x + 0.165}]] [output_um [expr {$y + 0.135}]]
    rect li [output_um [expr {$x - 0.165}]] $y1 [output_um [expr {$x + 0.165}]] $y2
}

# N-well tap strip with li on top, the n+ counterpart of ptap
proc output_ntap {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint nsc
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    box grow e 0.12um
    box grow w 0.12um
    paint nsd
}

# Mirrored drawing for the two retiming flip-flops of the top row: with
# output_mirror set, x is measured from the right edge
set output_mirror 0
set output_width 16.56

proc output_x {x} {
    global output_mirror output_width
    if {$output_mirror} {
        return [output_um [expr {$output_width - $x}]]
    }
    return [output_um $x]
}

proc output_rect {layer x1 y1 x2 y2} {
    set a [output_x $x1]
    set b [output_x $x2]
    rect $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc output_device {gencell name x y args} {
    device $gencell $name [output_x $x] $y {*}$args
}

proc output_via {x y from to} {
    via [output_x $x] $y $from $to
}

proc output_mgate {x y} {
    output_gate [output_x $x] $y
}

proc output_mpolycont {x y} {
    output_polycont [output_x $x] $y
}

# TSPC flip-flop of the top row, nmos on the vss rail at 8.87 and pmos under
# the top vdd rail. Its input via lands at (7.5, 10.15), its output via at
# (0.83, 10.7) and its clock on a metal2 bar at y 10.88 from x 3.9 to 5.4,
# all before mirroring.
proc output_flop {prefix} {
    set nmos sky130_fd_pr__nfet_01v8
    set pmos sky130_fd_pr__pfet_01v8
    set bare {l 0.15 guard 0 topc 0 botc 0 min_allc 0}

    # Devices of 1.26 um are folded in two fingers so that both rows stay 1 um high.
    output_device $pmos ${prefix}10 0.83 11.505 w 0.63 nf 2 {*}$bare
    output_device $nmos ${prefix}11 0.59 9.55 w 0.65 nf 1 {*}$bare
    output_device $pmos ${prefix}7 2.09 11.32 w 1 nf 1 {*}$bare
    output_device $nmos ${prefix}9 2.09 9.55 w 0.65 nf 1 {*}$bare
    output_device $pmos ${prefix}4 3.09 11.40 w 0.84 nf 1 {*}$bare
    output_device $nmos ${prefix}8 3.09 9.55 w 0.65 nf 1 {*}$bare
    output_device $nmos ${prefix}5 4.35 9.54 w 0.63 nf 2 {*}$bare
    output_device $nmos ${prefix}6 5.87 9.54 w 0.63 nf 2 {*}$bare
    output_device $pmos ${prefix}1 6.11 11.32 w 1 nf 1 {*}$bare
    output_device $pmos ${prefix}2 7.13 11.32 w 1 nf 1 {*}$bare
    output_device $nmos ${prefix}3 7.13 9.55 w 0.65 nf 1 {*}$bare

    # sources to the rails
    foreach x {0.37 1.87 5.87 7.35} {
        output_rect m1 [expr {$x - 0.115}] 9.0 [expr {$x + 0.115}] 9.3
    }
    foreach x {0.35 1.31 2.31 2.87 7.35} {
        output_rect m1 [expr {$x - 0.115}] 11.7 [expr {$x + 0.115}] 12.0
    }

    # output inverter, its gates joined under the pmos
    output_rect m1 0.695 9.8 0.945 11.25
    output_via 0.83 10.7 m1 m2
    output_rect poly 0.515 9.9 0.665 11.1
    output_rect poly 0.515 10.9 1.145 11.1
    output_rect poly 0.3 10.015 0.665 10.285
    output_mgate 0.23 10.15

    # dq
    output_rect li 0.065 10.065 3.395 10.235
    output_rect li 1.785 10.065 1.955 10.82
    output_rect li 3.225 9.85 3.395 10.235
    output_rect m1 2.31 9.4 2.87 9.7

    # dy
    output_rect poly 2.015 9.875 2.165 10.82
    output_rect poly 2.015 10.355 2.455 10.625
    output_mpolycont 2.29 10.49
    output_rect m1 2.145 10.42 4.465 10.56
    output_rect m1 3.195 10.42 3.425 11.0
    output_rect m1 4.235 9.8 4.465 10.56

    # dyn joins the outer fingers of both stacked devices over their tops
    output_rect li 3.785 10.065 6.435 10.235
    foreach x {3.87 4.83 5.39 6.35} {
        output_rect li [expr {$x - 0.085}] 9.85 [expr {$x + 0.085}] 10.1
    }

    # dx
    output_rect poly 4.035 9.93 4.665 10.08
    output_rect poly 4.515 9.93 4.665 10.625
    output_rect poly 4.515 10.355 4.685 10.625
    output_mgate 4.85 10.49
    output_rect li 4.685 10.405 6.995 10.575
    output_rect li 5.805 10.405 5.975 10.84
    output_rect li 6.825 9.85 6.995 10.575

    # dxa
    output_rect m1 6.33 11.2 6.91 11.5

    # Clock contacts stand beside the pmos, in the gap left by the dx column.
    output_rect poly 3.015 9.875 3.165 10.98
    output_rect poly 3.015 10.6 3.975 10.75
    output_mpolycont 3.9 10.885
    output_via 3.9 10.885 m1 m2
    output_rect poly 5.555 9.93 6.185 10.08
    output_rect poly 6.035 9.93 6.185 10.82
    output_rect poly 5.325 10.59 6.185 10.74
    output_mpolycont 5.4 10.875
    output_via 5.4 10.875 m1 m2
    output_rect m2 3.9 10.81 5.4 10.95

    # data input
    output_rect poly 7.055 9.875 7.205 10.82
    output_rect poly 7.055 10.015 7.665 10.285
    output_mpolycont 7.5 10.15
    output_via 7.5 10.15 m1 m2
}

proc draw_cml23_out {} {
    global output_mirror output_width
    set width $output_width
    set top 12.46
    set nmos sky130_fd_pr__nfet_01v8
    set pmos sky130_fd_pr__pfet_01v8
    # Drop the generator's gate contacts and strap the fingers with poly: on
    # 0.15 um fingers it alternates them top and bottom, closing every stripe on metal1.
    set bare {guard 0 topc 0 botc 0 min_allc 0}

    # Rails and well ties: vss at the bottom and at 8.87, vdd at 5.0 and on top
    rect m1 0 4.79 $width 5.21
    rect m1 0 8.66 $width 9.08
    rect m1 0 [expr {$top - 0.5}] $width $top
    ptap 0.3 0.165 16.26 0.335
    ptap 0.3 8.785 16.26 8.955
    output_ntap 0.3 4.915 16.26 5.085
    output_ntap 0.3 12.11 16.26 12.28
    for {set x 0.5} {$x < 16.4} {set x [expr {$x + 1.0}]} {
        via $x 0.25 li m1
        via $x 5.0 li m1
        via $x 8.87 li m1
        via $x 12.195 li m1
    }
    rect nwell 6.305 2.96 15.355 5.0
    rect nwell 0 4.4 $width 6.68
    rect nwell 0 10.5 $width $top

    # Converter devices
    device $nmos xcvt 3.45 1.99 w 2 l 0.5 nf 6 guard 0 topc 0 botc 0
    device $nmos xb2n 7.59 2.015 w 0.75 l 0.15 nf 4 {*}$bare ;# under the fo trunk
    device $pmos xb2p 7.59 3.89 w 1.5 l 0.15 nf 4 {*}$bare
    device $nmos xb1n 9.59 2.14 w 0.5 l 0.15 nf 2 {*}$bare
    device $pmos xb1p 9.59 3.64 w 1 l 0.15 nf 2 {*}$bare
    device $nmos xcvinn 11.59 1.84 w 1 l 0.15 nf 4 {*}$bare ;# next to xb1 for a short amp
    device $pmos xcvmo 11.59 3.64 w 1 l 0.15 nf 4 {*}$bare
    device $nmos xcvinp 14.07 1.84 w 1 l 0.15 nf 4 {*}$bare
    device $pmos xcvmd 14.07 3.64 w 1 l 0.15 nf 4 {*}$bare

    # Tail stripes, vss up and cvtail down
    foreach x {1.08 2.66 4.24 5.82} {
        output_stripe $x 2.99 3.4
    }
    rect m1 0.965 3.15 5.935 3.4
    foreach x {1.87 3.45 5.03} {
        output_stripe $x 0.64 0.99
    }
    rect m1 1.755 0.64 5.48 0.84
    rect poly 0.385 0.73 5.675 0.91
    output_polycont 0.55 0.82
    via 0.55 0.82 m1 m2
    rect m2 0.48 0 0.62 0.82

    # Pair sources to cvtail
    foreach x {10.63 11.59 12.55 13.11 14.07 15.03} {
        output_stripe $x 0.64 1.34
    }
    rect m1 10.515 0.64 15.145 0.79
    via 5.3 0.77 m1 m2
    via 11.11 0.77 m1 m2
    rect m2 5.3 0.7 11.11 0.84

    # Pair gates from below
    rect poly 10.795 1.08 12.385 1.26
    rect poly 13.275 1.08 14.865 1.26
    foreach x {12.07 13.59} {
        output_polycont $x 1.065
        via $x 1.065 m1 m2
        rect m2 [output_um [expr {$x - 0.07}]] 0 [output_um [expr {$x + 0.07}]] 1.065
    }

    # Sources to the rails
    foreach x {6.63 7.59 8.55 9.11 10.07} {
        output_stripe $x 0.25 1.89
        output_stripe $x 4.14 4.9
    }
    foreach x {10.63 11.59 12.55 13.11 14.07 15.03} {
        output_stripe $x 4.14 4.9
    }

    # Drains run straight from nmos to pmos
    foreach x {7.11 8.07 9.59} {
        output_stripe $x 2.39 3.14
    }
    foreach x {11.11 12.07 13.59 14.55} {
        output_stripe $x 2.34 3.14
    }

    # Gates between the rows
    rect poly 6.795 2.465 8.715 3.065
    rect poly 9.275 2.465 10.235 3.065
    rect poly 10.795 2.68 14.865 3.065
    output_polycont 8.55 2.765
    output_polycont 10.07 2.765
    # Keep the mirror contacts 0.24 under the pmos diffusion, clear of its p+
    # implant (licon.9); the pair sits 0.05 lower than the inverters to make room.
    output_polycont 13.59 2.815
    output_polycont 14.55 2.815

    # fo, edge and amp between the rows
    rect m1 6.995 2.635 8.185 2.895
    rect m1 8.405 2.635 9.705 2.895
    rect m1 9.925 2.635 12.185 2.895
    rect m1 13.475 2.7 14.665 2.93
    via 7.59 2.765 m1 m2

    # edge also leaves from the left end of the xb2 gates, for the hold latch
    rect poly 6.385 2.63 6.795 2.9
    output_polycont 6.55 2.765
    via 6.55 2.765 m1 m2
    rect m2 6.48 2.765 6.62 3.74
    rect m2 1.43 3.6 6.62 3.74
    rect m2 1.43 3.6 1.57 7.53

    # tail sources to vss
    via 2.9 0.25 m1 m2
    via 2.9 3.275 m1 m2
    rect m2 2.83 0.25 2.97 3.275

    # Request flip-flop and hold latch, pmos on the vdd rail at 5.0 and nmos
    # under the vss rail at 8.87, from the swallowb pin rightwards. xhl5 and
    # xrf1 are folded in two fingers to keep the pmos row 1 um high.
    device $pmos xhl5 0.83 5.855 w 1 l 0.15 nf 2 {*}$bare
    device $nmos xhl6 0.83 8.265 w 0.5 l 0.15 nf 2 {*}$bare
    device $pmos xhl1 2.09 5.855 w 1 l 0.15 nf 1 {*}$bare
    device $nmos xhl3 2.09 8.19 w 0.65 l 0.15 nf 1 {*}$bare
    device $pmos xhl2 3.09 5.855 w 1 l 0.15 nf 1 {*}$bare
    device $nmos xhl4 3.09 8.19 w 0.65 l 0.15 nf 1 {*}$bare
    device $pmos xrf9 4.35 5.855 w 1 l 0.15 nf 1 {*}$bare
    device $nmos xrf11 4.35 8.19 w 0.65 l 0.15 nf 1 {*}$bare
    device $pmos xrf6 5.35 5.775 w 0.84 l 0.15 nf 1 {*}$bare
    device $nmos xrf10 5.35 8.19 w 0.65 l 0.15 nf 1 {*}$bare
    device $nmos xrf7 6.35 7.885 w 1.26 l 0.15 nf 1 {*}$bare ;# no pmos below, so it hangs into the gap
    device $nmos xrf8 7.35 7.885 w 1.26 l 0.15 nf 1 {*}$bare
    device $pmos xrf2 9.06 5.855 w 1 l 0.15 nf 1 {*}$bare
    device $nmos xrf4 9.06 8.095 w 0.84 l 0.15 nf 1 {*}$bare
    device $pmos xrf1 10.32 5.73 w 0.75 l 0.15 nf 2 {*}$bare
    device $pmos xrf3 11.58 5.855 w 1 l 0.15 nf 1 {*}$bare
    device $nmos xrf5 11.58 8.095 w 0.84 l 0.15 nf 1 {*}$bare

    # sources to the rails
    foreach x {0.35 1.31 3.31 4.57 5.57 8.84 11.8} {
        output_stripe $x 5.1 5.4
    }
    foreach x {0.35 1.31 3.31 4.13 7.57 11.8} {
        output_stripe $x 8.45 8.75
    }

    # series nodes bridged in the rows
    rect m1 2.31 5.6 2.87 5.9
    rect m1 9.28 5.45 9.84 5.75
    rect m1 10.8 5.45 11.36 5.75
    rect m1 2.31 8.0 2.87 8.3
    rect m1 4.57 8.0 5.13 8.3
    rect m1 6.57 7.9 7.13 8.2
    rect m1 9.28 7.9 11.36 8.2

    # The two rxa stripes of xrf1 meet over its top, above the li of rx.
    rect m1 9.725 6.245 10.915 6.385
    rect m1 9.725 6.0 9.955 6.385
    rect m1 10.685 6.0 10.915 6.385

    # swallowb down to its pin
    rect m1 0.715 6.3 0.945 8.07
    via 0.83 7.5 m1 m2
    rect m2 0.76 1.83 0.9 7.5
    rect m2 0.76 1.83 2.08 1.97
    rect m2 1.94 0 2.08 1.97

    # hs
    rect poly 0.515 6.3 0.665 8.07
    rect poly 0.995 6.3 1.145 8.07
    rect poly 0.515 6.905 1.565 7.175
    output_gate 1.4 7.04
    rect li 1.785 6.335 1.955 7.885
    rect li 1.4 6.955 1.955 7.125

    # hl1 on fo, hl3 on edge
    rect poly 2.015 6.3 2.165 6.815
    output_polycont 2.31 6.68
    via 2.31 6.68 m1 m2
    rect poly 2.015 7.265 2.165 7.92
    output_polycont 2.31 7.4
    via 2.31 7.4 m1 m2
    rect m2 1.43 7.27 2.44 7.53

    # heldb
    rect poly 3.015 6.3 3.165 7.92
    output_polycont 3.09 7.04
    rect m1 2.95 6.97 5.685 7.11
    rect m1 4.015 6.3 4.245 7.11
    rect m1 5.455 6.97 5.685 7.92

    # ry
    rect poly 4.275 6.3 4.425 7.92
    rect poly 4.275 6.905 4.735 7.175
    output_gate 4.57 7.04
    rect li 4.405 6.975 6.215 7.145
    rect li 5.045 6.175 5.215 7.145
    rect li 6.045 6.975 6.215 7.275

    # fo gates of xrf6 and xrf10
    rect poly 5.275 6.15 5.425 7.92
    rect poly 5.275 6.545 5.735 6.815
    output_polycont 5.57 6.68
    via 5.57 6.68 m1 m2

    # rx
    rect poly 6.275 6.845 6.425 7.3
    rect poly 6.275 6.845 6.735 7.115
    output_gate 6.57 6.98
    rect li 6.405 6.895 10.405 7.065
    rect li 8.755 6.895 8.925 7.7
    rect li 10.235 6.1 10.405 7.065

    # The xrf8 clock contact sits below the device, where no pmos is.
    rect poly 7.275 6.1 7.425 7.3
    output_polycont 7.35 6.2
    via 7.35 6.2 m1 m2
    rect m2 7.22 6.02 7.66 6.86

    # modin and p0
    rect poly 8.985 6.3 9.135 7.73
    rect poly 8.985 7.265 9.445 7.535
    output_polycont 9.28 7.4
    via 9.28 7.4 m1 m2
    rect poly 11.505 6.3 11.655 7.73
    output_polycont 11.58 7.4
    rect m1 11.58 7.33 16.3 7.47
    via 16.3 7.4 m1 m2

    # fo gates of xrf1
    rect poly 10.005 6.18 11.065 6.33
    rect poly 10.735 6.18 11.065 6.815
    output_polycont 10.9 6.68
    via 10.9 6.68 m1 m2
    rect m2 10.77 6.58 11.23 6.86

    # fo: trunk from xb2 up to the pin, a branch across the middle and one
    # drop to each flip-flop of the top row
    rect m2 7.52 2.765 7.66 6.78
    rect m2 2.18 6.58 11.23 6.78
    rect m2 8.13 6.58 8.27 $top
    rect m2 7.39 [expr {$top - 0.4}] 8.27 $top
    foreach x {5.4 11.16} {
        rect m2 [output_um [expr {$x - 0.07}]] 6.58 [output_um [expr {$x + 0.07}]] 10.95
    }

    # Retiming of divin and modin
    set output_mirror 0
    output_flop xdf
    set output_mirror 1
    output_flop xmf
    set output_mirror 0

    # flip-flop inputs and outputs to their pins
    rect m2 0.76 10.7 0.9 $top
    rect m2 0.11 [expr {$top - 0.4}] 0.9 $top
    rect m2 5.78 10.02 7.5 10.28
    rect m2 5.78 10.02 5.92 $top
    rect m2 15.66 10.7 15.8 $top
    rect m2 14.67 [expr {$top - 0.4}] 15.8 $top
    rect m2 8.93 9.97 9.35 10.33
    rect m2 9.21 7.4 9.35 $top
    rect m2 16.23 7.4 16.37 $top

    # Supply straps across the rows
    via 14.0 5.0 m1 m2
    via 14.0 12.21 m1 m2
    rect m2 13.93 5.0 14.07 12.21
    via 15.8 0.25 m1 m2
    via 15.8 8.87 m1 m2
    rect m2 15.73 0.25 15.87 8.87

    # Ports
    pin vss m1 0 0 $width 0.5
    pin vdd m1 0 [expr {$top - 0.5}] $width $top
    pin ib m2 0.35 0 0.75 0.4
    pin swallowb m2 1.81 0 2.21 0.4
    pin q1n m2 11.87 0 12.27 0.4
    pin q1p m2 13.39 0 13.79 0.4
    foreach {name x} {divout 0.11 divin 5.65 fo 7.39 modin 9.13 modout 14.67 p0 16.1} {
        pin $name m2 $x [expr {$top - 0.4}] [output_um [expr {$x + 0.4}]] $top
    }
}

# Top level: input stage, a row of four latches, converter and retiming above

# Latch row, left to right: xs2 and xm2 mirrored, then xm1 and xs1. The two masters' data
# inputs meet in the middle, so q1 reaches both from xs1 on one run.
set latchWidth 8.7
set latchHeight 13.4
set rowY 22.0
set inputX 5.7
set outputX 10.0
set outputY [expr {$rowY + $latchHeight + 1.0}]
set strapVss -2.5
set strapVdd 36.1

# Pin centre of a latch at column, mirrored or not, from the cell's own coordinates
proc latch_pin {column mirrored x y} {
    global latchWidth rowY
    set left [expr {$column * $latchWidth}]
    if {$mirrored} {
        return [list [expr {$left + $latchWidth - $x}] [expr {$rowY + $y}]]
    }
    return [list [expr {$left + $x}] [expr {$rowY + $y}]]
}

# Horizontal or vertical metal run between two centre points, wide enough to cover a cut's pad
proc run {layer x1 y1 x2 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc draw_cml23 {} {
    global latchWidth latchHeight rowY inputX outputX outputY strapVss strapVdd

    # cells
    stdcell cml23_in xin $inputX 0
    stdcell cml23_latch xs2 0 $rowY h
    stdcell cml23_latchf xm2 $latchWidth $rowY h
    stdcell cml23_latchf xm1 [expr {2 * $latchWidth}] $rowY
    stdcell cml23_latch xs1 [expr {3 * $latchWidth}] $rowY
    # by its origin, because its wells reach past its left edge
    box values ${outputX}um ${outputY}um ${outputX}um ${outputY}um
    getcell cml23_out child 0 0
    identify xout

    # latch pins, cell coordinates
    set ck {1.99 0.86}
    set ckb {6.71 0.86}
    set ib {3.56 0.86}
    set dp {0.685 11.3}
    set dn {0.685 10.505}
    set force {0.685 9.6}
    set qp {7.09 7.7}
    set qn {7.99 6.675}

    # clock and bias lines under the row, metal3, with metal2 drops to the pins
    set lineIb [expr {$rowY - 2.1}]
    set lineCkn [expr {$rowY - 1.4}]
    set lineCkp [expr {$rowY - 0.7}]
    set drops {}
    foreach {column mirrored cell} {0 1 xs2 1 1 xm2 2 0 xm1 3 0 xs1} {
        if {$cell in {xs2 xs1}} {
            lappend drops ckp [latch_pin $column $mirrored {*}$ck] ckn [latch_pin $column $mirrored {*}$ckb]
        } else {
            lappend drops ckn [latch_pin $column $mirrored {*}$ck] ckp [latch_pin $column $mirrored {*}$ckb]
        }
        lappend drops ib [latch_pin $column $mirrored {*}$ib]
    }
    set lines [dict create ckp $lineCkp ckn $lineCkn ib $lineIb]
    set ends [dict create]
    foreach {net point} $drops {
        lassign $point x y
        set line [dict get $lines $net]
        via $x $line m2 m3
        run m2 $x $line $x $y 0.4
        dict lappend ends $net $x
    }

    # input stage outputs and bias up to the lines, on metal4 over its top
    set inputTop 19.4
    foreach {net x y} [list ckp [expr {$inputX + 13.07}] 12.9 ckn [expr {$inputX + 10.33}] 12.9 \
            ib [expr {$inputX + 16.295}] 18.03] {
        set line [dict get $lines $net]
        via $x $y m2 m4
        run m4 $x $y $x $line
        via $x $line m3 m4
        dict lappend ends $net $x
    }

    # bias to the converter, round the row's left end
    set ibLeft -1.0
    set outputIb [expr {$outputX + 0.55}]
    set gapY [expr {$rowY + $latchHeight + 0.5}]
    via $outputIb [expr {$outputY + 0.2}] m2 m3
    run m3 $outputIb [expr {$outputY + 0.2}] $outputIb $gapY
    run m3 $outputIb $gapY $ibLeft $gapY
    run m3 $ibLeft $gapY $ibLeft $lineIb
    dict lappend ends ib $ibLeft

    foreach net {ckp ckn ib} {
        set xs [dict get $ends $net]
        set line [dict get $lines $net]
        run m3 [tcl::mathfunc::min {*}$xs] $line [tcl::mathfunc::max {*}$xs] $line
    }

    # m2 and m1: mirrored xm2 into mirrored xs2, xm1 into xs1
    foreach {from to net} {1 0 m2 2 3 m1} {
        set mirroredFrom [expr {$from < 2}]
        lassign [latch_pin $from $mirroredFrom {*}$qp] qpx qpy
        lassign [latch_pin $from $mirroredFrom {*}$qn] qnx qny
        lassign [latch_pin $to $mirroredFrom {*}$dp] dpx dpy
        lassign [latch_pin $to $mirroredFrom {*}$dn] dnx dny
        via $qpx $qpy m2 m3
        via $qnx $qny m2 m3
        via $dpx $dpy m2 m3
        via $dnx $dny m2 m3
        run m3 $qpx $qpy $qpx $dpy
        run m3 $qpx $dpy $dpx $dpy
        run m3 $qnx $qny $qnx $dny
        run m3 $qnx $dny $dnx $dny
    }

    # q1 from xs1 to both masters' inputs, crossed between them: xm1 takes q1n on dp, xm2 q1p
    set q1pY [expr {$rowY + 12.3}]
    set q1nY [expr {$rowY + 13.1}]
    lassign [latch_pin 3 0 {*}$qp] q1px q1py
    lassign [latch_pin 3 0 {*}$qn] q1nx q1ny
    lassign [latch_pin 2 0 {*}$dp] m1dpx m1dpy
    lassign [latch_pin 2 0 {*}$dn] m1dnx m1dny
    lassign [latch_pin 1 1 {*}$dp] m2dpx m2dpy
    lassign [latch_pin 1 1 {*}$dn] m2dnx m2dny
    set q1pWest [expr {$m2dpx - 0.7}]
    set q1nWest [expr {$m2dpx - 1.5}]
    set q1pEast [expr {$m1dnx + 0.7}]
    set q1nEast [expr {$m1dnx + 1.5}]
    foreach {x y} [list $q1px $q1py $q1nx $q1ny $m1dpx $m1dpy $m1dnx $m1dny $m2dpx $m2dpy $m2dnx $m2dny] {
        via $x $y m2 m3
    }
    run m3 $q1px $q1py $q1px $q1pY
    run m3 $q1nx $q1ny $q1nx $q1nY
    run m3 $q1px $q1pY $q1pWest $q1pY
    run m3 $q1nx $q1nY $q1nWest $q1nY

    # q1p: down west of xm2 to its dp, and on metal4 east of xm1 down to its dn
    run m3 $q1pWest $q1pY $q1pWest $m2dpy
    run m3 $q1pWest $m2dpy $m2dpx $m2dpy
    via $q1pEast $q1pY m3 m4
    run m4 $q1pEast $q1pY $q1pEast $m1dny
    via $q1pEast $m1dny m3 m4
    run m3 $q1pEast $m1dny $m1dnx $m1dny

    # q1n: down west of xm2 to its dn, and on metal4 east of xm1, across the q1p line, to its dp
    run m3 $q1nWest $q1nY $q1nWest $m2dny
    run m3 $q1nWest $m2dny $m2dnx $m2dny
    via $q1nEast $q1nY m3 m4
    run m4 $q1nEast $q1nY $q1nEast $m1dpy
    via $q1nEast $m1dpy m3 m4
    run m3 $q1nEast $m1dpy $m1dpx $m1dpy

    # q1 up to the converter, q1p on metal4 across the q1n line
    set converterN [expr {$outputX + 12.07}]
    set converterP [expr {$outputX + 13.59}]
    set pinY [expr {$outputY + 0.2}]
    via $converterN $pinY m2 m3
    run m3 $converterN $q1nY $converterN $pinY
    via $converterP $q1pY m3 m4
    run m4 $converterP $q1pY $converterP $pinY
    via $converterP $pinY m2 m4

    # q2p from mirrored xs2 to xm1's force, on metal4 over the row
    lassign [latch_pin 0 1 {*}$qp] q2px q2py
    lassign [latch_pin 2 0 {*}$force] forcex forcey
    via $q2px $q2py m2 m4
    via $forcex $forcey m2 m4
    run m4 $q2px $q2py $q2px $forcey
    run m4 $q2px $forcey $forcex $forcey

    # swallowb from the retiming latch down to mirrored xm2's force
    lassign [latch_pin 1 1 {*}$force] swx swy
    set swallowX [expr {$outputX + 2.01}]
    via $swallowX $pinY m2 m3
    via $swx $swy m2 m3
    run m3 $swallowX $pinY $swallowX $swy
    run m3 $swallowX $swy $swx $swy

    # supplies: vss strap on the left, vdd strap on the right, metal2 over every rail
    set strapWidth 0.6
    set vssRails [list [list $inputX 0 0.6] [list 0 $rowY [expr {$rowY + 0.5}]] \
        [list $outputX $outputY [expr {$outputY + 0.5}]]]
    set vddRails [list [list [expr {$inputX + 23.4}] 18.8 19.4] \
        [list [expr {4 * $latchWidth}] [expr {$rowY + $latchHeight - 0.5}] [expr {$rowY + $latchHeight}]] \
        [list [expr {$outputX + 16.56}] [expr {$outputY + 11.96}] [expr {$outputY + 12.46}]]]
    foreach rail $vssRails {
        lassign $rail x y1 y2
        rect m1 $strapVss $y1 $x $y2
        via [expr {$strapVss + 0.3}] [expr {($y1 + $y2) / 2.0}] m1 m2
    }
    foreach rail $vddRails {
        lassign $rail x y1 y2
        rect m1 $x $y1 $strapVdd $y2
        via [expr {$strapVdd - 0.3}] [expr {($y1 + $y2) / 2.0}] m1 m2
    }
    rect m2 $strapVss 0 [expr {$strapVss + $strapWidth}] [expr {$outputY + 0.5}]
    rect m2 [expr {$strapVdd - $strapWidth}] 18.8 $strapVdd [expr {$outputY + 12.46}]

    # ports
    pin vss m2 $strapVss 0 [expr {$strapVss + $strapWidth}] 1.0
    pin vdd m2 [expr {$strapVdd - $strapWidth}] [expr {$outputY + 11.46}] $strapVdd [expr {$outputY + 12.46}]
    pin clkp m3 [expr {$inputX + 6.77}] 0.16 [expr {$inputX + 7.23}] 0.62
    pin clkn m3 [expr {$inputX + 16.17}] 0.16 [expr {$inputX + 16.63}] 0.62
    pin ib m3 [expr {$ibLeft - 0.15}] [expr {$lineIb - 0.15}] [expr {$ibLeft + 0.15}] [expr {$lineIb + 0.35}]
    foreach {name x} {divout 0.11 divin 5.65 fo 7.39 modin 9.13 modout 14.67 p0 16.1} {
        pin $name m2 [expr {$outputX + $x}] [expr {$outputY + 12.06}] [expr {$outputX + $x + 0.4}] [expr {$outputY + 12.46}]
    }

    # inner nets that the benches probe
    foreach {name x y} [list ckp [expr {$inputX + 13.07}] $lineCkp q1p $q1px $q1pY q1n $q1nx $q1nY] {
        box values ${x}um ${y}um ${x}um ${y}um
        label $name FreeSans 0.2um 0 0 0 c m3
    }
    box values [expr {$inputX + 10.33}]um ${lineCkn}um [expr {$inputX + 10.33}]um ${lineCkn}um
    label ckn FreeSans 0.2um 0 0 0 c m3
}


# Build
load cml23_in -force
draw_cml23_in
load cml23_latch -force
draw_cml23_latch
load cml23_latchf -force
draw_cml23_latchf
load cml23_out -force
draw_cml23_out
load cml23 -force
draw_cml23

select top cell
drc check
drc catchup
puts "cml23: [drc list count total] Magic DRC errors in the top cell"
foreach {rule places} [drc listall why] {
    puts "cml23: $rule at [llength $places] places"
}
file mkdir build/layout
gds write build/layout/cml23.gds
quit -noprompt
