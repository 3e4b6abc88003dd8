# Run by make layout in build/gds with the kit's Magic startup file, this script writes
# hipxo_ctrl.gds there. Lengths are in um and land on the 5 nm grid.

source [file join [file dirname [info script]] draw.tcl]

# logic devices: type, w, l, the nets on the left and right diffusion, gate
set devices {
    xpa  pmos 0.5  0.13 vdd    stop    en
    xna  nmos 0.5  0.13 sa     stop    en
    xpb  pmos 0.5  0.13 vdd    stop    hold
    xnb  nmos 0.5  0.13 vss    sa      hold
    xpd  pmos 0.5  0.13 vdd    hold    stop
    xnd  nmos 0.5  0.13 vss    sb      stop
    xpc  pmos 0.5  0.13 vdd    hold    rb
    xnc  nmos 0.5  0.13 sb     hold    rb
    xpe  pmos 0.5  0.13 vdd    rb      en
    xne  nmos 0.5  0.13 sc     rb      en
    xpf  pmos 0.5  0.13 vdd    rb      dead
    xnf  nmos 0.5  0.13 sc2    sc      dead
    xpf2 pmos 0.5  0.13 vdd    rb      primed
    xnf2 nmos 0.5  0.13 vss    sc2     primed
    xpg  pmos 0.5  0.13 vdd    stopb   stop
    xng  nmos 0.3  0.13 vss    stopb   stop
    xph  pmos 0.5  0.13 vdd    runb    en
    xnh  nmos 0.5  0.13 sd     runb    en
    xpi  pmos 0.5  0.13 vdd    runb    stopb
    xni  nmos 0.5  0.13 vss    sd      stopb
    xpj  pmos 1    0.13 vdd    run     runb
    xnj  nmos 0.5  0.13 vss    run     runb
    xpo  pmos 0.5  0.13 vdd    live    stop
    xno  nmos 1    0.13 sg     live    stop
    xpoa pmos 0.5  0.13 vdd    lq      quiet
    xnoa nmos 0.5  0.13 vss    sg      quiet
    xpob pmos 0.5  0.13 lq     ll      late
    xnob nmos 0.5  0.13 vss    sg      late
    xpoc pmos 0.5  0.13 ll     live    dead
    xnoc nmos 0.5  0.13 vss    sg      dead
    xpqb pmos 1    0.13 qa     quiet   clk_raw
    xnqb nmos 0.5  0.13 vss    quiet   clk_raw
    xpqa pmos 1    0.13 vdd    qa      release
    xnqa nmos 0.5  0.13 vss    quiet   release
    xpp  pmos 1    0.13 vdd    dead    live
    xnp  nmos 0.5  0.13 vss    dead    live
    xpq  pmos 2    0.13 vdd    on      dead
    xnq  nmos 1    0.13 vss    on      dead
    xpr  pmos 2    0.13 vdd    onb     live
    xnr  nmos 1    0.13 vss    onb     live
    xps  pmos 4    0.13 vdd    tf      on
    xns  nmos 1    0.13 fn     fm      on
    xnt  nmos 1    0.13 vss    fn      on
    xpw1 pmos 2    0.13 vdd    primedb tf
    xnw1 nmos 0.3  0.13 vss    primedb tf
    xpw2 pmos 0.15 1    vdd    primed  primedb
    xnw2 nmos 0.5  0.13 vss    primed  primedb
    xpu  pmos 0.3  0.13 vdd    over    tf
    xnu  nmos 2    0.13 vss    over    tf
    xpv  pmos 1    0.13 vdd    fresh   over
    xnv  nmos 0.5  0.13 vss    fresh   over
    xpw  pmos 1    0.13 vdd    fbn     on
    xnw  nmos 1    0.13 se     fbn     on
    xpx  pmos 1    0.13 vdd    fbn     fresh
    xnx  nmos 1    0.13 vss    se      fresh
    xpy  pmos 1    0.13 vdd    fbx     fbn
    xny  nmos 0.5  0.13 vss    fbx     fbn
    xpz  pmos 2    0.13 vdd    fb      fbn
    xnz  nmos 1    0.13 vss    fb      fbn
    xp1  pmos 2    0.13 vdd    fbb     fbx
    xn1  nmos 1    0.13 vss    fbb     fbx
    xp2  pmos 1    0.13 vdd    on3n    on
    xn2  nmos 1    0.13 sf     on3n    on
    xp3  pmos 1    0.13 vdd    on3n    over
    xn3  nmos 1    0.13 vss    sf      over
    xp4  pmos 2    0.13 vdd    on3     on3n
    xn4  nmos 1    0.13 vss    on3     on3n
    xpk  pmos 1    0.13 vdd    ta      stop
    xnk  nmos 0.5  0.13 vss    tm      stop
    xpl  pmos 1    0.13 ta     ts      stop
    xnl  nmos 0.5  0.13 tm     ts      done
    xpm  pmos 2    0.13 vdd    late    ts
    xnm  nmos 0.3  0.13 vss    late    ts
    xpn  pmos 0.3  0.13 vdd    done    ts
    xnn  nmos 1    0.13 vss    done    ts
}

