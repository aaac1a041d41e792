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

# One row of single-finger transistors centred on x = 0, between taps at yc +- (w/2 + 1.5).
# Each letter of the pattern gives drain, source, gate side and gate net in roles, and D is a
# dummy tied to the taps. Tracks gives the y of each net's m2 track, and a split net's track
# spans only its own devices.
proc row {type l w yc pitch pattern roles tracks {split {}}} {
    global gatebus
    set cell [device $type [list w $w l $l nf 1 guard 0]]
    set count [string length $pattern]
    set strip [expr {$l / 2.0 + 0.145}]
    set first [expr {-($count - 1) * $pitch / 2.0}]
    set last [expr {-$first}]
    set edge [expr {$w / 2.0 + 1.5}]
    foreach net [dict keys $tracks] { set span($net) {} }
    set vias {}

    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$first + $i * $pitch}]
        set letter [string index $pattern $i]
        put $cell $x $yc
        if {$letter eq "D"} {
            rect m1 [expr {$x - $strip - 0.115}] [expr {$yc - $edge}] [expr {$x + $strip + 0.115}] [expr {$yc + $edge}]
            if {[dict exists $tracks vss]} { lappend vias $x [dict get $tracks vss] 0.2 }
            continue
        }
        lassign [dict get $roles $letter] drain source side gate
        if {$x < 0} {
            set xs [expr {$x - $strip}]; set xd [expr {$x + $strip}]
        } else {
            set xs [expr {$x + $strip}]; set xd [expr {$x - $strip}]
        }
        lappend vias $xs [dict get $tracks $source] 0.15 $xd [dict get $tracks $drain] 0.15
        lappend span($source) $xs
        lappend span($drain) $xd
        # both gate contacts get a landing, the unused one for m1 area
        foreach sign {-1 1} {
            rect m1 [expr {$x - 0.2}] [expr {$yc + $sign * ($w / 2.0 + 0.16)}] [expr {$x + 0.2}] [expr {$yc + $sign * ($w / 2.0 + 0.92)}]
        }
        set sign [expr {$side eq "top" ? 1 : -1}]
        set yg [expr {$yc + $sign * ($w / 2.0 + 0.7)}]
        lappend vias $x $yg 0.2
        lappend span(gate:$gate) $x
        set gatebus($gate) $yg
    }

    foreach {net y} $tracks {
        if {$net in $split} {
            hwire m2 $y [tcl::mathfunc::min {*}$span($net)] [tcl::mathfunc::max {*}$span($net)]
        } else {
            hwire m2 $y $first $last
        }
    }
    foreach name [array names span gate:*] {
        set net [string range $name 5 end]
        hwire m2 $gatebus($net) [tcl::mathfunc::min {*}$span($name)] [tcl::mathfunc::max {*}$span($name)]
    }
    foreach {x y half} $vias { via1 $x $y $half }
}

# vertical m3 trunk with a via2 at every y listed
proc trunk {x args} {
    vwire m3 $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
    foreach y $args { via2 $x $y }
}

