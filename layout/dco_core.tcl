# DEVICE SIZES
# Per-finger widths: the generators take w per finger, the schematic the total.
set pair      {w 5 l 0.15 nf 24}            ;# two of these a side, 48 fingers of 5 um
set switch    {w 4 l 0.15 nf 8}             ;# coarse unit switch, 32 um
set fswitch   {w 2.5 l 0.15 nf 1}           ;# fine unit switch
# Coarse and fine MIMs are below the generator's 2 um minimum, so its own
# limits are relaxed (wmin 1 lmin 1); capm.1 asks for 1.0 um and both decks pass.
set cunit     {w 1 l 20.3 wmin 1 lmin 1}
set funit     {w 1 l 1 wmin 1 lmin 1}
set fground   {w 1 l 1 wmin 1 lmin 1}
set cfix      {w 11.6 l 11.6}
set rcoarse   {l 30}                        ;# coarse bias resistor, 0.35 um bar
set rfine     {l 60}                        ;# fine bias resistor
set tail      {w 3 l 0.3 nf 40}             ;# 40 fingers of 3 um, lvt
set ref       {w 3 l 0.3 nf 1}              ;# one tail finger, lvt
set rdeg      {l 5.77 nx 5}                 ;# five 5.73 um bars in parallel
set rref      {l 6.14}                      ;# 0.69 um bar
set rgate     {l 400 nx 48}                 ;# 48 bars in series
set rmidhi    {l 12}
set rmidlo    {l 8}
set cdeg      {w 28.8 l 28.8 nx 3 ny 2}
set cgate     {w 28.8 l 28.8 nx 3 ny 1}
set cmid      {w 28.8 l 28.8 nx 3 ny 1}
set ctmr      {w 28.8 l 28.8 nx 3 ny 1}
set sink      {w 0.6 l 20 nf 1}             ;# timer sink, three in series
# tail-gate bypass: n and p of each stage
set bypass {
    det   {w 0.42 l 1 nf 1}    {w 0.42 l 2 nf 1}
    run   {w 0.42 l 0.15 nf 1} {w 0.84 l 0.15 nf 1}
    tmr   {}                   {w 1.68 l 0.15 nf 2}
    open  {w 0.42 l 0.15 nf 1} {w 0.84 l 0.15 nf 1}
    shut  {w 0.42 l 0.15 nf 1} {w 0.84 l 0.15 nf 1}
    byp   {w 5 l 0.15 nf 2}    {w 5 l 0.15 nf 2}
}
# code drivers, bit by bit: first inverter n and p, second inverter n and p
set drivers {
    {{w 0.42 l 0.15 nf 1} {w 0.84 l 0.15 nf 1} {w 1.2 l 0.15 nf 1} {w 2.4 l 0.15 nf 1}}
    {{w 0.42 l 0.15 nf 1} {w 0.84 l 0.15 nf 1} {w 1.2 l 0.15 nf 1} {w 2.4 l 0.15 nf 1}}
    {{w 0.6 l 0.15 nf 1} {w 1.2 l 0.15 nf 1} {w 2.4 l 0.15 nf 1} {w 2.4 l 0.15 nf 2}}
    {{w 1.2 l 0.15 nf 1} {w 2.4 l 0.15 nf 1} {w 2.4 l 0.15 nf 2} {w 2.4 l 0.15 nf 4}}
    {{w 2.4 l 0.15 nf 1} {w 4.8 l 0.15 nf 1} {w 2.4 l 0.15 nf 4} {w 2.4 l 0.15 nf 8}}
}

# GRID
set fine_pitch 4.6
set fine_rows 64
set coarse_pitch 6.3
set vmid_x 73.3                             ;# vmid buses, either side
set bus_x 7.78                              ;# tank buses over the unit MIMs' top plates

# DRAWING PRIMITIVES
proc um {v} { return [format %.3fum [expr {round($v * 200) / 200.0}]] }

proc R {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box [um $xa] [um $ya] [um $xb] [um $yb]
    paint $layer
}

# square pads around a point
proc pad {layer x y half} { R $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }
proc v1 {x y} {
    R m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    R m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    pad via1 $x $y 0.13
}
proc v2 {x y} { pad m2 $x $y 0.2; pad m3 $x $y 0.25; pad via2 $x $y 0.14 }
proc v3 {x y} { pad m3 $x $y 0.25; pad m4 $x $y 0.25; pad via3 $x $y 0.16 }
proc v4 {x y} { pad m4 $x $y 0.65; pad m5 $x $y 0.8; pad via4 $x $y 0.59 }

