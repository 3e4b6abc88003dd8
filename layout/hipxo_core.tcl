# Run by make layout in build/gds with the kit's Magic startup file, this script writes
# hipxo_core.gds there. Lengths are in um and land on the 5 nm grid.

source [file join [file dirname [info script]] draw.tcl]

# floorplan
set xl 2.0
set xla 7.49
set xlb 19.01
set xlc 13.25
set xr 38.83
set ym 21.2
set ynb [expr {$ym - 3.71}]
set yna [expr {$ym + 3.71}]
set ypb [expr {$ym + 11.0}]
set ypa [expr {$ypb + 7.42}]
set yh [expr {$ypa + 11.0}]

# trunks on metal4
set t_xi 0.25
set t_on 3.68
set t_vssl 4.8
set t_s1 6.0
set t_s2 7.0
set t_a 23.6
set t_b 25.4
set t_pd 34.5
set t_p3 36.5
set t_s3 40.0
set t_on3 43.0
set t_vssr 45.5
set t_vdd 48.0
set t_xo 52.0

# stage 1 and 2 headers, ABBAABBA units
strip h12 pmos 10 0.5 18 $xlc $yh
# stage 3 header, three units
strip h3 pmos 10 0.5 26 $xr $yh
# stage 1 and 2 input pmos, cross-coupled quad, each island in the well of its source
strip pa1 pmos 5 0.5 10 $xla $ypa
strip pb1 pmos 5 0.5 10 $xlb $ypa
strip pb2 pmos 5 0.5 10 $xla $ypb
strip pa2 pmos 5 0.5 10 $xlb $ypb
# stage 3 input pmos
strip p3a pmos 5 0.5 26 $xr $ypa
strip p3b pmos 5 0.5 26 $xr $ypb
# stage 1 and 2 input nmos, cross-coupled quad
set xna 9.44
set xnb 16.76
strip na1 nmos 5 0.65 6 $xna $yna
strip nb1 nmos 5 0.65 6 $xnb $yna
strip nb2 nmos 5 0.65 6 $xna $ynb
strip na2 nmos 5 0.65 6 $xnb $ynb
# stage 1 and 2 footers, ABBA
strip f12 nmos 10 0.13 6 3.68 $ym
# stage 3 input nmos and footer
strip n3a nmos 5 0.65 14 33.96 $yna
strip n3b nmos 5 0.65 14 33.96 $ynb
strip f3 nmos 10 0.13 8 44.35 $ym
# stage-3 header switch
strip mtp pmos 4 0.13 1 39.0 10.0
strip mpu pmos 2 0.13 1 41.0 10.0
strip mip pmos 1 0.13 1 43.0 10.0
strip mtn nmos 2 0.13 1 39.0 5.0
strip min nmos 0.5 0.13 1 43.0 5.0

device cd sg13g2::cap_cmim w 32 l 32
device cf sg13g2::cap_cmim w 6 l 6

load hipxo_core
foreach name [dict keys $strips] {place_strip $name}

# header strips
foreach name {h12 h3} {dummies $name}
set yv [expr {$yh - 3.3}]
hwire m3 $xl 51.3 $yv
for {set k 1} {$k <= 17} {incr k 2} {sd h12 $yv $k}
sd h12 $yv 0 18
for {set k 1} {$k <= 25} {incr k 2} {sd h3 $yv $k}
sd h3 $yv 0 26
hwire m3 [col h12 0] [col h12 18] $yh
hwire m3 [col h12 0] [col h12 18] [expr {$yh + 3.3}]
sd h12 $yh 2 8 10 16
sd h12 [expr {$yh + 3.3}] 4 6 12 14
hwire m3 [col h3 0] [col h3 26] [expr {$yh + 3.3}]
for {set k 2} {$k <= 24} {incr k 2} {sd h3 [expr {$yh + 3.3}] $k}
hwire m3 [expr {[col h12 0] - 0.2}] [expr {[col h12 18] + 0.2}] [slot h12 1]
gate h12 1 16 1 2 6 10 14
hwire m3 [expr {[col h3 0] - 0.2}] [expr {[col h3 26] + 0.2}] [slot h3 1]
gate h3 1 24 1 2 6 10 14 18 22
# header well and its tie to vdd
set ytap [expr {$yh - 6.0}]
rect nwell $xl [expr {$ytap - 0.39}] 51.36 [expr {$yh + 5.31}]
tap n 2.35 [expr {$ytap - 0.08}] 51.05 [expr {$ytap + 0.08}]
foreach x {2.6 24.3 51.0} {
    via 1 $x $ytap
    rect m2 [expr {$x - 0.1}] $ytap [expr {$x + 0.1}] $yv
    via 2 $x $yv
}

