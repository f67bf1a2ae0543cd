# res1: OTA1 with its CMFB, both capacitor paths and their switches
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
  ota.MNB   {12 1 1}     ota.MIP   {64 1 8}     ota.MIN   {64 1 8}
  ota.MLP   {10 1 8}     ota.MLN   {10 1 8}
  ota.M6AP  {30 1 24}    ota.M6AN  {30 1 24}
  ota.M6BP  {50 1 5}     ota.M6BN  {50 1 5}
  ota.M7P   {120 0.75 16} ota.M7N  {120 0.75 16}
  ota.MNMP  {20 1 16}    ota.MNMN  {20 1 16}
  ota.MPDP  {60 0.75 8}  ota.MPDN  {60 0.75 8}
  ota.CMFBN {1 0.15 1}   ota.CMFBP {2 0.15 1}
  ota.CVB   {10 10}      ota.CCP   {22.5 22.5}  ota.CCN   {22.5 22.5}
  ota.CSP   {10 10}      ota.CSN   {10 10}      ota.CR    {7 7}
  ota.RLP   {50 2}       ota.RLN   {50 2}
  ota.RZP   {0.55 1}     ota.RZN   {0.55 1}
  bootsw.MS  {8 0.15 2}  bootsw.MA  {0.42 0.3 1} bootsw.MD {3 0.15 1}
  bootsw.MT  {1 0.15 1}  bootsw.MK  {8 0.15 2}  bootsw.MIN {1 0.15 1}
  bootsw.MC  {2 0.15 1}  bootsw.MP  {4 0.15 1}  bootsw.MU  {4 0.15 1}
  bootsw.MIP {0.42 0.3 1} bootsw.CB {12 12}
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

# Two device rows, each with a channel of tracks above (up) and below (lo),
# one net a track, nearest the row first.  The two nets of a pair sit on
# adjacent tracks between VSS shields (S:), so that every stub, jumper and
# riser that crosses one of them crosses the other.  Path nets share a track
# between the paths (P:, K:), because path A's span lies left of the axis and
# path B's right of it.  Empty slots (E:) keep the shields a track away from
# the virtual grounds and outputs.  Names joined by | share one track; they
# are nets whose spans never meet (the virtual grounds in the middle, the
# bootstrapped switches' own nets at the ends).
#
# Row 1, under the banks: each path's output and reset bootstrapped switches
# and its top-plate (virtual-ground) switches, and OTA1's input quad on the
# axis, so that the virtual grounds and top plates stay short.  S:28 keeps
# BOTP, which swings with the input and the decision, off CIPL: CIPL joins
# VGN in straight uses and VGP in exchanged ones, so a coupling that BOTN
# does not match becomes an error whose sign follows the exchange.
set up1 {
  OUTP E:7 OUTN E:2 S:1
  E:3|L:GATE VGP|L:SEL E:8|L:BOT VGN|L:TOP E:4|L:ENB
  VSS VDDA xota/TAIL VCM VCMI
  E:9 P:TOPN P:BOTN E:14 E:15 P:TOPP P:BOTP S:28 E:29 E:30 P:CIPL P:CIPR E:16 P:CINL P:CINR S:7
}
set mid1 {xota/D1P xota/TAIL xota/D1N}
set lo1 {
  VGN E:12 VGP E:13 L:GATE L:SEL L:ENB VSS VDDA xota/TAIL S:8
  P1A P2A S:9 K:PDS K:PDX K:PDAS K:PDAX S:10 K:RST
}
# Row 2: each path's input and reference switches, and the rest of OTA1
# with its CMFB in the middle, its resistors and capacitors below
set up2 {
  OUTN E:11 OUTP E:6 E:20 VSS VDDA S:12
  L:GATE L:SEL L:BOT L:TOP L:ENB xota/TAIL xota/VB IBIAS CMC VCM S:11
  xota/D1P xota/D1N S:13
  xota/G7P xota/G7N S:14 xota/ZP xota/ZN S:15 xota/TAP xota/TAN S:16 xota/BAP xota/BAN S:17
  xota/TBP xota/TBN S:18 xota/BBP xota/BBN S:19
  VREFP VREFN S:20 INP INN S:21 P:BOTP P:BOTN S:22
}
set lo2 {
  L:GATE L:SEL L:ENB VSS VDDA xota/TAIL IBIAS xota/VB xota/CMS CMC S:23
  xota/ZN xota/ZP S:24 xota/G7N xota/G7P S:25 xota/D1N xota/D1P S:26
  P1 P1B P2 P2B S:27 K:DP K:DN
}

# per-path nets that share one track: path A's lies left of the axis, B's right
array set shared_key {
  P1S K:PDS P2S K:PDS P1X K:PDX P2X K:PDX P1AS K:PDAS P2AS K:PDAS
  P1AX K:PDAX P2AX K:PDAX RSTA K:RST RSTB K:RST DAP K:DP DBP K:DP DAN K:DN DBN K:DN
}
# phases that both paths use: drawn symmetric about the axis and labelled on it
set axis_nets {P1 P1B P2 P2B P1A P2A}

