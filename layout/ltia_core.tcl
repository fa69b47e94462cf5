# =============================================================================
# ltia_core.tcl : drawn core of the LTIA amplifier
# =============================================================================

drc off
load ltia_core -silent
box values 0 0 0 0

# -----------------------------------------------------------------------------
# Devices, one row per unit
# -----------------------------------------------------------------------------
# A row gives one unit: finger width w and length l (um), fingers nf, drain,
# gate, source and the percentage of each finger that is contacted. How many
# units a device has is set by its placement line under "Floor plan", so the
# schematic's ng is nf times that count.
#
# The Rl clamps use 4.5 um fingers so the output leaves limiting sooner after
# a 1 mA run, and the Rf clamps 22 fingers to hold the loop gain at 0.5 mA
# when cold at 1.32 V.

array set device {
  M1p    {nmos 10   0.5   4   xp    inp   sp    40}
  M1n    {nmos 10   0.5   4   xn    inn   sn    40}
  M3p    {nmos 10   0.5   4   sp    vbn   vss   100}
  M3n    {nmos 10   0.5   4   sn    vbn   vss   100}
  Mr1    {nmos 10   0.5   2   vb2   icm   sr    100}
  Mrt    {nmos 10   0.5   4   sr    vbn   vss   100}
  Ma     {nmos 10   0.5   1   vb2_trim ocm sa  100}
  Mb     {nmos 10   0.5   1   db    xcm   sa    100}
  Mat    {nmos 10   0.5   4   sa    vbn   vss   100}
  Dn10   {nmos 10   0.5   1   vss   vss   vss   100}
  M4p    {nmos 3.5  0.5   2   outp  xp    vss   100}
  M4n    {nmos 3.5  0.5   2   outn  xn    vss   100}
  M6p    {nmos 3.5  0.5   2   g7p   xp    vss   100}
  M6n    {nmos 3.5  0.5   2   g7n   xn    vss   100}
  Dn3    {nmos 3.5  0.5   2   vss   vss   vss   100}
  Mcfp1  {nmos 5    0.25  22  outp  outp  fbn   40}
  Mcfp2  {nmos 5    0.25  22  fbn   fbn   outp  40}
  Mclp1  {nmos 4.5  0.25  5   outp  outp  xp    40}
  Mclp2  {nmos 4.5  0.25  5   xp    xp    outp  40}
  Mcfn1  {nmos 5    0.25  22  outn  outn  fbp   40}
  Mcfn2  {nmos 5    0.25  22  fbp   fbp   outn  40}
  Mcln1  {nmos 4.5  0.25  5   outn  outn  xn    40}
  Mcln2  {nmos 4.5  0.25  5   xn    xn    outn  40}
  M2p    {pmos 5    0.5   8   xp    vb2   vdd   100}
  M2n    {pmos 5    0.5   8   xn    vb2   vdd   100}
  M5p    {pmos 5    0.5   6   outp  vb5   vdd   100}
  M5n    {pmos 5    0.5   6   outn  vb5   vdd   100}
  Mla    {pmos 5    0.5   4   vb2   vb2   vdd   100}
  Mlb    {pmos 5    0.5   1   db    db    vdd   100}
  Mlc    {pmos 5    0.5   1   vb2_trim db  vdd 100}
  Dp5    {pmos 5    0.5   1   vdd   vdd   vdd   100}
  M7p    {pmos 5    0.75  4   g7p   g7p   vdd   100}
  M7n    {pmos 5    0.75  4   g7n   g7n   vdd   100}
  M9p    {pmos 5    0.75  4   outn  g7p   vdd   100}
  M9n    {pmos 5    0.75  4   outp  g7n   vdd   100}
  Dp7    {pmos 5    0.75  2   vdd   vdd   vdd   100}
}

# resistors: type, w and l of one segment, segments in series, ends a and b
array set resistor {
  Rlp  {rppd   1    10.4   1   outp  xp}
  Rln  {rppd   1    10.4   1   outn  xn}
  Rfp  {rppd   1    10.4   1   outp  fbn}
  Rfn  {rppd   1    10.4   1   outn  fbp}
  Rzp  {rppd   1    4.4    1   zp    xp}
  Rzn  {rppd   1    4.4    1   zn    xn}
  Rd   {rppd   1    10.4   1   vss   vss}
  Rs   {rppd   2    0.55   1   sp    sn}
  Rip  {rppd   0.5  9.6    2   inp   icm}
  Rin  {rppd   0.5  9.6    2   inn   icm}
  Rop  {rhigh  0.5  10.25  6   outp  ocm}
  Ron  {rhigh  0.5  10.25  6   outn  ocm}
  Rxp  {rhigh  0.5  10.25  6   xp    xcm}
  Rxn  {rhigh  0.5  10.25  6   xn    xcm}
}

