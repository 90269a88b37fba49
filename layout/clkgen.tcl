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

# one pmos row over one nmos row, in the order of the schematic, each output driver beside the
# gates that feed it; each column is one pair of kit devices of one length, source left
# every device is one finger, the 6 um drivers too, because the generator puts the gate contacts
# of neighbouring fingers at l = 0.13 um 0.08 um apart (M1.b)
set PAIRS {
    {M2 M1} {M4 M3} {M8 M5} {M9 M6} {M10 M7}
    {M12 M11} {M14 M13} {M16 M15} {M18 M17} {M22 M21} {M24 M23} {M20 M19}
    {M26 M25} {M28 M27} {M30 M29} {M32 M31} {M35 M33} {M36 M34} {M42 M40} {M41 M39}
    {M38 M37} {M44 M43} {M46 M45}
    {M50 M47} {M51 M48} {M52 M49} {M54 M53} {M56 M55} {M58 M57} {M60 M59} {M64 M63}
    {M66 M65} {M62 M61} {M68 M67}
}
set PORTS {vdd vss clk p1 p1b p1e p1eb p2 p2b}
set RAILS {vdd vss}
set PITCH 0.8

# one kit device with its diffusion's lower-left corner at (x, y); the nmos has its gate contact
# under the diffusion, so that both rows keep their gates on the outer side
proc seg {name type w l x y} {
    set contacts [expr {$type eq "pmos" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name \
        {*}[dict merge [sg13g2::sg13_lv_${type}_defaults] [list w $w l $l nf 1 viagate 0] $contacts]
    select clear
    select cell $name
    set mx [expr {$type eq "pmos" ? 0.31 : 0.0}]
    set my [expr {$type eq "pmos" ? 0.31 : 0.37}]
    move to [um [expr {$x-$mx}]] [um [expr {$y-$my}]]
    select clear
}

# a tie strip 0.6 um tall centred on y, metal1 over it
proc tie {kind x0 x1 y} {
    rect $kind $x0 [expr {$y-0.3}] $x1 [expr {$y+0.3}]
    rect metal1 [expr {$x0+0.05}] [expr {$y-0.2}] [expr {$x1-0.05}] [expr {$y+0.2}]
    rect ${kind}c [expr {$x0+0.12}] [expr {$y-0.13}] [expr {$x1-0.12}] [expr {$y+0.13}]
}

# placement along x, columns 0.3 um apart, the pmos diffusions level at their bottoms and the
# nmos ones at their tops, both next to the middle; pins are {net x height-from-that-edge l}, a
# gate's at its via1 0.6 um beyond the diffusion
set placed [dict create pmos {} nmos {}]
set sd [dict create pmos {} nmos {}]
set gt [dict create pmos {} nmos {}]
set wmax [dict create pmos 0 nmos 0]
set x 3.0
foreach pair $PAIRS {
    set ls {}
    foreach d $pair {
        lassign [dict get $DEV $d] type dr g s w l
        set dir [expr {$type eq "pmos" ? 1 : -1}]
        dict lappend placed $type [list [string tolower $d] $w $l $x]
        dict lappend sd $type [list $s [expr {$x+0.15}] [expr {$dir*$w/2.0}] $l]
        dict lappend sd $type [list $dr [expr {$x+0.53+$l}] [expr {$dir*$w/2.0}] $l]
        dict lappend gt $type [list $g [expr {$x+0.34+$l/2.0}] [expr {$dir*($w+0.6)}] $l $w]
        dict set wmax $type [expr {max([dict get $wmax $type], $w)}]
        lappend ls $l
    }
    if {[lindex $ls 0] != [lindex $ls 1]} { error "pair $pair differs in length" }
    set x [expr {$x + 0.98 + $l}]
}
set XROW $x

# the output of a long-channel delay stage feeds only the next column and is wired there in place
# in metal2, without a track or trunk, because each femtofarad on it slows the chain by about
# 0.1 ns at ss_hot
proc pins {type side net} { return [lsearch -all -inline -index 0 [dict get [set ::$side] $type] $net] }
set LOCAL {}
foreach n [lsort -unique [lsearch -all -inline -index 0 -subindices [concat {*}[dict values $sd]] *]] {
    if {$n in $PORTS} { continue }
    set dp [pins pmos sd $n]; set dn [pins nmos sd $n]
    set gp [pins pmos gt $n]; set gn [pins nmos gt $n]
    if {[llength $dp] != 1 || [llength $dn] != 1 || [llength $gp] != 1 || [llength $gn] != 1} { continue }
    lassign [lindex $dp 0] - xd hdp l
    lassign [lindex $gp 0] - xg hgp
    if {$l < 0.5 || $xd != [lindex $dn 0 1] || $xg != [lindex $gn 0 1] || $xg < $xd || $xg - $xd > 1.5} { continue }
    lappend LOCAL [list $n $xd $xg $hdp [lindex $dn 0 2] $hgp [lindex $gn 0 2]]
}
set LOCALNETS [lsearch -all -inline -index 0 -subindices $LOCAL *]

# a node between two stacked devices in neighbouring columns is bridged in metal2 just off the
# diffusions, on the source/drain side
set BRIDGE {}
foreach type {pmos nmos} {
    foreach n [lsort -unique [lsearch -all -inline -index 0 -subindices [dict get $sd $type] *]] {
        if {$n in $PORTS || $n in $RAILS} { continue }
        set ps [pins $type sd $n]
        if {[llength $ps] != 2 || [pins $type gt $n] ne "" || [pins [expr {$type eq "pmos" ? "nmos" : "pmos"}] sd $n] ne ""} { continue }
        if {[pins [expr {$type eq "pmos" ? "nmos" : "pmos"}] gt $n] ne ""} { continue }
        lassign [lsort -real [list [lindex $ps 0 1] [lindex $ps 1 1]]] xa xb
        if {abs($xb - $xa - 0.6) > 0.01} { continue }
        lappend BRIDGE [list $type $n $xa $xb [lindex $ps 0 2] [lindex $ps 1 2]]
        lappend LOCALNETS $n
    }
}

# every other net gets one vertical metal4 trunk, on its own column near the middle of its pins
set want {}
foreach p [concat {*}[dict values $sd] {*}[dict values $gt]] {
    lassign $p n x
    if {$n in $RAILS || $n in $LOCALNETS} { continue }
    dict lappend want $n $x
}
set order {}
dict for {n xs} $want {
    lappend order [list $n [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs])/2.0}]]
}
set last -1e9
foreach o [lsort -real -index 1 $order] {
    lassign $o n x
    set x [expr {round(max($x, $last + $PITCH)*200.0)/200.0}]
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
        if {![info exists ::XT($n)] || $n in $::RAILS} { continue }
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
proc drops {pins tracks ref} {
    set at {}
    foreach p $pins {
        lassign $p n x h
        if {![dict exists $tracks $n]} { continue }
        set y [dict get $tracks $n]
        set y0 [expr {$ref + $h}]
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

# a row's devices, gate risers, rail straps and rail strips' metal2, and its stack bridges; ref is
# the level edge of its diffusions, ytie its tie strip's y
proc row {type ref ytie} {
    set dir [expr {$type eq "pmos" ? 1 : -1}]
    set rail [expr {$type eq "pmos" ? "vdd" : "vss"}]
    foreach it [dict get $::placed $type] {
        lassign $it name w l x
        seg $name $type $w $l $x [expr {$dir > 0 ? $ref : $ref - $w}]
    }

    # the generator's own gate via at l = 0.13 um sits too close to the strips' metal2, so each gate
    # leaves its contact in metal1 for a via1 of its own beyond the diffusion, as wide as the via
    # over a long gate's contact bar to leave no notch
    foreach p [dict get $::gt $type] {
        lassign $p n x h l w
        lassign [expr {$l > 0.5 ? {0.19 0.04} : {0.13 0.12}}] half from
        set y0 [expr {$ref + $dir*($w + $from)}]
        set y [expr {$ref + $h}]
        rect metal1 [expr {$x-$half}] [expr {min($y, $y0)}] [expr {$x+$half}] [expr {max($y, $y0)}]
        via via1 $x $y
    }

    foreach p [dict get $::sd $type] {
        lassign $p n x h
        set y [expr {$ref + $h}]
        if {$n eq $rail} {
            rect metal1 [expr {$x-0.1}] [expr {min($y, $ytie)}] [expr {$x+0.1}] [expr {max($y, $ytie)}]
            # the generator's metal2 on a narrow strip is under M2.d's area alone
            set end [expr {$ref - $dir*0.6}]
            rect metal2 [expr {$x-0.1}] [expr {min($y, $end)}] [expr {$x+0.1}] [expr {max($y, $end)}]
        } elseif {abs($h) < 0.25} {
            # and so is the metal1 on a strip of a 0.3 um device
            set end [expr {$ref - $dir*0.3}]
            rect metal1 [expr {$x-0.1}] [expr {min($y, $end)}] [expr {$x+0.1}] [expr {max($y, $end)}]
        }
    }

    foreach b $::BRIDGE {
        lassign $b t n xa xb ha hb
        if {$t ne $type} { continue }
        set y [expr {$ref - $dir*0.25}]
        foreach x [list $xa $xb] h [list $ha $hb] {
            rect metal2 [expr {$x-0.1}] [expr {min($y, $ref + $h) - 0.1}] [expr {$x+0.1}] [expr {max($y, $ref + $h) + 0.1}]
        }
        rect metal2 [expr {$xa-0.1}] [expr {$y-0.1}] [expr {$xb+0.1}] [expr {$y+0.1}]
    }
}

set TRACKS {}
proc tracks {pins y0 dir} {
    lassign [levels $pins] count list
    set ys {}
    foreach t $list {
        lassign $t n i x0 x1
        set y [expr {$y0 + $dir*$i*$::PITCH}]
        dict set ys $n $y
        lappend ::TRACKS [list $n $y $x0 $x1]
    }
    return $ys
}

load clkgen -force

# from the top: the pmos gates' tracks, the pmos row, its source/drain tracks and ntap strip, then
# the ptap strip, the nmos source/drain tracks, the nmos row and its gates' tracks
set wp [dict get $wmax pmos]
set wn [dict get $wmax nmos]
lassign [levels [dict get $gt pmos]] gp
lassign [levels [dict get $sd pmos]] sp
lassign [levels [dict get $sd nmos]] sn
set top -1.4
set ybp [expr {$top - 0.4 - $gp*$PITCH - $wp}]
set yn [expr {$ybp - 0.6 - max($sp-1, 0)*$PITCH - 1.1}]
set yp [expr {$yn - 1.4}]
set ytn [expr {$yp - 1.1 - max($sn-1, 0)*$PITCH - 0.6}]

set t0 2.7
set t1 [expr {$XROW + 0.5}]
tie ntap $t0 $t1 $yn
rect nwell 2.2 [expr {$yn - 0.6}] [expr {$t1 + 0.5}] [expr {$top + 0.6}]
tie ptap $t0 $t1 $yp
foreach {rail y} [list vdd $yn vss $yp] {
    rect metal1 [expr {$t1-0.5}] [expr {$y-0.2}] $XT($rail) [expr {$y+0.2}]
    stack $XT($rail) $y
    lappend YS($rail) $y
}

row pmos $ybp $yn
row nmos $ytn $yp
foreach {type side y0 dir ref} [list pmos gt [expr {$ybp + $wp + 0.8}] 1 $ybp pmos sd [expr {$ybp - 0.6}] -1 $ybp \
                                      nmos sd [expr {$ytn + 0.6}] 1 $ytn nmos gt [expr {$ytn - $wn - 0.8}] -1 $ytn] {
    drops [dict get [set $side] $type] [tracks [dict get [set $side] $type] $y0 $dir] $ref
}

# the in-place outputs: out from each drain to the next column's gate via, and a strap across the
# middle from the pmos drain to the nmos drain
foreach t $LOCAL {
    lassign $t n xd xg hdp hdn hgp hgn
    foreach {ref hd hg} [list $ybp $hdp $hgp $ytn $hdn $hgn] {
        set y [expr {$ref + $hg}]
        rect metal2 [expr {$xd-0.1}] [expr {min($y, $ref + $hd)}] [expr {$xd+0.1}] [expr {max($y, $ref + $hd)}]
        rect metal2 [expr {$xd-0.1}] [expr {$y-0.1}] $xg [expr {$y+0.1}]
    }
    rect metal2 [expr {$xd-0.1}] [expr {$ytn + $hdn}] [expr {$xd+0.1}] [expr {$ybp + $hdp}]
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
    set YL($n) $y0
}
set k 1
foreach n $PORTS {
    box [um [expr {$XT($n)-0.2}]] [um [expr {$YL($n)-0.2}]] [um [expr {$XT($n)+0.2}]] [um [expr {$YL($n)+0.2}]]
    label $n c metal4
    port make $k
    incr k
}

select top cell
puts "clkgen: [box values] um"
gds write $out
quit -noprompt
