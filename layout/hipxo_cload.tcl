# Run by make layout in build/gds with the kit's Magic startup file, this script writes
# hipxo_cload.gds there. Lengths are in um and land on the 5 nm grid.

source [file join [file dirname [info script]] draw.tcl]

proc bank {from to x1 y1 x2 y2} {
    for {set n $from} {$n < $to} {incr n} {vias $n $x1 $y1 $x2 $y2}
}

# resistor segments joined in series by metal1, both ends on side s (1 top, -1 bottom)
proc chain {x y w l nx s} {
    for {set i 0} {$i < $nx - 1} {incr i} {
        set side [expr {$i % 2 == 0 ? -$s : $s}]
        hwire m1 [expr {[seg $x $nx $w $i] - 0.23}] [expr {[seg $x $nx $w [expr {$i + 1}]] + 0.23}] [head $y $l $side] 0.29
    }
}
# a point on the metal1 of a resistor's guard ring, centre of its bottom or left side
proc ring_bottom {y l} {expr {$y - $l / 2.0 - 0.99}}
proc ring_left {x nx w} {expr {$x - (($nx - 1) * ($w + 0.48) + $w) / 2.0 - 0.56}}

# floorplan: units on a pitch of 42 um, xi in columns 0 to 2, xo in columns 3 and 4 past a gap
set pitch 42.0
set gap 3.0
proc ux {c} {global pitch gap; expr {20.6 + $c * $pitch + ($c >= 3 ? $gap : 0)}}
proc uy {r} {global pitch; expr {20.6 + $r * $pitch}}
set xr [expr {[ux 4] + 20.6}]
set yt [expr {[uy 4] + 20.6}]

device c40 sg13g2::cap_cmim w 40 l 40
device c36 sg13g2::cap_cmim w 36.5 l 36.5
device c10 sg13g2::cap_cmim w 10 l 10

# switches
strip xs1 nmos 10 0.13 2 36.0 10.0
strip xs2 nmos 10 0.13 1 178.0 91.5

# range logic, nmos row and pmos row
set yn 8.0
set yp 19.0
strip xni nmos 0.5 0.13 1 176.0 $yn
strip xnd nmos 1 0.13 1 179.0 $yn
strip xnc1 nmos 0.5 0.13 1 182.0 $yn
strip xnc2 nmos 0.5 0.13 1 185.0 $yn
strip xpi pmos 1 0.13 1 176.0 $yp
strip xpd pmos 2 0.13 1 179.0 $yp
strip xpc1 pmos 0.5 0.13 1 182.0 $yp
strip xpc2 pmos 0.5 0.13 1 185.0 $yp
strip xpm pmos 0.5 0.13 1 188.0 $yp

load hipxo_cload
foreach name [dict keys $strips] {place_strip $name}

# capacitor units
for {set r 0} {$r < 5} {incr r} {
    foreach c {0 1 2 3} {place c40 [ux $c] [uy $r]}
    if {$r >= 2} {place c36 [ux 4] [uy $r]}
}
set xcm_x 196.0
set xcm_y 52.0
place c10 $xcm_x $xcm_y

# bottom plates: p1 in column 0, p2 over C2b, vss over the rest; vss leaves the units as a
# frame of arms under 30 um wide, since wider metal5 off the units would need slits
rect m5 0 0 41.2 $yt
rect m5 [expr {[ux 4] - 18.85}] [expr {[uy 2] - 18.85}] [expr {[ux 4] + 18.85}] [expr {[uy 4] + 18.85}]
rect m5 42.0 0 [expr {[ux 3] + 20.6}] $yt
rect m5 [expr {[ux 3] + 20.6}] 0 185.0 83.2
rect m5 185.0 0 $xr 6.0
rect m5 185.0 77.0 $xr 83.2
rect m5 185.0 49.0 191.0 55.0

# top plates, xi and xo apart
rect m6 0.8 0.8 [expr {[ux 2] + 19.8}] [expr {$yt - 0.8}]
rect m6 [expr {[ux 3] - 19.8}] 0.8 [expr {[ux 3] + 19.8}] [expr {$yt - 0.8}]
rect m6 [expr {[ux 3] + 19.8}] [expr {[uy 2] - 18.05}] [expr {[ux 4] + 18.05}] [expr {[uy 4] + 18.05}]

