# qdiv layout for Magic: two MCML latches in the middle, four phase buffers around them
drc off
crashbackups stop

# drawing primitives, all in um
proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc hw {layer x1 x2 y w} {
    r $layer [expr {min($x1, $x2) - $w / 2.}] [expr {$y - $w / 2.}] [expr {max($x1, $x2) + $w / 2.}] [expr {$y + $w / 2.}]
}
proc vw {layer x y1 y2 w} {
    r $layer [expr {$x - $w / 2.}] [expr {min($y1, $y2) - $w / 2.}] [expr {$x + $w / 2.}] [expr {max($y1, $y2) + $w / 2.}]
}

# Via stacks carry a 0.4 um pad on every metal they pass, for the minimum area and the
# end-cap enclosure of the kit's rules, and a 1.1 um pad on TopMetal1.
array set VIA {1 {via1 0.26} 2 {via2 0.26} 3 {via3 0.26} 4 {via4 0.26} 5 {via5 0.9}}
proc via {lo hi x y} {
    for {set k $lo} {$k <= $hi} {incr k} {
        set pad [expr {$k == 6 || ($k == 5 && $hi == 6) ? 1.1 : 0.4}]
        r metal$k [expr {$x - $pad / 2.}] [expr {$y - $pad / 2.}] [expr {$x + $pad / 2.}] [expr {$y + $pad / 2.}]
    }
    for {set k $lo} {$k < $hi} {incr k} {
        lassign $::VIA($k) type size
        r $type [expr {$x - $size / 2.}] [expr {$y - $size / 2.}] [expr {$x + $size / 2.}] [expr {$y + $size / 2.}]
    }
}

# a kit device from its generator, centred on x y
proc dev {inst type x y args} {
    set cell [magic::gencell_makecell sg13g2::$type {*}$args]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $inst
}

