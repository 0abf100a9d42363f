drc off
snap internal

# GEOMETRY HELPERS (um)
proc u {v} {expr {round($v * 200.0)}}
proc at {x1 y1 x2 y2} {box values [u $x1] [u $y1] [u $x2] [u $y2]}
proc rect {layer x1 y1 x2 y2} {
    at [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}
proc centre {x y w h} {at [expr {$x - $w/2.0}] [expr {$y - $h/2.0}] [expr {$x + $w/2.0}] [expr {$y + $h/2.0}]}
proc mcon {x y} {centre $x $y 0.17 0.17; sky130::mcon_draw}
proc via1 {x y {w 0.26} {h 0.26}} {centre $x $y $w $h; sky130::via1_draw}
proc via2 {x y {w 0.3} {h 0.3}} {centre $x $y $w $h; sky130::via2_draw}
proc via3 {x y {w 0.32} {h 0.32}} {centre $x $y $w $h; sky130::via3_draw}
proc via4 {x y w h} {centre $x $y $w $h; paint via4; centre $x $y [expr {$w + 0.4}] [expr {$h + 0.4}]; paint m4; paint m5}
proc place {name x y {orientation 0}} {at $x $y $x $y; getcell $name $orientation child 0 0}

# DEVICE CELLS
proc mos {name type w l nf topc botc guard} {
    load $name -silent
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${type}_defaults]
    foreach {key value} [list w $w l $l nf $nf topc $topc botc $botc guard $guard] {dict set p $key $value}
    sky130::sky130_fd_pr__${type}_draw $p
    save $name
}
proc mim {name w l} {
    load $name -silent
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    sky130::sky130_fd_pr__cap_mim_m3_1_draw $p
    save $name
}

mos fs_nsp nfet_g5v0d10v5 30 0.5 2 1 0 0
mos fs_nsn nfet_g5v0d10v5 30 0.5 2 0 1 0
mos fs_pbig pfet_g5v0d10v5 40 0.5 20 1 1 1
mos fs_n4 nfet_g5v0d10v5 4 0.5 1 1 0 1
mos fs_n1 nfet_g5v0d10v5 1 0.5 1 1 0 1
mos fs_n2l nfet_g5v0d10v5 2 1 1 1 0 1
mos fs_p1l pfet_g5v0d10v5 1 1 1 1 0 1
mos fs_p2 pfet_g5v0d10v5 2 0.5 1 1 0 1
mos fs_p4l pfet_g5v0d10v5 4 1 1 1 0 1
mos fs_p40 pfet_g5v0d10v5 40 0.5 1 1 0 1
mim fs_c4 4 4
mim fs_c50 50 50