# input pmos quad, rails s1 s2 a b, gate rails xi and a
foreach name {pa1 pb1 pb2 pa2} {dummies $name}
foreach {row y sgn} [list a $ypa 1 b $ypb -1] {
    foreach {net off x1 x2} [list s1 -1.65 2.24 24.26 s2 -0.55 2.24 24.26 a 0.55 2.94 23.85 b 1.65 2.94 25.65] {
        set yr($row,$net) [expr {$y + $sgn * $off}]
        hwire m3 $x1 $x2 $yr($row,$net)
    }
}
foreach {name row s d} {pa1 a s1 a pb1 a s2 b pb2 b s2 b pa2 b s1 a} {
    sd $name $yr($row,$s) 0 1 3 5 7 9 10
    sd $name $yr($row,$d) 2 4 6 8
}
foreach {name n} {pa1 1 pb1 2 pb2 2 pa2 1} {gate $name 1 8 $n 2 6}
foreach name {pa1 pb2} {hwire m3 [expr {$t_xi - 0.25}] [expr {[col pa2 10] + 0.2}] [slot $name 1]}
foreach name {pa1 pb2} {hwire m3 $xl [expr {$t_a + 0.25}] [slot $name 2]}
# island wells, each tied to its source
foreach {name net side} {pa1 s1 -1 pb1 s2 1 pb2 s2 -1 pa2 s1 1} {
    set y [sget $name y]
    set row [expr {$name in {pa1 pb1} ? "a" : "b"}]
    set xd [expr {[sget $name x] + $side * (4.4 + 0.15)}]
    set xt [expr {$xd + $side * 0.55}]
    set xw [expr {$xt + $side * 0.39}]
    set xn [expr {[sget $name x] - $side * 4.86}]
    rect nwell [expr {min($xw, $xn)}] [expr {$y - 2.81}] [expr {max($xw, $xn)}] [expr {$y + 2.81}]
    tap n [expr {$xt - 0.08}] [expr {$y - 2.0}] [expr {$xt + 0.08}] [expr {$y + 2.0}]
    stack $xt $yr($row,$net) 1 3
}

# stage-3 input pmos, rails s3 and xo, gate rail b
foreach name {p3a p3b} {dummies $name}
foreach {name row sgn} {p3a a 1 p3b b -1} {
    set y [sget $name y]
    set ys($row) [expr {$y - $sgn * 1.0}]
    set ypo($row) [expr {$y + $sgn * 1.0}]
    hwire m3 26.5 51.15 $ys($row)
    hwire m3 [col $name 0] [expr {$t_xo + 0.25}] $ypo($row)
    for {set k 1} {$k <= 25} {incr k 2} {sd $name $ys($row) $k}
    sd $name $ys($row) 0 26
    for {set k 2} {$k <= 24} {incr k 2} {sd $name $ypo($row) $k}
    hwire m3 [expr {$t_b - 0.25}] [expr {[col $name 26] + 0.2}] [slot $name 1]
    gate $name 1 24 1 2 6 10 14 18 22
    foreach xt {26.69 50.97} {
        tap n [expr {$xt - 0.08}] [expr {$y - 2.0}] [expr {$xt + 0.08}] [expr {$y + 2.0}]
        stack $xt $ys($row) 1 3
    }
}
rect nwell 26.3 [expr {$ypb - 2.81}] 51.36 [expr {$ypa + 2.81}]

