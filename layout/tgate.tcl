set out [lindex $argv end]
if {![string match *.gds $out]} { puts stderr "usage: ... tgate.tcl OUT.gds"; exit 1 }

# tgate_x.tcl and tgate_dummy.tcl set these and source this script
if {![info exists CELL]} {
    set CELL tgate
    # w per finger, l, fingers, the net of each source/drain strip from the left, and the
    # generator's via cover
    # metal2 covers the lower 40% of the a strips and the upper 40% of the b strips, which halves
    # the sidewall capacitance between neighbouring a and b strips (about 9 fF in metal2 alone)
    set NMOS {6 0.35 4 {a b a b a} {viasrc -40 viadrn +40}}
    set PMOS {5.5 0.13 8 {a b a b a b a b a} {viasrc -40 viadrn +40}}
    set PORTS {a b on onb vdd vss}
}

proc um {v} { return [format %.3fum [expr {round($v*200.0)/200.0}]] }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
set VIA_METALS {via1 {metal1 metal2} via2 {metal2 metal3}}
proc via {type x y} {
    foreach m [dict get $::VIA_METALS $type] {
        rect $m [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    }
    rect $type [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc tie {kind x0 y0 x1 y1} {
    rect $kind [expr {$x0-0.3}] [expr {$y0-0.3}] [expr {$x1+0.3}] [expr {$y1+0.3}]
    rect metal1 [expr {$x0-0.2}] [expr {$y0-0.2}] [expr {$x1+0.2}] [expr {$y1+0.2}]
    rect ${kind}c [expr {$x0-0.13}] [expr {$y0-0.13}] [expr {$x1+0.13}] [expr {$y1+0.13}]
}

# one kit device, its diffusion's lower-left corner at (x, 0); the generator puts the instance's
# corner at the box, 0.18 um under the nmos diffusion (poly) and 0.31 um round the pmos one (well)
proc device {type name spec x} {
    lassign $spec w l nf nets cover
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name \
        {*}[dict merge [sg13g2::sg13_lv_${type}_defaults] [list w $w l $l nf $nf botc 0] $cover]
    select clear
    select cell $name
    set mx [expr {$type eq "pmos" ? 0.31 : 0.0}]
    set my [expr {$type eq "pmos" ? 0.31 : 0.18}]
    move to [um [expr {$x-$mx}]] [um [expr {-$my}]]
    select clear
    set p [expr {$l + 0.38}]
    set strips {}
    set k 0
    foreach n $nets { lappend strips [list $n [expr {$x+0.15+$k*$p}]]; incr k }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} { lappend gates [expr {$x+0.15+($k+0.5)*$p}] }
    return [list $strips $gates [expr {$x + 0.3 + $nf*$p}]]
}

load $CELL -force

# nmos on the left, pmos 2 um to its right in a well of its own
lassign $NMOS wn
lassign $PMOS wp
set WMAX [expr {max($wn, $wp)}]
set WMIN [expr {min($wn, $wp)}]
lassign [device nmos mn $NMOS 0.0] SN GN XN
set XP [expr {$XN + 2.0}]
lassign [device pmos mp $PMOS $XP] SP GP XPE

# source/drain tracks in metal3 across both devices, a low and b high, with a via2 on each strip
set YA [expr {min(1.2, $WMIN/2.0)}]
set YB [expr {$WMIN - 1.2}]
set XL -1.2
set XR [expr {$XPE + 1.2}]
foreach strips [list $SN $SP] {
    set last {}
    foreach s $strips {
        lassign $s n x
        set y [expr {$n eq "a" ? $YA : $YB}]
        via via2 $x $y
        # neighbouring strips of one net are closer than two via pads allow: join them
        if {[lindex $last 0] eq $n} { rect metal2 [lindex $last 1] [expr {$y-0.19}] $x [expr {$y+0.19}] }
        set last $s
    }
}
rect metal3 [expr {$XL-0.2}] [expr {$YA-0.2}] [expr {$XPE-0.15}] [expr {$YA+0.2}]
set PIN(a) [list $XL $YA]
if {[lsearch $PORTS b] >= 0} {
    set xb [lindex [lsearch -index 0 -inline $SN b] 1]
    rect metal3 [expr {$xb-0.2}] [expr {$YB-0.2}] [expr {$XR+0.2}] [expr {$YB+0.2}]
    set PIN(b) [list $XR $YB]
}
foreach n {a b} {
    if {[info exists PIN($n)]} { via via2 {*}$PIN($n) }
}

# gates: a metal2 riser from each finger's contact to a metal2 bar, which runs out to its pin
# the pmos fingers are 0.51 um apart, too close for a via pad each, so the gates meet in metal2
# the generator's gate contacts, all on top, leave 0.08 um of metal1 between neighbours at
# l = 0.13 um: a metal1 bar over them closes the gaps
set YG [expr {$WMAX + 0.8}]
foreach gates [list $GN $GP] w [list $wn $wp] {
    foreach x $gates { rect metal2 [expr {$x-0.1}] [expr {$w+0.12}] [expr {$x+0.1}] $YG }
    rect metal1 [expr {[lindex $gates 0]-0.215}] [expr {$w+0.115}] [expr {[lindex $gates end]+0.215}] [expr {$w+0.325}]
}
rect metal2 [expr {$XL-0.2}] [expr {$YG-0.15}] [expr {[lindex $GN end]+0.1}] [expr {$YG+0.15}]
rect metal2 [expr {[lindex $GP 0]-0.1}] [expr {$YG-0.15}] [expr {$XR+0.2}] [expr {$YG+0.15}]
set PIN(on) [list $XL $YG]
set PIN(onb) [list $XR $YG]

# ties: an ntap strip under the pmos in its well, and a ptap ring round the whole gate
# the ring keeps every other well out, because the well's pin may be a signal node above
set YN -1.0
tie ntap [expr {$XP+0.3}] $YN [expr {$XPE-0.3}] $YN
rect nwell [expr {$XP-0.6}] [expr {$YN-0.7}] [expr {$XPE+0.6}] [expr {$wp+0.6}]
via via1 [expr {$XPE-0.5}] $YN
rect metal2 [expr {$XPE-0.7}] [expr {$YN-0.2}] [expr {$XR+0.2}] [expr {$YN+0.2}]
set PIN(vdd) [list $XR $YN]
set RL [expr {$XL - 1.2}]
set RR [expr {$XR + 1.2}]
set RB -2.6
set RT [expr {$YG + 1.2}]
tie ptap $RL $RB $RR $RB
tie ptap $RL $RT $RR $RT
tie ptap $RL $RB $RL $RT
tie ptap $RR $RB $RR $RT
via via1 $RL $RB
rect metal2 [expr {$RL-0.2}] [expr {$RB-0.2}] [expr {$XL+0.2}] [expr {$RB+0.2}]
set PIN(vss) [list $XL $RB]

# pins on metal2
set k 1
foreach n $PORTS {
    lassign $PIN($n) x y
    rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    box [um [expr {$x-0.2}]] [um [expr {$y-0.2}]] [um [expr {$x+0.2}]] [um [expr {$y+0.2}]]
    label $n c metal2
    port make $k
    incr k
}

select top cell
puts "$CELL: [box values] um"
gds write $out
quit -noprompt
