# Magic script of the delay line: 16 cells, two end dummies and the replica bias, from kit generators

# Every block has the same plan, bottom to top: the vss rail on a substrate tap, channel A, the
# nmos row, the channels between the rows, the pmos row, channel C and the vdd rail on an
# n-tap. Device contacts are vertical metal 1 strips, every channel track is a horizontal
# metal 3 line and each drop from a device to its track or rail is metal 2. A net found in
# more than one channel has one metal 2 column. The script places the kit's generated devices
# and draws only wires, taps and labels itself.

set out [lindex $argv end]
if {$out eq "" || ![string match *.gds $out]} {
    puts stderr "usage: magic ... layout/dll_line.tcl build/layout/dll_line.gds"
    quit -noprompt
}

# geometry in um, snapped to Magic's 5 nm grid
proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

proc paint_box {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {layer x y {size 0.30}} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# wire and rail sizes
set track_width 0.34
set drop_width 0.26
set rail_height 0.6

# kit device cells, one for each size, and the height of the diffusion's lower edge above the
# cell's origin: the generator centres the device with its one gate contact, not the channel
array set made {}
array set diffusion_low {}
proc device_cell {kind w l gate_top} {
    global made diffusion_low
    set key "$kind/$w/$l/$gate_top"
    if {![info exists made($key)]} {
        if {$gate_top} { set top 1; set bottom 0 } else { set top 0; set bottom 1 }
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__$kind \
            w $w l $l nf 1 m 1 guard 0 topc $top botc $bottom]
        pushstack $cell
        box values -100um -100um 100um 100um
        select clear
        select area "ndiff,pdiff,ndiffc,pdiffc,nmos,pmos,nmoslvt,pmoslvt"
        # select bbox answers in Magic's internal units of 5 nm
        set diffusion_low($cell) [expr {[lindex [select bbox] 1] * 0.005}]
        select clear
        popstack
        set made($key) $cell
    }
    return $made($key)
}

# place a device with its channel's centre line at x and its diffusion's lower edge at y
proc place {name kind w l x y gate_top} {
    global diffusion_low
    set cell [device_cell $kind $w $l $gate_top]
    set origin [expr {$y - $diffusion_low($cell)}]
    box values [um $x] [um $origin] [um $x] [um $origin]
    getcell $cell child 0 0
    identify $name
}

# Block plan
# A block is described by the global arrays below, then drawn by draw_block:
#   devices  name -> {kind w l row x left gate right}, row n or p
#   track    channel,net -> y of its metal 3 line
#   column   net -> x of its metal 2 column
proc reset_block {} {
    global devices track column spans
    array unset devices
    array unset track
    array unset column
    array unset spans
}

proc extend {net channel x} {
    global spans
    set key "$channel,$net"
    if {[info exists spans($key)]} {
        lassign $spans($key) low high
        set spans($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set spans($key) [list $x $x]
    }
}

# drop from a contact on metal 1 to the net's track in a channel; a contact on a diffusion
# strip gets its extra metal 1 along the strip, one on a gate pad across it
proc drop {net channel x y {along 1}} {
    global track drop_width
    set key "$channel,$net"
    if {![info exists track($key)]} { error "no track for $net in channel $channel" }
    set ty $track($key)
    via via1 $x $y 0.26
    if {$along} {
        paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        paint_box metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    set half [expr {$drop_width / 2.0}]
    paint_box metal2 [expr {$x - $half}] [expr {min($y - 0.16, $ty - 0.2)}] [expr {$x + $half}] [expr {max($y + 0.16, $ty + 0.2)}]
    via via2 $x $ty 0.28
    paint_box metal2 [expr {$x - 0.14}] [expr {$ty - 0.2}] [expr {$x + 0.14}] [expr {$ty + 0.2}]
    extend $net $channel $x
}

# a source strip's drop to its rail
proc to_rail {x y rail_y} {
    via via1 $x $y 0.26
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.13}] [expr {min($y, $rail_y) - 0.16}] [expr {$x + 0.13}] [expr {max($y, $rail_y) + 0.16}]
    via via1 $x $rail_y 0.26
}

