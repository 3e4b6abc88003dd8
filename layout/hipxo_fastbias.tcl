# Run by make layout in build/gds with the kit's Magic startup file, this script writes
# hipxo_fastbias.gds there. Lengths are in um and land on the 5 nm grid.

source [file join [file dirname [info script]] draw.tcl]

# floorplan
set ysub 0.5
set ytop 52.6
set yedge 52.8
set ynb 4.0
set yna 11.0
set ym 7.5
set ypb 20.0
set ypa 27.0
set yh 40.0
set xe 30.2

# trunks on metal4
set t_xi 0.25
set t_xo 1.25
set t_vss 7.0
set t_fbb 8.0
set t_fb 9.0
set t_vm 19.9
set t_vms 29.8
set t_vdd 16.0

# replica, the core's stage-1 finger geometry
strip h pmos 10 0.5 18 19.9 $yh
strip pla pmos 5 0.5 10 14.8 $ypa
strip pra pmos 5 0.5 10 25.0 $ypa
strip plb pmos 5 0.5 10 14.8 $ypb
strip prb pmos 5 0.5 10 25.0 $ypb
strip nla nmos 5 0.65 6 17.62 $yna
strip nra nmos 5 0.65 6 24.82 $yna
strip nlb nmos 5 0.65 6 17.62 $ynb
strip nrb nmos 5 0.65 6 24.82 $ynb
strip f nmos 10 0.13 6 11.9 $ym

# header gate switch
strip mtp pmos 4 0.13 1 13.0 48.4
strip mpu pmos 2 0.13 1 15.0 47.4
strip mtn nmos 2 0.13 1 22.0 47.4

# pin switch, replica hold, pull-downs
strip msin nmos 10 0.13 1 7.595 24.0
strip mvd nmos 1 0.13 1 5.6 31.0
# the generator's gate contact strip, if run to the ends, comes 0.15 um from the drain and
# source pads (M1.b), so it covers 90% of the gate
set ypd 26.42
foreach name {mdi mdo} {device $name sg13g2::sg13_lv_nmos w 0.15 l 50 nf 1 guard 0 viagate 0 topc 1 botc 0 polycov 90}
set xpd(mdi) 2.6
set xpd(mdo) 3.8

device csi sg13g2::cap_cmim w 6 l 6

load hipxo_fastbias
foreach name {h pla pra plb prb nla nra nlb nrb f mtp mpu mtn msin mvd} {place_strip $name}
# pull-downs on end, gate contact strip on the right
foreach name {mdi mdo} {
    box values 0 0 0 0
    getcell [dict get $cells $name] 90 child 0 0 parent [g $xpd($name)] [g $ypd]
}

# header rails
dummies h
set yv [expr {$yh - 2.0}]
set yhs [expr {$yh + 2.0}]
hwire m3 0 28.5 $yv
sd h $yv 0 18
for {set k 1} {$k <= 17} {incr k 2} {sd h $yv $k}
hwire m3 [expr {[col h 0] - 0.2}] [expr {$t_vms + 0.25}] $yhs
for {set k 2} {$k <= 16} {incr k 2} {sd h $yhs $k}
hwire m3 [expr {[col h 0] - 0.2}] [expr {[col h 18] + 0.2}] [slot h 1]
gate h 1 16 1 2 6 10 14

# header well, with the switch's pmos
set yt [expr {$yh - 5.6}]
rect nwell 11.4 [expr {$yt - 0.39}] 28.4 [expr {$yh + 5.31}]
rect nwell 11.4 [expr {$yh + 5.0}] 16.5 [expr {[top mtp] + 0.31}]
tap n 11.8 [expr {$yt - 0.08}] 28.0 [expr {$yt + 0.08}]
foreach k {0 18} {
    via 1 [col h $k] $yt
    vwire m2 [col h $k] $yt $yh 0.2
}