# CML latch, outer side (inputs, clocks) at x < 0, outputs at x > 0
proc latch {} {
    global gatebus
    load dfe_latch
    set lvt sky130_fd_pr__nfet_01v8_lvt

    # tail, clock, hold and sample rows
    row sky130_fd_pr__nfet_01v8 0.5 5 4.0 1.4 DTTTTTTTTTTTTTTTTD \
        {T {tail vss top vbn}} {tail 4.0 vss 2.8}
    row $lvt 0.15 8 13.5 1.2 DABBAABBAD \
        {A {sample tail top cka} B {hold tail bottom ckb}} {sample 14.7 tail 13.5 hold 12.3}
    row $lvt 0.15 7.5 24.25 1.2 DABBAABBAD \
        {A {qn hold top qp} B {qp hold bottom qn}} {qn 25.45 hold 24.25 qp 23.05}
    row $lvt 0.15 5 33.5 1.2 DABBAD \
        {A {qn sample top inp} B {qp sample bottom inn}} {qn 34.7 sample 33.5 qp 32.3}
    ring 13.2 0 37.5 {0 8.0 19.0 29.5 37.5}

    # loads
    set load [device sky130_fd_pr__res_generic_po {w 2 l 20.8 guard 0}]
    foreach {x trunk} {-4 -1.2 4 1.2} {
        put $load $x 51.02
        via1 $x 39.54 0.2
        via1 $x 62.5 0.2
        hwire m2 39.54 $x $trunk
    }

    # trunks
    trunk 0 4.0 13.5
    trunk -2.4 14.7 33.5
    trunk 2.4 12.3 24.25
    trunk -1.2 23.05 28.7 32.3 39.54
    trunk 1.2 19.8 25.45 34.7 39.54

    # buses to the cell sides
    foreach net {inp inn cka ckb} { hwire m2 $gatebus($net) -13.5 0 }
    foreach net {qp qn} { hwire m2 $gatebus($net) 0 13.5 }
    hwire m2 $gatebus(vbn) -13.5 13.5
    hwire m2 62.5 -13.5 13.5
}

# CML mux with its select level shift, input a at x < 0 and b at x > 0
proc mux {} {
    global gatebus
    load dfe_mux
    set lvt sky130_fd_pr__nfet_01v8_lvt

    # tail with the two level-shift sources at its ends
    row sky130_fd_pr__nfet_01v8 0.5 5 4.0 1.4 DPTTTTTTTTTTTTTTTTND \
        {T {tail vss top vbn} P {spl vss top vbn} N {snl vss top vbn}} \
        {spl 5.2 snl 5.2 tail 4.0 vss 2.8} {spl snl}

    # select and data pairs
    row $lvt 0.15 8 13.5 1.2 DABBAD \
        {A {asrc tail top spl} B {bsrc tail bottom snl}} {asrc 14.7 tail 13.5 bsrc 12.3}
    row $lvt 0.15 6 23.5 1.2 DABBAEFFED \
        {A {yn asrc top ap} B {yp asrc bottom an} E {yn bsrc top bp} F {yp bsrc bottom bn}} \
        {yn 24.7 asrc 23.5 bsrc 23.5 yp 22.3} {asrc bsrc}
    ring 14.6 0 28.0 {0 8.0 19.0 28.0}

    # loads
    set load [device sky130_fd_pr__res_generic_po {w 2 l 20.2 guard 0}]
    foreach {x trunk} {-3.5 -1.2 3.5 1.2} {
        put $load $x 51.32
        via1 $x 40.14 0.2
        via1 $x 62.5 0.2
        hwire m2 40.14 $x $trunk
    }

    # trunks
    trunk 0 4.0 13.5
    trunk -2.4 14.7 23.5
    trunk 2.4 12.3 23.5
    trunk -1.2 22.3 40.14
    trunk 1.2 24.7 40.14
    via3 -1.2 41.0
    via3 1.2 42.0
    vwire m3 -1.2 40.14 41.0
    vwire m3 1.2 40.14 42.0

    # select level shift, a poly resistor with a MIM across it over one tail unit
    hwire m2 5.2 -7.0 -11.5
    hwire m2 5.2 7.0 11.5
    hwire m2 $gatebus(spl) -7.0 0
    hwire m2 $gatebus(snl) 7.0 0
    trunk -7.0 5.2 $gatebus(spl)
    trunk 7.0 5.2 $gatebus(snl)
    vwire m3 -7.0 $gatebus(spl) 45.5
    vwire m3 7.0 $gatebus(snl) 45.5
    set cap [device sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}]
    set shift [device sky130_fd_pr__res_generic_po {w 0.5 l 16 nx 4 snake 1 guard 0}]
    put $cap -11.5 50
    put $cap 11.5 50 h
    put $shift -20.5 50 v
    put $shift 20.5 50 180
    foreach sign {-1 1} {
        set inner [expr {$sign * 19.435}]
        set outer [expr {$sign * 21.565}]
        foreach x [list $inner $outer] {
            rect li [expr {$x - 0.25}] 59.0 [expr {$x + 0.25}] 59.34
            pad mcon $x 59.17 0.085
            via1 $x 59.17 0.2
            via2 $x 59.17
        }
        # bottom plate to the resistor's inner end, top plate to its outer end
        hwire m3 59.17 $inner [expr {$sign * 12}] 0.5
        vwire m3 [expr {$sign * 12}] 59.17 55.3
        via3 $outer 59.17
        vwire m4 $outer 59.17 50 0.6
        hwire m4 50 $outer [expr {$sign * 16.5}] 0.6
    }

    # buses to the cell sides
    foreach net {ap an} { hwire m2 $gatebus($net) -22 -0.6 }
    foreach net {bp bn} { hwire m2 $gatebus($net) 0.6 22 }
    hwire m2 $gatebus(vbn) -22 22
    hwire m2 62.5 -22 22
}