# MIM capacitors: w, l, top plate, bottom plate
array set capacitor {
  Cip  {8   8   inp  icm}
  Cin  {8   8   inn  icm}
  Cfp  {6.5 6.5 outp fbn}
  Cfn  {6.5 6.5 outn fbp}
  Clp  {8   8   outp zp}
  Cln  {8   8   outn zn}
  Cto  {25  25  ocm  vss}
  Ctx  {25  25  xcm  vss}
}

# right-hand partner of every mirrored device
array set partner {
  M1p M1n  M3p M3n  M4p M4n  M6p M6n  Mcfp1 Mcfn1  Mcfp2 Mcfn2  Mclp1 Mcln1
  Mclp2 Mcln2  M2p M2n  M5p M5n  M7p M7n  M9p M9n  Rlp Rln  Rfp Rfn
  Rip Rin  Rop Ron  Rxp Rxn  Rzp Rzn  Cip Cin  Cfp Cfn  Clp Cln  Cto Ctx
}
foreach {left right} [array get partner] { set partner($right) $left }

# -----------------------------------------------------------------------------
# Wiring widths and vertical trunks (metal5), x from the axis of symmetry
# -----------------------------------------------------------------------------

array set width {vss 2.0 vdd 2.0 outp 1.2 outn 1.2 xp 0.8 xn 0.8}
set track_default 0.6
set track_space   0.5

array set trunk {
  vss  {0.0 3.0}      vdd  {-4.5 2.0 4.5 2.0}
  outp {-7.5 1.2}     outn {7.5 1.2}
  sr   {-10.0 0.6}    sa   {10.0 0.6}
  xp   {-12.0 0.8}    xn   {12.0 0.8}
  db   {-14.0 0.6}    vbn  {14.0 0.6}
  g7p  {-16.0 0.6}    g7n  {16.0 0.6}
  ocm  {-18.0 0.6}    xcm  {18.0 0.6}
  vb2  {-20.0 0.6}    vb5  {20.0 0.6}
  sp   {-22.0 0.6}    sn   {22.0 0.6}
  icm  {-24.0 0.6}    vb2_trim {24.0 0.6}
  inp  {-26.0 0.6}    inn  {26.0 0.6}
  fbn  {-28.5 0.6}    fbp  {28.5 0.6}
}

set ports {vdd vss inp inn outp outn xp xn vbn vb5 fbp fbn vb2_trim vb2}

# Track order within a zone, bottom up. The supplies and quiet bias nets keep
# the outputs away from the x nodes and from the input side (inp, fbp).
set track_order {outp outn vss xp xn zp zn g7p g7n sp sn vdd sr sa db vbn vb5 vb2 vb2_trim ocm xcm icm inp inn fbp fbn}

proc by_track_order {a b} {
  global track_order
  return [expr {[lsearch $track_order $a] - [lsearch $track_order $b]}]
}

# -----------------------------------------------------------------------------
# Drawing primitives
# -----------------------------------------------------------------------------

proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
  box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
  paint $layer
}

# one cut of each via from metal lo to metal hi, on 0.4 um pads
proc stack {x y lo hi} {
  set via {{} via1 via2 via3 via4}
  for {set level $lo} {$level < $hi} {incr level} {
    rect m$level       [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect [lindex $via $level] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  }
}

# metal5 verticals are checked against each other, because trunks and
# capacitor tabs share the layer
set verticals {}
proc vertical5 {net x y1 y2 half} {
  global verticals
  foreach item $verticals {
    lassign $item other ox oy1 oy2 ohalf
    if {$other eq $net} continue
    if {abs($x - $ox) < $half + $ohalf + 0.3 && $y1 < $oy2 + 0.3 && $oy1 < $y2 + 0.3} {
      error "metal5 of $net at x=$x runs into $other at x=$ox"
    }
  }
  lappend verticals [list $net $x $y1 $y2 $half]
  rect m5 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# stubs wait for their row's tracks: {net x y}
set stubs {}
proc stub {net x y} { global stubs; lappend stubs [list $net $x $y] }

# tie diffusion with its contacts and metal1
proc tie_strip {kind x1 y1 x2 y2} {
  lassign [expr {$kind eq "nmos" ? {psd psc} : {nsd nsc}}] diffusion contact
  rect $diffusion $x1 $y1 $x2 $y2
  rect $contact [expr {$x1 + 0.1}] [expr {$y1 + 0.15}] [expr {$x2 - 0.1}] [expr {$y2 - 0.15}]
  rect m1 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y2 - 0.05}]
}

