# Draws pll_vco into build/layout/pll_vco.gds (run by make layout)

set out [file normalize build/layout]
file mkdir $out
cd $out
drc off
load pll_vco -silent

# Drawing helpers, in um

proc f {v} {format %.3f $v}

proc rect {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1, $x2)}]]um [f [expr {min($y1, $y2)}]]um \
        [f [expr {max($x1, $x2)}]]um [f [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y {w 0.3}} {
    rect $layer $x1 [expr {$y - $w / 2.}] $x2 [expr {$y + $w / 2.}]
}

proc vwire {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2.}] $y1 [expr {$x + $w / 2.}] $y2
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.}] [expr {$y - $h / 2.}] [expr {$x + $w / 2.}] [expr {$y + $h / 2.}]
}

# One via between metal n and n+1; the pads meet each layer's minimum area
proc via {n x y} {
    switch $n {
        0 { pad metal1 $x $y 0.29 0.29; pad viali $x $y 0.17 0.17 }
        1 { pad metal1 $x $y 0.32 0.26; pad metal2 $x $y 0.32 0.26; pad m2c $x $y 0.26 0.26 }
        2 { pad metal2 $x $y 0.38 0.28; pad metal3 $x $y 0.5 0.5; pad m3c $x $y 0.28 0.28 }
        3 { pad metal3 $x $y 0.5 0.5; pad metal4 $x $y 0.5 0.5; pad via3 $x $y 0.32 0.32 }
    }
}

# A via1 elongated along a strip, for strips at the minimum pitch
proc via1y {x y} {
    pad metal1 $x $y 0.26 0.32
    pad metal2 $x $y 0.26 0.32
    pad m2c $x $y 0.26 0.26
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} { via $n $x $y }
}

# Kit devices, centred on (cx, cy)

proc place {name cx cy} {
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [f [expr {$cx - ($x2 - $x1) / 400.}]]um [f [expr {$cy - ($y2 - $y1) / 400.}]]um
    select clear
}

# A MOS of nf fingers, each w wide. Its source and drain strips (metal1) and gate
# pads are kept in D for the straps below.
proc mos {name type w l nf cx cy} {
    global D
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name \
        {*}[dict merge [sky130::sky130_fd_pr__${type}_defaults] [list w $w l $l nf $nf]]
    place $name $cx $cy
    set pitch [expr {$l + 0.29}]
    set alternate [expr {$l < 0.19 && $nf > 1}]
    if {$alternate} { set pitch 0.48 }
    set x0 [expr {$cx - $nf * $pitch / 2.}]
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} { lappend strips [expr {$x0 + $i * $pitch}] }
    set gap [expr {[string match p* $type] ? 0.205 : 0.16}]
    set top {}
    set bottom {}
    for {set i 0} {$i < $nf} {incr i} {
        set x [expr {$x0 + ($i + 0.5) * $pitch}]
        if {!$alternate || $i % 2 == 0} { lappend bottom $x }
        if {!$alternate || $i % 2 == 1} { lappend top $x }
    }
    set D($name,strips) $strips
    set D($name,top) $top
    set D($name,bottom) $bottom
    set D($name,ytop) [expr {$cy + $w / 2. + $gap + 0.115}]
    set D($name,ybottom) [expr {$cy - $w / 2. - $gap - 0.115}]
    set D($name,cy) $cy
    set D($name,w) $w
    set D($name,ring) [expr {$nf * $pitch / 2. + 0.57}]
    set D($name,cx) $cx
}

proc strip {name i} {
    global D
    lindex $D($name,strips) $i
}

# Strap every other strip (parity 0 or 1) with metal2 at height y
proc strap {name parity y {from ""} {to ""}} {
    global D
    set xs {}
    set i 0
    foreach x $D($name,strips) {
        if {$i % 2 == $parity} { via 1 $x $y; lappend xs $x }
        incr i
    }
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    if {$from ne ""} { set x1 [expr {min($x1, $from)}] }
    if {$to ne ""} { set x2 [expr {max($x2, $to)}] }
    if {$x2 > $x1} { hwire metal2 $x1 $x2 $y }
    return $xs
}

# Join the gate pads on one side with metal1, from x1 (or the first pad) to x2 (or the last)
proc gatebar {name side {x1 ""} {x2 ""}} {
    global D
    set xs $D($name,$side)
    set y [expr {$side eq "top" ? $D($name,ytop) : $D($name,ybottom)}]
    set a [expr {[lindex $xs 0] - 0.145}]
    set b [expr {[lindex $xs end] + 0.145}]
    if {$x1 ne ""} { set a [expr {min($a, $x1)}] }
    if {$x2 ne ""} { set b [expr {max($b, $x2)}] }
    hwire metal1 $a $b $y 0.23
    return $y
}

# A lone gate pad, grown outward to metal1's minimum area
proc gatepad {name side} {
    global D
    set x [lindex $D($name,$side) 0]
    set y $D($name,y$side)
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.195}]
    } else {
        rect metal1 [expr {$x - 0.145}] [expr {$y - 0.195}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    }
}

# Both gate bars joined by metal1 over the guard ring at x
proc gateboth {name x} {
    global D
    set yt [gatebar $name top $x $x]
    set yb [gatebar $name bottom $x $x]
    vwire metal1 $x [expr {$yb - 0.115}] [expr {$yt + 0.115}] 0.23
}

# Vertical runs into a routing track on metal3 at y2
proc m1run {x y1 y2} { vwire metal1 $x $y1 $y2 0.23; stack $x $y2 1 3 }
proc m2run {x y1 y2 {w 0.3}} { vwire metal2 $x $y1 $y2 $w; via 2 $x $y2 }
proc m4run {x y1 y2} { stack $x $y1 2 4; vwire metal4 $x $y1 $y2 0.5; via 3 $x $y2 }