# columns, pmos over nmos: latch, run, live, quiet, on, fb timer, fb and on3 gates, stop timer
set columns {
    xpa xna   xpb xnb   xpd xnd   xpc xnc   xpe xne   xpf xnf   xpf2 xnf2
    xpg xng   xph xnh   xpi xni   xpj xnj
    xpo xno   xpoa xnoa xpob xnob xpoc xnoc xpqb xnqb xpqa xnqa
    xpp xnp   xpq xnq   xpr xnr
    xps xns   - xnt     xpw1 xnw1 xpw2 xnw2 xpu xnu   xpv xnv
    xpw xnw   xpx xnx   xpy xny   xpz xnz   xp1 xn1   xp2 xn2   xp3 xn3   xp4 xn4
    xpk xnk   xpl xnl   xpm xnm   xpn xnn
}

# rows: nmos tops at yn, pmos bottoms at yp, gate jogs between
set yvss 1.4
set yn 4.2
set yp 5.5
set ym [expr {($yn + $yp) / 2.0}]
set yvdd 10.1
set yport 0.9

# metal3 tracks over the rows, and the track of every net that joins more than one lane
array set track {P0 5.8 P1 6.4 P2 7.0 P3 7.6 P4 8.2 N0 3.9 N1 3.3 N2 2.7 N3 2.1}
array set route {
    stop P0
    en P1 live P1 tf P1 fresh P1 fbx P1 on3n P1 ta P1
    hold P2 dead P2 primedb P2 fbn P2
    rb P3 runb P3 lq P3 late P3
    ll P4 qa P4
    sa N0 sb N0 sc N0 primed N0 over N0 tm N0
    sc2 N1 stopb N1 sg N1 on N1 ts N1
    sd N2 quiet N2 fn N2 se N2 sf N2 done N2
    fm N3
}

# ports at the bottom edge, on the lane of the device named
set ports {
    en xpa G   run xpj R   clk_raw xpqb G   release xpqa G   on xpq R   onb xpr R
    fb xpz R   fbb xp1 R   on3 xp4 R
}

# generator cells, one per size, gate contacts facing the gap. The long pmos gets its gate
# contact drawn here, because the generator's sits 0.15 um from its narrow drain pads (M1.b).
foreach {name type w l left right gate} $devices {
    set key ${type}_${w}_$l
    dict set dev $name [dict create type $type w $w l $l nets [list $left $right $gate] key $key]
    if {[dict exists $cells $key]} continue
    set top [expr {$type eq "nmos"}]
    set bottom [expr {!$top && $l < 0.5}]
    device $key sg13g2::sg13_lv_$type w $w l $l nf 1 guard 0 viagate 0 topc $top botc $bottom
}
proc dget {name key} {global dev; dict get [dict get $dev $name] $key}

device cf sg13g2::cap_cmim w 58.3 l 58.3
device cs sg13g2::cap_cmim w 25.8 l 25.8
device cp sg13g2::cap_cmim w 8 l 8

load hipxo_ctrl

