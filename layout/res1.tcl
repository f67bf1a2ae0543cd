# res1: OTA1 with its CMFB, both capacitor paths and their switches
drc off
snap internal

# start from an empty cell: load would read the last run's res1.mag
file delete -force res1.mag
load res1

# geometry in um
set pitch 0.8
set rowy 0.0
set up0 10.0
set lo0 -10.0
set mid0 -0.8

# channel tracks, one net a track, nearest the device row first.  The two
# nets of a pair sit on adjacent tracks between VSS shields (S:), so that
# every stub, jumper and riser that crosses one of them crosses the other,
# and both have the same neighbours.  A pair nested inside another would let
# the outer N net's stubs cross the inner pair while the outer P net's did
# not.  The lower channel puts the N net nearer the row, to even out the
# stub lengths between the two channels.  Empty slots (E:) keep the shields
# a track away from the virtual grounds and outputs.
set upper {
  L:GATE L:SEL L:BOT L:TOP L:ENB VSS VDDA
  xota/TAIL xota/CMS xota/VB xota/VBP IBIAS CMC VCM VCMI S:1
  xota/TAP xota/TAN S:10 xota/BAP xota/BAN S:11 xota/TBP xota/TBN S:12
  xota/BBP xota/BBN S:13 xota/ZP xota/ZN S:14 xota/G7P xota/G7N S:15
  xota/D1P xota/D1N S:2
  VREFP VREFN S:16 INP INN S:17 E:1 OUTP OUTN E:2 S:18 E:3 VGP VGN E:4 S:3
  xpa/TOPP xpa/TOPN S:19 xpb/TOPP xpb/TOPN S:20
  xpa/CIPL xpa/CINL S:21 xpb/CIPL xpb/CINL S:4
  xpa/BOTP xpa/BOTN S:22 xpb/BOTP xpb/BOTN S:23
  xpa/CIPR xpa/CINR S:24 xpb/CIPR xpb/CINR S:5
}
set middle {xota/D1P xota/TAIL xota/D1N}
set lower {
  L:GATE L:SEL L:ENB VSS VDDA xota/TAIL IBIAS xota/VB xota/VBP xota/CMS CMC S:6
  xota/ZN xota/ZP S:25 xota/G7N xota/G7P S:26 xota/D1N xota/D1P S:27
  E:5 VGN VGP E:6 S:7
  P1 P1B P2 P2B P1A P2A P1S P1X P2S P2X P1AS P1AX P2AS P2AX
  RSTA RSTB DAP DAN DBP DBN
}

set capy [expr {$lo0 - [llength $lower] * $pitch - 8.0}]