# Rows face apart (nmos gates up into channel B, pmos gates down into it, drains out to channels
# A and C) or together (gates out to A and C, drains in to B and D between the rows, diode loads
# tied on the spot).
proc draw_block {width yn yp vdd_y facing {well_end 0}} {
    global devices track column spans track_width rail_height
    set apart [expr {$facing eq "apart"}]

    foreach name [array names devices] {
        lassign $devices($name) kind w l row x left gate right
        set nmos [expr {$row eq "n"}]
        set y [expr {$nmos ? $yn : $yp}]
        set gate_top [expr {$nmos == $apart}]
        place $name $kind $w $l $x $y $gate_top
        set offset [expr {$l / 2.0 + 0.145}]
        set low_end [expr {$y + 0.16}]
        set high_end [expr {$y + $w - 0.16}]
        if {$apart} {
            set channel [expr {$nmos ? "A" : "C"}]
            set strip_end [expr {$nmos ? $low_end : $high_end}]
        } else {
            set channel [expr {$nmos ? "B" : "D"}]
            set strip_end [expr {$nmos ? $high_end : $low_end}]
        }
        foreach {side net} [list -1 $left 1 $right] {
            set sx [expr {$x + $side * $offset}]
            if {$nmos && $net eq "vss"} {
                if {$apart} {
                    paint_box metal1 [expr {$sx - 0.115}] [expr {$rail_height - 0.1}] [expr {$sx + 0.115}] [expr {$y + 0.1}]
                } else {
                    to_rail $sx $low_end 0.3
                }
            } elseif {!$nmos && $net eq "vdd"} {
                if {$apart} {
                    paint_box metal1 [expr {$sx - 0.115}] [expr {$y + $w - 0.1}] [expr {$sx + 0.115}] [expr {$vdd_y + 0.1}]
                } else {
                    to_rail $sx $high_end [expr {$vdd_y + 0.3}]
                }
            } else {
                drop $net $channel $sx $strip_end
            }
        }
        if {!$apart && !$nmos && $gate eq $right} {
            # diode load: the gate pad joins the drain strip over the channel's end
            set sx [expr {$x + $offset}]
            paint_box metal1 [expr {$sx - 0.115}] [expr {$y + $w - 0.1}] [expr {$sx + 0.115}] [expr {$y + $w + 0.435}]
            paint_box metal1 $x [expr {$y + $w + 0.205}] [expr {$sx + 0.115}] [expr {$y + $w + 0.435}]
        } elseif {$apart} {
            if {$nmos} {
                drop $gate Bn $x [expr {$y + $w + 0.275}] 0
            } else {
                drop $gate Bp $x [expr {$y - 0.32}] 0
            }
        } else {
            if {$nmos} {
                drop $gate A $x [expr {$y - 0.275}] 0
            } else {
                # the pad's contact moves off the source strip's drop, over the drain's end
                set pad [expr {$y + $w + 0.32}]
                paint_box metal1 $x [expr {$pad - 0.115}] [expr {$x + 0.5}] [expr {$pad + 0.115}]
                drop $gate C [expr {$x + 0.5}] $pad 0
            }
        }
    }

    # columns: one metal 2 line through every channel that holds the net; those of vdd and
    # vss end on their rail
    foreach net [array names column] {
        set cx $column($net)
        set ys {}
        foreach key [array names track "*,$net"] {
            lappend ys $track($key)
            via via2 $cx $track($key) 0.28
            extend $net [lindex [split $key ,] 0] $cx
        }
        if {$net eq "vdd"} {
            lappend ys [expr {$vdd_y + 0.3}]
            via via1 $cx [expr {$vdd_y + 0.3}] 0.26
        } elseif {$net eq "vss"} {
            lappend ys 0.3
            via via1 $cx 0.3 0.26
        }
        set ys [lsort -real $ys]
        paint_box metal2 [expr {$cx - 0.15}] [expr {[lindex $ys 0] - 0.2}] [expr {$cx + 0.15}] [expr {[lindex $ys end] + 0.2}]
    }

    # tracks from their first to their last connection
    set half [expr {$track_width / 2.0}]
    foreach key [array names spans] {
        lassign $spans($key) low high
        set ty $track($key)
        paint_box metal3 [expr {$low - 0.2}] [expr {$ty - $half}] [expr {$high + 0.2}] [expr {$ty + $half}]
    }

    # well of the pmos row and its rail
    if {$well_end == 0} { set well_end $width }
    paint_box nwell 0 [expr {$yp - 0.7}] $well_end [expr {$vdd_y + $rail_height + 0.3}]

    # rails: vss on a substrate tap, vdd on an n-tap in the pmos row's well
    paint_box metal1 0 0 $width $rail_height
    paint_box psd 0.30 0.10 [expr {$width - 0.30}] 0.50
    paint_box psc 0.45 0.215 [expr {$width - 0.45}] 0.385
    paint_box locali 0.35 0.17 [expr {$width - 0.35}] 0.43
    paint_box mcon 0.50 0.215 [expr {$width - 0.50}] 0.385
    set top [expr {$vdd_y + $rail_height}]
    paint_box metal1 0 $vdd_y $width $top
    paint_box nsd 0.30 [expr {$vdd_y + 0.10}] [expr {$well_end - 0.30}] [expr {$top - 0.10}]
    paint_box nsc 0.45 [expr {$vdd_y + 0.215}] [expr {$well_end - 0.45}] [expr {$vdd_y + 0.385}]
    paint_box locali 0.35 [expr {$vdd_y + 0.17}] [expr {$well_end - 0.35}] [expr {$vdd_y + 0.43}]
    paint_box mcon 0.50 [expr {$vdd_y + 0.215}] [expr {$well_end - 0.50}] [expr {$vdd_y + 0.385}]
}