# Source, drain and gate of a one-finger device
proc single {name} {
    global D
    list [strip $name 0] [strip $name 1] $D($name,cx) $D($name,cy)
}

proc res {name type l cx cy} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name \
        {*}[dict merge [sky130::sky130_fd_pr__${type}_defaults] [list l $l]]
    place $name $cx $cy
    return [list [expr {$cy + $l / 2. + 1.0}] [expr {$cy - $l / 2. - 1.0}]]
}

proc mim {name w l left cy} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
        {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    set cx [expr {$left - 0.2 + $w / 2. + 0.93}]
    place $name $cx $cy
    return $cx
}

# A res_xhigh_po folded into nx legs of length l by the kit's generator, one device. Its first
# contact is under leg 0 (left, bottom) and its last over the top of leg nx - 1, for an odd nx.
# The generator leaves those contacts on li alone, and an mcon stacked on them is lost, so the li
# is run 0.65 um back along the leg and the mcon goes there. Returns the two mcons.
proc serpentine {name l nx left cy} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_xhigh_po_0p35 $name \
        {*}[dict merge [sky130::sky130_fd_pr__res_xhigh_po_0p35_defaults] [list l $l nx $nx snake 1]]
    set cx [expr {$left + ($nx - 1) * 0.83 / 2.}]
    place $name $cx $cy
    set right [expr {$left + ($nx - 1) * 0.83}]
    set bottom [expr {$cy - $l / 2. - 0.52}]
    set top [expr {$cy + $l / 2. + 0.52}]
    rect li [expr {$left - 0.175}] [expr {$bottom - 0.1}] [expr {$left + 0.175}] [expr {$bottom + 0.65}]
    rect li [expr {$right - 0.175}] [expr {$top - 0.65}] [expr {$right + 0.175}] [expr {$top + 0.1}]
    via 0 $left [expr {$bottom + 0.45}]
    via 0 $right [expr {$top - 0.45}]
    list $left [expr {$bottom + 0.45}] $right [expr {$top - 0.45}]
}

# Guard ring taps: the PMOS ring's top row and the NMOS ring's bottom row
proc ptap {name} {
    global D
    expr {$D($name,cy) + $D($name,w) / 2. + 0.83}
}
proc ntap {name} {
    global D
    expr {$D($name,cy) - $D($name,w) / 2. - 0.785}
}

# Rows and rails
set PY 40.0
set NY 34.5
set VDDY 44.96
set VSSY 26.7
set PBIAS 38.68
set NBIAS 35.775
set LINK 37.2
set RETURN 37.55
set OVER 47.0
set ENABLE 45.8
set SWITCHY 20.15
set SWVSS 14.0
set BUS {10.6 11.4 12.2 13.0}
set LOWBUS {-32.0 -32.8 -33.6 -34.4}
set HOLDY -28.0
set VHOLD -25.0
set HOLDVDD -31.2
set PITCH 35.0
set DX 38.0
set XG [list [expr {86.0 + $DX}] [expr {121.0 + $DX}] [expr {156.0 + $DX}]]

