# integ: the drawn bpf260 SC integrator (cells/integ.spice with its subcells ota, cmfb, tgate).
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/integ.tcl
# writes build/layout/integ.gds. Devices are the kit's own generators (sky130::*); every wire is drawn here.
#
# Plan (x = 0 is the mirror axis; the p side, sp fp outp kp rp lp xp, is on the left, its n twin on the right):
#   top      Ci/Cs array: 8 x 13 units of 5 x 5 um in column segments, common centroid, a ring of shorted dummies;
#            each segment leaves by the top or the bottom exit onto the 8 capacitor buses above and below
#   middle   the ten switches and the CMFB switches in columns (nfet row, pfet row), clock lines above and below
#   bottom   the OTA: m3/m4, m5/m6 in one n-well under the two 29 x 29 um load capacitors; m7/m8, m9/m10,
#            m1/m2, m0 below with the CMFB capacitors beside them; vertical lanes on both sides carry its nets
# Layers: met1 in devices and gate straps, met2 horizontal tracks in the OTA rows and vertical elsewhere, met3
# vertical lanes in the OTA and horizontal buses elsewhere, met4 capacitor top plates.

# ---- sizes: one line each (model, total W um, L um, fingers); every OTA finger is FW um wide ----
set FW 5.0
set S(m0)   {nfet_01v8      70 0.5 14}   ;# tail
set S(m12)  {nfet_01v8_lvt  55 0.5 11}   ;# input pair, each
set S(m34)  {pfet_01v8     420 1   84}   ;# folding sources, each
set S(m56)  {pfet_01v8     120 0.6 24}   ;# PMOS cascodes, each
set S(m78)  {nfet_01v8      80 1   16}   ;# NMOS cascodes, each
set S(m910) {nfet_01v8      60 1   12}   ;# output-branch sinks, each
set CL   29      ;# output load capacitor side, um (MIM)
set CU   5       ;# capacitor unit side, um (the schematic's units; the array below is drawn for 5 um)
set SWN  {10 0.15 1}  ;# tgate nfet_01v8_lvt: W, L, fingers
set SWP  {20 0.35 2}  ;# tgate pfet_01v8_lvt
set CFN  {1.5 0.15 1} ;# CMFB output-side tgate nfet
set CFP  {3 0.35 1}   ;# CMFB output-side tgate pfet
set CFB  {1 0.15 1}   ;# CMFB cmc-side nfet
set M34ROWS 4         ;# m3/m4 in this many rows (fingers per row a multiple of 4)

# Ci/Cs array, columns 0..3 of the left half (the right half is its mirror with p and n exchanged), rows from
# the top: {top-segment type, its length, bottom-segment type}. A = Ci p (sp/outp), B = Ci n, S = Cs p (rp/lp),
# T = Cs n. Centroids (unit pitches from the centre, x/y): Ci p -0.01/-0.03, Cs p -0.03/+0.07; the mirror types alike.
set ROWS 13
set COLS {{S 5 B} {A 7 T} {T 2 A} {B 11 S}}

# what the arrangement below needs of the sizes (a size that breaks it stops the script)
foreach k {m0 m12 m34 m56 m78 m910} {
    lassign $S($k) mod w l nf
    if {abs($w/double($nf) - $FW) > 1e-6} {error "$k: W/nf must be $FW um"}
}
foreach k {m34 m56 m78 m910} {if {[lindex $S($k) 3] % 4} {error "$k: nf must be a multiple of 4"}}
if {[lindex $S(m12) 3] % 2 == 0} {error "m12: nf must be odd (drains at both row ends)"}
if {[lindex $S(m0) 3] % 2} {error "m0: nf must be even (sources at both row ends)"}
if {$CU != 5} {error "the array, exits and ring are drawn for 5 um units"}