# the current row: its device line, its channels' first tracks and names;
# "up", "lo" and "mid" name the current row's channels
array set chan {}
# Each row's devices sit this far above the middle of its channels, so that
# the stubs up to the plates, virtual grounds and outputs are short and the
# gate stubs take the length.  Row 1's input quad keeps its own place.
array set row_lift {1 6.5 2 5.5}
# Row 1's top-plate switches sit higher still, under the output tracks,
# which carry no via there, so that their stubs to the virtual grounds and
# plates are shorter again.
set nswitch_lift 5.2
proc set_row {n y} {
  global rowy chan UP LO MID up1 lo1 mid1 up2 lo2 row_stubs ROWN row_lift
  set rowy [expr {$y + $row_lift($n)}]
  set ROWN $n
  set UP up$n
  set LO lo$n
  set MID mid$n
  set chan(up$n) [list [set up$n] [expr {$y + 10.0}] 1]
  set gap 10.0
  # row 1's lower channel starts below the input quad's lower gate strips,
  # which would otherwise meet the first track's vias
  if {$n == 1} {set gap [expr {max(10.0, [fw ota.MIP] + 3.0)}]}
  set chan(lo$n) [list [set lo$n] [expr {$y - $gap}] -1]
  if {$n == 1} {set chan(mid1) [list $mid1 [expr {$y - 0.8}] 1]}
  set row_stubs {}
}
proc ch {c} {
  global UP LO MID
  switch -- $c {up {return $UP} lo {return $LO} mid {return $MID}}
  return $c
}