# one generated device definition per parameter set
array set defs {}
proc def {device params} {
    global defs
    set key "$device $params"
    if {![info exists defs($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$device scratch {*}$params
        set defs($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $defs($key)
}

proc place {device params x y {orient 0}} {
    box 0 0 0 0
    getcell [def $device $params] $orient child 0 0 parent [um $x] [um $y]
}

# A transistor with its metal 2 straps. The sources (even columns) run out to xs
# at height ys, the drains (odd columns) to xd at yd, and both gate rows are tied
# on metal 1 at the right. Returns the strap heights and the gate rows' centres.
proc fet {device params x y xs xd} {
    set w [dict get $params w]; set l [dict get $params l]; set nf [dict get $params nf]
    place $device "$params guard 0" $x $y
    set pitch [expr {$nf == 1 ? $l + 0.29 : max($l + 0.29, 0.48)}]
    set gate [expr {$w / 2.0 + ([string match p* $device] ? 0.205 : 0.16)}]
    set x0 [expr {$x - $nf * $pitch / 2.0}]
    set xn [expr {$x + $nf * $pitch / 2.0}]
    set split [expr {$w >= 0.92 ? $w / 4.0 : 0}]
    set ys [expr {$y - $split}]
    set yd [expr {$y + $split}]
    for {set k 0} {$k <= $nf} {incr k} {
        v1 [expr {$x0 + $k * $pitch}] [expr {$k % 2 ? $yd : $ys}]
    }
    set last [expr {$nf % 2 ? $xn - $pitch : $xn}]
    R m2 [expr {min($xs, $x0)}] [expr {$ys - 0.16}] [expr {max($xs, $last)}] [expr {$ys + 0.16}]
    set lastd [expr {$nf % 2 ? $xn : $xn - $pitch}]
    R m2 [expr {min($xd, $x0 + $pitch)}] [expr {$yd - 0.16}] [expr {max($xd, $lastd)}] [expr {$yd + 0.16}]
    foreach side {1 -1} {
        R m1 $x0 [expr {$y + $side * $gate}] [expr {$xn + 0.6}] [expr {$y + $side * ($gate + 0.34)}]
    }
    R m1 [expr {$xn + 0.3}] [expr {$y - $gate - 0.34}] [expr {$xn + 0.6}] [expr {$y + $gate + 0.34}]
    return [dict create ys $ys yd $yd top [expr {$y + $gate + 0.17}] bottom [expr {$y - $gate - 0.17}] x0 $x0 xn $xn]
}

# substrate or well tie along x at height y, or along y at x
proc tap {kind x1 x2 y} {
    R ${kind}diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    R locali [expr {$x1 + 0.1}] [expr {$y - 0.17}] [expr {$x2 - 0.1}] [expr {$y + 0.17}]
    R ${kind}diffcont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    R viali [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    R m1 [expr {$x1 + 0.2}] [expr {$y - 0.16}] [expr {$x2 - 0.2}] [expr {$y + 0.16}]
}
proc tapv {kind x y1 y2} {
    R ${kind}diff [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] $y2
    R locali [expr {$x - 0.17}] [expr {$y1 + 0.1}] [expr {$x + 0.17}] [expr {$y2 - 0.1}]
    R ${kind}diffcont [expr {$x - 0.085}] [expr {$y1 + 0.2}] [expr {$x + 0.085}] [expr {$y2 - 0.2}]
    R viali [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    R m1 [expr {$x - 0.16}] [expr {$y1 + 0.2}] [expr {$x + 0.16}] [expr {$y2 - 0.2}]
}
proc ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $x2 $y1
    tap $kind $x1 $x2 $y2
    tapv $kind $x1 [expr {$y1 - 0.25}] [expr {$y2 + 0.25}]
    tapv $kind $x2 [expr {$y1 - 0.25}] [expr {$y2 + 0.25}]
    foreach y [list $y1 $y2] {
        R m1 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$x1 + 0.3}] [expr {$y + 0.16}]
        R m1 [expr {$x2 - 0.3}] [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}]
    }
}

# Names for inner nets that the benches probe
proc net {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc pin {name layer x y index} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make $index
}

load dco_core

# FINE BANK
# One row a unit: the switch on the axis, outp side at x < 0, outn side mirrored.
set fine_y0 2.5
set fine_top [expr {$fine_y0 + ($fine_rows - 1) * $fine_pitch}]
for {set i 0} {$i < $fine_rows} {incr i} {
    set y [expr {$fine_y0 + $i * $fine_pitch}]
    place nfet_01v8_lvt $fswitch 0 $y
    R m1 0.145 [expr {$y + 1.41}] [expr {-$vmid_x - 1.5}] [expr {$y + 1.64}]
    pin f$i m1 [expr {-$vmid_x - 1.3}] [expr {$y + 1.525}] [expr {4 + 5 + $i}]
    R m1 -0.2 [expr {$y - 1.64}] 0.2 [expr {$y - 1.41}]
    foreach s {-1 1} orient {0 h} {
        v1 [expr {$s * 0.22}] $y
        R m2 [expr {$s * 0.22}] [expr {$y - 0.16}] [expr {$s * 9.55}] [expr {$y + 0.16}]
        place cap_mim_m3_1 $funit [expr {$s * 7.05}] $y $orient
        place cap_mim_m3_1 $fground [expr {$s * 3.0}] $y $orient
        R m4 [expr {$s * 5.64}] [expr {$y - 0.3}] [expr {$s * 4.035}] [expr {$y + 0.3}]
        v2 [expr {$s * 6.6}] $y
        # outp and outn stay on metal 4 here, off the unit nodes under metal 5
        set plate [expr {[dict get $funit l] / 2.0 - 0.195}]
        set next [expr {$i < $fine_rows - 1 ? $fine_pitch - $plate : 3.5}]
        R m4 [expr {$s * ($bus_x - 0.305)}] [expr {$y + $plate}] [expr {$s * ($bus_x + 0.305)}] [expr {$y + $next}]
        R m4 [expr {$s * ($bus_x - 1)}] [expr {$y + $plate + 0.4}] [expr {$s * ($bus_x + 1)}] [expr {$y + $next - 0.4}]
        place res_high_po_0p35 $rfine [expr {$s * 40.55}] $y 90
        v1 [expr {$s * 9.55}] $y
        v1 [expr {$s * 71.55}] $y
        R m2 [expr {$s * 71.55}] [expr {$y - 0.16}] [expr {$s * $vmid_x}] [expr {$y + 0.16}]
        v2 [expr {$s * $vmid_x}] $y
    }
}

# fine bank straps
foreach s {-1 1} {
    R m3 [expr {$s * 1.57}] [expr {$fine_y0 - 1}] [expr {$s * 2.17}] [expr {$fine_top + 1}]
    v4 [expr {$s * $bus_x}] [expr {$fine_top + 2.7}]
    R m3 [expr {$s * ($vmid_x - 0.4)}] [expr {$fine_y0 - 1}] [expr {$s * ($vmid_x + 0.4)}] [expr {$fine_top + 1}]
}

ring psub -75.5 [expr {$fine_y0 - 3}] 75.5 [expr {$fine_top + 3}]

# COARSE BANK
# Bit 4 at the bottom next to its drivers, the g lines on metal 3 along the axis.
set coarse_y0 [expr {$fine_top + 34}]
set rows {}
foreach bit {4 3 2 1 0} { for {set j 0} {$j < (1 << $bit)} {incr j} { lappend rows $bit } }
set coarse_top [expr {$coarse_y0 + ([llength $rows] - 1) * $coarse_pitch}]
set first [dict create]
set last [dict create]
set i 0
foreach bit $rows {
    set y [expr {$coarse_y0 + $i * $coarse_pitch}]
    if {![dict exists $first $bit]} { dict set first $bit $y }
    dict set last $bit $y
    set track [expr {-1.6 + 0.8 * $bit}]
    place nfet_01v8_lvt $switch 0 $y
    R m1 -1.85 [expr {$y + 2.16}] 1.85 [expr {$y + 2.5}]
    R m1 -1.85 [expr {$y - 2.5}] 1.85 [expr {$y - 2.16}]
    foreach side {1 -1} {
        v1 $track [expr {$y + $side * 2.33}]
        v2 $track [expr {$y + $side * 2.33}]
    }
    foreach s {-1 1} orient {90 270} {
        set ys [expr {$y + $s * 0.5}]
        for {set k [expr {$s < 0 ? 0 : 1}]} {$k <= 8} {incr k 2} { v1 [expr {-1.92 + 0.48 * $k}] $ys }
        R m2 [expr {$s * -1.92}] [expr {$ys - 0.16}] [expr {$s * 25.55}] [expr {$ys + 0.16}]
        place cap_mim_m3_1 $cunit [expr {$s * 13.35}] $y $orient
        v2 [expr {$s * 5.0}] $ys
        v4 [expr {$s * 2.745}] [expr {$y - $s * 0.73}]
        place res_high_po_0p35 $rcoarse [expr {$s * 41.55}] $ys 90
        v1 [expr {$s * 25.55}] $ys
        v1 [expr {$s * 57.55}] $ys
        R m2 [expr {$s * 57.55}] [expr {$ys - 0.16}] [expr {$s * $vmid_x}] [expr {$ys + 0.16}]
        v2 [expr {$s * $vmid_x}] $ys
    }
    incr i
}

ring psub -75.5 [expr {$coarse_y0 - 3.6}] 75.5 [expr {$coarse_top + 3.6}]

# coarse bank straps
foreach bit {4 3 2 1} {
    foreach s {-1 1} {
        R m3 [expr {$s * 23.0}] [dict get $first $bit] [expr {$s * 22.4}] [dict get $last $bit]
    }
}
foreach s {-1 1} {
    R m5 [expr {$s * ($bus_x - 2)}] [expr {$fine_top + 1.9}] [expr {$s * ($bus_x + 2)}] [expr {$coarse_y0 - 3}]
    R m5 [expr {$s * ($bus_x + 2)}] [expr {$coarse_y0 - 3}] [expr {$s * 1.8}] [expr {$coarse_top + 3}]
    R m3 [expr {$s * ($vmid_x - 0.4)}] [expr {$fine_top + 1}] [expr {$s * ($vmid_x + 0.4)}] [expr {$coarse_top + 1}]
}

# coarse gate tracks, from the drivers up to each bit's top row
set driver_y0 [expr {$fine_top + 6.2}]
foreach bit {0 1 2 3 4} {
    set track [expr {-1.6 + 0.8 * $bit}]
    set level($bit) [expr {$driver_y0 + 10.8 + 0.7 * $bit}]
    R m3 [expr {$track - 0.2}] [expr {$level($bit) - 0.25}] [expr {$track + 0.2}] [expr {[dict get $last $bit] + 2.58}]
}

# CODE DRIVERS
# Rails on metal 3 over their ties, nfets below and pfets above in one well.
set yn [expr {$driver_y0 + 4}]
set yp [expr {$driver_y0 + 14.5}]
set vss_rail [expr {$driver_y0}]
set vdda_rail [expr {$driver_y0 + 19}]
tap psub -70 -3 $vss_rail
tap nsub -70 -3 $vdda_rail
R nwell -70.5 [expr {$yp - 4.2}] -2.5 [expr {$vdda_rail + 0.8}]
foreach rail [list $vss_rail $vdda_rail] {
    R m3 -70 [expr {$rail - 0.3}] -3 [expr {$rail + 0.3}]
    for {set x -69} {$x <= -4} {incr x 5} { v1 $x $rail; v2 $x $rail }
}
foreach bit {0 1 2 3 4} sizes $drivers {
    lassign $sizes n1 p1 n2 p2
    set x1 [expr {-14 - 13 * $bit}]
    set x2 [expr {$x1 + 6}]
    set half [expr {[dict get $p2 nf] * 0.24}]
    foreach {x xs xd n p} [list $x1 [expr {$x1 - 1.02}] [expr {$x1 + 1.42}] $n1 $p1 \
                              $x2 [expr {$x2 - $half - 0.8}] [expr {$x2 + $half + 1.2}] $n2 $p2] {
        set nmos [fet nfet_01v8 $n $x $yn $xs $xd]
        set pmos [fet pfet_01v8 $p $x $yp $xs $xd]
        R m1 [expr {$x - 0.145}] [dict get $nmos top] [expr {$x + 0.145}] [dict get $pmos bottom]
        v2 $xs [dict get $nmos ys]
        v2 $xs [dict get $pmos ys]
        R m3 [expr {$xs - 0.2}] $vss_rail [expr {$xs + 0.2}] [dict get $nmos ys]
        R m3 [expr {$xs - 0.2}] [dict get $pmos ys] [expr {$xs + 0.2}] $vdda_rail
        v2 $xd [dict get $nmos yd]
        v2 $xd [dict get $pmos yd]
        R m3 [expr {$xd - 0.2}] [dict get $nmos yd] [expr {$xd + 0.2}] [dict get $pmos yd]
    }
    # c to the first gate, b across, g to its track
    set yc [expr {$driver_y0 + 6.5 + 0.7 * $bit}]
    v1 $x1 $yc; v2 $x1 $yc; v3 $x1 $yc
    R m4 [expr {-$vmid_x - 1.5}] [expr {$yc - 0.15}] $x1 [expr {$yc + 0.15}]
    pin c$bit m4 [expr {-$vmid_x - 1.3}] $yc [expr {4 + $bit}]
    set yb [expr {$driver_y0 + 10.1}]
    R m3 [expr {$x1 + 1.42}] [expr {$yb - 0.2}] $x2 [expr {$yb + 0.2}]
    v1 $x2 $yb; v2 $x2 $yb
    set track [expr {-1.6 + 0.8 * $bit}]
    set xd [expr {$x2 + $half + 1.2}]
    v3 $xd $level($bit); v3 $track $level($bit)
    R m4 $xd [expr {$level($bit) - 0.15}] $track [expr {$level($bit) + 0.15}]
}

# SUPPLIES AND BIAS NETS
# vmid buses joined under the fine bank on metal 4
set join_y [expr {$fine_y0 - 3.5}]
foreach s {-1 1} {
    R m3 [expr {$s * ($vmid_x - 0.4)}] [expr {$join_y - 0.25}] [expr {$s * ($vmid_x + 0.4)}] [expr {$fine_y0 - 1}]
    v3 [expr {$s * $vmid_x}] $join_y
}
R m4 [expr {-$vmid_x}] [expr {$join_y - 0.3}] $vmid_x [expr {$join_y + 0.3}]

# fine bank vss straps up to the driver rail
R m3 -2.17 [expr {$fine_top + 1}] -1.57 [expr {$vss_rail + 0.3}]
R m3 -2.17 [expr {$fine_top + 2.7}] 2.17 [expr {$fine_top + 3.3}]
R m3 1.57 [expr {$fine_top + 1}] 2.17 [expr {$fine_top + 3.3}]
R m3 -3 [expr {$vss_rail - 0.3}] -1.57 [expr {$vss_rail + 0.3}]

# FIXED TANK CAPACITOR
# Top plate to the outp bus, bottom plate strip to the outn bus, both by jogs
# that only touch the generator's metal 4.
set fix_y [expr {$coarse_top + 12.5}]
place cap_mim_m3_1 $cfix 0 $fix_y
set half [expr {[dict get $cfix w] / 2.0}]
R m4 [expr {-$half - 0.535}] [expr {$fix_y - 3}] -12.5 [expr {$fix_y + 3}]
R m4 [expr {$half + 0.91}] [expr {$fix_y - 3}] 12.5 [expr {$fix_y + 3}]
v4 -11.5 $fix_y
v4 11.5 $fix_y

# CROSS-COUPLED PAIR
# Cross-quad: pair_p at top left and bottom right, pair_n at the other two.
set pair_b [expr {$fix_y + 14}]
set pair_a [expr {$pair_b + 8.5}]
foreach {x y drain} [list -7 $pair_a p 7 $pair_a n -7 $pair_b n 7 $pair_b p] {
    set s [expr {$x < 0 ? -1 : 1}]
    set m [fet nfet_01v8 $pair $x $y 0 [expr {$s * 14}]]
    set yd [dict get $m yd]
    v2 [expr {$s * 14}] $yd; v3 [expr {$s * 14}] $yd
    v2 0 [dict get $m ys]
    # drain to its own side's bus, or across on a second level
    set home [expr {$drain eq "p" ? -1 : 1}]
    if {$home == $s} {
        R m4 [expr {$s * 14}] [expr {$yd - 0.15}] [expr {$s * 12}] [expr {$yd + 0.15}]
        v4 [expr {$s * 12}] $yd
    } elseif {$s < 0} {
        R m4 -14 [expr {$yd - 0.15}] 12 [expr {$yd + 0.15}]
        v4 12 $yd
    } else {
        R m4 13.85 [expr {$y - 1.4}] 14.15 $yd
        R m4 14.15 [expr {$y - 1.4}] -12 [expr {$y - 1.1}]
        v4 -12 [expr {$y - 1.25}]
    }
    # gate to the other bus, from the row nearer the other level
    set gy [expr {$drain eq "p" ? [dict get $m top] : [dict get $m bottom]}]
    if {($y == $pair_b) && ($s > 0)} { set gy [dict get $m bottom] }
    if {($y == $pair_b) && ($s < 0)} { set gy [dict get $m top] }
    v1 $x $gy; v2 $x $gy; v3 $x $gy
    R m4 $x [expr {$gy - 0.15}] [expr {-$home * 9.5}] [expr {$gy + 0.15}]
    v4 [expr {-$home * 9.5}] $gy
}
R m3 -0.4 [expr {$pair_b - 1.25}] 0.4 [expr {$pair_a + 11}]
ring psub -15.5 [expr {$pair_b - 4.5}] 15.5 [expr {$pair_a + 4.5}]
foreach s {-1 1} {
    R m5 [expr {$s * 1.05}] [expr {$coarse_top + 3}] [expr {$s * 15.5}] [expr {$pair_a + 4}]
}

# MIM GROUPS
# A group's top plates are joined by a metal 4 bar on stubs that only touch the
# contacts' edges, and the bottom plates by metal 3 bridges across the gaps.
proc mims {params x y side} {
    set w [dict get $params w]; set l [dict get $params l]
    set nx [dict get $params nx]; set ny [dict get $params ny]
    place cap_mim_m3_1 $params $x $y
    set pitch [expr {$w + 3.06}]
    set edge [expr {$ny == 1 ? $l / 2.0 - 0.195 : $ny * ($l + 1.6) / 2.0}]
    set bar [expr {$side * ($edge + 1.3)}]
    for {set i 0} {$i < $nx} {incr i} {
        set c [expr {$x + ($i - ($nx - 1) / 2.0) * $pitch - 0.73}]
        R m4 [expr {$c - 0.26}] [expr {$y + $side * $edge}] [expr {$c + 0.26}] [expr {$y + $bar + $side * 0.3}]
        if {$i > 0} {
            set gap [expr {$c + 0.73 - $pitch / 2.0}]
            R m3 [expr {$gap - 0.6}] [expr {$y - 5}] [expr {$gap + 0.6}] [expr {$y + 5}]
        }
    }
    set x0 [expr {$x - ($nx - 1) / 2.0 * $pitch - 0.73 - 0.26}]
    set x1 [expr {$x + ($nx - 1) / 2.0 * $pitch - 0.73 + 0.26}]
    R m4 $x0 [expr {$y + $bar - 0.3}] $x1 [expr {$y + $bar + 0.3}]
    return [expr {$y + $bar}]
}

# TAIL
set y_tail [expr {$pair_a + 10}]
set t [fet nfet_01v8_lvt $tail 0 $y_tail -14 0]
v2 0 [dict get $t yd]
net tail m2 0 [dict get $t yd]
ring psub -16 [expr {$y_tail - 3.6}] 16 [expr {$y_tail + 3.6}]

# degeneration: five bars in parallel, tops to tail_src, bottoms to src
set deg_x -42
place res_high_po_5p73 $rdeg $deg_x $y_tail
foreach side {1 -1} { R m1 [expr {$deg_x - 15.2}] [expr {$y_tail + $side * 3.6}] [expr {$deg_x + 15.2}] [expr {$y_tail + $side * 4.2}] }
set ts [expr {$y_tail + 3.9}]
v1 -30 $ts; v2 -30 $ts
v2 -14 [dict get $t ys]
R m3 -30 [expr {$ts - 0.2}] -23.8 [expr {$ts + 0.2}]
R m3 -24.2 [expr {[dict get $t ys] - 0.2}] -14 [expr {[dict get $t ys] + 0.2}]
net tail_src m3 -27 $ts
set cdeg_y [expr {$y_tail + 46}]
set tsbar [mims $cdeg -28 $cdeg_y -1]
R m3 -24.2 [expr {[dict get $t ys] - 0.2}] -23.8 $tsbar
v3 -24 $tsbar
set sb [expr {$y_tail - 3.9}]
v1 -56 $sb; v2 -56 $sb
R m3 -62.2 [expr {$sb - 0.2}] -56 [expr {$sb + 0.2}]
R m3 -62.2 [expr {$sb - 0.2}] -61.8 [expr {$cdeg_y - 5}]
pin src m3 -62 $sb 2

# mirror reference and its resistor
set r [fet nfet_01v8_lvt $ref -66 $y_tail -68 -64]
v1 -65.705 [dict get $r top]
R m2 -65.835 [dict get $r yd] -65.575 [dict get $r top]
v2 -68 [dict get $r ys]
v2 -64 [dict get $r yd]
place res_high_po_0p69 $rref -71 $y_tail
R m3 -68.2 [expr {[dict get $r ys] - 0.2}] -67.8 [expr {$y_tail + 4.2}]
R m3 -71 [expr {$y_tail + 4}] -67.8 [expr {$y_tail + 4.4}]
v1 -71 [expr {$y_tail + 4.2}]; v2 -71 [expr {$y_tail + 4.2}]
R m1 -71.15 [expr {$y_tail - 8}] -70.85 [expr {$y_tail - 4.2}]
tap psub -73.5 -68.5 [expr {$y_tail - 8}]

# vbias: reference drain, gate resistor's first bar, bypass
set vbias_y [expr {$pair_a + 5.5}]
R m3 -64.2 $vbias_y -63.8 [dict get $r yd]
v3 -64 $vbias_y
R m4 -64 [expr {$vbias_y - 0.15}] 35.285 [expr {$vbias_y + 0.15}]
pin vbias m4 -63 $vbias_y 3

# gate filter: a serpentine beside the banks, both ends at its top
set nbars [dict get $rgate nx]
set rg_head [expr {[dict get $rgate l] / 2.0 + 1}]
set rg_first [expr {-($nbars - 1) / 2.0 * 0.83}]
set rg_x [expr {77.8 - $rg_first}]
set rg_end $pair_b
set rg_y [expr {$rg_end - $rg_head}]
place res_high_po_0p35 $rgate $rg_x $rg_y
for {set k 0} {$k < $nbars - 1} {incr k} {
    set xa [expr {$rg_x + $rg_first + 0.83 * $k}]
    set ym [expr {$rg_y + ($k % 2 ? $rg_head : -$rg_head)}]
    R m1 [expr {$xa - 0.125}] [expr {$ym - 0.3}] [expr {$xa + 0.955}] [expr {$ym + 0.3}]
}
set rg_in [expr {$rg_x + $rg_first}]
set rg_out [expr {$rg_x - $rg_first}]
foreach x [list $rg_in $rg_out] { v1 $x $rg_end; v2 $x $rg_end; v3 $x $rg_end }

# vtg on metal 5: tail gate, bypass, gate resistor's last bar, c_gate
set vtg_y [dict get $t top]
v1 6 $vtg_y; v2 6 $vtg_y; v3 6 $vtg_y; v4 6 $vtg_y
R m5 5.2 [expr {$vtg_y - 0.8}] [expr {$rg_out + 0.8}] [expr {$vtg_y + 0.8}]
net vtg m5 8 $vtg_y
v4 $rg_out $vtg_y
R m4 [expr {$rg_out - 0.15}] $rg_end [expr {$rg_out + 0.15}] $vtg_y
set vss_tap1 [expr {$cdeg_y + 31.6}]
set cgate_half [expr {[dict get $cgate ny] * ([dict get $cgate l] + 1.6) / 2.0 - 0.6}]
set cgate_y [expr {$vss_tap1 + 1.4 + $cgate_half}]
set vtgbar [mims $cgate -28 $cgate_y 1]
R m4 3.39 [expr {$vtgbar - 0.3}] 6.65 [expr {$vtgbar + 0.3}]
v4 6 $vtgbar
R m5 5.2 $vtg_y 6.8 $vtgbar
tap psub -74 18 $vss_tap1
foreach dx {-31.86 0 31.86} {
    set x [expr {-28 + $dx}]
    v1 $x $vss_tap1; v2 $x $vss_tap1
    R m3 [expr {$x - 0.25}] $vss_tap1 [expr {$x + 0.25}] [expr {$cgate_y - $cgate_half + 0.6}]
}

# c_tmr, shaped as c_gate
set vss_tap2 [expr {$vtgbar + 1.8}]
set ctmr_y [expr {$vss_tap2 + 1.4 + $cgate_half}]
set tmrbar [mims $ctmr -28 $ctmr_y 1]
tap psub -74 18 $vss_tap2
foreach dx {-31.86 0 31.86} {
    set x [expr {-28 + $dx}]
    v1 $x $vss_tap2; v2 $x $vss_tap2
    R m3 [expr {$x - 0.25}] $vss_tap2 [expr {$x + 0.25}] [expr {$ctmr_y - $cgate_half + 0.6}]
}

# TAIL-GATE BYPASS
# nfets below and pfets above in one well, each drain pair joined on metal 3.
set byp_yn [expr {$pair_b + 1}]
set byp_yp [expr {$pair_b + 11}]
set byp_mid [expr {($byp_yn + $byp_yp) / 2.0}]
set bvss [expr {$byp_yn - 4.5}]
set bvdda [expr {$byp_yp + 4.5}]
tap psub 19 71 $bvss
tap nsub 19 71 $bvdda
R nwell 18.5 [expr {$byp_yp - 4.2}] 71.5 [expr {$bvdda + 0.8}]
foreach rail [list $bvss $bvdda] {
    R m3 19 [expr {$rail - 0.3}] 71 [expr {$rail + 0.3}]
    for {set x 20} {$x <= 70} {incr x 5} { v1 $x $rail; v2 $x $rail }
}
set columns {det 24 run 30 tmr 37.5 open 44 shut 49.5 byp 58}
foreach {stage n p} $bypass {
    set x [dict get $columns $stage]
    set length [dict get $p l]
    if {$n ne ""} { set length [expr {max($length, [dict get $n l])}] }
    set half [expr {$length / 2.0 + 0.145}]
    if {$stage eq "byp"} { set half [expr {[dict get $n nf] * 0.24}] }
    set xs [expr {$x - $half - 0.8}]
    set xd [expr {$x + $half + 1.2}]
    set pmos [fet pfet_01v8 $p $x $byp_yp $xs $xd]
    set xd_$stage $xd
    v2 $xs [dict get $pmos ys]; v2 $xd [dict get $pmos yd]
    # the timer's sink is drawn above the row
    if {$n eq ""} {
        set low $byp_mid
    } else {
        set nmos [fet [expr {$stage eq "byp" ? "nfet_01v8_lvt" : "nfet_01v8"}] $n $x $byp_yn $xs $xd]
        v2 $xs [dict get $nmos ys]; v2 $xd [dict get $nmos yd]
        set low [dict get $nmos yd]
    }
    R m3 [expr {$xd - 0.2}] $low [expr {$xd + 0.2}] [dict get $pmos yd]
    if {$stage in {det tmr shut}} { net $stage m3 $xd [expr {($low + [dict get $pmos yd]) / 2.0}] }
    if {$stage eq "byp"} {
        R m3 [expr {$xs - 0.2}] [dict get $nmos ys] [expr {$xs + 0.2}] [dict get $pmos ys]
        set xs_byp $xs
    } else {
        if {$n ne ""} { R m3 [expr {$xs - 0.2}] $bvss [expr {$xs + 0.2}] [dict get $nmos ys] }
        R m3 [expr {$xs - 0.2}] [dict get $pmos ys] [expr {$xs + 0.2}] $bvdda
    }
    if {$n eq ""} {
        R m1 [expr {$x - 0.145}] [expr {$byp_mid + 0.6}] [expr {$x + 0.145}] [dict get $pmos bottom]
    } elseif {$stage eq "byp"} {
        R m1 [expr {$x - 0.145}] [dict get $nmos top] [expr {$x + 0.145}] [expr {$byp_mid - 0.6}]
        R m1 [expr {$x - 0.145}] [expr {$byp_mid + 0.6}] [expr {$x + 0.145}] [dict get $pmos bottom]
    } else {
        R m1 [expr {$x - 0.145}] [dict get $nmos top] [expr {$x + 0.145}] [dict get $pmos bottom]
    }
}
# stage to stage
proc hop {x1 x2 y} { R m3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]; v1 $x2 $y; v2 $x2 $y }
hop $xd_det 30 $byp_mid
hop $xd_run 37.5 [expr {$byp_mid + 1}]
hop $xd_tmr 44 $byp_mid
hop $xd_open 49.5 $byp_mid
set y [expr {$byp_mid - 1.7}]
v3 $xd_shut $y; v1 58 $y; v2 58 $y; v3 58 $y
R m4 $xd_shut [expr {$y - 0.15}] 58 [expr {$y + 0.15}]
set y [expr {$byp_mid + 1}]
v3 $xd_open $y; v1 58 $y; v2 58 $y; v3 58 $y
R m4 $xd_open [expr {$y - 0.15}] 58 [expr {$y + 0.15}]
# vbias to the detector and the bypass drains
set y [expr {$byp_mid - 1}]
v1 24 $y; v2 24 $y; v3 24 $y
v3 $xd_byp $y
R m4 24 [expr {$y - 0.15}] $xd_byp [expr {$y + 0.15}]
R m4 34.985 $y 35.285 $vbias_y
v4 35.135 $y
R m5 35.135 [expr {$y - 0.8}] $rg_in [expr {$y + 0.8}]
v4 $rg_in $y
R m4 [expr {$rg_in - 0.15}] $rg_end [expr {$rg_in + 0.15}] $y
# bypass sources to vtg, tmr up to c_tmr
v3 $xs_byp [expr {$byp_mid + 2.7}]
R m4 [expr {$xs_byp - 0.15}] [expr {$byp_mid + 2.7}] [expr {$xs_byp + 0.15}] $vtg_y
v4 $xs_byp $vtg_y
v3 $xd_tmr $byp_mid
R m4 [expr {$xd_tmr - 0.15}] $byp_mid [expr {$xd_tmr + 0.15}] $tmrbar
R m4 3.39 [expr {$tmrbar - 0.3}] $xd_tmr [expr {$tmrbar + 0.3}]

# TIMER SINK
# Three long devices stacked above the bypass row, each joined to the next at
# alternate ends: tmr at the left of the lowest, vss at the right of the highest.
set sink_x 55
set sink_y [expr {$bvdda + 15}]
set sink_dy 5
set sink_top [expr {$sink_y + 2 * $sink_dy}]
foreach k {0 1 2} left [list $xd_tmr 43 43] right {67.5 67.5 70.7} {
    set m [fet nfet_01v8 $sink $sink_x [expr {$sink_y + $k * $sink_dy}] $left $right]
    v2 $left [dict get $m ys]; v2 $right [dict get $m yd]
}
v3 $xd_tmr $sink_y
v3 70.7 $sink_top
R m3 67.3 $sink_y 67.7 [expr {$sink_y + $sink_dy}]
R m3 42.8 [expr {$sink_y + $sink_dy}] 43.2 $sink_top
net sink1 m3 67.5 [expr {$sink_y + $sink_dy / 2.0}]
net sink2 m3 43 [expr {$sink_y + 1.5 * $sink_dy}]

# gates down to vbias
set gate_x [expr {[dict get $m xn] + 0.45}]
set y [expr {$sink_y - 2}]
R m1 [expr {$gate_x - 0.15}] [expr {$y - 0.16}] [expr {$gate_x + 0.15}] $sink_top
v1 $gate_x $y
R m2 35.135 [expr {$y - 0.16}] $gate_x [expr {$y + 0.16}]
v2 35.135 $y; v3 35.135 $y
R m4 34.985 $vbias_y 35.285 $y

# ties below and above, to the vss riser
foreach y [list [expr {$sink_y - 4}] [expr {$sink_top + 3.5}]] {
    tap psub 42 71.2 $y
    v1 70.7 $y; v2 70.7 $y; v3 70.7 $y
}

# SWITCH-NODE BIAS
set mid_x 30
place res_high_po_0p35 $rmidlo $mid_x [expr {$vss_rail + 3.5}] 90
place res_high_po_0p35 $rmidhi $mid_x [expr {$vss_rail + 13.5}] 90
set lo [expr {[dict get $rmidlo l] / 2.0 + 1}]
set hi [expr {[dict get $rmidhi l] / 2.0 + 1}]
foreach {x y} [list [expr {$mid_x - $lo}] [expr {$vss_rail + 3.5}] [expr {$mid_x + $lo}] [expr {$vss_rail + 3.5}] \
                    [expr {$mid_x + $hi}] [expr {$vss_rail + 13.5}]] { v1 $x $y; v2 $x $y }
R m3 [expr {$mid_x + $lo - 0.2}] [expr {$vss_rail + 3.3}] [expr {$mid_x + $hi + 0.2}] [expr {$vss_rail + 3.7}]
R m3 [expr {$mid_x + $hi - 0.2}] [expr {$vss_rail + 3.3}] [expr {$mid_x + $hi + 0.2}] [expr {$vss_rail + 13.5}]
R m3 [expr {$mid_x + $hi}] [expr {$vss_rail + 8.3}] $vmid_x [expr {$vss_rail + 8.7}]
R m3 1.57 [expr {$fine_top + 3.3}] 2.17 [expr {$vss_rail + 3.7}]
R m3 1.57 [expr {$vss_rail + 3.3}] [expr {$mid_x - $lo}] [expr {$vss_rail + 3.7}]
set x [expr {$mid_x - $hi}]
set y [expr {$vss_rail + 13.5}]
v1 $x $y; v2 $x $y; v3 $x $y
R m4 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $vdda_rail

# c_mid under the fine bank, its top bar on the vmid join
set cmid_y [expr {$join_y - ([dict get $cmid l] / 2.0 - 0.195 + 1.3)}]
mims $cmid 0 $cmid_y 1
R m3 -2.17 [expr {$cmid_y + 12}] -1.57 [expr {$fine_y0 - 1}]

# vdda spine from the driver rail to the bypass rail
v3 -3.5 $vdda_rail
R m4 -3.5 [expr {$vdda_rail - 0.3}] 69.8 [expr {$vdda_rail + 0.3}]
R m4 69.2 $vdda_rail 69.8 $bvdda
v3 69.5 $bvdda

# vss in metal to every local tie that a device terminal uses: metal 4 up the
# right side, metal 5 across the top and down the left side
set vss_top [expr {$tmrbar + 3.7}]
R m3 1.57 [expr {$vss_rail + 0.8}] 70.95 [expr {$vss_rail + 1.2}]
v3 70.7 [expr {$vss_rail + 1}]
v3 70.7 $bvss
R m4 70.4 [expr {$vss_rail + 1}] 71.0 $vss_top
v4 70.7 $vss_top
R m5 -74.1 [expr {$vss_top - 0.8}] 71.5 [expr {$vss_top + 0.8}]
R m5 -74.1 [expr {$y_tail - 8.8}] -72.5 $vss_top
foreach y [list [expr {$y_tail - 8}] $vss_tap1 $vss_tap2] {
    v1 -73.3 $y; v2 -73.3 $y; v3 -73.3 $y; v4 -73.3 $y
}

# PINS
pin outp m5 -8 $pair_a 0
pin outn m5 8 $pair_a 1
pin vdda m4 69.5 [expr {$vdda_rail + 20}] 73
pin vss m3 -1.87 0 74