# device placement; the long pmos has its drain over the nmos drain
set x 0.0
set lanes {}
foreach {p n} $columns {
    set wide [expr {$p ne "-" && [dget $p l] > 0.5}]
    if {$wide} {set x [expr {$x + 0.5}]}
    set off [expr {$wide ? 0.72 : 0.255}]
    set xg [expr {$x + ($wide ? 1.265 : 0.8)}]
    set xn [expr {$wide ? $x + 0.465 : $x}]
    dict set column $p x $x
    dict set column $n x $xn
    if {$p ne "-"} {
        set w [dget $p w]
        set yc [expr {$yp + ($wide ? 0.075 : $w / 2.0)}]
        place [dget $p key] $x [expr {$yc - ($wide ? 0.0 : 0.095)}]
        dict set column $p y $yc
        dict set column $p lane [list [expr {$x - $off}] [expr {$x + $off}] $xg]
    }
    set w [dget $n w]
    set yc [expr {$yn - $w / 2.0}]
    place [dget $n key] $xn [expr {$yc + 0.095}]
    dict set column $n y $yc
    dict set column $n lane [list [expr {$xn - 0.255}] [expr {$xn + 0.255}] $xg]
    lappend lanes [list $p $n $x $xn $xg]
    set x [expr {$x + ($wide ? 2.0 : 1.5)}]
}
set xend $x

# timer resistors, each with both ends at the bottom next to the logic: tf at the fb timer's
# first segment over xps, ts at the stop timer's first segment right of the rows
set nrf 16
set lrf 37.5
set xrf0 [lindex [dict get $column xps lane] 1]
set yrfh 12.0
set xrf [expr {$xrf0 + ($nrf - 1) / 2.0 * 0.98}]
set yrf [expr {$yrfh + $lrf / 2.0 + 0.24}]
resistor rf rppd 0.5 $lrf $nrf $xrf $yrf
set nrs 20
set lrs 23.6
set xrs0 [expr {$xend + 2.2}]
set yrsh 2.0
set xrs [expr {$xrs0 + ($nrs - 1) / 2.0 * 0.98}]
set yrs [expr {$yrsh + $lrs / 2.0 + 0.24}]
resistor rs rhigh 0.5 $lrs $nrs $xrs $yrs
set xfm [seg $xrf $nrf 0.5 [expr {$nrf - 1}]]
set xtm [seg $xrs $nrs 0.5 [expr {$nrs - 1}]]

# lane segments on metal2, keyed by lane and zone
proc lane {x zone net lo hi} {
    global segs
    set key "[format %.3f $x] $zone"
    if {[dict exists $segs $key]} {
        lassign [dict get $segs $key] net0 lo0 hi0
        set lo [expr {min($lo, $lo0)}]
        set hi [expr {max($hi, $hi0)}]
    }
    dict set segs $key [list $net $lo $hi]
}
set segs {}