# One ring stage with its band bank, switches and plate holds. xg is the line
# where the inverter's gates meet, between the starving and inverter devices.
proc stage {k xg} {
    global D PY NY PBIAS NBIAS SWITCHY SWVSS BUS LOWBUS HOLDY VHOLD HOLDVDD VDDY VSSY

    # starving and inverter devices
    # The starving devices grow away from the channel, MPS up to the VDDA rail and MNS down to the
    # VSS rail, so that the inverters, the bias lines and the ring links keep their places.
    mos MPS$k pfet_01v8_lvt 5 0.6 14 [expr {$xg - 7.8}] [expr {$PY + 1.5}]
    mos MPI$k pfet_01v8 2 0.15 16 [expr {$xg + 4.41}] $PY
    mos MNS$k nfet_01v8 8 0.6 14 [expr {$xg - 7.8}] [expr {$NY - 3.0}]
    mos MNI$k nfet_01v8 2 0.15 5 [expr {$xg + 1.77}] $NY

    # supply side of the starving PMOS, and p$k
    set i 0
    foreach x [strap MPS$k 0 43.55] {
        if {$i % 3 == 0} { vwire metal2 $x 43.55 $VDDY; via 1 $x $VDDY }
        incr i
    }
    strap MPS$k 1 39.55 "" [strip MPI$k 16]
    strap MPI$k 0 39.55
    strap MPI$k 1 40.45
    # MPS stands 1 um clear of MPI, because rings of unequal height can't share a side. One
    # well covers both, to avoid the notches between their own wells.
    rect nwell [expr {$xg - 14.865}] 37.905 [expr {$xg + 9.085}] 45.095

    # n$k and the ground side of the starving NMOS
    strap MNS$k 1 34.95 "" [strip MNI$k 4]
    strap MNI$k 0 34.95
    set i 0
    foreach x [strap MNS$k 0 31.3] {
        if {$i % 3 == 1} { vwire metal2 $x $VSSY 31.3; via 1 $x $VSSY }
        incr i
    }
    strap MNI$k 1 34.05

    # bias gates
    gatebar MPS$k bottom
    gatebar MPS$k top
    foreach i {1 6 11} { stack [lindex $D(MPS$k,bottom) $i] $PBIAS 1 3 }
    gatebar MNS$k top
    gatebar MNS$k bottom
    foreach i {1 6 11} { stack [lindex $D(MNS$k,top) $i] $NBIAS 1 3 }

    # inverter gates, all joined on the line xg
    gateboth MPI$k $xg
    gateboth MNI$k $xg
    vwire metal1 $xg $D(MNI$k,ybottom) $D(MPI$k,ytop) 0.23

    # the ring node's spine on metal4
    set xs [strip MNI$k 3]
    stack $xs 40.45 2 4
    stack $xs 34.05 2 4
    vwire metal4 $xs 26.3 40.7 0.6

    # band bank: C$k3 above, C$k2 C$k1 C$k0 below, top plates joined on metal4
    mim C${k}3 25.6 3.2 [expr {$xg - 22.0}] 29.2
    mim C${k}2 12.8 3.2 [expr {$xg - 23.2}] 24.0
    mim C${k}1 6.4 3.2 [expr {$xg - 7.4}] 24.0
    mim C${k}0 3.2 3.2 [expr {$xg + 2.0}] 24.0
    hwire metal4 [expr {$xg - 21.0}] [expr {$xg + 4.5}] 26.6 0.6
    foreach x {-16.0 -4.0 3.5} { vwire metal4 [expr {$xg + $x}] 24.0 26.9 0.6 }

    # band switches under the bottom plates' ends
    set y $SWITCHY
    mos MB${k}2 nfet_01v8 5.2 0.15 1 [expr {$xg - 9.57}] 18.2
    mos MB${k}1 nfet_01v8 1.3 0.15 2 [expr {$xg - 0.17}] $y
    mos MB${k}0 nfet_01v8 1.3 0.15 1 [expr {$xg + 6.03}] $y
    mos MB${k}3 nfet_01v8 1.3 0.15 8 [expr {$xg + 9.9}] $y

    # plate side: straight up on metal3, and down to the holds on metal4
    set plates {}
    foreach name [list MB${k}0 MB${k}1 MB${k}2] i {1 1 0} yd [list [expr {$y + 0.3}] [expr {$y + 0.3}] 19.7] {
        set x [strip $name $i]
        stack $x $yd 1 4
        vwire metal3 $x $yd 22.5 0.5
        lappend plates $x $yd
    }
    set yd [expr {$y + 0.3}]
    set x13 [expr {$xg + 8.3}]
    strap MB${k}3 1 $yd $x13
    stack $x13 $yd 2 4
    vwire metal3 $x13 $yd 28.4 0.7
    rect metal3 [expr {$xg + 5.0}] 27.4 [expr {$xg + 8.65}] 28.4
    lappend plates $x13 $yd

    # ground side
    foreach name [list MB${k}0 MB${k}1 MB${k}3] i {0 2 8} {
        set x [strip $name $i]
        strap $name 0 [expr {$y - 0.3}]
        vwire metal2 $x $SWVSS [expr {$y - 0.3}]
        via 1 $x $SWVSS
    }
    set x [strip MB${k}2 1]
    via 1 $x 16.7
    vwire metal2 $x $SWVSS 16.7
    via 1 $x $SWVSS
    hwire metal1 [expr {$xg - 23.0}] [expr {$xg + 12.6}] $SWVSS 0.5
    foreach name [list MB${k}0 MB${k}1 MB${k}2 MB${k}3] {
        set yr [expr {$D($name,cy) - $D($name,w) / 2. - 0.785}]
        via 0 $D($name,cx) $yr
        vwire metal1 $D($name,cx) $SWVSS $yr 0.29
    }

    # switch gates down to the band bus
    foreach name [list MB${k}0 MB${k}1 MB${k}2 MB${k}3] bit {0 1 2 3} {
        set cx $D($name,cx)
        if {$bit == 0 || $bit == 2} {
            set xd [expr {$cx - 1.2}]
            gatebar $name bottom $xd
            gatepad $name top
        } else {
            set xd [expr {$cx - $D($name,ring)}]
            gateboth $name $xd
        }
        via 1 $xd $D($name,ybottom)
        vwire metal2 $xd [lindex $BUS $bit] $D($name,ybottom)
        via 2 $xd [lindex $BUS $bit]
    }

    # plate holds: one res_xhigh_po from each plate, the LSB's folded once
    set xr {}
    foreach {x yd} $plates { lappend xr $x }
    lassign $xr x0 x1 x2 x3
    set xb [expr {$xg + 3.6}]
    lassign [res XRH${k}0a res_xhigh_po_0p35 27.15 $x0 [expr {9.6 - 16.43}]] top0 bottom0
    lassign [res XRH${k}0b res_xhigh_po_0p35 27.15 $xb [expr {9.6 - 16.43}]] top0 bottom0
    lassign [res XRH${k}1 res_xhigh_po_0p35 19.0 $x1 [expr {9.6 - 12.355}]] top1 bottom1
    lassign [res XRH${k}2 res_xhigh_po_0p35 7.9 $x2 [expr {9.6 - 6.805}]] top2 bottom2
    lassign [res XRH${k}3 res_xhigh_po_0p35 3.15 $x3 [expr {9.6 - 4.43}]] top3 bottom3
    foreach {x yd} $plates {
        vwire metal4 $x $top0 $yd 0.5
        stack $x $top0 1 4
    }
    hwire metal1 $xb $x0 $bottom0 0.25
    set holds [list $xb $top0 $x1 $bottom1 $x2 $bottom2 $x3 $bottom3]

    # gating PMOS of the holds, all in one well
    foreach {x yh} $holds bit {0 1 2 3} w {0.42 0.84 1.68 3.36} {
        set name MH$k$bit
        mos $name pfet_01v8_lvt $w 0.35 1 [expr {$x - 0.32}] $HOLDY
        via 1 $x $HOLDY
        via 1 $x $yh
        vwire metal2 $x $HOLDY $yh
        set xs [strip $name 0]
        via 1 $xs $HOLDY
        vwire metal2 $xs $HOLDY $VHOLD
        via 2 $xs $VHOLD
        set cx $D($name,cx)
        gatepad $name top
        via 1 $cx $D($name,ybottom)
        vwire metal2 $cx [lindex $LOWBUS $bit] $D($name,ybottom)
        via 2 $cx [lindex $LOWBUS $bit]
        set yr [expr {$HOLDY - $w / 2. - 0.83}]
        via 0 [expr {$cx + 0.5}] $yr
        vwire metal1 [expr {$cx + 0.5}] $HOLDVDD $yr 0.29
    }
    rect nwell [expr {$xg - 10.4}] -31.6 [expr {$xg + 8.8}] -24.5

    # straps between the rails in the gap to the next column
    set xv [expr {$xg + 12.4}]
    vwire metal2 $xv $SWVSS $VSSY
    via 1 $xv $SWVSS
    via 1 $xv $VSSY
    set xp [expr {$xg + 11.3}]
    vwire metal4 $xp $HOLDVDD $VDDY 0.6
    stack $xp $HOLDVDD 1 4
    stack $xp $VDDY 1 4
}