# a port label on a pad of its own in this cell
proc lab {name layer x y} {
    r $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# A transistor by the centre of its diffusion, gate contacts on one side, Metal3 straps over
# drains and sources. Drains take the odd columns, which the generator calls sources. Via1
# covers only each strap's end of the fingers, which keeps drain and source Metal2 apart.
proc mos {inst type x y w nf gate drain offset width} {
    set up [expr {$gate eq "up"}]
    set side [expr {$drain eq "up" ? 1 : -1}]
    set near [expr {$side > 0 ? "-40" : "+40"}]
    set far [expr {$side > 0 ? "+40" : "-40"}]
    # The generator centres the cell on its box, which is one contact row short on one side.
    # Without contacts on that side its guard ring comes within 0.33 um of the gate (pSD.j):
    # diff_gate_space 0.4 moves the ring out, which also keeps it further from the gate bar.
    dev $inst $type $x [expr {$up ? $y + 0.095 : $y - 0.095}] w $w l 0.13 nf $nf conn_gates 1 guard 1 \
        topc $up botc [expr {!$up}] viasrc $near viadrn $far diff_gate_space 0.4
    foreach parity {1 0} strap_y [list [expr {$y + $side * $offset}] [expr {$y - $side * $offset}]] {
        set columns {}
        for {set k $parity} {$k <= $nf} {incr k 2} {
            lappend columns [expr {$x + ($k - $nf / 2.) * 0.51}]
            via 2 3 [lindex $columns end] $strap_y
        }
        hw metal3 [lindex $columns 0] [lindex $columns end] $strap_y $width
    }
}

# a MIM cap with its top and bottom plates led out to a point beside it each, down to Metal4
proc mim {inst x y size top bottom} {
    dev $inst cap_cmim $x $y w $size l $size
    set half [expr {$size / 2.}]
    foreach point [list $top $bottom] layer {metal6 metal5} width {1.64 0.6} \
            reach [list [expr {$half - 0.8}] [expr {$half + 0.3}]] plate {6 5} {
        lassign $point px py
        if {abs($px - $x) > abs($py - $y)} {
            hw $layer $px [expr {$px > $x ? $x + $reach : $x - $reach}] $py $width
        } else {
            vw $layer $px $py [expr {$py > $y ? $y + $reach : $y - $reach}] $width
        }
        via 4 $plate $px $py
    }
}

# y on side s of the phase buffer: as given for the upper half, mirrored for the lower
proc fy {s y} { expr {15 + $s * ($y - 15)} }

# One front stage, drawn for the upper half (s = 1) and mirrored for s = -1: the cap at the
# rail with the directly driven transistor inside it, then the resistor and the output riser,
# then the coupled transistor. top names the node on the cap's top plate (drive or gate).
proc draw_stage {k x0 s size top from direct coupled} {
    set m [expr {$size / 2. + 0.6}]
    set xc [expr {$x0 + $m}]
    set out [expr {$s > 0 ? "up" : "down"}]
    set in [expr {$s > 0 ? "down" : "up"}]

    # direct transistor, facing the cap
    lassign $direct type w nf
    set bar [expr {27.5 - 2 * $m - 2.2}]
    set y [expr {$bar - $w / 2. - 0.22}]
    mos M[string index $type 7]$k $type $xc [fy $s $y] $w $nf $out $out 0.45 0.4
    vw metal3 $xc [fy $s [expr {$y - 0.45}]] [fy $s 0.5] 0.6
    via 1 3 $xc [fy $s [expr {$y - $w / 2. - 0.73}]]

    # drive input
    set xd [expr {$xc - $nf * 0.255 - 1.09}]
    hw metal2 $xd [expr {$xc - $nf * 0.255}] [fy $s $bar] 0.2
    via 2 4 $xd [fy $s $bar]
    lassign $from from_x from_y
    vw metal4 $from_x $from_y [fy $s $bar] 0.4
    hw metal4 $from_x $xd [fy $s $bar] 0.4
    vw metal4 $xd [fy $s $bar] [fy $s [expr {$bar + 1.0}]] 0.4
    set drive [list $xd [fy $s [expr {$bar + 1.0}]]]

    # Coupled transistor, gate on the rail side. Its gate runs level with the cap's top plate
    # edge less half a TopMetal1 width, so that a tab onto the top plate stays within it.
    lassign $coupled type w nf
    set gate 25.88
    set yt [expr {$gate - $w / 2. - 0.22}]
    set xg [expr {$xc + $m + 1.2}]
    set xr [expr {$xg + 1.0}]
    set xy [expr {$xr + 0.8}]
    set xt [expr {$xy + 0.6 + $nf * 0.255 + 0.97}]
    mos M[string index $type 7]$k $type $xt [fy $s $yt] $w $nf $out $in 0.45 0.4
    foreach dx [expr {$nf > 8 ? "-1.53 1.53" : "0.255"}] {
        set x [expr {$xt + $dx}]
        vw metal3 $x [fy $s [expr {$yt + 0.45}]] [fy $s 29.5] 0.6
        # The gate bar lies along the ring on this side: tie the ring just outside it.
        set ring [expr {$yt + $w / 2. + 0.92}]
        vw metal1 $x [fy $s [expr {$ring + 0.2}]] [fy $s [expr {$ring + 0.6}]] 0.4
        via 1 3 $x [fy $s [expr {$ring + 0.6}]]
    }

    # coupled gate node
    dev R$k rppd $xr [fy $s [expr {$gate - 11.24}]] w 0.5 l 22 bar 0 guard 0
    hw metal2 $xg [expr {$xt - $nf * 0.255}] [fy $s $gate] 0.2
    via 2 4 $xg [fy $s $gate]
    set coupled_plate [list $xg [fy $s $gate]]
    set yc [fy $s [expr {27.5 - $m}]]
    if {$top eq "drive"} {
        mim C$k $xc $yc $size $drive $coupled_plate
    } else {
        mim C$k $xc $yc $size $coupled_plate $drive
    }

    # output node
    set low [expr {$gate - 22.48}]
    hw metal2 $xr $xy [fy $s $low] 0.2
    via 2 4 $xy [fy $s $low]
    vw metal4 $xy [fy $s $low] [fy $s [expr {$yt - 0.45}]] 0.4
    hw metal3 $xy $xt [fy $s [expr {$yt - 0.45}]] 0.4
    via 3 4 $xy [fy $s [expr {$yt - 0.45}]]
    hw metal3 $xc $xy [fy $s [expr {$y + 0.45}]] 0.4
    via 3 4 $xy [fy $s [expr {$y + 0.45}]]

    return [list [expr {$xt + $nf * 0.255 + 0.97}] $xy]
}

# phase buffer: three coupled stages, the output stage and its trim bank
proc draw_buf {} {
  # Front stages. C1's top plate is on the latch output and C2's and C3's on the coupled gate,
  # so each bottom plate sits on the stronger node. Each cap tucks in beside the coupled
  # transistor of the stage before, which sits at the other rail.
  lab a metal4 1.0 15
  lassign [draw_stage 1 2.0 1 6 drive {1.0 15} {sg13_lv_nmos 2 2} {sg13_lv_pmos 2.2 3}] x y1
  lassign [draw_stage 2 [expr {$y1 + 0.8}] -1 6 gate [list $y1 15] {sg13_lv_pmos 1.98 5} {sg13_lv_nmos 2 3}] x y2
  lassign [draw_stage 3 [expr {$y2 + 0.8}] 1 10 gate [list $y2 15] {sg13_lv_nmos 2 8} {sg13_lv_pmos 2.2 14}] x y3

  # output coupling cap, top plate on in4
  set xc [expr {$x + 13.2}]
  set xi [expr {$xc + 13.8}]
  mim C4 $xc 15 24 [list $xi 15] [list [expr {$xc - 13.8}] 15]
  hw metal4 $y3 [expr {$xc - 13.8}] 15 0.4

  # output stage, gates at the rails
  set xo [expr {$xi + 7.36}]
  set yp 18.305
  set yn 13.0
  mos Mp4 sg13_lv_pmos $xo $yp 2.53 18 up down 0.65 0.8
  mos Mn4 sg13_lv_nmos $xo $yn 2 12 down up 0.55 0.6

  # node in4
  set bar_p [expr {$yp + 1.485}]
  set bar_n [expr {$yn - 1.22}]
  vw metal4 $xi $bar_n $bar_p 0.4
  foreach y [list $bar_n $bar_p] end [list [expr {$xo - 3.06}] [expr {$xo - 4.59}]] {
    hw metal2 $xi $end $y 0.2
    via 2 4 $xi $y
  }
  set xf [expr {$xi + 1.0}]
  dev Rf4 rppd $xf 15.4 w 0.5 l 5.4 bar 0 guard 0
  hw metal2 $xi $xf 18.34 0.2
  via 2 4 $xi 18.34

  # node ck, a drain plate down to the TopMetal1 bus
  set drain_p [expr {$yp - 0.65}]
  set drain_n [expr {$yn + 0.55}]
  via 2 3 $xf 12.46
  vw metal3 $xf 12.46 $drain_n 0.4
  hw metal3 $xf [expr {$xo - 2.55}] $drain_n 0.6
  r metal4 [expr {$xo - 4.67}] [expr {$drain_n - 0.3}] [expr {$xo + 5.67}] [expr {$drain_p + 0.4}]
  for {set k 1} {$k < 18} {incr k 2} { via 3 4 [expr {$xo + ($k - 9) * 0.51}] $drain_p }
  for {set k 1} {$k < 12} {incr k 2} { via 3 4 [expr {$xo + ($k - 6) * 0.51}] $drain_n }
  r metal4 [expr {$xo + 3.67}] 7.2 [expr {$xo + 5.67}] [expr {$drain_p + 0.4}]
  foreach x [list [expr {$xo + 3.87}] [expr {$xo + 5.02}]] { via 4 6 $x 8.0 }
  r metal5 [expr {$xo + 3.32}] 7.45 [expr {$xo + 5.57}] 8.55

  # output stage supplies and ring ties
  set ring [expr {$yp + 2.185}]
  foreach x [list [expr {$xo - 3.57}] $xo [expr {$xo + 3.57}]] {
    r metal3 [expr {$x - 0.5}] [expr {$yp + 0.65}] [expr {$x + 0.5}] 29.5
    vw metal1 $x [expr {$ring + 0.2}] [expr {$ring + 0.6}] 0.4
    via 1 3 $x [expr {$ring + 0.6}]
  }
  set ring [expr {$yn - 1.92}]
  foreach x [list [expr {$xo - 2.04}] $xo [expr {$xo + 2.04}]] {
    r metal3 [expr {$x - 0.5}] 0.5 [expr {$x + 0.5}] [expr {$yn - 0.55}]
    vw metal1 $x [expr {$ring - 0.6}] [expr {$ring - 0.2}] 0.4
    via 1 3 $x [expr {$ring - 0.6}]
  }

  # Trim bank, one column per bit: switch along the vss rail, caps above it.
  # The MIM generator needs cap_surround 0 at w 1.14, else no TopVia1 fits and the top plate floats.
  # The caps stand 3.3 um apart so that their TopMetal1 strips need no plate between them.
  set bank [expr {$xo + 7.47}]
  set ::taps {}
  foreach {bit dx nf w len caps} {
    0  0     1  1.1  2.5 {0}
    1  3.3   1  2.2  5.0 {3.3}
    2  6.6   2  2.2 10.0 {6.6}
    3  9.9   4  2.2 20.0 {9.9}
    4 14.85  8  2.2 20.0 {13.2 16.5}
    5 24.75 16  2.2 20.0 {19.8 23.1 26.4 29.7}
  } {
    set x [expr {$bank + $dx}]
    set caps [lmap c $caps {expr {$bank + $c}}]
    set y [expr {1.5 + $w/2. + 0.67}]
    set edge [expr {$nf*0.255 + 0.59}]
    dev Ms$bit sg13_lv_nmos $x $y w $w l 0.13 nf $nf conn_gates 1 guard 1

    # switch taps
    # A single finger has no room for two via2 pads on its strips: tie its source to the ring in Metal1.
    if {$nf == 1} {
      set drain [expr {$y + ($w > 2 ? 0.45 : 0.2)}]
      via 2 5 [expr {$x - 0.255}] $drain
      r metal1 [expr {$x + 0.3}] [expr {$y - 0.2}] [expr {$x + $edge - 0.08}] [expr {$y + 0.2}]
      r metal3 [expr {$x - 0.3}] 0.5 [expr {$x + 0.3}] 1.35
      # Pad the top gate bar, which Magic finds below Metal2 minimum area.
      set bar [expr {$y + $w/2. + 0.22}]
      r metal2 [expr {$x - 0.255}] [expr {$bar - 0.1}] [expr {$x + 0.255}] [expr {$bar + 0.3}]
    } else {
      set drain [expr {$y + 0.45}]
      for {set k 0} {$k <= $nf} {incr k} {
        via 2 3 [expr {$x + ($k - $nf/2.)*0.51}] [expr {$k % 2 ? $y - 0.45 : $drain}]
      }
      hw metal3 [expr {min($x - $nf*0.255, [lindex $caps 0])}] [expr {max($x + $nf*0.255, [lindex $caps end])}] $drain 0.4
      hw metal3 [expr {$x - $nf*0.255}] [expr {$x + $nf*0.255}] [expr {$y - 0.45}] 0.4
      foreach xc $caps { via 3 5 $xc $drain }
      r metal3 [expr {$x - 0.3}] 0.5 [expr {$x + 0.3}] [expr {$y - 0.45}]
    }
    via 1 3 $x 1.35

    # caps
    set i 0
    foreach xc $caps {
      set name Ct$bit[expr {[llength $caps] > 1 ? [string index abcd $i] : ""}]
      dev $name cap_cmim $xc [expr {7.0 + $len/2.}] w 1.14 l $len cap_surround 0
      vw metal5 [expr {$nf == 1 ? $x - 0.255 : $xc}] $drain 6.6 0.6
      incr i
    }

    # gate out past the ring to the pin
    set xt [expr {$x - $edge - 0.45}]
    hw metal2 $xt [expr {$x - $nf*0.255}] 1.95 0.2
    via 2 4 $xt 1.95
    vw metal4 $xt 0.2 1.95 0.4
    lab t$bit metal4 $xt 0.2
    lappend ::taps $xt
  }

  # output bus across the lower ends of the caps
  set width [expr {$bank + 31.5}]
  r metal6 [expr {$xo + 2.87}] 7.18 $width 8.82
  lab y metal6 [expr {$width - 0.4}] 8.0

  # supply rails
  r metal3 0 0 $width 1
  r metal3 0 29 $width 30
  lab vss metal3 0.6 0.5
  lab vdd metal3 0.6 29.5
  set ::buffer_w $width
}

# MCML latch with its o half above the tail and the ob half mirrored below
proc draw_latch {} {
  # The origin is the centre of the track tail, with the o half above it and the ob half below.
  # Keep every o wire the mirror of its ob wire; only the tail straps and the hold pair differ,
  # and the hold pair is a half turn about (hold_x, 0) instead.
  set pair_y 3.94
  set load_y 7.71
  set hold_x -5.86
  set resistor_x [expr {$hold_x - 2.45}]
  set cka_x $hold_x
  set ckb_x 1.53
  set load_x [expr {$hold_x + 1.185}]
  set vss_x [expr {$hold_x + 2.93}]
  set resistor_y [expr {$load_y + 0.7 - 2.74}]
  set mos {l 0.13 conn_gates 1 guard 1}

  # tail current sources
  dev Mrt sg13_lv_nmos 0 0 w 2 nf 8 {*}$mos
  dev Mrh sg13_lv_nmos $hold_x 0 w 2 nf 8 {*}$mos

  # input and hold pairs
  dev Min sg13_lv_nmos 0 $pair_y w 2 nf 4 {*}$mos
  dev Mip sg13_lv_nmos 0 -$pair_y w 2 nf 4 {*}$mos
  dev Mhn sg13_lv_nmos $hold_x $pair_y w 2 nf 3 {*}$mos
  dev Mhp sg13_lv_nmos $hold_x -$pair_y w 2 nf 3 {*}$mos

  # load devices
  dev Mlp sg13_lv_pmos $load_x $load_y w 1 nf 1 {*}$mos
  dev Mln sg13_lv_pmos $load_x -$load_y w 1 nf 1 {*}$mos
  dev Rp rppd $resistor_x $resistor_y w 1 l 5 bar 0 guard 0
  dev Rn rppd $resistor_x -$resistor_y w 1 l 5 bar 0 guard 0

  # finger straps
  # Odd columns carry o, ob, track and hold; even columns the tail side and vss.
  # Mhp takes ob on its even columns so that it is the x mirror of Mhn about hold_x.
  foreach {x y nf dy} [list 0 0 8 0.5  $hold_x 0 8 0.5  0 $pair_y 4 0.5  $hold_x $pair_y 3 0.5  0 -$pair_y 4 -0.5  $hold_x -$pair_y 3 0.5] {
    foreach parity {1 0} strap_y [list [expr {$y + $dy}] [expr {$y - $dy}]] {
      set columns {}
      for {set k $parity} {$k <= $nf} {incr k 2} {
        lappend columns [expr {$x + ($k - $nf / 2.0) * 0.51}]
        via 2 3 [lindex $columns end] $strap_y
      }
      hw metal3 [lindex $columns 0] [lindex $columns end] $strap_y 0.4
    }
  }

  # o, ob and vss straps
  foreach s {1 -1} {
    hw metal3 $resistor_x 0.765 [expr {$s * ($pair_y + 0.5)}] 0.4
  }
  hw metal3 [expr {$hold_x - 2.04}] 2.04 -0.5 0.4

  # track and hold risers
  # Hold rises on both sides of the cross-coupled gates, with cka between them, so the o and
  # ob gate wires have the same neighbours.
  foreach s {1 -1} {
    hw metal3 [expr {$hold_x - 1.53}] [expr {$hold_x + 1.53}] [expr {$s * ($pair_y - 0.5)}] 0.4
  }
  foreach x [list 0 [expr {$hold_x - 1.53}] [expr {$hold_x + 1.53}]] {
    vw metal4 $x [expr {$pair_y - 0.5}] [expr {0.5 - $pair_y}] 0.3
    foreach y [list [expr {$pair_y - 0.5}] 0.5 [expr {0.5 - $pair_y}]] { via 3 4 $x $y }
  }

  # cross-coupled hold gates
  # Vias on a gate bar sit on a finger or midway between two; anywhere else they clip the bar's via1 cuts.
  foreach s {1 -1} {
    set x [expr {$hold_x - $s * 0.765}]
    set y0 [expr {$s * ($pair_y + 0.5)}]
    set y1 [expr {-$s * ($pair_y - 1.32)}]
    vw metal4 $x $y0 $y1 0.3
    via 3 4 $x $y0
    via 2 4 $x $y1
  }

  # resistor taps
  foreach s {1 -1} {
    set tap_y [expr {$s * ($resistor_y - 2.74)}]
    via 2 3 $resistor_x $tap_y
    vw metal3 $resistor_x $tap_y [expr {$s * ($pair_y + 0.5)}] 0.3
  }

  # load transistor wiring
  foreach s {1 -1} {
    set y [expr {$s * $load_y}]
    via 2 3 [expr {$load_x - 0.255}] $y
    vw metal3 [expr {$load_x - 0.255}] $y [expr {$s * ($pair_y + 0.5)}] 0.3
    r metal1 [expr {$load_x + 0.125}] [expr {$y - 0.2}] [expr {$load_x + 0.75}] [expr {$y + 0.2}]
    via 1 3 [expr {$load_x + 0.885}] [expr {$y + $s * 0.7}]
    r metal2 $cka_x [expr {$y - 0.72 * $s - 0.145}] $load_x [expr {$y - 0.72 * $s + 0.145}]
    r metal2 [expr {$load_x - 0.45}] [expr {$y + 0.72 * $s - 0.145}] $load_x [expr {$y + 0.72 * $s + 0.145}]
    via 2 4 $cka_x [expr {$y - $s * 0.82}]
  }

  # vdd straps and riser
  foreach s {1 -1} {
    set y [expr {$s * ($load_y + 0.7)}]
    hw metal3 $resistor_x [expr {$load_x + 0.885}] $y 0.4
    via 2 4 $resistor_x $y
  }
  vw metal4 $resistor_x [expr {-$load_y - 0.7}] [expr {$load_y + 0.7}] 0.8

  # clock risers
  # The cka riser reaches past the loads so the core can feed it from below.
  vw metal4 $cka_x [expr {-$load_y - 0.2}] [expr {$load_y + 0.2}] 0.3
  foreach s {1 -1} {
    via 2 4 $cka_x [expr {$s * 1.32}]
    foreach x [list $ckb_x -$ckb_x] {
      via 2 4 $x [expr {$s * 1.32}]
      vw metal4 $x -1.32 1.32 0.3
    }
  }

  # guard ring ties
  foreach s {1 -1} {
    foreach x [list -1.2 0 1.2 [expr {$hold_x - 1.0}] $hold_x [expr {$hold_x + 1.0}]] {
      r metal1 [expr {$x - 0.14}] [expr {$s > 0 ? 1.55 : 1.55 - $pair_y}] [expr {$x + 0.14}] [expr {$s > 0 ? $pair_y - 1.55 : -1.55}]
    }
  }
  r metal1 [expr {$hold_x + 2.55}] -1.6 -2.55 1.6
  via 1 4 $vss_x -0.5
  via 3 4 $vss_x -1.0
  r metal3 [expr {$vss_x - 0.2}] -1.2 [expr {$vss_x + 0.2}] -0.5
  vw metal4 $vss_x [expr {$load_y + 1.0}] [expr {-$load_y - 1.0}] 0.8

  # port labels
  lab o metal3 $resistor_x [expr {$pair_y + 0.5}]
  lab ob metal3 $resistor_x [expr {-$pair_y - 0.5}]
  lab g2 metal2 0 [expr {$pair_y + 1.22}]
  lab g1 metal2 0 [expr {-$pair_y - 1.22}]
  lab cka metal4 $cka_x 0
  lab ckb metal4 $ckb_x 0
  lab vdd metal3 [expr {$resistor_x + 1.0}] [expr {$load_y + 0.7}]
  lab vss metal4 $vss_x -3.0
}

# master and slave, mirror images about the core's centre line
proc draw_core {} {
  # These offsets repeat draw_latch's; change both together.
  set pair_y 3.94
  set load_y 7.71
  set resistor_x -8.31
  set cka_x -5.86
  set ckb_x 1.53
  set vss_x -2.93
  set master_x 9.6
  set centre_x [expr {$master_x + 3.03}]
  set slave_x [expr {2 * $centre_x - $master_x}]
  set width [expr {2 * $centre_x}]
  set axis_y [expr {$load_y + 2.2}]
  set height [expr {$axis_y + $load_y + 1.6}]

  box 0 0 0 0
  getcell qdiv_latch child 0 0 parent ${master_x}um ${axis_y}um
  identify master
  box 0 0 0 0
  getcell qdiv_latch h child 0 0 parent ${slave_x}um ${axis_y}um
  identify slave

  # supply rails
  r metal3 0 0 $width 1.0
  r metal3 0 [expr {$axis_y + $load_y + 0.55}] $width $height
  foreach x [list [expr {$master_x + $vss_x}] [expr {$slave_x - $vss_x}]] {
    r metal4 [expr {$x - 0.4}] 0.05 [expr {$x + 0.4}] [expr {$axis_y - $load_y - 1.0}]
    via 3 4 $x 0.25
    via 3 4 $x 0.75
  }

  # output pins at the sides
  foreach s {1 -1} {
    set y [expr {$axis_y + $s * ($pair_y + 0.5)}]
    r metal3 0 [expr {$y - 0.15}] [expr {$master_x + $resistor_x}] [expr {$y + 0.15}]
    via 3 4 0.2 $y
    r metal3 [expr {$slave_x - $resistor_x}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
    via 3 4 [expr {$width - 0.2}] $y
  }

  # cross-coupling between the latches
  # The loop inversion makes m and mb cross while s and sb run straight. All four outputs get the
  # same Metal4 riser and a Metal5 run over the same span (mb and sb carry a dummy tail past their
  # via), with s and sb one track further out; keep them identical when editing.
  set riser_x 0.765
  set bar_y [expr {$pair_y + 1.32}]
  set inner_y [expr {$bar_y - 0.3}]
  set outer_y [expr {$bar_y + 0.3}]
  foreach side {1 -1} latch_x [list $master_x $slave_x] {
    foreach s {1 -1} {
      set x [expr {$latch_x - $side * $s * $riser_x}]
      vw metal4 $x [expr {$axis_y - $s * $inner_y}] [expr {$axis_y + $s * $outer_y}] 0.3
      via 3 4 $x [expr {$axis_y + $s * ($pair_y + 0.5)}]
    }
  }
  foreach {start_x via_x end_x y} [list \
      [expr {$master_x - $riser_x}] [expr {$master_x - $riser_x}] $slave_x [expr {$axis_y - $inner_y}] \
      [expr {$master_x - $riser_x}] [expr {$master_x + $riser_x}] $slave_x [expr {$axis_y + $inner_y}] \
      [expr {$slave_x + $riser_x}] [expr {$slave_x + $riser_x}] $master_x [expr {$axis_y + $outer_y}] \
      [expr {$slave_x + $riser_x}] [expr {$slave_x - $riser_x}] $master_x [expr {$axis_y - $outer_y}]] {
    hw metal5 $start_x $end_x $y 0.3
    via 4 5 $via_x $y
    via 4 5 $end_x $y
    set landing_y [expr {$y > $axis_y ? $axis_y + $bar_y : $axis_y - $bar_y}]
    via 2 4 $end_x $landing_y
    vw metal4 $end_x $landing_y $y 0.3
  }

  # clock distribution
  # clkn runs on Metal5 above the axis and clkp the same distance below it, so a half turn of
  # the core maps one onto the other. Each pin feeds its cka riser along the bottom edge rather
  # than rising past the output risers.
  set clock_y 0.4
  set feed_y [expr {$axis_y - $load_y - 0.2}]
  set clkn_x [expr {$master_x + $ckb_x}]
  set clkp_x [expr {$slave_x - $ckb_x}]
  foreach {pin_x x0 x1 y} [list \
      $clkn_x [expr {$master_x + $cka_x}] [expr {$slave_x - $ckb_x}] [expr {$axis_y + $clock_y}] \
      $clkp_x [expr {$slave_x - $cka_x}] [expr {$master_x + $ckb_x}] [expr {$axis_y - $clock_y}]] {
    r metal4 [expr {$pin_x - 0.15}] 0 [expr {$pin_x + 0.15}] $feed_y
    hw metal5 $pin_x $x0 $feed_y 0.3
    via 4 5 $pin_x $feed_y
    via 4 5 $x0 $feed_y
    hw metal5 $x0 $x1 $y 0.3
    via 4 5 $x0 $y
    via 4 5 $x1 $y
  }

  # port labels
  lab m metal4 0.2 [expr {$axis_y + $pair_y + 0.5}]
  lab mb metal4 0.2 [expr {$axis_y - $pair_y - 0.5}]
  lab s metal4 [expr {$width - 0.2}] [expr {$axis_y + $pair_y + 0.5}]
  lab sb metal4 [expr {$width - 0.2}] [expr {$axis_y - $pair_y - 0.5}]
  lab clkn metal4 $clkn_x 0.2
  lab clkp metal4 $clkp_x 0.2
  lab vdd metal3 $centre_x [expr {$height - 0.5}]
  lab vss metal3 $centre_x 0.5
}

# phase buffer, latch and core cells
load qdiv_buf
draw_buf
load qdiv_latch
draw_latch
load qdiv_core
draw_core

# The core sits in the middle with the i and ib buffers to its left, mirror images of q and qb
# to its right. Inputs face the core and outputs leave at the sides. The upper buffers are flipped
# upside down, so every trim bus leaves at the top or bottom edge.
load qdiv
set gap 6.0
set core_x [expr {$buffer_w + $gap}]
set core_y 20.09
set core_top [expr {$core_y + 19.22}]
set right_x [expr {$core_x + 25.26 + $gap}]
set width [expr {$right_x + $buffer_w}]

proc place {inst orient x y cell} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $inst
}
place buf_ib h $buffer_w 0 qdiv_buf
place buf_i 180 $buffer_w 60 qdiv_buf
place core 0 $core_x $core_y qdiv_core
place buf_qb 0 $right_x 0 qdiv_buf
place buf_q v $right_x 60 qdiv_buf

# x on the left, or its mirror image on the right
proc side {s x} { expr {$s eq "left" ? $x : $::width - $x} }

# supplies: vss on the outer edges, vdd along the middle, each into the core's rail
r metal3 0 0 $width 1
r metal3 0 59 $width 60
foreach s {left right} {
    set rail [side $s [expr {$core_x - 1.5}]]
    set core_edge [side $s [expr {$core_x + 0.2}]]
    hw metal3 [side $s $buffer_w] $rail 30 2
    vw metal4 $rail 30 [expr {$core_top - 0.5}] 0.4
    via 3 4 $rail 30
    via 3 4 $rail [expr {$core_top - 0.5}]
    hw metal3 $rail $core_edge [expr {$core_top - 0.5}] 0.6
    vw metal4 $rail 0.5 [expr {$core_y + 0.5}] 0.4
    via 3 4 $rail 0.5
    via 3 4 $rail [expr {$core_y + 0.5}]
    hw metal3 $rail $core_edge [expr {$core_y + 0.5}] 0.6
    set riser [side $s [expr {$core_x - 0.5}]]
    vw metal4 $riser [expr {$core_y + 0.5}] 59.5 0.4
    via 3 4 $riser [expr {$core_y + 0.5}]
    via 3 4 $riser 59.5

    # latch outputs to the buffer inputs, the same length for all four
    foreach from {34.44 25.56} to {45 15} {
        set x [side $s [expr {$core_x - 3.5}]]
        hw metal3 $core_edge $x $from 0.4
        via 3 4 $x $from
        vw metal4 $x $from $to 0.4
        hw metal4 $x [side $s [expr {$buffer_w - 1.0}]] $to 0.4
    }
}

# clocks straight down from the core to the bottom edge
set clkn_x [expr {$core_x + 11.13}]
set clkp_x [expr {$core_x + 14.13}]
foreach x [list $clkn_x $clkp_x] {
    r metal4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {$core_y + 0.5}]
}

