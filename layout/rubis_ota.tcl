# rows bottom to top: n sinks, n cascodes, input pair, p cascodes, p mirror, p bias;
# m1 in the devices, m2 along the rows, m3 up and down, ccomp over the sinks

drc off
load rubis_ota -silent
box values 0 0 0 0
source layout/primitives.tcl

# stacked vias with pads of minimum area
proc stack {x y cuts} {
    foreach cut $cuts {
        via $cut $x $y
        set upper [dict get {via1 m2 via2 m3 via3 m4 via4 m5} $cut]
        rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# one finger, diffusion top at ytop, drain strip left, source strip right;
# the gate contact row lies 0.22 um above the diffusion (top) or below it (bottom)
proc mos {name type w l cx ytop {pad top}} {
    global dev
    set topc [expr {$pad eq "top"}]
    set botc [expr {$pad eq "bottom"}]
    set ybot [expr {$ytop - $w}]
    if {$type eq "p"} {
        set llx [expr {$cx - $l / 2.0 - 0.96}]
        set lly [expr {$ybot - 0.62}]
        set gen sg13g2::sg13_hv_pmos
    } else {
        set llx [expr {$cx - $l / 2.0 - 0.34}]
        set lly [expr {$ybot - ($botc ? 0.37 : 0.18)}]
        set gen sg13g2::sg13_hv_nmos
    }
    box values ${llx}um ${lly}um ${llx}um ${lly}um
    magic::gencell $gen $name w $w l $l nf 1 topc $topc botc $botc \
        doports 0 viasrc 0 viadrn 0 viagate 0
    set ypad [expr {$pad eq "top" ? $ytop + 0.22 : $ybot - 0.22}]
    dict set dev $name [list [expr {$cx - $l / 2.0 - 0.19}] [expr {$cx + $l / 2.0 + 0.19}] \
        [expr {$ytop - 0.07}] [expr {$ybot + 0.07}] $cx $ypad]
}

proc d {name} { global dev; lindex [dict get $dev $name] 0 }
proc s {name} { global dev; lindex [dict get $dev $name] 1 }
proc g {name} { global dev; lindex [dict get $dev $name] 4 }

# m2 levels over a row: 0 is the gate row, 1 and up run over the strips
proc lvl {ytop k} {
    if {$k == 0} { return [expr {$ytop + 0.22}] }
    expr {$ytop - 0.32 - 0.6 * ($k - 1)}
}

# m2 at y over x1, x2 and the drops, via1 at each x of drops
proc track {y x1 x2 drops} {
    set lo [tcl::mathfunc::min $x1 $x2 {*}$drops]
    set hi [tcl::mathfunc::max $x1 $x2 {*}$drops]
    rect m2 [expr {$lo - 0.15}] [expr {$y - 0.15}] [expr {$hi + 0.15}] [expr {$y + 0.15}]
    foreach x $drops { via via1 $x $y }
}

# m3 from y1 to y2 at x, via2 at each y of drops
proc column {x y1 y2 drops} {
    rect m3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.15}]
    foreach y $drops { via via2 $x $y }
}

# m1 gate row joining the contacts of the named fingers
proc gateline {names} {
    global dev
    set xs {}
    foreach n $names { lappend xs [g $n] }
    set y [lindex [dict get $dev [lindex $names 0]] 5]
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.08}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.08}]
}

# drain strip up to the gate row
proc diode {name} {
    global dev
    lassign [dict get $dev $name] xd xs top bot cx ypad
    rect m1 [expr {$xd - 0.13}] $top [expr {$xd + 0.13}] [expr {$ypad + 0.08}]
    rect m1 [expr {$xd - 0.13}] [expr {$ypad - 0.08}] $cx [expr {$ypad + 0.08}]
}

# dummy: drain, gate and source joined over the gate contact
proc dummy {name} {
    global dev
    lassign [dict get $dev $name] xd xs top bot cx ypad
    rect m1 [expr {$xd - 0.13}] [expr {$top - 0.3}] [expr {$xs + 0.13}] [expr {$ypad + 0.08}]
}