foreach k {1 2 3} xg $XG { stage $k $xg }

# ring links: r1 and r2 forward on metal3, r3 back on metal4
# The links run narrow in the middle of the channel, clear of the bias lines, and the return goes
# over the PMOS rail instead of beside them. In the channel it coupled 5 fF onto r1 and r2.
foreach k {1 2} {
    set xs [strip MNI$k 3]
    set xn [lindex $XG $k]
    via 3 $xs $LINK
    hwire metal3 $xs $xn $LINK
    stack $xn $LINK 1 3
}
set xs3 [strip MNI3 3]
set x1 [lindex $XG 0]
vwire metal4 $xs3 40.7 [expr {$OVER + 0.15}] 0.6
hwire metal4 $x1 $xs3 $OVER
stack $x1 $OVER 2 4
vwire metal2 $x1 [expr {$D(MPI1,ytop) - 0.13}] $OVER
via 1 $x1 $D(MPI1,ytop)
stack $xs3 $RETURN 2 4

# rails and lines across the stages
set LEFT 0.5
set BANKLEFT [expr {61.7 + $DX}]
set BANKRIGHT [expr {168.6 + $DX}]
set RIGHT [expr {184.2 + $DX}]
hwire metal1 $LEFT $RIGHT $VDDY 0.49
hwire metal1 [expr {59.5 + $DX}] [expr {170.3 + $DX}] $VSSY 0.48
hwire metal1 [expr {[lindex $XG 0] - 23.0}] $BANKRIGHT $HOLDVDD 0.5
hwire metal3 $LEFT $BANKRIGHT $PBIAS 0.5
hwire metal3 $LEFT $BANKRIGHT $NBIAS 0.5
hwire metal3 87.1 $BANKRIGHT $VHOLD 0.5
foreach y $BUS { hwire metal3 $BANKLEFT $BANKRIGHT $y 0.5 }
foreach y $LOWBUS { hwire metal3 $BANKLEFT $BANKRIGHT $y 0.5 }

# the band bus runs twice, once by the switches and once by the holds
foreach y $BUS low $LOWBUS x {62.2 63.0 63.8 64.6} {
    set x [expr {$x + $DX}]
    vwire metal2 $x $low $y
    via 2 $x $y
    via 2 $x $low
}

# The inverter taps sit below the starving devices' rails, so each one gets a strap to its rail
foreach k {1 2 3} {
    foreach name [list MPS$k MPI$k] {
        set r $D($name,ring)
        set y [ptap $name]
        for {set x [expr {$D($name,cx) - $r + 0.5}]} {$x < $D($name,cx) + $r - 0.3} {set x [expr {$x + 2.0}]} {
            via 0 $x $y
            if {$y < $VDDY} { vwire metal1 $x $y $VDDY 0.29 }
        }
    }
    foreach name [list MNS$k MNI$k] {
        set r $D($name,ring)
        set y [ntap $name]
        for {set x [expr {$D($name,cx) - $r + 0.5}]} {$x < $D($name,cx) + $r - 0.3} {set x [expr {$x + 2.0}]} {
            via 0 $x $y
            if {$y > $VSSY} { vwire metal1 $x $VSSY $y 0.29 }
        }
    }
}

# Bias, V-to-I, floor mirror and hold follower, left of the stages. PMOS hang from the
# VDDA rail, NMOS stand on their own ground rail, and the nets between them run on metal3
# tracks in the channel. The floor mirror's filter hangs below that ground rail.
set T(ibias) 37.4
set T(nmin) 36.6
set T(nbias) $NBIAS
set T(pbias) $PBIAS
set T(en_b) 34.95
set T(vco_en) 34.15
set T(cp_en) 33.35
set T(cp_b) 32.55
set T(vd) 31.75
set T(ht) 30.95
set T(hg) 30.15
set T(vctrl) 29.35
set BIASVSS 16.5
set HX 34.7

proc ptop {w {top 44.0}} { expr {$top - $w / 2.} }
proc ntop {w} { expr {28.215 - $w / 2.} }
proc ltop {w} { expr {14.9 - $w / 2.} }

mos MPB pfet_01v8_lvt 2 1 2 3.0 [ptop 2]
mos MPM pfet_01v8_lvt 2 1 12 14.9 [ptop 2]
mos MEP pfet_01v8 0.84 0.15 1 25.73 [ptop 0.84]
mos MPDO pfet_01v8 0.84 0.15 1 29.04 [ptop 0.84]
mos MCP pfet_01v8 0.84 0.15 1 32.35 [ptop 0.84]
mos MPD pfet_01v8_lvt 5.8 1.2 12 44.4 [ptop 5.8]
mos MPN pfet_01v8_lvt 5.8 1.2 24 74.1 [ptop 5.8]
mos MHE pfet_01v8 0.42 0.15 1 95.1 [ptop 0.42]
rect nwell 0.6 36.9 96.4 45.1

