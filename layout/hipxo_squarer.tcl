# Run by make layout in build/gds with the kit's Magic startup file, this script writes
# hipxo_squarer.gds there. Lengths are in um and land on the 5 nm grid.

source [file join [file dirname [info script]] draw.tcl]

# floorplan
set ysub 0.5
set ynt 4.5
set ypb 7.7
set ytap 14.9
set yr0 16.5
set xe 25.0

# channel tracks on metal3
set t_w 4.88
set t_on3 5.5
set t_on 6.1
set t_z 6.7
set t_onb 7.32
set l_y 5.7

# bus to the resistors on metal3
set b_a 14.3
set b_b 14.9
set b_x 15.5
set b_z 16.1

# pmos flipped, gates facing the channel
proc pstrip {name w l nf x} {global ypb; strip $name pmos $w $l $nf $x [expr {$ypb + $w / 2.0}]}
proc nstrip {name w l nf x} {global ynt; strip $name nmos $w $l $nf $x [expr {$ynt - $w / 2.0}]}

pstrip pa 0.5 0.13 1 1.8
pstrip ha 6 0.13 2 3.3
pstrip p1 6 0.5 1 4.95
pstrip p2 2.1 0.5 1 7.15
pstrip hb 2.1 0.13 2 8.8
pstrip py 0.5 0.13 1 10.265
pstrip pf 4 0.13 2 11.75
pstrip po 1 0.13 2 13.45
pstrip pw 0.5 0.13 1 14.95
pstrip pd 6 0.13 2 16.45
nstrip ns1 3 0.13 1 3.055
nstrip n1 3 1 1 4.7
nstrip n2 1 1 1 6.9
nstrip ns2 1 0.13 1 8.545
nstrip nf 0.7 0.13 2 11.75
nstrip no 0.5 0.13 2 13.45
nstrip n4 1.2 0.13 1 16.705

# caps in one column
set xc 9.0
device cc sg13g2::cap_cmim w 11 l 11
device cf sg13g2::cap_cmim w 4.5 l 4.5
device c1 sg13g2::cap_cmim w 10 l 10
device c2 sg13g2::cap_cmim w 4.15 l 4.15

load hipxo_squarer

proc pbot {name} {expr {[sget $name y] - [sget $name w] / 2.0}}
proc place_flip {name} {
    global cells
    box values 0 0 0 0
    getcell [dict get $cells $name] v child 0 0 parent [g [sget $name x]] [g [expr {[sget $name y] - 0.095}]]
}
foreach name {pa ha p1 p2 hb py pf po pw pd} {place_flip $name}
foreach name {ns1 n1 n2 ns2 nf no n4} {place_strip $name}

# gate bars, widened to the x given
proc pbar {name j1 j2 args} {
    global ypb
    set hw [padw $name]
    set x1 [expr {[fin $name $j1] - $hw}]
    set x2 [expr {[fin $name $j2] + $hw}]
    foreach x $args {set x1 [expr {min($x1, $x)}]; set x2 [expr {max($x2, $x)}]}
    rect m1 $x1 [expr {$ypb - 0.6}] $x2 [expr {$ypb - 0.14}]
}
proc nbar {name j1 j2 args} {
    global ynt
    set hw [padw $name]
    set x1 [expr {[fin $name $j1] - $hw}]
    set x2 [expr {[fin $name $j2] + $hw}]
    foreach x $args {set x1 [expr {min($x1, $x)}]; set x2 [expr {max($x2, $x)}]}
    rect m1 $x1 [expr {$ynt + 0.14}] $x2 [expr {$ynt + 0.6}]
}
# gate vias to a channel track
proc pdrop {x t} {
    global ypb
    via 1 $x [expr {$ypb - 0.38}]
    vwire m2 $x $t [expr {$ypb - 0.38}] 0.2
    via 2 $x $t
}
proc nrise {x t} {
    global ynt
    via 1 $x [expr {$ynt + 0.38}]
    vwire m2 $x [expr {$ynt + 0.38}] $t 0.2
    via 2 $x $t
}
# gate strap, pmos bar to nmos bar
proc strap {x} {
    global ynt ypb
    vwire m1 $x [expr {$ynt + 0.3}] [expr {$ypb - 0.3}] 0.2
}
# drain column, pmos to nmos
proc drain {x} {
    global ynt ypb
    vwire m2 $x [expr {$ynt - 0.03}] [expr {$ypb + 0.03}] 0.2
}
proc ptop {name} {expr {[sget $name y] + [sget $name w] / 2.0}}
proc nbot {name} {expr {[sget $name y] - [sget $name w] / 2.0}}