# a strip down (or up) to a tap at y
proc strap {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.13}] [expr {max($y1, $y2)}]
}
proc totap {name y} {
    global dev
    lassign [dict get $dev $name] xd xs top bot
    strap $xs $y $bot
}

# m3 columns; f1, f2, o1 and out are kept short because their poles sit near the
# storage loop's crossing, where each 10 fF costs about 1 degree
set cvbn -1.0; set cvbnc -2.0; set cvbpc -3.0; set xvss -5.0
set cf1 8.5; set cf2 10.5; set co1 12.5; set cout 13.5; set cm1 14.5; set cm2 15.5; set ctail 17.0
set xvdd 37.0

# n sinks in two rows, interleaved with a common centroid in x, dummies at the ends, l 4
set y -6.2
set names {DN0 MNsink1_0 MNsink2_2 MNsink1_2 MNbn DN1}
foreach n $names w {3 3 3 3 2 3} i {0 1 2 3 4 5} {
    mos $n n $w 4 [expr {2.75 + 5.5 * $i}] $y
}
set ytap_n0 -11.2
foreach n $names { totap $n [expr {$ytap_n0 + 0.5}] }
tap p -0.5 33.5 $ytap_n0
gateline [lrange $names 1 4]
foreach n {DN0 DN1} { dummy $n }
diode MNbn
track [lvl $y 1] $cf1 [d MNsink1_0] [list [d MNsink1_0] [d MNsink1_2]]
track [lvl $y 3] $cf2 [d MNsink2_2] [list [d MNsink2_2]]
track [lvl $y 0] $cvbn [g MNbn] [list [g MNbn]]
set yn0 $y

set y 0.0
set names {DN2 MNsink2_0 MNsink1_1 MNsink2_1 MNbpc DN3}
foreach n $names w {3 3 3 3 2 3} i {0 1 2 3 4 5} {
    mos $n n $w 4 [expr {2.75 + 5.5 * $i}] $y
}
set ytap_n1 -5.0
foreach n $names { totap $n [expr {$ytap_n1 + 0.5}] }
tap p -0.5 33.5 $ytap_n1
gateline [lrange $names 1 4]
foreach n {DN2 DN3} { dummy $n }
track [lvl $y 1] $cf1 [d MNsink1_1] [list [d MNsink1_1]]
track [lvl $y 3] $cf2 [d MNsink2_1] [list [d MNsink2_0] [d MNsink2_1]]
track [lvl $y 2] $cvbpc [d MNbpc] [list [d MNbpc]]
track [lvl $y 0] $cvbn [g MNsink2_0] [list [g MNsink2_0]]
set yn1 $y

# n cascodes and the cascode bias
set y 7.15
mos MNcas1 n 4 2 3.0 $y
mos MNcas2 n 4 2 6.5 $y
mos MNbnc1 n 2 1 10.0 $y
mos MNbnc2a n 1 8 15.9 $y
mos MNbnc2b n 1 8 25.4 $y
set ytap_n2 1.15
tap p -0.5 30.2 $ytap_n2
gateline {MNcas1 MNcas2 MNbnc1 MNbnc2a MNbnc2b}
diode MNbnc1
# the two halves of the long sink in series, source strip to drain strip
lassign [dict get $dev MNbnc2a] - xs - bot
rect m1 [expr {$xs - 0.13}] $bot [expr {[d MNbnc2b] + 0.13}] [expr {$bot + 0.4}]
totap MNbnc2b [expr {$ytap_n2 + 0.5}]
track [lvl $y 1] [s MNbnc1] [d MNbnc2a] [list [s MNbnc1] [d MNbnc2a]]
track [lvl $y 1] $cf1 [s MNcas1] [list [s MNcas1]]
track [lvl $y 2] $cf2 [s MNcas2] [list [s MNcas2]]
track [lvl $y 3] [d MNcas1] $co1 [list [d MNcas1]]
track [lvl $y 4] [d MNcas2] $cout [list [d MNcas2]]
track [lvl $y 0] $cvbnc [g MNcas1] [list [g MNcas1]]
set yn2 $y