# input nmos quad, rails f1 f2 a b, gate rails xi and a, footers on the f1 and f2 rails
foreach name {na1 nb1 nb2 na2 f12} {dummies $name}
foreach {row y sgn} [list a $yna 1 b $ynb -1] {
    foreach {net off x1 x2} [list f1 -1.65 [col f12 0] 20.0 f2 -0.55 [col f12 0] 20.0 a 0.55 6.2 23.85 b 1.65 6.2 25.65] {
        set yn($row,$net) [expr {$y + $sgn * $off}]
        hwire m3 $x1 $x2 $yn($row,$net)
    }
}
foreach {name row s d} {na1 a f1 a nb1 a f2 b nb2 b f2 b na2 b f1 a} {
    sd $name $yn($row,$s) 0 1 3 5 6
    sd $name $yn($row,$d) 2 4
}
foreach {name n} {na1 1 nb1 2 nb2 2 na2 1} {gate $name 1 4 $n 1 4}
foreach name {na1 nb2} {hwire m3 [expr {$t_xi - 0.25}] [expr {[col na2 6] + 0.2}] [slot $name 1]}
foreach name {na1 nb2} {hwire m3 6.2 [expr {$t_a + 0.25}] [slot $name 2]}
foreach row {a b} {
    sd f12 $yn($row,f1) 0 1 5 6
    sd f12 $yn($row,f2) 3
}
set yvss [expr {$ym + 1.15}]
hwire m3 [col f12 0] [col f12 6] $yvss
sd f12 $yvss 2 4
hwire m3 [expr {[col f12 0] - 0.2}] [expr {[col f12 6] + 0.2}] [slot f12 1]
gate f12 1 4 1 1 4

# stage-3 input nmos and footer, rails f3 and xo, gate rails b and on3
foreach name {n3a n3b f3} {dummies $name}
foreach {name row sgn} {n3a a 1 n3b b -1} {
    set y [sget $name y]
    set yf($row) [expr {$y - $sgn * 1.1}]
    set yno($row) [expr {$y + $sgn * 1.0}]
    hwire m3 [col $name 0] [col f3 8] $yf($row)
    hwire m3 [col $name 0] [expr {$t_xo + 0.25}] $yno($row)
    sd $name $yf($row) 0 1 3 5 7 9 11 13 14
    sd $name $yno($row) 2 4 6 8 10 12
    hwire m3 [expr {$t_b - 0.25}] [expr {[col $name 14] + 0.2}] [slot $name 1]
    gate $name 1 12 1 2 6 10
    sd f3 $yf($row) 2 4 6
}
hwire m3 [col f3 0] [col f3 8] $yvss
sd f3 $yvss 0 1 3 5 7 8
hwire m3 [expr {[col f3 0] - 0.2}] [expr {[col f3 8] + 0.2}] [slot f3 1]
gate f3 1 6 1 1 6

# substrate ties below the amplifier
set ysub [expr {$ym - 7.2}]
tap p 2.2 [expr {$ysub - 0.08}] 51.2 [expr {$ysub + 0.08}]

