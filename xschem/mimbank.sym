v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=capacitor
format="@spiceprefix@name @pinlist sky130_fd_pr__cap_mim_m3_1 W=@W L=@L mult=@units m=@units"
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__cap_mim_m3_1 W=@W L=@L m=@units"
template="name=C1 W=7.6 L=7.6 units=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 0 -30 0 -6 {}
L 4 -12 -6 12 -6 {}
L 4 -12 6 12 6 {}
L 4 0 6 0 30 {}
L 4 -16 -10 -16 10 {}
L 4 16 -10 16 10 {}
B 5 -2.5 -32.5 2.5 -27.5 {name=TOP dir=inout}
B 5 -2.5 27.5 2.5 32.5 {name=BOT dir=inout}
T {TOP} 5 -28 0 0 0.15 0.15 {layer=7}
T {BOT} 5 18 0 0 0.15 0.15 {layer=7}
T {@name} 20 -22 0 0 0.2 0.2 {}
T {@units x @W / @L} 20 -6 0 0 0.2 0.2 {layer=13}