# p cascodes and their bias
set y 25.75
mos MPbpc1 p 2 1 1.5 $y
mos MPbpc2 p 1 3 5.0 $y
mos MPcas1 p 4 1 8.5 $y
mos MPcas2 p 4 1 11.0 $y
set ytap_p4 19.75
tap n -0.5 13.0 $ytap_p4
gateline {MPbpc1 MPbpc2 MPcas1 MPcas2}
diode MPbpc1
totap MPbpc2 [expr {$ytap_p4 + 0.5}]
track [lvl $y 1] [s MPbpc1] [d MPbpc2] [list [s MPbpc1] [d MPbpc2]]
track [lvl $y 1] [d MPcas1] $co1 [list [d MPcas1]]
track [lvl $y 2] [d MPcas2] $cout [list [d MPcas2]]
track [lvl $y 3] [s MPcas1] $cm1 [list [s MPcas1]]
track [lvl $y 4] [s MPcas2] $cm2 [list [s MPcas2]]
track [lvl $y 0] $cvbpc [g MPbpc1] [list [g MPbpc1]]
set yp4 $y

# mirror load, common centroid with dummies
set y 30.95
set names {DM0 MPmir1_0 MPmir2_0 MPmir2_1 MPmir1_1 DM1}
foreach n $names i {0 1 2 3 4 5} {
    mos $n p 2 2 [expr {1.75 + 3.5 * $i}] $y
}
set ytap_p3 26.95
foreach n $names { totap $n [expr {$ytap_p3 + 0.5}] }
tap n -0.5 21.0 $ytap_p3
gateline [lrange $names 1 4]
foreach n {DM0 DM1} { dummy $n }
track [lvl $y 1] [d MPmir1_0] $cm1 [list [d MPmir1_0] [d MPmir1_1]]
track [lvl $y 2] [d MPmir2_0] $cm2 [list [d MPmir2_0] [d MPmir2_1]]
track [lvl $y 0] [g MPmir1_1] $co1 [list [g MPmir1_1]]
set yp3 $y

# tail and bias mirror from ib, interleaved with dummies
set y 36.15
set names {DB0 MPtail_0 MPtail_1 MPbn MPtail_2 MPbias MPtail_3 MPbnc MPtail_4 DB1}
foreach n $names i {0 1 2 3 4 5 6 7 8 9} {
    mos $n p 2 2 [expr {1.75 + 3.5 * $i}] $y
}
set ytap_p2 32.15
foreach n $names { totap $n [expr {$ytap_p2 + 0.5}] }
tap n -0.5 35.0 $ytap_p2
gateline [lrange $names 1 8]
foreach n {DB0 DB1} { dummy $n }
diode MPbias
track [lvl $y 1] [d MPtail_0] $ctail [list [d MPtail_0] [d MPtail_1] [d MPtail_2] [d MPtail_3] [d MPtail_4]]
track [lvl $y 2] $cvbn [d MPbn] [list [d MPbn]]
track [lvl $y 3] $cvbnc [d MPbnc] [list [d MPbnc]]
track [lvl $y 0] -0.5 [g MPtail_0] [list [g MPtail_0]]
pin ib m2 -0.65 [expr {$y + 0.07}] -0.35 [expr {$y + 0.37}]
set yp2 $y

# input pair in its own well on tail: common centroid with dummies
set y 14.45
set names {DI0 MPinp_0 MPinn_0 MPinn_1 MPinp_1 DI1}
set pads {top top bottom bottom top top}
foreach n $names p $pads i {0 1 2 3 4 5} {
    mos $n p 5 1 [expr {1.25 + 2.5 * $i}] $y $p
}
set ytap_p1 15.45
tap n -0.5 15.5 $ytap_p1
gateline {MPinp_0 MPinp_1}
gateline {MPinn_0 MPinn_1}
foreach n {DI0 DI1} {
    dummy $n
    strap [s $n] [lvl $y 0] [expr {$ytap_p1 + 0.5}]
}
track [lvl $y 1] $cf1 [d MPinp_1] [list [d MPinp_0] [d MPinp_1]]
track [lvl $y 3] $cf2 [d MPinn_1] [list [d MPinn_0] [d MPinn_1]]
track [lvl $y 2] [d DI0] $ctail [list [d DI0] [s MPinp_0] [s MPinn_0] [s MPinn_1] [s MPinp_1] [d DI1]]
track [lvl $y 0] -0.5 [g MPinp_0] [list [g MPinp_0]]
set yb [expr {$y - 5.0 - 0.22}]
track $yb -0.5 [g MPinn_0] [list [g MPinn_0]]
pin inp m2 -0.65 [expr {$y + 0.07}] -0.35 [expr {$y + 0.37}]
pin inn m2 -0.65 [expr {$yb - 0.15}] -0.35 [expr {$yb + 0.15}]
set yp1 $y

