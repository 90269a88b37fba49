set out [lindex $argv end]
if {![string match *.gds $out]} { puts stderr "usage: ... caps.tcl OUT.gds"; exit 1 }

# drawing primitives
proc um {v} { return [format %.3fum [expr {round($v*200.0)/200.0}]] }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
set VIA_METALS {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
proc via {type x y} {
    foreach m [dict get $::VIA_METALS $type] {
        rect $m [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    }
    rect $type [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc topvia {x y} {
    rect metal6 [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
    rect metal5 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    rect via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
}

# unit cell and array pitch
# the generator's unit is 14.06 um of metal5 round the 12.86 um mim, with its topmetal1 plate
# 0.8 um inside the metal5 edge
set SIDE 12.86
set U [expr {$SIDE + 1.2}]
set GC 2.0
set GR 3.0
# the inner row gap carries the x spine, 2 um of topmetal1 with 1.8 um to every plate
set GX 4.0

# rows from the top: dummies, s f f s, f s s f, dummies (s is cs on a, f is cf on b)
set PLAN {
    {d d d d d d}
    {d a b b a d}
    {d b a a b d}
    {d d d d d d}
}
set COLS 6
set ROWS 4
for {set k 0} {$k < $COLS} {incr k} { set X($k) [expr {$k*($U + $GC)}] }
set Y(3) 0.0
set Y(2) [expr {$U + $GR}]
set Y(1) [expr {2*$U + $GR + $GX}]
set Y(0) [expr {3*$U + 2*$GR + $GX}]
set XMAX [expr {$X([expr {$COLS-1}]) + $U}]
set YMAX [expr {$Y(0) + $U}]

load caps -force

for {set r 0} {$r < $ROWS} {incr r} {
    for {set k 0} {$k < $COLS} {incr k} {
        set name c${r}${k}
        box [um $X($k)] [um $Y($r)] [um $X($k)] [um $Y($r)]
        magic::gencell sg13g2::cap_cmim $name {*}[dict merge [sg13g2::cap_cmim_defaults] [list w $SIDE l $SIDE]]
    }
}

# ptap ring, 2 um outside the array, under every dummy's tie
set RL [expr {-2.0}]
set RR [expr {$XMAX + 2.0}]
set RB [expr {-2.0}]
set RT [expr {$YMAX + 2.0}]
proc tie {x0 y0 x1 y1} {
    rect ptap [expr {$x0-0.3}] [expr {$y0-0.3}] [expr {$x1+0.3}] [expr {$y1+0.3}]
    rect metal1 [expr {$x0-0.2}] [expr {$y0-0.2}] [expr {$x1+0.2}] [expr {$y1+0.2}]
    rect ptapc [expr {$x0-0.13}] [expr {$y0-0.13}] [expr {$x1+0.13}] [expr {$y1+0.13}]
}
tie $RL $RB $RR $RB
tie $RL $RT $RR $RT
tie $RL $RB $RL $RT
tie $RR $RB $RR $RT

# dummies
# both plates of every dummy go to vss: the extracted device then has its terminals shorted, which
# LVS drops and the simulation sees as a capacitor with no voltage across it, while a floating top
# plate would be a device that the schematic lacks
proc dummy_tie {cx cy dir} {
    # dir: the outward unit vector {dx dy}; the tie sits on the ring, 2 um past the metal5 edge
    lassign $dir dx dy
    set h [expr {$::U/2.0}]
    set ex [expr {$cx + $dx*$h}]
    set ey [expr {$cy + $dy*$h}]
    set px [expr {$dy != 0 ? 1.0 : 0.0}]
    set py [expr {$dx != 0 ? 1.0 : 0.0}]
    set tx [expr {$ex + $dx*2.0}]
    set ty [expr {$ey + $dy*2.0}]
    set ax0 [expr {min($ex - $dx*0.1, $ex + $dx*2.6) - $px*2.5}]
    set ax1 [expr {max($ex - $dx*0.1, $ex + $dx*2.6) + $px*2.5}]
    set ay0 [expr {min($ey - $dy*0.1, $ey + $dy*2.6) - $py*2.5}]
    set ay1 [expr {max($ey - $dy*0.1, $ey + $dy*2.6) + $py*2.5}]
    rect metal5 $ax0 $ay0 $ax1 $ay1
    set vx [expr {$tx - $px*1.5}]
    set vy [expr {$ty - $py*1.5}]
    topvia $vx $vy
    set ix [expr {$dx != 0 ? $ex - $dx : $vx}]
    set iy [expr {$dy != 0 ? $ey - $dy : $vy}]
    rect metal6 [expr {min($ix, $vx) - $px}] [expr {min($iy, $vy) - $py}] \
        [expr {max($ix, $vx) + $px}] [expr {max($iy, $vy) + $py}]
    set qx [expr {$tx + $px*1.5}]
    set qy [expr {$ty + $py*1.5}]
    foreach v {via4 via3 via2 via1} { via $v $qx $qy }
}
for {set r 0} {$r < $ROWS} {incr r} {
    for {set k 0} {$k < $COLS} {incr k} {
        if {[lindex $PLAN $r $k] ne "d"} { continue }
        set cx [expr {$X($k) + $U/2.0}]
        set cy [expr {$Y($r) + $U/2.0}]
        if {$r == 0} { set dir {0 1} } elseif {$r == $ROWS-1} { set dir {0 -1} } elseif {$k == 0} { set dir {-1 0} } else { set dir {1 0} }
        dummy_tie $cx $cy $dir
    }
}

# x: a topmetal1 strap from every plate into the middle row gap, and one spine there
# both active rows meet the spine alike, mirrored about it, so each plate of cs and of cf sees
# the same x metal
set YS [expr {$Y(1) - $GX/2.0}]
set XPORT [expr {$RL - 2.0}]
set XEND [expr {$X(4) + $U/2.0 + 1.0}]
rect metal6 $XPORT [expr {$YS-1.0}] $XEND [expr {$YS+1.0}]
for {set k 1} {$k <= 4} {incr k} {
    set cx [expr {$X($k) + $U/2.0}]
    rect metal6 [expr {$cx-1.0}] $YS [expr {$cx+1.0}] [expr {$Y(1) + 0.9}]
    rect metal6 [expr {$cx-1.0}] [expr {$Y(2) + $U - 0.9}] [expr {$cx+1.0}] $YS
}

# a and b: every bottom plate leaves on the outer side of its row, away from the spine
# a metal5 tab takes each plate down to metal4 past the mim's 0.81 um via keep-out, and a metal4
# stub reaches its metal3 bus: a on the inner bus, b on the outer one
set XA [expr {$X(5) - $GC + 0.5}]
set XB [expr {$X(5) - $GC + 1.5}]
set YPORT [expr {$RB - 2.0}]
foreach r {1 2} dy {1 -1} {
    set edge [expr {$r == 1 ? $Y(1) + $U : $Y(2)}]
    set ytab [expr {$edge + $dy*0.5}]
    set ybus(a) [expr {$edge + $dy*1.4}]
    set ybus(b) [expr {$edge + $dy*2.4}]
    set xs(a) {}
    set xs(b) {}
    for {set k 1} {$k <= 4} {incr k} {
        set n [lindex $PLAN $r $k]
        set cx [expr {$X($k) + $U/2.0}]
        rect metal5 [expr {$cx-0.5}] [expr {min($edge - $dy*0.1, $edge + $dy*0.8)}] \
            [expr {$cx+0.5}] [expr {max($edge - $dy*0.1, $edge + $dy*0.8)}]
        via via4 $cx $ytab
        rect metal4 [expr {$cx-0.2}] [expr {min($ytab, $ybus($n))}] [expr {$cx+0.2}] [expr {max($ytab, $ybus($n))}]
        via via3 $cx $ybus($n)
        lappend xs($n) $cx
    }
    foreach n {a b} xv [list $XA $XB] {
        set x0 [tcl::mathfunc::min {*}$xs($n)]
        rect metal3 [expr {$x0-0.25}] [expr {$ybus($n)-0.25}] [expr {$xv+0.25}] [expr {$ybus($n)+0.25}]
        via via3 $xv $ybus($n)
        set YV($n,$r) $ybus($n)
    }
}
# a and b leave downwards through the gap between the last two columns
rect metal4 [expr {$XA-0.25}] $YPORT [expr {$XA+0.25}] [expr {$YV(a,1)+0.25}]
rect metal4 [expr {$XB-0.25}] $YPORT [expr {$XB+0.25}] [expr {$YV(b,1)+0.25}]

# ports
set k 1
foreach {n layer x0 y0 x1 y1} [list \
    x metal6 $XPORT [expr {$YS-1.0}] [expr {$XPORT+2.0}] [expr {$YS+1.0}] \
    a metal4 [expr {$XA-0.25}] $YPORT [expr {$XA+0.25}] [expr {$YPORT+0.5}] \
    b metal4 [expr {$XB-0.25}] $YPORT [expr {$XB+0.25}] [expr {$YPORT+0.5}] \
    vss metal1 [expr {$RL-0.2}] [expr {$RB-0.2}] [expr {$RL+0.2}] [expr {$RB+0.2}]] {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $n c $layer
    port make $k
    incr k
}

select top cell
puts "caps: [box values] um"
gds write $out
quit -noprompt
