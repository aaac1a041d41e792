# Layout of one DFE half: two speculative latches, the mux and the retiming latch
drc off

# drawing helpers, all lengths in um
proc um {value} { format %.3fum $value }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.5}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc pad {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The m1 landing of via1 is 0.3 wide, so that it fits on a 0.23 um source or drain strip.
proc via1 {x y {half 0.15}} {
    rect m1 [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
    pad m2 $x $y 0.2
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.25
    pad m3 $x $y 0.25
    pad via2 $x $y 0.16
}

proc via3 {x y} {
    pad m3 $x $y 0.3
    pad m4 $x $y 0.3
    pad via3 $x $y 0.18
}

# substrate tap strip up to m1
proc tap {x1 y1 x2 y2 {inset 0.165}} {
    rect psd $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    rect m1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    if {$x2 - $x1 > $y2 - $y1} {
        set cut [list [expr {$x1 + $inset}] [expr {$y1 + 0.165}] [expr {$x2 - $inset}] [expr {$y2 - 0.165}]]
    } else {
        set cut [list [expr {$x1 + 0.165}] [expr {$y1 + $inset}] [expr {$x2 - 0.165}] [expr {$y2 - $inset}]]
    }
    rect psc {*}$cut
    rect mcon {*}$cut
}

# Contacts of the row taps end 0.6 um before the side taps, so that the cuts keep their spacing.
proc ring {x y1 y2 rows} {
    set outer [expr {$x + 0.25}]
    foreach y $rows { tap -$outer [expr {$y - 0.25}] $outer [expr {$y + 0.25}] 0.6 }
    foreach side [list -$x $x] { tap [expr {$side - 0.25}] [expr {$y1 - 0.25}] [expr {$side + 0.25}] [expr {$y2 + 0.25}] }
}

# kit devices, one generated cell for each size
proc device {type params} {
    global devices
    set key "$type $params"
    if {![info exists devices($key)]} {
        box 0 0 0 0
        magic::gencell sky130::$type proto {*}[dict merge [sky130::${type}_defaults] $params]
        set devices($key) [instance list celldef proto]
        select cell proto
        delete
        select clear
    }
    return $devices($key)
}

proc put {cell x y {orient 0}} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
}

proc places {count pitch} {
    set first [expr {-($count - 1) * $pitch / 2.0}]
    set list {}
    for {set i 0} {$i < $count} {incr i} { lappend list [expr {$first + $i * $pitch}] }
    return $list
}

# m2 wires are collected by net and height, and each is drawn once from its first to its last point
proc reach {net y args} {
    global wire
    foreach x $args { lappend wire($net,$y) $x }
}

proc wires {} {
    global wire
    foreach key [array names wire] {
        set y [lindex [split $key ,] end]
        hwire m2 $y [tcl::mathfunc::min {*}$wire($key)] [tcl::mathfunc::max {*}$wire($key)]
    }
    array unset wire
}

# The fingers are generated without m1 on source and drain, so only the li strip runs the
# finger's height. Each strip gets one mcon and via1, at its own net's track.
proc tie {net x y} {
    pad mcon $x $y 0.085
    via1 $x $y 0.15
    reach $net $y $x
}

# A gate contact on its bus side gets an m1 landing and a via1 to the bus. An unused contact
# gets a landing only large enough for the m1 area rule, so that it stays clear of the bus over it.
proc gate {x yc w side net} {
    global gatebus
    set sign [expr {$side eq "top" ? 1 : -1}]
    rect m1 [expr {$x - 0.2}] [expr {$yc + $sign * ($w / 2.0 + 0.16)}] [expr {$x + 0.2}] [expr {$yc + $sign * ($w / 2.0 + 0.92)}]
    set yg [expr {$yc + $sign * ($w / 2.0 + 0.7)}]
    via1 $x $yg 0.2
    reach $net $yg $x
    set gatebus($net) $yg
}

proc spare {x yc w side} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    rect m1 [expr {$x - 0.145}] [expr {$yc + $sign * ($w / 2.0 + 0.16)}] [expr {$x + 0.145}] [expr {$yc + $sign * ($w / 2.0 + 0.46)}]
}