# xcm's top plate down to mid on metal3
rect m6 [expr {$xcm_x + 4.0}] 50.5 209.5 53.5
rect m5 206.0 48.8 211.4 55.2
set xmid 208.7
stack $xmid $xcm_y 3 6

# xs1 on p1, its rails and banks
sd xs1 6.2 0 2
sd xs1 7.0 0 2
sd xs1 7.8 0 2
sd xs1 8.6 0 2
sd xs1 11.4 1
sd xs1 12.2 1
sd xs1 13.0 1
sd xs1 13.8 1
rect m3 5.0 5.4 48.0 9.4
rect m3 30.0 10.6 36.4 14.6
bank 3 5 43.0 5.8 47.0 9.0
bank 3 5 30.4 11.0 34.0 14.2
hwire m3 [expr {[fin xs1 0] - 0.2}] 37.4 [slot xs1 1]
gate xs1 0 1 1 0
tap p 37.5 5.0 37.66 15.0
stack 37.58 7.0 1 3

# xrp1 from p1 to mid, 16 rhigh segments of 23 um
set xrp1_x 12.0
set xrp1_y 24.0
resistor xrp1 rhigh 0.5 23 16 $xrp1_x $xrp1_y
chain $xrp1_x $xrp1_y 0.5 23 16 1
stack [seg $xrp1_x 16 0.5 0] [head $xrp1_y 23 1] 1 5
stack [seg $xrp1_x 16 0.5 15] [head $xrp1_y 23 1] 1 3
stack $xrp1_x [ring_bottom $xrp1_y 23] 1 3
vwire m3 $xrp1_x 9.0 [ring_bottom $xrp1_y 23] 0.4

# mid along the bottom
set ymid 37.5
hwire m3 [expr {[seg $xrp1_x 16 0.5 15] - 0.25}] [expr {$xmid + 0.25}] $ymid
vwire m3 [seg $xrp1_x 16 0.5 15] [head $xrp1_y 23 1] $ymid
vwire m3 $xmid $ymid 88.26

# xrt from top to mid and xrm from mid to vss, 40 rhigh segments of 25 um each
set xrt_x 150.0
set xrt_y 22.0
set xrm_y 56.0
resistor xrt rhigh 0.5 25 40 $xrt_x $xrt_y
resistor xrm rhigh 0.5 25 40 $xrt_x $xrm_y
chain $xrt_x $xrt_y 0.5 25 40 1
chain $xrt_x $xrm_y 0.5 25 40 -1
set x0 [seg $xrt_x 40 0.5 0]
set x39 [seg $xrt_x 40 0.5 39]
stack $x0 [head $xrt_y 25 1] 1 3
stack $x0 [head $xrm_y 25 -1] 1 3
vwire m3 $x0 [head $xrt_y 25 1] [head $xrm_y 25 -1]
stack $x39 [head $xrm_y 25 -1] 1 5
stack $x39 [head $xrt_y 25 1] 1 3
vwire m3 $x39 30.0 [head $xrt_y 25 1]
hwire m3 [expr {$x39 - 0.25}] 197.55 30.0
foreach y [list $xrt_y $xrm_y] {stack [ring_left $xrt_x 40 0.5] $y 1 5}

# xs2 on p2, rails down to vss and up to p2
foreach y {87.2 88.0 88.8 89.6 90.4} {sd xs2 $y 0}
foreach y {92.2 93.0 93.8 94.6 95.4} {sd xs2 $y 1}
rect m3 173.0 79.0 179.6 91.0
rect m3 173.0 91.8 178.6 96.2
bank 3 5 173.4 79.4 176.2 82.6
bank 3 5 173.4 92.2 176.2 95.8
tap p 179.2 86.5 179.36 96.5
stack 179.28 88.0 1 3
hwire m3 [expr {[fin xs2 0] - 0.2}] 194.25 [slot xs2 1]
gate xs2 0 0 1 0