# Clamp: 8 x 8 vertical PNPs with emitters on a metal3 plate and bases on a metal1/metal2 grid
# that leaves at the top edge. Unit pitch is the generator's 6.44 um.
proc clamp {name} {
    load $name -silent
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults]
    dict set p nx 8
    dict set p ny 8
    sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_draw $p
    set step 6.44
    set size [expr {6.7 + 7 * $step}]

    # emitters
    for {set i 0} {$i < 8} {incr i} {
        for {set j 0} {$j < 8} {incr j} {
            set ux [expr {$i * $step}]
            set uy [expr {$j * $step}]
            at [expr {$ux + 1.975}] [expr {$uy + 1.975}] [expr {$ux + 4.725}] [expr {$uy + 4.725}]
            sky130::via1_draw
            rect m2 [expr {$ux + 1.825}] [expr {$uy + 1.825}] [expr {$ux + 4.875}] [expr {$uy + 4.875}]
            at [expr {$ux + 2.0}] [expr {$uy + 2.0}] [expr {$ux + 4.7}] [expr {$uy + 4.7}]
            sky130::via2_draw
            foreach {x1 y1 x2 y2} {1.04 1.6 1.21 5.1  5.49 1.6 5.66 5.1  1.6 1.04 5.1 1.21  1.6 5.49 5.1 5.66} {
                at [expr {$ux + $x1}] [expr {$uy + $y1}] [expr {$ux + $x2}] [expr {$uy + $y2}]
                sky130::mcon_draw
            }
        }
    }
    rect m3 0.5 0.5 [expr {$size - 0.5}] [expr {$size - 0.6}]

    # base grid over the base rings
    for {set k 0} {$k <= 8} {incr k} {
        set lo [expr {$k == 0 ? 0.945 : ($k - 1) * $step + 5.395}]
        set hi [expr {$k == 8 ? 7 * $step + 5.755 : $k * $step + 1.305}]
        foreach layer {m1 m2} {
            rect $layer $lo 0.945 $hi [expr {$size - 0.945}]
            rect $layer 0.945 $lo [expr {$size - 0.945}] $hi
        }
        rect m2 $lo [expr {$size - 0.945}] $hi [expr {$size + 0.6}]
        if {$k == 0 || $k == 8} continue
        for {set j 0} {$j < 8} {incr j} {
            centre [expr {($lo + $hi) / 2.0}] [expr {$j * $step + 3.35}] 1.2 2.4
            sky130::via1_draw
        }
    }
    rect m2 0.945 [expr {$size + 0.6}] [expr {$size - 0.945}] [expr {$size + 2.2}]
    at 1.5 [expr {$size + 0.75}] [expr {$size - 1.5}] [expr {$size + 2.05}]
    sky130::via2_draw
    rect m3 0.945 [expr {$size + 0.6}] [expr {$size - 0.945}] [expr {$size + 2.2}]

    # collector ring
    foreach {x1 y1 x2 y2} [list 0.13 0.13 0.625 [expr {$size - 0.13}] \
            [expr {$size - 0.625}] 0.13 [expr {$size - 0.13}] [expr {$size - 0.13}] \
            0.13 0.13 [expr {$size - 0.13}] 0.625 \
            0.13 [expr {$size - 0.625}] [expr {$size - 0.13}] [expr {$size - 0.13}]] {
        rect m1 $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} [list 0.29 0.8 0.46 [expr {$size - 0.8}] \
            [expr {$size - 0.46}] 0.8 [expr {$size - 0.29}] [expr {$size - 0.8}] \
            0.8 0.29 [expr {$size - 0.8}] 0.46 \
            0.8 [expr {$size - 0.46}] [expr {$size - 0.8}] [expr {$size - 0.29}]] {
        at $x1 $y1 $x2 $y2
        sky130::mcon_draw
    }
    save $name
}
clamp fs_clamp

# Measured from the generated cells: stripe offset, stripe centre, gate pad, ring bottom, half width, half height
array set shape {
    fs_n4  {0.395 -0.155 2.12 -2.81 1.39 3.135}
    fs_n1  {0.395 -0.155 0.62 -1.31 1.39 1.635}
    fs_n2l {0.645 -0.155 1.12 -1.81 1.64 2.135}
    fs_p1l {0.645 -0.18 0.64 -1.335 1.79 1.81}
    fs_p2  {0.395 -0.18 1.14 -1.835 1.54 2.31}
    fs_p4l {0.645 -0.18 2.14 -2.835 1.79 3.31}
    fs_p40 {0.395 -0.18 20.14 -20.835 1.54 21.31}
}

load flip_switch -silent
snap internal

# CHANNEL
# Every control net has one metal3 track above the switches. The control rows hang upside
# down below it, beside the switches, and every terminal rises to its track on metal2.
set tracks {VSS VOUT VDD well pin ngate pgate on on_inv on_buf shift_off shift_on
    wshift_off wshift_on ndrive1 ndrive2 pdrive1 pdrive2}
set channel_bottom 67.0
set row_top [expr {$channel_bottom - 1.0}]
set drops {}
set rises {}

proc track_y {net} {
    set role [lindex [split $net :] end]
    expr {$::channel_bottom + 0.4 + 0.8 * [lsearch -exact $::tracks $role]}
}
proc drop {net x y} {lappend ::drops [list $net $x $y]}

# SMALL DEVICES
proc device {kind x drain gate source bulk} {
    lassign $::shape($kind) sd sc gy rb hw hh
    set y [expr {$::row_top - $hh}]
    place $kind $x $y v
    via1 [expr {$x - $sd}] [expr {$y - $sc}]
    drop $source [expr {$x - $sd}] [expr {$y - $sc}]
    via1 [expr {$x + $sd}] [expr {$y - $sc}]
    drop $drain [expr {$x + $sd}] [expr {$y - $sc}]
    set gx [expr {$x - $sd - 0.55}]
    via1 $x [expr {$y - $gy}]
    rect m2 [expr {$gx - 0.15}] [expr {$y - $gy - 0.15}] $x [expr {$y - $gy + 0.15}]
    drop $gate $gx [expr {$y - $gy}]
    set bx [expr {$x + $sd + 0.55}]
    mcon $bx [expr {$y - $rb}]
    via1 $bx [expr {$y - $rb}]
    drop $bulk $bx [expr {$y - $rb}]
    return [expr {$x + $hw}]
}