mos MEN nfet_01v8 0.42 0.15 1 2.0 [ntop 0.42]
mos MCN nfet_01v8 0.42 0.15 1 5.3 [ntop 0.42]
mos MNMS nfet_01v8 4 0.15 4 9.0 [ntop 4]
mos MNVS nfet_01v8 9.25 0.15 4 13.3 [ntop 9.25]
mos MNV nfet_01v8 6 0.5 37 31.7 [ntop 6]
mos MND nfet_01v8 7 1.2 16 61.1 [ntop 7]
mos MNDO nfet_01v8 0.42 0.15 1 [expr {41.35 + $HX}] [ntop 0.42]
mos MHC nfet_01v8 0.42 0.15 1 [expr {44.55 + $HX}] [ntop 0.42]
mos MHR nfet_01v8 4 0.5 1 [expr {47.925 + $HX}] [ntop 4]
mos MHF nfet_01v8 4 0.5 8 [expr {54.24 + $HX}] [ntop 4]

mos MNM nfet_01v8 7.075 8 8 46.3 [ltop 7.075]
mos MNMDA nfet_01v8 4.8 8 2 17.5 1.0
mos MNMDB nfet_01v8 4.8 8 2 17.5 -9.8
mos MBYP pfet_01v8 1 0.15 1 19.5 -18.965
mos MBY nfet_01v8 1 0.15 1 24.5 -18.965
mos MCFA nfet_01v8 5 4 8 19.0 -26.5
mos MCFB nfet_01v8 5 4 8 55.68 -26.5

# supply sides
foreach name {MPB MPM MPD MPN} {
    set y [expr {$D($name,cy) + $D($name,w) / 4.}]
    foreach x [strap $name 0 $y] { vwire metal2 $x $y $VDDY; via 1 $x $VDDY }
}
foreach name {MEP MPDO MCP MHE} {
    lassign [single $name] xs xd cx cy
    via1y $xs $cy
    vwire metal2 $xs $cy $VDDY 0.26
    via 1 $xs $VDDY
}
set y [expr {$D(MND,cy) - $D(MND,w) / 4.}]
set xs [strap MND 0 $y]
vwire metal2 [lindex $xs 0] $BIASVSS $y
via 1 [lindex $xs 0] $BIASVSS
foreach name {MEN MCN MNDO MHC} {
    lassign [single $name] xs xd cx cy
    via1y $xs $cy
    vwire metal2 $xs $BIASVSS $cy 0.26
    via 1 $xs $BIASVSS
}

# ibias diode and mirror, the mirror straight onto nmin
via 1 [strip MPB 1] [expr {$D(MPB,cy) - 0.45}]
m2run [strip MPB 1] [expr {$D(MPB,cy) - 0.45}] $T(ibias)
gatebar MPB bottom "" [lindex $D(MPM,bottom) end]
gatebar MPB top
gatebar MPM top
m1run [lindex $D(MPB,bottom) 0] $D(MPB,ybottom) $T(ibias)
strap MPM 1 [expr {$D(MPM,cy) - 0.45}]
m2run [strip MPM 11] [expr {$D(MPM,cy) - 0.45}] $T(nmin)

# enable inverter, pbias pull-up and the pump-enable inverter's PMOS
foreach name {MEP MPDO MCP} net {en_b pbias cp_b} gate {vco_en vco_en cp_en} {
    lassign [single $name] xs xd cx cy
    via1y $xd $cy
    m2run $xd $cy $T($net) 0.26
    gatebar $name bottom [expr {$cx - 0.9}]
    gatepad $name top
    m1run [expr {$cx - 0.9}] $D($name,ybottom) $T($gate)
}

# pbias diode and the nbias source
foreach name {MPD MPN} net {pbias nbias} {
    set y [expr {$D($name,cy) - $D($name,w) / 4.}]
    set xs [strap $name 1 $y]
    m2run [lindex $xs end] $y $T($net)
    gatebar $name bottom
    gatebar $name top
    stack [lindex $D($name,bottom) 1] $D($name,ybottom) 1 3
    vwire metal3 [lindex $D($name,bottom) 1] $D($name,ybottom) $PBIAS 0.5
}

# hold follower's enable
lassign [single MHE] xs xd cx cy
via1y $xd $cy
m2run $xd $cy $T(ht) 0.26
gatebar MHE bottom [expr {$cx - 0.9}]
gatepad MHE top
m1run [expr {$cx - 0.9}] $D(MHE,ybottom) $T(en_b)

# NMOS: gates and drains up into the channel
foreach name {MEN MCN MNDO MHC} net {en_b cp_b nbias hg} gate {vco_en cp_en en_b en_b} {
    lassign [single $name] xs xd cx cy
    via1y $xd $cy
    m2run $xd $cy $T($net) 0.26
    gatebar $name top [expr {$cx - 0.9}]
    gatepad $name bottom
    m1run [expr {$cx - 0.9}] $D($name,ytop) $T($gate)
}

# MNMS: pbias on strips 1 and 3, fd on the other three and down to MNM on metal3
set xg [expr {$D(MNMS,cx) - $D(MNMS,ring)}]
gateboth MNMS $xg
m1run $xg $D(MNMS,ytop) $T(vco_en)
set y [expr {$D(MNMS,cy) + 1.4}]
strap MNMS 1 $y
m2run [strip MNMS 1] $y $PBIAS
set yfd [expr {$D(MNMS,cy) - 1.4}]
strap MNMS 0 $yfd
via 2 [strip MNMS 2] $yfd

# V-to-I: MNV degenerated by RV, MNVS between its drain and pbias
set xg [expr {$D(MNVS,cx) - $D(MNVS,ring)}]
gateboth MNVS $xg
m1run $xg $D(MNVS,ytop) $T(vco_en)
set y [expr {$D(MNVS,cy) + 3.4}]
strap MNVS 1 $y
m2run [strip MNVS 1] $y $T(vd)
set y [expr {$D(MNVS,cy) - 3.4}]
strap MNVS 0 $y
m2run [strip MNVS 4] $y $PBIAS

