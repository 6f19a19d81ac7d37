# frontend layout: one device row under a routing channel, MIM capacitors and long resistors above it
# Run from the project root with the kit's magicrc (make layout).

set out build/gds/frontend.gds
units internal
snap internal

# geometry helpers, in um
proc i {value} { return [expr {int(round($value * 200.0))}] }
proc um {value} { return [expr {$value / 200.0}] }

proc rect {layer x0 y0 x1 y1} {
    box values [i [expr {min($x0, $x1)}]] [i [expr {min($y0, $y1)}]] \
        [i [expr {max($x0, $x1)}]] [i [expr {max($y0, $y1)}]]
    paint $layer
}

proc bbox_of {layers} {
    box values -400000 -400000 400000 400000
    select clear
    select area $layers
    set b [select bbox]
    select clear
    return [lmap v $b {um $v}]
}

# vias, each with its metal pads
proc via1 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via4 {x y} {
    rect m4 [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
    rect m5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4 [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}

# from a first-metal point up to fifth metal
proc stack15 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    via3 $x $y
    via4 $x $y
}

# nets, each with a track in the channel
set nets {}
proc track {net} {
    global nets
    if {![dict exists $nets $net]} { dict set nets $net {} }
}
proc touch {net x layer} {
    global nets
    track $net
    dict lappend nets $net [list $x $layer]
}

# Risers are drawn once every track has its height, so they are queued here.
set risers {}
proc riser {net x y layer} {
    global risers
    touch $net $x $layer
    lappend risers [list $net $x $y $layer]
}

# devices, drawn by the kit's generators in cells of their own
set cursor 0.0
set lowest 0.0
set margin 1.1
proc slot_width {width} {
    global margin
    return [expr {max($width + 2 * $margin, 3.6)}]
}

proc new_cell {name} {
    cellname create $name
    load $name
    box values 0 0 0 0
}

proc place {cell name x y {orient 0}} {
    global top
    load $top
    box values [i $x] [i $y] [i $x] [i $y]
    if {$orient == 0} { getcell $cell child 0 0 } else { getcell $cell $orient child 0 0 }
    identify $name
    set b [lmap v [box values] {um $v}]
    global lowest
    set lowest [expr {min($lowest, [lindex $b 1])}]
    return $b
}

# A transistor: straps for drain (left end), gate (whole slot) and source (right end) on
# metal 2, a body tap on the ring, and one metal-3 riser each up to the channel. A flipped
# device is mirrored left to right, for the half of the row right of the axis.
proc mos {name model w l nf nets {flip 0}} {
    global cursor top margin
    lassign $nets drain gate source body
    set cell "${top}_$name"
    new_cell $cell
    set params [dict merge [sky130::${model}_defaults] \
        [list w $w l $l nf $nf m 1 topc 1 botc 0 guard 1 full_metal 1 \
             viagb 0 viagt 0 viagl 0 viagr 100]]
    sky130::${model}_draw $params
    if {[string match "*pfet*" $model]} {
        set sd pdc
        set tap nsc
    } else {
        set sd ndc
        set tap psc
    }
    select top cell
    set b [lmap v [box values] {um $v}]
    lassign [bbox_of $sd] cx0 cy0 cx1 cy1
    lassign [bbox_of pc] gx0 gy0 gx1 gy1
    lassign [bbox_of $tap] rx0 ry0 rx1 ry1
    set pitch [expr {($cx1 - $cx0 - 0.17) / $nf}]
    set width [slot_width [expr {[lindex $b 2] - [lindex $b 0]}]]
    set sx0 [expr {[lindex $b 0] - ($width - ([lindex $b 2] - [lindex $b 0])) / 2}]
    set sx1 [expr {$sx0 + $width}]

    if {$nf == 1} {
        set yd [expr {($cy0 + $cy1) / 2}]
        set ys $yd
    } else {
        set yd [expr {$cy1 - 0.16}]
        set ys [expr {$cy0 + 0.16}]
    }
    set dlast 0
    set sfirst 1e9
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx0 + 0.085 + $k * $pitch}]
        if {$k % 2 == 0} {
            via1 $x $yd
            set dlast $x
        } else {
            via1 $x $ys
            set sfirst [expr {min($sfirst, $x)}]
        }
    }
    rect m2 [expr {$sx0 + 0.1}] [expr {$yd - 0.13}] [expr {$dlast + 0.13}] [expr {$yd + 0.13}]
    rect m2 [expr {$sfirst - 0.13}] [expr {$ys - 0.13}] [expr {$sx1 - 0.1}] [expr {$ys + 0.13}]

    # gate bar over the top poly contacts
    set yg [expr {($gy0 + $gy1) / 2}]
    rect m1 $gx0 [expr {$yg - 0.115}] $gx1 [expr {$yg + 0.115}]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$cx0 + 0.085 + ($k + 0.5) * $pitch}]
        rect m1 [expr {$x - 0.18}] [expr {$yg - 0.13}] [expr {$x + 0.18}] [expr {$yg + 0.13}]
        rect via1 [expr {$x - 0.13}] [expr {$yg - 0.13}] [expr {$x + 0.13}] [expr {$yg + 0.13}]
    }
    rect m2 [expr {$sx0 + 0.1}] [expr {$yg - 0.13}] [expr {$sx1 - 0.1}] [expr {$yg + 0.13}]

    # body tap at the ring's lower right corner
    set xb [expr {$rx1 - 0.085}]
    set yb [expr {$ry0 + 0.085}]
    via1 $xb $yb

    # place with the top of the ring on the row line
    set dy [expr {-[lindex $b 3]}]
    set x0 [expr {$cursor + 0.35}]
    set x1 [expr {$cursor + $width - 0.35}]
    if {$flip} {
        set dx [expr {$cursor + $sx1}]
        place $cell $name $dx $dy h
        riser $drain $x1 [expr {$yd + $dy}] m3
        riser $gate [expr {$x1 - 0.8}] [expr {$yg + $dy}] m3
        riser $body [expr {$dx - $xb}] [expr {$yb + $dy}] m3
        riser $source $x0 [expr {$ys + $dy}] m3
    } else {
        set dx [expr {$cursor - $sx0}]
        place $cell $name $dx $dy
        riser $drain $x0 [expr {$yd + $dy}] m3
        riser $gate [expr {$x0 + 0.8}] [expr {$yg + $dy}] m3
        riser $body [expr {$xb + $dx}] [expr {$yb + $dy}] m3
        riser $source $x1 [expr {$ys + $dy}] m3
    }
    set cursor [expr {$cursor + $width}]
}