# ---- drawing helpers (um; the kit's grid is 5 nm) ----
proc f {v} {format %.3f [expr {round($v*200.0)/200.0}]}
proc i {v} {expr {int(round($v*200.0))}}
proc R {l x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    paint $l
}
proc V1 {x y} {
    foreach l {metal1 metal2} {R $l [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]}
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc V2 {x y} {R via2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]}
proc V3 {x y} {R via3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]}
# horizontal / vertical wires of width w centred on a line
proc H {l x1 x2 y {w 0.3}} {R $l $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]}
proc Vt {l x y1 y2 {w 0.3}} {R $l [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2}
proc L {name l x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $l
    port make
}

# one generated MOSFET of nf fingers w um wide each, centred on x y, in a guard ring of taps whose metal is on the
# bottom side (or the top, ring = top)
set ndev 0
proc dev {model w l nf x y {ring bot}} {
    global ndev
    set name d[incr ndev]
    set gv [expr {$ring eq "top" ? "viagt 100" : "viagb 100"}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 1 {*}$gv
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set hw [expr {($x2-$x1)/400.0}]
    set hh [expr {($y2-$y1)/400.0}]
    move to [f [expr {$x-$hw}]]um [f [expr {$y-$hh}]]um
    select clear
}
proc pitch {l} {expr {$l < 0.2 ? 0.44 : $l + 0.29}}
proc colx {xc l nf i} {expr {$xc + ($i - $nf/2.0)*[pitch $l]}}
proc ispmos {model} {string match pfet* $model}
# the generator's geometry (sky130A.tcl, as drawn here): finger pitch, gate pads (met1) centre above (+) and
# below (-) the device centre, the guard ring's metal centre
proc padoff {model w} {expr {[ispmos $model] ? $w/2.0+0.32 : $w/2.0+0.275}}
proc ringoff {model w} {expr {[ispmos $model] ? $w/2.0+0.83 : $w/2.0+0.785}}
proc padhw {l} {expr {max(($l-0.04)/2.0, 0.145)}}

# ---- lanes beside the OTA: index -> {left net, right net}; x = side * (X0 + index) ----
set X0 32.0
set LANES {{fp fn} {outp outn} {kp kn} {sp sn} {vdd vdd} {vss vss} {vbp vbp} {vcp vcp} {vcn vcn} {cmc cmc}
           {vbn vbn} {tail tail} {t_p t_n} {b_p b_n}}
proc lanex {net side} {
    global LANES X0
    set i 0
    foreach pr $LANES {
        if {[lindex $pr [expr {$side < 0 ? 0 : 1}]] eq $net} {return [expr {$side*($X0+$i)}]}
        incr i
    }
    error "no lane for $net"
}
proc sides {net} {
    if {[regexp {^(fp|outp|kp|sp|t_p|b_p)$} $net]} {return -1}
    if {[regexp {^(fn|outn|kn|sn|t_n|b_n)$} $net]} {return 1}
    return {-1 1}
}
# met2 track at y joining the x list (via1 each) to the net's lane(s) (via2)
proc track {net y xs} {
    foreach x $xs {V1 $x $y}
    set lo [tcl::mathfunc::min {*}$xs]; set hi [tcl::mathfunc::max {*}$xs]
    foreach s [sides $net] {
        set lx [lanex $net $s]
        H metal2 [expr {$s<0 ? $lx-0.2 : $lo}] [expr {$s<0 ? $hi : $lx+0.2}] $y 0.5
        V2 $lx $y
    }
}
# met1 strap at y from x1..x2 out to the net's lane(s): via1 + via2 at the lane
proc strap {net y x1 x2 {w 0.23}} {
    foreach s [sides $net] {
        set lx [lanex $net $s]
        H metal1 [expr {$s<0 ? $lx-0.2 : $x1}] [expr {$s<0 ? $x2 : $lx+0.2}] $y $w
        V1 $lx $y; V2 $lx $y
    }
}

load integ
snap internal
drc off

# =====================================================================================================
# OTA
# =====================================================================================================
set y -3.415
set PP 7.15   ;# PMOS row pitch (rings 0.32 apart, n-wells merged)
set NP 7.2    ;# NMOS row pitch
set OTATOP 0.0

# m3/m4: shared diffusion rows; sources (vdd) on even columns, drains on odd columns alternating p/n;
# rows alternate the first drain (p, p, n, n pairs of equal length) so the two centroids coincide
lassign $S(m34) mod w l nf
set half [expr {$M34ROWS/2}]
set base [expr {4*($nf/(4*$half))}]
set extra [expr {($nf - $base*$half)/4}]
set rows {}; set firsts {}
foreach first {0 1} {for {set r 0} {$r < $half} {incr r} {lappend rows [expr {$base + ($r < $extra ? 4 : 0)}]; lappend firsts $first}}
set r 0
foreach n $rows {
    dev $mod $FW $l $n 0 $y
    set first [lindex $firsts $r]   ;# 0: p first
    set sx {}; set px {}; set nx {}
    for {set i 0} {$i <= $n} {incr i} {
        set x [colx 0 $l $n $i]
        if {$i%2 == 0} {lappend sx $x} elseif {((($i-1)/2)+$first)%2 == 0} {lappend px $x} else {lappend nx $x}
    }
    # the two drain tracks change places with the first drain, so fp and fn see the same neighbours
    track vdd [expr {$y+1.6}] $sx
    track fp [expr {$first ? $y-1.6 : $y}] $px
    track fn [expr {$first ? $y : $y-1.6}] $nx
    set g [padoff $mod $FW]
    strap vbp [expr {$y+$g}] [colx 0 $l $n 0] [colx 0 $l $n $n]
    strap vdd [expr {$y-[ringoff $mod $FW]}] [colx 0 $l $n 0] [colx 0 $l $n $n]
    lappend M34Y $y
    set y [expr {$y-$PP}]
    incr r
}

# cascode quads: two rows of two segments, p n / n p (common centroid and mirror image of each other)
proc quad {key snet dnet gnet y0 pitchy} {
    global S FW
    lassign $S($key) mod w l nf
    set seg [expr {$nf/2}]
    set hw [expr {$seg/2.0*[pitch $l] + 0.655 + 0.15}]
    set y $y0
    foreach order {{p n} {n p}} {
        set xs [list [expr {-$hw}] $hw]
        foreach side $order xc $xs {
            dev $mod $FW $l $seg $xc $y
            set ss {}; set dd {}
            for {set i 0} {$i <= $seg} {incr i} {
                if {$i%2 == 0} {lappend ss [colx $xc $l $seg $i]} else {lappend dd [colx $xc $l $seg $i]}
            }
            # a segment on its own side runs its tracks outward above the centre line; one on the far side
            # crosses under its partner's ring on the other half of the tracks
            set home [expr {($side eq "p") == ($xc < 0)}]
            set t [expr {($home || $side eq "n") ? {1.6 0.55} : {-0.55 -1.6}}]
            track [lindex $snet [expr {$side eq "n"}]] [expr {$y+[lindex $t 0]}] $ss
            track [lindex $dnet [expr {$side eq "n"}]] [expr {$y+[lindex $t 1]}] $dd
        }
        set g [padoff $mod $FW]
        set xe [expr {$hw + $seg/2.0*[pitch $l]}]
        strap $gnet [expr {$y+$g}] [expr {-$xe}] $xe
        strap [expr {[ispmos $mod] ? "vdd" : "vss"}] [expr {$y-[ringoff $mod $FW]}] [expr {-$xe}] $xe
        set y [expr {$y-$pitchy}]
    }
    return $y
}
set y [quad m56 {fp fn} {outp outn} vcp $y $PP]
set PBOT [expr {$y + $PP - 3.415 - 0.18}]
set y [expr {$y + $PP - 3.415 - 0.18 - 1.5 - 3.37}]

# NMOS: m7/m8 quad, then the sinks, the input pair and the tail
set y [quad m78 {kp kn} {outp outn} vcn $y $NP]
# m9/m10: two shared-diffusion rows, sources (vss) on even columns, drains alternating p n / n p
lassign $S(m910) mod w l nf
foreach first {0 1} {
    dev $mod $FW $l $nf 0 $y
    set sx {}; set px {}; set nx {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [colx 0 $l $nf $i]
        if {$i%2 == 0} {lappend sx $x} elseif {((($i-1)/2)+$first)%2 == 0} {lappend px $x} else {lappend nx $x}
    }
    track vss [expr {$y+1.6}] $sx
    track kp $y $px
    track kn [expr {$y-1.6}] $nx
    strap cmc [expr {$y+[padoff $mod $FW]}] [colx 0 $l $nf 0] [colx 0 $l $nf $nf]
    strap vss [expr {$y-[ringoff $mod $FW]}] [colx 0 $l $nf 0] [colx 0 $l $nf $nf]
    set y [expr {$y-$NP}]
}
# m1/m2: one row of 2 nf fingers, drains on even columns alternating p n p n ... (ends single fingers), tail on odd;
# p fingers' gates (sp) contacted on top, n fingers' gates (sn) below
lassign $S(m12) mod w l nf
set n [expr {2*$nf}]
dev $mod $FW $l $n 0 $y
set sx {}; set px {}; set nx {}; set pg {}; set ng {}
for {set i 0} {$i <= $n} {incr i} {
    set x [colx 0 $l $n $i]
    if {$i%2} {lappend sx $x; continue}
    if {($i/2)%2 == 0} {lappend px $x; set lst pg} else {lappend nx $x; set lst ng}
    if {$i > 0} {lappend $lst [expr {$x - [pitch $l]/2}]}
    if {$i < $n} {lappend $lst [expr {$x + [pitch $l]/2}]}
}
track tail $y $sx
track fp [expr {$y+1.6}] $px
track fn [expr {$y-1.6}] $nx
set g [padoff $mod $FW]
foreach x $pg {V1 $x [expr {$y+$g}]}
foreach x $ng {V1 $x [expr {$y-$g}]}
H metal2 [expr {[lanex sp -1]-0.2}] [tcl::mathfunc::max {*}$pg] [expr {$y+$g}] 0.3
V2 [lanex sp -1] [expr {$y+$g}]
H metal2 [tcl::mathfunc::min {*}$ng] [expr {[lanex sn 1]+0.2}] [expr {$y-$g}] 0.3
V2 [lanex sn 1] [expr {$y-$g}]
strap vss [expr {$y-[ringoff $mod $FW]}] [colx 0 $l $n 0] [colx 0 $l $n $n]
set y [expr {$y-$NP}]
# m0
lassign $S(m0) mod w l nf
dev $mod $FW $l $nf 0 $y
set sx {}; set dx {}
for {set i 0} {$i <= $nf} {incr i} {
    if {$i%2 == 0} {lappend sx [colx 0 $l $nf $i]} else {lappend dx [colx 0 $l $nf $i]}
}
track vss [expr {$y+1.6}] $sx
track tail [expr {$y-1.6}] $dx
strap vbn [expr {$y+[padoff $mod $FW]}] [colx 0 $l $nf 0] [colx 0 $l $nf $nf]
strap vss [expr {$y-[ringoff $mod $FW]}] [colx 0 $l $nf 0] [colx 0 $l $nf $nf]
set OTABOT [expr {$y - 3.37 - 0.5}]

# lanes: met3 from the OTA's bottom to its top
set i 0
foreach pr $LANES {
    foreach s {-1 1} {
        set x [expr {$s*($X0+$i)}]
        Vt metal3 $x $OTABOT [expr {$OTATOP+0.6}] 0.5
    }
    incr i
}

# ---- MIM: a column of n units of side a centred on xc, the first (top) at yt, pitch a + 1.5 (bottom plates of
# different nets 1.2 um apart, a unit 1.34 um from another net's met3); one met3 bottom plate (0.14 um around the
# units), one met4 strip over the top-plate contacts
set CP [expr {$CU + 1.5}]
proc capcol {xc yt n {a 5.0}} {
    set h [expr {$a/2.0}]
    set p [expr {$a + 1.5}]
    set yb [expr {$yt - ($n-1)*$p}]
    R metal3 [expr {$xc-$h-0.14}] [expr {$yb-$h-0.14}] [expr {$xc+$h+0.14}] [expr {$yt+$h+0.14}]
    for {set k 0} {$k < $n} {incr k} {
        set yc [expr {$yt - $k*$p}]
        R mimcap [expr {$xc-$h}] [expr {$yc-$h}] [expr {$xc+$h}] [expr {$yc+$h}]
        R mimcapcontact [expr {$xc-$h+0.2}] [expr {$yc-$h+0.2}] [expr {$xc+$h-0.2}] [expr {$yc+$h-0.2}]
    }
    R metal4 [expr {$xc-$h+0.195}] [expr {$yb-$h+0.195}] [expr {$xc+$h-0.195}] [expr {$yt+$h-0.195}]
}
# a capacitor's plates out to lanes: the top plate by a met4 strap at yt, the bottom plate by a met3 tab, via3
# and a met4 strap at yb (s = -1 left, 1 right; xe = the plate's outer capm edge)
proc capout {xe s top yt bot yb} {
    set lt [lanex $top $s]
    H metal4 [expr {$xe - $s*0.5}] [expr {$lt + $s*0.2}] $yt 0.6
    V3 $lt $yt
    set lb [lanex $bot $s]
    R metal3 [expr {$xe}] [expr {$yb-0.35}] [expr {$xe + $s*1.1}] [expr {$yb+0.35}]
    V3 [expr {$xe + $s*0.8}] $yb
    H metal4 [expr {$xe + $s*0.6}] [expr {$lb + $s*0.2}] $yb 0.6
    V3 $lb $yb
}

# output load capacitors over m3/m4: one vss bottom plate under both, the top plates out to the output lanes
set ycl [expr {$OTATOP - 0.5 - $CL/2.0}]
set xo [expr {0.6 + $CL + 0.9}]
R metal3 [expr {-$xo}] [expr {$ycl - $CL/2.0 - 0.14}] $xo [expr {$ycl + $CL/2.0 + 0.14}]
foreach s {-1 1} net {outp outn} {
    set xc [expr {$s*(0.6 + $CL/2.0)}]
    set h [expr {$CL/2.0}]
    R mimcap [expr {$xc-$h}] [expr {$ycl-$h}] [expr {$xc+$h}] [expr {$ycl+$h}]
    R mimcapcontact [expr {$xc-$h+0.2}] [expr {$ycl-$h+0.2}] [expr {$xc+$h-0.2}] [expr {$ycl+$h-0.2}]
    R metal4 [expr {$xc-$h+0.195}] [expr {$ycl-$h+0.195}] [expr {$xc+$h-0.195}] [expr {$ycl+$h-0.195}]
    set xe [expr {$xc + $s*$h}]
    set lt [lanex $net $s]
    H metal4 [expr {$xe - $s*0.5}] [expr {$lt + $s*0.2}] $ycl 0.6
    V3 $lt $ycl
    foreach yr $M34Y {
        set yv [expr {$yr + 2.2}]
        V2 [expr {$s*($xo - 0.4)}] $yv
        H metal2 [expr {$s*($xo - 0.6)}] [expr {[lanex vss $s] + $s*0.2}] $yv 0.4
        V2 [lanex vss $s] $yv
    }
}

# CMFB capacitors beside the NMOS rows: sense 2 units (cmc / output), refresh 1 unit (b / t)
set ycf [expr {$PBOT - 1.5 - 3.6}]
foreach s {-1 1} o {outp outn} t {t_p t_n} b {b_p b_n} {
    set xc [expr {$s*16.5}]
    set xe [expr {$xc + $s*2.5}]
    capcol $xc $ycf 2
    capout $xe $s cmc [expr {$ycf + 1.2}] $o [expr {$ycf - 1.2}]
    set yr [expr {$ycf - 13.5}]
    capcol $xc $yr 1
    capout $xe $s $b [expr {$yr + 1.2}] $t [expr {$yr - 1.2}]
}

# =====================================================================================================
# switches: columns at x = s (1.625 + 3.25 k); nfet row above the pfet row; clock lines for the nfet gates above,
# for the pfet gates below; terminal a on the vertical at xc - 1.2 s, b at xc + 1.2 s
# =====================================================================================================
# capacitor buses, listed from the switches upward; above the array the same list runs from the ring outward, so
# that every net has the same sum of distances to the ring and mirror pairs are neighbours only once (lp ln)
set UPPER {sp outp rp lp ln rn outn sn}
set LOWER {cmc t_p t_n b_p b_n vbcm vcm xp xn}
set CLKA {s d se de rs p1 p2}
set CLKB {sb db seb deb rsb p1b p2b}
# p side: {a b en enb nfet pfet}; the n side is the mirror with p and n exchanged
set SW {
    {sp   outp rs  rsb  SWN SWP}
    {rp   sp   de  deb  SWN SWP}
    {rp   vcm  se  seb  SWN SWP}
    {lp   vcm  d   db   SWN SWP}
    {lp   xp   s   sb   SWN SWP}
    {outp t_p  p1  p1b  CFN CFP}
    {vcm  t_p  p2  p2b  CFN CFP}
    {b_p  cmc  p1  {}   CFB {}}
    {b_p  vbcm p2  {}   CFB {}}
}
proc pn {net s} {
    if {$s < 0} {return $net}
    return [string map {sp sn outp outn rp rn lp ln xp xn t_p t_n b_p b_n fp fn kp kn} $net]
}
set LB0 [expr {$OTATOP + 1.5}]
set CB0 [expr {$LB0 + [llength $LOWER] + 0.5}]
set yP  [expr {$CB0 + [llength $CLKB] - 1 + 1.0 + 6.1}]
set YPR [expr {$yP + 5.83}]
set YNR [expr {$YPR + 1.6}]
set yN  [expr {$YNR + 5.785}]
set CA0 [expr {$yN + 5.87 + 1.0}]
set UB0 [expr {$CA0 + [llength $CLKA] - 1 + 2.5}]
proc busy {net} {
    global UPPER LOWER CLKA CLKB LB0 CB0 CA0 UB0
    foreach {lst y0} [list $UPPER $UB0 $LOWER $LB0 $CLKA $CA0 $CLKB $CB0] {
        set i [lsearch -exact $lst $net]
        if {$i >= 0} {return [expr {$y0 + $i}]}
    }
    error "no bus for $net"
}
proc busx {net x} {lappend ::BUSX($net) $x}
set i 0
foreach s {-1 1} {
    set k 0
    foreach c $SW {
        lassign $c a b en enb nd pd
        set a [pn $a $s]; set b [pn $b $s]
        set xc [expr {$s*(1.625 + 3.25*$k)}]
        set xa [expr {$xc - 1.2*$s}]; set xb [expr {$xc + 1.2*$s}]
        set ya {}; set yb {}
        foreach d [list $nd $pd] row {n p} gate [list $en $enb] {
            if {$d eq ""} continue
            lassign [set ::$d] w l nf
            set fw [expr {$w/double($nf)}]
            set mod [expr {$row eq "n" ? "nfet_01v8_lvt" : "pfet_01v8_lvt"}]
            if {$row eq "n"} {set y [expr {$YNR + 0.785 + $fw/2}]} else {set y [expr {$YPR - 0.83 - $fw/2}]}
            dev $mod $fw $l $nf $xc $y [expr {$row eq "n" ? "bot" : "top"}]
            set t [expr {min(1.5, $fw/2 - 0.25)}]
            set ca {}; set cb {}
            for {set j 0} {$j <= $nf} {incr j} {
                set x [colx $xc $l $nf $j]
                if {$nf == 1} {
                    if {($x - $xc)*($xa - $xc) > 0} {lappend ca $x} else {lappend cb $x}
                } elseif {$j%2 == 0} {lappend ca $x} else {lappend cb $x}
            }
            foreach x $ca {V1 $x [expr {$y+$t}]}
            foreach x $cb {V1 $x [expr {$y-$t}]}
            H metal2 [tcl::mathfunc::min $xa {*}$ca] [tcl::mathfunc::max $xa {*}$ca] [expr {$y+$t}]
            H metal2 [tcl::mathfunc::min $xb {*}$cb] [tcl::mathfunc::max $xb {*}$cb] [expr {$y-$t}]
            lappend ya [expr {$y+$t}]; lappend yb [expr {$y-$t}]
            # gate: nfet from its top pads up to its clock line, pfet from its bottom pads down
            set g [padoff $mod $fw]
            set ph [padhw $l]
            set fx {}
            for {set j 0} {$j < $nf} {incr j} {lappend fx [expr {[colx $xc $l $nf $j] + [pitch $l]/2}]}
            set gy [expr {$row eq "n" ? $y + $g : $y - $g}]
            H metal1 [expr {[lindex $fx 0]-$ph}] [expr {[lindex $fx end]+$ph}] $gy 0.23
            # the unused gate pads on the other side widened to the minimum metal1 area
            set uy [expr {$row eq "n" ? $y - $g : $y + $g}]
            foreach x $fx {H metal1 [expr {$x-0.19}] [expr {$x+0.19}] $uy 0.23}
            set cy [busy $gate]
            Vt metal1 $xc $gy $cy 0.26
            V1 $xc $cy; V2 $xc $cy
            busx $gate $xc
        }
        foreach net [list $a $b] x [list $xa $xb] ys [list $ya $yb] {
            set by [busy $net]
            Vt metal2 $x [tcl::mathfunc::min $by {*}$ys] [tcl::mathfunc::max $by {*}$ys]
            V2 $x $by
            busx $net $x
        }
        incr k
    }
}
# ring straps: pfet rings to vdd, nfet rings to vss (lanes 4 and 5, met2 in this region)
foreach s {-1 1} {
    H metal1 [expr {$s < 0 ? [lanex vdd -1]-0.2 : 0}] [expr {$s < 0 ? 0 : [lanex vdd 1]+0.2}] $YPR 0.23
    V1 [lanex vdd $s] $YPR
    H metal1 [expr {$s < 0 ? [lanex vss -1]-0.2 : 0}] [expr {$s < 0 ? 0 : [lanex vss 1]+0.2}] $YNR 0.23
    V1 [lanex vss $s] $YNR
}
# one n-well over the pfet row
set np [expr {1.625 + 3.25*6 + 1.6}]
R nwell [expr {-$np}] [expr {$yP - 5 - 1.1}] $np [expr {$YPR + 0.265}]

# lanes above the OTA in met2: out, s and vss up to the array, vdd to the pfet ring, cmc t b to the lower buses
foreach s {-1 1} {
    foreach net {outp sp vss vdd cmc t_p b_p} {
        set n [pn $net $s]
        set x [lanex $n $s]
        V2 $x [expr {$OTATOP + 0.3}]
        switch $net {
            vdd {set top $YPR}
            vss {set top -1}
            outp - sp {set top -1}
            default {set top [busy $n]; busx $n $x; V2 $x $top}
        }
        if {$top > 0} {Vt metal2 $x [expr {$OTATOP + 0.1}] [expr {$top + 0.2}]}
        set LTOP($n) [expr {$OTATOP + 0.1}]
    }
}

# =====================================================================================================
# Ci/Cs array: 8 columns x 13 rows, pitch 6.5 um, segments leave through 4.3 um exit zones to the buses;
# ring of dummies (both plates vss) around it
# =====================================================================================================
set TYPES {A {sp outp} B {sn outn} S {rp lp} T {rn ln}}
set EZ 4.3
set YRB [expr {$UB0 + [llength $UPPER] - 1 + 0.25 + 1.2 + 0.14 + $CU/2.0}]
set Y12 [expr {$YRB + $CU + $EZ}]
proc Yr {r} {expr {$::Y12 + ($::ROWS - 1 - $r)*$::CP}}
set YRT [expr {[Yr 0] + $CU + $EZ}]
set TB0 [expr {$YRT + $CU/2.0 + 0.14 + 1.2 + 0.25}]
proc topy {net} {expr {$::TB0 + [lsearch -exact $::UPPER $net]}}

# a segment's exit (d = 1 up, -1 down) from its edge unit's capm edge ye: the bottom plate's met3 tab (outer side)
# and the top plate's met4 tab with a met3 island (inner side), each down to a met2 strap to its bus
proc exitcap {xc ye d top bot} {
    set s [expr {$xc < 0 ? -1 : 1}]
    set xb [expr {$xc + 1.75*$s}]; set xt [expr {$xc - 1.5*$s}]
    R metal3 [expr {$xc + 0.9*$s}] $ye [expr {$xc + 2.64*$s}] [expr {$ye + 2.9*$d}]
    V2 $xb [expr {$ye + 2.3*$d}]
    R metal4 [expr {$xc - 0.4*$s}] [expr {$ye - 0.3*$d}] [expr {$xc - 2.305*$s}] [expr {$ye + 2.9*$d}]
    R metal3 [expr {$xc - 0.4*$s}] [expr {$ye + 1.4*$d}] [expr {$xc - 2.64*$s}] [expr {$ye + 2.9*$d}]
    V3 $xt [expr {$ye + 2.5*$d}]
    V2 $xt [expr {$ye + 1.7*$d}]
    foreach net [list $bot $top] x [list $xb $xt] y0 [list [expr {$ye + 2.3*$d}] [expr {$ye + 1.7*$d}]] {
        set by [expr {$d > 0 ? [topy $net] : [busy $net]}]
        Vt metal2 $x $y0 [expr {$by - 0.2*$d}]
        V2 $x $by
        if {$d > 0} {lappend ::TOPX($net) $x} else {busx $net $x}
    }
}
set NC [expr {2*[llength $COLS]}]
for {set c 0} {$c < $NC} {incr c} {
    set xc [expr {($c - ($NC-1)/2.0)*$CP}]
    if {$c < $NC/2} {
        lassign [lindex $COLS $c] tt n bt
    } else {
        lassign [lindex $COLS [expr {$NC-1-$c}]] tt n bt
        set tt [string map {A B B A S T T S} $tt]; set bt [string map {A B B A S T T S} $bt]
    }
    capcol $xc [Yr 0] $n
    exitcap $xc [expr {[Yr 0] + 2.5}] 1 {*}[dict get $TYPES $tt]
    capcol $xc [Yr $n] [expr {$ROWS - $n}]
    exitcap $xc [expr {[Yr [expr {$ROWS-1}]] - 2.5}] -1 {*}[dict get $TYPES $bt]
}
# dummy ring: one met3 and one met4 frame, shorted by via3, tied to vss
set xr [expr {($NC+1)/2.0*$CP}]
foreach yr [list $YRB $YRT] {
    R metal3 [expr {-$xr-2.64}] [expr {$yr-2.64}] [expr {$xr+2.64}] [expr {$yr+2.64}]
    for {set c -1} {$c <= $NC} {incr c} {
        set xc [expr {($c - ($NC-1)/2.0)*$CP}]
        R mimcap [expr {$xc-2.5}] [expr {$yr-2.5}] [expr {$xc+2.5}] [expr {$yr+2.5}]
        R mimcapcontact [expr {$xc-2.3}] [expr {$yr-2.3}] [expr {$xc+2.3}] [expr {$yr+2.3}]
    }
    R metal4 [expr {-$xr-2.305}] [expr {$yr-2.305}] [expr {$xr+2.305}] [expr {$yr+2.305}]
}
foreach s {-1 1} {
    capcol [expr {$s*$xr}] [Yr 0] $ROWS
    R metal3 [expr {$s*($xr-2.64)}] $YRB [expr {$s*($xr+2.64)}] $YRT
    R metal4 [expr {$s*($xr-2.305)}] $YRB [expr {$s*($xr+2.305)}] $YRT
    set yv [expr {$YRB + 2.5 + $EZ/2}]
    foreach y [list $yv [expr {$YRT - 2.5 - $EZ/2}]] {V3 [expr {$s*$xr}] $y}
    set lx [lanex vss $s]
    H metal3 [expr {$s*($xr+2.5)}] [expr {$lx + 0.25*$s}] $yv 0.6
    V2 $lx $yv
    set ysh [expr {$TB0 + [llength $UPPER]}]
    Vt metal2 $lx [expr {$OTATOP + 0.1}] [expr {$ysh + 0.2}]
    V2 $lx [expr {$UB0 - 1.0}]; V2 $lx $ysh
}
# vss shields: under the buses below the array (apart from the clock lines) and over the buses above it, so that
# each bus has one vss neighbour (a shield or the ring) in each group
foreach y [list [expr {$UB0 - 1.0}] [expr {$TB0 + [llength $UPPER]}]] {
    H metal3 [expr {[lanex vss -1] - 0.25}] [expr {[lanex vss 1] + 0.25}] $y 0.5
}
# risers beside the array (met2): the upper buses to the top buses, and the OTA's out and s lanes up to both
foreach s {-1 1} {
    foreach net {sp outp rp lp} lane {sp outp fp kp} {
        set n [pn $net $s]
        set x [lanex [pn $lane $s] $s]
        set y0 [expr {$net in {sp outp} ? $OTATOP + 0.1 : [busy $n]}]
        Vt metal2 $x [expr {$y0 - 0.2}] [expr {[topy $n] + 0.2}]
        V2 $x [busy $n]; V2 $x [topy $n]
        busx $n $x; lappend TOPX($n) $x
    }
}
# bus lines (met3)
foreach net [array names BUSX] {
    set xs $BUSX($net)
    H metal3 [expr {[tcl::mathfunc::min {*}$xs]-0.25}] [expr {[tcl::mathfunc::max {*}$xs]+0.25}] [busy $net] 0.5
}
foreach net [array names TOPX] {
    set xs $TOPX($net)
    H metal3 [expr {[tcl::mathfunc::min {*}$xs]-0.25}] [expr {[tcl::mathfunc::max {*}$xs]+0.25}] [topy $net] 0.5
}

# =====================================================================================================
# ports: labels on metal in the top cell
# =====================================================================================================
foreach net {sp outp rp} {
    L $net metal3 [expr {[lanex [pn [lindex {sp outp fp} [lsearch {sp outp rp} $net]] -1] -1]}] [busy $net]
    set nn [pn $net 1]
    L $nn metal3 [expr {[lanex [pn [lindex {sp outp fp} [lsearch {sp outp rp} $net]] 1] 1]}] [busy $nn]
}
foreach net {xp xn vcm vbcm} {
    set xs $BUSX($net)
    L $net metal3 [expr {$net eq "xn" ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}] [busy $net]
}
foreach net [concat $CLKA $CLKB] {L $net metal3 [tcl::mathfunc::min {*}$BUSX($net)] [busy $net]}
foreach net {vbn vbp vcn vcp vdd vss} {L $net metal3 [lanex $net -1] [expr {$OTABOT + 1.0}]}

select top cell
file mkdir build/layout
gds write build/layout/integ.gds
puts "integ: [box width] x [box height] (internal units)"
quit -noprompt