set y [expr {$D(MNV,cy) + 1.25}]
strap MNV 1 $y
m2run [strip MNV 1] $y $T(vd)
set yvs [expr {$D(MNV,cy) - 1.25}]
strap MNV 0 $yvs
gatebar MNV top
gatebar MNV bottom
m1run [lindex $D(MNV,top) end] $D(MNV,ytop) $T(vctrl)

# RV stands left of MNM, and vs passes above MNM's source strap
set xr 3.7
lassign [res XRV res_high_po_2p85 19 $xr 3.09] rvtop rvbottom
set xv [strip MNV 0]
set yv 14.55
via 1 $xr $rvtop
vwire metal2 $xr $rvtop $yv
hwire metal2 $xr $xv $yv
vwire metal2 $xv $yv $yvs

# nbias diode
set y [expr {$D(MND,cy) + 1.75}]
strap MND 1 $y
m2run [strip MND 3] $y $T(nbias)
gatebar MND top
gatebar MND bottom
m1run [lindex $D(MND,top) 1] $D(MND,ytop) $T(nbias)

# hold follower: replica MHR over RHB, RHT from the enable, follower MHF over RHF
lassign [single MHR] xs xd cx cy
via 1 $xd [expr {$cy + 0.6}]
m2run $xd [expr {$cy + 0.6}] $T(hg)
gatebar MHR top
gatebar MHR bottom
via 1 $cx $D(MHR,ytop)
hwire metal2 $cx $xd $D(MHR,ytop)
lassign [res XRHB res_xhigh_po_0p35 30.54 $xs [expr {16.0 - 18.125}]] top bottom
via 1 $xs [expr {$cy - 0.6}]
vwire metal2 $xs $top [expr {$cy - 0.6}]
via 1 $xs $top
hwire metal1 $xs [expr {$xs + 0.97}] $bottom 0.25
via 1 [expr {$xs + 0.97}] $bottom
vwire metal2 [expr {$xs + 0.97}] $bottom $BIASVSS
via 1 [expr {$xs + 0.97}] $BIASVSS

set xt [expr {50.0 + $HX}]
lassign [res XRHT res_xhigh_po_0p35 2.88 $xt [expr {16.0 - 4.295}]] top bottom
stack $xt $top 1 4
vwire metal4 $xt $top $T(ht) 0.5
via 3 $xt $T(ht)
hwire metal1 $xt [expr {$xt + 0.9}] $bottom 0.25
stack [expr {$xt + 0.9}] $bottom 1 4
vwire metal4 [expr {$xt + 0.9}] $bottom $T(hg) 0.5
via 3 [expr {$xt + 0.9}] $T(hg)

set y [expr {$D(MHF,cy) + 1.0}]
strap MHF 1 $y
stack [strip MHF 5] $y 2 4
vwire metal4 [strip MHF 5] $y $VDDY 0.5
stack [strip MHF 5] $VDDY 1 4
set y [expr {$D(MHF,cy) - 1.0}]
strap MHF 0 $y
stack [strip MHF 2] $y 2 4
vwire metal4 [strip MHF 2] $VHOLD $y 0.5
via 3 [strip MHF 2] $VHOLD
gatebar MHF top
gatebar MHF bottom
m1run [lindex $D(MHF,top) 0] $D(MHF,ytop) $T(hg)
set xf [strip MHF 2]
lassign [res XRHF res_xhigh_po_0p35 3.84 $xf [expr {16.0 - 4.775}]] top bottom
stack $xf $top 1 4
hwire metal1 $xf [expr {$xf + 0.94}] $bottom 0.25
via 1 [expr {$xf + 0.94}] $bottom
vwire metal2 [expr {$xf + 0.94}] $bottom $BIASVSS
via 1 [expr {$xf + 0.94}] $BIASVSS

# Floor mirror under the ground rail. MNM fills the row below the rail, MNMD (two devices of
# two fingers) and RV stand left of RF, and MBYP, MBY and MCF take the bottom. nmin comes down
# from its track on metal4, nmf runs on metal3, and a metal2 spine on the left edge carries VSS.
set xn 22.5
set xnmf 27.5
set xvss 1.0

# MNM: sources strapped above and up to the rail, drains to fd below, gates on nmf
gatebar MNM top
gatebar MNM bottom
# Strips 0 and 8 stay off the rail: vs crosses above strip 0, and MHC's source via sits over strip 8
set y 13.36
strap MNM 0 $y
foreach i {2 4 6} {
    vwire metal2 [strip MNM $i] $y $BIASVSS
    via 1 [strip MNM $i] $BIASVSS
}
set FD 9.36
strap MNM 1 $FD
via 2 [strip MNM 1] $FD
hwire metal3 [strip MNMS 2] [strip MNM 1] $FD 0.5
vwire metal3 [strip MNMS 2] $FD $yfd 0.5
set NMF $D(MNM,ybottom)
stack [lindex $D(MNM,bottom) end] $NMF 1 3

# MNMD: drains and gates onto the nmin spine, sources onto the VSS spine
foreach name {MNMDA MNMDB} {
    set xd [strip $name 1]
    set y [expr {$D($name,cy) + 1.4}]
    via 1 $xd $y
    hwire metal2 $xd $xn $y
    stack $xn $y 2 4
    rect metal1 [expr {$xd - 0.115}] [expr {$D($name,cy) + $D($name,w) / 2. - 0.2}] \
        [expr {$xd + 0.115}] $D($name,ytop)
    gatebar $name top
    gatebar $name bottom
    strap $name 0 [expr {$D($name,cy) - 1.4}] $xvss
}

