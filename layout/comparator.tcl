# StrongARM comparator with its output inverters and NOR SR latch, from the sky130 device generators

# drawing helpers, all coordinates in um
proc rect {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc via1 {x y} {
    box values [expr {$x - 0.13}]um [expr {$y - 0.13}]um [expr {$x + 0.13}]um [expr {$y + 0.13}]um
    sky130::via1_draw
}

proc via2 {x y} {
    box values [expr {$x - 0.14}]um [expr {$y - 0.14}]um [expr {$x + 0.14}]um [expr {$y + 0.14}]um
    sky130::via2_draw
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc pin {name x y layer} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# One nf=1 device with its diffusion centred on (x, y). drain is "left" or
# "right". The generator centres the cell on its bounding box, so a device with
# a gate contact on one end only sits off its diffusion centre.
array set devcell {}
proc device {name model w l x y drain topc botc {orient ""}} {
    global devcell
    set key "$model $w $l $topc $botc"
    if {![info exists devcell($key)]} {
        set devcell($key) [magic::gencell_makecell sky130::$model \
            w $w l $l nf 1 m 1 guard 0 topc $topc botc $botc]
    }
    set gate_to_contact [expr {[string match *pfet* $model] ? 0.32 : 0.275}]
    set shift [expr {($gate_to_contact + 0.035) / 2.0}]
    if {$topc && !$botc} {set y [expr {$y + $shift}]}
    if {$botc && !$topc} {set y [expr {$y - $shift}]}
    if {$orient eq ""} {set orient [expr {$drain eq "left" ? "0" : "h"}]}
    box values 0 0 0 0
    getcell $devcell($key) $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# start from an empty cell, never from the last run's comparator.mag
file delete -force comparator.mag
load comparator
snap internal
box values 0 0 0 0

set edge 7.6
set nrow 10.0
set prow 12.6
set ypin(INP) 3.25
set ypin(INN) 2.75
set ylow -3.0
set yhigh -2.45

# tail switch across the axis, drain up to the input pair
device XMTAIL sky130_fd_pr__nfet_01v8 4 0.15 0 -3.9 left 1 1 90
vwire m1 0 -3.68 4.0 0.4
rect m1 -1.8 -4.9 1.8 -4.005

# One half of the cell. s is -1 on the left and +1 on the right; the right half
# is the mirror image with every net exchanged for its partner.
proc half {s net} {
    global edge nrow prow ypin ylow yhigh
    foreach {key value} $net {set $key $value}
    set in [expr {$s < 0 ? "left" : "right"}]
    set out [expr {$s < 0 ? "right" : "left"}]

    # input quad: the top device is this side's own half, the bottom one the
    # other side's, so each input pair device sits on a diagonal
    device XMI${own}a sky130_fd_pr__nfet_01v8 4 0.4 [expr {$s * 1.1}] 6.0 $in 0 1
    device XMI${other}b sky130_fd_pr__nfet_01v8 4 0.4 [expr {$s * 1.1}] 0.0 $in 1 0
    rect m1 [expr {$s * 0.87}] -2.0 0 2.0
    rect m1 [expr {$s * 0.87}] 4.0 0 8.0

    # gates down to the input tracks in the channel
    vwire m1 [expr {$s * 0.85}] 3.84 $ypin($inown) 0.23
    via1 [expr {$s * 0.85}] $ypin($inown)
    vwire m1 [expr {$s * 1.35}] 2.16 $ypin($inother) 0.23
    via1 [expr {$s * 1.35}] $ypin($inother)

    # drains: the bottom device drops to the upper track in metal 1, the top
    # one reaches the lower track through the metal 3 column of its drain net
    set xo [expr {$s * 1.445}]
    vwire m1 $xo -2.0 $yhigh 0.23
    via1 $xo $yhigh
    vwire m3 $xo $ylow 12.85 0.3
    via2 $xo $ylow
    stack $xo 6.0

    # cross-coupled pair, shared gate strip from the NMOS to the PMOS
    set xc [expr {$s * 1.15}]
    device XMN$own sky130_fd_pr__nfet_01v8 2 0.3 $xc [expr {$nrow - 0.5}] $out 1 0
    device XMP$own sky130_fd_pr__pfet_01v8 2 0.15 $xc [expr {$prow + 1.0}] $out 0 1
    stack $xo 9.5

    # reset switches, XMR$rout on the latch output and XMR$rdrain on the drain
    device XMR$rout sky130_fd_pr__pfet_01v8 1 0.15 [expr {$s * 2.2}] [expr {$prow + 0.5}] $in 0 1
    device XMR$rdrain sky130_fd_pr__pfet_01v8 1 0.15 [expr {$s * 3.25}] [expr {$prow + 0.5}] $out 0 1

    # output inverter and this side's half of the SR latch
    device XMBN$own sky130_fd_pr__nfet_01v8 1 0.15 [expr {$s * 4.3}] $nrow $in 1 0
    device XMBP$own sky130_fd_pr__pfet_01v8 2 0.15 [expr {$s * 4.3}] [expr {$prow + 1.0}] $in 0 1
    device XMSN$nsel sky130_fd_pr__nfet_01v8 1 0.15 [expr {$s * 5.35}] $nrow $in 1 0
    device XMSP$psel sky130_fd_pr__pfet_01v8 4 0.15 [expr {$s * 5.35}] [expr {$prow + 2.0}] $in 0 1
    device XMSN$nhold sky130_fd_pr__nfet_01v8 1 0.15 [expr {$s * 6.4}] $nrow $out 1 0
    device XMSP$phold sky130_fd_pr__pfet_01v8 4 0.15 [expr {$s * 6.4}] [expr {$prow + 2.0}] $in 0 1

    # gate strips between the NMOS and PMOS rows
    foreach x {1.15 4.3 5.35 6.4} {
        vwire m1 [expr {$s * $x}] 10.66 12.395 0.29
    }

    # latch output (OA on the left), NMOS drain up to the PMOS drain
    set xa [expr {$s * 0.75}]
    vwire m3 $xa 9.5 13.45 0.3
    stack $xa 9.5
    stack $xa 13.45
    hwire m2 13.45 [expr {$s * 2.42}] $xa 0.3
    via1 [expr {$s * 2.42}] 13.45

    # latch output across to the far gate strip and out to the inverter
    set ytrack [expr {$s < 0 ? 10.95 : 11.5}]
    hwire m2 $ytrack [expr {$s * 4.3}] [expr {-$s * 1.15}] 0.3
    via2 $xa $ytrack
    via1 [expr {$s * 4.3}] $ytrack
    via1 [expr {-$s * 1.15}] $ytrack

    # drain node to its reset switch
    hwire m2 12.85 [expr {$s * 3.03}] $xo 0.3
    via2 $xo 12.85
    via1 [expr {$s * 3.03}] 12.85

    # strobe: reset gates, then a metal 3 column down to the tail gate
    set xs [expr {$s * 2.3}]
    hwire m1 12.28 [expr {$s * 3.25}] [expr {$s * 2.2}] 0.23
    vwire m3 $xs -3.9 12.28 0.3
    stack $xs 12.28
    via1 [expr {$s * 2.4}] -3.9
    via2 $xs -3.9

    # supply sources up to the rail, XMP and XMR$rout bridged
    rect m1 [expr {$s * 1.255}] $prow [expr {$s * 2.095}] [expr {$prow + 1.0}]
    foreach {x ytop} {1.37 14.6 3.47 13.6 4.08 14.6 5.13 16.6} {
        vwire m1 [expr {$s * $x}] $ytop 16.95 0.23
    }

    # inverter output to the latch
    set xn [expr {$s * 4.52}]
    vwire m3 $xn 10.0 13.6 0.3
    stack $xn 10.0
    stack $xn 13.6
    hwire m2 12.05 [expr {$s * 5.35}] $xn 0.3
    via2 $xn 12.05
    via1 [expr {$s * 5.35}] 12.05

    # PMOS stack node and NMOS output bridge of the latch
    rect m1 [expr {$s * 5.455}] $prow [expr {$s * 6.295}] [expr {$prow + 4.0}]
    rect m1 [expr {$s * 5.455}] 9.5 [expr {$s * 6.295}] 10.5

    # latch output column at the cell side
    set xq [expr {$s * 7.1}]
    vwire m3 $xq 10.0 16.0 0.3
    via1 [expr {$s * 5.9}] 10.0
    hwire m2 10.0 [expr {$s * 5.9}] $xq 0.3
    via2 $xq 10.0
    via1 [expr {$s * 6.62}] 14.6
    hwire m2 14.6 [expr {$s * 6.62}] $xq 0.3
    via2 $xq 14.6

    # the far output drives this side's holding gate through a metal 3 column
    set xg [expr {$s * 6.4}]
    set yq [expr {$s < 0 ? 15.4 : 16.0}]
    vwire m3 $xg 11.2 $yq 0.3
    stack $xg 11.2
    hwire m2 $yq $xg [expr {-$s * 7.1}] 0.3
    via2 $xg $yq
    via2 [expr {-$s * 7.1}] $yq
    via2 $xq [expr {$s < 0 ? 16.0 : 15.4}]

    # local substrate ties under the latch NMOS
    rect psd [expr {$s * 3.7}] 8.6 [expr {$s * 7.0}] 9.1
    rect psc [expr {$s * 3.8}] 8.765 [expr {$s * 6.9}] 8.935
    rect li [expr {$s * 3.8}] 8.685 [expr {$s * 6.9}] 9.015
    rect mcon [expr {$s * 3.9}] 8.765 [expr {$s * 6.8}] 8.935
    rect m1 [expr {$s * 3.7}] 8.55 [expr {$s * 7.0}] 9.15
    foreach x {4.08 5.13} {
        vwire m1 [expr {$s * $x}] 9.15 9.5 0.23
    }
    vwire m1 [expr {$s * 6.62}] -4.9 9.5 0.23

    # inner net names
    pin $lout $xa 12.0 m3
    pin $diown $xo 11.5 m3
    pin $setn $xn 11.0 m3
}

half -1 {own 1 other 2 inown INP inother INN diown DI1 \
    rout 1 rdrain 3 nsel 3 psel 3 nhold 4 phold 4 lout OA setn SETN}
half 1 {own 2 other 1 inown INN inother INP diown DI2 \
    rout 2 rdrain 4 nsel 1 psel 1 nhold 2 phold 2 lout OB setn RSTN}

# input and pair-drain tracks
hwire m2 $ypin(INP) -$edge 1.35 0.3
hwire m2 $ypin(INN) -1.35 $edge 0.3

# The drain tracks cross over at the axis, so that DI1 and DI2 each take the
# lower track on one side and the upper on the other and load both alike.
hwire m2 $ylow -1.445 -0.5 0.3
hwire m2 $yhigh 0.5 1.445 0.3
via2 -0.5 $ylow
vwire m3 -0.5 $ylow [expr {$yhigh + 0.15}] 0.38
hwire m3 $yhigh -0.69 0.5 0.3
via2 0.5 $yhigh
hwire m2 $yhigh -1.445 0.1 0.3
vwire m2 0 $ylow $yhigh 0.2
hwire m2 $ylow -0.1 1.445 0.3

# ground tap and rail along the bottom
rect psd -7.3 -5.45 7.3 -4.95
rect psc -7.2 -5.285 7.2 -5.115
rect li -7.2 -5.365 7.2 -5.035
rect mcon -7.1 -5.285 7.1 -5.115
rect m1 -$edge -5.5 $edge -4.9

# one n-well over the PMOS rows, tap and rail along the top
rect nwell -$edge 12.0 $edge 17.9
rect nsd -7.3 17.0 7.3 17.5
rect nsc -7.2 17.165 7.2 17.335
rect li -7.2 17.085 7.2 17.415
rect mcon -7.1 17.165 7.1 17.335
rect m1 -$edge 16.95 $edge 17.55

# ports in the schematic's order
set index 1
foreach {name x y layer} [list \
    INP [expr {-$edge + 0.2}] $ypin(INP) m2 \
    INN [expr {$edge - 0.2}] $ypin(INN) m2 \
    STROBE -2.3 0.5 m3 \
    D 7.1 13.0 m3 \
    DB -7.1 13.0 m3 \
    VDDD [expr {$edge - 0.2}] 17.25 m1 \
    VSS [expr {$edge - 0.2}] -5.2 m1] {
    pin $name $x $y $layer
    port make $index
    incr index
}

select top cell
writeall force
gds write comparator
quit -noprompt