# MIM with its top plate led out on metal4 above the bottom plate, 1.2 um clear of it (capm.2b)
proc capacitor {kind side x top bottom {depth 3.0} {tx ""}} {
    set plate [expr {$side / 2.0 + 0.2}]
    set y [expr {$::row_top - $depth - $plate}]
    place $kind $x $y
    set yt [expr {$y + $plate}]
    set bx [expr {$x + $side / 2.0 - 0.11}]
    via2 $bx [expr {$yt - 0.45}]
    drop $bottom $bx [expr {$yt - 0.45}]
    if {$tx eq ""} {set tx [expr {$x - $side / 2.0 + 0.5}]}
    rect m4 [expr {$tx - 0.3}] [expr {$yt + 2.0}] [expr {$tx + 0.3}] [expr {$yt - 0.6}]
    via3 $tx [expr {$yt + 1.7}]
    rect m3 [expr {$tx - 0.3}] [expr {$yt + 2.8}] [expr {$tx + 0.3}] [expr {$yt + 1.45}]
    via2 $tx [expr {$yt + 2.5}]
    drop $top $tx [expr {$yt + 2.5}]
    return [expr {$x + $side / 2.0 + 0.93}]
}

# Input inverters with their tap, as kit cells on the logic supply
proc inverters {side x} {
    set y $::row_top
    place sky130_fd_sc_hd__tapvpwrvgnd_1 $x $y v
    place sky130_fd_sc_hd__inv_1 [expr {$x + 0.46}] $y v
    place sky130_fd_sc_hd__inv_1 [expr {$x + 1.84}] $y v
    foreach {offset input output} [list 0.46 $side:on $side:on_inv 1.84 $side:on_inv $side:on_buf] {
        set ax [expr {$x + $offset + 0.485}]
        mcon $ax [expr {$y - 1.195}]
        via1 $ax [expr {$y - 1.195}]
        drop $input $ax [expr {$y - 1.195}]
        set yx [expr {$x + $offset + 0.935}]
        mcon $yx [expr {$y - 1.7}]
        via1 $yx [expr {$y - 1.7}]
        drop $output $yx [expr {$y - 1.7}]
    }
    via1 [expr {$x + 0.23}] [expr {$y - 2.72}]
    drop VDD [expr {$x + 0.23}] [expr {$y - 2.72}]
    rect m1 [expr {$x + 3.0}] [expr {$y - 0.24}] [expr {$x + 4.2}] [expr {$y + 0.24}]
    via1 [expr {$x + 3.8}] $y
    drop VSS [expr {$x + 3.8}] $y
    return [expr {$x + 4.2}]
}