foreach item $lanes {
    lassign $item p n x xn xg
    set pnets [expr {$p eq "-" ? {- - -} : [dget $p nets]}]
    set nnets [dget $n nets]
    set pl [expr {$p eq "-" ? {} : [dict get $column $p lane]}]
    set nl [dict get $column $n lane]
    set wide [expr {$xn != $x}]

    # gates
    set shared [expr {[lindex $pnets 2] eq [lindex $nnets 2]}]
    set gl [expr {$x - 0.13}]
    if {$wide} {
        rect poly [expr {$x - 0.15}] [expr {$yp - 0.51}] [expr {$x + 0.15}] [expr {$yp - 0.1}]
        setbox [expr {$x - 0.08}] [expr {$yp - 0.44}] [expr {$x + 0.08}] [expr {$yp - 0.28}]
        paint pc
        rect m1 $gl [expr {$ym - 0.15}] [expr {$x + 0.13}] [expr {$yp - 0.28}]
        rect m1 [expr {$xn - 0.13}] [expr {$yn + 0.14}] [expr {$xn + 0.13}] $ym
    }
    if {$shared} {
        if {!$wide} {rect m1 $gl [expr {$yn + 0.14}] [expr {$x + 0.13}] [expr {$yp - 0.14}]}
        hwire m1 $gl [expr {$xg + 0.15}] $ym 0.3
        via 1 $xg $ym
        lane $xg F [lindex $nnets 2] [expr {$ym - 0.145}] [expr {$ym + 0.145}]
    } else {
        hwire m1 $gl [expr {$xg + 0.15}] [expr {$yn + 0.29}] 0.3
        via 1 $xg [expr {$yn + 0.29}]
        lane $xg N [lindex $nnets 2] [expr {$yn + 0.145}] [expr {$yn + 0.435}]
        if {$p ne "-"} {
            hwire m1 $gl [expr {$xg + 0.15}] [expr {$yp - 0.29}] 0.3
            via 1 $xg [expr {$yp - 0.29}]
            lane $xg P [lindex $pnets 2] [expr {$yp - 0.435}] [expr {$yp - 0.145}]
        }
    }

    # diffusion: rail nets on metal1 to the rails, the others on metal2 lanes; narrow
    # devices get more metal1 for its minimum area
    set yc [dict get $column $n y]
    foreach k {0 1} {
        set pnet [lindex $pnets $k]
        set nnet [lindex $nnets $k]
        set xl [lindex $nl $k]
        if {$nnet eq "vss"} {
            rect m1 [expr {$xl - 0.15}] $yvss [expr {$xl + 0.15}] $yc
            lane $xl N vss $yc $yc
        } else {
            if {$pnet eq $nnet} {
                lane $xl F $nnet $yc [dict get $column $p y]
            } else {
                lane $xl N $nnet $yc $yc
            }
            if {[dget $n w] < 0.45} {
                rect m1 [expr {$xl - 0.15}] [expr {$yn - 0.42}] [expr {$xl + 0.15}] [expr {$yn - 0.06}]
            }
        }
        if {$p eq "-"} continue
        set xl [lindex $pl $k]
        set ycp [dict get $column $p y]
        if {$pnet eq "vdd"} {
            rect m1 [expr {$xl - 0.15}] $ycp [expr {$xl + 0.15}] $yvdd
            lane $xl P vdd $ycp $ycp
            continue
        }
        if {$pnet ne $nnet} {lane $xl P $pnet $ycp $ycp}
        if {[dget $p w] < 0.45} {
            set y1 [expr {$yp + ($wide ? -0.03 : 0.045)}]
            rect m1 [expr {$xl - 0.15}] $y1 [expr {$xl + 0.15}] [expr {$yp + 0.42}]
        }
    }
}

# ports: lanes run down to the port row, metal4 to the edge
foreach {net name k} $ports {
    set x [lindex [dict get $column $name lane] [string map {L 0 R 1 G 2} $k]]
    dict for {key seg} $segs {
        lassign $key xl zone
        if {abs($xl - $x) < 0.001 && [lindex $seg 0] eq $net} {lane $xl $zone $net [expr {$yport - 0.145}] [lindex $seg 2]}
    }
    stack $x $yport 2 4
    vwire m4 $x 0.0 [expr {$yport + 0.15}] 0.3
    dict set pinx $net $x
}

# tracks: each lane extended to its net's track, joined there on metal3
set extent [dict create ts $xrs0 tm $xtm fm $xfm]
dict for {key seg} $segs {
    lassign $key x zone
    lassign $seg net lo hi
    if {[info exists route($net)]} {
        set y $track($route($net))
        set lo [expr {min($lo, $y - 0.145)}]
        set hi [expr {max($hi, $y + 0.145)}]
        via 2 $x $y
        dict lappend extent $net $x
    }
    if {$hi - $lo < 0.75} {
        if {$zone eq "N"} {set lo [expr {$hi - 0.75}]} else {set hi [expr {$lo + 0.75}]}
    }
    vwire m2 $x $lo $hi 0.2
}
dict for {net list} $extent {
    set x1 [expr {[tcl::mathfunc::min {*}$list] - 0.15}]
    set x2 [expr {[tcl::mathfunc::max {*}$list] + 0.15}]
    hwire m3 $x1 $x2 $track($route($net)) 0.3
}

# rails, taps and the n-well over the pmos row
set xl -2.1
set xr [expr {$xend - 0.9}]
tap p [expr {$xl + 0.1}] [expr {$yvss - 0.08}] $xr [expr {$yvss + 0.08}]
hwire m1 $xl [expr {$xrs0 - 0.8}] $yvss 0.3
tap n [expr {$xl + 0.1}] [expr {$yvdd - 0.08}] $xr [expr {$yvdd + 0.08}]
hwire m1 $xl [expr {$xr + 0.1}] $yvdd 0.3
rect nwell [expr {$xl - 0.3}] [expr {$yp - 0.31}] [expr {$xr + 0.4}] [expr {$yvdd + 0.47}]

