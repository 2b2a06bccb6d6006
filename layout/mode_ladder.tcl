load mode_ladder
units microns
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# DEVICES
# Each generator call also places one copy, which is removed again.
proc device {type parameters} {
    box 0 0 0 0
    set instance [magic::gencell_create $type sg13g2 $parameters]
    set cell [instance list celldef $instance]
    select cell $instance
    delete
    return $cell
}

set unit [device rhigh {w 1 l 12.4 bar 0 guard 0 vias 0}]
set nswitch [device sg13_lv_nmos {w 1 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}]
set pswitch [device sg13_lv_pmos {w 1 l 0.13 nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}]
set clamp [device sg13_lv_nmos {w 0.3 l 0.13 nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0}]

# Floorplan, in um: the units sit 2 um apart with their heads at +-6.48,
# tap k drops on Metal2 at x = 2k + 1, the switches sit in two rows below.
set pitch 2.0
set head 6.48
set ynmos -13.2
set ypmos -16.6
set yvb -15.0
set ybottom -18.6
set xright 20.5
set xleft -3.0

# LADDER ROW
# Units 1 to 7 are RSEG1 to RSEG7, units 0 and 8 are dummies.
for {set i 0} {$i <= 8} {incr i} {
    place $unit [expr {$i * $pitch}] 0
}

# Series links alternate between the top and the bottom heads.
for {set k 1} {$k <= 6} {incr k} {
    set y [expr {$k % 2 ? -$head : $head}]
    rect metal1 [expr {$k * $pitch - 0.48}] [expr {$y - 0.13}] \
        [expr {($k + 1) * $pitch + 0.48}] [expr {$y + 0.13}]
}
rect metal1 0.85 [expr {$head - 0.13}] 2.48 [expr {$head + 0.13}]
rect metal1 13.52 [expr {-$head - 0.13}] 15.15 [expr {-$head + 0.13}]