# Delay cell
# The rows face each other, so the drains meet between them: the nmos drains on channel B, the
# loads' on D above it. The input pair sits in the middle, the cross-coupled pair on either side
# and the tails at the ends; the loads of out_p take the left half of the pmos row and those of
# out_n the right, so out_p and out_n share D's one track. Channel A holds the nmos gates, C
# the loads' vbp. The output tracks are kept apart by s2 and s1 in B and by the control lines
# in A, which cuts their coupling.
set cell_width 10.4
set cell_yn 5.7
set cell_yp 14.3
set cell_vdd 17.9

proc delay_cell_plan {} {
    global devices track column
    reset_block
    # name           kind          w   l     row x    left  gate   right
    set devices(xm5)   {nfet_01v8     4   1     n  1.2  s2    vctrl  vss}
    set devices(xm3)   {nfet_01v8_lvt 5   0.15  n  3.4  out_p out_n  s1}
    set devices(xm2)   {nfet_01v8_lvt 4   0.15  n  4.4  out_p in_n   s2}
    set devices(xm1)   {nfet_01v8_lvt 4   0.15  n  5.4  s2    in_p   out_n}
    set devices(xm4)   {nfet_01v8_lvt 5   0.15  n  6.4  s1    out_p  out_n}
    set devices(xm6)   {nfet_01v8     2   1     n  8.6  vss   vctrlb s1}
    set devices(xm7a)  {pfet_01v8_lvt 2   0.35  p  0.7  vdd   vbp    out_p}
    set devices(xm8a)  {pfet_01v8_lvt 1   0.35  p  1.95 vdd   out_p  out_p}
    set devices(xm8b)  {pfet_01v8_lvt 1   0.35  p  3.2  vdd   out_p  out_p}
    set devices(xm7b)  {pfet_01v8_lvt 2   0.35  p  4.45 vdd   vbp    out_p}
    set devices(xm9a)  {pfet_01v8_lvt 2   0.35  p  5.7  vdd   vbp    out_n}
    set devices(xm10a) {pfet_01v8_lvt 1   0.35  p  6.95 vdd   out_n  out_n}
    set devices(xm10b) {pfet_01v8_lvt 1   0.35  p  8.2  vdd   out_n  out_n}
    set devices(xm9b)  {pfet_01v8_lvt 2   0.35  p  9.45 vdd   vbp    out_n}
    # channel A: the inputs from the cell before, the outputs' gate taps, the control lines.
    # Each side has one track near the gate pads and one far from them, so t_p and t_n carry
    # the same length of drop and column.
    set track(A,in_p) 1.2
    set track(A,out_p) 2.0
    set track(A,vctrl) 2.8
    set track(A,vctrlb) 3.5
    set track(A,out_n) 4.3
    set track(A,in_n) 5.1
    # channel B: the nmos drains; channel D: the loads' drains
    set track(B,out_p) 11.3
    set track(B,out_n) 11.3
    set track(B,s2) 12.1
    set track(B,s1) 12.8
    set track(D,out_p) 13.7
    set track(D,out_n) 13.7
    # channel C
    set track(C,vbp) 17.3
    # the columns run midway between the tails' and the pairs' drains, over a load's drain
    set column(out_p) 2.75
    set column(out_n) 7.05
}