# One row of single-finger transistors at the x listed, between taps at yc +- (w/2 + 1.5).
# Each letter of the pattern gives drain, source, gate side and gate net in roles, and D is a
# dummy tied to the taps. Tracks gives the y of each net's m2 track.
proc row {type l w yc xs pattern roles tracks} {
    set cell [device $type [list w $w l $l nf 1 guard 0 viasrc 0 viadrn 0]]
    set dummy [device $type [list w $w l $l nf 1 guard 0]]
    set strip [expr {$l / 2.0 + 0.145}]
    set edge [expr {$w / 2.0 + 1.5}]
    foreach x $xs letter [split $pattern ""] {
        if {$letter eq "D"} {
            put $dummy $x $yc
            rect m1 [expr {$x - $strip - 0.115}] [expr {$yc - $edge}] [expr {$x + $strip + 0.115}] [expr {$yc + $edge}]
            if {[dict exists $tracks vss]} {
                via1 $x [dict get $tracks vss] 0.2
                reach vss [dict get $tracks vss] $x
            }
            continue
        }
        put $cell $x $yc
        lassign [dict get $roles $letter] drain source side net
        set sign [expr {$x < 0 ? 1 : -1}]
        tie $source [expr {$x - $sign * $strip}] [dict get $tracks $source]
        tie $drain [expr {$x + $sign * $strip}] [dict get $tracks $drain]
        gate $x $yc $w $side $net
        spare $x $yc $w [expr {$side eq "top" ? "bottom" : "top"}]
    }
}

# The 16 tail units as one generated device with shared diffusion. The even strips go to vss
# and the odd ones to the tail node, so the tail node has 8 strips instead of 16.
proc bank {yc tracks} {
    set cell [device sky130_fd_pr__nfet_01v8 {w 5 l 0.5 nf 16 guard 0 viasrc 0 viadrn 0}]
    put $cell 0 $yc
    for {set j 0} {$j <= 16} {incr j} {
        set net [expr {$j % 2 ? "tail" : "vss"}]
        tie $net [expr {($j - 8) * 0.79}] [dict get $tracks $net]
    }
    foreach x [places 16 0.79] {
        gate $x $yc 5 top vbn
        spare $x $yc 5 bottom
    }
}

# Part of a differential pair as one generated multi-finger device, whose neighbouring fingers
# share their diffusion. The generator contacts the gates alternately at the bottom and the top
# and leaves them unjoined, so each finger can be given to either transistor of the pair. A
# finger whose contact lies away from its bus is joined by a poly bar to a neighbour of the
# same net whose contact lies on the bus side. Gates and strips are listed left to right as
# placed, and sides gives each gate net's bus side.
proc unit {w yc x orient gates strips sides tracks} {
    set count [llength $gates]
    set cell [device sky130_fd_pr__nfet_01v8_lvt [list w $w l 0.15 nf $count guard 0 viasrc 0 viadrn 0]]
    put $cell $x $yc $orient
    set pitch 0.48
    foreach net $strips j [places [expr {$count + 1}] $pitch] {
        tie $net [expr {$x + $j}] [dict get $tracks $net]
    }
    set positions [places $count $pitch]
    for {set k 0} {$k < $count} {incr k} {
        set generated [expr {$orient eq "h" ? $count - 1 - $k : $k}]
        lappend heads [expr {$generated % 2 ? "top" : "bottom"}]
    }
    for {set k 0} {$k < $count} {incr k} {
        set net [lindex $gates $k]
        set side [dict get $sides $net]
        set gx [expr {$x + [lindex $positions $k]}]
        if {[lindex $heads $k] eq $side} {
            gate $gx $yc $w $side $net
            continue
        }
        spare $gx $yc $w [lindex $heads $k]
        foreach other [list [expr {$k - 1}] [expr {$k + 1}]] {
            if {[lindex $gates $other] eq $net && [lindex $heads $other] eq $side} { break }
        }
        set ox [expr {$x + [lindex $positions $other]}]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set near [expr {$ox > $gx ? $gx - 0.075 : $gx + 0.075}]
        rect poly $near [expr {$yc + $sign * ($w / 2.0 + 0.08)}] $ox [expr {$yc + $sign * ($w / 2.0 + 0.23)}]
    }
}

# vertical m3 trunk with a via2 at every y listed
proc trunk {net x args} {
    vwire m3 $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
    foreach y $args {
        via2 $x $y
        reach $net $y $x
    }
}

