# res1: OTA1 with its CMFB, both capacitor paths and their switches.
#
# Floorplan: one device row, path A's switches on the left, OTA1 in the
# middle and path B's switches mirrored on the right.  Each path has its own
# common-centroid capacitor bank above the OTA, bank A left of the cell's
# axis and bank B its mirror image right of it, with a grounded dummy column
# on the axis between them.  Top plates (met4) come straight down from the
# banks to their tracks next to the inner (virtual-ground) switches; the
# sampling phases that both paths use are drawn symmetric about the axis and
# labelled there.
drc off
snap internal

# start from an empty cell: load would read the last run's res1.mag
file delete -force res1.mag
load res1

# ---------------------------------------------------------------------------
# Device sizes, one entry a schematic device (build/sch/*.spice).  A size
# change is an edit here: placement follows the generators' sizes.
#   MOS: {w l nf}, total width w in um split over nf fingers
#   MIM: {w l}
#   resistor: {l nx}, body length l in um drawn as a serpentine of nx legs
# ---------------------------------------------------------------------------
array set size {
  ota.MB1   {4 1 1}      ota.MB2   {4 1 1}      ota.MT    {48 1 8}
  ota.MNB   {5 0.5 1}    ota.MIP   {48 1.5 8}   ota.MIN   {48 1.5 8}
  ota.MLP   {40 1 8}     ota.MLN   {40 1 8}
  ota.M6AP  {40 1 8}     ota.M6AN  {40 1 8}
  ota.M6BP  {75 0.5 15}  ota.M6BN  {75 0.5 15}
  ota.M7P   {80 0.5 16}  ota.M7N   {80 0.5 16}
  ota.MNMP  {20 1 4}     ota.MNMN  {20 1 4}
  ota.MPDP  {10 0.5 2}   ota.MPDN  {10 0.5 2}
  ota.CMFBN {1 0.15 1}   ota.CMFBP {2 0.15 1}
  ota.CVB   {10 10}      ota.CCP   {17 17}      ota.CCN   {17 17}
  ota.CSP   {10 10}      ota.CSN   {10 10}      ota.CR    {7 7}
  ota.RLP   {720 24}     ota.RLN   {720 24}
  ota.RZP   {1.4 1}      ota.RZN   {1.4 1}
  bootsw.MS  {8 0.15 2}  bootsw.MA  {2 0.15 1}  bootsw.MD  {3 0.15 1}
  bootsw.MT  {1 0.15 1}  bootsw.MK  {1 0.15 1}  bootsw.MIN {1 0.15 1}
  bootsw.MC  {2 0.15 1}  bootsw.MP  {4 0.15 1}  bootsw.MU  {1 0.15 1}
  bootsw.MIP {2 0.15 1}  bootsw.CB  {12 12}
  nswitch.MN {4 0.15 1}
  pswitch.MP {30 0.15 3} pswitch.MIP {4 0.15 1} pswitch.MIN {2 0.15 1}
}
# capacitor-bank unit side (xschem/res1_path.sch's mimbank W = L)
set unit 7.6

proc sz {key} {
  global size
  return $size($key)
}
# per-finger width of a MOS entry
proc fw {key} {
  lassign [sz $key] w l nf
  return [expr {double($w) / $nf}]
}

# geometry in um
set pitch 0.8
set rowy 0.0
set up0 10.0
set lo0 -10.0
set mid0 -0.8

