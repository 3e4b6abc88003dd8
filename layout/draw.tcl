# Drawing primitives that every block's layout script sources: rectangles, vias, wires, pins and
# ties on the 5 nm grid, MOS strips and resistors from the kit's generators, and the marker
# rectangles that Magic leaves out of its GDS. Lengths are in um.

drc off
units internal

proc g {v} {return [expr {round($v * 200.0)}]}
proc setbox {x1 y1 x2 y2} {box values [g $x1] [g $y1] [g $x2] [g $y2]}
proc rect {layer x1 y1 x2 y2} {setbox $x1 $y1 $x2 $y2; paint $layer}

# via n (1 to 5) centred on x y, drawn by the kit's via procedures
proc via {n x y} {
    set h [expr {$n == 5 ? 0.31 : 0.1}]
    setbox [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    sg13g2::via${n}_draw
}
proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {
        via $n $x $y
        if {$n > $from} {rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
    }
}

# horizontal and vertical wires of width w
proc hwire {layer x1 x2 y {w 0.5}} {rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}]}
proc vwire {layer x y1 y2 {w 0.5}} {rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2}

proc pin {name layer x y} {
    box values [g $x] [g $y] [g $x] [g $y]
    label $name c $layer
    port make
}

# substrate ties by the kit's procedure, well ties drawn the same way
proc tap {kind x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    if {$kind eq "p"} {
        sg13g2::subconn_draw
        return
    }
    rect nsd [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect nsc $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect m1 [expr {$x1 - 0.05}] $y1 [expr {$x2 + 0.05}] $y2
    } else {
        rect m1 $x1 [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
    }
}

# Cells from the kit's generators are all built before the top cell is loaded, because
# gencell_makecell leaves the box in the cell that it made.
set cells {}
proc device {name args} {
    global cells
    dict set cells $name [magic::gencell_makecell {*}$args]
}
proc place {name x y} {
    global cells
    box values 0 0 0 0
    getcell [dict get $cells $name] child 0 0 parent [g $x] [g $y]
}

# mos strips with gate contacts on top only. A strip is placed by the centre of its diffusion,
# which lies 0.095 um below the centre of the generator's cell.
set strips {}
proc strip {name type w l nf x y} {
    global strips
    device $name sg13g2::sg13_lv_$type w $w l $l nf $nf guard 0 viagate 0 topc 1 botc 0
    dict set strips $name [dict create x $x y $y w $w l $l nf $nf p [expr {$l + 0.38}]]
}
proc sget {name key} {global strips; dict get [dict get $strips $name] $key}
proc col {name k} {expr {[sget $name x] + ($k - [sget $name nf] / 2.0) * [sget $name p]}}
proc fin {name j} {expr {[sget $name x] + ($j - ([sget $name nf] - 1) / 2.0) * [sget $name p]}}
proc top {name} {expr {[sget $name y] + [sget $name w] / 2.0}}
proc padw {name} {expr {max([sget $name l] / 2.0 - 0.02, 0.13)}}
proc slot {name n} {expr {[top $name] + 0.53 + 0.82 * ($n - 1)}}
proc place_strip {name} {place $name [sget $name x] [expr {[sget $name y] + 0.095}]}

# source/drain columns k to a metal3 rail at y
proc sd {name y args} {foreach k $args {via 2 [col $name $k] $y}}

# gate bar over fingers j1 to j2, tied to gate rail slot n by vias at the fingers listed after n
proc gate {name j1 j2 n args} {
    set t [top $name]
    set hw [padw $name]
    rect m1 [expr {[fin $name $j1] - $hw}] [expr {$t + 0.14}] [expr {[fin $name $j2] + $hw}] [expr {$t + 0.6}]
    foreach j $args {
        set x [fin $name $j]
        via 1 $x [expr {$t + 0.38}]
        rect m2 [expr {$x - 0.2}] [expr {$t + 0.255}] [expr {$x + 0.2}] [expr {$t + 0.655}]
        if {$n > 1} {rect m2 [expr {$x - 0.1}] [expr {$t + 0.3}] [expr {$x + 0.1}] [slot $name $n]}
        via 2 $x [slot $name $n]
    }
}

# end dummies tied to their outer column
proc dummies {name} {
    set t [top $name]
    set nf [sget $name nf]
    set hw [padw $name]
    foreach {k j s} [list 0 0 1 $nf [expr {$nf - 1}] -1] {
        set xc [col $name $k]
        set xp [expr {[fin $name $j] + $s * $hw}]
        rect m1 [expr {$xc - 0.15}] [expr {$t - 0.2}] [expr {$xc + 0.15}] [expr {$t + 0.3}]
        rect m1 [expr {min($xc - 0.15, $xp)}] [expr {$t + 0.14}] [expr {max($xc + 0.15, $xp)}] [expr {$t + 0.3}]
    }
}

# via arrays over a box, each level from its own kit procedure
proc vias {n x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    sg13g2::via${n}_draw
}

# single-finger device: source or drain column k down to a metal3 rail at y
proc term {name k y} {
    set x [col $name $k]
    set b [expr {[sget $name y] - [sget $name w] / 2.0 + 0.05}]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $b
    via 2 $x $y
}
# gate up to a metal3 rail at y
proc gterm {name y} {
    set x [fin $name 0]
    set t [top $name]
    rect m1 [expr {$x - 0.13}] [expr {$t + 0.14}] [expr {$x + 0.13}] [expr {$t + 0.6}]
    via 1 $x [expr {$t + 0.38}]
    rect m2 [expr {$x - 0.2}] [expr {$t + 0.255}] [expr {$x + 0.2}] [expr {$t + 0.655}]
    rect m2 [expr {$x - 0.1}] [expr {$t + 0.3}] [expr {$x + 0.1}] $y
    via 2 $x $y
}

# Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, so both are kept here
# as rectangles over the resistor poly for the GDS.
set marks {}
proc resistor {name type w l nx x y} {
    global marks
    device $name sg13g2::$type w $w l $l nx $nx bar 0 guard 1 vias 0
    place $name $x $y
    set hx [expr {(($nx - 1) * ($w + 0.48) + $w) / 2.0 + 0.18}]
    set hy [expr {$l / 2.0 + 0.43 + 0.18}]
    lappend marks [list 111 0 [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
    if {$type eq "rhigh"} {
        lappend marks [list 7 0 [expr {$x - $hx - 0.05}] [expr {$y - $hy - 0.05}] [expr {$x + $hx + 0.05}] [expr {$y + $hy + 0.05}]]
    }
}
proc seg {x nx w i} {expr {$x + ($i - ($nx - 1) / 2.0) * ($w + 0.48)}}
proc head {y l s} {expr {$y + $s * ($l / 2.0 + 0.24)}}

# Magic writes the top cell last, so the rectangles go in before the last ENDSTR record.
proc gds_append {file cell rects} {
    set f [open $file rb]
    set data [read $f]
    close $f
    set pos 0
    set last -1
    set unit 0
    while {$pos + 4 <= [string length $data]} {
        binary scan $data @${pos}Sucu len type
        if {$len < 4} break
        if {$type == 3} {
            binary scan $data @[expr {$pos + 12}]cu8 bytes
            set mantissa 0.0
            foreach byte [lrange $bytes 1 end] {set mantissa [expr {$mantissa * 256.0 + $byte}]}
            set unit [expr {$mantissa / 2.0 ** 56 * 16.0 ** (([lindex $bytes 0] & 0x7f) - 64)}]
        }
        if {$type == 6} {set name [string trimright [string range $data [expr {$pos + 4}] [expr {$pos + $len - 1}]] "\0"]}
        if {$type == 7} {
            set last $pos
            set lastname $name
        }
        incr pos $len
    }
    if {$last < 0 || $lastname ne $cell} {error "the last structure of $file is not $cell"}
    if {$unit <= 0} {error "$file has no database unit"}
    set add ""
    foreach r $rects {
        lassign $r layer datatype x1 y1 x2 y2
        set xy [lmap v [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {expr {round($v * 1e-6 / $unit)}}]
        append add [binary format S*I* [list 4 0x0800 6 0x0d02 $layer 6 0x0e02 $datatype 44 0x1003] $xy]
        append add [binary format S* {4 0x1100}]
    }
    set f [open $file wb]
    puts -nonewline $f [string range $data 0 [expr {$last - 1}]]$add[string range $data $last end]
    close $f
}

