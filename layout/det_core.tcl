load det_core
units microns
drc off

proc snap {value} { return [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc place {generator name x y args} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$generator $name {*}$args doports 0
}

proc pin {name layer index x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    label $name c $layer
    port make $index
}

# Via column centred on x, from y1 to y2
proc via {type x y1 y2 {half 0.1}} {
    rect $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# GEOMETRY OF THE GENERATED DEVICES
# big: w 6 nf 4, 2.34 x 6.74; cascode: w 4.8 nf 1, 0.81 x 5.54; dummy: w 6 nf 1, 0.81 x 6.74
# Few wide fingers: Magic extracts each finger as a device, and each costs a PSP model in every transient.
set pitch 0.51
set nf 4
set big_w 2.34
set big_h 6.74
set dum_w 0.81
set cas_w 0.81
set cas_h 5.54
set gap 0.6
set cas_y [expr {$big_h + 1.96}]
set cyc [expr {$cas_y + $cas_h / 2}]
set big {sg13_lv_nmos w 6 l 0.13 nf 4 guard 0}
set cascode {sg13_lv_nmos w 4.8 l 0.13 nf 1 guard 0}
set dummy {sg13_lv_nmos w 6 l 0.13 nf 1 guard 0}
# offsets from a unit's centre: gate pads on Metal2 and Metal1, outer edge of the outer stripes
set gate_half [expr {($nf - 1) / 2.0 * $pitch + 0.1}]
set pad_half [expr {$nf / 2 * $pitch - 0.04}]
set unit_half [expr {$nf / 2 * $pitch + 0.1}]

# DETECTOR ROW: dummy, two replica units, M1, two replica units, dummy
set x 0
place {*}[lindex $dummy 0] DUML $x 0 {*}[lrange $dummy 1 end]
set dummy_cx(left) [expr {$x + $dum_w / 2}]
set x [expr {$x + $dum_w + $gap}]
foreach name {MREP1 MREP2 M1 MREP3 MREP4} {
    place {*}[lindex $big 0] $name $x 0 {*}[lrange $big 1 end]
    set cx($name) [expr {$x + $big_w / 2}]
    set x [expr {$x + $big_w + $gap}]
}
place {*}[lindex $dummy 0] DUMR $x 0 {*}[lrange $dummy 1 end]
set dummy_cx(right) [expr {$x + $dum_w / 2}]
set row_right [expr {$x + $dum_w}]
set replicas {MREP1 MREP2 MREP3 MREP4}

# Cascodes above, each over its own unit
foreach {unit name} {MREP1 MCR1 MREP2 MCR2 M1 MC1 MREP3 MCR3 MREP4 MCR4} {
    place {*}[lindex $cascode 0] $name [expr {$cx($unit) - $cas_w / 2}] $cas_y {*}[lrange $cascode 1 end]
}

# GUARD RING: ptap around the detector row
set ring [list -0.6 -0.6 [expr {$row_right + 0.6}] [expr {$big_h + 0.6}]]
lassign $ring rx1 ry1 rx2 ry2
foreach {x1 y1 x2 y2} [list $rx1 $ry1 $rx2 $ry1  $rx1 $ry2 $rx2 $ry2  $rx1 $ry1 $rx1 $ry2  $rx2 $ry1 $rx2 $ry2] {
    rect psd [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
    rect metal1 [expr {$x1 - 0.15}] [expr {$y1 - 0.15}] [expr {$x2 + 0.15}] [expr {$y2 + 0.15}]
}
foreach {x1 y1 x2 y2} [list $rx1 $ry1 $rx2 $ry1  $rx1 $ry2 $rx2 $ry2  $rx1 $ry1 $rx1 $ry2  $rx2 $ry1 $rx2 $ry2] {
    rect psc [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
}

# DUMMIES: drain, gate and source on one Metal2 plate, tied to the ring
foreach side {left right} ring_x [list $rx1 $rx2] {
    set c $dummy_cx($side)
    rect metal2 [expr {$c - 0.355}] 0 [expr {$c + 0.355}] $big_h
    rect metal2 [expr {min($c, $ring_x) - 0.2}] 1.0 [expr {max($c, $ring_x) + 0.2}] 1.7
    via via1 $ring_x 1.1 1.6
}

# DETECTOR ROW WIRING
# Stripes of even index are drains, odd are sources; gate pads top and bottom.
# Sources meet vsrc low in the row, drains their bus high in it, under the top gate bar.
set src_y1 0.65
set src_y2 1.65
set drn_y1 [expr {$big_h - 1.65}]
set drn_y2 [expr {$big_h - 0.65}]
foreach name {MREP1 MREP2 M1 MREP3 MREP4} {
    set c $cx($name)
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$c + ($i - $nf / 2) * $pitch}]
        if {$i % 2 == 0} {
            via via2 $sx [expr {$drn_y1 + 0.05}] [expr {$drn_y2 - 0.05}]
        } else {
            via via2 $sx [expr {$src_y1 + 0.05}] [expr {$src_y2 - 0.05}]
        }
    }
    rect metal2 [expr {$c - $gate_half}] [expr {$big_h - 0.295}] [expr {$c + $gate_half}] [expr {$big_h - 0.005}]
    rect metal2 [expr {$c - $gate_half}] 0.005 [expr {$c + $gate_half}] 0.295
}

# The generator leaves the gate pads of adjacent fingers 0.08 apart on Metal1, so join them.
foreach name {MREP1 MREP2 M1 MREP3 MREP4} {
    set c $cx($name)
    rect metal1 [expr {$c - $pad_half}] [expr {$big_h - 0.255}] [expr {$c + $pad_half}] [expr {$big_h - 0.045}]
    rect metal1 [expr {$c - $pad_half}] 0.045 [expr {$c + $pad_half}] 0.255
}

# Drain buses on Metal3
rect metal3 [expr {$cx(MREP1) - $unit_half}] $drn_y1 [expr {$cx(MREP2) + $unit_half}] $drn_y2
rect metal3 [expr {$cx(M1) - $unit_half}] $drn_y1 [expr {$cx(M1) + $unit_half}] $drn_y2
rect metal3 [expr {$cx(MREP3) - $unit_half}] $drn_y1 [expr {$cx(MREP4) + $unit_half}] $drn_y2

# vsrc: one source bus across the row, out to RX on the left and RS on the right
set vsrc_left -3.3
set rs_gap 1.36
set rs_x [expr {$rx2 + $rs_gap}]
rect metal3 $vsrc_left $src_y1 [expr {$rs_x + 0.5}] $src_y2

# g_rep over the top gate bars, with vias on the replica units only
rect metal3 [expr {$cx(MREP1) - $gate_half}] [expr {$big_h - 0.35}] [expr {$cx(MREP4) + $gate_half}] [expr {$big_h + 0.05}]
foreach name $replicas {
    for {set j 0} {$j < $nf} {incr j} {
        via via2 [expr {$cx($name) + ($j - ($nf - 1) / 2.0) * $pitch}] [expr {$big_h - 0.275}] [expr {$big_h - 0.025}]
    }
}

# M1 gate: bottom bar up to Metal5, then down to Cc
set c $cx(M1)
rect metal3 [expr {$c - 0.5}] -0.05 [expr {$c + 0.5}] 0.35
rect metal4 [expr {$c - 0.5}] -0.05 [expr {$c + 0.5}] 0.35
rect metal5 [expr {$c - 0.5}] -0.05 [expr {$c + 0.5}] 0.35
foreach gx [list [expr {$c - $pitch / 2}] [expr {$c + $pitch / 2}]] {
    via via2 $gx 0.025 0.275
    via via3 $gx 0.025 0.275
    via via4 $gx 0.025 0.275
}
# Cc keeps its bottom edge where the 15 um cap had it; the gate strip runs down to its plate
set cc_side 10.0
set cc_y -17.8
set cc_top [expr {$cc_y + $cc_side + 1.2}]
rect metal5 [expr {$c - 0.5}] $cc_top [expr {$c + 0.5}] 0.35

# CASCODE ROW WIRING
# One finger: source stripe left of the centre, drain stripe right of it.
# Above them the vcas bar on the top gate pads, then RX, then the top edge.
set vcas_y1 [expr {$cyc + 2.475}]
set vcas_y2 [expr {$cyc + 2.765}]
set rx_y [expr {$vcas_y2 + 1.36}]
set top [expr {$rx_y + 1.2}]
foreach {unit name} {MREP1 MCR1 MREP2 MCR2 M1 MC1 MREP3 MCR3 MREP4 MCR4} {
    set c $cx($unit)
    set xs [expr {$c - $pitch / 2}]
    set xd [expr {$c + $pitch / 2}]
    set gx [expr {$c + 0.765}]
    via via2 $xs [expr {$cyc - 0.85}] [expr {$cyc - 0.25}]
    via via2 $xd [expr {$cyc + 0.25}] [expr {$cyc + 0.85}]
    rect metal3 [expr {$xs - 0.35}] [expr {$cyc - 0.9}] [expr {$xs + 0.35}] [expr {$cyc - 0.2}]
    # the lone bottom gate pad is too small for Metal2 (M2.d)
    rect metal2 [expr {$c - 0.3}] [expr {$cyc - 2.765}] [expr {$c + 0.3}] [expr {$cyc - 2.475}]
    if {$name eq "MC1"} {
        rect metal3 [expr {$xd - 0.35}] [expr {$cyc + 0.2}] [expr {$xd + 0.35}] [expr {$cyc + 0.9}]
    } else {
        rect metal3 [expr {$xd - 0.35}] [expr {$cyc + 0.2}] [expr {$gx + 0.25}] [expr {$cyc + 0.9}]
    }

    # drain of the unit up to the source of its cascode
    rect metal4 [expr {$xs - 0.3}] $drn_y1 [expr {$xs + 0.3}] [expr {$cyc - 0.2}]
    via via3 $xs [expr {$drn_y1 + 0.05}] [expr {$drn_y2 - 0.05}] 0.2
    via via3 $xs [expr {$cyc - 0.85}] [expr {$cyc - 0.25}] 0.2
}

# drain_rep: the four replica columns joined between the ring and the cascodes
rect metal3 [expr {$cx(MREP1) - $pitch / 2 - 0.3}] [expr {$big_h + 1.16}] [expr {$cx(MREP4) - $pitch / 2 + 0.3}] [expr {$big_h + 1.56}]
foreach name $replicas {
    via via3 [expr {$cx($name) - $pitch / 2}] [expr {$big_h + 1.21}] [expr {$big_h + 1.51}] 0.2
}

# g_rep: each replica cascode drain down to the gate strip
foreach name $replicas {
    set gx [expr {$cx($name) + 0.765}]
    set y2 [expr {$name eq "MREP4" ? $top : $cyc + 0.9}]
    rect metal4 [expr {$gx - 0.25}] [expr {$big_h - 0.35}] [expr {$gx + 0.25}] $y2
    via via3 $gx [expr {$big_h - 0.3}] $big_h 0.15
    via via3 $gx [expr {$cyc + 0.25}] [expr {$cyc + 0.85}] 0.15
}

# d: cascode drain of M1 up to the top edge
set xd [expr {$cx(M1) + $pitch / 2}]
rect metal4 [expr {$xd - 0.3}] [expr {$cyc + 0.2}] [expr {$xd + 0.3}] $top
via via3 $xd [expr {$cyc + 0.25}] [expr {$cyc + 0.85}] 0.2

# vcas: over the top gate pads of the cascodes, on to MX
# MX stays under the vx end of RX, whose 40 um lie along the top, so the bar runs out to it.
set mx_cx 36.6
set mx_cy [expr {$vcas_y1 - 1.25}]
rect metal2 [expr {$cx(MREP1) - 0.4}] $vcas_y1 [expr {$mx_cx + 0.25}] $vcas_y2

# CASCODE BIAS DIODE MX
place sg13_lv_nmos MX [expr {$mx_cx - 0.405}] [expr {$mx_cy - 0.52}] w 0.3 l 0.13 nf 1 guard 0 viasrc 0 viadrn 0 viagate 0
# gate to drain on Metal1, then up to the vcas bar
rect metal1 [expr {$mx_cx - 0.385}] [expr {$mx_cy - 0.08}] [expr {$mx_cx - 0.225}] [expr {$mx_cy + 0.45}]
rect metal1 [expr {$mx_cx - 0.385}] [expr {$mx_cy + 0.29}] [expr {$mx_cx + 0.13}] [expr {$mx_cy + 0.45}]
rect metal1 [expr {$mx_cx - 0.13}] [expr {$mx_cy + 0.29}] [expr {$mx_cx + 0.13}] $vcas_y2
via via1 $mx_cx [expr {$vcas_y1 + 0.04}] [expr {$vcas_y2 - 0.05}]
rect metal1 [expr {$mx_cx - 0.13}] [expr {$mx_cy - 0.7}] [expr {$mx_cx + 0.13}] [expr {$mx_cy - 0.29}]
# source (vx) out to the right and up to RX
rect metal1 [expr {$mx_cx + 0.125}] [expr {$mx_cy - 0.08}] [expr {$mx_cx + 0.385}] [expr {$mx_cy + 0.08}]
rect metal1 [expr {$mx_cx + 0.33}] [expr {$mx_cy - 0.15}] [expr {$mx_cx + 1.2}] [expr {$mx_cy + 0.15}]
rect metal1 [expr {$mx_cx + 0.9}] [expr {$mx_cy - 0.15}] [expr {$mx_cx + 1.2}] [expr {$rx_y + 0.25}]

# CASCODE BIAS RESISTOR RX, lying along the top
place rhigh RX 0 0 w 0.5 l 40 guard 0 bar 0
select cell RX
clockwise 90
set rx_right [expr {$mx_cx + 1.25}]
set rx_left [expr {$rx_right - 40.86}]
move e [snap $rx_left]
move n [snap [expr {$rx_y - 0.25}]]
select clear
# vx head: the Metal1 riser from MX meets the head's Metal1
rect metal1 [expr {$rx_right - 0.4}] [expr {$rx_y - 0.2}] [expr {$mx_cx + 1.2}] [expr {$rx_y + 0.2}]
rect metal2 [expr {$rx_right - 0.4}] [expr {$rx_y - 0.2}] [expr {$rx_right}] [expr {$rx_y + 0.2}]
# vsrc head: down the left side to the source bus
set hx [expr {$rx_left + 0.2}]
rect metal2 [expr {$hx - 0.2}] [expr {$rx_y - 0.2}] [expr {$hx + 0.2}] [expr {$rx_y + 0.2}]
via via2 $hx [expr {$rx_y - 0.15}] [expr {$rx_y + 0.15}]
rect metal3 [expr {$hx - 0.25}] [expr {$rx_y - 0.25}] [expr {$hx + 0.25}] [expr {$rx_y + 0.25}]
via via3 $hx [expr {$rx_y - 0.15}] [expr {$rx_y + 0.15}]
rect metal4 [expr {$hx - 0.25}] 0.65 [expr {$hx + 0.25}] [expr {$rx_y + 0.25}]
via via3 $hx 0.75 1.05

# COUPLING CAPACITOR below M1, rf down to the bottom edge on TopMetal1
set c $cx(M1)
set cc_half [expr {($cc_side + 1.2) / 2.0}]
place cap_cmim CC [expr {$c - $cc_half}] $cc_y w $cc_side l $cc_side
set bottom [expr {$cc_y - 1.8}]
rect metal6 [expr {$c - 1.0}] $bottom [expr {$c + 1.0}] [expr {$cc_y + 4.0}]

# GATE RESISTOR RB, right of Cc
# Its top head stays level with the gate strip, vb runs down to the edge on Metal2.
set rb_l 4.0
set rb_x [expr {$c + $cc_half + 0.9}]
set rb_y [expr {$bottom + 0.1 + 17.0 - $rb_l}]
place rhigh RB $rb_x $rb_y w 0.5 l $rb_l guard 0 bar 0
set rb_cx [expr {$rb_x + 0.25}]
set rb_top [expr {$rb_y + $rb_l + 0.86}]
set head [expr {$rb_top - 0.185}]
rect metal2 [expr {$rb_cx - 0.2}] [expr {$head - 0.25}] [expr {$rb_cx + 0.2}] [expr {$head + 0.18}]
via via2 $rb_cx [expr {$head - 0.1}] [expr {$head + 0.1}]
rect metal3 [expr {$rb_cx - 0.25}] [expr {$head - 0.25}] [expr {$rb_cx + 0.25}] [expr {$head + 0.25}]
via via3 $rb_cx [expr {$head - 0.1}] [expr {$head + 0.1}]
rect metal4 [expr {$rb_cx - 0.25}] [expr {$head - 0.25}] [expr {$rb_cx + 0.25}] [expr {$head + 0.25}]
via via4 $rb_cx [expr {$head - 0.1}] [expr {$head + 0.1}]
rect metal5 [expr {$c - 0.5}] [expr {$head - 0.3}] [expr {$rb_cx + 0.3}] [expr {$head + 0.3}]
set vb_y [expr {$rb_y + 0.185}]
rect metal2 [expr {$rb_cx - 0.18}] $bottom [expr {$rb_cx + 0.18}] [expr {$rb_y + 0.37}]

# SHARED SOURCE: RS and CS on the right
set rs_y [expr {1.2 - 20.36}]
place rppd RS $rs_x $rs_y w 0.5 l 19.5 guard 0 bar 0
set rs_cx [expr {$rs_x + 0.25}]
set rs_head_top 1.0
set rs_head_bottom [expr {$rs_y + 0.185}]
rect metal2 [expr {$rs_cx - 0.2}] [expr {$rs_head_top - 0.25}] [expr {$rs_cx + 0.2}] [expr {$rs_head_top + 0.195}]
via via2 $rs_cx [expr {$rs_head_top - 0.1}] [expr {$rs_head_top + 0.1}]

set cs_x [expr {$rs_x + 1.7}]
place cap_cmim CS $cs_x $rs_y w 25.8 l 25.8

# vsrc to the top plate of CS
via via3 $rs_cx 0.75 1.05
rect metal4 [expr {$rs_cx - 0.35}] 0.5 [expr {$rs_cx + 0.7}] 1.3
rect via4 [expr {$rs_cx - 0.2}] 0.6 [expr {$rs_cx + 0.6}] 1.2
rect via5 [expr {$rs_cx - 0.16}] 0.59 [expr {$rs_cx + 0.56}] 1.21
rect metal5 [expr {$rs_cx - 0.35}] 0.4 [expr {$rs_cx + 0.75}] 1.4
rect metal6 [expr {$rs_cx - 0.6}] -0.05 [expr {$cs_x + 2.0}] 1.85

# vss: ring down to RS and to the bottom plate of CS
rect metal1 [expr {$rx2 - 0.15}] $rs_y [expr {$rx2 + 0.15}] $ry1
rect metal1 [expr {$rx2 - 0.15}] $rs_y [expr {$rs_cx + 0.18}] [expr {$rs_y + 0.37}]
rect metal2 [expr {$rs_cx - 0.2}] $rs_y [expr {$rs_cx + 0.2}] [expr {$rs_y + 0.45}]
via via2 $rs_cx [expr {$rs_head_bottom - 0.1}] [expr {$rs_head_bottom + 0.1}]
rect metal3 [expr {$rs_cx - 0.25}] $rs_y [expr {$rs_cx + 0.25}] [expr {$rs_y + 0.5}]
via via3 $rs_cx [expr {$rs_head_bottom - 0.1}] [expr {$rs_head_bottom + 0.1}]
rect metal4 [expr {$rs_cx - 0.25}] $rs_y [expr {$rs_cx + 0.25}] [expr {$rs_y + 0.5}]
via via4 $rs_cx [expr {$rs_head_bottom - 0.1}] [expr {$rs_head_bottom + 0.1}]
rect metal5 [expr {$rs_cx - 0.25}] $rs_y [expr {$cs_x + 0.5}] [expr {$rs_y + 0.5}]

# PORTS
pin rf metal6 1 [expr {$c - 1.0}] $bottom [expr {$c + 1.0}] [expr {$bottom + 1.0}]
pin vb metal2 2 [expr {$rb_cx - 0.18}] $bottom [expr {$rb_cx + 0.18}] [expr {$bottom + 0.3}]
pin g_rep metal4 3 [expr {$cx(MREP4) + 0.515}] [expr {$top - 0.5}] [expr {$cx(MREP4) + 1.015}] $top
pin vcas metal2 4 [expr {$mx_cx - 0.5}] $vcas_y1 [expr {$mx_cx + 0.25}] $vcas_y2
pin d metal4 5 [expr {$xd - 0.3}] [expr {$top - 0.5}] [expr {$xd + 0.3}] $top
pin vss metal1 6 [expr {$rx1 - 0.15}] [expr {$ry1 - 0.15}] [expr {$rx1 + 0.15}] [expr {$ry1 + 1.0}]
pin vsrc metal3 7 $vsrc_left 0.65 [expr {$vsrc_left + 0.5}] 1.15

select top cell
file mkdir build/gds
gds write build/gds/det_core.gds
quit -noprompt