# A vertical poly resistor in the row: first net at the top head, second at the bottom.
proc res {name w l nets} {
    global cursor top
    lassign $nets upper lower
    set cell "${top}_$name"
    new_cell $cell
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w $w l $l nx 1 wmax 10 guard 0]]
    sky130::sky130_fd_pr__res_high_po_0p35_draw $params
    select top cell
    set b [lmap v [box values] {um $v}]
    lassign [bbox_of m1] mx0 my0 mx1 my1
    set yu [expr {($l / 2 - 0.055 + $my1) / 2}]
    set yl [expr {-$yu}]
    set width [slot_width [expr {[lindex $b 2] - [lindex $b 0]}]]
    set sx0 [expr {-$width / 2}]
    set sx1 [expr {$width / 2}]
    via1 0 $yu
    via1 0 $yl
    rect m2 [expr {$sx0 + 0.1}] [expr {$yu - 0.13}] 0.13 [expr {$yu + 0.13}]
    rect m2 -0.13 [expr {$yl - 0.13}] [expr {$sx1 - 0.1}] [expr {$yl + 0.13}]
    set dx [expr {$cursor - $sx0}]
    set dy [expr {-[lindex $b 3] - 0.6}]
    place $cell $name $dx $dy
    riser $upper [expr {$cursor + 0.35}] [expr {$yu + $dy}] m3
    riser $lower [expr {$cursor + $width - 0.35}] [expr {$yl + $dy}] m3
    set cursor [expr {$cursor + $width}]
}

