# one n row (park, m3 between dummies, s2, dac switch), the dac switch's pmos half
# above its nmos half; m1 in the devices, m2 along the rows, m3 plates and columns

drc off
load rubis_cascode -silent
box values 0 0 0 0
source layout/primitives.tcl

# nf fingers centred on cx, diffusion top at ytop, gate contacts 0.22 um above it;
# strips alternate drain (even, from the left) and source (odd)
proc mos {name type w l nf cx ytop} {
    global dev
    set half [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
    set ybot [expr {$ytop - $w}]
    if {$type eq "p"} {
        set llx [expr {$cx - $half - 0.62}]
        set lly [expr {$ybot - 0.62}]
        set gen sg13g2::sg13_hv_pmos
    } else {
        set llx [expr {$cx - $half}]
        set lly [expr {$ybot - 0.18}]
        set gen sg13g2::sg13_hv_nmos
    }
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    magic::gencell $gen $name w $w l $l nf $nf topc 1 botc 0 conn_gates 1 \
        doports 0 viasrc 0 viadrn 0 viagate 0
    set strips {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips [expr {$cx + ($i - $nf / 2.0) * ($l + 0.38)}]
    }
    dict set dev $name [list $strips [expr {$ytop - 0.07}] [expr {$ybot + 0.07}] [expr {$ytop + 0.22}] $l]
}

# drain or source strips of a device
proc strips {name which} {
    global dev
    set out {}
    set i 0
    foreach x [lindex [dict get $dev $name] 0] {
        if {($i % 2 == 0) == ($which eq "d")} { lappend out $x }
        incr i
    }
    return $out
}

# first gate of a device
proc gate0 {name} {
    global dev
    lassign [dict get $dev $name] xs top bot ypad l
    expr {[lindex $xs 0] + ($l + 0.38) / 2.0}
}

# m2 levels over a row: 0 is the gate row, 1 and up run over the strips
proc lvl {ytop k} {
    if {$k == 0} { return [expr {$ytop + 0.22}] }
    expr {$ytop - 0.32 - 0.6 * ($k - 1)}
}

proc track {y x1 x2 drops} {
    rect m2 [expr {min($x1, $x2) - 0.15}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {$y + 0.15}]
    foreach x $drops { via via1 $x $y }
}

proc column {x y1 y2 drops} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.15}]
    foreach y $drops { via via2 $x $y }
}

# dummy: drain, gate and source joined over the gate contact, source down to the tap
proc dummy {name ytap} {
    global dev
    lassign [dict get $dev $name] xs top bot ypad
    lassign $xs xd xsrc
    rect m1 [expr {$xd - 0.13}] [expr {$top - 0.3}] [expr {$xsrc + 0.13}] [expr {$ypad + 0.08}]
    rect m1 [expr {$xsrc - 0.13}] $ytap [expr {$xsrc + 0.13}] $bot
}

# gate contact up to an m2 stub that carries the port
proc gatepin {name pin x ypad dx dy} {
    via via1 $x $ypad
    rect m2 [expr {min($x, $x + $dx) - 0.15}] [expr {min($ypad, $ypad + $dy) - 0.15}] \
        [expr {max($x, $x + $dx) + 0.15}] [expr {max($ypad, $ypad + $dy) + 0.15}]
    box values [expr {$x + $dx - 0.15}]um [expr {$ypad + $dy - 0.15}]um [expr {$x + $dx + 0.15}]um [expr {$ypad + $dy + 0.15}]um
    label $pin c m2
    port make
}

# n row: park, m3 with a dummy each side, s2, dac switch nmos half
set y 0.0
mos Mpark n 2 0.45 1 1.0 $y
mos DM3a n 6 0.8 1 3.3 $y
mos M3 n 6 0.8 8 9.71 $y
mos DM3b n 6 0.8 1 16.12 $y
mos S2 n 4.5 0.45 8 21.33 $y
mos SdacN n 5 0.45 8 29.27 $y
set ytap -8.0
set ymid [expr {$ytap + 0.5}]
tap p 0.0 33.0 $ytap
pin vss m1 0.5 [expr {$ytap + 0.37}] 1.5 [expr {$ytap + 0.63}]
dummy DM3a $ymid
dummy DM3b $ymid
set xpark [lindex [strips Mpark s] 0]
rect m1 [expr {$xpark - 0.13}] $ymid [expr {$xpark + 0.13}] -1.93

# x on three levels with an m3 plate from m3 to s2: wiring counts in s2's on-resistance,
# which is within 4 ohm of its limit at ss_hot
set xall [concat [strips M3 d] [strips S2 s] [strips SdacN s]]
foreach k {1 2 3} {
    track [lvl $y $k] [lindex [strips M3 d] 0] [lindex [strips SdacN s] end] $xall
    foreach xv [concat [strips M3 d] [strips S2 s]] { via via2 $xv [lvl $y $k] }
}
rect m3 [expr {[lindex [strips M3 d] 0] - 0.15}] [expr {[lvl $y 3] - 0.15}] \
    [expr {[lindex [strips S2 s] end] + 0.15}] [expr {[lvl $y 1] + 0.15}]