# wells
rect nwell -1.5 8.65 16.5 17.1
rect nwell -1.5 19.1 13.7 26.3
rect nwell -1.5 26.3 21.7 31.5
rect nwell -1.5 31.5 35.7 36.95

# side channels
column $cf1 [lvl $yn0 1] [lvl $yp1 1] [list [lvl $yn0 1] [lvl $yn1 1] [lvl $yn2 1] [lvl $yp1 1]]
column $cf2 [lvl $yn0 3] [lvl $yp1 3] [list [lvl $yn0 3] [lvl $yn1 3] [lvl $yn2 2] [lvl $yp1 3]]
column $cvbn [lvl $yn0 0] [lvl $yp2 2] [list [lvl $yn0 0] [lvl $yn1 0] [lvl $yp2 2]]
column $cvbnc [lvl $yn2 0] [lvl $yp2 3] [list [lvl $yn2 0] [lvl $yp2 3]]
column $cvbpc [lvl $yn1 2] [lvl $yp4 0] [list [lvl $yn1 2] [lvl $yp4 0]]
column $co1 [lvl $yn2 3] [lvl $yp3 0] [list [lvl $yn2 3] [lvl $yp4 1] [lvl $yp3 0]]
column $cout 1.0 [lvl $yp4 2] [list [lvl $yn2 4] [lvl $yp4 2]]
column $cm1 [lvl $yp4 3] [lvl $yp3 1] [list [lvl $yp4 3] [lvl $yp3 1]]
column $cm2 [lvl $yp4 4] [lvl $yp3 2] [list [lvl $yp4 4] [lvl $yp3 2]]
column $ctail [lvl $yp2 1] [lvl $yp1 2] [list [lvl $yp2 1] [lvl $yp1 2]]
pin out m3 [expr {$cout - 0.2}] 3.0 [expr {$cout + 0.2}] 3.4

# supply bars
rect m1 [expr {$xvss - 0.5}] [expr {$ytap_n0 + 0.37}] [expr {$xvss + 0.5}] [expr {$ytap_n2 + 0.63}]
foreach yt [list $ytap_n0 $ytap_n1 $ytap_n2] {
    rect m1 $xvss [expr {$yt + 0.37}] 0.0 [expr {$yt + 0.63}]
}
rect m1 [expr {$xvdd - 0.5}] [expr {$ytap_p4 + 0.37}] [expr {$xvdd + 0.5}] [expr {$ytap_p2 + 0.63}]
foreach yt [list $ytap_p4 $ytap_p3 $ytap_p2] {
    rect m1 10.0 [expr {$yt + 0.37}] $xvdd [expr {$yt + 0.63}]
}
pin vss m1 [expr {$xvss - 0.5}] -3.0 [expr {$xvss + 0.5}] -2.0
pin vdd m1 [expr {$xvdd - 0.5}] 25.0 [expr {$xvdd + 0.5}] 26.0

# ccomp over the sinks: top plate to out, bottom plate to the sink tap
box values 15.0um -3.7um 15.0um -3.7um
magic::gencell sg13g2::cap_cmim Ccomp w 8.2 l 8.2 doports 0
rect m5 23.4 -4.85 24.4 -3.5
stack 23.9 -4.5 {via1 via2 via3 via4}
rect m6 12.6 0.18 19.7 1.82
rect m5 13.05 0.55 13.95 1.45
rect via5 13.19 0.69 13.81 1.31
stack 13.5 1.0 {via3 via4}

select top cell
puts "bbox [box values]"
drc on
drc catchup
drc check
drc catchup
puts "drc count [drc list count total]"
puts [drc listall why]
gds write build/layout/rubis_ota.gds
quit -noprompt
