# Run by make layout in build/gds with the kit's Magic startup file, this script writes
# hipxo_bias.gds there. Lengths are in um and land on the 5 nm grid.

source [file join [file dirname [info script]] draw.tcl]

# floorplan: devices on the left, metal4 trunks in the middle, resistor and capacitor on the right
set trunk_x {vss 25.0 s 25.8 on 26.6 onb 27.4 n1 28.2 f1 29.0 vdd 29.8 f2 30.6 pbias 31.4}
foreach {net x} $trunk_x {set tx($net) $x}
proc to {net} {global tx; expr {$tx($net) + 0.25}}

# start-up and power-down nmos row
set ys 9.0
strip xmf1 nmos 2 0.13 1 2.0 $ys
strip xmf2 nmos 2 0.13 1 5.0 $ys
strip xmss nmos 2 0.5 1 8.0 $ys
strip xmsd nmos 0.5 0.13 1 11.0 $ys
strip xmst nmos 1 0.5 1 14.0 $ys
strip xmsg nmos 1 0.13 1 17.0 $ys
strip xmpd nmos 1 0.13 1 20.0 $ys

# constant-gm pair, B B | A | B B, each island with end dummies
set yp 18.5
strip mnl nmos 5 0.65 4 3.5 $yp
strip mna nmos 5 0.65 3 8.9 $yp
strip mnr nmos 5 0.65 4 14.3 $yp

# mirror, xmp1 and xmp2 side by side sharing the vdd column
set ym 29.5
strip mp pmos 10 0.5 4 8.9 $ym

# pull-ups
set yu 39.5
# the generator's full-length gate contact comes within 0.18 um of the narrow device's source and
# drain pads, so it is shortened, and the pads are grown to the minimum metal1 area
device xmsw sg13g2::sg13_lv_pmos w 0.15 l 20 nf 1 guard 0 viagate 0 topc 1 botc 0 polycov 80
dict set strips xmsw [dict create x 12.5 y $yu w 0.15 l 20 nf 1 p 20.38]
strip xmpu pmos 1 0.13 1 23.5 $yu

device xcb sg13g2::cap_cmim w 20 l 20

load hipxo_bias
foreach name [dict keys $strips] {place_strip $name}

# start-up and power-down rails, terminals below and gates above
set terminals {vss 1.8 f1 2.6 f2 3.4 s 4.2 t 5.0 pbias 5.8 n1 6.6}
set gates {on 11.0 onb 11.8 n1 12.6 s 13.4}
foreach {net y} [concat $terminals $gates] {
    hwire m3 0.8 [expr {$net eq "t" ? 17.5 : [to $net]}] $y 0.3
    if {$net ne "t"} {via 3 $tx($net) $y}
}
foreach {name s d g} {
    xmf1 vss f1 on  xmf2 vss f2 on  xmss vss s n1  xmsd vss s onb
    xmst t pbias s  xmsg n1 t on  xmpd vss n1 onb
} {
    term $name 0 [dict get $terminals $s]
    term $name 1 [dict get $terminals $d]
    gterm $name [dict get $gates $g]
}

# pair rails r2 f1 pbias n1 across the islands, gates on n1 above; r2 runs on to the resistor
set yr2 [expr {$yp - 1.65}]
set yf1 [expr {$yp - 0.55}]
set ypb [expr {$yp + 0.55}]
set yn1 [expr {$yp + 1.65}]
set xres 34.2
hwire m3 1.2 [expr {$xres + 0.25}] $yr2
hwire m3 1.2 [to f1] $yf1
hwire m3 1.2 [to pbias] $ypb
hwire m3 1.2 [to n1] $yn1
hwire m3 1.2 [to n1] [slot mna 1]
foreach name {mnl mnr} {
    sd $name $yr2 0 1 3 4
    sd $name $ypb 2
    gate $name 1 2 1 1 2
    dummies $name
}
sd mna $yf1 0 1
sd mna $yn1 2 3
gate mna 1 1 1 1
dummies mna
via 3 $tx(f1) $yf1
via 3 $tx(pbias) $ypb
via 3 $tx(n1) $yn1
via 3 $tx(n1) [slot mna 1]

