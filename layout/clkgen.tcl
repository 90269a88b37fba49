set out [lindex $argv end]
if {![string match *.gds $out]} { puts stderr "usage: ... clkgen.tcl OUT.gds"; exit 1 }

# drawing primitives, um on the kit's 5 nm grid
proc um {v} { return [format %.3fum [expr {round($v*200.0)/200.0}]] }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
set VIA_METALS {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}}
proc via {type x y} {
    foreach m [dict get $::VIA_METALS $type] {
        rect $m [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    }
    rect $type [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc stack {x y} { foreach v {via1 via2 via3} { via $v $x $y } }

# the schematic's devices: type, drain, gate, source, total w, l (bulk on the rail)
set DEV {
    M2  {pmos clk_n clk vdd 1 0.13}                     M1  {nmos clk_n clk vss 0.5 0.13}
    M4  {pmos clk_buffer clk_n vdd 1 0.13}              M3  {nmos clk_buffer clk_n vss 0.5 0.13}
    M8  {pmos sample_stack1 clk_n vdd 2 0.13}
    M9  {pmos sample_stack2 p2 sample_stack1 2 0.13}
    M10 {pmos sample_gate p2b_sense sample_stack2 2 0.13}
    M5  {nmos sample_gate clk_n vss 0.5 0.13}
    M6  {nmos sample_gate p2 vss 0.5 0.13}
    M7  {nmos sample_gate p2b_sense vss 0.5 0.13}
    M12 {pmos sample_delay1 sample_gate vdd 0.6 1.8}    M11 {nmos sample_delay1 sample_gate vss 0.3 1.8}
    M14 {pmos sample_delay2 sample_delay1 vdd 1 0.13}   M13 {nmos sample_delay2 sample_delay1 vss 0.5 0.13}
    M16 {pmos sample_delay3 sample_delay2 vdd 0.6 1.8}  M15 {nmos sample_delay3 sample_delay2 vss 0.3 1.8}
    M18 {pmos sample_ready sample_delay3 vdd 2 0.13}    M17 {nmos sample_ready sample_delay3 vss 1 0.13}
    M22 {pmos sample_ready_n sample_ready vdd 2 0.13}   M21 {nmos sample_ready_n sample_ready vss 1 0.13}
    M24 {pmos p1e sample_ready_n vdd 6 0.13}            M23 {nmos p1e sample_ready_n vss 3 0.13}
    M26 {pmos early_n p1e vdd 0.6 1.2}                  M25 {nmos early_n p1e vss 0.3 1.2}
    M28 {pmos early_delay early_n vdd 1 0.13}           M27 {nmos early_delay early_n vss 0.5 0.13}
    M20 {pmos p1eb sample_ready vdd 6 0.13}             M19 {nmos p1eb sample_ready vss 3 0.13}
    M30 {pmos early_bar_n p1eb vdd 0.6 1.2}             M29 {nmos early_bar_n p1eb vss 0.3 1.2}
    M32 {pmos early_bar_delay early_bar_n vdd 1 0.13}   M31 {nmos early_bar_delay early_bar_n vss 0.5 0.13}
    M35 {pmos p1_stack early_delay vdd 1.5 0.13}
    M36 {pmos p1_drive early_bar_n p1_stack 1.5 0.13}
    M33 {nmos p1_drive early_delay vss 0.5 0.13}
    M34 {nmos p1_drive early_bar_n vss 0.5 0.13}
    M42 {pmos p1b_drive early_bar_delay vdd 1 0.13}
    M41 {pmos p1b_drive early_n vdd 1 0.13}
    M40 {nmos p1b_drive early_bar_delay p1b_stack 1 0.13}
    M39 {nmos p1b_stack early_n vss 1 0.13}
    M38 {pmos p1 p1_drive vdd 6 0.13}                   M37 {nmos p1 p1_drive vss 3 0.13}
    M44 {pmos p1b p1b_drive vdd 6 0.13}                 M43 {nmos p1b p1b_drive vss 3 0.13}
    M46 {pmos p1b_sense p1b vdd 1 0.13}                 M45 {nmos p1b_sense p1b vss 0.5 0.13}
    M50 {pmos hold_stack1 clk_buffer vdd 2 0.13}
    M51 {pmos hold_stack2 p1 hold_stack1 2 0.13}
    M52 {pmos hold_gate p1b_sense hold_stack2 2 0.13}
    M47 {nmos hold_gate clk_buffer vss 0.5 0.13}
    M48 {nmos hold_gate p1 vss 0.5 0.13}
    M49 {nmos hold_gate p1b_sense vss 0.5 0.13}
    M54 {pmos hold_delay1 hold_gate vdd 0.6 1.8}        M53 {nmos hold_delay1 hold_gate vss 0.3 1.8}
    M56 {pmos hold_delay2 hold_delay1 vdd 1 0.13}       M55 {nmos hold_delay2 hold_delay1 vss 0.5 0.13}
    M58 {pmos hold_delay3 hold_delay2 vdd 0.6 1.8}      M57 {nmos hold_delay3 hold_delay2 vss 0.3 1.8}
    M60 {pmos hold_ready hold_delay3 vdd 2 0.13}        M59 {nmos hold_ready hold_delay3 vss 1 0.13}
    M64 {pmos hold_ready_n hold_ready vdd 2 0.13}       M63 {nmos hold_ready_n hold_ready vss 1 0.13}
    M66 {pmos p2 hold_ready_n vdd 6 0.13}               M65 {nmos p2 hold_ready_n vss 3 0.13}
    M62 {pmos p2b hold_ready vdd 6 0.13}                M61 {nmos p2b hold_ready vss 3 0.13}
    M68 {pmos p2b_sense p2b vdd 1 0.13}                 M67 {nmos p2b_sense p2b vss 0.5 0.13}
}

# one pmos row over one nmos row in the order of the schematic, each output driver beside the
# gates that feed it; an item is one kit device, and only the long-channel ones could share a
# diffusion, because the generator's gate contacts at l = 0.13 um are closer than M1.b allows
set BANDS {
    {
        {{m2 M2} {m4 M4} {m8 M8} {m9 M9} {m10 M10}
         {m12 M12} {m14 M14} {m16 M16} {m18 M18} {m22 M22} {m24 M24} {m20 M20}
         {m26 M26} {m28 M28} {m30 M30} {m32 M32} {m35 M35} {m36 M36} {m42 M42} {m41 M41}
         {m38 M38} {m44 M44} {m46 M46}
         {m50 M50} {m51 M51} {m52 M52} {m54 M54} {m56 M56} {m58 M58} {m60 M60} {m64 M64}
         {m66 M66} {m62 M62} {m68 M68}}
        {{m1 M1} {m3 M3} {m5 M5} {m6 M6} {m7 M7}
         {m11 M11} {m13 M13} {m15 M15} {m17 M17} {m21 M21} {m23 M23} {m19 M19}
         {m25 M25} {m27 M27} {m29 M29} {m31 M31} {m33 M33} {m34 M34} {m40 M40} {m39 M39}
         {m37 M37} {m43 M43} {m45 M45}
         {m47 M47} {m48 M48} {m49 M49} {m53 M53} {m55 M55} {m57 M57} {m59 M59} {m63 M63}
         {m65 M65} {m61 M61} {m67 M67}}
    }
}
set PORTS {vdd vss clk p1 p1b p1e p1eb p2 p2b}

# nets that stay inside one diffusion (the stacks) get no track
set GATES {}
dict for {d v} $DEV { dict lappend GATES [lindex $v 2] $d }
proc inner {net} {
    if {[dict exists $::GATES $net] || $net in $::PORTS} { return 0 }
    set owners {}
    dict for {d v} $::DEV {
        lassign $v type dr g s
        if {$dr eq $net || $s eq $net} { lappend owners $::OWNER($d) }
    }
    return [expr {[llength [lsort -unique $owners]] == 1}]
}

# strips and gates of a run of fingers, each turned to share its left neighbour's strip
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

# finger width and length of an item, the device's w shared among its own fingers
proc size {seq} {
    set sizes {}
    foreach d [lsort -unique $seq] {
        lassign [dict get $::DEV $d] type dr g s w l
        set n [llength [lsearch -all -exact $seq $d]]
        lappend sizes [list [expr {round(double($w)/$n*200.0)/200.0}] $l]
    }
    if {[llength [lsort -unique $sizes]] != 1} { error "fingers $seq differ in size: $sizes" }
    return [lindex $sizes 0]
}

# one kit device with its diffusion's lower-left corner at (x, y)
proc seg {name type w l nf x y} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name \
        {*}[dict merge [sg13g2::sg13_lv_${type}_defaults] [list w $w l $l nf $nf botc 0 viagate 0]]
    select clear
    select cell $name
    set mx [expr {$type eq "pmos" ? 0.31 : 0.0}]
    set my [expr {$type eq "pmos" ? 0.31 : 0.18}]
    move to [um [expr {$x-$mx}]] [um [expr {$y-$my}]]
    select clear
}

# a tie strip 0.6 um tall centred on y, metal1 over it
proc tie {kind x0 x1 y} {
    rect $kind $x0 [expr {$y-0.3}] $x1 [expr {$y+0.3}]
    rect metal1 [expr {$x0+0.05}] [expr {$y-0.2}] [expr {$x1-0.05}] [expr {$y+0.2}]
    rect ${kind}c [expr {$x0+0.12}] [expr {$y-0.13}] [expr {$x1-0.12}] [expr {$y+0.13}]
}

# which item holds each device
foreach band $BANDS {
    foreach items $band {
        foreach it $items { foreach d [lindex $it 1] { set OWNER($d) [lindex $it 0][lindex [dict get $DEV $d] 0] } }
    }
}
foreach d [dict keys $DEV] { if {![info exists OWNER($d)]} { error "device $d is not placed" } }

# placement along x: items 0.3 um apart from the left edge, strips 0.38 um plus l apart; each row
# keeps its pins as {net x height-over-the-diffusion}, the source/drain pins apart from the gates
set X0 3.0
set PITCH 0.8
set SPREAD 0.8
set XROW 0
set ROWS {}
foreach band $BANDS {
    foreach items $band {
        set x $X0
        set placed {}
        set sd {}
        set gt {}
        set wmax 0
        foreach it $items {
            lassign $it name seq
            lassign [chain $seq] type strips gates
            lassign [size $seq] w l
            set p [expr {$l + 0.38}]
            lappend placed [list $name$type $type $w $l [llength $gates] $x]
            set k 0
            foreach n $strips { lappend sd [list $n [expr {$x+0.15+$k*$p}] [expr {$w/2.0}]]; incr k }
            set k 0
            foreach n $gates { lappend gt [list $n [expr {$x+0.15+($k+0.5)*$p}] [expr {$w+0.6}] $l]; incr k }
            set wmax [expr {max($wmax, $w)}]
            set x [expr {$x + 0.6 + [llength $gates]*$p}]
        }
        set XROW [expr {max($XROW, $x)}]
        lappend ROWS [dict create type $type items $placed sd $sd gt $gt wmax $wmax]
    }
}

# one vertical metal4 trunk a net, on its own column near the middle of its pins
set want {}
foreach r $ROWS {
    foreach p [concat [dict get $r sd] [dict get $r gt]] {
        lassign $p n x
        if {$n in {vdd vss} || [inner $n]} { continue }
        dict lappend want $n $x
    }
}
set order {}
dict for {n xs} $want {
    lappend order [list $n [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])/2.0}]]
}
set last -1e9
foreach o [lsort -real -index 1 $order] {
    lassign $o n x
    set x [expr {round(max($x, $last + $SPREAD)*200.0)/200.0}]
    set XT($n) $x
    set YS($n) {}
    set last $x
}
set XT(vss) [expr {max($last, $XROW) + 1.5}]
set XT(vdd) [expr {$XT(vss) + $PITCH}]
set YS(vss) {}
set YS(vdd) {}