# CML latch, inputs and clocks at x < 0 and outputs at x > 0
proc latch {} {
    load dfe_latch
    set lvt sky130_fd_pr__nfet_01v8_lvt

    # tail, clock, hold and sample rows
    bank 4.0 {vss 2.5 tail 5.5}
    row sky130_fd_pr__nfet_01v8 0.5 5 4.0 {-7.4 7.4} DD {} {vss 2.5}
    unit 8 13.5 0 0 {cka cka ckb ckb ckb ckb cka cka} {tail sample tail hold tail hold tail sample tail} \
        {cka top ckb bottom} {sample 15.0 tail 13.5 hold 12.0}
    row $lvt 0.15 8 13.5 {-2.7 2.7} DD {} {}
    unit 7.5 24.25 0 0 {qp qp qn qn qn qn qp qp} {hold qn hold qp hold qp hold qn hold} \
        {qp top qn bottom} {qn 25.75 hold 24.25 qp 22.75}
    row $lvt 0.15 7.5 24.25 {-2.7 2.7} DD {} {}
    foreach x {-0.8 0.8} orient {0 h} gates {{inn inp} {inp inn}} strips {{qp sample qn} {qn sample qp}} {
        unit 5 33.5 $x $orient $gates $strips {inp top inn bottom} {qn 35.0 sample 33.5 qp 32.0}
    }
    row $lvt 0.15 5 33.5 {-2.1 2.1} DD {} {}
    ring 8.7 0 37.5 {0 8.0 19.0 29.5 37.5}

    # loads
    set load [device sky130_fd_pr__res_generic_po {w 2 l 20.8 guard 0}]
    foreach {x net} {-4 qp 4 qn} {
        put $load $x 51.02
        via1 $x 39.54 0.2
        via1 $x 62.5 0.2
        reach $net 39.54 $x
    }

    # trunks, spread so that no two nets run side by side for long
    trunk tail 0 5.5 13.5
    trunk sample -3.4 15.0 33.5
    trunk hold 3.4 12.0 24.25
    trunk qp -1.8 22.75 28.7 32.0 39.54
    trunk qn 1.8 19.8 25.75 35.0 39.54

    reach vbn 7.2 -8.7 8.7
    reach vdd 62.5 -8.7 8.7
    wires
}

# CML mux with its select level shift, input a at x < 0 and b at x > 0
proc mux {} {
    global gatebus
    load dfe_mux
    set lvt sky130_fd_pr__nfet_01v8_lvt

    # tail with the two level-shift sources beside it
    bank 4.0 {vss 2.5 tail 5.5}
    row sky130_fd_pr__nfet_01v8 0.5 5 4.0 {-8.8 -7.4 7.4 8.8} DPND \
        {P {spl vss top vbn} N {snl vss top vbn}} {spl 5.5 snl 5.5 vss 2.5}

    # select and data pairs
    foreach x {-0.8 0.8} orient {0 h} gates {{snl spl} {spl snl}} strips {{bsrc tail asrc} {asrc tail bsrc}} {
        unit 8 13.5 $x $orient $gates $strips {spl top snl bottom} {asrc 15.0 tail 13.5 bsrc 12.0}
    }
    row $lvt 0.15 8 13.5 {-2.1 2.1} DD {} {}
    foreach x {-2.4 -0.8 0.8 2.4} orient {0 h 0 h} gates {{an ap} {ap an} {bn bp} {bp bn}} \
            strips {{yp asrc yn} {yn asrc yp} {yp bsrc yn} {yn bsrc yp}} {
        unit 6 23.5 $x $orient $gates $strips {ap top an bottom bp top bn bottom} {yn 25.0 asrc 23.5 bsrc 23.5 yp 22.0}
    }
    row $lvt 0.15 6 23.5 {-3.7 3.7} DD {} {}
    ring 10.1 0 28.0 {0 8.0 19.0 28.0}

    # loads, right above the output trunks
    set load [device sky130_fd_pr__res_generic_po {w 2 l 20.2 guard 0}]
    foreach x {-3.5 3.5} {
        put $load $x 51.32
        via1 $x 40.14 0.2
        via1 $x 62.5 0.2
    }

    # trunks, the outputs going on to m4 for the retiming latch
    trunk tail 0 5.5 13.5
    trunk asrc -2.4 15.0 23.5
    trunk bsrc 2.4 12.0 23.5
    trunk yp -3.5 22.0 40.14
    trunk yn 3.5 25.0 40.14
    vwire m3 -3.5 40.14 40.8
    vwire m3 3.5 40.14 46.0
    via3 -3.5 40.8
    via3 3.5 46.0

    # Select level shift: a poly resistor beside each load, and its MIM above the loads, where
    # it can overhang the latches and so leaves the mux no wider than its rows.
    trunk spl -7.0 5.5 $gatebus(spl)
    trunk snl 7.0 5.5 $gatebus(snl)
    set cap [device sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}]
    set shift [device sky130_fd_pr__res_generic_po {w 0.5 l 16 nx 4 snake 1 guard 0}]
    put $cap -6.3 69
    put $cap 6.3 69 h
    put $shift -6.5 50 v
    put $shift 6.5 50 180
    foreach sign {-1 1} net {spl snl} {
        set inner [expr {$sign * 5.435}]
        set outer [expr {$sign * 7.565}]
        foreach x [list $inner $outer] {
            rect li [expr {$x - 0.25}] 59.0 [expr {$x + 0.25}] 59.34
            pad mcon $x 59.17 0.085
            via1 $x 59.17 0.2
            via2 $x 59.17
        }
        # bottom plate and the resistor's inner end on one trunk, top plate to the outer end
        trunk $net $inner $gatebus($net) 59.17
        vwire m3 $inner 59.17 64.5
        via3 $outer 59.17
        vwire m4 $outer 59.17 69 0.6
    }

    reach vbn 7.2 -10.1 10.1
    reach vdd 62.5 -10.1 10.1
    wires
}