# mirror rails n1 vdd pbias, gates on pbias above
hwire m3 6.9 [to n1] 26.0
hwire m3 6.9 [to vdd] $ym
hwire m3 6.9 [to pbias] 33.0
hwire m3 6.9 [to pbias] [slot mp 1]
sd mp 26.0 0 1
sd mp $ym 2
sd mp 33.0 3 4
gate mp 1 2 1 1 2
dummies mp
via 3 $tx(n1) 26.0
via 3 $tx(vdd) $ym
via 3 $tx(pbias) 33.0
via 3 $tx(pbias) [slot mp 1]

# pull-up rails, terminals below and gates above; vdd runs on to the capacitor
hwire m3 0.8 34.6 36.0 0.3
hwire m3 0.8 [to pbias] 36.8 0.3
hwire m3 0.8 [to s] 37.6 0.3
hwire m3 0.8 [to on] 41.0 0.3
hwire m3 0.8 [to onb] 41.8 0.3
foreach side {-1 1} {
    set x [expr {12.5 + $side * 10.22}]
    rect m1 [expr {$x - 0.15}] [expr {$yu - 0.5}] [expr {$x + 0.15}] [expr {$yu - 0.05}]
}
term xmsw 0 36.0
term xmsw 1 37.6
term xmpu 0 36.0
term xmpu 1 36.8
gterm xmsw 41.8
gterm xmpu 41.0
via 3 $tx(vdd) 36.0
via 3 $tx(pbias) 36.8
via 3 $tx(s) 37.6
via 3 $tx(on) 41.0
via 3 $tx(onb) 41.8

# pmos well and its tie
rect nwell 0.5 24.0 24.5 40.6
tap n 16.5 25.0 16.66 34.0
stack 16.58 $ym 1 3

# substrate ties below each nmos row, to vss on metal2 at the left edge
foreach y {0.6 14.6} {
    tap p 0.6 $y 22.0 [expr {$y + 0.16}]
    via 1 0.9 [expr {$y + 0.08}]
}
rect m2 0.8 0.68 1.0 14.68
via 2 0.9 1.8

# trunks on metal4, the ports at the bottom edge
foreach {net y1 y2} {
    vss 0.0 22.84  s 4.2 37.6  on 0.0 41.0  onb 0.0 41.8  n1 6.6 26.0
    f1 2.6 17.95  vdd 0.0 36.0  f2 3.4 28.83  pbias 0.0 36.8
} {
    vwire m4 $tx($net) $y1 $y2 0.3
}

# resistor, 3 k from r2 to f2, its ring to vss
set yres [expr {$yr2 + 5.99}]
resistor xr rppd 1 11.5 1 $xres $yres
stack $xres [head $yres 11.5 -1] 1 3
stack $xres [head $yres 11.5 1] 1 3
hwire m3 [expr {$tx(f2) - 0.25}] [expr {$xres + 0.25}] [head $yres 11.5 1]
via 3 $tx(f2) [head $yres 11.5 1]
set xring [expr {$xres - 0.5 - 0.56}]
stack $xring $yres 1 3
hwire m3 [expr {$tx(vss) - 0.15}] [expr {$xring + 0.2}] $yres 0.3
via 3 $tx(vss) $yres

# capacitor, top plate vdd, bottom plate pbias
set xcap 46.8
set ycap 30.0
place xcb $xcap $ycap
rect m4 [expr {$tx(pbias) - 0.15}] 22.0 38.6 24.0
vias 4 36.8 22.2 38.4 23.8
rect m5 33.4 35.0 35.5 37.0
stack 34.45 36.0 3 6
rect m6 33.6 35.1 37.2 36.9

pin vss m4 $tx(vss) 0.2
pin on m4 $tx(on) 0.2
pin onb m4 $tx(onb) 0.2
pin vdd m4 $tx(vdd) 0.2
pin pbias m4 $tx(pbias) 0.2

gds write hipxo_bias.gds
gds_append hipxo_bias.gds hipxo_bias $marks
quit -noprompt