# Replica bias
# The OTA, the replica half cell and the mirrors share the nmos row; the pmos row holds the
# loads, the swing reference's diodes and 16 um devices as four 4 um parts each. The follower
# XPF sits in a well of its own tied to y, beyond the main well's spacing, and the two
# resistors stand at the right end, off the wells.
set replica_width 49.7
set replica_yn 6.6
set replica_yp 18.8
set replica_vdd 28.2
set replica_well_end 42.2

proc replica_plan {} {
    global devices track column
    reset_block
    # name          kind          w    l     row x     left  gate  right
    set devices(xmb0) {nfet_01v8     2    1     n  9.0   vss   ib    ib}
    set devices(xmb1) {nfet_01v8     4.8  1     n  11.0  vss   ib    rt}
    set devices(xmr1) {nfet_01v8_lvt 2    0.15  n  13.0  rt    vdd   rep}
    set devices(xmb5) {nfet_01v8     2    1     n  15.0  vss   ib    a}
    set devices(xmb6) {nfet_01v8     2    1     n  17.0  vss   ib    p}
    set devices(xmb2) {nfet_01v8     2    1     n  19.0  vss   ib    vref}
    set devices(xmb3) {nfet_01v8     1    1     n  21.0  vss   ib    ot}
    set devices(xma1) {nfet_01v8     1    2     n  23.5  om    rep   ot}
    set devices(xma2) {nfet_01v8     1    2     n  26.5  ot    vref  vbp}
    set devices(xmr7) {pfet_01v8_lvt 2    0.35  p  9.0   vdd   vbp   rep}
    set devices(xmr8) {pfet_01v8_lvt 1    0.35  p  10.3  vdd   rep   rep}
    set devices(xpa)  {pfet_01v8     2    1     p  12.4  vdd   a     a}
    set devices(xpp1) {pfet_01v8_lvt 4    2     p  15.3  vdd   p     p}
    set devices(xpp2) {pfet_01v8_lvt 4    2     p  18.3  vdd   p     p}
    set devices(xpp3) {pfet_01v8_lvt 4    2     p  21.3  vdd   p     p}
    set devices(xpp4) {pfet_01v8_lvt 4    2     p  24.3  vdd   p     p}
    set devices(xps1) {pfet_01v8_lvt 4    2     p  27.3  vdd   p     y}
    set devices(xps2) {pfet_01v8_lvt 4    2     p  30.3  vdd   p     y}
    set devices(xps3) {pfet_01v8_lvt 4    2     p  33.3  vdd   p     y}
    set devices(xps4) {pfet_01v8_lvt 4    2     p  36.3  vdd   p     y}
    set devices(xma3) {pfet_01v8_lvt 2    1     p  38.8  vdd   om    om}
    set devices(xma4) {pfet_01v8_lvt 2    1     p  40.8  vdd   om    vbp}
    set devices(xpf)  {pfet_01v8_lvt 2    1     p  44.6  y     a     vss}
    # channel A
    set track(A,ib) 1.1
    set track(A,rep) 1.8
    set track(A,a) 2.5
    set track(A,p) 3.2
    set track(A,vref) 3.9
    set track(A,om) 4.6
    set track(A,vbp) 5.3
    set track(A,rt) 6.0
    set track(A,ot) 6.0
    # channel B
    set track(Bn,ib) 12.15
    set track(Bn,rep) 12.8
    set track(Bn,vref) 13.45
    set track(Bn,vdd) 14.1
    set track(Bp,vbp) 14.9
    set track(Bp,rep) 15.6
    set track(Bp,a) 16.3
    set track(Bp,p) 17.0
    set track(Bp,om) 17.7
    # channel C
    set track(C,rep) 23.5
    set track(C,a) 24.2
    set track(C,p) 24.9
    set track(C,y) 25.6
    set track(C,om) 26.3
    set track(C,vbp) 27.0
    set track(C,vss) 27.7
    # columns, vbp outermost for the line's rail
    set column(vbp) 0.5
    set column(rep) 1.3
    set column(ib) 2.1
    set column(a) 2.9
    set column(p) 3.7
    set column(vref) 4.5
    set column(om) 5.3
    set column(vdd) 6.1
    set column(vss) 6.9
}