# gates
pbar pa 0 0
pdrop [fin pa 0] $t_on
pbar ha 0 1
stack [fin ha 1] $t_onb 1 3
pbar p1 0 0
nbar n1 0 0
strap [fin p1 0]
pbar p2 0 0
nbar n2 0 0
strap [fin p2 0]
pbar hb 0 1
stack [fin hb 1] $t_onb 1 3
pbar py 0 0 [expr {[col py 1] + 0.6}]
pdrop [expr {[col py 1] + 0.45}] $t_on3
pbar pf 0 0
stack [fin pf 0] $t_onb 1 3
pbar pf 1 1
nbar nf 1 1
strap [fin pf 1]
nbar nf 0 0
nrise [fin nf 0] $t_on
pbar po 0 0
stack [fin po 0] $t_onb 1 3
pbar po 1 1
nbar no 1 1 [expr {[col no 2] + 0.69}]
strap [fin po 1]
nbar no 0 0
nrise [fin no 0] $t_on3
pbar pw 0 0
pdrop [fin pw 0] $t_on3
pbar pd 0 0
stack [fin pd 0] $t_onb 1 3
pbar pd 1 1
nbar n4 0 0 [expr {[col n4 1] + 0.69}]
strap [fin pd 1]
nbar ns1 0 0
nrise [fin ns1 0] $t_on
nbar ns2 0 0
nrise [fin ns2 0] $t_on3
hwire m3 0 [expr {[fin pd 0] + 0.2}] $t_onb 0.3
hwire m3 0 [expr {[fin nf 0] + 0.15}] $t_on 0.3
hwire m3 0 [expr {[fin pw 0] + 0.15}] $t_on3 0.3

# a and x up over their pmos fingers
via 1 [fin p1 0] [expr {$ypb - 0.38}]
vwire m2 [fin p1 0] [expr {$ypb - 0.38}] $b_a 0.2
via 2 [fin p1 0] $b_a
via 1 [fin p2 0] [expr {$ypb - 0.38}]
vwire m2 [fin p2 0] [expr {$ypb - 0.38}] $b_x 0.2
via 2 [fin p2 0] $b_x

# drains
drain [col p1 1]
vwire m2 [col p1 1] [expr {[ptop p1] - 0.1}] $b_b 0.2
via 2 [col p1 1] $b_b
drain [col p2 1]
via 1 [col p2 1] $l_y
vwire m2 [col py 0] $l_y [expr {$ypb + 0.1}] 0.2
via 1 [col py 0] $l_y
hwire m1 [col p2 1] [expr {[fin pf 1] + 0.1}] $l_y 0.2
drain [col pf 2]
vwire m2 [col pf 2] [expr {[ptop pf] - 0.1}] $b_z 0.2
via 2 [col pf 2] $b_z
via 2 [col pf 2] $t_z
set xzg [expr {[col no 2] + 0.54}]
hwire m3 [expr {[col pf 2] - 0.15}] [expr {$xzg + 0.15}] $t_z 0.3
via 2 $xzg $t_z
vwire m2 $xzg [expr {$ynt + 0.38}] $t_z 0.2
via 1 $xzg [expr {$ynt + 0.38}]
drain [col po 2]
via 2 [col po 2] $t_w
set xwg [expr {[col n4 1] + 0.54}]
hwire m3 [expr {[col po 2] - 0.15}] [expr {$xwg + 0.2}] $t_w 0.3
stack $xwg $t_w 1 3
drain [col pd 2]
via 2 [col pd 2] $t_on
hwire m3 [expr {[col pd 2] - 0.15}] $xe $t_on 0.3