# RF, 61 legs of 21.075 um, from nmin at its lower left to nmf at its upper right. Its centre
# puts both end vias on the 5 nm grid: a via1 pad that rounds to 0.255 um loses its cut.
lassign [serpentine XRF 21.075 61 29.5 -8.1075] rfx0 rfy0 rfx1 rfy1
stack $rfx1 $rfy1 1 3
vwire metal3 $rfx1 $rfy1 $NMF 0.5
hwire metal3 $xnmf $rfx1 $NMF 0.5
via 1 $rfx0 $rfy0

# MBYP and MBY: drains on an nmin line that ends on RF, sources onto nmf, gates from the
# channel on metal4. MBY sits 0.25 um below rfy0, so that the line is straight.
set ynmin [expr {$D(MBY,cy) + 0.25}]
set ynmf [expr {$D(MBY,cy) - 1.6}]
foreach name {MBYP MBY} net {cp_en cp_b} {
    lassign [single $name] xs xd cx cy
    via1y $xd $ynmin
    via1y $xs [expr {$cy - 0.25}]
    vwire metal2 $xs $ynmf [expr {$cy - 0.25}] 0.26
    via 2 $xs $ynmf
    set xc [expr {$cx + 0.9}]
    gatebar $name top "" $xc
    gatepad $name bottom
    stack $xc $D($name,ytop) 1 4
    vwire metal4 $xc $D($name,ytop) $T($net) 0.5
    via 3 $xc $T($net)
}
hwire metal2 [strip MBYP 1] $rfx0 $ynmin
stack $xn $ynmin 2 4
vwire metal4 $xn $ynmin $T(nmin) 0.5
via 3 $xn $T(nmin)
hwire metal3 [strip MBYP 0] $xnmf $ynmf 0.5

# MBYP's well, from the VDDA rail on metal4
set x [expr {$D(MBYP,cx) - $D(MBYP,ring) + 0.4}]
set y [ptap MBYP]
via 0 $x $y
stack $x $y 1 4
vwire metal4 $x $y $VDDY 0.5
stack $x $VDDY 1 4

# MCF, two devices of 8 fingers side by side, gates joined on top
gatebar MCFA top "" [expr {[lindex $D(MCFB,top) end] + 0.145}]
foreach name {MCFA MCFB} {
    strap $name 0 $D($name,cy)
    strap $name 1 $D($name,cy)
}
stack $xnmf $D(MCFA,ytop) 1 3
vwire metal3 $xnmf $D(MCFA,ytop) $NMF 0.5

# VSS spine: MCF, MNMD and RV to the rail
hwire metal2 $xvss [strip MCFB 0] $D(MCFA,cy)
vwire metal2 $xvss $D(MCFA,cy) $BIASVSS
via 1 $xvss $BIASVSS
via 1 $xr $rvbottom
hwire metal2 $xvss $xr $rvbottom

# guard rings to the rails
foreach name {MPB MPM MEP MPDO MCP MPD MPN MHE} {
    via 0 [expr {$D($name,cx) - $D($name,ring) + 0.4}] [ptap $name]
}
foreach name {MEN MCN MNMS MNVS MNV MND MNDO MHC MHR MHF} {
    set x [expr {$D($name,cx) + $D($name,ring) - 0.35}]
    set y [ntap $name]
    via 0 $x $y
    vwire metal1 $x $BIASVSS $y 0.29
}
set x [expr {$D(MNM,cx) + $D(MNM,ring) - 0.35}]
set y [expr {$D(MNM,cy) + $D(MNM,w) / 2. + 0.785}]
via 0 $x $y
vwire metal1 $x $y $BIASVSS 0.29
hwire metal1 $LEFT [expr {60.7 + $DX}] $BIASVSS 0.5

# tracks
foreach {net x1 x2} {
    ibias 0.5 3.2  nmin 21.1 22.8  en_b 1.8 95.3  vco_en 0.5 97.3  cp_en 0.5 31.7
    cp_b 5.3 32.8  vd 12.6 18.1  ht 84.45 95.6  hg 79.2 86.4  vctrl 0.5 46.2
} {
    hwire metal3 $x1 $x2 $T($net) 0.5
}

# bias ground onto the stages' rails
set xb [expr {60.5 + $DX}]
vwire metal2 $xb $SWVSS $VSSY
foreach y [list $SWVSS $BIASVSS $VSSY] { via 1 $xb $y }
hwire metal1 [expr {$xb - 0.2}] [expr {[lindex $XG 0] - 23.0}] $SWVSS 0.5

# vco_en over the stages to the restorer
set xe [expr {59.0 + $DX}]
via 3 $xe $T(vco_en)
vwire metal4 $xe $T(vco_en) $ENABLE 0.5
via 3 $xe $ENABLE
hwire metal3 [expr {$xe - 0.2}] [expr {170.7 + $DX}] $ENABLE 0.5
via 3 [expr {170.5 + $DX}] $ENABLE

# Level restorer right of the stages, with a channel of its own. Its PMOS keep their old
# height, under the raised rail, to leave r3's taps as they were.
set R(x1) 36.6
set R(x2) 35.8
set R(xm) 35.0
set R(vco_en) 34.2
set R(ck) 33.4
set RESTVSS 25.8
proc rtop {w} { expr {30.215 - $w / 2.} }

mos MRA pfet_01v8 1 0.15 1 [expr {173.0 + $DX}] [ptop 1 41.0]
mos MRB pfet_01v8 1 0.15 1 [expr {176.0 + $DX}] [ptop 1 41.0]
mos MRE pfet_01v8 2 0.15 1 [expr {179.0 + $DX}] [ptop 2 41.0]
mos MRG pfet_01v8 3 0.15 2 [expr {182.3 + $DX}] [ptop 3 41.0]
rect nwell [expr {171.7 + $DX}] 37.3 [expr {183.9 + $DX}] 45.1
mos MRC nfet_01v8 1 0.15 1 [expr {173.0 + $DX}] [rtop 1]
mos MRD nfet_01v8 1 0.15 1 [expr {176.0 + $DX}] [rtop 1]
mos MRF nfet_01v8 1 0.15 1 [expr {179.0 + $DX}] [rtop 1]
mos MRH nfet_01v8 3 0.15 1 [expr {182.3 + $DX}] [rtop 3]