# trunks
vwire m4 $t_xi 12.3 [slot pa1 1]
foreach name {pa1 pb2 na1 nb2} {via 3 $t_xi [slot $name 1]}
vwire m4 $t_s1 $yr(b,s1) $yh
vwire m4 $t_s2 $yr(b,s2) [expr {$yh + 3.3}]
foreach row {a b} {
    via 3 $t_s1 $yr($row,s1)
    via 3 $t_s2 $yr($row,s2)
}
via 3 $t_s1 $yh
via 3 $t_s2 [expr {$yh + 3.3}]
vwire m4 $t_a 10.4 [slot pa1 2]
foreach row {a b} {
    via 3 $t_a $yr($row,a)
    via 3 $t_a $yn($row,a)
}
foreach name {pa1 pb2 na1 nb2} {via 3 $t_a [slot $name 2]}
vwire m4 $t_b 11.0 [slot p3a 1]
foreach row {a b} {
    via 3 $t_b $yr($row,b)
    via 3 $t_b $yn($row,b)
}
foreach name {p3a p3b n3a n3b} {via 3 $t_b [slot $name 1]}
vwire m4 $t_s3 $ys(b) [expr {$yh + 3.3}]
foreach row {a b} {via 3 $t_s3 $ys($row)}
via 3 $t_s3 [expr {$yh + 3.3}]
vwire m4 $t_xo 0.55 $ypo(a)
foreach row {a b} {
    via 3 $t_xo $ypo($row)
    via 3 $t_xo $yno($row)
}
vwire m4 $t_on 0.0 [slot f12 1]
via 3 $t_on [slot f12 1]
vwire m4 $t_vssl $ysub $yvss
via 3 $t_vssl $yvss
stack $t_vssl $ysub 1 4
vwire m4 $t_vssr 2.3 $yvss
via 3 $t_vssr $yvss
stack $t_vssr $ysub 1 4
stack $t_vssr 2.5 1 4
vwire m4 $t_on3 0.0 [slot f3 1]
via 3 $t_on3 [slot f3 1]
vwire m4 $t_p3 8.0 [slot h3 1]
via 3 $t_p3 [slot h3 1]
vwire m4 $t_vdd 10.0 $yv
via 3 $t_vdd $yv

# pbias filter capacitor over the amplifier, top plate vdd
place cd 18.6 40.4
foreach x {8.0 13.0 18.0} {stack $x [slot h12 1] 3 5}
vwire m4 $t_pd 7.0 24.5
via 4 $t_pd 24.5
rect m6 33.0 48.0 39.4 50.0
rect m5 37.4 48.0 39.4 50.0
via 5 38.4 49.0
vwire m4 38.4 [expr {$yv - 0.3}] 49.3
via 4 38.4 49.0
via 3 38.4 $yv

# self-bias resistor, 15 rhigh segments in series from xi at the top left to xo at the bottom right
set xrb 10.05
set yrb 7.3
resistor rb rhigh 0.5 10 15 $xrb $yrb
for {set i 0} {$i < 14} {incr i} {
    set s [expr {$i % 2 == 0 ? -1 : 1}]
    hwire m1 [expr {[seg $xrb 15 0.5 $i] - 0.23}] [expr {[seg $xrb 15 0.5 [expr {$i + 1}]] + 0.23}] [head $yrb 10 $s] 0.29
}
set x0 [seg $xrb 15 0.5 0]
stack $x0 [head $yrb 10 1] 1 3
hwire m3 [expr {$t_xi - 0.25}] [expr {$x0 + 0.15}] [head $yrb 10 1]
via 3 $t_xi [head $yrb 10 1]
set x14 [seg $xrb 15 0.5 14]
stack $x14 [head $yrb 10 -1] 1 3
vwire m3 $x14 0.8 [head $yrb 10 -1] 0.3
hwire m3 [expr {$x14 - 0.15}] [expr {$t_xo + 0.25}] 0.8
via 3 $t_xo 0.8

# feedback resistor across stage 2, two rppd segments in series, and its capacitor above it
set xrf 24.5
set yrf 7.3
resistor rf rppd 1 7.5 2 $xrf $yrf
hwire m1 [expr {[seg $xrf 2 1 0] - 0.48}] [expr {[seg $xrf 2 1 1] + 0.48}] [head $yrf 7.5 -1] 0.29
stack $t_a [head $yrf 7.5 1] 1 4
stack $t_b [head $yrf 7.5 1] 1 4
place cf $xrf $yrf
via 4 $t_a 10.6
rect m6 24.58 9.0 26.22 13.5
rect m5 24.4 11.7 26.4 13.5
via 5 $t_b 12.6
via 4 $t_b 12.6
vwire m4 $t_b 11.0 13.0

# pbias filter resistor, two rppd segments in series
set xrd 34.99
set yrd 7.3
resistor rd rppd 0.5 9.5 2 $xrd $yrd
hwire m1 [expr {[seg $xrd 2 0.5 0] - 0.23}] [expr {[seg $xrd 2 0.5 1] + 0.23}] [head $yrd 9.5 -1] 0.29
stack $t_pd [head $yrd 9.5 1] 1 4
set xpb [seg $xrd 2 0.5 1]
stack $xpb [head $yrd 9.5 1] 1 4
vwire m4 $xpb 0.0 [expr {[head $yrd 9.5 1] + 0.3}]