# channel tracks, one net a track, nearest the device row first.  The two
# nets of a pair sit on adjacent tracks between VSS shields (S:), so that
# every stub, jumper and riser that crosses one of them crosses the other.
# Path nets share a track between the paths (P:, C:), because path A's span
# lies left of the axis and path B's right of it; so do the per-path phases
# and the decision lines (K:).  Empty slots (E:) keep the shields a track
# away from the virtual grounds and outputs.
set upper {
  L:GATE L:SEL L:BOT L:TOP L:ENB VSS VDDA
  xota/TAIL xota/VB IBIAS CMC VCM VCMI S:1
  xota/TAP xota/TAN S:10 xota/BAP xota/BAN S:11 xota/TBP xota/TBN S:12
  xota/BBP xota/BBN S:13 xota/ZP xota/ZN S:14 xota/G7P xota/G7N S:15
  xota/D1P xota/D1N S:2
  VREFP VREFN S:16 INP INN S:17 E:1 OUTP OUTN E:2 S:18 E:3 VGP VGN E:4 S:3
  P:TOPP P:TOPN S:21 P:CIPL P:CINL S:22 P:BOTP P:BOTN S:24 P:CIPR P:CINR S:5
}
set middle {xota/D1P xota/TAIL xota/D1N}
set lower {
  L:GATE L:SEL L:ENB VSS VDDA xota/TAIL IBIAS xota/VB xota/CMS CMC S:6
  xota/ZN xota/ZP S:25 xota/G7N xota/G7P S:26 xota/D1N xota/D1P S:27
  E:5 VGN VGP E:6 S:7
  P1 P1B P2 P2B P1A P2A S:8
  K:PDS K:PDX K:PDAS K:PDAX S:9 K:RST K:DP K:DN
}

# per-path nets that share one track: path A's lies left of the axis, B's right
array set shared_key {
  P1S K:PDS P2S K:PDS P1X K:PDX P2X K:PDX P1AS K:PDAS P2AS K:PDAS
  P1AX K:PDAX P2AX K:PDAX RSTA K:RST RSTB K:RST DAP K:DP DBP K:DP DAN K:DN DBN K:DN
}
# phases that both paths use: drawn symmetric about the axis and labelled on it
set axis_nets {P1 P1B P2 P2B P1A P2A}