# tracks: each net's metal3 runs from its pins to its trunk, the shortest nearest the row, each on
# the first level where it clears the tracks already there by 0.4 um
proc levels {pins} {
    set spans {}
    foreach p $pins {
        lassign $p n x
        if {![info exists ::XT($n)] || $n in {vdd vss}} { continue }
        dict lappend spans $n $x
    }
    set list {}
    dict for {n xs} $spans {
        lappend xs $::XT($n)
        set x0 [expr {[tcl::mathfunc::min {*}$xs]-0.2}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs]+0.2}]
        lappend list [list $n $x0 $x1 [expr {$x1 - $x0}]]
    }
    set taken {}
    set out {}
    foreach s [lsort -real -index 3 $list] {
        lassign $s n x0 x1
        set i 0
        while 1 {
            set free 1
            if {$i < [llength $taken]} {
                foreach t [lindex $taken $i] {
                    lassign $t a b
                    if {$x0 < $b + 0.4 && $a < $x1 + 0.4} { set free 0; break }
                }
            } else {
                lappend taken {}
            }
            if {$free} { break }
            incr i
        }
        lset taken $i [concat [lindex $taken $i] [list [list $x0 $x1]]]
        lappend out [list $n $i $x0 $x1]
    }
    return [list [llength $taken] $out]
}