# guard rings to the substrate ties
foreach {x y} [list $xrb [expr {$yrb + 6.0}] $xrf [expr {$yrf + 4.75}] $xrd [expr {$yrd + 5.75}]] {
    rect m1 [expr {$x - 0.5}] [expr {$y - 0.1}] [expr {$x + 0.5}] $ysub
}

# stage-3 header switch, local inverter, transmission gate and pull-up
rect nwell 37.9 [expr {10.0 - 2.31}] 44.7 [expr {10.0 + 2.31}]
tap n 44.22 9.0 44.38 11.0
tap p 37.7 2.42 47.0 2.58
# gate bars run right of each device to their vias
foreach name {mtp mpu mip mtn min} {
    set x [fin $name 0]
    set t [top $name]
    rect m1 [expr {$x - 0.13}] [expr {$t + 0.14}] [expr {$x + 0.95}] [expr {$t + 0.6}]
    via 1 [expr {$x + 0.8}] [expr {$t + 0.38}]
    rect m2 [expr {$x + 0.6}] [expr {$t + 0.255}] [expr {$x + 1.0}] [expr {$t + 0.655}]
    via 2 [expr {$x + 0.8}] [slot $name 1]
}
# pbiasd and pbias3 columns of the transmission gate
vwire m2 [col mtp 0] 4.2 11.8 0.2
vwire m2 [col mtp 1] 4.2 11.8 0.2
hwire m3 [expr {$t_pd - 0.25}] [expr {[col mtp 0] + 0.15}] 7.0
via 3 $t_pd 7.0
via 2 [col mtp 0] 7.0
hwire m3 [expr {$t_p3 - 0.25}] [expr {[col mtp 1] + 0.15}] 8.2 0.3
via 3 $t_p3 8.2
via 2 [col mtp 1] 8.2
hwire m3 [col mtp 1] [col mpu 0] 10.0 0.3
sd mtp 10.0 1
sd mpu 10.0 0
# vdd
hwire m3 [expr {[col mpu 1] - 0.15}] [expr {$t_vdd + 0.25}] 10.0 0.3
sd mpu 10.0 1
sd mip 10.0 1
stack 44.3 10.0 1 3
via 3 $t_vdd 10.0
# on3b to the transmission gate
vwire m2 [col mip 0] 4.8 12.68 0.2
hwire m3 [expr {[fin mtp 0] + 0.65}] [expr {[col mip 0] + 0.15}] [slot mtp 1] 0.3
via 2 [col mip 0] [slot mtp 1]
# on3
hwire m3 [expr {[fin mtn 0] + 0.65}] [expr {[fin min 0] + 0.95}] [slot mtn 1] 0.3
vwire m3 [expr {[fin min 0] + 0.8}] [slot min 1] [slot mtn 1] 0.3
hwire m3 [expr {[fin mpu 0] + 0.65}] [expr {[fin mip 0] + 0.95}] [slot mpu 1] 0.3
vwire m3 [expr {[fin mip 0] + 0.8}] [slot mip 1] [slot mpu 1] 0.3
via 3 $t_on3 [slot mtn 1]
via 3 $t_on3 [slot mpu 1]
# vss
rect m1 [expr {[col min 1] - 0.15}] 2.5 [expr {[col min 1] + 0.15}] 5.0
vwire m2 [col min 1] 4.3 5.22 0.2

# ports
pin vdd m3 2.3 $yv
pin vss m1 2.4 $ysub
pin xi m4 $t_xi 12.6
pin xo m4 $t_xo 0.8
pin pbias m4 $xpb 0.25
pin on m4 $t_on 0.25
pin on3 m4 $t_on3 0.25

gds write hipxo_core.gds
gds_append hipxo_core.gds hipxo_core $marks
quit -noprompt
