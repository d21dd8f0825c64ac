# one n row (s1 x side, s1 g side, m1 between dummies, sbp, gate logic), one p row above
# it (s1 halves over their n halves, pull-up and logic), the gate resistors above that;
# m1 in the devices, m3 columns into an m2 bus channel between the rows, cmem over all

drc off
load rubis_store -silent
box values 0 0 0 0
source layout/primitives.tcl

# m1 up to m3, with an m2 pad of minimum area
proc updown {x y} {
    via via1 $x $y
    via via2 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# nf fingers from the first strip at x0, diffusion top at ytop, gate contacts 0.22 um
# above it; strips alternate drain (even) and source (odd)
proc mos {name type w l nf x0 ytop} {
    global dev
    set pitch [expr {$l + 0.38}]
    set cx [expr {$x0 + $nf * $pitch / 2.0}]
    set half [expr {$nf * $pitch / 2.0 + 0.15}]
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
        lappend strips [expr {$x0 + $i * $pitch}]
    }
    dict set dev $name [list $strips [expr {$ytop - 0.07}] [expr {$ybot + 0.07}] [expr {$ytop + 0.22}] $l $type]
    return [expr {$x0 + $nf * $pitch}]
}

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

# bus channel: one m2 track a net, filled in at the end over the x range of its drops.
# g is lowest, with vss beside it, so that no switching net runs along it; b has vss and d
# beside it, not bd, whose rise while b floats would couple onto the held value. Columns from
# the two rows at the same x short where their spans meet: keep them 0.62 um apart.
set buses {g vss b d bd gpb gna gpa m x p_smp_b p_bp_b vdd gnb bg vf}
set ybus0 1.2
proc ybus {net} {
    global buses ybus0
    expr {$ybus0 + 0.6 * [lsearch -exact $buses $net]}
}
set reach [dict create]
proc drop {net x y} {
    global reach
    set yb [ybus $net]
    rect m3 [expr {$x - 0.2}] [expr {min($y, $yb) - 0.15}] [expr {$x + 0.2}] [expr {max($y, $yb) + 0.15}]
    via via2 $x $yb
    dict lappend reach $net $x
}

# every drain or source strip of a device down (or up) its m3 column to the bus
proc wire {name which net} {
    global dev
    lassign [dict get $dev $name] xs top bot
    # narrow devices take their vias under the diffusion, clear of the gate row
    set ym [expr {($top + $bot) / 2.0}]
    if {$top - $bot < 1.0} { set ym [expr {$bot - 0.45}] }
    foreach x [strips $name $which] {
        rect m1 [expr {$x - 0.13}] [expr {min($ym, $bot)}] [expr {$x + 0.13}] $bot
        updown $x $ym
        drop $net $x $ym
    }
}

# one side's strips joined by an m2 strap across the device at y, to the strips in
# `more` too, and down one m3 column at xcol when given: a held net then runs one column
# through the channel in place of one a strip beside the other net's columns
proc strap {name which net y more {xcol ""}} {
    set xs [concat [strips $name $which] $more]
    foreach x $xs { via via1 $x $y }
    if {$xcol ne ""} { lappend xs $xcol }
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
    if {$xcol ne ""} {
        via via2 $xcol $y
        drop $net $xcol $y
    }
}
proc strip {name i} { lindex [dict get $::dev $name] 0 $i }

# gate row to a column beside the device: left of an n device, right of a p device
proc gate {name net} {
    global dev
    lassign [dict get $dev $name] xs top bot ypad l type
    set x0 [lindex $xs 0]
    set g0 [expr {$x0 + ($l + 0.38) / 2.0}]
    set xc [expr {$type eq "n" ? $x0 - 0.7 : [lindex $xs end] + 0.7}]
    if {$type eq "p"} { set g0 [expr {[lindex $xs end] - ($l + 0.38) / 2.0}] }
    via via1 $g0 $ypad
    rect m2 [expr {min($g0, $xc) - 0.15}] [expr {$ypad - 0.15}] [expr {max($g0, $xc) + 0.15}] [expr {$ypad + 0.15}]
    via via2 $xc $ypad
    drop $net $xc $ypad
    return $xc
}

# dummy: drain, gate and source joined over the gate contact, source down to the tap
proc dummy {name ytap} {
    global dev
    lassign [dict get $dev $name] xs top bot ypad
    lassign $xs xd xsrc
    rect m1 [expr {$xd - 0.13}] [expr {$top - 0.3}] [expr {$xsrc + 0.13}] [expr {$ypad + 0.08}]
    rect m1 [expr {$xsrc - 0.13}] $ytap [expr {$xsrc + 0.13}] $bot
}