proc track_key {net} {
  global shared_key
  if {[string match */*/* $net]} {return "L:[lindex [split $net /] end]"}
  if {[regexp {^xp[ab]/(.*)$} $net -> n]} {return "P:$n"}
  if {[info exists shared_key($net)]} {return $shared_key($net)}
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
      TAP TAN BAP BAN TBP TBN BBP BBN TOPP TOPN BOTP BOTN CIPL CINL CIPR CINR
      INP INN VREFP VREFN} {
    foreach {from to} [list $a $b $b $a] {
      if {[regsub "(^|/)${from}\$" $net "\\1$to" other]} {return $other}
    }
  }
  return ""
}

# each pair's two tracks are drawn over the same span, so that both sides
# carry the same length of wire
proc draw_tracks {} {
  global taps axis axis_nets
  foreach key [array names taps] {
    set xs [lsort -real $taps($key)]
    set span($key) [list [lindex $xs 0] [lindex $xs end]]
  }
  # the phases that both paths use reach equally far either side of the axis
  set reach 0.0
  foreach net $axis_nets {
    if {![info exists span(lo,$net)]} continue
    lassign $span(lo,$net) x0 x1
    set reach [expr {max($reach, $axis - $x0, $x1 - $axis)}]
  }
  foreach net $axis_nets {
    if {[info exists span(lo,$net)]} {
      set span(lo,$net) [list [expr {$axis - $reach}] [expr {$axis + $reach}]]
    }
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
    set xl $x0
    if {[lsearch -exact $axis_nets $net] >= 0} {set xl [expr {$axis - 0.15}]}
    box values [snapum $xl]um [snapum [expr {$y-0.15}]]um [snapum [expr {$xl+0.3}]]um [snapum [expr {$y+0.15}]]um
    # Magic refuses "/" in a label, so inner nets take the flat extracted form (xpa_CIPL)
    label [string map {/ _} $net] center metal2
  }
}

# met1 stub from y0 to a track, with its via; the x of every stub that
# reaches the lower channel from the device row is kept
set row_stubs {}
proc stub {channel net x y0} {
  global row_stubs rowy
  set y [track_y $channel $net]
  if {$channel eq "lo" && $y0 >= $rowy - 20.0} {lappend row_stubs $x}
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
  lassign [sz bootsw.CB] w l
  place sky130_fd_pr__cap_mim_m3_1 $x $capy w $w l $l
  set ytop [expr {$capy + $l / 2.0 + 0.2}]
  set xt [expr {$x - $w / 2.0 + 2.0}]
  set xb [expr {$x + $w / 2.0 - 3.0}]
  plate_risers $xt $xb [expr {$ytop - 1.2}] $ytop $top $bot
}

# the fingers of a table entry as single-finger devices, drain and source
# alternating so that neighbours share a net; returns the next free x
proc fingers {kind key x d g s {body VSS} {channel lo}} {
  lassign [sz $key] w l nf
  set wf [expr {double($w) / $nf}]
  set type [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8"}]
  if {$key eq "bootsw.MS"} {set type nfet_01v8_lvt}
  for {set k 0} {$k < $nf} {incr k} {
    set dd [expr {$k % 2 ? $s : $d}]
    set ss [expr {$k % 2 ? $d : $s}]
    if {$kind eq "n"} {
      set x [nmos $type $wf $l $x $dd $g $ss]
    } else {
      set x [pmos $type $wf $l $x $dd $g $ss $body $channel]
    }
  }
  return $x
}

# bootstrapped switch A-B, enabled by EN; returns the next free x
proc bootsw {inst x a b en} {
  set gate $inst/GATE
  set top $inst/TOP
  set bot $inst/BOT
  set sel $inst/SEL
  set enb $inst/ENB
  set x0 $x

  # main switch, its fingers as parallel devices
  set x [fingers n bootsw.MS $x $a $gate $b]
  jumper lo $gate [expr {$x - 0.4}]
  set x [fingers n bootsw.MA $x $a $gate $bot]
  set x [fingers n bootsw.MD $x $bot $enb VSS]
  jumper lo $enb [expr {$x - 0.4}]
  set x [fingers n bootsw.MT $x $sel $en $bot]
  set x [fingers n bootsw.MK $x $gate $sel $bot]
  jumper lo $sel [expr {$x - 0.4}]
  set x [fingers n bootsw.MIN $x $enb $en VSS]

  # pmos in the boosted well
  set x [expr {$x + 0.8}]
  set w0 $x
  set x [fingers p bootsw.MC $x $top $gate VDDA $top up]
  set x [fingers p bootsw.MP $x $gate $sel $top $top up]
  nwell_box [expr {$w0 - 0.6}] [expr {$x - 0.2}] [expr {max([fw bootsw.MC], [fw bootsw.MP])}]
  set x [expr {$x + 2.2}]

  # pmos on VDDA
  set w0 $x
  set x [fingers p bootsw.MU $x $sel $en VDDA VDDA lo]
  set x [fingers p bootsw.MIP $x $enb $en VDDA VDDA lo]
  nwell_box [expr {$w0 - 0.6}] [expr {$x - 0.2}] [expr {max([fw bootsw.MU], [fw bootsw.MIP])}]
  # the bootstrap capacitor below, centred on the switch, which must be at
  # least as wide as the capacitor
  set wc [expr {[lindex [sz bootsw.CB] 0] + 2.0}]
  if {$x - $x0 < $wc} {set x [expr {$x0 + $wc}]}
  bootcap [expr {($x0 + $x) / 2.0}] $top $bot
  return [expr {$x + 0.8}]
}

proc nswitch {inst x a b en} {
  return [fingers n nswitch.MN $x $a $en $b]
}

proc pswitch {inst x a b en} {
  set enb $inst/ENB
  set w0 [expr {$x + 0.6}]
  set x [expr {$x + 1.2}]
  set x [fingers p pswitch.MP $x $b $enb $a VDDA lo]
  set x [fingers p pswitch.MIP $x $enb $en VDDA VDDA lo]
  nwell_box $w0 [expr {$x - 0.2}] [expr {max([fw pswitch.MP], [fw pswitch.MIP])}]
  set x [expr {$x + 0.6}]
  jumper lo $enb $x
  set x [expr {$x + 0.6}]
  return [fingers n pswitch.MIN $x $enb $en VSS]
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


# ---------------------------------------------------------------------------
# Capacitor banks.  Each path's bank is five unit columns by ten rows:
#   c0  rows 1-5 Ci P, rows 6-10 Ci N      c3  rows 1-5 Ci N, rows 6-10 Ci P
#   c1  rows 1-5 Ci N, rows 6-10 Ci P      c4  rows 1-5 Ci P, rows 6-10 Ci N
#   c2  Cs P in rows 1 4 5 8 9, Cs N in rows 2 3 6 7 10
# so that Ci P and Ci N share the bank's centroid exactly and Cs P and Cs N
# lie 0.1 row pitch either side of it (five units can't do better).  Every
# unit has its own top-plate stub (met4) and bottom-plate stub (met3) to its
# capacitor's lines in the gaps beside its column; the lines run down into
# the upper channel.  A dummy ring surrounds the banks, and a dummy column on
# the cell's axis separates bank A (columns 1-5) from bank B (columns 7-11,
# the mirror image).  All dummies are shorted and tied to VSS.
# ---------------------------------------------------------------------------

# unit geometry from the generator: met3 plate +-e by +-(unit/2 + 0.2), the
# top contact on the unit's left (unflipped) side, the bottom plate's met4
# strip on its right
proc unit_geometry {} {
  global unit e colpitch rowpitch csgap
  set e [expr {$unit / 2.0 + 0.93}]
  set colpitch [expr {2 * $e + 2.54}]
  set rowpitch [expr {$unit + 1.8}]
  # the gaps either side of the Cs column hold one line more
  set csgap 1.0
}

proc col_x {k} {
  global ax0 colpitch csgap
  set d [expr {abs($k - 6)}]
  # columns 3 and 9 are the Cs columns
  set extra [expr {($d <= 2 ? 0.0 : $csgap) + ($d <= 3 ? 0.0 : $csgap)}]
  set sign [expr {$k < 6 ? -1.0 : 1.0}]
  return [expr {$ax0 + $sign * ($d * $colpitch + $extra)}]
}
# +1 on path A's side (top contact left), -1 on path B's mirrored side
proc col_side {k} {expr {$k > 6 ? -1.0 : 1.0}}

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

proc row_y {r} {
  global ay0 rowpitch
  return [expr {$ay0 + $r * $rowpitch}]
}

# a dummy unit has its plates shorted
proc dummy_unit {k r} {
  global e
  set cx [col_x $k]
  set s [col_side $k]
  set cy [row_y $r]
  cap_unit $cx $cy [expr {-$s}]
  hrect m4 [expr {$cx + $s * ($e - 2.13)}] [expr {$cy-1.0}] [expr {$cx + $s * ($e - 0.23)}] [expr {$cy+1.0}]
}

# a capacitor's top line (met4) and bottom line (met3) from the bank down to
# their upper-channel tracks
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

# Ci half column: units in rows r0..r1 of column k, the upper half's lines
# (far) further out so that they pass the lower half
proc ci_half {k r0 r1 top bot far} {
  global e
  set cx [col_x $k]
  set s [col_side $k]
  set xt [expr {$cx - $s * ($e + ($far ? 0.97 : 0.27))}]
  set xb [expr {$cx + $s * ($e + ($far ? 1.25 : 0.55))}]
  for {set r $r0} {$r <= $r1} {incr r} {
    set cy [row_y $r]
    cap_unit $cx $cy [expr {-$s}]
    hrect m4 [expr {$xt - $s * 0.15}] [expr {$cy-0.3}] [expr {$cx - $s * ($e - 0.93)}] [expr {$cy+0.3}]
    hrect m3 [expr {$cx + $s * ($e - 0.23)}] [expr {$cy-0.3}] [expr {$xb + $s * 0.15}] [expr {$cy+0.3}]
  }
  bank_lines $top $bot $xt $xb [expr {[row_y $r1] + 0.3}]
}

# Cs column: P units as drawn (top contact towards the bank's outer side), N
# units turned over, so that P's top line and N's bottom line share one gap
# and N's top line and P's bottom line the other, every stub the same length
proc cs_column {k prows nrows p} {
  global e
  set cx [col_x $k]
  set s [col_side $k]
  set xl [expr {$cx - $s * ($e + 0.6)}]
  set xr [expr {$cx + $s * ($e + 0.6)}]
  set bl [expr {$cx - $s * ($e + 1.45)}]
  set br [expr {$cx + $s * ($e + 1.45)}]
  foreach r $prows {
    set cy [row_y $r]
    cap_unit $cx $cy [expr {-$s}]
    hrect m4 [expr {$xl - $s * 0.15}] [expr {$cy-0.3}] [expr {$cx - $s * ($e - 0.93)}] [expr {$cy+0.3}]
    hrect m3 [expr {$cx + $s * ($e - 0.23)}] [expr {$cy-0.3}] [expr {$br + $s * 0.15}] [expr {$cy+0.3}]
  }
  foreach r $nrows {
    set cy [row_y $r]
    cap_unit $cx $cy $s
    hrect m4 [expr {$xr + $s * 0.15}] [expr {$cy-0.3}] [expr {$cx + $s * ($e - 0.93)}] [expr {$cy+0.3}]
    hrect m3 [expr {$cx - $s * ($e - 0.23)}] [expr {$cy-0.3}] [expr {$bl - $s * 0.15}] [expr {$cy+0.3}]
  }
  set ytop [expr {[row_y 10] + 0.3}]
  bank_lines $p/TOPP $p/BOTP $xl $br $ytop
  bank_lines $p/TOPN $p/BOTN $xr $bl $ytop
}

# one path's bank; kc lists the columns of c0..c4
proc bank {p kc} {
  lassign $kc k0 k1 k2 k3 k4
  foreach {k lo hi} [list $k0 P N $k1 N P $k3 N P $k4 P N] {
    ci_half $k 1 5 $p/CI${lo}L $p/CI${lo}R 0
    ci_half $k 6 10 $p/CI${hi}L $p/CI${hi}R 1
  }
  cs_column $k2 {1 4 5 8 9} {2 3 6 7 10} $p
}

proc cap_array {} {
  global e rowpitch unit axis
  # dummy ring and the axis column
  for {set k 0} {$k <= 12} {incr k} {
    foreach r {0 11} {dummy_unit $k $r}
  }
  for {set r 1} {$r <= 10} {incr r} {
    foreach k {0 6 12} {dummy_unit $k $r}
  }
  set h [expr {$unit / 2.0 + 0.2}]
  # side columns joined on their outer edge, the axis column filled, the top row banded
  foreach k {0 12} {
    set cx [col_x $k]
    set s [col_side $k]
    hrect m3 [expr {$cx - $s * $e}] [expr {[row_y 0] - $h}] [expr {$cx - $s * ($e - 1.7)}] [expr {[row_y 11] + $h}]
  }
  set cx [col_x 6]
  rect m3 [expr {$cx - $e}] [expr {[row_y 0] - $h}] [expr {$cx + $e}] [expr {[row_y 11] + $h}]
  rect m3 [expr {[col_x 0] - $e}] [expr {[row_y 11] - $h + 1.0}] [expr {[col_x 12] + $e}] [expr {[row_y 11] - $h + 3.0}]
  # bottom-row dummies drop onto a met2 bar, which the bank lines cross
  set ybar [expr {[row_y 0] - $h - 2.0}]
  for {set k 0} {$k <= 12} {incr k} {
    set cx [col_x $k]
    rect m3 [expr {$cx-0.15}] [expr {$ybar-0.2}] [expr {$cx+0.15}] [expr {[row_y 0] - $h + 0.1}]
    via2 $cx $ybar
  }
  rect m2 [expr {[col_x 0] - 0.2}] [expr {$ybar-0.15}] [expr {[col_x 12] + 0.2}] [expr {$ybar+0.15}]
  # and the bar reaches the outermost VSS shield on the axis
  set ys [track_y up S:5]
  rect m3 [expr {$axis-0.15}] $ys [expr {$axis+0.15}] $ybar
  via2 $axis $ys

  bank xpa {1 2 3 4 5}
  bank xpb {11 10 9 8 7}
}

# ---------------------------------------------------------------------------
# OTA1
# ---------------------------------------------------------------------------

# MIM from its generator at the left edge x, plates brought up to the upper
# channel on met3; flip mirrors it left to right for the N side
proc mim {x key top bot {flip 0}} {
  global capy risers
  lassign [sz $key] w l
  set x [expr {$x + $w / 2.0 + 0.5}]
  set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
  box values 0 0 0 0
  getcell $cell [expr {$flip ? "h" : "0"}] child 0 0 parent [snapum $x]um [snapum $capy]um
  set half [expr {$w / 2.0}]
  set sign [expr {$flip ? -1.0 : 1.0}]
  set ytop [expr {$capy + $l / 2.0 + 0.2}]
  set xt [expr {$x - $sign * 2.0}]
  set xb [expr {$x + $sign * ($half - 2.5)}]
  plate_risers $xt $xb [expr {$ytop - 1.2}] $ytop $top $bot
  return [expr {$x + $half + 3.5}]
}

# li terminal of a resistor to a met1 stub up into the lower channel
proc res_end {x y net} {
  box values [snapum [expr {$x-0.085}]]um [snapum [expr {$y-0.5}]]um [snapum [expr {$x+0.085}]]um [snapum [expr {$y+0.5}]]um
  paint mcon
  rect m1 [expr {$x-0.13}] [expr {$y-0.56}] [expr {$x+0.13}] [expr {$y+0.56}]
  stub lo $net $x $y
}

# serpentine from the generator, both ends at its bottom; each leg is the
# length over the legs plus 0.05 um, which made the extracted length equal
# the schematic's
proc snake {x key a b} {
  global capy
  lassign [sz $key] len nx
  set seg [expr {double($len) / $nx + 0.05}]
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
proc short_res {x key a b {flip 0}} {
  global capy
  lassign [sz $key] len nx
  set ry [expr {$capy + 6.2 - 3.0}]
  set cx [expr {$x + 1.6}]
  set side [expr {$flip ? -1.0 : 1.0}]
  place sky130_fd_pr__res_high_po_0p35 $cx $ry l $len guard 0
  set hl [expr {$len / 2.0}]
  stub lo $a $cx [expr {$ry + $hl + 1.0}]
  set xj [expr {$cx + $side * 1.17}]
  rect m1 [expr {min($cx, $xj) - 0.13}] [expr {$ry-$hl-2.05}] [expr {max($cx, $xj) + 0.13}] [expr {$ry-$hl-1.7}]
  rect m1 [expr {$xj-0.13}] [expr {$ry-$hl-2.05}] [expr {$xj+0.13}] [expr {$ry+0.0}]
  stub lo $b $xj [expr {$ry - 0.2}]
  return [expr {$x + 3.2}]
}

# multi-finger transistors in a row, each with its tap; entries {key d g s}
proc mosrow {x kind body channel devices} {
  foreach dev $devices {
    lassign $dev key d g s
    lassign [sz $key] w l nf
    set type [expr {$kind eq "p" ? "nfet_01v8_lvt" : "pfet_01v8"}]
    if {$key eq "ota.CMFBN"} {set type nfet_01v8}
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
  lassign [sz ota.MIP] wt l nft
  set nf [expr {$nft / 2}]
  set w [expr {double($wt) / $nft}]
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
  lassign [sz ota.MIP] wt l nft
  set nf [expr {$nft / 2}]
  set w [expr {double($wt) / $nft}]
  set p [expr {$l + 0.29}]
  set hw [expr {$nf * $p / 2.0 + 0.145}]
  set yl [expr {-($w / 2.0 + 2.2)}]
  set yu [expr {$w / 2.0 + 2.2}]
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
  rect nwell $x0 [expr {$yl - $w / 2.0 - 0.6}] $x1 [expr {$yu + $w / 2.0 + 0.6}]

  # risers ordered so that none crosses another middle track
  set x [jumper mid xota/D1N [expr {$x1 + 0.8}]]
  set x [jumper mid xota/TAIL [expr {$x + 1.0}]]
  set x [jumper mid xota/D1P [expr {$x + 1.0}]]
  set x [jumper lo xota/TAIL [expr {$x + 1.0}]]
  return [expr {$x + 0.8}]
}

proc ota {x} {
  set o xota

  # second-stage and first-stage sinks, the pull-up mirrors and the bias sink
  set x [mosrow $x p VSS lo [list \
      [list ota.MNB $o/VB $o/VB VSS] \
      [list ota.MNMP $o/G7P $o/D1N VSS] \
      [list ota.MNMN $o/G7N $o/D1P VSS] \
      [list ota.MLP $o/D1P $o/CMS VSS] \
      [list ota.MLN $o/D1N $o/CMS VSS] \
      [list ota.M6AP OUTP $o/D1P VSS] \
      [list ota.M6AN OUTN $o/D1N VSS] \
      [list ota.M6BP OUTP CMC VSS] \
      [list ota.M6BN OUTN CMC VSS]]]
  set x [expr {$x + 1.0}]

  # bias mirror, tail, the pull-up diodes and the class-AB output pmos in one VDDA well
  set w0 $x
  set x [mosrow [expr {$x + 0.6}] n VDDA lo [list \
      [list ota.MB1 IBIAS IBIAS VDDA] \
      [list ota.MB2 $o/VB IBIAS VDDA] \
      [list ota.MT $o/TAIL IBIAS VDDA] \
      [list ota.MPDP $o/G7P $o/G7P VDDA] \
      [list ota.MPDN $o/G7N $o/G7N VDDA] \
      [list ota.M7P OUTP $o/G7P VDDA] \
      [list ota.M7N OUTN $o/G7N VDDA]]]
  set wmax 0.0
  foreach k {MB1 MB2 MT MPDP M7P} {set wmax [expr {max($wmax, [fw ota.$k])}]}
  nwell_box $w0 [expr {$x - 0.2}] $wmax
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
    lappend nsw [list ota.CMFBN $t $on $out] [list ota.CMFBN $t $off VCM] \
        [list ota.CMFBN $b $on CMC] [list ota.CMFBN $b $off $o/VB]
    lappend psw [list ota.CMFBP $out $onb $t] [list ota.CMFBP VCM $offb $t] \
        [list ota.CMFBP CMC $onb $b] [list ota.CMFBP $o/VB $offb $b]
  }
  set x [mosrow $x p VSS lo $nsw]
  set x [expr {$x + 1.0}]
  set w0 $x
  set x [mosrow [expr {$x + 0.6}] n VDDA lo $psw]
  nwell_box $w0 [expr {$x - 0.2}] [fw ota.CMFBP]
  return [expr {$x + 1.0}]
}

# x of the resistor ends that ota_passives draws from x, to keep them
# clear of the device row's gate stubs
proc passive_ends {x} {
  set ends {}
  foreach {kind key flip} {short ota.RZP 0 snake ota.RLP 0 snake ota.RLN 0 short ota.RZN 1} {
    if {$flip} {set x [expr {$x + 1.5}]}
    if {$kind eq "short"} {
      set cx [expr {$x + 1.6}]
      lappend ends $cx [expr {$cx + ($flip ? -1.17 : 1.17)}]
      set x [expr {$x + 3.2}]
    } else {
      lassign [sz $key] len nx
      set half [expr {($nx - 1) * 0.415}]
      lappend ends [expr {$x + 0.5}] [expr {$x + 2 * $half + 0.5}]
      set x [expr {$x + 2 * $half + 3.0}]
    }
  }
  set x [expr {$x + 1.0}]
  set ups {}
  foreach {key flip} {ota.CR 0 ota.CR 0 ota.CSP 0 ota.CCP 0 ota.CVB 0 ota.CCN 1 ota.CSN 1 ota.CR 1 ota.CR 1} {
    lassign [sz $key] w l
    set c [expr {$x + $w / 2.0 + 0.5}]
    set sign [expr {$flip ? -1.0 : 1.0}]
    lappend ups [expr {$c - $sign * 2.0}] [expr {$c + $sign * ($w / 2.0 - 2.5)}]
    set x [expr {$c + $w / 2.0 + 3.5}]
  }
  return [list $ends $ups]
}

# resistors and capacitors of the OTA, below its lower channel, the P side
# mirrored onto the N side; drawn after the OTA's row, at the first start
# that keeps every resistor end 0.6 um from the row's gate stubs and every
# capacitor riser 0.8 um from the row's met3 jumpers
proc ota_passives {x} {
  global row_stubs risers
  set o xota
  for {set try 0} {$try < 200} {incr try} {
    set clear 1
    lassign [passive_ends $x] ends ups
    foreach xe $ends {
      foreach xs $row_stubs {
        if {abs($xe - $xs) < 0.6} {set clear 0}
      }
    }
    foreach xu $ups {
      foreach xr $risers {
        if {abs($xu - $xr) < 0.8} {set clear 0}
      }
    }
    if {$clear} break
    set x [expr {$x + 0.2}]
  }
  set x [short_res $x ota.RZP $o/D1P $o/ZP]
  set x [snake $x ota.RLP $o/CMS $o/D1P]
  set x [snake $x ota.RLN $o/D1N $o/CMS]
  set x [short_res [expr {$x + 1.5}] ota.RZN $o/D1N $o/ZN 1]
  set x [expr {$x + 1.0}]

  set x [mim $x ota.CR $o/TAP $o/BAP]
  set x [mim $x ota.CR $o/TBP $o/BBP]
  set x [mim $x ota.CSP OUTP CMC]
  set x [mim $x ota.CCP OUTP $o/ZP]
  set x [mim $x ota.CVB $o/VB VSS]
  set x [mim $x ota.CCN OUTN $o/ZN 1]
  set x [mim $x ota.CSN OUTN CMC 1]
  set x [mim $x ota.CR $o/TBN $o/BBN 1]
  set x [mim $x ota.CR $o/TAN $o/BAN 1]
  return $x
}

# jumpers for the OTA nets that have both gates and drains, mirrored about
# CMC and fenced by VSS, so that each P jumper has the same neighbours as its
# N partner
proc ota_links {x} {
  foreach net {IBIAS xota/VB VSS xota/ZP xota/G7P xota/D1P CMC
      xota/D1N xota/G7N xota/ZN VSS} {
    set x [expr {[jumper lo $net $x] + 1.0}]
  }
  return $x
}

# ---------------------------------------------------------------------------
# the cell
# ---------------------------------------------------------------------------
unit_geometry
set maxc 0.0
foreach k {ota.CR ota.CSP ota.CCP ota.CVB bootsw.CB} {set maxc [expr {max($maxc, [lindex [sz $k] 1])}]}
set capy [expr {$lo0 - [llength $lower] * $pitch - 2.0 - $maxc / 2.0 - 6.0}]

set xa [path_row xpa 0.0 P1A P1S P1X P1AS P1AX P2 P2A DAP DAN RSTA 0]
set xota [ota [expr {$xa + 1.0}]]
set xcap [ota_passives [expr {$xa + 1.0}]]
set xlinks [ota_links [expr {max($xcap, $xota - 20.0) + 1.0}]]
set xo [expr {max($xota, $xlinks + 1.0) + 2.0}]
set xb [path_row xpb $xo P2A P2S P2X P2AS P2AX P1 P1A DBP DBN RSTB 1]
set axis [expr {($xa + $xo) / 2.0}]
puts "res1 x: path A to $xa, passives to $xcap, OTA to $xota, jumpers to $xlinks, path B $xo to $xb, axis $axis"

set ax0 $axis
set ay0 [expr {[track_y up S:5] + $unit / 2.0 + 3.4}]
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
set bb [box values]
puts "res1 size: [expr {[lindex $bb 2] - [lindex $bb 0]}] x [expr {[lindex $bb 3] - [lindex $bb 1]}] um"
writeall force
gds write res1
if {$errors > 0} {
  puts "res1: $errors DRC errors"
  exit 1
}
quit -noprompt