# One switch's level shifters, drivers, well selector and reservoir in a row
proc control {side x} {
    set s $side:
    set x [inverters $side $x]
    foreach {kind drain gate source bulk} [list \
        fs_p40 ${s}well VOUT ${s}pin ${s}well \
        fs_p40 ${s}well ${s}pin VOUT ${s}well \
        fs_n4 ${s}shift_off ${s}on_buf VSS VSS \
        fs_n4 ${s}shift_on ${s}on_inv VSS VSS \
        fs_p1l ${s}shift_off ${s}shift_on VOUT VOUT \
        fs_p1l ${s}shift_on ${s}shift_off VOUT VOUT \
        fs_n1 ${s}ndrive1 ${s}shift_off VSS VSS \
        fs_p2 ${s}ndrive1 ${s}shift_off VOUT VOUT \
        fs_n1 ${s}ndrive2 ${s}ndrive1 VSS VSS \
        fs_p2 ${s}ndrive2 ${s}ndrive1 VOUT VOUT \
        fs_n2l ${s}ngate ${s}ndrive2 VSS VSS \
        fs_p4l ${s}ngate ${s}ndrive2 VOUT VOUT \
        fs_n4 ${s}wshift_off ${s}on_buf VSS VSS \
        fs_n4 ${s}wshift_on ${s}on_inv VSS VSS \
        fs_p1l ${s}wshift_off ${s}wshift_on ${s}well ${s}well \
        fs_p1l ${s}wshift_on ${s}wshift_off ${s}well ${s}well \
        fs_n1 ${s}pdrive1 ${s}wshift_on VSS VSS \
        fs_p2 ${s}pdrive1 ${s}wshift_on ${s}well ${s}well \
        fs_n1 ${s}pdrive2 ${s}pdrive1 VSS VSS \
        fs_p2 ${s}pdrive2 ${s}pdrive1 ${s}well ${s}well \
        fs_n2l ${s}pgate ${s}pdrive2 VSS VSS \
        fs_p4l ${s}pgate ${s}pdrive2 ${s}well ${s}well] {
        lassign $::shape($kind) sd sc gy rb hw hh
        if {$kind ne "fs_p40"} {lappend gaps [expr {$x + 1.25}]}
        set x [device $kind [expr {$x + 2.5 + $hw}] $drain $gate $source $bulk]
    }
    foreach {top bottom} [list ${s}shift_off VOUT ${s}shift_on VSS ${s}wshift_off ${s}well ${s}wshift_on VSS] {
        set x [capacitor fs_c4 4 [expr {$x + 3.0 + 2.93}] $top $bottom]
    }

    # The reservoir sits under the short devices, with both leads rising through gaps of the row.
    set gaps [lrange $gaps 1 end]
    foreach gap $gaps {
        set centre [expr {$gap - 24.89}]
        if {$centre - 25.93 > [lindex $gaps 0] - 1.25} break
    }
    foreach lead $gaps {
        if {$lead - 0.3 > $centre - 25.5} break
    }
    capacitor fs_c50 50 $centre ${s}well VSS 10.6 $lead
}

control sp -182.0
control sn 112.0

# NMOS ROW
# SP and SN fingers alternate in pairs under one guard ring; SP gates are strapped
# along the top and SN gates along the bottom. A substrate tap column after every ten
# pairs keeps each finger within 15 um of a tap (LU.2).
set pitch 2.4
set count 40
set group 10
set column_gap 2.0
proc finger_x {i} {expr {$i * $::pitch + ($i / $::group) * $::column_gap}}
set row_end [finger_x [expr {$count - 1}]]
array set band {LA {7.6 14.6} VP {0.2 7.2} LB {-7.2 -0.2} VN {-14.6 -7.6}}
for {set i 0} {$i < $count} {incr i} {
    set x [finger_x $i]
    if {$i > 0 && $i % $group == 0} {
        set cx [expr {$x - ($pitch + $column_gap) / 2.0}]
        rect mvpsubdiff [expr {$cx - 0.145}] -17.4 [expr {$cx + 0.145}] 17.4
        rect locali [expr {$cx - 0.085}] -17.34 [expr {$cx + 0.085}] 17.34
        rect mvpsc [expr {$cx - 0.085}] -15.0 [expr {$cx + 0.085}] 15.0
    }
    if {$i % 2 == 0} {
        place fs_nsp $x 0
        set nets {VP LA VP}
        foreach dx {-0.395 0.395} {rect m1 [expr {$x + $dx - 0.105}] 15.0 [expr {$x + $dx + 0.105}] 15.8}
    } else {
        place fs_nsn $x 0
        set nets {VN LB VN}
        foreach dx {-0.395 0.395} {rect m1 [expr {$x + $dx - 0.105}] -15.8 [expr {$x + $dx + 0.105}] -15.0}
    }
    foreach dx {-0.79 0 0.79} net $nets {
        set sx [expr {$x + $dx}]
        centre $sx 0 0.3 29.2
        sky130::via1_draw
        lassign $band($net) y1 y2
        at [expr {$sx - 0.15}] [expr {$y1 + 0.1}] [expr {$sx + 0.15}] [expr {$y2 - 0.1}]
        sky130::via2_draw
    }
}
rect m1 -1.0 15.5 $row_end 15.8
rect m1 -5.15 15.5 -1.0 15.8
rect m1 0 -15.8 [expr {$row_end + 1.0}] -15.5
rect m1 [expr {$row_end + 1.0}] -15.8 [expr {$row_end + 4.55}] -15.5
foreach net {LA VP LB VN} {
    lassign $band($net) y1 y2
    rect m3 -1.2 $y1 [expr {$row_end + 1.2}] $y2
    rect m4 -1.2 $y1 [expr {$row_end + 1.2}] $y2
    at -1.0 [expr {$y1 + 0.1}] [expr {$row_end + 1.0}] [expr {$y2 - 0.1}]
    sky130::via3_draw
}