# A p-tap ring around a group of devices, from the kit's guard-ring generator, tied to
# VSS by a riser on its left side
proc tap_ring {name x0 y0 x1 y1} {
    global top
    set cell "${top}_$name"
    new_cell $cell
    set params [dict merge $sky130::ruleset [sky130::sky130_fd_pr__nfet_01v8_defaults] \
        {plus_diff_type psd plus_contact_type psc sub_type psub full_metal 1 \
         viagb 0 viagt 0 viagl 100 viagr 100}]
    sky130::guard_ring [expr {$x1 - $x0}] [expr {$y1 - $y0}] $params
    place $cell $name [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]
    set yc [expr {($y0 + $y1) / 2}]
    via1 $x0 $yc
    riser VSS $x0 $yc m3
}

proc gap {width} {
    global cursor
    set cursor [expr {$cursor + $width}]
}

# A MIM capacitor above the channel, its third metal centred on x. The top plate is taken
# out on the left and the bottom plate on the right (mirrored when flipped), each by a
# fifth-metal riser.
proc cap {name w l x y flip nets} {
    global top
    lassign $nets upper lower
    set cell "${top}_$name"
    new_cell $cell
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
    lassign [bbox_of m3] mx0 my0 mx1 my1
    lassign [bbox_of capm] px0 py0 px1 py1
    set yc [expr {($my0 + $my1) / 2}]
    rect m4 [expr {$mx0 - 1.5}] [expr {$yc - 0.6}] [expr {$px0 + 1.0}] [expr {$yc + 0.6}]
    rect m4 [expr {$mx1 - 0.5}] [expr {$yc - 0.6}] [expr {$mx1 + 1.5}] [expr {$yc + 0.6}]
    set dy [expr {$y - $my0}]
    if {$flip} {
        set dx [expr {$x + ($mx0 + $mx1) / 2}]
        place $cell $name $dx $dy h
        riser $upper [expr {$dx - $mx0 + 0.85}] [expr {$yc + $dy}] m5
        riser $lower [expr {$dx - $mx1 - 0.85}] [expr {$yc + $dy}] m5
    } else {
        set dx [expr {$x - ($mx0 + $mx1) / 2}]
        place $cell $name $dx $dy
        riser $upper [expr {$mx0 - 0.85 + $dx}] [expr {$yc + $dy}] m5
        riser $lower [expr {$mx1 + 0.85 + $dx}] [expr {$yc + $dy}] m5
    }
}

# A long resistor lying along x beside the capacitors, reached by fifth-metal risers
proc long_res {name w l x y nets} {
    global top
    lassign $nets left right
    set cell "${top}_$name"
    new_cell $cell
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [list w $w l $l nx 1 wmax 10 guard 0]]
    sky130::sky130_fd_pr__res_high_po_0p35_draw $params
    lassign [bbox_of m1] mx0 my0 mx1 my1
    # heads on the 10 nm grid, so the via4 drawn here and the riser's coincide
    set yu [expr {round(($l / 2 - 0.055 + $my1) * 50) / 100.0}]
    set x [expr {round($x * 100) / 100.0}]
    stack15 0 $yu
    stack15 0 [expr {-$yu}]
    set b [place $cell $name $x $y 90]
    set xc [expr {([lindex $b 0] + [lindex $b 2]) / 2}]
    riser $left [expr {$xc - $yu}] $y m5
    riser $right [expr {$xc + $yu}] $y m5
}

new_cell frontend
set top frontend

# device row, left to right. The input pair sits on the axis of the cell, and the devices
# that reach VP and VN are mirrored about it.
set n01 sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set p01 sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt

