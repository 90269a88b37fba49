set out [lindex $argv end]
if {![string match *.gds $out]} { puts stderr "usage: magic ... ota_core.tcl OUT.gds"; exit 1 }

# drawing primitives
proc um {v} { return [format %.3fum [expr {round($v*200.0)/200.0}]] }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# magic cuts a via area into 0.19 um squares 0.22 um apart, so n cuts in a row need 0.41 n - 0.2 um
set VIA_METALS {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
proc span {n} { return [expr {$n == 1 ? 0.28 : 0.41*$n - 0.2}] }
proc via {type x y {nx 1} {ny 1}} {
    set hx [expr {[span $nx]/2.0}]
    set hy [expr {[span $ny]/2.0}]
    foreach m [dict get $::VIA_METALS $type] {
        rect $m [expr {$x-$hx-0.05}] [expr {$y-$hy-0.05}] [expr {$x+$hx+0.05}] [expr {$y+$hy+0.05}]
    }
    rect $type [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}
proc supply {n} { return [expr {$n eq "vdd" || $n eq "vss"}] }

# metal1 up to metal4
proc stack {x y {nx 3} {ny 2}} { foreach v {via1 via2 via3} { via $v $x $y $nx $ny } }

# devices: name -> {type drain gate source}, bulk on vss or vdd
set DEV {
    M0  {nmos tail vbn vss}         M1  {nmos fold1 inp tail}       M2  {nmos fold2 inn tail}
    M9  {pmos fold1 vbp vdd}        M10 {pmos fold2 vbp vdd}
    M3  {pmos mirror vbpc fold1}    M4  {pmos out gate4 fold2}
    M5  {nmos mirror vbnc casc5}    M6  {nmos out gate6 casc6}
    M7  {nmos casc5 mirror vss}     M8  {nmos casc6 mirror vss}
    NTAIL  {pmos bn_src vbp vdd}
    NIN1   {pmos bn_f1 casc5 bn_src}    NIN2   {pmos bn_f2 casc6 bn_src}
    NSINK1 {nmos bn_f1 vbnb vss}        NSINK2 {nmos bn_f2 vbnb vss}
    NCASC1 {nmos bn_load vbnc bn_f1}    NCASC2 {nmos gate6 vbnc bn_f2}
    NLOAD1 {pmos bn_load bn_load vdd}   NLOAD2 {pmos gate6 bn_load vdd}
    PTAIL  {nmos bp_src vbn vss}
    PIN1   {nmos bp_f1 fold1 bp_src}    PIN2   {nmos bp_f2 fold2 bp_src}
    PSRC1  {pmos bp_f1 vbp vdd}         PSRC2  {pmos bp_f2 vbp vdd}
    PCASC1 {pmos bp_mir vbpc bp_f1}     PCASC2 {pmos gate4 vbpc bp_f2}
    PMC1   {nmos bp_mir vbnc bp_low1}   PMC2   {nmos gate4 vbnc bp_low2}
    PMIR1  {nmos bp_low1 bp_mir vss}    PMIR2  {nmos bp_low2 bp_mir vss}
    MREF   {nmos iref iref vss}         MSINK  {nmos vbp iref vss}
    MDP    {pmos vbp vbp vdd}           MQS    {nmos vbpq iref vss}
    MQUIET {pmos vbpq vbpq vdd}         MSRCN  {pmos vbn vbpq vdd}
    MDN    {nmos vbn vbn vss}           MSRCC  {pmos vbnc vbpq vdd}
    MBNC   {nmos vbnc vbnc vss}         MSRCNB {pmos vbnb vbpq vdd}
    MBNB   {nmos vbnb vbnb vss}         MSINKC {nmos vbpc iref vss}
    MBPC   {pmos vbpc vbpc vdd}         MSRCM  {pmos vcmi vbpq vdd}
    MCM1   {nmos vcmi vcmi tailr}       MCM0   {nmos tailr vbn vss}
    DN     {nmos vss vss vss}           DP     {pmos vdd vdd vdd}
}

# fingers sharing strips, each turned to fit its left neighbour, the first source-first if it can
# a DUM finger at either end repeats the end strip and takes its net on the gate too, because LVS
# drops a device only when drain, gate and source are one net and that strip is a drain of the pair
proc chain {seq} {
    set lead 0
    while {[lindex $seq $lead] eq "DUM"} { incr lead }
    set trail 0
    while {[lindex $seq end-$trail] eq "DUM"} { incr trail }
    set active [lrange $seq $lead end-$trail]
    set found 0
    foreach first {1 0} {
        set strips {}
        set gates {}
        set ok 1
        foreach d $active {
            lassign [dict get $::DEV $d] type dr g s
            if {$strips eq ""} {
                set strips [expr {$first ? [list $s $dr] : [list $dr $s]}]
            } else {
                set left [lindex $strips end]
                if {$left eq $dr} { lappend strips $s } elseif {$left eq $s} { lappend strips $dr } else { set ok 0; break }
            }
            lappend gates $g
        }
        if {$ok} { set found 1; break }
    }
    if {!$found} { error "fingers $seq cannot share one diffusion" }
    for {set i 0} {$i < $lead} {incr i} {
        set strips [linsert $strips 0 [lindex $strips 0]]
        set gates [linsert $gates 0 [lindex $strips 0]]
    }
    for {set i 0} {$i < $trail} {incr i} {
        lappend strips [lindex $strips end]
        lappend gates [lindex $strips end]
    }
    return [list $type $strips $gates]
}

# one kit device with its diffusion's lower-left corner at (x, y), returning the next free x
# the instance's corner lies 0.18 um under an NMOS diffusion (0.37 um with its gate heads below, flip)
# and 0.31 um round a PMOS one
set SD {}
set GT {}
proc seg {name w l x y seq {flip 0}} {
    lassign [chain $seq] type strips gates
    set nf [llength $gates]
    set heads [expr {$flip ? [list topc 0 botc 1] : [list botc 0]}]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name \
        {*}[dict merge [sg13g2::sg13_lv_${type}_defaults] [list w $w l $l nf $nf] $heads]
    select clear
    select cell $name
    set mx [expr {$type eq "pmos" ? 0.31 : 0.0}]
    set my [expr {$type eq "pmos" ? 0.31 : ($flip ? 0.37 : 0.18)}]
    move to [um [expr {$x-$mx}]] [um [expr {$y-$my}]]
    select clear
    set p [expr {$l + 0.38}]
    set k 0
    foreach n $strips { lappend ::SD [list $n [expr {$x+0.15+$k*$p}] [expr {$y+$w/2.0}]]; incr k }
    set yg [expr {$flip ? $y - 0.12 : $y + $w + 0.12}]
    set k 0
    foreach n $gates { lappend ::GT [list $n [expr {$x+0.15+($k+0.5)*$p}] $yg]; incr k }
    return [expr {$x + 0.3 + $nf*$p}]
}

# rows hang from top, gate tracks over them and source/drain tracks under them, nearest first
set PITCH 0.8
set TRACKS {}
proc width {items} {
    set x 0.0
    foreach it $items {
        lassign $it name w l seq
        set x [expr {$x + 0.6 + [llength $seq]*($l + 0.38)}]
    }
    return [expr {$x - 0.3}]
}

# metal2 drops from pins to their tracks, two cuts along the drop on a supply
proc drops {pins tracks missing} {
    set xs {}
    foreach p $pins {
        lassign $p n x y0
        if {![dict exists $tracks $n]} { error "$missing for $n" }
        set y [dict get $tracks $n]
        rect metal2 [expr {$x-0.1}] [expr {min($y, $y0)}] [expr {$x+0.1}] [expr {max($y, $y0)}]
        via via2 $x $y 1 [expr {[supply $n] ? 2 : 1}]
        dict lappend xs $n $x
    }
    return $xs
}
proc track {n y xs side row} {
    set far [expr {$side eq "L" ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
    lappend ::TRACKS [list $n $y $far $side $row]
}
proc row {side top sdnets gnets items} {
    set wmax 0
    foreach it $items { set wmax [expr {max($wmax, [lindex $it 1])}] }
    set ytop [expr {$top - 0.4 - [llength $gnets]*$::PITCH}]
    set ybot [expr {$ytop - $wmax}]
    set x [expr {$side eq "L" ? $::XC - 1.5 - [width $items] : $::XRIGHT}]
    foreach it $items {
        lassign $it name w l seq
        set x [expr {[seg $name $w $l $x $ybot $seq] + 0.3}]
    }
    set i 0
    foreach n $sdnets { dict set ys $n [expr {$ybot - 0.6 - $i*$::PITCH}]; incr i }
    set i 0
    foreach n $gnets { dict set yg $n [expr {$ytop + 0.8 + $i*$::PITCH}]; incr i }
    set xs_sd [drops $::SD $ys "row at $top: no source/drain track"]
    set xs_g [drops $::GT $yg "row at $top: no gate track"]
    foreach {yt xl} [list $ys $xs_sd $yg $xs_g] {
        dict for {n y} $yt {
            if {![dict exists $xl $n]} { error "row at $top: track $n joins nothing" }
            track $n $y [dict get $xl $n] $side [lindex $items 0 0]
        }
    }
    set ::SD {}
    set ::GT {}
    return [expr {$ybot - 0.6 - ([llength $sdnets]-1)*$::PITCH - 0.2}]
}

# tie strips and rings
proc tie {kind x0 x1 y} {
    rect $kind $x0 [expr {$y-0.3}] $x1 [expr {$y+0.3}]
    rect metal1 [expr {$x0+0.05}] [expr {$y-0.2}] [expr {$x1-0.05}] [expr {$y+0.2}]
    rect ${kind}c [expr {$x0+0.12}] [expr {$y-0.13}] [expr {$x1-0.12}] [expr {$y+0.13}]
}
proc vtie {kind x y0 y1} {
    rect $kind [expr {$x-0.3}] $y0 [expr {$x+0.3}] $y1
    rect metal1 [expr {$x-0.2}] [expr {$y0+0.05}] [expr {$x+0.2}] [expr {$y1-0.05}]
    rect ${kind}c [expr {$x-0.13}] [expr {$y0+0.12}] [expr {$x+0.13}] [expr {$y1-0.12}]
}
proc ring {x0 y0 x1 y1} {
    foreach y [list $y0 $y1] { tie ptap [expr {$x0-0.3}] [expr {$x1+0.3}] $y }
    foreach x [list $x0 $x1] { vtie ptap $x [expr {$y0-0.3}] [expr {$y1+0.3}] }
}

# input pair, ABBA over BAAB over ABBA in a ptap ring, with a dummy at each end of each diffusion
# The source/drain tracks run over the diffusions on the strips' own metal2, so N3 and N4 abut.
# N4 has its gate heads below and shares the gate channel G2 with N5. The gate tracks, vss inp inn inp
# vss over N3 and vss inn inp inn vss in G2, give each input three tracks, two beside vss and one
# between tracks of the other input.
proc pair {top} {
    set w 4.0
    set l 0.25
    set seqs {n3in {DUM M1 M2 M2 M1 DUM} n4in {DUM M2 M1 M1 M2 DUM} n5in {DUM M1 M2 M2 M1 DUM}}
    set x0 [expr {$::XC - 2.5 - [width [list [list n3in $w $l [dict get $seqs n3in]]]]}]
    set x1 [expr {$x0 + [width [list [list n3in $w $l [dict get $seqs n3in]]]]}]
    set far [expr {$x0 + 0.15}]

    set g1 [expr {$top - 1.5 - 4*$::PITCH}]
    set n3 [expr {$g1 - 1.0 - $w}]
    set n4 [expr {$n3 - 0.7 - $w}]   ;# poly ends of N3 and N4 0.34 um apart
    set g2 [expr {$n4 - 1.0}]
    set n5 [expr {$g2 - 4*$::PITCH - 1.0 - $w}]
    set bottom [expr {$n5 - 1.1}]
    set p $::PITCH
    set gates [dict create \
        n3in [list inp [list [expr {$g1 + $p}] [expr {$g1 + 3*$p}]] inn [expr {$g1 + 2*$p}]] \
        n4in [list inn [expr {$g2 - $p}] inp [expr {$g2 - 2*$p}]] \
        n5in [list inp [expr {$g2 - 2*$p}] inn [expr {$g2 - 3*$p}]]]

    foreach name {n3in n4in n5in} y [list $n3 $n4 $n5] flip {0 1 0} {
        seg $name $w $l $x0 $y [dict get $seqs $name] $flip
        set tracks [dict get $gates $name]
        foreach pin $::GT {
            lassign $pin n x yg
            if {![dict exists $tracks $n]} {
                # dummy gate onto its outer strip
                set s [expr {$x < ($x0 + $x1)/2.0 ? -1 : 1}]
                set xs [expr {$x + $s*0.315}]
                set edge [expr {$flip ? $y : $y + $w}]
                set d [expr {$flip ? -1 : 1}]
                rect metal2 [expr {min($xs + $s*0.1, $x)}] [expr {min($edge + $d*0.075, $edge + $d*0.365)}] \
                    [expr {max($xs + $s*0.1, $x)}] [expr {max($edge + $d*0.075, $edge + $d*0.365)}]
                rect metal2 [expr {$xs - 0.1}] [expr {min($edge - $d*0.3, $edge + $d*0.365)}] \
                    [expr {$xs + 0.1}] [expr {max($edge - $d*0.3, $edge + $d*0.365)}]
                continue
            }
            set ys [dict get $tracks $n]
            set end [expr {$flip ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
            rect metal2 [expr {$x-0.1}] [expr {min($yg, $end)}] [expr {$x+0.1}] [expr {max($yg, $end)}]
            foreach yt $ys { via via2 $x $yt }
        }
        set ::GT {}
        dict for {n ys} $tracks {
            foreach yt $ys { track $n $yt [list $far] L $name }
        }
        set i 0
        foreach n {fold2 tail fold1} {
            set ys [expr {$y + 0.8 + $i*1.2}]
            foreach pin $::SD {
                lassign $pin pn x
                if {$pn eq $n} { via via2 $x $ys }
            }
            track $n $ys [list $far] L $name
            incr i
        }
        set ::SD {}
    }
    set ::PAIRVSS [list $g1 [expr {$g1 + 4*$p}] $g2 [expr {$g2 - 4*$p}]]
    set ::PAIRX $far

    ring [expr {$x0 - 1.1}] $bottom [expr {$x1 + 1.1}] [expr {$top - 0.3}]
    set ::PAIRRING [list [expr {$x1 + 1.1}] $bottom]
    return [expr {$bottom - 0.3}]
}

# the core
# the OTA's own rows and boostp's NMOS on the left of the channel, the bias generator, boostn and
# boostp's sources on the right, PMOS rows at the top

# P1: M9/M10 interleaved A BB AA .. AA B, 23 fingers each at the vbp mirror's 22/1 um
set m9m10 [list M9]
for {set i 0} {$i < 11} {incr i} { lappend m9m10 M10 M10 M9 M9 }
lappend m9m10 M10
# N2: M7/M8 the same way, 9 fingers each
set m7m8 [list M7]
for {set i 0} {$i < 4} {incr i} { lappend m7m8 M8 M8 M7 M7 }
lappend m7m8 M8

set LEFT [list \
  [list P {vdd fold1 fold2} {vbp vdd} [list \
      {p1dl 22 1 DP} [list m9m10 22 1 $m9m10] {p1dr 22 1 DP}]] \
  {P {fold1 mirror fold2 out bp_f1 bp_mir bp_f2 gate4 vdd vbpc} {vbpc gate4 vdd} {
      {p3dl 10 0.25 DP}
      {m3a 10 0.25 {M3 M3}} {m4a 10 0.25 {M4 M4}} {m4b 10 0.25 {M4 M4}} {m3b 10 0.25 {M3 M3}}
      {m3c 10 0.25 {M3 M3}} {m4c 10 0.25 {M4 M4}} {m4d 10 0.25 {M4 M4}} {m3d 10 0.25 {M3 M3}}
      {p3dm 10 0.25 DP}
      {pcasc1 6.65 0.25 {PCASC1 PCASC1 PCASC1 PCASC1 PCASC1}}
      {pcasc2 6.65 0.25 {PCASC2 PCASC2 PCASC2 PCASC2 PCASC2}}
      {mbpc 2.7 0.5 MBPC} {p3dr 6.65 0.25 DP}}} \
  {N {mirror casc5 out casc6 bp_f1 bp_src bp_f2 vss} {vbnc gate6 fold1 fold2 vbn vss} {
      {n1dl 11 0.5 DN}
      {m5a 11 0.5 M5} {m6a 11 0.5 M6} {m6b 11 0.5 M6} {m5b 11 0.5 M5} {m5c 11 0.5 M5}
      {m6c 11 0.5 M6} {m6d 11 0.5 M6} {m5d 11 0.5 M5} {m5e 11 0.5 M5} {m6e 11 0.5 M6}
      {n1dm 11 0.5 DN}
      {pin 4.5 0.25 {PIN1 PIN2 PIN2 PIN1}} {ptail 5.7 0.5 {PTAIL PTAIL}} {n1dr 5.7 0.5 DN}}} \
  {N {bp_low1 vss bp_low2 bp_mir gate4} {bp_mir vbnc vss} {
      {nbdl 6 0.5 DN} {pmir 6 0.5 {PMIR1 PMIR2 PMIR2 PMIR1}} {pmc1 9 0.5 {PMC1 PMC1}} {pmc2 9 0.5 {PMC2 PMC2}}
      {nbdr 9 0.5 DN}}} \
  [list N {casc5 vss casc6} {mirror vss} [list \
      {n2dl 12 1.2 DN} [list m7m8 12 1.2 $m7m8] {n2dr 12 1.2 DN}]] \
  PAIR \
]

set RIGHT {
  {P {vdd bp_f1 bp_f2 bn_src vbp vbpq vbn vbnc vcmi vbnb} {vbp vbpq vdd} {
      {p2dl 22 1 DP}
      {psrc 22 1 {PSRC1 PSRC2 PSRC2 PSRC1 PSRC1 PSRC2 PSRC2 PSRC1 PSRC1 PSRC2 PSRC2 PSRC1 PSRC1 PSRC2}}
      {pbias 22 1 {NTAIL NTAIL NTAIL NTAIL NTAIL NTAIL MDP MDP MDP MDP MQUIET MQUIET
                   MSRCN MSRCN MSRCN MSRCN MSRCC MSRCC MSRCC MSRCC MSRCC MSRCC MSRCC MSRCC
                   MSRCM MSRCM MSRCM MSRCM MSRCNB}}
      {p2dr 22 1 DP}}}
  {P {bn_src bn_f1 bn_f2 vdd bn_load gate6} {casc5 casc6 bn_load vdd} {
      {p4dl 8.5 0.25 DP} {nin 8.5 0.25 {NIN1 NIN2 NIN2 NIN1}} {p4dm 8.5 0.25 DP}
      {nload 5 0.5 {NLOAD1 NLOAD2}} {p4dr 5 0.5 DP}}}
  {N {vss bn_f1 bn_f2 bn_load gate6} {vbnb vbnc vss} {
      {nbnl 6 0.5 DN}
      {nsink 6 0.5 {NSINK1 NSINK2 NSINK2 NSINK1 NSINK1 NSINK2 NSINK2 NSINK1 NSINK1 NSINK2}}
      {ncasc1 10 0.5 {NCASC1 NCASC1}} {ncasc2 10 0.5 {NCASC2 NCASC2}} {nbnr 10 0.5 DN}}}
  {N {vss tail vbn vbnb tailr vbnc vcmi} {vbn vbnb vbnc vcmi vss} {
      {n6dl 8 0.5 DN} {m0 8 0.5 {M0 M0 M0 M0 M0}} {mdn 7.6 0.5 MDN}
      {mcm0 6 0.5 {MBNB MCM0 MCM0}} {mcm1 1 0.25 MCM1} {mbnc 3.5 1.2 {MBNC MBNC}} {n6dr 3.5 1.2 DN}}}
  {N {vss iref vbp vbpq vbpc} {iref vss} {
      {n7dl 8 2 DN} {mref 8 2 {MREF MSINKC}} {msink 7.25 2 {MQS MSINK MSINK}} {n7dr 7.25 2 DN}}}
}

# channel, one metal4 trunk a net
# inp and inn stand first, either side of tail between two vss shields, so that only the pair's own
# tracks cross them. gate4 stands between vbnc and vbpc, and vbp between boostp's folding nodes and
# fold1, to keep both off boostp's folding nodes. The supplies stand last so that no other track
# reaches the tie strips' stacks.
set NETS {shield inp tail inn shield vcmi tailr iref vbpq vbn vbnb vbnc gate4 vbpc bp_low1 bp_low2
          bp_mir bp_src bp_f1 bp_f2 vbp fold1 fold2 mirror casc5 casc6 bn_f1 bn_f2 bn_src bn_load gate6
          out vss vdd}
set WIDE 1.6   ;# vdd and vss trunks, each fed by up to six cuts a junction
set X0 3.0
set WL 0
foreach r $LEFT { if {$r ne "PAIR"} { set WL [expr {max($WL, [width [lindex $r 3]])}] } }
set WR 0
foreach r $RIGHT { set WR [expr {max($WR, [width [lindex $r 3]])}] }
set XC [expr {$X0 + $WL + 1.5}]
set x $XC
set last ""
set SHIELDS {}
foreach n $NETS {
    set wn [expr {[supply $n] ? $WIDE : 0.4}]
    if {$last ne ""} {
        set x [expr {$x + $wl/2.0 + $wn/2.0 + ([supply $n] || [supply $last] ? 0.8 : 0.4)}]
    }
    if {$n eq "shield"} { lappend SHIELDS $x } else { set XT($n) $x; set YS($n) {} }
    set wl $wn
    set last $n
}
set XE [expr {$XT(vdd) + $WIDE/2.0}]
set XJOG [expr {$XE + 0.7}]
set XRIGHT [expr {$XE + 2.2}]
set XR [expr {$XRIGHT + $WR + 1.5}]

load ota_core -force

# columns, ties and wells
# the ptap strip just under each well keeps the top of the first NMOS row near a tie (LU.b)
set YTOP -1.4
foreach side {L R} rows [list $LEFT $RIGHT] {
    if {$side eq "L"} {
        set t0 [expr {$X0 - 0.3}]; set t1 [expr {$XC - 1.0}]; set w0 [expr {$X0 - 0.8}]; set w1 [expr {$XC - 0.7}]
        set p0 0.7; set p1 [expr {$XC - 1.0}]
    } else {
        set t0 [expr {$XE + 0.9}]; set t1 [expr {$XR - 1.3}]; set w0 [expr {$XE + 0.4}]; set w1 [expr {$XR - 0.8}]
        set p0 [expr {$XE + 0.9}]; set p1 [expr {$XR + 0.8}]
    }
    set ptaps {}
    set ties [list [expr {$YTOP - 0.6}]]
    set top [expr {$YTOP - 1.6}]
    set wellbot {}
    foreach r $rows {
        if {$r eq "PAIR"} {
            set top [expr {[pair $top] - 1.8}]
            continue
        }
        lassign $r kind sd g items
        if {$kind eq "N" && $wellbot eq ""} {
            set wellbot [expr {[lindex $ties end] - 0.6}]
            lappend ptaps [expr {$wellbot - 1.0}]
            set top [expr {$wellbot - 1.9}]
        }
        set bot [row $side $top $sd $g $items]
        set y [expr {$bot - 0.9}]
        if {$kind eq "P"} { lappend ties $y } else { lappend ptaps $y }
        set top [expr {$bot - 1.8}]
    }
    foreach y $ptaps {
        tie ptap $p0 $p1 $y
        if {$side eq "L"} {
            rect metal1 [expr {$p1-0.5}] [expr {$y-0.2}] $XT(vss) [expr {$y+0.2}]
            stack $XT(vss) $y
            lappend YS(vss) $y
        }
    }
    rect nwell $w0 $wellbot $w1 $YTOP
    foreach y $ties {
        tie ntap $t0 $t1 $y
        if {$side eq "L"} { rect metal1 [expr {$t1-0.5}] [expr {$y-0.2}] $XT(vdd) [expr {$y+0.2}] } \
        else { rect metal1 $XT(vdd) [expr {$y-0.2}] [expr {$t0+0.5}] [expr {$y+0.2}] }
        stack $XT(vdd) $y
        lappend YS(vdd) $y
    }
    set BOT($side) [expr {$top + 1.0}]
}

# tracks into the channel
# a right-hand track climbs to metal5 beside the channel and crosses to its trunk, except vdd, whose
# trunk is the first it meets
foreach t $TRACKS {
    lassign $t n y far side row
    if {![info exists XT($n)]} { error "net $n has no trunk" }
    set x $XT($n)
    set cuts [expr {[supply $n] ? 3 : 1}]
    if {$side eq "L"} {
        rect metal3 [expr {$far-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        via via3 $x $y $cuts
    } elseif {$n eq "vdd"} {
        rect metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$far+0.2}] [expr {$y+0.2}]
        via via3 $x $y $cuts
    } else {
        set jog [expr {[supply $n] ? 2 : 1}]
        rect metal3 [expr {$XJOG-0.2}] [expr {$y-0.2}] [expr {$far+0.2}] [expr {$y+0.2}]
        via via3 $XJOG $y $jog
        via via4 $XJOG $y $jog
        rect metal5 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$XJOG+0.2}] [expr {$y+0.2}]
        via via4 $x $y $cuts
    }
    lappend YS($n) $y
}

# pair's vss tracks, shields and ring
set shield1 [lindex $SHIELDS end]
foreach y $PAIRVSS {
    rect metal3 [expr {$PAIRX-0.2}] [expr {$y-0.2}] [expr {$shield1+0.2}] [expr {$y+0.2}]
    foreach x $SHIELDS { via via3 $x $y 1 2 }
}
lassign $PAIRRING xring yring
rect metal1 [expr {$xring-0.2}] [expr {$yring-0.2}] $XT(vss) [expr {$yring+0.2}]
foreach x $SHIELDS {
    stack $x $yring 1 2
    rect metal4 [expr {$x-0.2}] [expr {$yring-0.2}] [expr {$x+0.2}] [expr {[tcl::mathfunc::max {*}$PAIRVSS]+0.2}]
}
stack $XT(vss) $yring
lappend YS(vss) $yring

# compensation capacitors over the left column
# boostp's is 0.6 pF (vdd to gate4) and boostn's 0.3 pF (gate6 to vss). The generator's metal5
# bottom plate lies 0.6 um round the mim.
# topvia1 cuts are 0.42 um squares 0.42 um apart, 0.1 um inside the via area and 0.42 um inside topmetal1
proc topvia {x y {n 1}} {
    set h [expr {$n == 1 ? 0.31 : 0.42*(2*$n - 1)/2.0 + 0.1}]
    set m [expr {max(1.0, $h + 0.45)}]
    rect metal6 [expr {$x-$m}] [expr {$y-1.0}] [expr {$x+$m}] [expr {$y+1.0}]
    rect metal5 [expr {$x-$h-0.1}] [expr {$y-0.5}] [expr {$x+$h+0.1}] [expr {$y+0.5}]
    rect via5 [expr {$x-$h}] [expr {$y-0.31}] [expr {$x+$h}] [expr {$y+0.31}]
}
set ycap [expr {$YTOP + 2.0}]
set SP 20.0
set SN 14.0
set xp [expr {$XC - 3.0 - $SP}]
foreach {name side x0} [list ccp $SP $xp ccn $SN [expr {$xp - 4.0 - $SN}]] {
    box [um $x0] [um $ycap] [um $x0] [um $ycap]
    magic::gencell sg13g2::cap_cmim $name {*}[dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
    set CX($name) [expr {$x0 + $side/2.0 + 0.6}]
    set CY($name) [expr {$ycap + $side/2.0 + 0.6}]
}
# boostp's plates
set yb [expr {$CY(ccp) - 5.0}]
rect metal5 [expr {$CX(ccp) + $SP/2.0}] [expr {$yb-0.5}] [expr {$XT(gate4)+0.5}] [expr {$yb+0.5}]
via via4 $XT(gate4) $yb
lappend YS(gate4) $yb
set yt [expr {$CY(ccp) + 5.0}]
rect metal6 [expr {$CX(ccp) + $SP/2.0 - 2.2}] [expr {$yt-1.0}] [expr {$XT(vdd)+1.0}] [expr {$yt+1.0}]
topvia $XT(vdd) $yt 2
via via4 $XT(vdd) $yt 3 2
lappend YS(vdd) $yt
# boostn's plates, over boostp's capacitor
set ys1 [expr {$ycap + $SP + 1.2 + 1.5}]
set ys2 [expr {$ys1 + 3.0}]
rect metal5 [expr {$CX(ccn)-3.5}] [expr {$CY(ccn)+$SN/2.0+0.6}] [expr {$CX(ccn)-2.5}] [expr {$ys1+0.5}]
rect metal5 [expr {$CX(ccn)-3.5}] [expr {$ys1-0.5}] [expr {$XT(vss)+0.6}] [expr {$ys1+0.5}]
via via4 $XT(vss) $ys1 3 2
lappend YS(vss) $ys1
rect metal6 [expr {$CX(ccn)+1.0}] [expr {$CY(ccn)+$SN/2.0-0.2}] [expr {$CX(ccn)+3.0}] [expr {$ys2+1.0}]
rect metal6 [expr {$CX(ccn)+1.0}] [expr {$ys2-1.0}] [expr {$XT(gate6)+1.0}] [expr {$ys2+1.0}]
topvia $XT(gate6) $ys2
via via4 $XT(gate6) $ys2
lappend YS(gate6) $ys2

# trunks, ring and ports
set PORTS {vdd vss inp inn out iref vcmi}
# inp and inn trunks over the same span
foreach n {inp inn} { set YS($n) [concat $YS(inp) $YS(inn)] }
foreach n [array names XT] {
    if {$YS($n) eq ""} { error "net $n reaches no row" }
    set y0 [tcl::mathfunc::min {*}$YS($n)]
    set y1 [tcl::mathfunc::max {*}$YS($n)]
    set h [expr {[supply $n] ? $WIDE/2.0 : 0.2}]
    # a port's trunk runs on past its last junction, because a label over a via moves to the via layer
    if {$n in $PORTS} { set y1 [expr {$y1 + 1.4}] }
    rect metal4 [expr {$XT($n)-$h}] [expr {$y0-0.2}] [expr {$XT($n)+$h}] [expr {$y1+0.2}]
    set YT($n) $y1
}
set YR [expr {$ys2 + 2.5}]
set YB [expr {min($BOT(L), $BOT(R)) - 1.0}]
ring 1.0 [expr {$YB-0.3}] [expr {$XR+0.5}] [expr {$YR+0.3}]
set k 1
foreach n $PORTS {
    box [um [expr {$XT($n)-0.2}]] [um [expr {$YT($n)-0.2}]] [um [expr {$XT($n)+0.2}]] [um [expr {$YT($n)+0.2}]]
    label $n c metal4
    port make $k
    incr k
}

select top cell
puts "ota_core: [box values] um"
gds write $out
quit -noprompt