# pmos sources and series nodes
proc up {x y1} {global ytap; vwire m1 $x $y1 $ytap 0.3}
foreach {name k} {pa 0 ha 0 hb 2 py 1 pf 0 po 0 pw 1 pd 0} {up [col $name $k] [expr {[ptop $name] - 0.2}]}
proc link {x1 x2 y} {
    global ypb
    foreach x [list $x1 $x2] {vwire m1 $x [expr {$ypb + 0.2}] [expr {$y + 0.1}] 0.3}
    hwire m1 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $y 0.2
}
link [col ha 2] [col p1 0] [expr {[ptop p1] + 0.3}]
link [col p2 0] [col hb 0] [expr {[ptop hb] + 0.3}]
link [col po 2] [col pw 0] [expr {[ptop po] + 0.3}]

# short columns, lengthened for the metal2 minimum area
foreach {name k} {nf 0 nf 1 no 0 no 1} {vwire m2 [col $name $k] [expr {[nbot $name] - 0.3}] [expr {[nbot $name] + 0.1}] 0.2}
foreach {name k} {pa 0 py 1 pw 0 pw 1} {vwire m2 [col $name $k] [expr {[ptop $name] - 0.1}] [expr {[ptop $name] + 0.35}] 0.2}

# nmos sources and series nodes
proc down {x y2} {global ysub; vwire m1 $x $ysub $y2 0.3}
foreach {name k} {ns1 0 ns2 1 nf 0 no 0 n4 0} {down [col $name $k] [expr {[nbot $name] + 0.2}]}
proc ulink {x1 x2 y} {
    foreach x [list $x1 $x2] {vwire m1 $x [expr {$y - 0.1}] [expr {$y + 0.6}] 0.3}
    hwire m1 [expr {$x1 - 0.15}] [expr {$x2 + 0.15}] $y 0.2
}
ulink [col ns1 1] [col n1 0] [expr {[nbot n1] - 0.3}]
ulink [col n2 0] [col ns2 0] [expr {[nbot n2] - 0.3}]

# well and ties
rect nwell 1.0 [expr {$ypb - 0.31}] 17.5 [expr {$ytap + 0.39}]
tap n 1.4 [expr {$ytap - 0.08}] 17.1 [expr {$ytap + 0.08}]
rect m1 0 [expr {$ytap - 0.08}] 1.45 [expr {$ytap + 0.08}]
tap p 0.3 [expr {$ysub - 0.08}] 24.85 [expr {$ysub + 0.08}]
rect m1 0 [expr {$ysub - 0.08}] 0.35 [expr {$ysub + 0.08}]

# resistor chain a-rb-b-r1-x-r2-z, ends on the bottom heads
proc chain {name l nx x} {
    global yr0
    set y [expr {$yr0 + $l / 2.0 + 1.17}]
    resistor $name rhigh 0.5 $l $nx $x $y
    for {set i 0} {$i < $nx - 1} {incr i} {
        set s [expr {$i % 2 == 0 ? 1 : -1}]
        hwire m1 [expr {[seg $x $nx 0.5 $i] - 0.23}] [expr {[seg $x $nx 0.5 [expr {$i + 1}]] + 0.23}] [head $y $l $s] 0.29
    }
    return [head $y $l -1]
}
set xrb [expr {[col pa 1] + 4.41}]
set xr1 [expr {$xrb + 5.4 + 0.6 + 1.48}]
set xr2 [expr {$xr1 + 1.48 + 0.6 + 4.42}]
set yh [chain rb 33.8 10 $xrb]
chain r1 25.5 2 $xr1
chain r2 36.75 8 $xr2
proc drop {x yh yb} {
    via 1 $x $yh
    vwire m2 $x $yb $yh 0.2
    via 2 $x $yb
}
drop [seg $xrb 10 0.5 0] $yh $b_a
vwire m2 [col pa 1] [expr {[ptop pa] - 0.1}] $yh 0.2
drop [seg $xrb 10 0.5 9] $yh $b_b
drop [seg $xr1 2 0.5 0] $yh $b_b
drop [seg $xr1 2 0.5 1] $yh $b_x
drop [seg $xr2 8 0.5 0] $yh $b_x
drop [seg $xr2 8 0.5 7] $yh $b_z