# follower, SP side
mos xfollower_xms1 $p01 8 0.15 1 {xfollower_dp ENB VDD VDD}
mos xfollower_xmd3 $n01 0.5 0.15 1 {xfollower_dp ENB VSS VSS}
mos xfollower_xm1 $nlvt 5 0.5 4 {xfollower_dp SP fp VSS}
mos xfollower_xm3 $n01 8 1 8 {fp xfollower_vbt VSS VSS}
mos xfollower_xmd1 $n01 0.5 0.15 1 {fp ENB VSS VSS}
gap 2

# output clamp
mos xgmc_xmc1 $nlvt 4 0.15 1 {op CLAMP on VSS}
mos xgmc_xmc2 $plvt 4 0.35 2 {op CLAMPB on VDD}
gap 2

# follower and gmc bias
mos xfollower_xb1 $n01 2 1 1 {xfollower_pb VBN VSS VSS}
mos xfollower_xb2 $p01 2 1 1 {xfollower_pb xfollower_pb VDD VDD}
mos xfollower_xb3 $p01 2 1 1 {xfollower_vbt xfollower_pb VDD VDD}
mos xfollower_xb4 $n01 4 1 2 {xfollower_vbt xfollower_vbt VSS VSS}
mos xfollower_xmd5 $p01 0.5 0.15 1 {xfollower_pb EN VDD VDD}
mos xfollower_xmd6 $n01 0.5 0.15 1 {xfollower_vbt ENB VSS VSS}
mos xgmc_xb1 $n01 2 1 1 {xgmc_pb VBN VSS VSS}
mos xgmc_xb2 $p01 2 1 1 {xgmc_pb xgmc_pb VDD VDD}
mos xgmc_xb3 $p01 4 1 2 {xgmc_vbt xgmc_pb VDD VDD}
mos xgmc_xb4 $n01 25 5 2 {xgmc_vbt xgmc_vbt VSS VSS}
mos xgmc_xmp3 $p01 1 0.15 1 {xgmc_pb EN VDD VDD}
mos xgmc_xmp4 $n01 1 0.15 1 {xgmc_vbt ENB VSS VSS}
mos xgmc_xb5 $p01 2 1 1 {xgmc_vc xgmc_pb VDD VDD}
mos xgmc_xb6 $nlvt 3.75 0.5 1 {xgmc_vc xgmc_vc xgmc_ra VSS}
mos xgmc_xb7 $nlvt 5.625 0.5 2 {VDD VCM xgmc_sr VSS}
mos xgmc_xb8 $n01 12.5 5 2 {xgmc_sr xgmc_vbt VSS VSS}
mos xgmc_xmp5 $n01 1 0.15 1 {xgmc_vc ENB VSS VSS}
gap 2

# loads in common centroid, with their degeneration
res xgmc_xrl1 2 8 {VDD xgmc_d1}
mos xgmc_xm5a $plvt 20 2.5 2 {on CMG xgmc_d1 VDD}
mos xgmc_xm6a $plvt 20 2.5 2 {op CMG xgmc_d2 VDD}
mos xgmc_xm6b $plvt 20 2.5 2 {op CMG xgmc_d2 VDD} 1
mos xgmc_xm5b $plvt 20 2.5 2 {on CMG xgmc_d1 VDD} 1
res xgmc_xrl2 2 8 {VDD xgmc_d2}
gap 2

# VP clamps and the OP cascode, mirrored right of the pair by the VN clamps and the ON cascode
mos xgmc_xmc6 $plvt 4 0.35 2 {VP CLAMPB VCM VDD}
mos xgmc_xmc5 $nlvt 4 0.15 1 {VP CLAMP VCM VSS}
mos xgmc_xm18 $nlvt 5 0.5 6 {op xgmc_vc xgmc_c2 VSS}