latch
mux

# top: l1, the mux, l2 as the mirror of l1, and the retiming latch beside l2
set l1 9.5
set middle 29.5
set l2 49.5
set r 68.5
load dfe_core
put dfe_latch $l1 0
put dfe_mux $middle 0
put dfe_latch $l2 0 h
put dfe_latch $r 0
set left [expr {$l1 - 8.95}]
set right [expr {$r + 8.95}]

# supplies and bias straight across
hwire m1 0 $left $right 0.4
hwire m2 $gatebus(vbn) $left $right
hwire m2 62.5 $left $right

# latch outputs into the mux, l2 as the mirror of l1
foreach latch [list $l1 $l2] sign {1 -1} {
    set jog [expr {$latch + $sign * 9.8}]
    hwire m2 $gatebus(qn) $latch [expr {$middle - $sign * 1.8}]
    hwire m2 $gatebus(qp) $latch $jog
    hwire m2 $gatebus(ap) $jog [expr {$middle - $sign * 1.6}]
    vwire m3 $jog $gatebus(ap) $gatebus(qp)
    via2 $jog $gatebus(qp)
    via2 $jog $gatebus(ap)
}

# inputs and clocks on m4, dropped at the inner side of l1 and l2
foreach latch [list $l1 $l2] sign {1 -1} {
    foreach net {inp inn} {
        set x [expr {$latch + $sign * 2.7}]
        hwire m2 $gatebus($net) $latch $x
        via2 $x $gatebus($net)
        via3 $x $gatebus($net)
    }
    foreach net {cka ckb} {
        set x [expr {$latch + $sign * 2.4}]
        hwire m2 $gatebus($net) $latch $x
        via2 $x $gatebus($net)
        via3 $x $gatebus($net)
    }
}
hwire m4 $gatebus(inp) [expr {$l1 + 2.7}] [expr {$l2 - 2.7}] 0.4
hwire m4 $gatebus(inn) [expr {$l1 + 2.7}] [expr {$l2 - 2.7}] 0.4

# retiming latch: clocks swapped and data from the mux outputs, each dropped from m4 at its l2 side
set near [expr {$r - 4.4}]
set far [expr {$r - 5.4}]
foreach {x line bus from} [list \
        $near $gatebus(ckb) $gatebus(cka) [expr {$l1 + 2.4}] \
        $far $gatebus(cka) $gatebus(ckb) [expr {$l1 + 2.4}] \
        $far 40.8 $gatebus(inp) [expr {$middle - 3.5}] \
        $near 46.0 $gatebus(inn) [expr {$middle + 3.5}]] {
    hwire m4 $line $from $x 0.4
    vwire m3 $x $line $bus
    via3 $x $line
    via2 $x $bus
    hwire m2 $bus $r $x
}

# outputs of the retiming latch
hwire m2 $gatebus(qp) $r [expr {$r + 3.0}]
hwire m2 $gatebus(qn) $r [expr {$r + 3.0}]

# ports
foreach x [list [expr {$middle - 7.565}] [expr {$middle + 7.565}]] { vwire m4 $x 61.5 62.5 0.6 }
set index 0
foreach {name layer x y} [list \
    inp m4 [expr {$l1 + 4}] $gatebus(inp)   inn m4 [expr {$l1 + 4}] $gatebus(inn) \
    ckp m4 [expr {$l1 + 5}] $gatebus(ckb)   ckn m4 [expr {$l1 + 5}] $gatebus(cka) \
    selp m4 [expr {$middle - 7.565}] 62 seln m4 [expr {$middle + 7.565}] 62 \
    dp m2 [expr {$r + 2.5}] $gatebus(qp)   dn m2 [expr {$r + 2.5}] $gatebus(qn) \
    l1p m3 [expr {$l1 + 9.8}] 28.0   l1n m2 [expr {$l1 + 9.8}] $gatebus(qn) \
    l2p m3 [expr {$l2 - 9.8}] 28.0   l2n m2 [expr {$l2 - 9.8}] $gatebus(qn) \
    vbn m2 [expr {$left + 1}] $gatebus(vbn)   vdd m2 [expr {$left + 1}] 62.5   vss m1 [expr {$left + 1}] 0] {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make [incr index]
}

writeall force
gds write dfe_core
quit -noprompt