# input pmos in one well tied to vm_s
foreach name {pla pra plb prb} {dummies $name}
foreach {row y} [list a $ypa b $ypb] {
    set ys($row) [expr {$y - 1.1}]
    set yd($row) [expr {$y + 1.1}]
    hwire m3 9.5 [expr {$t_vms + 0.25}] $ys($row)
    hwire m3 [expr {[col pl$row 0] - 0.2}] [expr {[col pr$row 8] + 0.2}] $yd($row)
    hwire m3 [expr {[col pl$row 0] - 0.2}] [expr {[col pr$row 10] + 0.2}] [slot pl$row 1]
    foreach name [list pl$row pr$row] {
        sd $name $ys($row) 0 1 3 5 7 9 10
        sd $name $yd($row) 2 4 6 8
        gate $name 1 8 1 2 6
    }
    via 3 $t_vm $yd($row)
    via 3 $t_vm [slot pl$row 1]
    via 3 $t_vms $ys($row)
    stack 9.7 $ys($row) 1 3
}
rect nwell 9.3 [expr {$ypb - 2.81}] [expr {[col pra 10] + 0.46}] [expr {$ypa + 2.81}]
tap n 9.62 [expr {$ypb - 2.1}] 9.78 [expr {$ypa + 1.9}]
vwire m4 $t_vms $ys(b) [expr {$yhs + 0.25}]
via 3 $t_vms $yhs

# input nmos and footer
foreach name {nla nra nlb nrb f} {dummies $name}
foreach {row y} [list a $yna b $ynb] {
    set yf($row) [expr {$y - 1.1}]
    set yn($row) [expr {$y + 1.1}]
    hwire m3 [expr {[col f 0] - 0.25}] [expr {[col nr$row 6] + 0.25}] $yf($row)
    hwire m3 [expr {[col nl$row 0] - 0.2}] [expr {[col nr$row 6] + 0.2}] $yn($row)
    hwire m3 [expr {[col nl$row 0] - 0.2}] [expr {[col nr$row 6] + 0.2}] [slot nl$row 1]
    foreach name [list nl$row nr$row] {
        sd $name $yf($row) 0 1 3 5 6
        sd $name $yn($row) 2 4
        gate $name 1 4 1 1 4
    }
    sd f $yf($row) 0 1 3 5 6
    via 3 $t_vm $yn($row)
    via 3 $t_vm [slot nl$row 1]
}
vwire m4 $t_vm $yn(b) [slot pla 1]
hwire m3 [expr {$t_fb - 0.25}] [expr {[col f 6] + 0.2}] [slot f 1]
gate f 1 4 1 1 4
foreach k {2 4} {
    vwire m2 [col f $k] $ysub [expr {$ym - 4.9}] 0.2
    via 1 [col f $k] $ysub
}

# substrate ties
tap p 0.3 [expr {$ysub - 0.08}] 29.6 [expr {$ysub + 0.08}]
rect m1 0 [expr {$ysub - 0.08}] 0.35 [expr {$ysub + 0.08}]
tap p 2.0 [expr {$ytop - 0.08}] 29.6 [expr {$ytop + 0.08}]
vwire m4 $t_vss $ysub $ytop
stack $t_vss $ysub 1 4
stack $t_vss $ytop 1 4

# switch wiring
set ypbias 47.0
sd mtp [slot h 1] 1
vwire m2 [col mtp 1] [slot h 1] [sget mtp y] 0.2
vwire m2 [col mpu 0] [slot h 1] [sget mpu y] 0.2
via 2 [col mpu 0] [slot h 1]
vwire m2 [col mtn 1] [slot h 1] [sget mtn y] 0.2
via 2 [col mtn 1] [slot h 1]
hwire m3 [expr {[col mtp 0] - 0.15}] $xe $ypbias
sd mtp $ypbias 0
sd mtn $ypbias 0
gate mtp 0 0 1 0
gate mpu 0 0 1 0
gate mtn 0 0 1 0
hwire m3 [expr {$t_fbb - 0.25}] [expr {[fin mtp 0] + 0.2}] [slot mtp 1]
via 3 $t_fbb [slot mtp 1]
hwire m3 [expr {$t_fb - 0.25}] [expr {[fin mtn 0] + 0.2}] [slot mpu 1]
via 3 $t_fb [slot mpu 1]
# vdd to the pull-up
set yvu [expr {[sget mpu y] + 0.5}]
sd mpu $yvu 1
hwire m3 [expr {[col mpu 1] - 0.15}] [expr {$t_vdd + 0.25}] $yvu 0.3
via 3 $t_vdd $yvu
vwire m4 $t_vdd $yv $yvu
via 3 $t_vdd $yv

# pin switch
hwire m3 5.2 [expr {[col pla 0] - 0.2}] $yd(a)
sd msin $yd(a) 1
gate msin 0 0 1 0
hwire m3 [expr {[fin msin 0] - 0.2}] [expr {$t_fb + 0.25}] [slot msin 1]
via 3 $t_fb [slot msin 1]
vwire m4 $t_fb [slot f 1] $yedge
via 3 $t_fb [slot f 1]