# input pair in common centroid (ABBA), the source resistor in the middle, dummies outside,
# all in one tap ring
gap 1.6
set ring_left [expr {$cursor - 0.8}]
set lowest 0.0
mos dummy_left $nlvt 5 0.5 1 {VSS VSS VSS VSS}
mos xgmc_xm1a $nlvt 5 0.5 9 {xgmc_c1 SP xgmc_s1 VSS}
mos xgmc_xm2a $nlvt 5 0.5 9 {xgmc_c2 SN xgmc_s2 VSS}
set axis_left $cursor
res xgmc_xrs 1 3 {xgmc_s1 xgmc_s2}
set axis [expr {($axis_left + $cursor) / 2}]
mos xgmc_xm2b $nlvt 5 0.5 9 {xgmc_c2 SN xgmc_s2 VSS} 1
mos xgmc_xm1b $nlvt 5 0.5 9 {xgmc_c1 SP xgmc_s1 VSS} 1
mos dummy_right $nlvt 5 0.5 1 {VSS VSS VSS VSS} 1
tap_ring pair_ring $ring_left [expr {$lowest - 0.8}] [expr {$cursor + 0.8}] 0.8
gap 1.6

mos xgmc_xm17 $nlvt 5 0.5 6 {on xgmc_vc xgmc_c1 VSS} 1
mos xgmc_xmc7 $nlvt 4 0.15 1 {VN CLAMP VCM VSS} 1
mos xgmc_xmc8 $plvt 4 0.35 2 {VN CLAMPB VCM VDD} 1
gap 2

# tail sinks in common centroid
mos xgmc_xm3a $n01 25 5 2 {xgmc_s1 xgmc_vbt VSS VSS}
mos xgmc_xm4a $n01 25 5 2 {xgmc_s2 xgmc_vbt VSS VSS}
mos xgmc_xm4b $n01 25 5 2 {xgmc_s2 xgmc_vbt VSS VSS} 1
mos xgmc_xm3b $n01 25 5 2 {xgmc_s1 xgmc_vbt VSS VSS} 1
gap 2

# CMFB sense pairs, degeneration, tails, mirror and nulling resistor
mos xgmc_xm8 $nlvt 8 1 2 {CMO VCM xgmc_t2 VSS}
mos xgmc_xm7 $nlvt 8 1 2 {xgmc_x op xgmc_t1 VSS}
mos xgmc_xm9 $nlvt 8 1 2 {xgmc_x on xgmc_t3 VSS} 1
mos xgmc_xm10 $nlvt 8 1 2 {CMO VCM xgmc_t4 VSS} 1
res xgmc_xrd1 1 20.4 {xgmc_t1 xgmc_ta}
res xgmc_xrd2 1 20.4 {xgmc_t2 xgmc_ta}
res xgmc_xrd3 1 20.4 {xgmc_t3 xgmc_tb}
res xgmc_xrd4 1 20.4 {xgmc_t4 xgmc_tb}
mos xgmc_xm11 $n01 4 1 2 {xgmc_ta VBN VSS VSS}
mos xgmc_xm13 $n01 4 1 2 {xgmc_tb VBN VSS VSS}
mos xgmc_xm15 $plvt 20 2.5 2 {xgmc_x xgmc_x xgmc_m1 VDD}
mos xgmc_xm16 $plvt 20 2.5 2 {CMO xgmc_x xgmc_m2 VDD}
res xgmc_xrm1 2 16.6 {VDD xgmc_m1}
res xgmc_xrm2 2 16.6 {VDD xgmc_m2}
res xgmc_xrz 1 17 {xgmc_cmz CMG}
mos xgmc_xmp1 $p01 1 0.15 1 {CMO EN VDD VDD}
mos xgmc_xmp2 $p01 1 0.15 1 {xgmc_x EN VDD VDD}
gap 2

# follower, SN side
mos xfollower_xmd2 $n01 0.5 0.15 1 {fn ENB VSS VSS} 1
mos xfollower_xm4 $n01 8 1 8 {fn xfollower_vbt VSS VSS} 1
mos xfollower_xm2 $nlvt 5 0.5 4 {xfollower_dn SN fn VSS} 1
mos xfollower_xmd4 $n01 0.5 0.15 1 {xfollower_dn ENB VSS VSS} 1
mos xfollower_xms2 $p01 8 0.15 1 {xfollower_dn ENB VDD VDD} 1
set row_end $cursor