proc track_key {net} {
  if {[string match */*/* $net]} {return "L:[lindex [split $net /] end]"}
  return $net
}

proc track_y {channel net} {
  global upper lower middle up0 lo0 mid0 pitch
  set key [track_key $net]
  if {$channel eq "mid"} {
    set k [lsearch -exact $middle $key]
    if {$k < 0} {error "no middle track for $net"}
    return [expr {$mid0 + $k * $pitch}]
  }
  if {$channel eq "up"} {
    set k [lsearch -exact $upper $key]
    if {$k < 0} {error "no upper track for $net"}
    return [expr {$up0 + $k * $pitch}]
  }
  set k [lsearch -exact $lower $key]
  if {$k < 0} {error "no lower track for $net"}
  return [expr {$lo0 - $k * $pitch}]
}

proc snapum {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
  box values [snapum $x1]um [snapum $y1]um [snapum $x2]um [snapum $y2]um
  paint $layer
}

proc via1 {x y} {
  rect m1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
  rect m2 [expr {$x-0.18}] [expr {$y-0.15}] [expr {$x+0.18}] [expr {$y+0.15}]
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
  rect m2 [expr {$x-0.19}] [expr {$y-0.15}] [expr {$x+0.19}] [expr {$y+0.15}]
  rect m3 [expr {$x-0.17}] [expr {$y-0.19}] [expr {$x+0.17}] [expr {$y+0.19}]
  rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

proc via3 {x y} {
  rect m3 [expr {$x-0.16}] [expr {$y-0.21}] [expr {$x+0.16}] [expr {$y+0.21}]
  rect m4 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
  rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# taps on a track, drawn as met2 once every tap is known
array set taps {}
proc note {channel net x} {
  global taps
  lappend taps($channel,$net) $x
}

# VSS shields run the full width, held by a met3 spine at each end
proc shields {xl xr} {
  global upper lower
  set ys {}
  foreach channel {up lo} names [list $upper $lower] {
    foreach name $names {
      if {![string match S:* $name]} continue
      set y [track_y $channel $name]
      lappend ys $y
      rect m2 [expr {$xl-0.2}] [expr {$y-0.15}] [expr {$xr+0.2}] [expr {$y+0.15}]
      via2 $xl $y
      via2 $xr $y
    }
  }
  set yv [track_y up VSS]
  lappend ys $yv
  foreach x [list $xl $xr] {
    rect m3 [expr {$x-0.15}] [tcl::mathfunc::min {*}$ys] [expr {$x+0.15}] [tcl::mathfunc::max {*}$ys]
    via2 $x $yv
    note up VSS $x
  }
}

# the N net of a differential pair, or the P net of an N net
proc partner {net} {
  foreach {a b} {VGP VGN OUTP OUTN D1P D1N G7P G7N ZP ZN
      TAP TAN BAP BAN TBP TBN BBP BBN} {
    foreach {from to} [list $a $b $b $a] {
      if {[regsub "(^|/)${from}\$" $net "\\1$to" other]} {return $other}
    }
  }
  return ""
}

# each pair's two tracks are drawn over the same span, so that both sides
# carry the same length of wire
proc draw_tracks {} {
  global taps
  foreach key [array names taps] {
    set xs [lsort -real $taps($key)]
    set span($key) [list [lindex $xs 0] [lindex $xs end]]
  }
  foreach key [array names span] {
    lassign [split $key ,] channel net
    lassign $span($key) x0 x1
    set other [partner $net]
    if {$other ne "" && [info exists span($channel,$other)]} {
      lassign $span($channel,$other) o0 o1
      set x0 [expr {min($x0, $o0)}]
      set x1 [expr {max($x1, $o1)}]
    }
    set y [track_y $channel $net]
    set x0 [expr {$x0 - 0.2}]
    rect m2 $x0 [expr {$y-0.15}] [expr {$x1+0.2}] [expr {$y+0.15}]
    box values [snapum $x0]um [snapum [expr {$y-0.15}]]um [snapum [expr {$x0+0.3}]]um [snapum [expr {$y+0.15}]]um
    # Magic refuses "/" in a label, so inner nets take the flat extracted form (xpa_CIPL)
    label [string map {/ _} $net] center metal2
  }
}

# met1 stub from y0 to a track, with its via
proc stub {channel net x y0} {
  set y [track_y $channel $net]
  if {$y > $y0} {
    rect m1 [expr {$x-0.13}] $y0 [expr {$x+0.13}] $y
  } else {
    rect m1 [expr {$x-0.13}] $y [expr {$x+0.13}] $y0
  }
  via1 $x $y
  note $channel $net $x
}

# met3 jumper from the lower channel (lo) or a middle track (mid) up to the
# upper channel, moved right until it clears every capacitor line and riser
# that rises through the same span
set risers {}
proc jumper {from net x} {
  global risers
  set clear 0
  while {!$clear} {
    set clear 1
    foreach r $risers {
      if {abs($x - $r) < 0.8} {set x [expr {$x + 0.4}]; set clear 0; break}
    }
  }
  set ya [track_y $from $net]
  set yb [track_y up $net]
  rect m3 [expr {$x-0.15}] $ya [expr {$x+0.15}] $yb
  via2 $x $ya
  via2 $x $yb
  note $from $net $x
  note up $net $x
  lappend risers $x
  return $x
}

# kit device from its generator, origin at (x, y)
proc place {type x y args} {
  set cell [magic::gencell_makecell sky130::$type {*}$args]
  box values 0 0 0 0
  getcell $cell child 0 0 parent [snapum $x]um [snapum $y]um
}

# one transistor at x; drains and sources go up, gates down
proc mos {type w l nf x d g s} {
  global rowy
  set p [expr {$l + 0.29}]
  set hw [expr {$nf * $p / 2.0 + 0.145}]
  set cx [expr {$x + $hw}]
  place sky130_fd_pr__$type $cx $rowy w $w l $l nf $nf guard 0 topc 0 botc 1
  for {set i 0} {$i <= $nf} {incr i} {
    set sx [expr {$cx + ($i - $nf / 2.0) * $p}]
    stub up [expr {$i % 2 ? $s : $d}] $sx $rowy
  }
  set gy [expr {$rowy - $w / 2.0 - 0.13}]
  set fx0 [expr {$cx - ($nf - 1) * $p / 2.0}]
  set fx1 [expr {$cx + ($nf - 1) * $p / 2.0}]
  rect m1 [expr {$fx0-0.145}] [expr {$gy-0.2}] [expr {$fx1+0.145}] [expr {$gy+0.115}]
  stub lo $g $cx $gy
  return [expr {$x + 2 * $hw}]
}

# substrate or well tap column centred at x, stub to its net
proc tap {kind x net channel {y ""}} {
  global rowy
  if {$y eq ""} {set y $rowy}
  box values [snapum [expr {$x-0.085}]]um [snapum [expr {$y-0.6}]]um [snapum [expr {$x+0.085}]]um [snapum [expr {$y+0.6}]]um
  if {$kind eq "p"} {paint psc} else {paint nsc}
  box grow n 0.08um; box grow s 0.08um
  paint li
  box grow n 0.04um; box grow s 0.04um
  if {$kind eq "p"} {paint psd} else {paint nsd}
  box values [snapum [expr {$x-0.085}]]um [snapum [expr {$y-0.6}]]um [snapum [expr {$x+0.085}]]um [snapum [expr {$y+0.6}]]um
  paint mcon
  rect m1 [expr {$x-0.13}] [expr {$y-0.66}] [expr {$x+0.13}] [expr {$y+0.66}]
  stub $channel $net $x $y
}

# nmos followed by its substrate tap; returns the next free x
proc nmos {type w l x d g s} {
  set x [mos $type $w $l 1 $x $d $g $s]
  tap p [expr {$x + 0.6}] VSS lo
  return [expr {$x + 1.2}]
}

proc pmos {type w l x d g s body channel} {
  set x [mos $type $w $l 1 $x $d $g $s]
  tap n [expr {$x + 0.6}] $body $channel
  return [expr {$x + 1.2}]
}

proc nwell_box {x1 x2 wmax} {
  global rowy
  rect nwell $x1 [expr {$rowy - $wmax / 2.0 - 0.4}] $x2 [expr {$rowy + $wmax / 2.0 + 0.6}]
}

# a MIM's top plate (met4 from y4) and bottom plate brought up to their
# upper-channel tracks on met3
proc plate_risers {xt xb y4 ytop top bot} {
  global risers
  lappend risers $xt $xb
  rect m4 [expr {$xt-0.3}] $y4 [expr {$xt+0.3}] [expr {$ytop+2.2}]
  via3 $xt [expr {$ytop + 2.0}]
  set yu [track_y up $top]
  rect m3 [expr {$xt-0.15}] [expr {$ytop+2.0}] [expr {$xt+0.15}] $yu
  via2 $xt $yu
  note up $top $xt
  set yu [track_y up $bot]
  rect m3 [expr {$xb-0.15}] [expr {$ytop-0.5}] [expr {$xb+0.15}] $yu
  via2 $xb $yu
  note up $bot $xb
}

# MIM unit with its plates brought up to the upper channel on met3
proc bootcap {x top bot} {
  global capy risers
  place sky130_fd_pr__cap_mim_m3_1 $x $capy w 12 l 12
  set ytop [expr {$capy + 6.2}]
  set xt [expr {$x - 4.0}]
  set xb [expr {$x + 3.0}]
  plate_risers $xt $xb [expr {$capy+5.0}] $ytop $top $bot
}

# bootstrapped switch A-B, enabled by EN; returns the next free x
proc bootsw {inst x a b en} {
  set gate $inst/GATE
  set top $inst/TOP
  set bot $inst/BOT
  set sel $inst/SEL
  set enb $inst/ENB
  set x0 $x

  # main switch as two parallel fingers
  set x [nmos nfet_01v8_lvt 4 0.15 $x $a $gate $b]
  set x [nmos nfet_01v8_lvt 4 0.15 $x $b $gate $a]
  jumper lo $gate [expr {$x - 0.4}]
  set x [nmos nfet_01v8 2 0.15 $x $a $gate $bot]
  set x [nmos nfet_01v8 3 0.15 $x $bot $enb VSS]
  jumper lo $enb [expr {$x - 0.4}]
  set x [nmos nfet_01v8 1 0.15 $x $sel $en $bot]
  set x [nmos nfet_01v8 1 0.15 $x $gate $sel $bot]
  jumper lo $sel [expr {$x - 0.4}]
  set x [nmos nfet_01v8 1 0.15 $x $enb $en VSS]

  # pmos in the boosted well
  set x [expr {$x + 0.8}]
  set w0 $x
  set x [pmos pfet_01v8 2 0.15 $x $top $gate VDDA $top up]
  set x [pmos pfet_01v8 4 0.15 $x $gate $sel $top $top up]
  nwell_box [expr {$w0 - 0.6}] [expr {$x - 0.2}] 4
  set x [expr {$x + 2.2}]

  # pmos on VDDA
  set w0 $x
  set x [pmos pfet_01v8 1 0.15 $x $sel $en VDDA VDDA lo]
  set x [pmos pfet_01v8 2 0.15 $x $enb $en VDDA VDDA lo]
  nwell_box [expr {$w0 - 0.6}] [expr {$x - 0.2}] 2
  bootcap [expr {($x0 + $x) / 2.0}] $top $bot
  return [expr {$x + 0.8}]
}

proc nswitch {inst x a b en} {
  return [nmos nfet_01v8 4 0.15 $x $a $en $b]
}

proc pswitch {inst x a b en} {
  set enb $inst/ENB
  set w0 [expr {$x + 0.6}]
  set x [expr {$x + 1.2}]
  foreach k {1 2 3} {
    set x [pmos pfet_01v8 10 0.15 $x $b $enb $a VDDA lo]
  }
  set x [pmos pfet_01v8 4 0.15 $x $enb $en VDDA VDDA lo]
  nwell_box $w0 [expr {$x - 0.2}] 10
  set x [expr {$x + 0.6}]
  jumper lo $enb $x
  set x [expr {$x + 0.6}]
  return [nmos nfet_01v8 2 0.15 $x $enb $en VSS]
}

# one path's switch row: input and reference switches at the far end, the
# output and virtual-ground switches next to the OTA to keep those nets short
proc path_row {p x pda pds pdx pdas pdax ps psa dp dn rst mirror} {
  set row [list \
      bootsw xs0 INP $p/BOTP $ps \
      bootsw xs1 INN $p/BOTN $ps \
      pswitch xs18 VREFP $p/BOTP $dp \
      nswitch xs19 VREFN $p/BOTN $dp \
      nswitch xs20 VREFN $p/BOTP $dn \
      pswitch xs21 VREFP $p/BOTN $dn \
      bootsw xs16 VCM $p/CIPR $rst \
      bootsw xs17 VCM $p/CINR $rst \
      nswitch xs14 $p/CIPL VCMI $rst \
      nswitch xs15 $p/CINL VCMI $rst \
      nswitch xs2 $p/TOPP VCMI $psa \
      nswitch xs3 $p/TOPN VCMI $psa \
      bootsw xs7 OUTP $p/CIPR $pds \
      bootsw xs9 OUTN $p/CINR $pds \
      bootsw xs11 OUTN $p/CIPR $pdx \
      bootsw xs13 OUTP $p/CINR $pdx \
      nswitch xs4 $p/TOPP VGN $pda \
      nswitch xs5 $p/TOPN VGP $pda \
      nswitch xs6 $p/CIPL VGN $pdas \
      nswitch xs8 $p/CINL VGP $pdas \
      nswitch xs10 $p/CIPL VGP $pdax \
      nswitch xs12 $p/CINL VGN $pdax]
  if {$mirror} {
    set flipped {}
    foreach {kind n a b en} $row {set flipped [linsert $flipped 0 $kind $n $a $b $en]}
    set row $flipped
  }
  foreach {kind n a b en} $row {
    set x [$kind $p/$n $x $a $b $en]
    set x [expr {$x + 0.6}]
  }
  return $x
}


# capacitor array: 10 x 10 units in a ring of dummies, 12 um by 9.4 um pitch.
# Every Ci bank is two half columns, one below the middle row and one above
# it in the mirrored column, so each bank is point-symmetric about the centre
# (paths A and B share one centroid) and each N bank is the P bank mirrored
# left to right.  The Cs banks share the two middle columns, point-symmetric
# too.  Each unit has its own top-plate stub (met4) and bottom-plate stub
# (met3) to its bank's lines in the gaps beside it, and no other wire crosses
# the array.  The right half is drawn as the mirror image of the left, units
# and lines alike, so that a P bank and its N partner see the same
# neighbours.
set unit 7.6
set colpitch 12.0
set rowpitch 9.4

# column centre, and +1 on the left half or -1 on the mirrored right half
proc col_x {c} {
  global ax0 colpitch
  set extra [expr {($c >= 5 ? 0.8 : 0.0) + ($c >= 6 ? 1.0 : 0.0) + ($c >= 7 ? 0.8 : 0.0)}]
  return [expr {$ax0 + $c * $colpitch + $extra}]
}
proc col_side {c} {expr {$c >= 6 ? -1.0 : 1.0}}

# rectangle between two x values in either order
proc hrect {layer xa ya xb yb} {
  rect $layer [expr {min($xa, $xb)}] $ya [expr {max($xa, $xb)}] $yb
}

# unit with its top-plate side towards dir (-1 left, as the generator draws it)
proc cap_unit {cx cy dir} {
  global unit
  set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit l $unit]
  box values 0 0 0 0
  getcell $cell [expr {$dir > 0 ? "h" : "0"}] child 0 0 parent [snapum $cx]um [snapum $cy]um
}

# a dummy unit has its plates shorted, and the ring is tied to VSS, so that
# LVS drops it and no plate floats
proc dummy_unit {c cy} {
  set cx [col_x $c]
  set s [col_side $c]
  cap_unit $cx $cy [expr {-$s}]
  hrect m4 [expr {$cx + $s * 2.6}] [expr {$cy-1.0}] [expr {$cx + $s * 4.5}] [expr {$cy+1.0}]
}

# a bank's top line (met4) and bottom line (met3) down to their upper-channel tracks
proc bank_lines {top bot xt xb ytop} {
  set yt [track_y up $top]
  rect m4 [expr {$xt-0.15}] [expr {$yt-0.2}] [expr {$xt+0.15}] $ytop
  via3 $xt $yt
  via2 $xt $yt
  rect m3 [expr {$xt-0.21}] [expr {$yt-0.31}] [expr {$xt+0.21}] [expr {$yt+0.31}]
  note up $top $xt
  set yb [track_y up $bot]
  rect m3 [expr {$xb-0.15}] [expr {$yb-0.2}] [expr {$xb+0.15}] $ytop
  via2 $xb $yb
  note up $bot $xb
}

# bank of units in one column, rows r0..r1, plates to their lines
proc bank {c r0 r1 top bot far} {
  global ay0 rowpitch
  set cx [col_x $c]
  set s [col_side $c]
  set xt [expr {$cx - $s * ($far ? 5.7 : 5.0)}]
  set xb [expr {$cx + $s * ($far ? 5.98 : 5.28)}]
  for {set r $r0} {$r <= $r1} {incr r} {
    set cy [expr {$ay0 + $r * $rowpitch}]
    cap_unit $cx $cy [expr {-$s}]
    hrect m4 [expr {$xt - $s * 0.15}] [expr {$cy-0.3}] [expr {$cx - $s * 3.8}] [expr {$cy+0.3}]
    hrect m3 [expr {$cx + $s * 4.5}] [expr {$cy-0.3}] [expr {$xb + $s * 0.15}] [expr {$cy+0.3}]
  }
  set ytop [expr {$ay0 + $r1 * $rowpitch + 0.3}]
  bank_lines $top $bot $xt $xb $ytop
}

# Cs bank in one of the two middle columns, on alternate rows.  Path A's
# units have their top plates towards the outer gap and path B's towards the
# middle one (B's units are turned over), and every line runs the full
# height of the array, so that a bank's P and N lines have the same length
# and the same neighbours.  Half columns gave one side of each path a top
# line 47 um longer than the other's.  The gaps beside these columns are
# wider, because each holds a third bottom line, kept 1.34 um from the
# capacitor edges.
proc cs_bank {c rows top bot outer} {
  global ay0 rowpitch
  set cx [col_x $c]
  set dir [expr {$outer ? -[col_side $c] : [col_side $c]}]
  set xt [expr {$cx + $dir * 5.2}]
  set xb [expr {$cx - $dir * 6.1}]
  foreach r $rows {
    set cy [expr {$ay0 + $r * $rowpitch}]
    cap_unit $cx $cy $dir
    hrect m4 [expr {$cx + $dir * 3.8}] [expr {$cy-0.3}] [expr {$xt + $dir * 0.15}] [expr {$cy+0.3}]
    hrect m3 [expr {$cx - $dir * 4.5}] [expr {$cy-0.3}] [expr {$xb - $dir * 0.15}] [expr {$cy+0.3}]
  }
  set ytop [expr {$ay0 + 10 * $rowpitch + 0.3}]
  bank_lines $top $bot $xt $xb $ytop
}

proc cap_array {} {
  global ax0 ay0 rowpitch xa
  set ytop [expr {$ay0 + 11 * $rowpitch}]
  set xl [col_x 0]
  set xr [col_x 11]
  for {set c 0} {$c <= 11} {incr c} {
    set cx [col_x $c]
    foreach r {0 11} {dummy_unit $c [expr {$ay0 + $r * $rowpitch}]}

    # bottom-row dummies drop onto a met2 bar, which the bank lines cross
    set ybar [expr {$ay0 - 6.0}]
    rect m3 [expr {$cx-0.15}] [expr {$ybar-0.2}] [expr {$cx+0.15}] [expr {$ay0-3.9}]
    via2 $cx $ybar
  }
  rect m2 [expr {$xa+0.1}] [expr {$ybar-0.15}] [expr {$xr+0.2}] [expr {$ybar+0.15}]

  # the bar reaches VSS left of the array, clear of the OTA's capacitor lines
  set yv [track_y up VSS]
  set xv [expr {$xa + 0.3}]
  rect m3 [expr {$xv-0.15}] $yv [expr {$xv+0.15}] $ybar
  via2 $xv $ybar
  via2 $xv $yv
  note up VSS $xv
  for {set r 1} {$r <= 10} {incr r} {
    foreach c {0 11} {dummy_unit $c [expr {$ay0 + $r * $rowpitch}]}
  }

  # the side columns and the top row joined on met3
  foreach c {0 11} {
    set cx [col_x $c]
    set s [col_side $c]
    hrect m3 [expr {$cx - $s * 4.73}] [expr {$ay0-3.9}] [expr {$cx - $s * 3.0}] [expr {$ytop+3.9}]
  }
  rect m3 [expr {$xl-4.73}] [expr {$ytop-3.0}] [expr {$xr+4.73}] [expr {$ytop-1.0}]
  foreach {c p} {1 xpa 2 xpb 3 xpa 4 xpb} {
    set m [expr {11 - $c}]
    bank $c 1 5 $p/CIPL $p/CIPR 0
    bank $m 6 10 $p/CIPL $p/CIPR 1
    bank $m 1 5 $p/CINL $p/CINR 0
    bank $c 6 10 $p/CINL $p/CINR 1
  }
  cs_bank 5 {1 3 5 7 9} xpa/TOPP xpa/BOTP 1
  cs_bank 5 {2 4 6 8 10} xpb/TOPP xpb/BOTP 0
  cs_bank 6 {2 4 6 8 10} xpa/TOPN xpa/BOTN 1
  cs_bank 6 {1 3 5 7 9} xpb/TOPN xpb/BOTN 0
}

# MIM from its generator, plates brought up to the upper channel on met3;
# flip mirrors it left to right for the N side
proc mim {x size top bot {flip 0}} {
  global capy risers
  set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
  box values 0 0 0 0
  getcell $cell [expr {$flip ? "h" : "0"}] child 0 0 parent [snapum $x]um [snapum $capy]um
  set half [expr {$size / 2.0}]
  set sign [expr {$flip ? -1.0 : 1.0}]
  set ytop [expr {$capy + $half + 0.2}]
  set xt [expr {$x - $sign * 2.0}]
  set xb [expr {$x + $sign * ($half - 2.5)}]
  plate_risers $xt $xb [expr {$capy+$half-1.0}] $ytop $top $bot
  return [expr {$x + $half + 3.5}]
}

# li terminal of a resistor to a met1 stub up into the lower channel
proc res_end {x y net} {
  box values [snapum [expr {$x-0.085}]]um [snapum [expr {$y-0.5}]]um [snapum [expr {$x+0.085}]]um [snapum [expr {$y+0.5}]]um
  paint mcon
  rect m1 [expr {$x-0.13}] [expr {$y-0.56}] [expr {$x+0.13}] [expr {$y+0.56}]
  stub lo $net $x $y
}

# serpentine from the generator, both ends at its bottom.  The segment
# lengths are trimmed so that the extracted length equals the schematic's
# (720 um as 24 x 30.05, 180 um as 6 x 30.59).
proc snake {x nx seg a b} {
  global capy
  set half [expr {($nx - 1) * 0.415}]
  set ry [expr {$capy + 6.0 - $seg / 2.0}]
  place sky130_fd_pr__res_high_po_0p35 [expr {$x + $half + 0.5}] $ry l $seg nx $nx snake 1 guard 0
  set ye [expr {$ry - $seg / 2.0 + 1.08}]
  res_end [expr {$x + 0.5}] $ye $a
  res_end [expr {$x + 2 * $half + 0.5}] $ye $b
  return [expr {$x + 2 * $half + 3.0}]
}

# short zero resistor; its lower end turns aside (left when flipped) to
# clear the upper one
proc short_res {x a b {flip 0}} {
  global capy
  set ry [expr {$capy + 6.2 - 3.0}]
  set cx [expr {$x + 1.6}]
  set side [expr {$flip ? -1.0 : 1.0}]
  place sky130_fd_pr__res_high_po_0p35 $cx $ry l 1.4 guard 0
  stub lo $a $cx [expr {$ry + 1.7}]
  set xj [expr {$cx + $side * 1.17}]
  rect m1 [expr {min($cx, $xj) - 0.13}] [expr {$ry-2.75}] [expr {max($cx, $xj) + 0.13}] [expr {$ry-2.4}]
  rect m1 [expr {$xj-0.13}] [expr {$ry-2.75}] [expr {$xj+0.13}] [expr {$ry+0.0}]
  stub lo $b $xj [expr {$ry - 0.2}]
  return [expr {$x + 3.2}]
}

# multi-finger transistors in a row, each with its tap
proc mosrow {x kind body channel devices} {
  foreach dev $devices {
    lassign $dev type w l nf d g s
    set x [mos $type [expr {double($w) / $nf}] $l $nf $x $d $g $s]
    tap $kind [expr {$x + 0.6}] $body $channel
    set x [expr {$x + 1.2}]
  }
  return $x
}

# one half of the input pair at (cx, y); the upper halves are turned over so
# that their gates leave upwards, and their drains and the tail meet the
# lower halves' on the middle tracks
proc pair_half {cx y flip d g} {
  set l 1.5
  set w 6.0
  set nf 4
  set p [expr {$l + 0.29}]
  set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_lvt w $w l $l nf $nf guard 0 topc 0 botc 1]
  box values 0 0 0 0
  getcell $cell [expr {$flip ? 180 : 0}] child 0 0 parent [snapum $cx]um [snapum $y]um
  for {set i 0} {$i <= $nf} {incr i} {
    stub mid [expr {$i % 2 ? "xota/TAIL" : $d}] [expr {$cx + ($i - $nf / 2.0) * $p}] $y
  }
  set sign [expr {$flip ? 1.0 : -1.0}]
  set gy [expr {$y + $sign * ($w / 2.0 + 0.13)}]
  set fx [expr {($nf - 1) * $p / 2.0}]
  set ya [expr {$gy - $sign * 0.115}]
  set yb [expr {$gy + $sign * 0.2}]
  rect m1 [expr {$cx-$fx-0.145}] [expr {min($ya,$yb)}] [expr {$cx+$fx+0.145}] [expr {max($ya,$yb)}]
  stub [expr {$flip ? "up" : "lo"}] $g $cx $gy
}


# input pair as a common-centroid quad: each device is split in two halves
# on one diagonal, in a well tied to the tail
proc input_quad {x} {
  set p 1.79
  set hw [expr {2 * $p + 0.145}]
  set yl -5.2
  set yu 5.2
  set x0 $x
  set c1 [expr {$x + 1.2 + $hw}]
  set c2 [expr {$c1 + 2 * $hw + 1.2}]
  set shift [expr {$p / 2.0}]
  pair_half $c1 $yl 0 xota/D1P VGP
  pair_half $c2 $yl 0 xota/D1N VGN
  pair_half [expr {$c1 + $shift}] $yu 1 xota/D1N VGN
  pair_half [expr {$c2 + $shift}] $yu 1 xota/D1P VGP
  # well taps leave outwards, clear of the drains on the middle tracks
  foreach tx [list [expr {$c1 - $hw - 0.6}] [expr {$c1 + $hw + 0.6}] [expr {$c2 + $hw + 0.6}]] {
    tap n $tx xota/TAIL lo $yl
    tap n [expr {$tx + $shift}] xota/TAIL up $yu
  }
  set x1 [expr {$c2 + $shift + $hw + 1.4}]
  rect nwell $x0 [expr {$yl - 3.6}] $x1 [expr {$yu + 3.6}]

  # risers ordered so that none crosses another middle track
  set x [jumper mid xota/D1N [expr {$x1 + 0.8}]]
  set x [jumper mid xota/TAIL [expr {$x + 1.0}]]
  set x [jumper mid xota/D1P [expr {$x + 1.0}]]
  set x [jumper lo xota/TAIL [expr {$x + 1.0}]]
  return [expr {$x + 0.8}]
}

proc ota {x} {
  set o xota

  # first-stage loads, second-stage sinks and the bias sinks
  set x [mosrow $x p VSS lo [list \
      [list nfet_01v8_lvt 5 0.5 1 $o/VB $o/VB VSS] \
      [list nfet_01v8_lvt 5 0.5 1 $o/VBP $o/VB VSS] \
      [list nfet_01v8_lvt 40 1 8 $o/D1P $o/CMS VSS] \
      [list nfet_01v8_lvt 40 1 8 $o/D1N $o/CMS VSS] \
      [list nfet_01v8_lvt 40 1 8 OUTP $o/D1P VSS] \
      [list nfet_01v8_lvt 40 1 8 OUTN $o/D1N VSS] \
      [list nfet_01v8_lvt 60 0.5 12 OUTP CMC VSS] \
      [list nfet_01v8_lvt 60 0.5 12 OUTN CMC VSS]]]
  set x [expr {$x + 1.0}]

  # bias mirror, tail and the class-AB output pmos in one VDDA well
  set w0 $x
  set x [mosrow [expr {$x + 0.6}] n VDDA lo [list \
      [list pfet_01v8 4 1 1 IBIAS IBIAS VDDA] \
      [list pfet_01v8 4 1 1 $o/VB IBIAS VDDA] \
      [list pfet_01v8 5 0.5 1 $o/VBP $o/VBP VDDA] \
      [list pfet_01v8 48 1 8 $o/TAIL IBIAS VDDA] \
      [list pfet_01v8 85 0.5 17 OUTP $o/G7P VDDA] \
      [list pfet_01v8 85 0.5 17 OUTN $o/G7N VDDA]]]
  nwell_box $w0 [expr {$x - 0.2}] 6
  set x [expr {$x + 2.2}]

  # input pair
  set x [input_quad $x]
  set x [jumper lo VSS [expr {$x + 1.0}]]
  set x [jumper lo VGP [expr {$x + 1.0}]]
  set x [jumper lo VGN [expr {$x + 1.0}]]
  set x [jumper lo VSS [expr {$x + 1.0}]]
  set x [expr {$x + 1.4}]

  # SC CMFB: output, level, CMC and bias switches of the four capacitor sets
  set nsw {}
  set psw {}
  foreach {set on off onb offb out} {
      AP P2 P1 P2B P1B OUTP  AN P2 P1 P2B P1B OUTN
      BP P1 P2 P1B P2B OUTP  BN P1 P2 P1B P2B OUTN} {
    set t $o/T$set
    set b $o/B$set
    lappend nsw [list nfet_01v8 1 0.15 1 $t $on $out] [list nfet_01v8 1 0.15 1 $t $off VCM] \
        [list nfet_01v8 1 0.15 1 $b $on CMC] [list nfet_01v8 1 0.15 1 $b $off $o/VB]
    lappend psw [list pfet_01v8 2 0.15 1 $out $onb $t] [list pfet_01v8 2 0.15 1 VCM $offb $t] \
        [list pfet_01v8 2 0.15 1 CMC $onb $b] [list pfet_01v8 2 0.15 1 $o/VB $offb $b]
  }
  set x [mosrow $x p VSS lo $nsw]
  set x [expr {$x + 1.0}]
  set w0 $x
  set x [mosrow [expr {$x + 0.6}] n VDDA lo $psw]
  nwell_box $w0 [expr {$x - 0.2}] 2
  return [expr {$x + 1.0}]
}

# resistors and capacitors of the OTA, below its lower channel; the resistors
# sit under the amplifier's own devices, clear of the deep phase-gate stubs
proc ota_passives {x} {
  set o xota

  # resistors, P side mirrored about the middle onto the N side
  set x [short_res $x $o/D1P $o/ZP]
  set x [snake $x 6 30.59 $o/G7P $o/VBP]
  set x [snake $x 24 30.05 $o/CMS $o/D1P]
  set x [snake $x 24 30.05 $o/D1N $o/CMS]
  set x [snake $x 6 30.59 $o/VBP $o/G7N]
  set x [short_res $x $o/D1N $o/ZN 1]
  set x [expr {$x + 1.0}]

  # capacitors in the same mirrored order, bias decoupling in the middle
  set x [mim [expr {$x + 4.0}] 7 $o/TAP $o/BAP]
  set x [mim [expr {$x + 4.0}] 7 $o/TBP $o/BBP]
  set x [mim [expr {$x + 5.5}] 10 OUTP CMC]
  set x [mim [expr {$x + 9.0}] 17 OUTP $o/ZP]
  set x [mim [expr {$x + 10.5}] 20 $o/D1P $o/G7P]
  set x [mim [expr {$x + 6.0}] 10 $o/VB VSS]
  set x [mim [expr {$x + 10.5}] 20 $o/D1N $o/G7N 1]
  set x [mim [expr {$x + 9.0}] 17 OUTN $o/ZN 1]
  set x [mim [expr {$x + 5.5}] 10 OUTN CMC 1]
  set x [mim [expr {$x + 4.0}] 7 $o/TBN $o/BBN 1]
  set x [mim [expr {$x + 4.0}] 7 $o/TAN $o/BAN 1]
  return $x
}

# jumpers for the OTA nets that have both gates and drains, mirrored about
# CMC and fenced by VSS, so that each P jumper has the same neighbours as its
# N partner
proc ota_links {x} {
  foreach net {IBIAS xota/VB xota/VBP VSS xota/ZP xota/G7P xota/D1P CMC
      xota/D1N xota/G7N xota/ZN VSS} {
    set x [expr {[jumper lo $net $x] + 1.0}]
  }
  return $x
}

set xa [path_row xpa 0.0 P1A P1S P1X P1AS P1AX P2 P2A DAP DAN RSTA 0]
set xcap [ota_passives [expr {$xa + 1.0}]]
set xota [ota [expr {$xa + 1.0}]]
set xlinks [ota_links [expr {$xcap + 1.0}]]
set xo [expr {max($xota, $xlinks + 1.0) + 2.0}]
set xb [path_row xpb $xo P2A P2S P2X P2AS P2AX P1 P1A DBP DBN RSTB 1]
puts "res1 x: path A to $xa, passives to $xcap, OTA to $xota, jumpers to $xlinks, path B $xo to $xb"

set ax0 [expr {($xa + $xo) / 2.0 - 5.5 * $colpitch - 1.3}]
puts "res1 x: array from [expr {$ax0 - 6.0}]"
set ay0 [expr {[track_y up S:5] + 9.2}]
cap_array
jumper lo VSS -1.0
jumper lo VDDA -2.0
jumper lo VSS [expr {$xb + 1.0}]
jumper lo VDDA [expr {$xb + 2.0}]

shields -3.0 [expr {$xb + 3.0}]
draw_tracks

# Magic's rules on the finished cell; the cell is written either way, and
# the run fails on any error
select top cell
drc on
drc check
drc catchup
units microns
set errors 0
foreach {why boxes} [drc listall why] {
  puts "DRC $why: [llength $boxes] at [lrange [lindex $boxes 0] 0 1]"
  incr errors [llength $boxes]
}
writeall force
gds write res1
if {$errors > 0} {
  puts "res1: $errors DRC errors"
  exit 1
}
quit -noprompt