# metal2 drops from pins to their tracks, joined where two of one net land close together
proc drops {pins tracks ybot} {
    set at {}
    foreach p $pins {
        lassign $p n x h
        if {![dict exists $tracks $n]} { continue }
        set y [dict get $tracks $n]
        set y0 [expr {$ybot + $h}]
        rect metal2 [expr {$x-0.1}] [expr {min($y, $y0)}] [expr {$x+0.1}] [expr {max($y, $y0)}]
        via via2 $x $y
        dict lappend at $n $x
    }
    dict for {n xs} $at {
        set xs [lsort -real $xs]
        set y [dict get $tracks $n]
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.8} { rect metal2 [expr {$a-0.19}] [expr {$y-0.19}] [expr {$b+0.19}] [expr {$y+0.19}] }
        }
    }
}

proc draw {r top} {
    dict with r {}
    lassign [levels $gt] ng gtracks
    lassign [levels $sd] ns sdtracks
    puts "row [lindex $items 0 0]: $ng gate levels, $ns source/drain levels"
    set ytop [expr {$top - 0.4 - $ng*$::PITCH}]
    set ybot [expr {$ytop - $wmax}]
    foreach it $items {
        lassign $it name t w l nf x
        seg $name $t $w $l $nf $x $ybot
    }
    set yg {}
    foreach t $gtracks {
        lassign $t n i x0 x1
        set y [expr {$ytop + 0.8 + $i*$::PITCH}]
        dict set yg $n $y
        lappend ::TRACKS [list $n $y $x0 $x1]
    }
    set ys {}
    foreach t $sdtracks {
        lassign $t n i x0 x1
        set y [expr {$ybot - 0.6 - $i*$::PITCH}]
        dict set ys $n $y
        lappend ::TRACKS [list $n $y $x0 $x1]
    }
    drops $gt $yg $ybot
    drops $sd $ys $ybot

    # the rail's strips reach the tie strip under the row in metal1
    set ytie [expr {$ybot - 0.6 - max($ns-1, 0)*$::PITCH - 1.1}]
    set rail [expr {$type eq "pmos" ? "vdd" : "vss"}]
    foreach p $sd {
        lassign $p n x h
        # a strip of a 0.3 um device has too little metal1 for M1.d alone
        if {$n ne $rail} {
            if {$h < 0.25} { rect metal1 [expr {$x-0.1}] [expr {$ybot - 0.3}] [expr {$x+0.1}] [expr {$ybot + $h}] }
            continue
        }
        rect metal1 [expr {$x-0.1}] $ytie [expr {$x+0.1}] [expr {$ybot + $h}]
        # the generator's metal2 on a narrow strip is under M2.d's area, so it is lengthened
        rect metal2 [expr {$x-0.1}] [expr {$ybot - 0.6}] [expr {$x+0.1}] [expr {$ybot + $h}]
    }

    # gate contacts carry no via from the generator: its via at l = 0.13 um sits too close to the
    # strips' metal2, so each gate rises 0.48 um in metal1 to a via1 of its own
    foreach p $gt {
        lassign $p n x h l
        # as wide as the via over a long gate's contact bar, to leave no notch under the via
        lassign [expr {$l > 0.5 ? {0.19 0.56} : {0.13 0.48}}] half rise
        rect metal1 [expr {$x-$half}] [expr {$ybot + $h - $rise}] [expr {$x+$half}] [expr {$ybot + $h}]
        via via1 $x [expr {$ybot + $h}]
    }
    return $ytie
}