# guard rings to vss
set yg [expr {$yr0 + 0.18}]
hwire m1 [expr {$xrb + 5.2}] [expr {$xr1 - 1.28}] $yg 0.16
hwire m1 [expr {$xr1 + 1.28}] [expr {$xr2 - 4.22}] $yg 0.16
set xv [expr {$xr2 + 4.24}]
via 1 $xv [expr {$yg + 1.0}]
vwire m2 $xv $ysub [expr {$yg + 1.0}] 0.2
via 1 $xv $ysub

# bus
set x_b 16.2
set x_x 18.0
set x_z 21.0
hwire m3 [expr {[col pa 1] - 0.15}] [expr {[fin p1 0] + 0.15}] $b_a 0.3
hwire m3 [expr {[col p1 1] - 0.15}] [expr {$x_b + 0.25}] $b_b 0.3
hwire m3 [expr {[fin p2 0] - 0.15}] [expr {$x_x + 0.25}] $b_x 0.3
hwire m3 [expr {[col pf 2] - 0.15}] [expr {[seg $xr2 8 0.5 7] + 0.15}] $b_z 0.3

# a and x plates joined on metal5, b plates on the top metal
set ycc 24.1
set ycf 33.35
set yc1 42.1
set yc2 50.675
place cc $xc $ycc
place cf $xc $ycf
place c1 $xc $yc1
place c2 $xc $yc2
rect m5 [expr {$xc - 2.85}] [expr {$ycc + 6.0}] [expr {$xc + 2.85}] [expr {$ycf - 2.75}]
rect m5 [expr {$xc - 2.675}] [expr {$yc1 + 5.5}] [expr {$xc + 2.675}] [expr {$yc2 - 2.575}]
rect m6 [expr {$xc - 2.05}] [expr {$ycf + 1.9}] [expr {$xc + 2.05}] [expr {$yc1 - 4.65}]

# a to the cc and cf plates
set x_a 3.5
via 3 $x_a $b_a
vwire m4 $x_a $b_a 18.8
via 4 $x_a 18.6

# top plates to metal4 through metal5 islands
proc tab {x y} {
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    via 5 $x $y
    via 4 $x $y
}
rect m6 0 23.0 4.0 25.0
tab 1.2 24.0
rect m4 0 23.75 1.45 24.25
rect m6 [expr {$xc + 4.0}] 38.0 [expr {$x_b + 1.0}] 40.0
tab $x_b 39.0
via 3 $x_b $b_b
vwire m4 $x_b $b_b 39.3
rect m6 [expr {$xc + 1.0}] 49.5 [expr {$x_z + 1.0}] 51.5
tab $x_z 50.5
via 3 $x_z $b_z
vwire m4 $x_z $b_z 50.8

# x to the c1 and c2 plates
rect m5 [expr {$xc + 5.0}] 44.0 [expr {$x_x + 0.5}] 46.0
via 4 $x_x 45.0
via 3 $x_x $b_x
vwire m4 $x_x $b_x 45.3

# ports
pin vdd m1 0.2 $ytap
pin vss m1 0.2 $ysub
pin in m4 0.25 24.0
pin on m3 0.25 $t_on
pin onb m3 0.25 $t_onb
pin on3 m3 0.25 $t_on3
pin out m3 [expr {$xe - 0.25}] $t_on

gds write hipxo_squarer.gds
gds_append hipxo_squarer.gds hipxo_squarer $marks
quit -noprompt