# a kit resistor standing upright, its lower end at y
proc resistor {name l x y} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p69 \
        w 0.69 l $l m 1 nx 1 guard 0]
    set half [expr {($l - 0.16) / 2.0 + 2.16}]
    box values [um $x] [um [expr {$y + $half}]] [um $x] [um [expr {$y + $half}]]
    getcell $cell child 0 0
    identify $name
    return [list [expr {$y + $half - ($l - 0.16) / 2.0 - 1.08}] [expr {$y + $half + ($l - 0.16) / 2.0 + 1.08}]]
}

proc draw_replica {} {
    global replica_width replica_yn replica_yp replica_vdd replica_well_end
    replica_plan

    # swing reference: R1 from vdd to vref, R2 from vref to y
    lassign [resistor xr1 6.5 47.0 $replica_yn] r1_low r1_high
    lassign [resistor xr2 4.5 48.5 $replica_yn] r2_low r2_high
    drop vref A 47.0 $r1_low
    drop vref A 48.5 $r2_low
    drop y C 48.5 $r2_high
    paint_box metal1 46.8 [expr {$r1_high - 0.2}] 47.2 [expr {$replica_vdd + 0.1}]

    draw_block $replica_width $replica_yn $replica_yp $replica_vdd apart $replica_well_end

    # the follower's own well, tied to y over its source
    set x 44.6
    set top [expr {$replica_yp + 2}]
    set source [expr {$x - 0.645}]
    paint_box nwell [expr {$x - 1.1}] [expr {$replica_yp - 0.6}] [expr {$x + 1.05}] [expr {$top + 1.6}]
    paint_box metal1 [expr {$source - 0.115}] [expr {$top - 0.1}] [expr {$source + 0.115}] [expr {$top + 1.2}]
    paint_box nsd [expr {$source - 0.25}] [expr {$top + 0.6}] [expr {$source + 0.25}] [expr {$top + 1.2}]
    paint_box nsc [expr {$source - 0.085}] [expr {$top + 0.815}] [expr {$source + 0.085}] [expr {$top + 0.985}]
    paint_box locali [expr {$source - 0.17}] [expr {$top + 0.75}] [expr {$source + 0.17}] [expr {$top + 1.05}]
    paint_box mcon [expr {$source - 0.085}] [expr {$top + 0.815}] [expr {$source + 0.085}] [expr {$top + 0.985}]
}