pin x m3 15.9 [expr {[lvl $y 2] - 0.15}] 16.3 [expr {[lvl $y 2] + 0.15}]

# d under m3, out under s2 (with its own m3 plate), dac under the dac switch
foreach k {4 5} {
    track [lvl $y $k] 2.5 [lindex [strips M3 s] end] [strips M3 s]
    track [lvl $y $k] [lindex [strips SdacN d] 0] [lindex [strips SdacN d] end] [strips SdacN d]
}
foreach k {4 5 6} {
    track [lvl $y $k] [lindex [strips S2 d] 0] [lindex [strips S2 d] end] [strips S2 d]
    foreach xv [strips S2 d] { via via2 $xv [lvl $y $k] }
}
rect m3 [expr {[lindex [strips S2 d] 0] - 0.15}] [expr {[lvl $y 6] - 0.15}] \
    [expr {[lindex [strips S2 d] end] + 0.15}] [expr {[lvl $y 4] + 0.15}]
pin d m2 2.4 [expr {[lvl $y 4] - 0.15}] 2.8 [expr {[lvl $y 4] + 0.15}]
set xo [lindex [strips S2 d] 2]
pin out m3 [expr {$xo - 0.15}] [expr {[lvl $y 5] - 0.15}] [expr {$xo + 0.15}] [expr {[lvl $y 5] + 0.15}]

# vc: m3 gate row up to m3, over to the park drain
set ypad [lvl $y 0]
set xg [gate0 M3]
rect m2 [expr {$xg - 0.15}] [expr {$ypad - 0.15}] [expr {$xg + 1.0}] [expr {$ypad + 0.15}]
via via1 $xg $ypad
via via2 $xg $ypad
set xpd [lindex [strips Mpark d] 0]
rect m3 [expr {$xpd - 0.15}] [expr {$ypad - 0.15}] [expr {$xg + 0.15}] [expr {$ypad + 0.15}]
rect m3 [expr {$xpd - 0.15}] [expr {[lvl $y 1] - 0.15}] [expr {$xpd + 0.15}] [expr {$ypad + 0.15}]
via via2 $xpd [lvl $y 1]
via via1 $xpd [lvl $y 1]
rect m2 [expr {$xpd - 0.15}] [expr {[lvl $y 1] - 0.45}] [expr {$xpd + 0.15}] [expr {[lvl $y 1] + 0.15}]
pin vc m3 [expr {$xg - 2.0}] [expr {$ypad - 0.15}] [expr {$xg - 1.6}] [expr {$ypad + 0.15}]

# switch gates
gatepin Mpark p_park [gate0 Mpark] $ypad 0 1.0
gatepin S2 p_out [gate0 S2] $ypad 0 1.0
gatepin SdacN p_dac [gate0 SdacN] $ypad 0 1.0

# dac switch pmos half in its own well on vdd
set yp 7.7
mos SdacP p 5 0.45 8 29.27 $yp
rect nwell 24.9 2.0 33.7 10.3
tap n 25.6 33.0 8.6
pin vdd m1 31.0 8.97 32.0 9.23
foreach k {1 2 3} {
    track [lvl $yp $k] [lindex [strips SdacP s] 0] [lindex [strips SdacP s] end] [strips SdacP s]
}
foreach k {4 5} {
    track [lvl $yp $k] [lindex [strips SdacP d] 0] [lindex [strips SdacP d] end] [strips SdacP d]
}
gatepin SdacP p_dac_b [gate0 SdacP] [lvl $yp 0] -1.0 0
set ys [list [lvl $y 1] [lvl $y 2] [lvl $y 3] [lvl $yp 1] [lvl $yp 2] [lvl $yp 3]]
foreach xc [list [lindex [strips SdacN s] 0] [lindex [strips SdacN s] end]] {
    column $xc [lvl $y 3] [lvl $yp 1] $ys
}
set yd [list [lvl $y 4] [lvl $y 5] [lvl $yp 4] [lvl $yp 5]]
set xc [lindex [strips SdacN d] 2]
column $xc [lvl $y 5] [lvl $yp 4] $yd
pin dac m3 [expr {$xc - 0.2}] 1.0 [expr {$xc + 0.2}] 1.4

select top cell
puts "bbox [box values]"
drc on
drc catchup
drc check
drc catchup
puts "drc count [drc list count total]"
puts [drc listall why]
gds write build/layout/rubis_cascode.gds
quit -noprompt