# Guard ring of the NMOS row, metal1 on its bottom side only
set gx1 -2.8
set gx2 [expr {$row_end + 2.8}]
set gy 17.4
foreach {x1 y1 x2 y2} [list $gx1 -$gy $gx2 [expr {-$gy + 0.29}] $gx1 [expr {$gy - 0.29}] $gx2 $gy \
        $gx1 -$gy [expr {$gx1 + 0.29}] $gy [expr {$gx2 - 0.29}] -$gy $gx2 $gy] {
    rect mvpsubdiff $x1 $y1 $x2 $y2
    rect locali [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}
foreach {x1 y1 x2 y2} [list [expr {$gx1 + 0.6}] -$gy [expr {$gx2 - 0.6}] [expr {-$gy + 0.29}] \
        [expr {$gx1 + 0.6}] [expr {$gy - 0.29}] [expr {$gx2 - 0.6}] $gy \
        $gx1 [expr {-$gy + 0.6}] [expr {$gx1 + 0.29}] [expr {$gy - 0.6}] \
        [expr {$gx2 - 0.29}] [expr {-$gy + 0.6}] $gx2 [expr {$gy - 0.6}]] {
    rect mvpsc [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
}
rect mcon [expr {$gx1 + 0.66}] [expr {-$gy + 0.06}] [expr {$gx2 - 0.66}] [expr {-$gy + 0.23}]
rect m1 -4.15 [expr {-$gy + 0.03}] [expr {$gx2 - 0.6}] [expr {-$gy + 0.26}]
rect m1 -4.15 [expr {-$gy - 0.1}] -3.85 [expr {-$gy + 0.26}]

# PMOS HALVES
# Each switch's PMOS is two 20-finger devices side by side in one well (LU.3), their
# rings being the well tap.
set ybig 43.0
set sp_x 18.1
set sn_x [expr {$row_end + 0.935 - 18.09}]
array set pband [list LA [list [expr {$ybig + 0.3}] [expr {$ybig + 19.7}]] VP [list [expr {$ybig - 19.7}] [expr {$ybig - 0.3}]]]
foreach centre_x [list $sp_x $sn_x] drain {LA LB} source {VP VN} {
    foreach half {-9.045 9.045} {
        set hx [expr {$centre_x + $half}]
        place fs_pbig $hx $ybig
        for {set k 0} {$k <= 20} {incr k} {
            set sx [expr {$hx - 7.9 + 0.79 * $k}]
            centre $sx $ybig 0.3 39.4
            sky130::via1_draw
            lassign $pband([expr {$k % 2 ? "LA" : "VP"}]) y1 y2
            at [expr {$sx - 0.15}] [expr {$y1 + 0.1}] [expr {$sx + 0.15}] [expr {$y2 - 0.1}]
            sky130::via2_draw
        }
    }
    rect mcon [expr {$centre_x - 0.56}] [expr {$ybig - 15.0}] [expr {$centre_x - 0.39}] [expr {$ybig + 15.0}]
    rect mcon [expr {$centre_x + 0.39}] [expr {$ybig - 15.0}] [expr {$centre_x + 0.56}] [expr {$ybig + 15.0}]
    rect m1 [expr {$centre_x - 0.59}] [expr {$ybig - 15.06}] [expr {$centre_x + 0.59}] [expr {$ybig + 15.06}]
    foreach role {LA VP} {
        lassign $pband($role) y1 y2
        rect m3 [expr {$centre_x - 17.3}] $y1 [expr {$centre_x + 17.3}] $y2
        rect m4 [expr {$centre_x - 17.3}] $y1 [expr {$centre_x + 17.3}] $y2
        at [expr {$centre_x - 17.1}] [expr {$y1 + 0.1}] [expr {$centre_x + 17.1}] [expr {$y2 - 0.1}]
        sky130::via3_draw
    }
    # metal5 risers to the NMOS row bands
    foreach offset {-12.5 -3.5 5.5 14.0} role {VP LA VP LA} net [list $source $drain $source $drain] {
        set rx [expr {$centre_x + $offset}]
        lassign $band($net) n1 n2
        lassign $pband($role) p1 p2
        set ny [expr {($n1 + $n2) / 2.0}]
        set py [expr {($p1 + $p2) / 2.0}]
        rect m5 [expr {$rx - 3.0}] [expr {$ny - 2.5}] [expr {$rx + 3.0}] [expr {$py + 2.5}]
        via4 $rx $ny 5.0 5.0
        via4 $rx $py 5.0 5.0
    }
    # gate straps along both ends of the fingers
    foreach end {1 -1} {
        rect m1 [expr {$centre_x - 17.78}] [expr {$ybig + $end * 20.32 - 0.115}] [expr {$centre_x + 17.78}] [expr {$ybig + $end * 20.32 + 0.115}]
    }
    # well tap on the middle of the ring's outer side
    set side [expr {$centre_x < 50 ? -1 : 1}]
    set wx [expr {$centre_x + $side * 17.615}]
    rect mcon [expr {$wx - 0.085}] [expr {$ybig - 15.0}] [expr {$wx + 0.085}] [expr {$ybig + 15.0}]
    rect m1 [expr {$wx - 0.115}] [expr {$ybig - 15.06}] [expr {$wx + 0.115}] [expr {$ybig + 15.06}]
}

# CLAMPS
# One clamp array per switch under the NMOS row. Emitters rise to LA and LB on metal5,
# bases share a metal4 bus with a metal5 riser to the VOUT track, and the collector rings
# join the NMOS guard ring.
set clamp_top -20.0
set clamp_size [expr {6.7 + 7 * 6.44}]
set clamp_y [expr {$clamp_top - $clamp_size}]
place fs_clamp -3.0 $clamp_y
place fs_clamp 50.0 $clamp_y
foreach x {5.0 25.0 45.0 56.0 76.0 96.0} {
    rect m1 [expr {$x - 0.25}] [expr {$clamp_top - 0.6}] [expr {$x + 0.25}] -17.2
}

# Collector return
# Nine tenths of a clamp's current leaves by its collector ring. A metal1 plate fills the gap
# between the clamps and the NMOS ring, and a wide metal2 riser at its left end takes the
# current to the VSS track, where the VSS pin sits. The riser stays left of the clamp base bus
# on metal2 until it has passed it.
set return_x1 -4.15
set return_x2 -1.5
rect m1 $return_x1 [expr {$clamp_top - 0.6}] [expr {50.0 + $clamp_size - 0.13}] [expr {-$gy + 0.26}]
at [expr {$return_x1 + 0.05}] [expr {$clamp_top - 0.5}] -2.45 [expr {-$gy + 0.2}]
sky130::via1_draw
rect m2 $return_x1 [expr {$clamp_top - 0.55}] -2.4 [expr {-$gy + 0.3}]
rect m2 $return_x1 [expr {-$gy - 0.1}] $return_x2 [expr {[track_y VSS] + 0.15}]
rect m3 $return_x1 [expr {[track_y VSS] - 1.4}] $return_x2 [expr {[track_y VSS] + 0.2}]
at [expr {$return_x1 + 0.05}] [expr {[track_y VSS] - 1.35}] [expr {$return_x2 - 0.05}] [expr {[track_y VSS] + 0.15}]
sky130::via2_draw
rect m4 -2.055 [expr {$clamp_top + 0.6}] [expr {50.0 + $clamp_size - 0.945}] [expr {$clamp_top + 2.2}]
foreach x0 {-3.0 50.0} {
    at [expr {$x0 + 1.5}] [expr {$clamp_top + 0.75}] [expr {$x0 + $clamp_size - 1.5}] [expr {$clamp_top + 2.05}]
    sky130::via3_draw
}
rect m5 47.0 [expr {$clamp_top + 0.6}] 53.0 [expr {[track_y VOUT] + 0.8}]
via4 50.0 [expr {$clamp_top + 1.4}] 1.2 1.2
via4 50.0 [track_y VOUT] 1.2 1.2
via3 50.0 [track_y VOUT]
lappend rises [list VOUT 50.0]
foreach x {41.0 59.0} net {LA LB} {
    lassign $band($net) y1 y2
    set landing [expr {$clamp_y + $clamp_size / 2.0}]
    rect m5 [expr {$x - 2.5}] $landing [expr {$x + 2.5}] [expr {($y1 + $y2) / 2.0}]
    via4 $x [expr {($y1 + $y2) / 2.0}] 5.0 5.0
    via4 $x $landing 5.0 5.0
    at [expr {$x - 2.4}] [expr {$landing - 2.4}] [expr {$x + 2.4}] [expr {$landing + 2.4}]
    sky130::via3_draw
}

# SWITCH NETS UP TO THE CHANNEL
# from metal1 (riser) or from a metal3 band (band_riser)
proc riser {net x y} {
    lappend ::rises [list $net $x]
    via1 $x $y
    rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [track_y $net]
    via2 $x [track_y $net]
}
proc band_riser {net x y} {
    lappend ::rises [list $net $x]
    via2 $x $y
    rect m2 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [track_y $net]
    via2 $x [track_y $net]
}

# SP on the left: VSS, gate straps, VP band, well
riser VSS -4.0 [expr {-$gy + 0.1}]
riser sp:ngate -5.0 15.65
rect m3 -6.3 [lindex $band(VP) 0] -1.2 [lindex $band(VP) 1]
band_riser sp:pin -6.0 3.7
rect m1 -7.15 [expr {$ybig - 20.435}] [expr {$sp_x - 17.78}] [expr {$ybig - 20.205}]
riser sp:pgate -7.0 [expr {$ybig - 20.32}]
rect m1 -8.15 [expr {$ybig - 0.15}] [expr {$sp_x - 17.615}] [expr {$ybig + 0.15}]
riser sp:well -8.0 $ybig

# SN on the right
set right [expr {$row_end + 4.4}]
riser sn:ngate $right -15.65
rect m3 [expr {$row_end + 1.2}] [lindex $band(VN) 0] [expr {$right + 1.3}] [lindex $band(VN) 1]
band_riser sn:pin [expr {$right + 1.0}] -11.1
rect m1 [expr {$sn_x + 17.78}] [expr {$ybig - 20.435}] [expr {$right + 2.15}] [expr {$ybig - 20.205}]
riser sn:pgate [expr {$right + 2.0}] [expr {$ybig - 20.32}]
rect m1 [expr {$sn_x + 17.615}] [expr {$ybig - 0.15}] [expr {$right + 3.15}] [expr {$ybig + 0.15}]
riser sn:well [expr {$right + 3.0}] $ybig

# DROPS AND TRACKS
array set span {}
foreach item $drops {
    lassign $item net x y
    set ty [track_y $net]
    rect m2 [expr {$x - 0.15}] $ty [expr {$x + 0.15}] $y
    via2 $x $ty
    if {![info exists span($net)]} {set span($net) [list $x $x]}
    lassign $span($net) x1 x2
    set span($net) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
}
foreach item $rises {
    lassign $item net x
    lassign $span($net) x1 x2
    set span($net) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
}
foreach net [array names span] {
    lassign $span($net) x1 x2
    set ty [track_y $net]
    rect m3 [expr {$x1 - 0.3}] [expr {$ty - 0.2}] [expr {$x2 + 0.3}] [expr {$ty + 0.2}]
}

# PORTS
set port_index 0
proc pin {name layer x y} {
    centre $x $y 0.4 0.4
    label $name center $layer
    port make [incr ::port_index]
}
pin VP metal4 40.0 3.7
pin VN metal4 40.0 -11.1
pin LA metal4 40.0 11.1
pin LB metal4 40.0 -3.7
pin VOUT metal3 [lindex $span(VOUT) 0] [track_y VOUT]
pin VDD metal3 [lindex $span(VDD) 0] [track_y VDD]
pin VSS metal3 [expr {($return_x1 + $return_x2) / 2.0}] [track_y VSS]
pin ON_P metal3 [lindex $span(sp:on) 0] [track_y sp:on]
pin ON_N metal3 [lindex $span(sn:on) 0] [track_y sn:on]

select top cell
save flip_switch
gds write flip_switch
quit -noprompt