# resistor segments joined alternately at the top and the bottom; guard rings to the plates above
foreach {x y l n} [list $xrf $yrf $lrf $nrf $xrs $yrs $lrs $nrs] {
    for {set i 0} {$i < $n - 1} {incr i} {
        set s [expr {$i % 2 == 0 ? 1 : -1}]
        hwire m1 [expr {[seg $x $n 0.5 $i] - 0.23}] [expr {[seg $x $n 0.5 [expr {$i + 1}]] + 0.23}] [head $y $l $s] 0.29
    }
    stack $x [expr {$y + $l / 2.0 + 0.99}] 1 5
}
stack $xrf0 $yrfh 1 4
stack $xfm $yrfh 1 4
stack $xrs0 $yrsh 1 4
stack $xtm $yrsh 1 3
vwire m3 $xtm $yrsh $track($route(tm)) 0.3

# capacitors, bottom plates on vss; each top plate leaves on topmetal1 past its bottom plate
set ycap 2.85
set xcf [expr {$xl - 0.1 + 29.75}]
set ycf [expr {$ycap + 29.75}]
place cf $xcf $ycf
set xcs [expr {$xcf + 29.75 + 0.6 + 13.5}]
set ycs [expr {$ycap + 13.5}]
place cs $xcs $ycs
set xcp [expr {$xcs - 13.5 + 4.6}]
set ycp [expr {$ycs + 13.5 + 0.6 + 4.6}]
place cp $xcp $ycp

proc tab {x y x1 y1 x2 y2} {
    rect m6 $x1 $y1 $x2 $y2
    rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    via 5 $x $y
    via 4 $x $y
}
set yisland 1.25
tab $xrf0 $yisland [expr {$xrf0 - 1.0}] [expr {$yisland - 1.0}] [expr {$xrf0 + 1.0}] [expr {$ycap + 1.3}]
tab $xrs0 $yisland [expr {$xrs0 - 1.0}] [expr {$yisland - 1.0}] [expr {$xrs0 + 1.0}] [expr {$ycap + 1.3}]
set xpi [expr {$xcp + 4.6 + 0.6 + 1.0}]
tab $xpi $ycp [expr {$xcp + 3.3}] [expr {$ycp - 1.0}] [expr {$xpi + 1.0}] [expr {$ycp + 1.0}]

# tf from the top plate through its track to the resistor
vwire m4 $xrf0 $yisland $yrfh 0.3
via 3 $xrf0 $track($route(tf))

# fm
via 3 $xfm $track($route(fm))
vwire m4 $xfm $track($route(fm)) $yrfh 0.3

# ts from the top plate to the resistor and its track
vwire m4 $xrs0 $yisland $track($route(ts)) 0.3
via 3 $xrs0 $track($route(ts))

# primed, from its lane at xpw2 over the rows to the restart delay's capacitor
set xpr [lindex [dict get $column xnw2 lane] 1]
set yup 10.9
via 3 $xpr $track($route(primed))
vwire m4 $xpr $track($route(primed)) $yup 0.3
via 3 $xpr $yup
hwire m3 [expr {$xpr - 0.15}] [expr {$xpi + 0.15}] $yup 0.3
via 3 $xpi $yup
vwire m4 $xpi $yup $ycp 0.3

# vss to the plates
set xv [expr {$xl + 0.9}]
stack $xv $yvss 1 4
vwire m4 $xv 0.0 [expr {$ycap + 1.0}] 0.3
via 4 $xv [expr {$ycap + 0.75}]
set xb [expr {$xcs - 11.0}]
vwire m4 $xb [expr {$ycs + 12.9}] [expr {$ycp - 3.9}] 0.3
via 4 $xb [expr {$ycs + 12.9}]
via 4 $xb [expr {$ycp - 3.9}]

# vdd
set xd [expr {$xl + 0.2}]
stack $xd $yvdd 1 4
vwire m4 $xd 0.0 $yvdd 0.3

# ports
pin vdd m4 $xd 0.25
pin vss m4 $xv 0.25
dict for {net x} $pinx {pin $net m4 $x 0.25}

gds write hipxo_ctrl.gds
gds_append hipxo_ctrl.gds hipxo_ctrl $marks
quit -noprompt