foreach name {MRA MRB MRE} net {x1 x1 x2} gate {r3 vco_en x1} {
    lassign [single $name] xs xd cx cy
    via1y $xs $cy
    vwire metal2 $xs $cy $VDDY 0.26
    via 1 $xs $VDDY
    via1y $xd $cy
    m2run $xd $cy $R($net) 0.26
    set xg [expr {$cx - 0.9}]
    gatebar $name bottom $xg
    gatepad $name top
    if {$gate eq "r3"} {
        vwire metal1 $xg $RETURN $D($name,ybottom) 0.23
        via 1 $xg $RETURN
    } else {
        m1run $xg $D($name,ybottom) $R($gate)
    }
}
foreach x [strap MRG 0 40.0] { vwire metal2 $x 40.0 $VDDY; via 1 $x $VDDY }
via 1 [strip MRG 1] 39.0
m2run [strip MRG 1] 39.0 $R(ck)
set xg [expr {$D(MRG,cx) - $D(MRG,ring)}]
gateboth MRG $xg
m1run $xg $D(MRG,ybottom) $R(x2)

foreach name {MRC MRD MRF MRH} net {x1 xm x2 ck} gate {r3 vco_en x1 x2} {
    lassign [single $name] xs xd cx cy
    set y [expr {$name eq "MRH" ? $cy + 0.8 : $name eq "MRC" ? $cy + 0.3 : $cy}]
    via1y $xd $y
    m2run $xd $y $R($net) 0.26
    set y [expr {$name eq "MRH" ? $cy - 0.8 : $name eq "MRC" ? $cy - 0.3 : $cy}]
    via1y $xs $y
    if {$name eq "MRC"} {
        m4run $xs $y $R(xm)
    } else {
        vwire metal2 $xs $RESTVSS $y 0.26
        via 1 $xs $RESTVSS
    }
    set xg [expr {$name eq "MRH" ? $D(MRG,cx) - $D(MRG,ring) : $cx - 0.9}]
    gatebar $name top $xg
    gatepad $name bottom
    if {$gate eq "r3"} {
        vwire metal1 $xg $D($name,ytop) $RETURN 0.23
        via 1 $xg $RETURN
    } else {
        m1run $xg $D($name,ytop) $R($gate)
    }
    set yr [expr {$cy - $D($name,w) / 2. - 0.785}]
    via 0 $cx $yr
    vwire metal1 $cx $RESTVSS $yr 0.29
}
foreach name {MRA MRB MRE MRG} {
    set x [expr {$D($name,cx) - $D($name,ring) + 0.4}]
    via 0 $x 41.83
    vwire metal1 $x 41.83 $VDDY 0.29
}

set xs3 [strip MNI3 3]
hwire metal2 $xs3 [expr {172.3 + $DX}] $RETURN
vwire metal4 [expr {170.5 + $DX}] $R(vco_en) $ENABLE 0.5
via 3 [expr {170.5 + $DX}] $R(vco_en)
foreach {net x1 x2} {x1 172.9 178.3  x2 179.0 181.5  xm 172.5 176.4  vco_en 170.2 176.0  ck 181.8 183.6} {
    hwire metal3 [expr {$x1 + $DX}] [expr {$x2 + $DX}] $R($net) 0.5
}
hwire metal1 [expr {169.7 + $DX}] [expr {184.0 + $DX}] $RESTVSS 0.5
vwire metal2 [expr {170.0 + $DX}] $RESTVSS $VSSY
via 1 [expr {170.0 + $DX}] $RESTVSS
via 1 [expr {170.0 + $DX}] $VSSY

# ports, in the schematic's order, then the inner nets the benches probe
proc mark {name layer x y {port 0}} {
    box values [f $x]um [f $y]um [f $x]um [f $y]um
    label $name c $layer
    if {$port} { port make }
}
foreach {name layer x y} [list \
    vctrl metal3 1.0 $T(vctrl) \
    band0 metal3 [expr {61.9 + $DX}] [lindex $BUS 0] \
    band1 metal3 [expr {61.9 + $DX}] [lindex $BUS 1] \
    band2 metal3 [expr {61.9 + $DX}] [lindex $BUS 2] \
    band3 metal3 [expr {61.9 + $DX}] [lindex $BUS 3] \
    vco_en metal3 5.0 $T(vco_en) \
    cp_en metal3 1.0 $T(cp_en) \
    ibias metal3 1.0 $T(ibias) \
    ck metal3 [expr {183.3 + $DX}] $R(ck) \
    VDDA metal1 1.0 $VDDY \
    VSS metal1 1.0 $BIASVSS] {
    mark $name $layer $x $y 1
}
foreach k {1 2 3} xg $XG {
    mark r$k metal4 [strip MNI$k 3] 38.0
    foreach bit {0 1 2} {
        mark b$k$bit metal3 [strip MB$k$bit [expr {$bit == 2 ? 0 : 1}]] 21.8
    }
    mark b${k}3 metal3 [expr {$xg + 8.3}] 24.0
}
mark vhold metal3 [expr {100.0 + $DX}] $VHOLD
mark pbias metal3 1.0 $PBIAS
mark nbias metal3 1.0 $NBIAS
mark nmin metal3 21.6 $T(nmin)
mark nmf metal3 40.0 $NMF
mark fd metal3 15.0 $FD
mark cp_b metal3 10.0 $T(cp_b)

select top cell
gds write pll_vco.gds
quit -noprompt