# DUMMIES AND VSS
# Both heads of each dummy go to vss, so the dummies are shorted and LVS drops them.
foreach y [list $head -$head] {
    rect metal1 -2.2 [expr {$y - 0.13}] -0.3 [expr {$y + 0.13}]
    rect metal1 16.3 [expr {$y - 0.13}] 19.7 [expr {$y + 0.13}]
}
rect metal1 -2.2 7.2 19.7 7.6
rect metal1 -2.2 -13.7 -1.8 7.6
rect metal1 19.3 -14.9 19.7 7.6
foreach {x y} {-2.0 -13.2 19.5 -14.4} {
    rect psd [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect psc [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# TAP SWITCHES
# Tap k feeds the left terminal of both switches, vb leaves from the right one.
for {set k 0} {$k <= 7} {incr k} {
    set xtap [expr {$k * $pitch + 1.0}]
    set xc [expr {$xtap + 0.255}]
    set xvb [expr {$xc + 0.255}]
    set xgate [expr {$xc + 0.535}]
    set ytrack [expr {-7.6 - 0.6 * $k}]
    set ytop [expr {$k % 2 ? -$head : $head}]

    place $nswitch $xc $ynmos
    place $pswitch $xc $ypmos

    via via1 $xtap $ytop
    rect metal2 [expr {$xtap - 0.13}] [expr {$ypmos - 0.15}] [expr {$xtap + 0.13}] [expr {$ytop + 0.15}]
    via via1 $xtap $ynmos
    via via1 $xtap $ypmos

    via via1 $xvb [expr {$ynmos - 0.35}]
    via via1 $xvb [expr {$ypmos + 0.35}]
    rect metal2 [expr {$xvb - 0.13}] [expr {$ypmos + 0.2}] [expr {$xvb + 0.13}] [expr {$ynmos - 0.2}]
    via via2 $xvb $yvb

    # nMOS gate up to its select track
    rect metal1 $xc [expr {$ynmos + 0.545}] [expr {$xc + 0.7}] [expr {$ynmos + 0.705}]
    rect metal1 [expr {$xc + 0.37}] [expr {$ynmos + 0.545}] [expr {$xc + 0.7}] [expr {$ynmos + 1.0}]
    via via1 $xgate [expr {$ynmos + 0.85}]
    rect metal2 [expr {$xgate - 0.13}] [expr {$ynmos + 0.7}] [expr {$xgate + 0.13}] [expr {$ytrack + 0.15}]
    via via2 $xgate $ytrack
    rect metal3 $xleft [expr {$ytrack - 0.15}] [expr {$xgate + 0.15}] [expr {$ytrack + 0.15}]
    pin sel$k metal3 [expr {$xleft + 0.1}] $ytrack

    # pMOS gate down to the lower edge
    rect metal1 $xc [expr {$ypmos - 0.705}] [expr {$xc + 0.7}] [expr {$ypmos - 0.545}]
    rect metal1 [expr {$xc + 0.37}] [expr {$ypmos - 1.0}] [expr {$xc + 0.7}] [expr {$ypmos - 0.545}]
    via via1 $xgate [expr {$ypmos - 0.85}]
    rect metal2 [expr {$xgate - 0.13}] $ybottom [expr {$xgate + 0.13}] [expr {$ypmos - 0.7}]
    pin sel_b$k metal2 $xgate [expr {$ybottom + 0.1}]
}

# PD CLAMP
set xc 17.255
place $clamp $xc $ynmos
rect metal1 [expr {$xc - 0.385}] [expr {$ynmos - 0.6}] [expr {$xc - 0.125}] [expr {$ynmos - 0.015}]
via via1 [expr {$xc - 0.255}] [expr {$ynmos - 0.45}]
rect metal2 [expr {$xc - 0.385}] [expr {$yvb - 0.15}] [expr {$xc - 0.125}] [expr {$ynmos - 0.3}]
via via2 [expr {$xc - 0.255}] $yvb
rect metal1 [expr {$xc + 0.125}] [expr {$ynmos - 0.9}] [expr {$xc + 0.385}] [expr {$ynmos - 0.015}]
rect metal1 [expr {$xc + 0.125}] [expr {$ynmos - 0.9}] 19.7 [expr {$ynmos - 0.6}]
rect metal1 $xc [expr {$ynmos + 0.195}] [expr {$xc + 0.7}] [expr {$ynmos + 0.355}]
rect metal1 [expr {$xc + 0.37}] [expr {$ynmos + 0.195}] [expr {$xc + 0.7}] [expr {$ynmos + 0.65}]
via via1 [expr {$xc + 0.535}] [expr {$ynmos + 0.5}]
set ypd [expr {-7.6 - 0.6 * 7}]
rect metal2 [expr {$xc + 0.405}] [expr {$ynmos + 0.35}] [expr {$xc + 0.665}] [expr {$ypd + 0.15}]
via via2 [expr {$xc + 0.535}] $ypd
rect metal3 [expr {$xc + 0.385}] [expr {$ypd - 0.15}] $xright [expr {$ypd + 0.15}]

# VB
rect metal3 1.0 [expr {$yvb - 0.2}] $xright [expr {$yvb + 0.2}]

# NWELL AND VDD
rect nwell 0.5 [expr {$ypmos - 0.75}] 19.0 [expr {$ypmos + 0.95}]
rect nsd 17.5 [expr {$ypmos - 0.5}] 18.5 [expr {$ypmos + 0.5}]
rect nsc 17.75 [expr {$ypmos - 0.25}] 18.25 [expr {$ypmos + 0.25}]
rect metal1 17.7 [expr {$ypmos - 0.3}] 18.3 [expr {$ypmos + 0.3}]

# PORTS
pin vdd metal1 18.0 $ypmos
pin vss metal1 -2.0 0
pin g_rep metal2 1.0 0
pin iladder metal2 15.0 -7.0
pin pd metal3 [expr {$xright - 0.1}] $ypd
pin vb metal3 [expr {$xright - 0.1}] $yvb

file mkdir build/gds
gds write build/gds/mode_ladder.gds
quit -noprompt