# outline of a MOS unit as the generator draws it
proc size_of {name} {
  global device
  lassign $device($name) type w l nf
  box values -500um -500um -500um -500um
  magic::gencell sg13g2::sg13_lv_$type probe w $w l $l nf $nf viagate 0 conn_gates 1
  select cell probe
  lassign [box values] x1 y1 x2 y2
  delete
  return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# -----------------------------------------------------------------------------
# Units
# -----------------------------------------------------------------------------

set count 0

# MOS unit centred at xc, yc; drain strap low, source strap high, gate on top.
# A flipped unit is the mirror image, for the right half of a row.
proc mos_unit {name xc yc flip} {
  global device count
  lassign $device($name) type w l nf drain gate source coverage
  lassign [size_of $name] width height
  incr count
  box values [g [expr {$xc - $width / 2.0}]]um [g [expr {$yc - $height / 2.0}]]um \
             [g [expr {$xc - $width / 2.0}]]um [g [expr {$yc - $height / 2.0}]]um

  set pitch [expr {$l + 0.38}]
  set half  [expr {max($nf * $pitch / 2.0 + 0.2, 0.9)}]
  set left  [expr {$xc - $half}]
  set right [expr {$xc + $half}]
  set side  [expr {$flip ? -1 : 1}]

  if {$coverage == 100} {
    magic::gencell sg13g2::sg13_lv_$type ${name}_$count w $w l $l nf $nf \
      viagate 0 conn_gates 1 viadrn +35 viasrc -35
    set contact [expr {$w - 0.14}]
    set reach   [expr {0.105 + 0.35 * $contact + 0.05}]
    set drain_lo  [expr {$yc - $contact / 2.0 + 0.05}]
    set drain_hi  [expr {$yc - $contact / 2.0 + $reach}]
    set source_lo [expr {$yc + $contact / 2.0 - $reach}]
    set source_hi [expr {$yc + $contact / 2.0 - 0.05}]
    if {$flip} { select cell ${name}_$count; sideways }
  } else {
    # Short contacts keep the source and drain strips, and their coupling to
    # the gates, to a fraction of the finger; the vias are drawn here.
    magic::gencell sg13g2::sg13_lv_$type ${name}_$count w $w l $l nf $nf \
      viagate 0 conn_gates 1 viadrn 0 viasrc 0 diffcov $coverage
    if {$flip} { select cell ${name}_$count; sideways }
    set contact [expr {($w - 0.14) * $coverage / 100.0}]
    set drain_lo  [expr {$yc - $contact / 2.0}]
    set drain_hi  [expr {$yc - 0.25}]
    set source_lo [expr {$yc + 0.25}]
    set source_hi [expr {$yc + $contact / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
      set x [expr {$xc + $side * ($i - $nf / 2.0) * $pitch}]
      if {$i % 2 == 0} {
        lassign [list $drain_lo $drain_hi] lo hi
      } else {
        lassign [list $source_lo $source_hi] lo hi
      }
      rect m1 [expr {$x - 0.13}] $lo [expr {$x + 0.13}] $hi
      rect via1 [expr {$x - 0.1}] [expr {$lo + 0.06}] [expr {$x + 0.1}] [expr {$hi - 0.06}]
    }
  }
  rect m2 $left $drain_lo  $right $drain_hi
  rect m2 $left $source_lo $right $source_hi

  set gate_lo [expr {$yc + $w / 2.0 + 0.15}]
  set gate_y  [expr {$yc + $w / 2.0 + 0.55}]
  rect m1 $left $gate_lo $right [expr {$gate_y + 0.25}]

  # one gate stub a unit, source and drain stubs every 4 um
  set xg [expr {$xc + $side * (1.5 - $half)}]
  stack $xg $gate_y 1 3
  stub $gate $xg $gate_y
  set groups [expr {max(1, int((2.0 * $half - 1.75) / 4.0) + 1)}]
  for {set k 0} {$k < $groups} {incr k} {
    set xd [expr {$xc + $side * (0.3 + 4.0 * $k - $half)}]
    set xs [expr {$xd + $side * 0.6}]
    stack $xd [expr {($drain_lo + $drain_hi) / 2.0}] 2 3
    stub $drain $xd [expr {($drain_lo + $drain_hi) / 2.0}]
    stack $xs [expr {($source_lo + $source_hi) / 2.0}] 2 3
    stub $source $xs [expr {($source_lo + $source_hi) / 2.0}]
  }
  return [list $left $right [expr {$yc - $height / 2.0}] [expr {$yc + $height / 2.0}]]
}

# resistor unit: a chain of equal segments joined alternately at top and
# bottom; an even count brings both ends out at the bottom
proc res_unit {name xc yc flip} {
  global resistor count
  lassign $resistor($name) type w l segments a b
  set side [expr {$flip ? -1 : 1}]
  set pitch [expr {$side * ($w + 1.2)}]
  set x0 [expr {$xc - ($segments - 1) * $pitch / 2.0}]
  set top [expr {$yc + $l / 2.0 + 0.24}]
  set bottom [expr {$yc - $l / 2.0 - 0.24}]
  set pad [expr {max($w / 2.0 - 0.02, 0.25)}]
  for {set i 0} {$i < $segments} {incr i} {
    incr count
    set x [expr {$x0 + $i * $pitch}]
    box values [g [expr {$x - $w / 2.0}]]um [g [expr {$yc - $l / 2.0 - 0.43}]]um \
               [g [expr {$x - $w / 2.0}]]um [g [expr {$yc - $l / 2.0 - 0.43}]]um
    magic::gencell sg13g2::$type ${name}_$count w $w l $l bar 0 guard 0
    if {$i < $segments - 1} {
      set y [expr {$i % 2 == 0 ? $top : $bottom}]
      rect m2 [expr {$x - $side * $pad}] [expr {$y - 0.14}] [expr {$x + $pitch + $side * $pad}] [expr {$y + 0.14}]
    }
  }
  set xa [expr {$x0 - $side * ($pad + 0.45)}]
  rect m2 $xa [expr {$bottom - 0.14}] $x0 [expr {$bottom + 0.14}]
  stack $xa $bottom 2 3
  stub $a $xa $bottom
  set xl [expr {$x0 + ($segments - 1) * $pitch}]
  if {$segments % 2 == 1} {
    stack $xl $top 2 3
    stub $b $xl $top
  } else {
    set xb [expr {$xl + $side * ($pad + 0.45)}]
    rect m2 $xl [expr {$bottom - 0.14}] $xb [expr {$bottom + 0.14}]
    stack $xb $bottom 2 3
    stub $b $xb $bottom
  }
  set half [expr {($segments - 1) * abs($pitch) / 2.0 + $pad + 0.65}]
  return [list [expr {$xc - $half}] [expr {$xc + $half}] [expr {$yc - $l / 2.0 - 0.43}] [expr {$yc + $l / 2.0 + 0.43}]]
}

proc unit_width {name} {
  global device resistor capacitor
  if {[info exists device($name)]} {
    lassign $device($name) type w l nf
    return [expr {2.0 * max($nf * ($l + 0.38) / 2.0 + 0.2, 0.9)}]
  } elseif {[info exists resistor($name)]} {
    lassign $resistor($name) type w l segments
    return [expr {2.0 * (($segments - 1) * ($w + 1.2) / 2.0 + max($w / 2.0 - 0.02, 0.25) + 0.65)}]
  }
  lassign $capacitor($name) w l
  return [expr {$l + 1.2}]
}

proc unit_height {name} {
  global device resistor capacitor
  if {[info exists device($name)]} {
    return [expr {[lindex $device($name) 1] + 0.74}]
  } elseif {[info exists resistor($name)]} {
    return [expr {[lindex $resistor($name) 2] + 0.86}]
  }
  return [expr {[lindex $capacitor($name) 0] + 1.2}]
}

# -----------------------------------------------------------------------------
# Rows
# -----------------------------------------------------------------------------
# A row is given as its left half, left to right, and its middle. The right
# half is the left half mirrored about the axis with every device swapped for
# its partner. Units sit 0.6 um apart; "*N" repeats a unit.

proc expand {units} {
  set out {}
  foreach item $units {
    if {[regexp {^(.*)\*([0-9]+)$} $item -> name times]} {
      for {set i 0} {$i < $times} {incr i} { lappend out $name }
    } else {
      lappend out $item
    }
  }
  return $out
}

proc mirror {units} {
  global partner
  set out {}
  foreach name [lreverse $units] {
    lappend out [expr {[info exists partner($name)] ? $partner($name) : $name}]
  }
  return $out
}

set gap 0.6
set zones {}
set y_cursor 0.0

proc place_row {kind half middle {extra {}}} {
  global gap y_cursor stubs zones device
  set half [expand $half]
  set middle [expand $middle]
  set right_units [mirror $half]

  set height 0
  foreach name [concat $half $middle] { set height [expr {max($height, [unit_height $name])}] }
  set y0 [expr {$y_cursor + ($kind eq "pmos" ? 2.0 : 1.6)}]
  set yc [expr {$y0 + $height / 2.0}]

  set middle_width [expr {-$gap}]
  foreach name $middle { set middle_width [expr {$middle_width + [unit_width $name] + $gap}] }
  if {$middle eq ""} { set middle_width 0 }

  set places {}
  set x [expr {-$middle_width / 2.0}]
  foreach name $middle {
    set w [unit_width $name]
    lappend places $name [expr {$x + $w / 2.0}] 0
    set x [expr {$x + $w + $gap}]
  }
  set x [expr {-$middle_width / 2.0 - ($middle eq "" ? $gap / 2.0 : $gap)}]
  foreach name [lreverse $half] {
    set w [unit_width $name]
    lappend places $name [expr {$x - $w / 2.0}] 0
    set x [expr {$x - $w - $gap}]
  }
  set x [expr {$middle_width / 2.0 + ($middle eq "" ? $gap / 2.0 : $gap)}]
  foreach name $right_units {
    set w [unit_width $name]
    lappend places $name [expr {$x + $w / 2.0}] 1
    set x [expr {$x + $w + $gap}]
  }

  set xmin 1e9
  set xmax -1e9
  set stubs {}
  foreach {name xc flip} $places {
    if {[info exists device($name)]} {
      set box [mos_unit $name $xc $yc $flip]
    } else {
      set box [res_unit $name $xc $yc $flip]
    }
    set xmin [expr {min($xmin, [lindex $box 0])}]
    set xmax [expr {max($xmax, [lindex $box 1])}]
  }
  set top [expr {$yc + $height / 2.0}]
  set bottom [expr {$yc - $height / 2.0}]

  # guard ring of body ties, joined to its supply at both lower corners
  if {$kind ne "res"} {
    set ring_lo [expr {$bottom - 1.15}]
    set ring_hi [expr {$top + 1.3}]
    set xl [expr {$xmin - 1.5}]
    set xr [expr {$xmax + 1.5}]
    if {$kind eq "pmos"} {
      rect nwell [expr {$xl - 0.5}] [expr {$ring_lo - 0.5}] [expr {$xr + 0.5}] [expr {$ring_hi + 0.5}]
    }
    tie_strip $kind $xl $ring_lo $xr [expr {$ring_lo + 0.6}]
    tie_strip $kind $xl [expr {$ring_hi - 0.6}] $xr $ring_hi
    tie_strip $kind $xl $ring_lo [expr {$xl + 0.6}] $ring_hi
    tie_strip $kind [expr {$xr - 0.6}] $ring_lo $xr $ring_hi
    set tie [expr {$kind eq "nmos" ? "vss" : "vdd"}]
    foreach x [list [expr {$xl + 0.3}] [expr {$xr - 0.3}]] {
      stack $x [expr {$ring_lo + 0.3}] 1 3
      stub $tie $x [expr {$ring_lo + 0.3}]
    }
  }

  # tracks above the row, in the order of track_order
  set nets {}
  foreach net [concat [lmap item $stubs {lindex $item 0}] $extra] {
    if {[lsearch $nets $net] < 0} { lappend nets $net }
  }
  set nets [lsort -command by_track_order $nets]
  lassign [stack_tracks $nets [expr {$top + ($kind eq "pmos" ? 1.3 : 0.9)}]] tracks y
  foreach item $stubs {
    lassign $item net x ys
    lassign [dict get $tracks $net] yt
    rect m3 [expr {$x - 0.15}] [expr {$ys - 0.15}] [expr {$x + 0.15}] [expr {$yt + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
  }
  lappend zones [list $tracks $stubs]
  set y_cursor $y
  return [list $bottom $top]
}

# vertical extent of every trunk, from the tracks drawn so far
proc trunk_spans {} {
  global zones span
  array unset span
  foreach zone $zones {
    dict for {net track} [lindex $zone 0] {
      set yt [lindex $track 0]
      if {[info exists span($net)]} {
        lassign $span($net) lo hi
        set span($net) [list [expr {min($lo, $yt)}] [expr {max($hi, $yt)}]]
      } else {
        set span($net) [list $yt $yt]
      }
    }
  }
}

# first x from x0 towards x1 where a metal5 tab from y1 to y2 keeps clear of
# the trunks of nets and of the x already taken; a trunk whose extent is not
# known yet counts over its whole height
proc clear_of {x0 x1 y1 y2 taken nets} {
  global trunk span
  set step [expr {$x1 > $x0 ? 0.25 : -0.25}]
  for {set x $x0} {($x - $x1) * $step <= 0} {set x [expr {$x + $step}]} {
    set clear [expr {$taken eq "" || abs($x - $taken) > 1.5}]
    foreach net $nets {
      if {[info exists span($net)]} {
        lassign $span($net) lo hi
        if {$lo < $hi && ($lo - 1.2 > $y2 + 0.3 || $hi + 1.2 < $y1 - 0.3)} continue
      }
      foreach {tx tw} $trunk($net) {
        if {abs($x - $tx) < 0.4 + $tw / 2.0 + 0.4} { set clear 0 }
      }
    }
    if {$clear} { return $x }
  }
  error "no room for a capacitor tab between x=$x0 and x=$x1"
}

# capacitor row with its plates from plate_y0; tabs run up (dir 1) or down
# (dir -1) to their tracks, the top plate's through TopMetal1 and TopVia1
proc place_caps {half middle dir plate_y0 tracks nets} {
  global capacitor
  set units [concat [expand $half] [expand $middle] [mirror [expand $half]]]
  set first_right [expr {[llength [expand $half]] + [llength [expand $middle]]}]
  set total -2.4
  foreach name $units { set total [expr {$total + [unit_width $name] + 2.4}] }
  set x [expr {-$total / 2.0}]
  set xs {}
  set index 0
  foreach name $units {
    lassign $capacitor($name) w l top_net bottom_net
    set size [unit_width $name]
    box values [g $x]um [g $plate_y0]um [g $x]um [g $plate_y0]um
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    set edge [expr {$dir > 0 ? $plate_y0 + $size : $plate_y0}]
    set land [expr {$edge + $dir * 1.4}]
    lassign [dict get $tracks $bottom_net] yb wb
    lassign [dict get $tracks $top_net] yt wt
    set near [expr {$index < $first_right ? $x + 0.5 : $x + $size - 0.5}]
    set far  [expr {$index < $first_right ? $x + $size - 0.5 : $x + 0.5}]
    set xb [clear_of $near $far [expr {min($yb, $edge)}] [expr {max($yb, $edge)}] {} $nets]
    set xt [clear_of $near $far [expr {min($yt, $land)}] [expr {max($yt, $land)}] $xb $nets]
    rect m6 [expr {$xt - 0.85}] [expr {$plate_y0 + $size / 2.0}] [expr {$xt + 0.85}] [expr {$land + $dir * 0.85}]
    rect m5 [expr {$xt - 0.4}] [expr {$land - 0.4}] [expr {$xt + 0.4}] [expr {$land + 0.4}]
    rect via5 [expr {$xt - 0.31}] [expr {$land - 0.31}] [expr {$xt + 0.31}] [expr {$land + 0.31}]
    foreach {net xtab ytab wtab yfrom} [list $bottom_net $xb $yb $wb $edge $top_net $xt $yt $wt $land] {
      vertical5 $net $xtab $yfrom [expr {$ytab + $dir * ($wtab / 2.0 + 0.25)}] 0.4
      rect via4 [expr {$xtab - 0.3}] [expr {$ytab - $wtab / 2.0 + 0.1}] [expr {$xtab + 0.3}] [expr {$ytab + $wtab / 2.0 - 0.1}]
      lappend xs [list $net $xtab 0]
    }
    set x [expr {$x + $size + 2.4}]
    incr index
  }
  return $xs
}

# tracks from y upward: dict of net {centre width}
proc stack_tracks {nets y} {
  global width track_default track_space
  set tracks {}
  foreach net $nets {
    set w [expr {[info exists width($net)] ? $width($net) : $track_default}]
    dict set tracks $net [list [expr {$y + $w / 2.0}] $w]
    set y [expr {$y + $w + $track_space}]
  }
  return [list $tracks $y]
}

# -----------------------------------------------------------------------------
# Floor plan, bottom to top
# -----------------------------------------------------------------------------

# trim filter capacitors, tabs up into their own tracks
set cap_size [unit_width Cto]
lassign [stack_tracks {ocm vss xcm} [expr {$cap_size + 2.5}]] tracks y_cursor
lappend zones [list $tracks [place_caps {Cto} {} 1 0 $tracks {ocm vss xcm}]]

# split tails with Rs, input pair with the replica and trim pair, M4 with M6, clamps
place_row nmos {Dn10 M3p M3n M3p M3n M3p M3n M3p M3n Mrt} {Rs}
place_row nmos {Dn10 M1p M1n M1n M1p} {Mr1 Ma Mat Mb Mr1}
place_row nmos {Dn3 M4p*4 M6p M4p*5} {}
place_row nmos {Mcfp1 Mcfp2 Mclp1 Mclp2} {}

# loads with the stage-1 replica diodes, then M7 among the M9 units
place_row pmos {Dp5 M5p M2p M5p M2p} {Mlc Mla Mlb}
place_row pmos {Dp7 M9p*3 M7p M9p*4} {}

# x and output sense chains, input sense, then Rl, Rz and Rf between dummies
place_row res {Rxp Rop Rip Rd Rlp Rzp Rfp} {} {fbn fbp inp inn icm}

# compensation and input sense capacitors, tabs down into the last tracks
trunk_spans
lassign [lindex $zones end] tracks row_stubs
set plate_y0 [expr {$y_cursor + 3.0}]
set cap_stubs [place_caps {Clp Cfp Cip} {} -1 $plate_y0 $tracks [array names trunk]]
set zones [lreplace $zones end end [list $tracks [concat $row_stubs $cap_stubs]]]

# -----------------------------------------------------------------------------
# Trunks and tracks
# -----------------------------------------------------------------------------

trunk_spans
foreach zone $zones {
  lassign $zone tracks zone_stubs
  dict for {net track} $tracks {
    lassign $track yt w
    set xs {}
    foreach item $zone_stubs {
      if {[lindex $item 0] eq $net} { lappend xs [lindex $item 1] }
    }
    lassign $span($net) lo hi
    if {$lo < $hi} {
      foreach {x trunk_width} $trunk($net) {
        lappend xs [expr {$x - $trunk_width / 2.0 + 0.2}] [expr {$x + $trunk_width / 2.0 - 0.2}]
      }
    }
    set xs [lsort -real $xs]
    rect m4 [expr {[lindex $xs 0] - 0.5}] [expr {$yt - $w / 2.0}] [expr {[lindex $xs end] + 0.5}] [expr {$yt + $w / 2.0}]
  }
}

foreach net [array names span] {
  lassign $span($net) lo hi
  if {$lo == $hi} continue
  foreach {x trunk_width} $trunk($net) {
    set half [expr {$trunk_width / 2.0}]
    vertical5 $net $x [expr {$lo - 1.2}] [expr {$hi + 1.2}] $half
    foreach zone $zones {
      lassign $zone tracks
      if {[dict exists $tracks $net]} {
        lassign [dict get $tracks $net] yt w
        rect via4 [expr {$x - $half + 0.06}] [expr {$yt - $w / 2.0 + 0.06}] [expr {$x + $half - 0.06}] [expr {$yt + $w / 2.0 - 0.06}]
      }
    }
  }
}

# -----------------------------------------------------------------------------
# Port labels on metal4
# -----------------------------------------------------------------------------

foreach net $ports {
  foreach zone $zones {
    lassign $zone tracks zone_stubs
    if {![dict exists $tracks $net]} continue
    lassign [dict get $tracks $net] yt
    lassign $span($net) lo hi
    if {$lo < $hi} {
      set x [lindex $trunk($net) 0]
    } else {
      set x [lindex [lsearch -inline -index 0 $zone_stubs $net] 1]
    }
    box values [g $x]um [g $yt]um [g $x]um [g $yt]um
    label $net c metal4
    port make
    break
  }
}

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------

select top cell
puts "ltia_core: [box values] um"
file mkdir build/gds
gds write build/gds/ltia_core.gds
quit -noprompt
