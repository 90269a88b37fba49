# ota_core: the drawn core of the Trisca OTA (bias generator, folded cascode, boostn, boostp).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#         layout/ota_core.tcl build/layout/ota_core.gds
#
# Every device is drawn by the kit's own generator (magic::gencell, botc 0: gate contacts on top
# only). Devices stand in horizontal rows; within a row each finger's source/drain strip and gate
# are wired by this script to horizontal Metal3 tracks, the source/drain tracks under the row and
# the gate tracks over it. Each track runs right into one channel of vertical Metal4 trunks, one a
# net, where a via3 joins it to its net. All routes are placed here by hand; no router is used.
# Units are um on the kit's 5 nm grid. Nothing is saved as .mag: the GDS is the only output.

set out [lindex $argv end]
if {![string match *.gds $out]} { puts stderr "usage: ... ota_core.tcl OUT.gds"; exit 1 }

# ---- drawing primitives -------------------------------------------------------------------------
proc um {v} { return [format %.3fum [expr {round($v*200.0)/200.0}]] }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
# a via 0.28 um square centred at (x, y), on 0.38 um pads of both metals
set VIA_METALS {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
proc via {type x y} {
    foreach m [dict get $::VIA_METALS $type] {
        rect $m [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    }
    rect $type [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# Metal1 up to Metal4 at one point (a tie strip onto its supply trunk)
proc stack {x y} { foreach v {via1 via2 via3} { via $v $x $y } }

# ---- devices --------------------------------------------------------------------------------------
# The schematic's devices: name -> {type drain gate source}. Bulk is vss for NMOS, vdd for PMOS.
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
    MBNC2  {nmos vbnc vbnc vss}
    MBNB   {nmos vbnb vbnb vss}         MSINKC {nmos vbpc iref vss}
    MBPC   {pmos vbpc vbpc vdd}         MSRCM  {pmos vcmi vbpq vdd}
    MCM1   {nmos vcmi vcmi tailr}       MCM0   {nmos tailr vbn vss}
    DN     {nmos vss vss vss}           DP     {pmos vdd vdd vdd}
}

# The strips and gates of a run of fingers in one diffusion, one finger a name of DEV, left to
# right. Neighbouring fingers share a strip, so each finger is turned to fit its left neighbour;
# the first is turned source-first where it can be, so that the row's drains lie inside.
proc chain {seq} {
    foreach first {1 0} {
        set strips {}
        set gates {}
        set ok 1
        foreach d $seq {
            lassign [dict get $::DEV $d] type dr g s
            if {$strips eq ""} {
                set strips [expr {$first ? [list $s $dr] : [list $dr $s]}]
            } else {
                set left [lindex $strips end]
                if {$left eq $dr} { lappend strips $s } elseif {$left eq $s} { lappend strips $dr } else { set ok 0; break }
            }
            lappend gates $g
        }
        if {$ok} { return [list $type $strips $gates] }
    }
    error "fingers $seq cannot share one diffusion"
}

# One kit device of nf fingers, its diffusion's lower-left corner at (x, y). The generator puts
# the instance's lower-left corner at the box; the NMOS poly runs 0.18 um below the diffusion and
# the PMOS well 0.31 um around it. Strips are 0.38 um plus l apart. Returns the next free x.
set SD {}
set GT {}
proc seg {name w l x y seq} {
    lassign [chain $seq] type strips gates
    set nf [llength $gates]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name \
        {*}[dict merge [sg13g2::sg13_lv_${type}_defaults] [list w $w l $l nf $nf botc 0]]
    select clear
    select cell $name
    set mx [expr {$type eq "pmos" ? 0.31 : 0.0}]
    set my [expr {$type eq "pmos" ? 0.31 : 0.18}]
    move to [um [expr {$x-$mx}]] [um [expr {$y-$my}]]
    select clear
    set p [expr {$l + 0.38}]
    set k 0
    foreach n $strips { lappend ::SD [list $n [expr {$x+0.15+$k*$p}] [expr {$y+$w/2.0}]]; incr k }
    set k 0
    foreach n $gates { lappend ::GT [list $n [expr {$x+0.15+($k+0.5)*$p}] [expr {$y+$w+0.12}]]; incr k }
    return [expr {$x + 0.3 + $nf*$p}]
}

# A row of devices. items: {name w l fingers} left to right, 0.3 um apart, with the diffusions'
# bottoms level. The row's source/drain tracks (Metal3) lie under it (sdnets, nearest first), its
# gate tracks over its tallest device (gnets, nearest first), both on a 0.8 um pitch. A row of the
# left column ends 1.5 um left of the channel, one of the right column starts 1.5 um right of it,
# so that its tracks are short. The row hangs from the y top; returns the y under its last track.
# Each track goes into TRACKS as {net y far-end column row}, the row named by its first item.
set PITCH 0.8
set TRACKS {}
# Fingers under l = 0.25 um stand closer than the via pads of their gate risers allow (M1.b, M2.b),
# so such a device is drawn as one kit device a finger, and its dummies at l = 0.25 um.
proc apart {items} {
    set out {}
    foreach it $items {
        lassign $it name w l seq
        if {$l < 0.25 && [llength $seq] > 1} {
            set k 0
            foreach d $seq { lappend out [list ${name}_$k $w $l $d]; incr k }
        } else {
            lappend out $it
        }
    }
    return $out
}
proc width {items} {
    set items [apart $items]
    set x 0.0
    foreach it $items {
        lassign $it name w l seq
        set x [expr {$x + 0.6 + [llength $seq]*($l + 0.38)}]
    }
    return [expr {$x - 0.3}]
}
# Metal2 drops from pins {net x y} (strip centres or gate stubs) to their nets' tracks in the dict
# tracks (net -> y), each with a via2 onto the track; returns net -> the drops' x.
proc drops {pins tracks missing} {
    set xs {}
    foreach p $pins {
        lassign $p n x y0
        if {![dict exists $tracks $n]} { error "$missing for $n" }
        set y [dict get $tracks $n]
        rect metal2 [expr {$x-0.1}] [expr {min($y, $y0)}] [expr {$x+0.1}] [expr {max($y, $y0)}]
        via via2 $x $y
        dict lappend xs $n $x
    }
    return $xs
}
proc row {side top sdnets gnets items} {
    set items [apart $items]
    set wmax 0
    foreach it $items { set wmax [expr {max($wmax, [lindex $it 1])}] }
    set ytop [expr {$top - 0.4 - [llength $gnets]*$::PITCH}]
    set ybot [expr {$ytop - $wmax}]
    set x [expr {$side eq "L" ? $::XC - 1.5 - [width $items] : $::XE + 1.5}]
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
            set far [expr {$side eq "L" ? [tcl::mathfunc::min {*}[dict get $xl $n]] : [tcl::mathfunc::max {*}[dict get $xl $n]]}]
            lappend ::TRACKS [list $n $y $far $side [lindex $items 0 0]]
        }
    }
    set ::SD {}
    set ::GT {}
    return [expr {$ybot - 0.6 - ([llength $sdnets]-1)*$::PITCH - 0.2}]
}

# A substrate (ptap) or well (ntap) tie strip 0.6 um tall centred on y, with Metal1 over it.
proc tie {kind x0 x1 y} {
    rect $kind $x0 [expr {$y-0.3}] $x1 [expr {$y+0.3}]
    rect metal1 [expr {$x0+0.05}] [expr {$y-0.2}] [expr {$x1-0.05}] [expr {$y+0.2}]
    rect ${kind}c [expr {$x0+0.12}] [expr {$y-0.13}] [expr {$x1-0.12}] [expr {$y+0.13}]
}

# ---- the core -------------------------------------------------------------------------------------
# Two columns of rows round one channel of Metal4 trunks. Left: the OTA's own rows and boostp's
# NMOS; right: the bias generator, boostn and boostp's sources. PMOS rows stand at the top, in
# an NWell a column, NMOS rows under them.

# P1: M9/M10, 34 fingers each of 22 um at l = 1 um (the vbp mirror's finger), interleaved in one
# diffusion as A BB AA .. BB A so that both drains see the same gradient; dummies at both ends.
set m9m10 [list M9]
for {set i 0} {$i < 16} {incr i} { lappend m9m10 M10 M10 M9 M9 }
lappend m9m10 M10 M10 M9
# N2: the M7/M8 mirror (12 um, l = 0.15 um, 8 fingers each) interleaved the same way on vss strips.
set m7m8 [list M7]
for {set i 0} {$i < 3} {incr i} { lappend m7m8 M8 M8 M7 M7 }
lappend m7m8 M8 M8 M7

set LEFT [list \
  [list P {vdd fold1 fold2} {vbp vdd} [list \
      {p1dl 22 1 DP} [list m9m10 22 1 $m9m10] {p1dr 22 1 DP}]] \
  {P {fold1 mirror fold2 out bp_f1 bp_mir bp_f2 gate4 vdd vbpc} {vbpc gate4 vdd} {
      {p3dl 10 0.25 DP}
      {m3a 10 0.25 {M3 M3}} {m4a 10 0.25 {M4 M4 M4 M4 M4 M4}} {m4b 10 0.25 {M4 M4 M4 M4 M4 M4}}
      {m3b 10 0.25 {M3 M3}} {m3c 10 0.25 {M3 M3}} {m4c 10 0.25 {M4 M4 M4 M4 M4 M4}}
      {m4d 10 0.25 {M4 M4 M4 M4 M4 M4}} {m3d 10 0.25 {M3 M3}}
      {p3dm 10 0.25 DP}
      {pcasc1 6.65 0.25 {PCASC1 PCASC1 PCASC1 PCASC1 PCASC1}}
      {pcasc2 6.65 0.25 {PCASC2 PCASC2 PCASC2 PCASC2 PCASC2}}
      {mbpc 2.6 0.5 MBPC} {p3dr 6.65 0.25 DP}}} \
  {N {mirror casc5 out casc6 bp_f1 bp_src bp_f2 vss} {vbnc gate6 fold1 fold2 vbn vss} {
      {n1dl 11 0.5 DN}
      {m5a 11 0.3 M5} {m6a 11 0.2 {M6 M6}} {m6b 11 0.2 {M6 M6 M6}} {m5b 11 0.3 M5} {m5c 11 0.3 M5}
      {m6c 11 0.2 {M6 M6 M6}} {m6d 11 0.2 {M6 M6}} {m5d 11 0.3 M5} {m5e 11 0.3 M5} {m6e 11 0.2 {M6 M6}}
      {n1dm 11 0.5 DN}
      {pin 4.5 0.25 {PIN1 PIN2 PIN2 PIN1}} {ptail 5.7 0.5 {PTAIL PTAIL}} {n1dr 5.7 0.5 DN}}} \
  {N {bp_low1 vss bp_low2 bp_mir gate4} {bp_mir vbnc vss} {
      {nbdl 6 0.5 DN} {pmir 6 0.5 {PMIR1 PMIR2 PMIR2 PMIR1}} {pmc1 9 0.5 {PMC1 PMC1 PMC1 PMC1}} {pmc2 9 0.5 {PMC2 PMC2 PMC2 PMC2}}
      {nbdr 9 0.5 DN}}} \
  [list N {casc5 vss casc6} {mirror vss} [list \
      {n2dl 12 0.25 DN} [list m7m8 12 0.15 $m7m8] {n2dr 12 0.25 DN}]] \
]
# N3 to N5: the input pair M1/M2 (4 um fingers, l = 0.25 um, 6 each) in common centroid, ABBA over
# BAAB over ABBA, on shared tail strips, each row between dummies.
foreach r {n3 n4 n5} q {{M1 M2 M2 M1} {M2 M1 M1 M2} {M1 M2 M2 M1}} {
    lappend LEFT [list N {tail fold1 fold2 vss} {inp inn vss} [list \
        [list ${r}dl 4 0.25 DN] [list ${r}in 4 0.25 $q] [list ${r}dr 4 0.25 DN]]]
}

set RIGHT {
  {P {vdd bp_f1 bp_f2 bn_src vbp vbpq vbn vbnc vcmi vbnb} {vbp vbpq vdd} {
      {p2dl 22 1 DP}
      {psrc 22 1 {PSRC1 PSRC2 PSRC2 PSRC1 PSRC1 PSRC2 PSRC2 PSRC1 PSRC1 PSRC2 PSRC2 PSRC1 PSRC1 PSRC2
                  PSRC2 PSRC1 PSRC1 PSRC2 PSRC2 PSRC1 PSRC1 PSRC2}}
      {pbias 22 1 {NTAIL NTAIL NTAIL NTAIL NTAIL NTAIL NTAIL NTAIL NTAIL MDP MDP MDP MDP MDP MDP MQUIET MQUIET
                   MSRCN MSRCN MSRCN MSRCN MSRCC MSRCC MSRCC MSRCC MSRCC MSRCC MSRCC MSRCC
                   MSRCM MSRCM MSRCM MSRCM MSRCNB}}
      {p2dr 22 1 DP}}}
  {P {bn_src bn_f1 bn_f2 vdd bn_load gate6} {casc5 casc6 bn_load vdd} {
      {p4dl 8.5 0.25 DP} {nin 8.5 0.25 {NIN1 NIN2 NIN2 NIN1}} {p4dm 8.5 0.25 DP}
      {nload 5 0.5 {NLOAD1 NLOAD2}} {p4dr 5 0.5 DP}}}
  {N {vss bn_f1 bn_f2 bn_load gate6} {vbnb vbnc vss} {
      {nbnl 6 0.5 DN}
      {nsink 6 0.5 {NSINK1 NSINK2 NSINK2 NSINK1 NSINK1 NSINK2 NSINK2 NSINK1 NSINK1 NSINK2}}
      {ncasc1 10 0.5 NCASC1} {ncasc2 10 0.5 NCASC2} {nbnr 10 0.5 DN}}}
  {N {vss tail vbn vbnb tailr vbnc vcmi} {vbn vbnb vbnc vcmi vss} {
      {n6dl 8 0.5 DN} {m0 8 0.5 {M0 M0 M0 M0 M0}} {mdn 7.6 0.5 MDN}
      {mcm0 6 0.5 {MBNB MCM0 MCM0}} {mcm1 1 0.25 MCM1} {mbnc 4.2 1.2 MBNC} {mbnc2 1.5 0.2 MBNC2}
      {n6dr 1.5 0.25 DN}}}
  {N {vss iref vbp vbpq vbpc} {iref vss} {
      {n7dl 8 2 DN} {mref 8 2 {MREF MSINKC}} {msink 7.25 2 {MQS MSINK MSINK}} {n7dr 7.25 2 DN}}}
}

# The channel: one Metal4 trunk a net, 0.8 um apart. The inputs stand between the tail and the
# boosters' outputs, away from out; the supplies stand last, so that no other track reaches the
# via stacks of the tie strips.
set NETS {vcmi tailr iref vbpq vbp vbn vbnb vbnc vbpc bp_low1 bp_low2 bp_mir bp_src bp_f1 bp_f2
          gate4 inp tail inn fold1 fold2 mirror casc5 casc6 bn_f1 bn_f2 bn_src bn_load gate6 out
          vss vdd}
set X0 3.0
set WL 0
foreach r $LEFT { set WL [expr {max($WL, [width [lindex $r 3]])}] }
set WR 0
foreach r $RIGHT { set WR [expr {max($WR, [width [lindex $r 3]])}] }
set XC [expr {$X0 + $WL + 1.5}]
set i 0
foreach n $NETS { set XT($n) [expr {$XC + $i*$PITCH}]; set YS($n) {}; incr i }
set XE [expr {$XC + ($i-1)*$PITCH}]
set XR [expr {$XE + 1.5 + $WR + 1.5}]   ;# inner edge of the tie ring on the right

load ota_core -force

# Each column from the top: an ntap strip over the first PMOS row, then each row with a tie strip
# under it (ntap on vdd in the well, ptap on vss outside it), so that no diffusion lies farther
# than about 12 um from a tie (LU.a and LU.b ask 20 um). A column's NWell covers its PMOS rows.
# Left ntap and ptap strips reach their trunks in Metal1 under the channel, right ntap strips
# too; right ptap strips join the ring.
set YTOP -1.4
foreach side {L R} rows [list $LEFT $RIGHT] {
    if {$side eq "L"} {
        set t0 [expr {$X0 - 0.3}]; set t1 [expr {$XC - 1.0}]; set w0 [expr {$X0 - 0.8}]; set w1 [expr {$XC - 0.7}]
        set p0 0.7; set p1 [expr {$XC - 1.0}]
    } else {
        set t0 [expr {$XE + 1.2}]; set t1 [expr {$XR - 1.3}]; set w0 [expr {$XE + 0.7}]; set w1 [expr {$XR - 0.8}]
        set p0 [expr {$XE + 1.2}]; set p1 [expr {$XR + 0.8}]
    }
    set ties [list [expr {$YTOP - 0.6}]]
    set top [expr {$YTOP - 1.6}]
    set wellbot {}
    foreach r $rows {
        lassign $r kind sd g items
        if {$kind eq "N" && $wellbot eq ""} {
            set wellbot [expr {[lindex $ties end] - 0.6}]
            set top [expr {$top - 1.4}]
        }
        set bot [row $side $top $sd $g $items]
        set y [expr {$bot - 0.9}]
        if {$kind eq "P"} { lappend ties $y } else {
            tie ptap $p0 $p1 $y
            if {$side eq "L"} {
                rect metal1 [expr {$p1-0.5}] [expr {$y-0.2}] $XT(vss) [expr {$y+0.2}]
                stack $XT(vss) $y
                lappend YS(vss) $y
            }
        }
        set top [expr {$bot - 1.8}]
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

# Tracks into the channel: a left track runs on in Metal3 to its trunk; a right one climbs to
# Metal5 at the channel's right edge and crosses over the trunks to its own.
foreach t $TRACKS {
    lassign $t n y far side row
    if {![info exists XT($n)]} { error "net $n has no trunk" }
    set x $XT($n)
    if {$side eq "L"} {
        rect metal3 [expr {$far-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
        via via3 $x $y
    } else {
        set xe [expr {$XE + 0.8}]
        rect metal3 [expr {$xe-0.2}] [expr {$y-0.2}] [expr {$far+0.2}] [expr {$y+0.2}]
        via via3 $xe $y
        via via4 $xe $y
        rect metal5 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$xe+0.2}] [expr {$y+0.2}]
        via via4 $x $y
    }
    lappend YS($n) $y
}

# ---- compensation capacitors -------------------------------------------------------------------
# Over no device, above the left column: boostp's (vdd to gate4, 0.6 pF, 20 um square) beside the
# channel, boostn's (gate6 to vss, 0.3 pF, 14 um square) left of it. The generator's instance has
# its Metal5 bottom plate 0.6 um round the MIM and the top plate (TopMetal1) inside it; its
# lower-left corner lies at the box. Top plates leave on 2 um TopMetal1 straps, bottom plates on
# 1 um Metal5 straps, each down to its trunk through a via4 (and a TopVia1 first).
proc topvia {x y} {
    rect metal6 [expr {$x-1.0}] [expr {$y-1.0}] [expr {$x+1.0}] [expr {$y+1.0}]
    rect metal5 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    rect via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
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
# boostp: bottom plate (gate4) straight right in Metal5, top plate (vdd) in TopMetal1
set yb [expr {$CY(ccp) - 5.0}]
rect metal5 [expr {$CX(ccp) + $SP/2.0}] [expr {$yb-0.5}] [expr {$XT(gate4)+0.5}] [expr {$yb+0.5}]
via via4 $XT(gate4) $yb
lappend YS(gate4) $yb
set yt [expr {$CY(ccp) + 5.0}]
rect metal6 [expr {$CX(ccp) + $SP/2.0 - 2.2}] [expr {$yt-1.0}] [expr {$XT(vdd)+1.0}] [expr {$yt+1.0}]
topvia $XT(vdd) $yt
via via4 $XT(vdd) $yt
lappend YS(vdd) $yt
# boostn: both straps rise over boostp's capacitor, then run right
set ys1 [expr {$ycap + $SP + 1.2 + 1.5}]
set ys2 [expr {$ys1 + 3.0}]
rect metal5 [expr {$CX(ccn)-3.5}] [expr {$CY(ccn)+$SN/2.0+0.6}] [expr {$CX(ccn)-2.5}] [expr {$ys1+0.5}]
rect metal5 [expr {$CX(ccn)-3.5}] [expr {$ys1-0.5}] [expr {$XT(vss)+0.5}] [expr {$ys1+0.5}]
via via4 $XT(vss) $ys1
lappend YS(vss) $ys1
rect metal6 [expr {$CX(ccn)+1.0}] [expr {$CY(ccn)+$SN/2.0-0.2}] [expr {$CX(ccn)+3.0}] [expr {$ys2+1.0}]
rect metal6 [expr {$CX(ccn)+1.0}] [expr {$ys2-1.0}] [expr {$XT(gate6)+1.0}] [expr {$ys2+1.0}]
topvia $XT(gate6) $ys2
via via4 $XT(gate6) $ys2
lappend YS(gate6) $ys2

# ---- trunks, ring and ports ------------------------------------------------------------------------
foreach n $NETS {
    if {$YS($n) eq ""} { error "net $n reaches no row" }
    set y0 [tcl::mathfunc::min {*}$YS($n)]
    set y1 [tcl::mathfunc::max {*}$YS($n)]
    rect metal4 [expr {$XT($n)-0.2}] [expr {$y0-0.2}] [expr {$XT($n)+0.2}] [expr {$y1+0.2}]
    set YT($n) $y1
}
set YR [expr {$ys2 + 2.5}]
set YB [expr {min($BOT(L), $BOT(R)) - 1.0}]
tie ptap 0.7 [expr {$XR+0.8}] [expr {$YB-0.3}]
tie ptap 0.7 [expr {$XR+0.8}] [expr {$YR+0.3}]
foreach x [list 1.0 [expr {$XR+0.5}]] {
    rect ptap [expr {$x-0.3}] [expr {$YB-0.6}] [expr {$x+0.3}] [expr {$YR+0.6}]
    rect metal1 [expr {$x-0.2}] [expr {$YB-0.5}] [expr {$x+0.2}] [expr {$YR+0.5}]
    rect ptapc [expr {$x-0.13}] [expr {$YB-0.43}] [expr {$x+0.13}] [expr {$YR+0.43}]
}
set k 1
foreach n {vdd vss inp inn out iref vcmi} {
    box [um [expr {$XT($n)-0.2}]] [um [expr {$YT($n)-0.2}]] [um [expr {$XT($n)+0.2}]] [um [expr {$YT($n)+0.2}]]
    label $n c metal4
    port make $k
    incr k
}

select top cell
puts "ota_core: [box values] um"
gds write $out
quit -noprompt