# replica hold
vwire m2 [col mvd 0] $yd(a) [sget mvd y] 0.2
via 2 [col mvd 0] $yd(a)
sd mvd [sget mvd y] 1
hwire m3 [expr {[col mvd 1] - 0.15}] [expr {$t_vss + 0.25}] [sget mvd y] 0.3
via 3 $t_vss [sget mvd y]
gate mvd 0 0 1 0
hwire m3 [expr {[fin mvd 0] - 0.2}] [expr {$t_fbb + 0.25}] [slot mvd 1]
via 3 $t_fbb [slot mvd 1]
vwire m4 $t_fbb [slot mvd 1] $yedge

# xi to si through rppd
set xrs 6.6
set yrs 9.67
resistor rs rppd 1 15 2 $xrs $yrs
hwire m1 [expr {[seg $xrs 2 1 0] - 0.48}] [expr {[seg $xrs 2 1 1] + 0.48}] [head $yrs 15 -1] 0.29
set yhx [head $yrs 15 1]
stack [seg $xrs 2 1 0] $yhx 1 3
hwire m3 [expr {$t_xi - 0.25}] [expr {[seg $xrs 2 1 0] + 0.15}] $yhx 0.3
via 3 $t_xi $yhx
via 1 [seg $xrs 2 1 1] $yhx
vwire m2 [seg $xrs 2 1 1] $yhx [expr {[sget msin y] - 4.9}] 0.2
rect m1 [expr {$xrs - 1.05}] $ysub [expr {$xrs - 0.75}] [expr {$yrs - 8.4}]

# si cap
place csi 3.9 24.1
rect m6 4.0 18.0 6.0 21.5
rect m5 4.0 17.9 6.0 19.9
via 5 5.0 18.9
via 4 5.0 18.9
via 3 5.0 18.9
rect m4 4.8 18.7 5.2 19.1
hwire m3 4.85 [expr {[seg $xrs 2 1 1] + 0.15}] 18.9 0.3
via 2 [seg $xrs 2 1 1] 18.9
via 4 $t_vss 21.0

# pull-downs
set yhi [expr {$ypd + 25.22}]
set ylo [expr {$ypd - 25.22}]
foreach name {mdi mdo} {
    set x [expr {$xpd($name) - 0.1}]
    rect m2 [expr {$x - 0.2}] [expr {$ylo - 0.2}] [expr {$x + 0.2}] [expr {$ylo + 0.2}]
    rect m1 [expr {$x - 0.105}] $ysub [expr {$x + 0.105}] $ylo
    rect m1 [expr {$x - 0.15}] [expr {$yhi - 0.15}] [expr {$x + 0.15}] [expr {$yhi + 0.35}]
}
set x [expr {$xpd(mdi) - 0.1}]
rect m2 [expr {$x - 0.2}] [expr {$yhi - 0.2}] [expr {$x + 0.2}] [expr {$yhi + 0.2}]
via 2 $x $yhi
hwire m3 [expr {$t_xi - 0.25}] [expr {$x + 0.15}] $yhi 0.3
via 3 $t_xi $yhi
set x [expr {$xpd(mdo) - 0.1}]
set yxo [expr {$yhi - 0.65}]
vwire m2 $x $yxo $yhi 0.2
via 2 $x $yxo
hwire m3 [expr {$t_xo - 0.25}] [expr {$x + 0.15}] $yxo 0.3
via 3 $t_xo $yxo
set yonb 26.0
foreach name {mdi mdo} {stack [expr {$xpd($name) + 0.205}] $yonb 1 3}
hwire m3 0 [expr {$xpd(mdo) + 0.35}] $yonb 0.3
vwire m4 $t_xi [expr {$yhx - 0.25}] $yedge
vwire m4 $t_xo [expr {$yxo - 0.25}] $yedge

# ports
pin vdd m3 0.25 $yv
pin vss m1 0.2 $ysub
pin xi m4 $t_xi [expr {$yedge - 0.25}]
pin xo m4 $t_xo [expr {$yedge - 0.25}]
pin pbias m3 [expr {$xe - 0.25}] $ypbias
pin fb m4 $t_fb [expr {$yedge - 0.25}]
pin fbb m4 $t_fbb [expr {$yedge - 0.25}]
pin onb m3 0.25 $yonb

gds write hipxo_fastbias.gds
gds_append hipxo_fastbias.gds hipxo_fastbias $marks
quit -noprompt