# n row
set yn 0.0
set gap 2.2
set x [mos S1AN n 5 0.45 24 0.0 $yn]
set x [mos S1BN n 4 0.45 8 [expr {$x + $gap}] $yn]
set xs1b [lindex [dict get $dev S1BN] 0 0]
set x [mos Dn n 4.6 0.45 1 [expr {$x + $gap}] $yn]
set x [mos DM1a n 6 0.6 1 [expr {$x + $gap}] $yn]
set x [mos M1 n 6 0.6 6 [expr {$x + 1.4}] $yn]
set x [mos DM1b n 6 0.6 1 [expr {$x + 1.4}] $yn]
set x [mos Sbp n 6 0.45 2 [expr {$x + $gap}] $yn]
set x [mos Sbpdummy n 0.3 0.45 1 [expr {$x + $gap}] $yn]
set x [mos Dgn n 2 0.45 1 [expr {$x + $gap}] $yn]
set x [mos MIN n 1 0.45 1 [expr {$x + $gap}] $yn]
set x [mos MAN n 2 0.45 1 [expr {$x + $gap}] $yn]
set xnend [mos MBN n 0.5 2 1 [expr {$x + $gap}] $yn]

set ytapn -8.0
tap p -2.2 [expr {$xnend + 1.0}] $ytapn
dummy DM1a [expr {$ytapn + 0.5}]
dummy DM1b [expr {$ytapn + 0.5}]
rect m3 -1.8 [expr {$ytapn + 0.35}] -1.4 [ybus vss]
updown -1.6 [expr {$ytapn + 0.5}]
drop vss -1.6 [ybus vss]
pin vss m1 -1.9 [expr {$ytapn + 0.37}] -1.3 [expr {$ytapn + 0.63}]

wire S1AN d m; wire S1AN s x; gate S1AN gna
# s1b: m on the end strips, so that g has less junction and sits away from the gate columns.
# No column of s1b runs through the channel: m joins s1a's last strip by a strap low in
# the device and g joins the diode Dn by a strap high in it, so that m, which moves by
# 0.7 V when S1 opens, has no column beside g (20.7 fF with a column a strip, 1.7 mV on g)
strap S1BN d m -3.4 [strip S1AN 24]; gate S1BN gnb
wire Dn d g; wire Dn s g; gate Dn gpa
strap S1BN s g -1.0 {}
rect m2 [lindex [strips S1BN s] end] -1.15 [strip Dn 0] -0.85
via via1 [strip Dn 0] -1.0
wire M1 d d; wire M1 s vss; set xgm1 [gate M1 g]
wire Sbp d b; wire Sbp s vss; gate Sbp bg
# the dummy's b strips strapped to Sbp's, so that no b column runs beside its gate column
# the strap runs under the diffusion, as far from the dummy's gate head as the tap allows
foreach xb [concat [strips Sbpdummy d] [strips Sbpdummy s]] { rect m1 [expr {$xb - 0.13}] -1.05 [expr {$xb + 0.13}] -0.23 }
strap Sbpdummy d b -0.90 [concat [strips Sbpdummy s] [strip Sbp 2]]; gate Sbpdummy bd
wire Dgn d bd; wire Dgn s vss; gate Dgn bg
wire MIN d gpb; wire MIN s vss; gate MIN gnb
wire MAN d gpa; wire MAN s vss; gate MAN gnb
wire MBN d gna; wire MBN s vss; gate MBN gpa

# p row: s1 halves over their n halves
set yp 17.5
mos S1AP p 5 0.45 24 0.0 $yp
set x [mos S1BP p 5 0.45 8 $xs1b $yp]
wire S1AP d m; wire S1AP s x; gate S1AP gpa
# s1b's p half as its n half: m strapped to s1a low, g strapped high and down one column
# over a g strip, the only column in the channel between s1a's and s1b's gate columns
strap S1BP d m 13.1 [strip S1AP 24]
strap S1BP s g 16.9 {} [strip S1BP 5]
gate S1BP gpb