# channel: one metal-4 track a net. Tracks that take a fifth-metal riser carry its wide
# landing pad, so they sit further from their neighbours.
set wide {op on VP VN fp fn xgmc_cmz VSS xgmc_ra xgmc_sr}
foreach net $wide { track $net }
set y 1.5
set reach 0.25
foreach net [lsort [dict keys $nets]] {
    set next [expr {$net in $wide ? 0.6 : 0.25}]
    set y [expr {$y + $reach + 0.45 + $next}]
    set tracky($net) $y
    set reach $next
}
set channel_top [expr {$y + $reach}]

# capacitors, the SP half left of the axis and the SN half mirrored to its right
set cap_y [expr {$channel_top + 4.0}]
set spread 2.5
foreach {name mirror w upper lower mupper mlower} {
    xgmc_xcm1 xgmc_xcm2 29.85 op xgmc_cmz on xgmc_cmz
    xpinet_xcl1 xpinet_xcl2 18.56 op VSS on VSS
    xpinet_xcc1 xpinet_xcc2 22.2 VP op VN on
    xpinet_xcf1 xpinet_xcf2 12.1 VP fp VN fn
    xpinet_xc21 xpinet_xc22 27.2 VP VSS VN VSS
} {
    set half [expr {($w + 1.86) / 2}]
    set centre [expr {$spread + 1.65 + $half}]
    cap $name $w $w [expr {$axis - $centre}] $cap_y 0 [list $upper $lower]
    cap $mirror $w $w [expr {$axis + $centre}] $cap_y 1 [list $mupper $mlower]
    set spread [expr {$spread + 2 * 1.65 + 2 * $half + 1.8}]
}

# long resistors beside the capacitors, mirrored like them
set flank [expr {$spread + 52.0}]
long_res xpinet_xrb1 0.35 99.4 [expr {$axis - $flank}] [expr {$cap_y + 4.0}] {op VP}
long_res xpinet_xrb2 0.35 99.4 [expr {$axis + $flank}] [expr {$cap_y + 4.0}] {VN on}
long_res xgmc_xrc 1 60 [expr {$axis + $flank}] [expr {$cap_y + 10.0}] {xgmc_ra xgmc_sr}

# risers and tracks
load $top
foreach item $risers {
    lassign $item net x y layer
    set ty $tracky($net)
    if {$layer eq "m3"} {
        via2 $x $y
        rect m3 [expr {$x - 0.2}] [expr {min($y, $ty) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $ty) + 0.2}]
        via3 $x $ty
    } else {
        via4 $x $y
        rect m5 [expr {$x - 0.8}] [expr {min($y, $ty) - 0.8}] [expr {$x + 0.8}] [expr {max($y, $ty) + 0.8}]
        via4 $x $ty
    }
}
foreach net [dict keys $nets] {
    set xs [lmap touch [dict get $nets $net] {lindex $touch 0}]
    set ty $tracky($net)
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - 1.8}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.6}]
    rect m4 $x0 [expr {$ty - 0.25}] $x1 [expr {$ty + 0.25}]
}

# port and probe labels on the tracks
foreach net {VDD VSS VCM VBN EN ENB CLAMP CLAMPB SP SN VP VN CMO CMG op on xgmc_s1 xgmc_s2 xgmc_vbt} {
    set xs [lmap touch [dict get $nets $net] {lindex $touch 0}]
    set x [tcl::mathfunc::min {*}$xs]
    set ty $tracky($net)
    box values [i [expr {$x - 1.7}]] [i [expr {$ty - 0.25}]] [i [expr {$x - 1.0}]] [i [expr {$ty + 0.25}]]
    label $net c metal4
    if {$net in {VDD VSS VCM VBN EN ENB CLAMP CLAMPB SP SN VP VN CMO CMG}} {
        port make
    }
}

select top cell
puts "frontend bbox [lmap v [box values] {um $v}]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