# i holds mid-scale: bits 0 to 4 on the vss rail, bit 5 up to a vdd strap
foreach tap [lrange $taps 0 4] { via 3 4 [expr {$buffer_w - $tap}] 59.5 }
set x [expr {$buffer_w - [lindex $taps 5]}]
r metal4 [expr {$x - 0.2}] 59.5 [expr {$x + 0.2}] 61.3
via 3 4 $x 61.1
hw metal3 -0.8 $x 61.1 0.6
via 3 4 -0.8 61.1
vw metal4 -0.8 30 61.1 0.4
via 3 4 -0.8 30
r metal3 -1.1 29 0 31

# ports, in the schematic's order
lab vdd metal3 0.6 30
lab vss metal3 0.6 0.5
lab clkp metal4 $clkp_x 0.2
lab clkn metal4 $clkn_x 0.2
# vbn is unused inside the divider, kept as a pin for the bias line
r metal4 [expr {$core_x + 4.6}] 0 [expr {$core_x + 5.0}] 0.8
lab vbn metal4 [expr {$core_x + 4.8}] 0.4
foreach k {0 1 2 3 4 5} tap $taps { lab trq$k metal4 [expr {$right_x + $tap}] 59.8 }
foreach k {0 1 2 3 4 5} tap $taps { lab trib$k metal4 [expr {$buffer_w - $tap}] 0.2 }
foreach k {0 1 2 3 4 5} tap $taps { lab trqb$k metal4 [expr {$right_x + $tap}] 0.2 }
lab ck_i metal6 0.4 52
lab ck_q metal6 [expr {$width - 0.4}] 52
lab ck_ib metal6 0.4 8
lab ck_qb metal6 [expr {$width - 0.4}] 8

# latch outputs named as in the schematic, for probes
foreach net {m mb s sb} x [list [expr {$core_x - 2.2}] [expr {$core_x - 2.2}] [expr {$core_x + 27.46}] [expr {$core_x + 27.46}]] y {34.44 25.56 34.44 25.56} {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c metal3
}

# Magic's own rule check on every cell, then the GDS
set errors 0
foreach cell {qdiv_buf qdiv_latch qdiv_core qdiv} {
    load $cell
    select top cell
    drc check
    drc catchup
    set count [drc list count total]
    if {$count > 0} {
        puts "Magic DRC $cell: $count"
        puts [drc listall why]
        incr errors $count
    }
}
if {$errors > 0} { exit 1 }
load qdiv
select top cell
puts "BBOX [box values]"
gds write qdiv.gds

quit -noprompt
