drc off

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc centered {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# contacts with their minimum enclosures
proc mcon {x y} {
    centered metal1 $x $y 0.23 0.29
    centered locali $x $y 0.17 0.33
    centered mcon $x $y 0.17 0.17
}

proc via1 {x y} {
    centered metal1 $x $y 0.26 0.32
    centered metal2 $x $y 0.32 0.26
    centered via1 $x $y 0.26 0.26
}

proc via2 {x y} {
    centered metal2 $x $y 0.37 0.28
    centered metal3 $x $y 0.33 0.33
    centered via2 $x $y 0.28 0.28
}

proc via3 {x y} {
    centered metal3 $x $y 0.5 0.5
    centered metal4 $x $y 0.33 0.33
    centered via3 $x $y 0.32 0.32
}

# metal2 up to metal4, for lines that pass over the periphery
proc stack {x y} {
    via2 $x $y
    via3 $x $y
}

# kit transistor placed by the centre of its gate
array set device_defs {}
proc device {model w l x y {topc 0} {botc 0}} {
    global device_defs
    set key [list $model $w $l $topc $botc]
    if {![info exists device_defs($key)]} {
        set parent [cellname list window]
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$model scratch_device w $w l $l nf 1 guard 0 topc $topc botc $botc
        select cell scratch_device
        set def [instance list celldef scratch_device]
        delete
        load $def
        select top cell
        select area [expr {[string match nfet* $model] ? "nmos" : "pmos"}]
        lassign [select bbox] x0 y0 x1 y1
        set pad 0
        if {$topc || $botc} {
            select top cell
            select area polycont
            lassign [select bbox] px0 py0 px1 py1
            set pad [expr {(($py0 + $py1) - ($y0 + $y1)) / 2.0 * 0.005}]
        }
        load $parent
        set device_defs($key) [list $def [expr {($x0 + $x1) / 2.0 * 0.005}] [expr {($y0 + $y1) / 2.0 * 0.005}] $pad]
    }
    lassign $device_defs($key) def gx gy pad
    getcell $def child [um $gx] [um $gy] parent [um $x] [um $y]
    return [expr {$y + $pad}]
}

proc nfet {w l x y {topc 0} {botc 0}} {
    return [device nfet_01v8 $w $l $x $y $topc $botc]
}

proc pfet {w l x y {topc 0} {botc 0}} {
    return [device pfet_01v8 $w $l $x $y $topc $botc]
}

# metal1 on a source or drain strip, or any vertical run
proc run1 {x y0 y1 {width 0.23}} {
    rect metal1 [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc bar1 {x0 x1 y {height 0.23}} {
    rect metal1 $x0 [expr {$y - $height / 2.0}] $x1 [expr {$y + $height / 2.0}]
}

proc bar2 {x0 x1 y {height 0.26}} {
    rect metal2 $x0 [expr {$y - $height / 2.0}] $x1 [expr {$y + $height / 2.0}]
}

proc run3 {x y0 y1 {width 0.3}} {
    rect metal3 [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc run4 {x y0 y1 {width 0.3}} {
    rect metal4 [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

proc pin {name layer x y index} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

# dimensions
set rows 16
set cell_width 2.8
set cell_height 3.6
set tap_width 1.6
set column_width [expr {$tap_width + $cell_width}]
set array_top [expr {$rows * $cell_height}]
set write_driver_height 6.6
set sense_amp_height 15.4
set latch_height 11.6

# Supplies run down the periphery on metal3 (vss at the left edge, vdd at the
# right); metal2 carries rails and tracks across, metal1 the vertical runs.
# Bitlines cross the write driver on metal3, and the data inputs reach the
# bottom edge on metal4.
set vss_x 0.35
set vdd_x 4.05
set bl_x 1.82
set blb_x 2.58
set d_x 1.1
set db_x 3.32

# bitcell
# NMOS along the bottom (access, pull-down, pull-down, access), both PMOS
# above them in the well. Odd rows are placed upside down, so that vss is
# shared on the lower edge and vvdd and the well on the upper one.
proc draw_bitcell {} {
    global cell_width cell_height
    cellname create column_bitcell
    load column_bitcell

    foreach side {left right} {
        if {$side eq "left"} {
            set sign 1.0
            set origin 0.0
        } else {
            set sign -1.0
            set origin $cell_width
        }
        set bitline   [expr {$origin + $sign * 0.295}]
        set access    [expr {$origin + $sign * 0.56}]
        set storage   [expr {$origin + $sign * 0.775}]
        set pulldown  [expr {$origin + $sign * 1.16}]

        # n diffusion: access part narrow, pull-down part wide
        rect ndiff [expr {$origin + $sign * 0.15}] 0.75 [expr {$origin + $sign * 0.735}] 1.17
        rect ndiff [expr {$origin + $sign * 0.735}] 0.75 [expr {$origin + $sign * 1.4}] 1.75

        # access gate with its contact below the diffusion
        rect poly [expr {$access - 0.075}] 0.625 [expr {$access + 0.075}] 1.30
        rect poly [expr {$access - 0.135}] 0.295 [expr {$access + 0.135}] 0.625
        rect locali [expr {$access - $sign * 0.165}] 0.375 [expr {$storage + $sign * 0.085}] 0.545
        centered pc $access 0.46 0.17 0.17

        # inverter gate through both rows
        rect poly [expr {$pulldown - 0.075}] 0.62 [expr {$pulldown + 0.075}] 3.45

        # bitline contact
        rect locali [expr {$bitline - 0.085}] 0.795 [expr {$bitline + 0.085}] 1.125
        centered ndc $bitline 0.96 0.17 0.17
        mcon $bitline 0.96
        rect metal1 [expr {$bitline - 0.115}] 0 [expr {$bitline + 0.115}] $cell_height

        # storage node: n contact, p contact and the strap between them
        rect locali [expr {$storage - 0.085}] 0.795 [expr {$storage + 0.085}] 3.275
        centered ndc $storage 0.96 0.17 0.17
        centered pdc $storage 3.11 0.17 0.17

        # word line tap to metal2
        mcon $storage 0.46
        via1 $storage 0.46
    }

    # p diffusion of both pull-ups
    rect pdiff 0.63 2.9 2.17 3.32

    # cross-coupling: q to the right gate low, qb to the left gate high
    rect poly 1.505 1.89 1.775 2.22
    rect locali 0.69 1.97 1.725 2.14
    rect locali 1.555 1.89 1.725 2.22
    centered pc 1.64 2.055 0.17 0.17
    rect poly 1.025 2.39 1.295 2.72
    rect locali 1.075 2.47 2.11 2.64
    rect locali 1.075 2.39 1.245 2.72
    centered pc 1.16 2.555 0.17 0.17

    # vss at the lower edge
    rect locali 1.315 -0.085 1.485 1.125
    centered ndc 1.4 0.96 0.17 0.17
    mcon 1.4 0
    via1 1.4 0

    # vvdd at the upper edge
    rect locali 1.315 2.945 1.485 [expr {$cell_height + 0.085}]
    centered pdc 1.4 3.11 0.17 0.17
    mcon 1.4 $cell_height
    via1 1.4 $cell_height

    # well, shared with the mirrored neighbour above
    rect nwell 0 2.3 $cell_width $cell_height

    # rails: word line, vss, vvdd
    rect metal2 0 0.31 $cell_width 0.61
    rect metal2 0 -0.15 $cell_width 0.15
    rect metal2 0 [expr {$cell_height - 0.15}] $cell_width [expr {$cell_height + 0.15}]
}

# periphery
proc supply {net y} {
    global vss_x vdd_x
    via2 [set ${net}_x] $y
}

proc tap_contact {kind x y} {
    if {$kind eq "well"} {
        centered nsd $x $y 0.29 0.41
        centered nsc $x $y 0.17 0.17
    } else {
        centered psd $x $y 0.29 0.41
        centered psc $x $y 0.17 0.17
    }
    mcon $x $y
}

proc tap {kind x y} {
    tap_contact $kind $x $y
    via1 $x $y
}

# well taps under a vdd rail, one a micron
proc well_tap_band {y x0 x1} {
    global column_width
    rect nsd $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    rect locali [expr {$x0 + 0.1}] [expr {$y - 0.085}] [expr {$x1 - 0.1}] [expr {$y + 0.085}]
    for {set x [expr {$x0 + 0.3}]} {$x < $x1 - 0.25} {set x [expr {$x + 1.0}]} {
        centered nsc $x $y 0.17 0.17
        mcon $x $y
        via1 $x $y
    }
    bar2 0 $column_width $y 0.3
    supply vdd $y
}

# precharge, above the array in its own well on vdda
proc draw_precharge {} {
    global column_width
    cellname create column_precharge
    load column_precharge
    set row 1.16
    set pre_track 2.41

    # the precharge pfets sit 0.2 um higher than the equaliser, so that all three share the
    # top edge of their diffusion and the gate track above it
    set pads {}
    foreach {x w y} [list 1.675 0.6 [expr {$row + 0.2}] 2.88 0.5 $row 3.885 0.6 [expr {$row + 0.2}]] {
        lappend pads $x [pfet $w 0.15 $x $y 1 0]
    }
    foreach {x pad} $pads {
        run1 $x $pad $pre_track 0.29
        via1 $x $pre_track
    }
    bar2 0 $column_width $pre_track

    # bitlines from the array; the equaliser reaches bl on metal1, blb on metal2
    run1 1.895 -0.1 [expr {$row - 0.1}]
    run1 4.105 -0.1 [expr {$row - 0.1}]
    bar1 1.78 2.775 $row
    via1 3.10 [expr {$row - 0.1}]
    via1 4.105 [expr {$row - 0.1}]
    bar2 2.94 4.265 [expr {$row - 0.1}]

    # vdda to the strap, with the well tap under it
    set vdda_rail [expr {$row + 0.34}]
    via1 1.455 $vdda_rail
    via1 3.665 $vdda_rail
    via1 0.79 $vdda_rail
    bar2 0.63 3.825 $vdda_rail
    tap_contact well 0.79 $row
    run1 0.79 $row $vdda_rail

    rect nwell -0.05 0.35 [expr {$column_width + 0.05}] [expr {$pre_track + 0.4}]
}

# write driver
proc draw_write_driver {} {
    global vss_x vdd_x bl_x blb_x d_x db_x column_width write_driver_height
    cellname create column_write_driver
    load column_write_driver
    set bottom [expr {-$write_driver_height}]

    # bitline pull-downs, sources up to the array's vss rail
    bar2 0 $column_width 0 0.3
    supply vss 0
    set gate_pads [list 1.675 [nfet 1.0 0.15 1.675 -0.85 0 1] 3.885 [nfet 1.0 0.15 3.885 -0.85 0 1]]
    foreach {source drain} {1.455 1.895 3.665 4.105} {
        run1 $source -0.35 0.16
        via1 $source 0
        run1 $drain -0.35 0.16
        via1 $drain -0.85
        via2 $drain -0.85
    }
    run3 $bl_x -0.685 $bottom
    rect metal3 [expr {$blb_x - 0.15}] -1.035 4.27 -0.665
    run3 $blb_x -0.85 $bottom

    # nor gates: nfets above, series pfets below in the well
    set n_row -2.35
    set p_row -3.75
    set output_bar -2.905
    set input_pads {}
    foreach x {0.7 1.7 2.7 3.7} {
        nfet 0.42 0.15 $x $n_row
        lappend input_pads [pfet 1.0 0.15 $x $p_row 0 1]
        rect poly [expr {$x - 0.075}] [expr {$p_row + 0.45}] [expr {$x + 0.075}] [expr {$n_row - 0.15}]
    }
    bar2 0 $column_width $n_row
    supply vss $n_row
    set vdd_rail [expr {$p_row + 0.25}]
    bar2 0.3 $column_width $vdd_rail
    supply vdd $vdd_rail
    foreach {x0 gate_x gate_pad} [list 0.7 {*}[lrange $gate_pads 0 1] 2.7 {*}[lrange $gate_pads 2 3]] {
        set x1 [expr {$x0 + 1.0}]
        # vss legs and the output between the nfets
        via1 [expr {$x0 - 0.22}] $n_row
        via1 [expr {$x1 + 0.22}] $n_row
        bar1 [expr {$x0 + 0.105}] [expr {$x1 - 0.105}] $n_row
        # up to the pull-down gate
        rect metal1 [expr {$x0 + 0.105}] $n_row [expr {$x1 - 0.105}] [expr {$gate_pad + 0.085}]
        bar1 [expr {$x1 - 0.2}] $gate_x $gate_pad 0.17
        # series pfets: vdd, the middle node, then up to the output
        via1 [expr {$x0 - 0.22}] $vdd_rail
        bar1 [expr {$x0 + 0.105}] [expr {$x1 - 0.105}] [expr {$p_row - 0.25}]
        run1 [expr {$x1 + 0.22}] [expr {$p_row + 0.5}] [expr {$output_bar + 0.085}]
        bar1 [expr {$x1 - 0.335}] [expr {$x1 + 0.335}] $output_bar 0.17
        run1 [expr {$x1 - 0.22}] [expr {$output_bar - 0.085}] [expr {$n_row - 0.21}]
    }

    # inputs: d and db go down to the bottom edge on metal4
    set data_track [expr {$p_row - 1.25}]
    set enable_track [expr {$p_row - 1.8}]
    foreach {x stack_x pad} [list 1.7 $d_x [lindex $input_pads 1] 3.7 $db_x [lindex $input_pads 3]] {
        run1 $x $data_track $pad 0.29
        via1 $x $data_track
        bar2 [expr {min($x, $stack_x) - 0.19}] [expr {max($x, $stack_x) + 0.19}] $data_track
        stack $stack_x $data_track
        run4 $stack_x $data_track $bottom
    }
    foreach x {0.7 2.7} {
        run1 $x $enable_track [lindex $input_pads 0] 0.29
        via1 $x $enable_track
    }
    bar2 0 $column_width $enable_track

    well_tap_band -6.25 0.6 3.7

    run3 $vss_x $bottom 0.15
    run3 $vdd_x $bottom $vdd_rail
    rect nwell 0 [expr {$bottom - 0.3}] $column_width [expr {$p_row + 0.81}]
}

# sense amplifier
# The latch pair is a cross-quad: M5 and M6 each split in two, with the
# halves on the diagonals of a 2x2 block. The tail joins the four sources on
# metal3, over the metal2 crossing of sl and sr.
proc draw_sense_amp {} {
    global vss_x vdd_x bl_x blb_x d_x db_x column_width sense_amp_height
    cellname create column_sense_amp
    load column_sense_amp
    set bottom [expr {-$sense_amp_height}]
    set sleep_track -0.35
    set cut_track -1.55

    # sleep holds
    set hold_row -1.0
    set pad_left [pfet 0.42 1.0 1.27 $hold_row 1 0]
    set pad_right [pfet 0.42 1.0 3.13 $hold_row 1 0]
    foreach {x pad} [list 1.27 $pad_left 3.13 $pad_right] {
        run1 $x $pad $sleep_track 0.29
        via1 $x $sleep_track
    }
    bar2 0 $column_width $sleep_track
    bar1 1.8 2.6 $hold_row 0.32
    via1 2.2 $hold_row
    bar2 2.04 4.2 $hold_row
    supply vdd $hold_row

    # pass devices
    set a_row -2.6
    foreach x {1.6 2.8} {
        set pad [pfet 1.0 0.15 $x $a_row 1 0]
        run1 $x $pad $cut_track 0.29
        via1 $x $cut_track
    }
    bar2 0 $column_width $cut_track
    foreach x [list $bl_x $blb_x] {
        via1 $x [expr {$a_row + 0.3}]
        via2 $x [expr {$a_row + 0.3}]
        run3 $x [expr {$a_row + 0.3}] 0
    }

    # sl down the left side, sr down the right
    set sl_x 0.82
    set sr_x 3.58
    set select_row -9.15
    run1 0.625 [expr {$hold_row - 0.21}] -1.3
    bar1 0.51 [expr {$sl_x + 0.115}] -1.3
    run1 $sl_x -1.3 [expr {$select_row - 0.115}]
    run1 3.775 [expr {$hold_row - 0.21}] -1.3
    bar1 [expr {$sr_x - 0.115}] 3.89 -1.3
    run1 $sr_x -1.3 [expr {$select_row - 0.115}]
    bar1 $sl_x 1.495 $a_row
    bar1 2.905 $sr_x $a_row

    # latch pfets, gates from the tracks above
    set upper_track -3.45
    set lower_track -3.9
    set b_row -4.87
    set pad_left [pfet 0.6 0.3 1.6 $b_row 1 0]
    set pad_right [pfet 0.6 0.3 2.8 $b_row 1 0]
    run1 1.6 $pad_left $lower_track 0.29
    via1 1.6 $lower_track
    run1 2.8 $pad_right $upper_track 0.29
    via1 2.8 $upper_track
    via1 $sl_x $upper_track
    via1 $sr_x $lower_track
    bar2 [expr {$sl_x - 0.16}] 2.96 $upper_track
    bar2 1.44 [expr {$sr_x + 0.16}] $lower_track
    bar1 1.78 2.62 $b_row 0.32
    via1 2.2 $b_row
    bar2 2.04 4.2 $b_row
    supply vdd $b_row

    # cross-quad: M5a M6a above, M6b M5b below
    set c_row -6.2
    set d_row -8.05
    nfet 0.75 0.3 1.6 $c_row
    nfet 0.75 0.3 2.8 $c_row
    set pad_sl [nfet 0.75 0.3 1.6 $d_row 0 1]
    set pad_sr [nfet 0.75 0.3 2.8 $d_row 0 1]
    foreach x {1.6 2.8} {
        rect poly [expr {$x - 0.075}] [expr {$c_row + 0.3}] [expr {$x + 0.075}] [expr {$b_row - 0.3}]
    }
    run1 1.305 [expr {$b_row - 0.3}] [expr {$c_row + 0.375}]
    run1 3.095 [expr {$b_row - 0.3}] [expr {$c_row + 0.375}]

    set sl_track -6.9
    set sr_track -7.35
    run1 1.305 $c_row $sl_track
    via1 1.305 $sl_track
    run1 2.505 $d_row $sl_track
    via1 2.505 $sl_track
    via1 $sl_x $sl_track
    bar2 [expr {$sl_x - 0.16}] 2.665 $sl_track
    run1 3.095 $c_row $sr_track
    via1 3.095 $sr_track
    run1 1.895 $d_row $sr_track
    via1 1.895 $sr_track
    via1 $sr_x $sr_track
    bar2 1.735 [expr {$sr_x + 0.16}] $sr_track

    # tail on metal3, down to M7
    bar1 1.78 2.62 $c_row 0.32
    foreach {x y} [list 2.2 $c_row 1.305 $d_row 3.095 $d_row] {
        via1 $x $y
        via2 $x $y
    }
    rect metal3 1.14 [expr {$d_row - 0.165}] 3.26 [expr {$d_row + 0.165}]

    # output inverters, nfets above with gates from sl and sr
    set n_row -9.9
    set p_row -11.18
    set pad_rd0 [nfet 0.42 0.15 1.33 $n_row 1 0]
    set pad_rd1 [nfet 0.42 0.15 3.07 $n_row 1 0]
    pfet 0.84 0.3 1.33 $p_row
    pfet 0.84 0.3 3.07 $p_row
    foreach x {1.33 3.07} {
        rect poly [expr {$x - 0.075}] [expr {$p_row + 0.4}] [expr {$x + 0.075}] [expr {$n_row - 0.15}]
    }
    bar1 [expr {$sl_x - 0.115}] 1.745 $select_row
    bar1 2.655 [expr {$sr_x + 0.115}] $select_row
    foreach {x pad} [list 1.6 $pad_sl 2.8 $pad_sr 1.33 $pad_rd0 3.07 $pad_rd1] {
        run1 $x $pad $select_row 0.29
    }
    foreach {n_x p_x} {1.11 1.035 3.29 3.365} {
        via1 $n_x $n_row
        via1 $p_x $p_row
    }
    bar2 0.2 3.45 $n_row
    supply vss $n_row
    bar2 0.87 4.2 $p_row
    supply vdd $p_row
    tap well $vdd_x $p_row

    # tail device
    set tail_row -13.4
    set sense_track [expr {$bottom + 0.3}]
    set pad_sae [nfet 1.0 0.15 2.2 $tail_row 0 1]
    via1 1.98 [expr {$tail_row + 0.25}]
    via2 1.98 [expr {$tail_row + 0.25}]
    run3 2.2 [expr {$tail_row + 0.25}] $c_row
    rect metal3 1.815 [expr {$tail_row + 0.085}] 2.35 [expr {$tail_row + 0.6}]
    via1 2.42 [expr {$tail_row - 0.25}]
    bar2 0.2 2.58 [expr {$tail_row - 0.25}]
    supply vss [expr {$tail_row - 0.25}]
    tap substrate 0.9 [expr {$tail_row - 0.25}]
    run1 2.2 $pad_sae $sense_track 0.29
    via1 2.2 $sense_track
    bar2 0 $column_width $sense_track

    # rd0 and rd1 continue down to the output latch
    run1 1.55 [expr {$n_row - 0.21}] $bottom
    run1 2.85 [expr {$n_row - 0.21}] $bottom
    rect metal1 1.435 [expr {$p_row - 0.42}] 1.745 [expr {$p_row + 0.42}]
    rect metal1 2.655 [expr {$p_row - 0.42}] 2.965 [expr {$p_row + 0.42}]

    run3 $vss_x $bottom 0
    run3 $vdd_x $bottom 0
    run4 $d_x $bottom 0
    run4 $db_x $bottom 0
    rect nwell 0 [expr {$b_row - 0.61}] $column_width 0
    rect nwell 0 -12.0 $column_width -10.45
}

# output latch
# reset_b and set_b on top with the pull-down stack under the reset gate, then
# q and qb upside down so that their pfets share a well with the driver and the
# holder below.

# Two nand gates side by side, the left one mirrored. Inputs are contacted
# on the row that faces the signals: pfets for the upright pair, nfets for
# the upside-down one.
proc nand_pair {p_row n_row {n_widths {0.84 0.84}}} {
    global column_width
    set upright [expr {$p_row > $n_row}]
    set pads {}
    foreach x {0.5 1.5 2.9 3.9} {
        set n_width [lindex $n_widths [expr {$x > 2.2}]]
        if {$upright} {
            lappend pads [pfet 0.42 0.15 $x $p_row 1 0]
            nfet $n_width 0.15 $x $n_row
            rect poly [expr {$x - 0.075}] [expr {$n_row + $n_width / 2.0}] [expr {$x + 0.075}] [expr {$p_row - 0.21}]
        } else {
            pfet 0.42 0.15 $x $p_row
            lappend pads [nfet $n_width 0.15 $x $n_row 1 0]
            rect poly [expr {$x - 0.075}] [expr {$p_row + 0.21}] [expr {$x + 0.075}] [expr {$n_row - $n_width / 2.0}]
        }
    }
    foreach x {0.28 1.72 2.68 4.12} {
        via1 $x $p_row
    }
    foreach x {0.28 4.12} {
        via1 $x $n_row
    }
    bar2 0 $column_width $p_row
    supply vdd $p_row
    bar2 0 $column_width $n_row
    supply vss $n_row
    foreach x {0.605 3.005} {
        bar1 $x [expr {$x + 0.79}] $p_row
        bar1 $x [expr {$x + 0.79}] $n_row
    }
    return $pads
}

# outputs: the left gate from its right nfet, the right gate from its left one
proc nand_outputs {p_row n_row output_bar {n_widths {0.84 0.84}}} {
    set side [expr {$p_row > $n_row ? -1 : 1}]
    set p_edge [expr {$p_row + $side * 0.21}]
    foreach {p_x n_x} {1.28 1.72 3.12 2.68} {
        set n_edge [expr {$n_row - $side * [lindex $n_widths [expr {$p_x > 2.2}]] / 2.0}]
        run1 $p_x $p_edge [expr {$output_bar - $side * 0.085}]
        bar1 [expr {min($p_x, $n_x) - 0.115}] [expr {max($p_x, $n_x) + 0.115}] $output_bar 0.17
        run1 $n_x [expr {$output_bar + $side * 0.085}] $n_edge
    }
}

proc draw_dout_latch {} {
    global vss_x vdd_x d_x db_x column_width latch_height
    cellname create column_dout_latch
    load column_dout_latch
    set bottom [expr {-$latch_height}]
    set sense_track 0.3

    # set_b and reset_b: nand of rd1 or rd0 with sae
    set p_row -0.9
    set n_row -2.18
    set pads [nand_pair $p_row $n_row {0.42 0.84}]
    nand_outputs $p_row $n_row -1.435 {0.42 0.84}
    foreach {x pad} [list 0.5 [lindex $pads 0] 3.9 [lindex $pads 3]] {
        run1 $x $pad $sense_track 0.29
        via1 $x $sense_track
    }
    run1 1.55 [lindex $pads 1] 0
    run1 2.85 [lindex $pads 2] 0
    tap_contact well 2.2 -0.2
    run1 2.2 $p_row -0.2
    via1 2.2 $p_row

    # pull-down stack under the reset gate, its gates the reset gate's sae and rd0 poly
    set stack_width 0.64
    set stack_row [expr {$n_row - 0.21 - 0.27 - $stack_width / 2.0}]
    foreach x {0.5 1.5} {
        nfet $stack_width 0.15 $x $stack_row
        rect poly [expr {$x - 0.075}] [expr {$stack_row + $stack_width / 2.0}] [expr {$x + 0.075}] [expr {$n_row - 0.21}]
    }
    bar1 0.605 1.395 $stack_row
    via1 0.28 $stack_row
    bar2 0.12 0.6 $stack_row
    supply vss $stack_row
    set dout_lane 2.75
    via1 1.72 $stack_row
    bar2 1.72 $dout_lane $stack_row
    via2 $dout_lane $stack_row

    # q and qb, cross-coupled through metal3 lanes at 1.0 and 3.4. The input pads take their
    # vias directly, 65 nm above centre to clear the nfet strips, as the stack sits just above.
    set n_row -4.885
    set p_row -6.74
    set pads [nand_pair $p_row $n_row {0.42 0.42}]
    nand_outputs $p_row $n_row -5.535 {0.42 0.42}
    set set_b_gate [expr {$p_row - 0.21}]
    set cross_track [expr {[lindex $pads 0] + 0.065}]
    run1 2.68 -2.6 [lindex $pads 2]
    bar1 2.68 2.9 [lindex $pads 2]
    foreach {x lane} {0.5 1.0 3.9 3.4} {
        via1 $x $cross_track
        bar2 [expr {min($x, $lane) - 0.16}] [expr {max($x, $lane) + 0.16}] $cross_track
        via2 $lane $cross_track
    }
    set q_track -6.28
    set qb_track -5.68
    via1 3.12 $q_track
    bar2 0.81 3.28 $q_track
    via2 1.0 $q_track
    run3 1.0 $q_track $cross_track
    via1 1.28 $qb_track
    bar2 1.12 3.59 $qb_track
    via2 3.4 $qb_track
    run3 3.4 $qb_track $cross_track

    # reset_b past the stack on metal3
    set reset_lane 1.65
    via1 1.5 -1.435
    via2 $reset_lane -1.435
    run3 $reset_lane -1.435 $cross_track
    via2 $reset_lane $cross_track
    bar2 1.5 $reset_lane $cross_track
    via1 1.5 $cross_track

    # pfets: the holder's series pair, and the driver under the q gate's set_b pfet, gate
    # joined in poly
    set iso_track -7.285
    set qb_input -7.785
    set p_row -8.315
    set pad_iso [pfet 0.42 0.15 0.5 $p_row 1 0]
    set pad_qb [pfet 0.42 0.15 1.5 $p_row 1 0]
    set driver_row -8.2
    pfet 1.2 0.15 2.9 $driver_row
    rect poly 2.825 [expr {$driver_row + 0.6}] 2.975 $set_b_gate
    run1 0.5 $pad_iso $iso_track 0.29
    via1 0.5 $iso_track
    bar2 0 $column_width $iso_track
    run3 3.4 $qb_track $qb_input
    via1 1.5 $pad_qb
    bar2 1.34 3.59 $qb_input
    via2 3.4 $qb_input

    set vdd_rail -8.2
    bar2 0.2 4.2 $vdd_rail
    supply vdd $vdd_rail
    via1 0.28 $vdd_rail
    via1 3.12 $vdd_rail
    tap well 3.9 $vdd_rail
    bar1 0.605 1.395 $p_row
    bar1 1.605 2.795 $p_row

    # dout from the driver and the stack to metal3 at 3.4
    set dout_top -8.65
    via1 2.695 $dout_top
    bar2 2.695 3.4 $dout_top
    via2 $dout_lane $dout_top
    via2 3.4 $dout_top
    run3 $dout_lane $stack_row $dout_top
    run3 3.4 $dout_top $bottom

    # holder nfets under their pfets, gates joined in poly
    set n_row -9.66
    foreach {x top} [list 0.5 [expr {$p_row - 0.21}] 1.5 [expr {$p_row - 0.21}] 2.9 [expr {$driver_row - 0.6}]] {
        nfet 0.42 0.15 $x $n_row
        rect poly [expr {$x - 0.075}] [expr {$n_row + 0.21}] [expr {$x + 0.075}] $top
    }
    bar1 0.605 1.395 $n_row 0.32
    bar1 1.605 2.795 $n_row
    via1 1.0 $n_row
    bar2 1.0 3.4 $n_row
    via2 3.4 $n_row
    set vss_rail -11.0
    foreach x {0.28 3.12} {
        run1 $x $n_row $vss_rail
        via1 $x $vss_rail
    }
    bar2 0.2 4.25 $vss_rail
    supply vss $vss_rail
    tap substrate 1.7 $vss_rail

    run3 $vss_x $bottom 0
    run3 $vdd_x $bottom 0
    run4 $d_x $bottom 0
    run4 $db_x $bottom 0
    rect nwell -0.05 -1.42 [expr {$column_width + 0.05}] 0.25
    rect nwell -0.05 -9.11 [expr {$column_width + 0.05}] -5.935
}

# column
draw_bitcell
draw_precharge
draw_write_driver
draw_sense_amp
draw_dout_latch
cellname create column
load column

proc word_line_y {row} {
    global cell_height
    if {$row % 2 == 0} {
        return [expr {$row * $cell_height + 0.46}]
    }
    return [expr {($row + 1) * $cell_height - 0.46}]
}

# bitcells, odd rows upside down so that pairs share rails and wells
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2 == 0} {
        getcell column_bitcell child 0 0 parent [um $tap_width] [um [expr {$row * $cell_height}]]
    } else {
        getcell column_bitcell v child 0 0 parent [um $tap_width] [um [expr {($row + 1) * $cell_height}]]
    }
    identify cell$row
    rect metal2 0 [expr {[word_line_y $row] - 0.15}] $tap_width [expr {[word_line_y $row] + 0.15}]
}

# tap column: substrate taps on vss, well taps on vdda, vvdd strap
set vss_strap 0.27
set vdda_strap 0.79
set vvdd_strap 1.31
for {set pair 0} {$pair <= $rows / 2} {incr pair} {
    set y [expr {$pair * 2 * $cell_height}]
    rect metal2 0 [expr {$y - 0.15}] $tap_width [expr {$y + 0.15}]
    tap substrate $vss_strap $y
}
for {set pair 0} {$pair < $rows / 2} {incr pair} {
    set y [expr {(2 * $pair + 1) * $cell_height}]
    rect metal2 0 [expr {$y - 0.15}] $tap_width [expr {$y + 0.15}]
    rect nwell 0 [expr {$y - 1.3}] $tap_width [expr {$y + 1.3}]
    tap_contact well $vdda_strap $y
    via1 $vvdd_strap $y
}
rect metal1 [expr {$vss_strap - 0.17}] -0.3 [expr {$vss_strap + 0.17}] [expr {$array_top + 0.16}]
rect metal1 [expr {$vdda_strap - 0.17}] 3.0 [expr {$vdda_strap + 0.17}] [expr {$array_top + 1.66}]
rect metal1 [expr {$vvdd_strap - 0.17}] 3.0 [expr {$vvdd_strap + 0.17}] [expr {$array_top - 3.0}]

# The right neighbour's vss strap is drawn too, 0.28 um from blb, so that the
# column's own extraction carries blb's coupling to it. At the pitch the copy
# coincides with the neighbour's strap, its vias and its rails, and the cell's
# bounding box reaches 0.44 um past the pitch, so columns are placed by the pitch.
set edge_strap [expr {$column_width + $vss_strap}]
for {set pair 0} {$pair <= $rows / 2} {incr pair} {
    set y [expr {$pair * 2 * $cell_height}]
    rect metal2 $column_width [expr {$y - 0.15}] [expr {$edge_strap + 0.16}] [expr {$y + 0.15}]
    via1 $edge_strap $y
}
rect metal1 [expr {$edge_strap - 0.17}] -0.3 [expr {$edge_strap + 0.17}] [expr {$array_top + 0.16}]

# precharge above the array, the other blocks below
getcell column_precharge child 0 0 parent 0 [um $array_top]
getcell column_write_driver child 0 0 parent 0 0
set sense_amp_top [expr {-$write_driver_height}]
getcell column_sense_amp child 0 0 parent 0 [um $sense_amp_top]
set latch_top [expr {$sense_amp_top - $sense_amp_height}]
getcell column_dout_latch child 0 0 parent 0 [um $latch_top]

# ports, on top-cell metal over the block tracks
proc port_on {name x y index} {
    centered metal2 $x $y 0.3 0.26
    pin $name metal2 $x $y $index
}

set index 0
for {set row 0} {$row < $rows} {incr row} {
    pin wl$row metal2 0.3 [word_line_y $row] [incr index]
}
port_on pre_b 0.3 [expr {$array_top + 2.41}] [incr index]
port_on wen_b 0.3 -5.55 [incr index]
port_on d 1.45 -5.0 [incr index]
port_on db 3.65 -5.0 [incr index]
port_on sae 0.3 [expr {$sense_amp_top - 15.1}] [incr index]
port_on cut 0.3 [expr {$sense_amp_top - 1.55}] [incr index]
port_on sleep_b 0.3 [expr {$sense_amp_top - 0.35}] [incr index]
port_on iso 0.3 [expr {$latch_top - 7.285}] [incr index]
port_on dout 3.4 [expr {$latch_top - 9.66}] [incr index]
pin vvdd metal1 $vvdd_strap 10 [incr index]
pin vdda metal1 $vdda_strap 10 [incr index]
port_on vdd 2.0 -3.5 [incr index]
pin vss metal1 $vss_strap 10 [incr index]

file mkdir build/layout
gds write build/layout/column.gds
quit -noprompt