latch
mux

# top: l1, the mux, l2 as the mirror of l1, the retiming latch also mirrored
load dfe_core
put dfe_latch 17 0
put dfe_mux 55.5 0
put dfe_latch 94 0 h
put dfe_latch 124 0 h

# supplies and bias straight across
hwire m1 0 1.5 141.5 0.4
hwire m2 $gatebus(vbn) 1.5 141.5
hwire m2 62.5 1.5 141.5

# inputs and clocks on m4, dropped at the outer side of l1 and l2
foreach x {2.0 109.0} side {3.5 107.5} {
    foreach net {inp inn cka ckb} {
        hwire m2 $gatebus($net) $x $side
        via2 $x $gatebus($net)
        via3 $x $gatebus($net)
    }
}
hwire m4 $gatebus(inp) 2.0 109.0 0.6
hwire m4 $gatebus(inn) 2.0 109.0 0.6
hwire m4 $gatebus(cka) 2.0 139.0 0.6
hwire m4 $gatebus(ckb) 2.0 140.0 0.6

# retiming latch, clocks swapped and data from the mux outputs at 41 and 42 um
hwire m4 41.0 54.3 139.0 0.6
hwire m4 42.0 56.7 140.0 0.6
foreach {x y1 y2} [list 139.0 $gatebus(ckb) $gatebus(cka) 140.0 $gatebus(cka) $gatebus(ckb) \
                       139.0 $gatebus(inp) 41.0 140.0 $gatebus(inn) 42.0] {
    hwire m2 $y1 137.5 $x
    vwire m3 $x $y1 $y2
    via2 $x $y1
    via3 $x $y2
}

# latch outputs into the mux, l2 as the mirror of l1
foreach column {32.0 79.0} latch_side {30.5 80.5} mux_side {33.5 77.5} {
    hwire m2 $gatebus(qn) $latch_side $mux_side
    hwire m2 $gatebus(qp) $latch_side $column
    hwire m2 $gatebus(ap) $column $mux_side
    vwire m3 $column $gatebus(ap) $gatebus(qp)
    via2 $column $gatebus(qp)
    via2 $column $gatebus(ap)
}

# ports
hwire m2 $gatebus(qp) 110.5 111.5
hwire m2 $gatebus(qn) 110.5 111.5
hwire m4 50 34.5 35.5 0.6
hwire m4 50 75.5 76.5 0.6
set index 0
foreach {name layer x y} {
    inp m4 5 36.7   inn m4 5 30.3   ckp m4 5 8.8   ckn m4 5 18.2
    selp m4 35 50   seln m4 76 50   dp m2 111 28.7   dn m2 111 19.8
    l1p m3 32.0 28.0   l1n m2 32.0 19.8   l2p m3 79.0 28.0   l2n m2 79.0 19.8
    vbn m2 2.5 7.2   vdd m2 2.5 62.5   vss m1 2.5 0
} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make [incr index]
}

writeall force
gds write dfe_core
quit -noprompt