# gate resistors above the p row: rppd bars in series over the n-well, rgnb 5 x 23 um,
# rbg 10 x 24 um
set xr0 30.6
set yr [expr {$yp + 3.0}]
set bars {}
for {set i 0} {$i < 15} {incr i} {
    set len [expr {$i < 5 ? 23.0 : 24.0}]
    set xb [expr {$xr0 + 2.0 * $i}]
    box values ${xb}um ${yr}um ${xb}um ${yr}um
    magic::gencell sg13g2::rppd R$i w 0.5 l $len bar 0 guard 0 vias 0 doports 0
    lappend bars [list [expr {$xb + 0.25}] [expr {$yr + 0.2}] [expr {$yr + $len + 0.66}]]
}
proc barend {i which} {
    global bars
    lassign [lindex $bars $i] xb ylo yhi
    list $xb [expr {$which eq "top" ? $yhi : $ylo}]
}
proc jumper {i which} {
    lassign [barend $i $which] x1 y
    lassign [barend [expr {$i + 1}] $which] x2
    rect m1 [expr {$x1 - 0.2}] [expr {$y - 0.13}] [expr {$x2 + 0.2}] [expr {$y + 0.13}]
}
foreach i {0 2 5 7 9 11 13} { jumper $i top }
foreach i {1 3 6 8 10 12} { jumper $i bottom }
lassign [barend 0 bottom] xb yb
rect m1 [expr {$xb - 0.2}] [expr {$yb - 0.15}] [expr {$xb + 0.2}] [expr {$yb + 0.15}]
pin p_smp m1 [expr {$xb - 0.2}] [expr {$yb - 0.13}] [expr {$xb + 0.2}] [expr {$yb + 0.13}]
lassign [barend 5 bottom] xb yb
rect m1 [expr {$xb - 0.2}] [expr {$yb - 0.15}] [expr {$xb + 0.2}] [expr {$yb + 0.15}]
pin p_bp m1 [expr {$xb - 0.2}] [expr {$yb - 0.13}] [expr {$xb + 0.2}] [expr {$yb + 0.13}]
lassign [barend 4 top] xb yb
updown $xb $yb
drop gnb $xb $yb
lassign [barend 14 bottom] xb yb
updown $xb $yb
drop bg $xb $yb
set xrend [expr {$xr0 + 28.5}]
units internal
set hint {}
foreach v [list [expr {$xr0 - 0.18}] [expr {$yr - 0.18}] [expr {$xrend + 0.18}] [expr {$yr + 24.86 + 0.18}]] {
    lappend hint [expr {round($v * 200)}]
}
property MASKHINTS_EXTBLOCK [join $hint]
units microns

# p row over the n row's logic: pull-up and logic on vdd, then follower and inverter on
# m; strips placed so that no column meets an n column of another net in the channel
mos MCS p 0.5 25 1 31.6 $yp
mos MAP p 0.5 2 1 59.75 $yp
mos MBP p 2 0.45 1 63.73 $yp
set xvend [mos Dgp p 0.5 2 1 66.16 $yp]
set x [mos MF p 2 0.45 1 [expr {$xvend + 4.5}] $yp]
set xmend [mos MIP p 1 0.45 1 [expr {$x + $gap}] $yp]
wire MCS d m; wire MCS s vf; gate MCS gna
wire MAP d gpa; wire MAP s p_smp_b; gate MAP gnb
wire MBP d gna; wire MBP s vdd; gate MBP gpa
wire Dgp d bd; wire Dgp s p_bp_b; gate Dgp bg
wire MF d m; wire MF s vss; gate MF g
wire MIP d gpb; wire MIP s m; gate MIP gnb

# wells and their taps
set ytapp [expr {$yp + 0.9}]
set ywell [expr {$yp + 2.6}]
set yw0 [expr {$yp - 5.7}]
rect nwell -3.7 $yw0 [expr {$xvend + 1.8}] $ywell
rect nwell [expr {$xr0 - 0.7}] $yw0 [expr {$xrend + 0.7}] [expr {$yr + 25.6}]
tap n -3.0 [expr {$xvend + 1.1}] $ytapp
updown -2.4 [expr {$ytapp + 0.5}]
drop vdd -2.4 [expr {$ytapp + 0.5}]
pin vdd m1 -2.7 [expr {$ytapp + 0.37}] -2.1 [expr {$ytapp + 0.63}]

set xm0 [expr {[lindex [dict get $dev MF] 0 0] - 1.6}]
rect nwell $xm0 $yw0 [expr {$xmend + 2.4}] $ywell
tap n [expr {$xm0 + 0.7}] [expr {$xmend + 1.7}] $ytapp
set xmt [expr {$xmend + 1.4}]
updown $xmt [expr {$ytapp + 0.5}]
drop m $xmt [expr {$ytapp + 0.5}]