# a labelled port on metal in the top cell
proc pin {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Build
box 0 0 0 0
load dll_delay_cell -silent
delay_cell_plan
foreach {net channel} {vctrl A vctrlb A vbp C} {
    extend $net $channel 0.15
    extend $net $channel [expr {$cell_width - 0.15}]
}
foreach net {in_p in_n out_p out_n} {
    extend $net A [expr {[string match in* $net] ? 0.15 : $cell_width - 0.15}]
}
# The tails' tracks run the cell's whole width, short of the next cell's, so that out_p's and
# out_n's pieces in channels B and D each see the same tail nodes.
foreach net {s1 s2} {
    extend $net B 0.35
    extend $net B [expr {$cell_width - 0.35}]
}
draw_block $cell_width $cell_yn $cell_yp $cell_vdd together

load dll_replica_bias -silent
draw_replica

# Top cell: a dummy cell at the left end, 16 line cells, the load dummy on tap 16 and the
# replica bias at the right end, inside a substrate ring, with supply straps on metal 4
load dll_line -silent
for {set k 1} {$k <= 17} {incr k} {
    set x [expr {($k - 1) * $cell_width}]
    box values [um $x] 0um [um $x] 0um
    getcell dll_delay_cell child 0 0
    identify [expr {$k == 17 ? "xdum" : "xc$k"}]
}
set replica_x [expr {17 * $cell_width}]
box values [um $replica_x] 0um [um $replica_x] 0um
getcell dll_replica_bias child 0 0
identify xrep

# The end dummy stands 1.2 um before cell 1, so that its tracks stay apart from the line's and
# the line's inputs and control lines have their pins in the gap. Its inputs and tails are tied
# to vss and its loads' gates to vdd: it draws no current.
set gap 1.2
set dummy_x [expr {-$cell_width - $gap}]
box values [um $dummy_x] 0um [um $dummy_x] 0um
getcell dll_delay_cell child 0 0
identify xdum0

set cell_well_low [expr {$cell_yp - 0.7}]
set cell_top [expr {$cell_vdd + $rail_height}]
set cell_well_top [expr {$cell_top + 0.3}]
paint_box metal1 -$gap 0 0 $rail_height
paint_box metal1 -$gap $cell_vdd 0 $cell_top
paint_box nwell -$gap $cell_well_low 0 $cell_well_top

delay_cell_plan
set half [expr {$track_width / 2.0}]
set tie_x [expr {$dummy_x - 0.5}]
foreach net {in_p vctrl vctrlb in_n} {
    set y $track(A,$net)
    paint_box metal3 [expr {$tie_x - 0.3}] [expr {$y - $half}] [expr {$dummy_x + 0.2}] [expr {$y + $half}]
    via via2 $tie_x $y 0.28
}
paint_box metal2 [expr {$tie_x - 0.15}] 0.14 [expr {$tie_x + 0.15}] [expr {$track(A,in_n) + 0.2}]
via via1 $tie_x 0.3 0.26
set y $track(C,vbp)
paint_box metal3 [expr {$tie_x - 0.3}] [expr {$y - $half}] [expr {$dummy_x + 0.2}] [expr {$y + $half}]
via via2 $tie_x $y 0.28
paint_box metal2 [expr {$tie_x - 0.15}] [expr {$y - 0.2}] [expr {$tie_x + 0.15}] [expr {$cell_vdd + 0.46}]
via via1 $tie_x [expr {$cell_vdd + 0.3}] 0.26
paint_box metal1 [expr {$tie_x - 0.4}] 0 $dummy_x $rail_height
paint_box metal1 [expr {$tie_x - 0.4}] $cell_vdd $dummy_x $cell_top

# taps: cell k's out_p and out_n, which end at its right edge, step over to cell k + 1's input
# tracks on a metal 2 jog at the boundary (the cell's plan gives the tracks again)
proc jog {x from to} {
    global half
    via via2 $x $from 0.28
    via via2 $x $to 0.28
    paint_box metal2 [expr {$x - 0.15}] [expr {min($from, $to) - 0.2}] [expr {$x + 0.15}] [expr {max($from, $to) + 0.2}]
    paint_box metal3 [expr {$x - 0.3}] [expr {$from - $half}] [expr {$x + 0.3}] [expr {$from + $half}]
    paint_box metal3 [expr {$x - 0.3}] [expr {$to - $half}] [expr {$x + 0.3}] [expr {$to + $half}]
}

# Ring and straps. The ring is a substrate tap around the block, tied to vss at both ends of the
# rail. It steps up over the replica, whose well is taller than the cells'.
set ring_left -14.0
set ring_right [expr {$replica_x + $replica_width + 1.1}]
set ring_bottom -1.4
set ring_cells_top [expr {$cell_well_top + 0.7}]
set ring_replica_top [expr {$replica_vdd + $rail_height + 1.0}]
set ring_step [expr {$replica_x - 1.4}]
# one side of the ring; its contacts stop short of the corners, where two sides meet
proc ring_side {x1 y1 x2 y2} {
    paint_box metal1 $x1 $y1 $x2 $y2
    paint_box psd [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    paint_box locali [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
    if {$x2 - $x1 > $y2 - $y1} {
        set cx1 [expr {$x1 + 0.8}]; set cx2 [expr {$x2 - 0.8}]
        set cy1 [expr {$y1 + 0.215}]; set cy2 [expr {$y2 - 0.215}]
    } else {
        set cx1 [expr {$x1 + 0.215}]; set cx2 [expr {$x2 - 0.215}]
        set cy1 [expr {$y1 + 0.8}]; set cy2 [expr {$y2 - 0.8}]
    }
    paint_box psc $cx1 $cy1 $cx2 $cy2
    paint_box mcon $cx1 $cy1 $cx2 $cy2
}
set w $rail_height
ring_side $ring_left $ring_bottom $ring_right [expr {$ring_bottom + $w}]
ring_side $ring_left $ring_bottom [expr {$ring_left + $w}] [expr {$ring_cells_top + $w}]
ring_side $ring_left $ring_cells_top [expr {$ring_step + $w}] [expr {$ring_cells_top + $w}]
ring_side $ring_step $ring_cells_top [expr {$ring_step + $w}] [expr {$ring_replica_top + $w}]
ring_side $ring_step $ring_replica_top $ring_right [expr {$ring_replica_top + $w}]
ring_side [expr {$ring_right - $w}] $ring_bottom $ring_right [expr {$ring_replica_top + $w}]
paint_box metal1 [expr {$ring_left + $w}] 0 [expr {$tie_x - 0.4}] $rail_height
paint_box metal1 [expr {$replica_x + $replica_width}] 0 [expr {$ring_right - $w}] $rail_height

# The rails carry 1.8 mA. Each is strapped on metal 4, 3 um wide from end to end, with a via
# stack down to the rail at two places in every cell and every 5 um of the replica, and the vss
# strap also to the ring. The cells' vdd strap climbs to the replica's rail beside the step of
# the ring, off the replica's bias nodes.
proc stack {x y} {
    via via1 $x $y 0.26
    paint_box metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y 0.28
    paint_box metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via3 $x $y 0.32
}
set strap 3.0
set vss_strap_low -2.6
set vdd_strap_high [expr {$cell_vdd + $strap}]
set climb [expr {$replica_x - 3.8}]
paint_box metal4 $ring_left $vss_strap_low $ring_right 0.55
paint_box metal4 $ring_left $cell_vdd [expr {$climb + $strap}] $vdd_strap_high
paint_box metal4 $climb $cell_vdd [expr {$climb + $strap}] [expr {$replica_vdd + $strap}]
paint_box metal4 $climb $replica_vdd $ring_right [expr {$replica_vdd + $strap}]
for {set k 0} {$k <= 17} {incr k} {
    set x [expr {$k == 0 ? $dummy_x : ($k - 1) * $cell_width}]
    foreach dx {3.5 6.0} {
        stack [expr {$x + $dx}] 0.3
        stack [expr {$x + $dx}] [expr {$ring_bottom + 0.3}]
    }
    foreach dx {3.505 8.505} {
        stack [expr {$x + $dx}] [expr {$cell_vdd + 0.3}]
    }
}
for {set dx 10} {$dx <= 40} {incr dx 5} {
    stack [expr {$replica_x + $dx}] 0.3
    stack [expr {$replica_x + $dx}] [expr {$ring_bottom + 0.3}]
    stack [expr {$replica_x + $dx}] [expr {$replica_vdd + 0.3}]
}

# Each tap leaves the block at its bottom edge, where the mux's first level sits: t_p straight
# down from its jog, t_n down beside it from a stub on its output track. Both cross the rail,
# the ring and the vss strap on metal 2. t_n's wiring inside the cells is shorter than t_p's,
# so its route folds once under the strap to carry the same capacitance.
set pin_low [expr {$vss_strap_low - 0.4}]
set fold_length 9.0
set fold_high -1.95
set fold_low -2.55
for {set k 1} {$k <= 16} {incr k} {
    set x [expr {$k * $cell_width}]
    jog $x $track(A,out_p) $track(A,in_p)
    jog $x $track(A,out_n) $track(A,in_n)
    paint_box metal2 [expr {$x - 0.15}] [expr {$pin_low + 0.3}] [expr {$x + 0.15}] $track(A,in_p)
    pin t${k}_p metal2 [expr {$x - 0.15}] $pin_low [expr {$x + 0.15}] [expr {$pin_low + 0.3}]
    set xn [expr {$x + 0.5}]
    set y $track(A,out_n)
    paint_box metal3 [expr {$x + 0.3}] [expr {$y - $half}] [expr {$xn + 0.2}] [expr {$y + $half}]
    via via2 $xn $y 0.28
    paint_box metal2 [expr {$xn - 0.15}] [expr {$fold_high - 0.15}] [expr {$xn + 0.15}] [expr {$y + 0.2}]
    set xf [expr {$xn + $fold_length}]
    paint_box metal2 [expr {$xn - 0.15}] [expr {$fold_high - 0.15}] [expr {$xf + 0.15}] [expr {$fold_high + 0.15}]
    paint_box metal2 [expr {$xf - 0.15}] [expr {$fold_low - 0.15}] [expr {$xf + 0.15}] [expr {$fold_high + 0.15}]
    set xe [expr {$xn + 0.45}]
    paint_box metal2 [expr {$xe - 0.15}] [expr {$fold_low - 0.15}] [expr {$xf + 0.15}] [expr {$fold_low + 0.15}]
    pin t${k}_n metal2 [expr {$xe - 0.15}] $pin_low [expr {$xe + 0.15}] [expr {$fold_low - 0.15}]
}

# inputs and control lines in the gap before cell 1, supplies at the straps' left ends
foreach net {in_p in_n vctrl vctrlb} {
    set y $track(A,$net)
    pin $net metal3 -0.8 [expr {$y - $half}] 0.2 [expr {$y + $half}]
}
pin vss metal4 $ring_left $vss_strap_low [expr {$ring_left + 1.0}] 0.55
pin vdd metal4 $ring_left $cell_vdd [expr {$ring_left + 1.0}] $vdd_strap_high

# vbp from the cells' track to the replica's column, the replica's taller vdd rail down to the
# cells'
set y $track(C,vbp)
paint_box metal3 [expr {$replica_x - 0.6}] [expr {$y - $half}] [expr {$replica_x + 0.7}] [expr {$y + $half}]
via via2 [expr {$replica_x + 0.5}] $y 0.28
paint_box metal1 $replica_x $cell_vdd [expr {$replica_x + 0.4}] [expr {$replica_vdd + $rail_height}]
paint_box nwell [expr {$replica_x - 0.9}] [expr {$cell_well_top - 0.8}] $replica_x [expr {$cell_well_top + 0.2}]
pin ib metal2 [expr {$replica_x + 1.95}] 0.95 [expr {$replica_x + 2.25}] 1.6

select top cell
drc check
drc catchup
puts "layout: dll_line, Magic DRC errors [drc list count total]"
gds write $out
quit -noprompt