proc track_key {net} {
  global shared_key
  if {[string match */*/* $net]} {return "L:[lindex [split $net /] end]"}
  if {[regexp {^xp[ab]/(.*)$} $net -> n]} {return "P:$n"}
  if {[info exists shared_key($net)]} {return $shared_key($net)}
  return $net
}

proc track_y {channel net} {
  global chan pitch
  set channel [ch $channel]
  lassign $chan($channel) names y0 dir
  set key [track_key $net]
  set k 0
  foreach name $names {
    if {[lsearch -exact [split $name |] $key] >= 0} break
    incr k
  }
  if {$k == [llength $names]} {error "no $channel track for $net"}
  return [expr {$y0 + $dir * $k * $pitch}]
}
# the first and last track of a channel
proc channel_ends {channel} {
  global chan pitch
  lassign $chan($channel) names y0 dir
  return [list $y0 [expr {$y0 + $dir * ([llength $names] - 1) * $pitch}]]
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
  lappend taps([ch $channel],$net) $x
}

# VSS shields run the full width, held by a met3 spine at each end
proc shields {xl xr} {
  global chan
  set ys {}
  foreach channel {up lo} {
    foreach name [lindex $chan([ch $channel]) 0] {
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
  foreach c {lo1 lo2} {
    set reach 0.0
    foreach net $axis_nets {
      if {![info exists span($c,$net)]} continue
      lassign $span($c,$net) x0 x1
      set reach [expr {max($reach, $axis - $x0, $x1 - $axis)}]
    }
    foreach net $axis_nets {
      if {[info exists span($c,$net)]} {
        set span($c,$net) [list [expr {$axis - $reach}] [expr {$axis + $reach}]]
      }
    }
  }
  foreach key [array names span] {
    lassign [split $key ,] channel net
    lassign $span($key) x0 x1
    set other [partner $net]
    if {$other ne "" && [info exists span($channel,$other)]} {
      lassign $span($channel,$other) o0 o1
      # a pair on opposite sides of the axis keeps its sides, each track
      # taking its partner's mirror image too, when that is the shorter
      set m0 [expr {min($x0, 2 * $axis - $o1)}]
      set m1 [expr {max($x1, 2 * $axis - $o0)}]
      set u0 [expr {min($x0, $o0)}]
      set u1 [expr {max($x1, $o1)}]
      if {($x1 < $o0 || $o1 < $x0) && $m1 - $m0 < $u1 - $u0} {
        set x0 $m0
        set x1 $m1
      } else {
        set x0 $u0
        set x1 $u1
      }
    }
    set y [track_y $channel $net]
    set x0 [expr {$x0 - 0.2}]
    # the outputs, virtual grounds and capacitor plates run at met2's minimum width to keep
    # within their wiring budget
    set narrow [regexp {^(OUTP|OUTN|VGP|VGN)$|/(TOP|CI)[PN][LR]?$} $net]
    set hw [expr {$narrow ? 0.07 : 0.15}]
    rect m2 $x0 [expr {$y-$hw}] [expr {$x1+0.2}] [expr {$y+$hw}]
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
# met3 verticals by row: a row's list holds what rises through it
array set risers {1 {} 2 {}}
proc row_risers {} {
  global risers ROWN
  return $risers($ROWN)
}
proc add_riser {args} {
  global risers ROWN
  foreach x $args {lappend risers($ROWN) $x}
}
proc jumper {from net x} {
  set clear 0
  while {!$clear} {
    set clear 1
    foreach r [row_risers] {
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
  add_riser $x
  return $x
}

# x ranges that a met3 link between the rows must not cross (the row-1
# bootstrap capacitors)
set blocked {}
proc clear_x {x {dir 1}} {
  global risers blocked
  set clear 0
  while {!$clear} {
    set clear 1
    foreach r [concat $risers(1) $risers(2)] {
      if {abs($x - $r) < 0.8} {set x [expr {$x + $dir * 0.4}]; set clear 0; break}
    }
    foreach b $blocked {
      lassign $b b0 b1
      if {$x > $b0 - 0.5 && $x < $b1 + 0.5} {
        set x [expr {$dir > 0 ? $b1 + 0.6 : $b0 - 0.6}]
        set clear 0
      }
    }
  }
  return $x
}

# met3 link between a track of one channel and a track of another, at the
# first clear x from x in direction dir
proc vlink {ca na cb nb x {dir 1}} {
  global risers
  set x [clear_x $x $dir]
  set ya [track_y $ca $na]
  set yb [track_y $cb $nb]
  rect m3 [expr {$x-0.15}] [expr {min($ya, $yb)}] [expr {$x+0.15}] [expr {max($ya, $yb)}]
  via2 $x $ya
  via2 $x $yb
  note $ca $na $x
  note $cb $nb $x
  lappend risers(1) $x
  lappend risers(2) $x
  return $x
}

# kit device from its generator, origin at (x, y)
proc place {type x y args} {
  set cell [magic::gencell_makecell sky130::$type {*}$args]
  box values 0 0 0 0
  getcell $cell child 0 0 parent [snapum $x]um [snapum $y]um
}

# one transistor at x; drains and sources go up, gates down
proc mos {type w l nf x d g s {jog 0}} {
  global rowy
  set p [expr {$l + 0.29}]
  set hw [expr {$nf * $p / 2.0 + 0.145}]
  set cx [expr {$x + $hw}]
  place sky130_fd_pr__$type $cx $rowy w $w l $l nf $nf guard 0 topc 0 botc 1
  # the outputs' drain fingers are joined by a met2 strap just above the
  # device and rise to their track once, past the device's end, so that they
  # don't run beside the source stubs
  set strap [expr {$nf >= 2 && [lsearch -exact {OUTP OUTN} $d] >= 0}]
  # On wide fingers the strap runs across the fingers, 1.2 um below the
  # channel's first track (OUTN), to keep OUTP's straps off that track.
  set ys [expr {min($rowy + $w / 2.0 + 0.7, [lindex [channel_ends [ch up]] 0] - 1.2)}]
  set xs {}
  for {set i 0} {$i <= $nf} {incr i} {
    set sx [expr {$cx + ($i - $nf / 2.0) * $p}]
    if {$strap && $i % 2 == 0} {
      rect m1 [expr {$sx-0.13}] $rowy [expr {$sx+0.13}] $ys
      via1 $sx $ys
      lappend xs $sx
    } elseif {$jog && $nf == 1 && $i == 1} {
      # the right stub steps 0.9 um aside above the device, away from the
      # left one; a narrow device's contact pads reach past its width
      set yj [expr {$rowy + max($w / 2.0, 0.4) + 0.6}]
      set xj [expr {$sx + 0.9}]
      rect m1 [expr {$sx-0.13}] $rowy [expr {$sx+0.13}] [expr {$yj+0.13}]
      rect m1 [expr {$sx-0.13}] [expr {$yj-0.13}] [expr {$xj+0.13}] [expr {$yj+0.13}]
      stub up $s $xj $yj
    } else {
      stub up [expr {$i % 2 ? $s : $d}] $sx $rowy
    }
  }
  if {$strap} {
    set xr [expr {$x + 2 * $hw + 0.6}]
    rect m2 [expr {[lindex $xs 0] - 0.18}] [expr {$ys-0.15}] [expr {$xr + 0.18}] [expr {$ys+0.15}]
    via1 $xr $ys
    stub up $d $xr $ys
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
proc nmos {type w l x d g s {jog 0}} {
  set x [mos $type $w $l 1 $x $d $g $s $jog]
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
  add_riser $xt $xb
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
proc fingers {kind key x d g s {body VSS} {channel lo} {jog 0}} {
  lassign [sz $key] w l nf
  set wf [expr {double($w) / $nf}]
  set type [expr {$kind eq "n" ? "nfet_01v8" : "pfet_01v8"}]
  if {$key eq "bootsw.MS"} {set type nfet_01v8_lvt}
  for {set k 0} {$k < $nf} {incr k} {
    set dd [expr {$k % 2 ? $s : $d}]
    set ss [expr {$k % 2 ? $d : $s}]
    if {$kind eq "n"} {
      set x [nmos $type $wf $l $x $dd $g $ss [expr {$jog && $k % 2 == 0}]]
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
  # the switched terminal A (an output, VCM or the input) keeps its stubs
  # apart from B's and BOT's, which step aside over the taps
  set x [fingers n bootsw.MS $x $a $gate $b VSS lo 1]
  jumper lo $gate [expr {$x - 0.4}]
  set x [fingers n bootsw.MA $x $a $gate $bot VSS lo 1]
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
  set xc [expr {($x0 + $x) / 2.0}]
  bootcap $xc $top $bot
  global blocked
  set hc [expr {[lindex [sz bootsw.CB] 0] / 2.0 + 2.5}]
  lappend blocked [list [expr {$xc - $hc}] [expr {$xc + $hc}]]
  return [expr {$x + 0.8}]
}

# the switch's B stub jogs 0.8 um aside above the device, so that its two
# stubs, which carry a virtual ground or a top plate, don't run side by side
proc nswitch {inst x a b en} {
  global rowy ROWN nswitch_lift
  set y [expr {$rowy + ($ROWN == 1 ? $nswitch_lift : 0.0)}]
  lassign [sz nswitch.MN] w l nf
  if {$nf != 1} {return [fingers n nswitch.MN $x $a $en $b]}
  set p [expr {$l + 0.29}]
  set hw [expr {$p / 2.0 + 0.145}]
  set cx [expr {$x + $hw}]
  place sky130_fd_pr__nfet_01v8 $cx $y w $w l $l nf 1 guard 0 topc 0 botc 1
  set xa [expr {$cx - $p / 2.0}]
  set xb [expr {$cx + $p / 2.0}]
  stub up $a $xa $y
  set yj [expr {$y + $w / 2.0 + 0.6}]
  set xj [expr {$xb + 0.9}]
  rect m1 [expr {$xb-0.13}] $y [expr {$xb+0.13}] [expr {$yj+0.13}]
  rect m1 [expr {$xb-0.13}] [expr {$yj-0.13}] [expr {$xj+0.13}] [expr {$yj+0.13}]
  stub up $b $xj $yj
  set gy [expr {$y - $w / 2.0 - 0.13}]
  rect m1 [expr {$cx-0.145}] [expr {$gy-0.2}] [expr {$cx+0.145}] [expr {$gy+0.115}]
  stub lo $en $cx $gy
  set x [expr {$cx + $hw}]
  tap p [expr {$x + 0.6}] VSS lo $y
  return [expr {$x + 2.2}]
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

# one path's switches, by name: kind, A, B and enable; ph holds the path's
# phases (PDA PDS PDX PDAS PDAX PS PSA DP DN RST)
proc path_switches {p ph} {
  array set f $ph
  return [list \
      xs0 [list bootsw INP $p/BOTP $f(PS)] \
      xs1 [list bootsw INN $p/BOTN $f(PS)] \
      xs2 [list nswitch $p/TOPP VCMI $f(PSA)] \
      xs3 [list nswitch $p/TOPN VCMI $f(PSA)] \
      xs4 [list nswitch $p/TOPP VGN $f(PDA)] \
      xs5 [list nswitch $p/TOPN VGP $f(PDA)] \
      xs6 [list nswitch $p/CIPL VGN $f(PDAS)] \
      xs7 [list bootsw OUTP $p/CIPR $f(PDS)] \
      xs8 [list nswitch $p/CINL VGP $f(PDAS)] \
      xs9 [list bootsw OUTN $p/CINR $f(PDS)] \
      xs10 [list nswitch $p/CIPL VGP $f(PDAX)] \
      xs11 [list bootsw OUTN $p/CIPR $f(PDX)] \
      xs12 [list nswitch $p/CINL VGN $f(PDAX)] \
      xs13 [list bootsw OUTP $p/CINR $f(PDX)] \
      xs14 [list nswitch $p/CIPL VCMI $f(RST)] \
      xs15 [list nswitch $p/CINL VCMI $f(RST)] \
      xs16 [list bootsw VCM $p/CIPR $f(RST)] \
      xs17 [list bootsw VCM $p/CINR $f(RST)] \
      xs18 [list pswitch VREFP $p/BOTP $f(DP)] \
      xs19 [list nswitch VREFN $p/BOTN $f(DP)] \
      xs20 [list nswitch VREFN $p/BOTP $f(DN)] \
      xs21 [list pswitch VREFP $p/BOTN $f(DN)]]
}
set phases(xpa) {PDA P1A PDS P1S PDX P1X PDAS P1AS PDAX P1AX PS P2 PSA P2A DP DAP DN DAN RST RSTA}
set phases(xpb) {PDA P2A PDS P2S PDX P2X PDAS P2AS PDAX P2AX PS P1 PSA P1A DP DBP DN DBN RST RSTB}

# the named switches of path p in order from x, reversed for path B so that
# it mirrors path A about the axis; returns the next free x
proc path_part {p x names mirror} {
  global phases row1_gap
  array set sw [path_switches $p $phases($p)]
  if {$mirror} {set names [lreverse $names]}
  foreach n $names {
    if {$n eq "gap"} {
      set x [expr {$x + $row1_gap}]
      continue
    }
    lassign $sw($n) kind a b en
    set x [$kind $p/$n $x $a $b $en]
    set x [expr {$x + 0.6}]
  }
  return $x
}
# row 1, from the outer end to the axis: reset and output bootstrapped
# switches, then the top-plate switches next to the input quad
set row1_names {xs16 xs17 xs7 xs9 xs11 xs13 gap xs14 xs15 xs2 xs3 xs6 xs8 xs4 xs5 xs10 xs12}
# The output capacitors between the rows lie under the top-plate switches,
# and the 22.5 um Miller capacitor needs this much more room beside the
# last bootstrap capacitor.
set row1_gap 1.6
# row 2, from the outer end to the OTA: input and reference switches
set row2_names {xs0 xs1 xs18 xs19 xs20 xs21}

# ---------------------------------------------------------------------------
# Capacitor banks.  Each path's bank is ten unit columns by five rows, every
# column a chain of units whose top plates are joined by a met4 strap over
# the units and whose bottom plates are merged on met3:
#   columns 0 3 6 9   Ci P (CIPL top, CIPR bottom)
#   columns 1 2 7 8   Ci N
#   column 4          Cs P in rows 0-1, Cs N in rows 2-4
#   column 5          Cs N in rows 0-1, Cs P in rows 2-4
# Ci P and Ci N share the bank's centroid exactly; Cs P and Cs N lie 0.1
# column pitch either side of it (five units can do no better).  Each chain
# leaves from its lowest unit by a met4 line (top) over a met3 line (bottom)
# in the gap on the column's outer side, down past the dummy row into the
# upper channel of row 1.  A dummy ring surrounds the banks and a dummy
# column on the cell's axis separates bank A (left) from bank B, its mirror
# image; all dummies have their plates shorted and are tied to VSS.
# ---------------------------------------------------------------------------

# unit geometry from the generator: met3 plate +-e by +-h, the top contact
# from -(e-0.4) to e-1.86 on the unit's unflipped side, the bottom plate's
# met4 strip at its other edge.  A column's exits lie in the gap on its
# outer side, 1.14 um from the next dummy's plate (its capacitor keeps
# 1.34 um from other met3).
proc unit_geometry {} {
  global unit e h rowpitch gap0 gap1
  set e [expr {$unit / 2.0 + 0.93}]
  set h [expr {$unit / 2.0 + 0.2}]
  set rowpitch [expr {$unit + 1.8}]
  # gap beside a column with one exit, and beside the Cs columns with two
  set gap0 2.1
  set gap1 5.1
}

# local column centre (distance from the axis, outwards) of bank column c;
# c = 10 is the outer dummy column, c = -1 the axis column
proc col_d {c} {
  global e gap0 gap1
  if {$c < 0} {return 0.0}
  # column 9 first, then outwards; each step adds the outer gap of the
  # column it leaves
  set d [expr {2 * $e + $gap0}]
  set target [expr {$c == 10 ? -1 : $c}]
  for {set k 9} {$k > $target} {incr k -1} {
    set g [expr {($k == 4 || $k == 5) ? $gap1 : $gap0}]
    set d [expr {$d + 2 * $e + $g}]
  }
  return $d
}
# x of column c of the bank on side s (-1 bank A, left; +1 bank B)
proc col_x {c s} {
  global axis
  return [expr {$axis + $s * [col_d $c]}]
}
proc row_y {r} {
  global ay0 rowpitch
  return [expr {$ay0 + $r * $rowpitch}]
}

proc hrect {layer xa ya xb yb} {
  rect $layer [expr {min($xa, $xb)}] $ya [expr {max($xa, $xb)}] $yb
}

# a unit at column c, row r; o = -s so that the top contact faces outwards
proc cap_unit {c r s} {
  global unit
  set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $unit l $unit]
  box values 0 0 0 0
  getcell $cell [expr {$s > 0 ? "h" : "0"}] child 0 0 parent [snapum [col_x $c $s]]um [snapum [row_y $r]]um
}

# a dummy unit has its plates shorted
proc dummy_unit {c r s} {
  global e
  cap_unit $c $r $s
  set cx [col_x $c $s]
  set cy [row_y $r]
  # outward offset o: the generator's -x, turned for bank B
  set o $s
  hrect m4 [expr {$cx - $o * ($e - 2.13)}] [expr {$cy-1.0}] [expr {$cx - $o * ($e - 0.23)}] [expr {$cy+1.0}]
}

# a chain of units in column c, rows r0..r1, leaving by the near (0) or far
# (1) exit towards its tracks
proc chain {c r0 r1 s top bot far} {
  global e h rowpitch
  set cx [col_x $c $s]
  # outward direction: away from the axis, where the top contacts face
  set o [expr {$s}]
  for {set r $r0} {$r <= $r1} {incr r} {cap_unit $c $r $s}
  # top strap over the top contacts (centred 0.73 um outwards), bottom plates merged
  set y0 [row_y $r0]
  set y1 [row_y $r1]
  if {$r1 > $r0} {
    hrect m4 [expr {$cx + $o * 1.73}] $y0 [expr {$cx - $o * 0.27}] $y1
    for {set r $r0} {$r < $r1} {incr r} {
      rect m3 [expr {$cx - $e}] [expr {[row_y $r] + $h - 0.1}] [expr {$cx + $e}] [expr {[row_y [expr {$r+1}]] - $h + 0.1}]
    }
  }
  # exits: met3 line with the met4 line on it, in the outer gap
  set xl [expr {$cx + $o * ($e + ($far ? 2.85 : 1.35))}]
  hrect m3 [expr {$cx + $o * ($e - 0.1)}] [expr {$y0-0.3}] [expr {$xl + $o * 0.15}] [expr {$y0+0.3}]
  hrect m4 [expr {$cx + $o * ($e - 0.93)}] [expr {$y0-0.3}] [expr {$xl + $o * 0.15}] [expr {$y0+0.3}]
  set yt [track_y up1 $top]
  set yb [track_y up1 $bot]
  rect m4 [expr {$xl-0.15}] [expr {$yt-0.2}] [expr {$xl+0.15}] [expr {$y0+0.3}]
  via3 $xl $yt
  via2 $xl $yt
  # 0.58 um tall, which meets the met3 area rule and clears the bottom
  # line's end one pitch above
  rect m3 [expr {$xl-0.21}] [expr {$yt-0.29}] [expr {$xl+0.21}] [expr {$yt+0.29}]
  note up1 $top $xl
  rect m3 [expr {$xl-0.15}] [expr {$yb-0.2}] [expr {$xl+0.15}] [expr {$y0+0.3}]
  via2 $xl $yb
  note up1 $bot $xl
}

# one path's bank on side s
proc bank {p s} {
  foreach c {0 3 6 9} {chain $c 0 4 $s $p/CIPL $p/CIPR 0}
  foreach c {1 2 7 8} {chain $c 0 4 $s $p/CINL $p/CINR 0}
  chain 4 0 1 $s $p/TOPP $p/BOTP 0
  chain 4 2 4 $s $p/TOPN $p/BOTN 1
  chain 5 0 1 $s $p/TOPN $p/BOTN 0
  chain 5 2 4 $s $p/TOPP $p/BOTP 1
}

proc cap_array {} {
  global e h axis
  # dummy ring (rows -1 and 5, column 10 each side) and the axis column
  foreach s {-1 1} {
    for {set c -1} {$c <= 10} {incr c} {
      if {$c < 0 && $s > 0} continue
      foreach r {-1 5} {dummy_unit $c $r $s}
    }
    for {set r 0} {$r <= 4} {incr r} {
      dummy_unit 10 $r $s
      if {$s < 0} {dummy_unit -1 $r $s}
    }
  }
  # outer and axis columns merged on met3, the top row banded
  foreach x [list [col_x 10 -1] [col_x -1 -1] [col_x 10 1]] {
    rect m3 [expr {$x - $e}] [expr {[row_y -1] - $h}] [expr {$x + $e}] [expr {[row_y 5] + $h}]
  }
  rect m3 [expr {[col_x 10 -1] - $e}] [expr {[row_y 5] - $h + 1.0}] [expr {[col_x 10 1] + $e}] [expr {[row_y 5] - $h + 3.0}]
  # bottom-row dummies drop onto a met2 bar, which the exits cross
  set ybar [expr {[row_y -1] - $h - 1.5}]
  foreach s {-1 1} {
    for {set c -1} {$c <= 10} {incr c} {
      set cx [col_x $c $s]
      rect m3 [expr {$cx-0.15}] [expr {$ybar-0.2}] [expr {$cx+0.15}] [expr {[row_y -1] - $h + 0.1}]
      via2 $cx $ybar
    }
  }
  rect m2 [expr {[col_x 10 -1] - 0.2}] [expr {$ybar-0.15}] [expr {[col_x 10 1] + 0.2}] [expr {$ybar+0.15}]
  # and the bar reaches the outermost VSS shield of row 1 on the axis
  set ys [track_y up1 S:7]
  rect m3 [expr {$axis-0.15}] $ys [expr {$axis+0.15}] $ybar
  via2 $axis $ys

  bank xpa -1
  bank xpb 1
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

# serpentine from the generator, both ends at its bottom.  Magic extracts
# nx (leg + 0.13) - 4.29 um from nx legs, so the leg is set from that to
# give the schematic's length.
proc snake {x key a b} {
  global capy
  lassign [sz $key] len nx
  set seg [snapum [expr {($len + 4.29) / $nx - 0.13}]]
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

# multi-finger transistors in a row, each with its tap; entries {key d g s};
# left is 1 when a tap already stands just left of x
proc mosrow {x kind body channel devices {left 0}} {
  foreach dev $devices {
    lassign $dev key d g s
    lassign [sz $key] w l nf
    set type [expr {$kind eq "p" ? "nfet_01v8_lvt" : "pfet_01v8"}]
    if {$key eq "ota.CMFBN"} {set type nfet_01v8}
    # A long device is drawn in equal parts between taps, so that no
    # diffusion lies more than 15 um from a tap (LU.2).  The row's first
    # device takes a tap on its left too when it is long.
    set len [expr {$nf * ($l + 0.29)}]
    if {!$left && $len > 14.0} {
      tap $kind [expr {$x + 0.6}] $body $channel
      set x [expr {$x + 1.2}]
    }
    set left 1
    set parts 1
    while {$len / $parts > 26.0 || $nf % $parts} {incr parts}
    for {set k 0} {$k < $parts} {incr k} {
      set x [mos $type [expr {double($w) / $nf}] $l [expr {$nf / $parts}] $x $d $g $s]
      tap $kind [expr {$x + 0.6}] $body $channel
      set x [expr {$x + 1.2}]
    }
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

  # the well taps joined in row 1, the drains and the tail taken down to
  # the rest of the OTA in row 2, the D1 links mirrored about the tail's
  set x [jumper mid xota/TAIL [expr {$x1 + 0.8}]]
  set x [jumper lo xota/TAIL [expr {$x + 1.0}]]
  return [expr {$x + 0.8}]
}

# row 1's middle: the input quad with the virtual grounds' jumpers, fenced
# by VSS jumpers
proc quad_block {x} {
  set x [jumper lo VGP [expr {$x + 1.0}]]
  set x [vlink mid xota/D1P up2 xota/D1P [expr {$x + 1.0}]]
  set x [vlink mid xota/TAIL up2 xota/TAIL [expr {$x + 1.0}]]
  set x [input_quad [expr {$x + 0.4}]]
  set x [vlink mid xota/TAIL up2 xota/TAIL [expr {$x + 0.4}]]
  set x [vlink mid xota/D1N up2 xota/D1N [expr {$x + 1.0}]]
  set x [jumper lo VGN [expr {$x + 1.0}]]
  return [expr {$x + 1.0}]
}

proc ota {x} {
  set o xota

  # SC CMFB switches of the four capacitor sets (output, level, CMC and
  # bias), the output switches nearest the output stage
  set nout {}
  set nrest {}
  set pout {}
  set prest {}
  foreach {set on off onb offb out} {
      AP P2 P1 P2B P1B OUTP  AN P2 P1 P2B P1B OUTN
      BP P1 P2 P1B P2B OUTP  BN P1 P2 P1B P2B OUTN} {
    set t $o/T$set
    set b $o/B$set
    lappend nout [list ota.CMFBN $t $on $out]
    lappend nrest [list ota.CMFBN $t $off VCM] [list ota.CMFBN $b $on CMC] [list ota.CMFBN $b $off $o/VB]
    lappend pout [list ota.CMFBP $out $onb $t]
    lappend prest [list ota.CMFBP VCM $offb $t] [list ota.CMFBP CMC $onb $b] [list ota.CMFBP $o/VB $offb $b]
  }

  # One VDDA well: the CMFB's pmos, the bias mirror, tail and pull-up
  # diodes, then M7P and M7N with the CMFB's output switches between them.
  # Keeping each output's devices apart saves 3 fF of OUTP to OUTN coupling.
  set w0 $x
  set x [mosrow [expr {$x + 0.6}] n VDDA lo [concat $prest [list \
      [list ota.MB1 IBIAS IBIAS VDDA] \
      [list ota.MB2 $o/VB IBIAS VDDA] \
      [list ota.MT $o/TAIL IBIAS VDDA] \
      [list ota.MPDP $o/G7P $o/G7P VDDA] \
      [list ota.MPDN $o/G7N $o/G7N VDDA]]]]
  set x [mosrow $x n VDDA lo [concat \
      [list [list ota.M7P OUTP $o/G7P VDDA]] $pout \
      [list [list ota.M7N OUTN $o/G7N VDDA]]] 1]
  set wmax [fw ota.CMFBP]
  foreach k {MB1 MB2 MT MPDP M7P} {set wmax [expr {max($wmax, [fw ota.$k])}]}
  nwell_box $w0 [expr {$x - 0.2}] $wmax
  set x [expr {$x + 2.2}]

  # second-stage sinks about the CMFB's output switches, then the
  # first-stage loads, the pull-up mirrors, the bias sink and the CMFB's nmos
  set x [mosrow $x p VSS lo [concat [list \
      [list ota.M6AP OUTP $o/D1P VSS] \
      [list ota.M6BP OUTP CMC VSS]] $nout [list \
      [list ota.M6BN OUTN CMC VSS] \
      [list ota.M6AN OUTN $o/D1N VSS] \
      [list ota.MLP $o/D1P $o/CMS VSS] \
      [list ota.MLN $o/D1N $o/CMS VSS] \
      [list ota.MNMP $o/G7P $o/D1N VSS] \
      [list ota.MNMN $o/G7N $o/D1P VSS] \
      [list ota.MNB $o/VB $o/VB VSS]] $nrest]]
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
  foreach {key flip} {ota.CR 0 ota.CR 0 ota.CVB 0 ota.CR 1 ota.CR 1} {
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
  for {set try 0} {$try < 2000} {incr try} {
    set clear 1
    lassign [passive_ends $x] ends ups
    foreach xe $ends {
      foreach xs $row_stubs {
        if {abs($xe - $xs) < 0.6} {set clear 0}
      }
    }
    foreach xu $ups {
      foreach xr [row_risers] {
        if {abs($xu - $xr) < 0.8} {set clear 0}
      }
    }
    if {$clear} break
    set x [expr {$x + 0.05}]
  }
  if {!$clear} {error "ota_passives: no clear place"}
  set x [short_res $x ota.RZP $o/D1P $o/ZP]
  set x [snake $x ota.RLP $o/CMS $o/D1P]
  set x [snake $x ota.RLN $o/D1N $o/CMS]
  set x [short_res [expr {$x + 1.5}] ota.RZN $o/D1N $o/ZN 1]
  set x [expr {$x + 1.0}]

  set x [mim $x ota.CR $o/TAP $o/BAP]
  set x [mim $x ota.CR $o/TBP $o/BBP]
  set x [mim $x ota.CVB $o/VB VSS]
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

# The output's capacitors (Miller and CMFB sense) sit between the rows
# beside the input quad, where the output links pass, instead of among the
# OTA's passives: their top plates join the link by a met4 strap above them,
# and only the bottom plates go down to row 2's tracks.
set gap_caps {{ota.CSP CMC} {ota.CCP xota/ZP}}
proc gap_height {} {
  global gap_caps
  set l 0.0
  foreach entry $gap_caps {set l [expr {max($l, [lindex [sz [lindex $entry 0]] 1])}]}
  return $l
}

# one side's output capacitors from the edge xe outwards (dir -1 left of
# the axis, +1 right), top plates facing the axis and strapped at ys to the
# output link at xlink
proc output_caps {xe dir ys xlink suffix} {
  global gap_caps blocked risers
  set ytop [expr {$ys - 1.0}]
  set x $xe
  set xfar $xlink
  foreach entry $gap_caps {
    lassign $entry key bot
    set key [string range $key 0 end-1]$suffix
    set bot [regsub {P$} $bot $suffix]
    lassign [sz $key] w l
    set half [expr {$w / 2.0 + 0.93}]
    set xc [expr {$x + $dir * $half}]
    foreach b $blocked {
      lassign $b b0 b1
      if {$xc + $half > $b0 - 1.0 && $xc - $half < $b1 + 1.0} {error "output_caps: $key over a bootstrap capacitor"}
    }
    set capy [expr {$ytop - 0.2 - $l / 2.0}]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    box values 0 0 0 0
    getcell $cell [expr {$dir < 0 ? "h" : "0"}] child 0 0 parent [snapum $xc]um [snapum $capy]um
    set xt [expr {$xc - $dir * 2.0}]
    rect m4 [expr {$xt-0.3}] [expr {$ytop-1.2}] [expr {$xt+0.3}] [expr {$ys+0.15}]
    if {abs($xt - $xlink) > abs($xfar - $xlink)} {set xfar $xt}
    # bottom plate straight down to its track, clear of row 2's risers
    set xb [clear_x [expr {$xc + $dir * ($w / 2.0 - 2.5)}] [expr {-$dir}]]
    if {abs($xb - $xc) > $w / 2.0} {error "output_caps: no clear riser under $key"}
    set yb [track_y up2 $bot]
    rect m3 [expr {$xb-0.15}] $yb [expr {$xb+0.15}] [expr {$capy - $l / 2.0 + 0.3}]
    via2 $xb $yb
    note up2 $bot $xb
    lappend risers(2) $xb
    set x [expr {$xc + $dir * ($half + 2.5)}]
  }
  hrect m4 [expr {$xfar + $dir * 0.3}] [expr {$ys-0.15}] $xlink [expr {$ys+0.15}]
  via3 $xlink $ys
}

# ---------------------------------------------------------------------------
# the cell
# ---------------------------------------------------------------------------
unit_geometry

# draws script in a scratch cell and returns its result, leaving res1 and
# the wiring state as they were: how wide a part is before it is placed
proc measure {script} {
  global taps risers row_stubs blocked
  set saved [array get taps]
  set r0 [array get risers]
  set s0 $row_stubs
  set b0 $blocked
  load res1_scratch
  set result [uplevel #0 $script]
  load res1
  cellname delete res1_scratch
  array unset taps
  array set taps $saved
  array set risers $r0
  set row_stubs $s0
  set blocked $b0
  return $result
}

# row 1: path A's part, the quad on the axis, path B's part mirrored
set_row 1 0.0
set capy [expr {[lindex [channel_ends lo1] 1] - 2.0 - [lindex [sz bootsw.CB] 1] / 2.0 - 0.2}]
set capy1 $capy
# the output capacitors' strap 2 um under row 1's lower channel
set ygap [expr {[lindex [channel_ends lo1] 1] - 2.0}]
set ylow [expr {min($capy1 - [lindex [sz bootsw.CB] 1] / 2.0, $ygap - 1.0 - [gap_height]) - 0.2}]
set y2 [expr {$ylow - 3.0 - 10.0 - ([llength $up2] - 1) * $pitch}]
# row 2's channels are known before row 1 links down to them
set_row 2 $y2
set_row 1 0.0
set xa1 [path_part xpa 0.0 $row1_names 0]
set xq [quad_block $xa1]
set xb1 [path_part xpb $xq $row1_names 1]
set axis [expr {($xa1 + $xq) / 2.0}]

# the banks' exits, known now so that the links between the rows keep clear
# of them
foreach s {-1 1} {
  for {set c 0} {$c <= 9} {incr c} {
    lappend risers(1) [expr {[col_x $c $s] + $s * ($e + 1.35)}]
    if {$c == 4 || $c == 5} {lappend risers(1) [expr {[col_x $c $s] + $s * ($e + 2.85)}]}
  }
}

# row 2 below row 1's bootstrap capacitors: path A's input and reference
# switches, the OTA, path B's mirrored, placed so that the paths mirror
# about the same axis
set_row 2 $y2
set maxc 0.0
foreach k {ota.CR ota.CVB bootsw.CB} {set maxc [expr {max($maxc, [lindex [sz $k] 1])}]}
set capy [expr {[lindex [channel_ends lo2] 1] - 2.0 - $maxc / 2.0 - 0.2}]
set wpath [measure {path_part xpa 0.0 $row2_names 0}]
set wota [measure {
  set_row 2 $y2
  set xo [ota 1.0]
  set xc [ota_passives 1.0]
  set xl [ota_links [expr {max($xc, $xo - 20.0) + 1.0}]]
  expr {max($xo, $xl + 1.0) + 2.0}
}]
set_row 2 $y2
set xa2 [expr {round(($axis - $wota / 2.0) * 100.0) / 100.0}]
set x2 [expr {round(($xa2 - $wpath) * 100.0) / 100.0}]
path_part xpa $x2 $row2_names 0
set xota [ota [expr {$xa2 + 1.0}]]
set xcap [ota_passives [expr {$xa2 + 1.0}]]
set xlinks [ota_links [expr {max($xcap, $xota - 20.0) + 1.0}]]
set xo2 [expr {round((2.0 * $axis - $xa2) * 100.0) / 100.0}]
set xb2 [path_part xpb $xo2 $row2_names 1]
puts "res1 x: row 1 0 to $xb1, quad $xa1 to $xq, axis $axis; row 2 $x2 to $xb2, OTA $xa2 to $xo2 (drawn to $xota, passives $xcap, links $xlinks)"

# links between the rows: outputs either side of the axis, VCM, each path's
# bottom plates at the inner end of its row-2 part
set xop [vlink up1 OUTP up2 OUTP [expr {$axis - 2.0}] -1]
set xon [vlink up1 OUTN up2 OUTN [expr {$axis + 2.0}] 1]
vlink up1 VCM up2 VCM [expr {$axis - 5.0}] -1
vlink up1 VCM up2 VCM [expr {$axis + 5.0}] 1
vlink up1 xpa/BOTP up2 xpa/BOTP [expr {$xa2 - 1.0}] -1
vlink up1 xpa/BOTN up2 xpa/BOTN [expr {$xa2 - 2.0}] -1
vlink up1 xpb/BOTP up2 xpb/BOTP [expr {$xo2 + 1.0}] 1
vlink up1 xpb/BOTN up2 xpb/BOTN [expr {$xo2 + 2.0}] 1

# the output capacitors between the rows, mirrored about the axis
output_caps [expr {$xa1 - 1.5}] -1 $ygap $xop P
output_caps [expr {2.0 * $axis - $xa1 + 1.5}] 1 $ygap $xon N

# supplies: each row's channels joined at both ends, and the rows joined there
set xl [expr {min(0.0, $x2) - 3.0}]
set xr [expr {max($xb1, $xb2) + 3.0}]
foreach n {1 2} {
  set_row $n [expr {$n == 1 ? 0.0 : $y2}]
  jumper lo VSS [expr {$xl + 2.0}]
  jumper lo VDDA [expr {$xl + 1.0}]
  jumper lo VSS [expr {$xr - 2.0}]
  jumper lo VDDA [expr {$xr - 1.0}]
  shields $xl $xr
}
vlink up1 VSS up2 VSS [expr {$xl + 3.0}] 1
vlink up1 VDDA up2 VDDA [expr {$xl + 4.0}] 1
vlink up1 VSS up2 VSS [expr {$xr - 3.0}] -1
vlink up1 VDDA up2 VDDA [expr {$xr - 4.0}] -1

# the banks above row 1
set ay0 [expr {[lindex [channel_ends up1] 1] + 3.0 + $h + $rowpitch}]
cap_array
draw_tracks

# where the shared phases cross the axis, for tools/branch_caps.py
set f [open res1_axis.txt w]
puts $f "axis $axis"
foreach c {lo1 lo2} {
  foreach net $axis_nets {
    if {[info exists taps($c,$net)]} {puts $f "$net [track_y $c $net]"}
  }
}
close $f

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