# cmem in two halves over the core (the kit allows 5625 um2 a MIM), top plates joined
# on the left; the lower top plate leaves at the bottom edge for m1's gate column on m4
set xc0 -4.0
set yc0 -11.0
set ycap 39.95
box values ${xc0}um ${yc0}um ${xc0}um ${yc0}um
magic::gencell sg13g2::cap_cmim Cmema w 77.5 l 38.75 wmax 80 lmax 80 doports 0
set yc1 [expr {$yc0 + $ycap + 0.5}]
box values ${xc0}um ${yc1}um ${xc0}um ${yc1}um
magic::gencell sg13g2::cap_cmim Cmemb w 77.5 l 38.75 wmax 80 lmax 80 doports 0
rect m5 $xc0 [expr {$yc1 - 0.6}] [expr {$xc0 + 78.7}] [expr {$yc1 + 0.1}]
rect m6 [expr {$xc0 + 0.8}] [expr {$yc1 - 1.5}] [expr {$xc0 + 10.0}] [expr {$yc1 + 1.0}]
# m4 plane on vss under the whole of cmem, so that its bottom plate b faces a quiet net and
# not the switch gates and m below it (about 90 fF of b's 105 fF came through the plate).
# Three strips under 30 um wide (wider metal needs slits), joined along the bottom; a slot
# 1 um either side of the g link, which leaves on m4 through it
set xsh0 $xc0
set xsh1 [expr {$xc0 + 78.7}]
set ysh0 $yc0
set ysh1 [expr {$yc1 + $ycap}]
set slit 0.6
set wstrip [expr {($xsh1 - $xsh0 - 2 * $slit) / 3.0}]
for {set i 0} {$i < 3} {incr i} {
    set xl [expr {$xsh0 + $i * ($wstrip + $slit)}]
    rect m4 $xl $ysh0 [expr {$xl + $wstrip}] $ysh1
}
rect m4 $xsh0 $ysh0 $xsh1 [expr {$ysh0 + 1.0}]
box values [expr {$xgm1 - 1.2}]um [expr {$ysh0 - 0.1}]um [expr {$xgm1 + 1.2}]um 2.0um
erase m4
foreach y {-6.5 -5.0 -3.5 -2.0} { via via3 -1.6 $y }

set ylink [expr {$yc0 - 2.5}]
rect m6 [expr {$xgm1 - 0.82}] [expr {$ylink - 0.7}] [expr {$xgm1 + 0.82}] [expr {$yc0 + 2.0}]
rect m5 [expr {$xgm1 - 0.45}] [expr {$ylink - 0.45}] [expr {$xgm1 + 0.45}] [expr {$ylink + 0.45}]
rect via5 [expr {$xgm1 - 0.31}] [expr {$ylink - 0.31}] [expr {$xgm1 + 0.31}] [expr {$ylink + 0.31}]
via via4 $xgm1 $ylink
rect m4 [expr {$xgm1 - 0.2}] [expr {$ylink - 0.2}] [expr {$xgm1 + 0.2}] 0.9
via via3 $xgm1 0.75

# bottom plate: an m5 tab past the right edge down to the b bus
set xbp [expr {$xc0 + 78.7 + 0.8}]
set ybp [ybus b]
rect m5 [expr {$xc0 + 78.0}] [expr {$ybp - 0.4}] [expr {$xbp + 0.4}] [expr {$ybp + 0.4}]
via via4 $xbp $ybp
via via3 $xbp $ybp
rect m4 [expr {$xbp - 0.3}] [expr {$ybp - 0.3}] [expr {$xbp + 0.3}] [expr {$ybp + 0.3}]
rect m3 [expr {$xbp - 0.3}] [expr {$ybp - 0.3}] [expr {$xbp + 0.3}] [expr {$ybp + 0.3}]
drop b $xbp $ybp

# buses
dict for {net xs} $reach {
    set yb [ybus $net]
    rect m2 [expr {min([tcl::mathfunc::min {*}$xs], [tcl::mathfunc::max {*}$xs] - 0.6) - 0.15}] [expr {$yb - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$yb + 0.15}]
}
foreach net {x d p_smp_b p_bp_b vf} {
    set xl [tcl::mathfunc::min {*}[dict get $reach $net]]
    set yb [ybus $net]
    pin $net m2 [expr {$xl - 0.15}] [expr {$yb - 0.15}] [expr {$xl + 0.15}] [expr {$yb + 0.15}]
}
foreach net {g b bd m gna gnb gpa gpb bg} {
    set xl [tcl::mathfunc::min {*}[dict get $reach $net]]
    set yb [ybus $net]
    name $net m2 [expr {$xl - 0.15}] [expr {$yb - 0.15}] [expr {$xl + 0.15}] [expr {$yb + 0.15}]
}

select top cell
puts "bbox [box values]"
drc on
drc catchup
drc check
drc catchup
puts "drc count [drc list count total]"
puts [drc listall why]
gds write build/layout/rubis_store.gds
quit -noprompt