# xrp2 from p2 to mid
set xrp2_x 198.0
set xrp2_y 100.0
resistor xrp2 rhigh 0.5 23 16 $xrp2_x $xrp2_y
chain $xrp2_x $xrp2_y 0.5 23 16 -1
stack [seg $xrp2_x 16 0.5 0] [head $xrp2_y 23 -1] 1 5
stack [seg $xrp2_x 16 0.5 15] [head $xrp2_y 23 -1] 1 3
hwire m3 [expr {[seg $xrp2_x 16 0.5 15] - 0.15}] [expr {$xmid + 0.25}] [head $xrp2_y 23 -1] 0.3
stack 200.0 [ring_bottom $xrp2_y 23] 1 3
vwire m3 200.0 81.0 [ring_bottom $xrp2_y 23] 0.4
stack 200.0 81.0 3 5

# logic rails: nmos terminals below the nmos row, gates above; the same for the pmos row
set rails {
    vss 3.0 nc 3.8 ncut 4.6 nsw 5.4 nrangeb 6.2
    nrange 10.0 ngrangeb 10.8 non 11.6
    vdd 13.0 prangeb 13.8 psw 14.6 pcut 15.4 top 16.2
    prange 21.5 pgrangeb 22.3 pon 23.1 pgcut 23.9
}
foreach {net y} $rails {
    set ry($net) $y
    hwire m3 174.5 [expr {$net eq "vss" ? 201.2 : 198.0}] $y 0.3
}
foreach {name s d g} {
    xni vss nrangeb nrange  xnd vss nsw ngrangeb  xnc1 nc ncut ngrangeb  xnc2 vss nc non
    xpi vdd prangeb prange  xpd vdd psw pgrangeb  xpc1 vdd pcut pgrangeb  xpc2 vdd pcut pon
    xpm vdd top pgcut
} {
    term $name 0 $ry($s)
    term $name 1 $ry($d)
    gterm $name $ry($g)
}
# nets joined across the rails on metal4
set trunks {
    range 192.5 {nrange prange}
    rangeb 193.3 {nrangeb ngrangeb prangeb pgrangeb}
    sw 194.1 {nsw psw}
    cut 194.9 {ncut pcut pgcut}
    on 195.7 {non pon}
    vdd 196.5 {vdd}
    top 197.3 {top}
}
foreach {net x taps} $trunks {
    foreach r $taps {via 3 $x $ry($r)}
}
vwire m4 192.5 0.0 $ry(prange) 0.3
vwire m4 193.3 $ry(nrangeb) $ry(pgrangeb) 0.3
vwire m4 194.1 $ry(nsw) [slot xs2 1] 0.3
vwire m4 194.9 $ry(ncut) $ry(pgcut) 0.3
vwire m4 195.7 0.0 $ry(pon) 0.3
vwire m4 196.5 0.0 $ry(vdd) 0.3
vwire m4 197.3 $ry(top) 30.0 0.3
via 3 197.3 30.0
via 3 194.1 [slot xs2 1]
# sw to xs1 above the logic
set ysw 26.0
via 3 194.1 $ysw
hwire m3 37.0 194.25 $ysw
vwire m3 37.2 [slot xs1 1] $ysw 0.4
foreach x {199.2 200.0 200.8} {stack $x $ry(vss) 3 5}

# pmos well and its tie, nmos ties
rect nwell 175.0 17.4 191.3 20.6
tap n 190.5 18.2 190.66 19.8
via 1 190.58 18.6
rect m2 190.48 $ry(vdd) 190.68 18.6
via 2 190.58 $ry(vdd)
tap p 174.6 1.2 189.0 1.36
via 1 174.8 1.28
rect m2 174.7 1.28 174.9 $ry(vss)
via 2 174.8 $ry(vss)

# ports
pin xi m6 62.6 [expr {$yt - 1.5}]
pin xo m6 [ux 3] [expr {$yt - 1.5}]
pin vss m5 100.0 0.5
pin vdd m4 196.5 0.2
pin range m4 192.5 0.2
pin on m4 195.7 0.2

gds write hipxo_cload.gds
gds_append hipxo_cload.gds hipxo_cload $marks
quit -noprompt