load clkgen -force

# each band: an nwell over the pmos row with its ntap strip under it, then the nmos row with its
# ptap strip; the strips reach their rails' trunks in metal1 at the right
set TRACKS {}
set t0 [expr {$X0 - 0.3}]
set t1 [expr {$XROW + 0.5}]
set top -1.4
foreach {prow nrow} $ROWS {
    set y [draw $prow $top]
    tie ntap $t0 $t1 $y
    rect nwell [expr {$X0 - 0.8}] [expr {$y - 0.6}] [expr {$t1 + 0.5}] [expr {$top + 0.6}]
    rect metal1 [expr {$t1-0.5}] [expr {$y-0.2}] $XT(vdd) [expr {$y+0.2}]
    stack $XT(vdd) $y
    lappend YS(vdd) $y

    set y [draw $nrow [expr {$y - 2.3}]]
    tie ptap $t0 $t1 $y
    rect metal1 [expr {$t1-0.5}] [expr {$y-0.2}] $XT(vss) [expr {$y+0.2}]
    stack $XT(vss) $y
    lappend YS(vss) $y
    set top [expr {$y - 2.1}]
}

foreach t $TRACKS {
    lassign $t n y x0 x1
    rect metal3 $x0 [expr {$y-0.2}] $x1 [expr {$y+0.2}]
    via via3 $XT($n) $y
    lappend YS($n) $y
}

# trunks, the ports labelled at their lower ends
foreach n [array names XT] {
    if {$YS($n) eq ""} { error "net $n reaches no row" }
    set y0 [tcl::mathfunc::min {*}$YS($n)]
    set y1 [tcl::mathfunc::max {*}$YS($n)]
    rect metal4 [expr {$XT($n)-0.2}] [expr {$y0-0.2}] [expr {$XT($n)+0.2}] [expr {$y1+0.2}]
    set YB($n) $y0
}
set k 1
foreach n $PORTS {
    box [um [expr {$XT($n)-0.2}]] [um [expr {$YB($n)-0.2}]] [um [expr {$XT($n)+0.2}]] [um [expr {$YB($n)+0.2}]]
    label $n c metal4
    port make $k
    incr k
}

select top cell
puts "clkgen: [box values] um"
gds write $out
quit -noprompt
