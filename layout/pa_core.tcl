# pa_core, drawn by hand on IHP SG13G2: run by `make layout` from build/layout
#
# The two halves of the output stage are mirrored about the axis (x = 0), each
# side's lower and upper stack devices interleaved in two rows of npn13G2 units.
# The replica, the keeper switches and the OOK switch pairs sit on the axis; the
# bias and the enable logic are subcells below the channel that feeds them.
# Routing is by hand: metal3 runs across, metal4 up and down, and every net
# names its trunk height and its terminals.

gds readonly true
gds rescale false
gds read pa_core_pcells.gds
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
snap internal

array set TERM {}

proc um {v} { return ${v}um }
proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc sq {layer x y s} { rect $layer [expr {$x-$s/2.}] [expr {$y-$s/2.}] [expr {$x+$s/2.}] [expr {$y+$s/2.}] }
proc hwire {layer y x1 x2 w} { rect $layer [expr {min($x1,$x2)-$w/2.}] [expr {$y-$w/2.}] [expr {max($x1,$x2)+$w/2.}] [expr {$y+$w/2.}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x-$w/2.}] [expr {min($y1,$y2)-$w/2.}] [expr {$x+$w/2.}] [expr {max($y1,$y2)+$w/2.}] }

# via stack between metal levels a < b at (x, y): 0.2 um cuts, 0.42 um pads on the levels between
proc stack {x y a b} {
    for {set i $a} {$i < $b} {incr i} {
        sq via$i $x $y 0.2
        if {$i > $a} { sq metal$i $x $y 0.42 }
    }
    if {$b > $a} { sq metal$b $x $y 0.42 }
}
proc setterm {inst t x y layer} { set ::TERM($inst/$t) [list $x $y $layer] }

# kit cells and the kit's PCells, placed by their origin
proc kit {inst cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $inst
}
# npn13G2 unit centred on (x, y): base strap out to side bs (-1 left, 1 right),
# collector to side cs; flip 1 mirrors it upside down (collector below)
proc npn {inst x y {bs -1} {cs 1} {flip 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    if {$flip} {
        getcell npn13G2 v child 0 0 parent [um $x] [um $y]
        set sb 1
    } else {
        getcell npn13G2 child 0 0 parent [um $x] [um $y]
        set sb -1
    }
    identify $inst
    set xb [expr {$x+$bs*1.4}]
    set xc [expr {$x+$cs*1.4}]
    set yb [expr {$y+$sb*1.13}]
    set yc [expr {$y-$sb*1.14}]
    rect metal1 [expr {$x+$bs*0.9}] [expr {$yb-0.12}] [expr {$xb+$bs*0.21}] [expr {$yb+0.12}]
    rect metal1 [expr {$x+$cs*0.9}] [expr {$yc-0.12}] [expr {$xc+$cs*0.21}] [expr {$yc+0.12}]
    setterm $inst E $x $y 2
    setterm $inst B $xb $yb 1
    setterm $inst C $xc $yc 1
}

# kit resistor of width w and segment length l: terminal 1 at the foot of the
# first segment, 2 at the far end of the last (segments 2 um apart)
proc res {inst cell w l x y {segments 1}} {
    kit $inst $cell $x $y
    set cx [expr {$x+$w/2.}]
    setterm $inst 1 $cx [expr {$y-0.28}] 1
    set last [expr {$cx+($segments-1)*($w+($w < 1 ? 1.5 : 1))}]
    if {$segments % 2} {
        setterm $inst 2 $last [expr {$y+$l+0.28}] 1
    } else {
        setterm $inst 2 $last [expr {$y-0.28}] 1
    }
}
# MIM: top plate brought out on TopMetal1 to a TopVia1 beyond the bottom plate, on side (0 bottom 1 top)
proc cap {inst cell w x y {corner 0}} {
    kit $inst $cell $x $y
    set cx [expr {$x+$w/2.}]
    set ty [expr {$y+$w+0.6+1.5}]
    rect metal6 [expr {$cx-0.9}] [expr {$y+$w-1}] [expr {$cx+0.9}] [expr {$ty+0.9}]
    sq via5 $cx $ty 1.0
    sq metal5 $cx $ty 1.3
    setterm $inst T $cx $ty 5
    # bottom plate at its centre, or at its lower left corner (corner 1) to leave
    # the centre line to the top plate's drop
    if {$corner} {
        setterm $inst B [expr {$x+0.5}] [expr {$y+0.5}] 5
    } else {
        setterm $inst B $cx [expr {$y+$w/2.}] 5
    }
}
# hv MOS from Magic's generator, w per finger, gates joined on top. The gate is
# brought out on metal1 to the left of the first strip (terminal G), so every
# strip (D0, S1, ... or D, S) can drop either way without meeting the gate's drop.
proc mos {inst gen x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    set pmos [expr {$gen eq "sg13_hv_pmos"}]
    magic::gencell sg13g2::$gen $inst topc 1 botc $pmos viagate 0 conn_gates 1 {*}$args
    select cell $inst
    set ::BBOX($inst) [box values]
    select clear
    set ::STRIPS($inst) {}
    foreach t {D S} {
        foreach i {"" 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32} {
            box -999um -999um -999um -999um
            findlabel $inst/$t$i
            set b [box values]
            if {[lindex $b 0] == -999} continue
            set sx [expr {([lindex $b 0]+[lindex $b 2])/2.0}]
            set sy [expr {([lindex $b 1]+[lindex $b 3])/2.0}]
            setterm $inst $t$i $sx $sy 2
            lappend ::STRIPS($inst) [list $t$i $sx]
        }
    }
    set ::STRIPS($inst) [lsort -real -index 1 $::STRIPS($inst)]
    # the generator leaves the last strip of a multi-finger device unlabelled
    set nf 1
    foreach {key value} $args { if {$key eq "nf"} { set nf $value } }
    if {$nf > 1 && [llength $::STRIPS($inst)] == $nf} {
        lassign [lindex $::STRIPS($inst) end] name lx
        set kind [expr {$nf % 2 ? "S" : "D"}]
        set ly [lindex $::TERM($inst/$name) 1]
        setterm $inst $kind$nf [expr {$lx+0.83}] $ly 2
        lappend ::STRIPS($inst) [list $kind$nf [expr {$lx+0.83}]]
    }
    set left [lindex $::STRIPS($inst) 0 1]
    box -999um -999um -999um -999um
    findlabel $inst/G
    set b [box values]
    if {[lindex $b 0] == -999} { error "no gate label in $inst" }
    set gx [expr {([lindex $b 0]+[lindex $b 2])/2.0}]
    set gy [expr {([lindex $b 1]+[lindex $b 3])/2.0}]
    set px [expr {$left-0.75}]
    rect metal1 [expr {$px-0.21}] [expr {$gy-0.105}] $gx [expr {$gy+0.105}]
    sq metal1 $px $gy 0.42
    setterm $inst G $px $gy 1
}
# terminals of every strip of one kind (D or S) of a MOS
proc strips {inst kind} {
    set r {}
    foreach s $::STRIPS($inst) { if {[string index [lindex $s 0] 0] eq $kind} { lappend r $inst/[lindex $s 0] } }
    return $r
}
# substrate and well ties from the kit
proc tap {inst cell x y} { kit $inst $cell $x $y; setterm $inst T [expr {$x+0.39}] [expr {$y+0.39}] 1 }
proc term {path} {
    if {[info exists ::TERM($path)]} { return $::TERM($path) }
    box -999um -999um -999um -999um
    findlabel $path
    set b [box values]
    if {[lindex $b 0] == -999} { error "no terminal $path" }
    return [list [expr {([lindex $b 0]+[lindex $b 2])/2.0}] [expr {([lindex $b 1]+[lindex $b 3])/2.0}] 2]
}

# a net on a metal3 trunk at y; each terminal drops to it on metal4
proc net {name y terms {w 0.4}} {
    set xs {}
    foreach p $terms {
        if {[string index $p 0] eq "@"} { lassign [split [string range $p 1 end] ,] x ty lay } else { lassign [term $p] x ty lay }
        if {$lay < 4} { stack $x $ty $lay 4 } else { stack $x $ty 4 $lay }
        vwire metal4 $x $ty $y 0.3
        # a drop close to another one shares its trunk via, to keep the cuts apart
        set near ""
        foreach x0 $xs { if {abs($x0-$x) < 0.6} { set near $x0 } }
        if {$near eq ""} {
            stack $x $y 3 4
        } else {
            hwire metal4 $y $near $x 0.42
        }
        lappend xs $x
        note $name 4 [expr {$x-0.15}] [expr {min($y,$ty)}] [expr {$x+0.15}] [expr {max($y,$ty)}]
        note $name 4 [expr {$x-0.21}] [expr {$ty-0.21}] [expr {$x+0.21}] [expr {$ty+0.21}]
        note $name 4 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
        if {$lay <= 3} { note $name 3 [expr {$x-0.21}] [expr {$ty-0.21}] [expr {$x+0.21}] [expr {$ty+0.21}] }
        note $name 3 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    hwire metal3 $y $x1 $x2 $w
    note $name 3 [expr {$x1-$w/2.}] [expr {$y-$w/2.}] [expr {$x2+$w/2.}] [expr {$y+$w/2.}]
    box [um [lindex $xs 0]] [um $y] [um [lindex $xs 0]] [um $y]
    label $name c metal3
}

# metal3 and metal4 drawn for each net, so that a slip in the hand-chosen
# trunks and drops shows as two nets too close, before LVS
set NOTES {}
proc note {net layer x1 y1 x2 y2} { lappend ::NOTES [list $net $layer $x1 $y1 $x2 $y2] }
proc check_nets {{space 0.2099}} {
    set bad 0
    set n [llength $::NOTES]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $::NOTES $i] na la ax1 ay1 ax2 ay2
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $::NOTES $j] nb lb bx1 by1 bx2 by2
            if {$la != $lb || $na eq $nb || $na eq "" || $nb eq ""} continue
            if {$ax1 < $bx2+$space && $bx1 < $ax2+$space && $ay1 < $by2+$space && $by1 < $ay2+$space} {
                puts "CLASH metal$la $na ($ax1,$ay1 $ax2,$ay2) with $nb ($bx1,$by1 $bx2,$by2)"
                incr bad
            }
        }
    }
    return $bad
}

# two trunks of one net joined on metal4 at x (each trunk lists a point @x,y,3)
proc join {x y1 y2 {net ""}} {
    vwire metal4 $x $y1 $y2 0.4
    note $net 4 [expr {$x-0.2}] [expr {min($y1,$y2)}] [expr {$x+0.2}] [expr {max($y1,$y2)}]
}

# nwell tie for thick-oxide pfets, its well to be joined to theirs
proc ntie {inst x y} {
    sq nwell $x $y 2.4
    sq hvnsubdiff $x $y 1.0
    sq hvnsubdiffcont $x $y 0.34
    sq metal1 $x $y 0.6
    setterm $inst T $x $y 1
}

# mirrored x for the side being drawn, and the origin of a cell w wide there
proc mx {x} { return [expr {$::side*$x}] }
proc mo {x w} { return [expr {$::side < 0 ? -$x-$w : $x}] }
proc pt {x y layer} { return "@[mx $x],$y,$layer" }

# one half of the output stage: side -1 draws the p half left of the axis, 1 the n half
proc rf_side {s} {
    set bs $::side
    set cs [expr {-$::side}]
    set yt 0
    set yb -14.4
    foreach key {topL topU botL botU} { set u($key) {} }

    # stack units: lower (L) and upper (U) devices interleaved L U L U L U L U L in both
    # rows, the bottom row upside down so that bases and emitters meet in the middle
    set nl 0
    set nu 0
    foreach row {top bot} y [list $yt $yb] flip {0 1} {
        for {set k 0} {$k < 9} {incr k} {
            set x [mx [expr {10+6.7*$k}]]
            if {$k % 2 == 0} {
                npn QL${s}_[incr nl] $x $y $bs $cs $flip
                lappend u(${row}L) QL${s}_$nl
            } else {
                npn QU${s}_[incr nu] $x $y $bs $cs $flip
                lappend u(${row}U) QU${s}_$nu
            }
        }
    }
    proc terms {units t} { set r {}; foreach i $units { lappend r $i/$t }; return $r }

    # ballast under the array, hold divider and upper-base and output caps outboard
    res RBAL${s}_1 rppd_25x0p5 25 0.5 [mo 38.5 25] -25.5
    res RBAL${s}_2 rppd_25x0p5 25 0.5 [mo 12.5 25] -25.5
    res RHB$s rhigh_1x21p06 1 21.06 [mo 72 1] -16.5
    res RHT$s rhigh_1x20p85 1 20.85 [mo 74.5 1] -17.8
    cap CUB$s cmim_8 8 [mo 79 8] -16

    # stack nets
    net mid_$s 4.8 [concat [terms $u(topL) C] [terms $u(topU) E] RHB$s/2 [pt 69.2 4.8 3] $::keepmid($s)] 0.6
    net out_$s 7.4 [concat [terms $u(topU) C] [pt 70.6 7.4 3]] 0.8
    net bal_$s -4.3 [concat [terms $u(topL) E] [terms $u(botL) E] [pt 67.8 -4.3 3]] 0.8
    net in_$s -9.0 [concat [terms $u(topL) B] [terms $u(botL) B] [pt 66.2 -9.0 3]] 0.5
    net mid_$s -19.2 [concat [terms $u(botL) C] [terms $u(botU) E] RHT$s/1 [pt 69.2 -19.2 3]] 0.6
    net out_$s -21.8 [concat [terms $u(botU) C] [pt 70.6 -21.8 3]] 0.8
    join [mx 69.2] -19.2 4.8 mid_$s
    join [mx 70.6] -21.8 7.4 out_$s
    net bal_$s -23.6 [list [pt 67.8 -23.6 3] [pt 60 -24.72 1] [pt 50 -24.72 1] [pt 40 -24.72 1] \
        [pt 34 -24.72 1] [pt 24 -24.72 1] [pt 15 -24.72 1]] 0.8
    join [mx 67.8] -23.6 -4.3 bal_$s
    lappend ::shared(ub) {*}[terms $u(topU) B] {*}[terms $u(botU) B] CUB$s/T
    lappend ::shared(vss) [pt 60 -25.78 1] [pt 50 -25.78 1] [pt 40 -25.78 1] [pt 34 -25.78 1] \
        [pt 24 -25.78 1] [pt 15 -25.78 1] CUB$s/B
    lappend ::shared(hold_bot) RHB$s/1
    lappend ::shared(vcch) RHT$s/2
}


# replica and keeper switches on the axis, placed before the halves are wired
proc rf_axis {} {
    set ::side 1
    npn QREP 0 0 -1 1
    res RREP rppd_1x31p46_s4 1 7.865 -3.5 14.5 4
    mos MKp sg13_hv_nmos -8.6 14.0 w 2 l 0.45 nf 1
    mos MKBp sg13_hv_pmos -8.39 17.5 w 2 l 0.45 nf 1
    mos MKn sg13_hv_nmos 7.47 14.0 w 2 l 0.45 nf 1
    mos MKBn sg13_hv_pmos 6.85 17.5 w 2 l 0.45 nf 1
    ntie TKp -11.0 19.1
    ntie TKn 11.0 19.1
    rect nwell -12.2 17.5 -6.02 20.74
    rect nwell 6.02 17.5 12.2 20.74
    foreach {name x y} {TA1 -6.4 -26.3 TA2 5.6 -26.3 TA3 4.6 22.7 TA4 -5.4 22.7 TA5 -80 -26.2 TA6 79.2 -26.2} {
        tap $name ptap1 $x $y
    }
    set ::keepmid(p) {MKp/D MKBp/S}
    set ::keepmid(n) {MKn/S MKBn/S}
}

# OOK switch: tail pairs steer the follower base (n3) and the upper base (ub)
proc rf_ook {} {
    set ::side 1
    set y -36
    foreach name {QA_1 QB_1 QA_2 QCD_1 QCD_2 QC} i {0 1 2 3 4 5} {
        npn $name [expr {-3.85-6.7*$i}] $y -1 1
    }
    foreach name {QB_2 QA_3 QB_3 QCD_3 QCD_4 QD} i {0 1 2 3 4 5} {
        npn $name [expr {3.85+6.7*$i}] $y 1 -1
    }
    for {set k 0} {$k < 16} {incr k} {
        res RDUM_[expr {$k+1}] rppd_1x5p92 1 5.92 [expr {-75+2*$k}] -38
    }

    # tail and cascode row, gates up
    set top -50.5
    foreach {name gen x w nf} {
        MTA sg13_hv_nmos -12.6 10 13  MCC sg13_hv_nmos -18.5 10 4  MSCC sg13_hv_nmos -21.0 1 1
        MSTA sg13_hv_nmos -24.0 1 1   MSCD sg13_hv_nmos -27.0 1 1
        MTB sg13_hv_nmos 1.5 16 4     MCU sg13_hv_nmos 7.0 10 6    MSCU sg13_hv_nmos 14.0 1 1
        MSTB sg13_hv_nmos 17.0 1 1} {
        set h [expr {$w+0.55}]
        mos $name $gen $x [expr {$top-$h}] w $w l 0.45 nf $nf
    }

    # OOK input coupling, one side each
    foreach s {p n} sign {-1 1} {
        set ::side $sign
        res ROA$s rppd_1x12p7 1 12.7 [mo 45.5 1] -62.75
        res ROB$s rppd_1x13p8 1 13.8 [mo 48 1] -65.5
        cap COA$s cmim_7 7 [mo 53 7] -60 1
        mos MO$s sg13_hv_pmos [mo 66 3.2] -60 w 5 l 0.45 nf 2
        ntie TO$s [mx 71] -56.9
    }
    set ::side 1
    foreach {name x y} {TS1 -36 -66.9 TS2 -8 -66.9 TS3 20 -66.9 TS4 -52 -66.9 TS5 52 -66.9 TS6 -42.5 -34.2 TS7 41.72 -34.2} {
        tap $name ptap1 $x $y
    }
    rect nwell -72.2 -60 -62.8 -53.76
    rect nwell 62.8 -60 72.2 -53.76
}

# pins of the parts below the channel, each reached by a drop from its trunk
proc links {name} { return [expr {[info exists ::links($name)] ? $::links($name) : {}}] }
proc rfpts {args} { set r {}; foreach {x y l} $args { lappend r "@$x,$y,$l" }; return $r }

# nets of the axis, the OOK switch and the lanes to the channel below
proc rf_nets {} {
    # axis
    net erep 12.1 {QREP/E RREP/1}
    net keep 11.4 [concat MKp/S MKBp/D MKn/D MKBn/D [rfpts 87.2 11.4 3]]
    net pdk 12.8 [concat MKp/G MKn/G [rfpts 89.6 12.8 3]]
    net pdk_b 22.3 [concat MKBp/G MKBn/G [rfpts 88.4 22.3 3]]
    net vss 24.1 [concat RREP/2 TA3/T TA4/T [rfpts -92 24.1 3 92 24.1 3]] 1.0
    net ibias 25.5 [concat QREP/C [rfpts 90.8 25.5 3]]
    net vcc 26.9 [concat TKp/T TKn/T [rfpts 86.0 26.9 3]]
    net vbr -2.6 [concat QREP/B [rfpts -90.8 -2.6 3]]
    net vcch 10.5 [concat $::shared(vcch) [rfpts -89.6 10.5 3]] 0.6
    net hold_bot -28.2 [concat $::shared(hold_bot) [rfpts -88.4 -28.2 3]] 0.6
    net ub -6.4 [concat $::shared(ub) [rfpts 0 -6.4 3]] 0.6
    net vss -27.0 [concat $::shared(vss) TA1/T TA2/T TA5/T TA6/T TS6/T TS7/T [rfpts -92 -27.0 3 92 -27.0 3]] 1.0

    # OOK switch, above and below its npn row
    net n3 -29.0 [concat QA_1/C QA_2/C QA_3/C [rfpts -79 -29.0 3]]
    net cdum -30.0 {QB_1/C QB_2/C QB_3/C QCD_1/E QCD_2/E QCD_3/E QCD_4/E MSCD/D}
    set tops {}
    set feet {}
    for {set k 1} {$k <= 16} {incr k} { lappend tops RDUM_$k/2; lappend feet RDUM_$k/1 }
    net ddum -31.0 [concat QCD_1/C QCD_2/C QCD_3/C QCD_4/C $tops]
    net ccas -32.0 [concat QC/C [rfpts -40.5 -32.0 3]]
    net cdu -32.0 [concat QD/C [rfpts 40.5 -32.0 3]]
    net vccr -39.0 [concat $feet [rfpts -77 -39.0 3]]
    net okn -40.0 {QA_1/B QA_2/B QA_3/B QC/B ROAn/2 ROBn/2 COAn/B}
    net okp -41.0 {QB_1/B QB_2/B QB_3/B QD/B ROAp/2 ROBp/2 COAp/B}
    net ubh -42.0 [concat QCD_1/B QCD_2/B QCD_3/B QCD_4/B [rfpts -42 -42.0 3]]
    net ta -43.0 [concat QA_1/E QA_2/E QA_3/E QB_1/E QB_2/E QB_3/E [strips MTA D] MSTA/D]
    net tb -44.0 [concat QC/E QD/E [strips MTB D] MSTB/D]

    # gates of the tail row
    net tg -46.0 [concat MTA/G MTB/G [rfpts -14.1 -46.0 3]]
    net ubc -47.0 [concat MCC/G MCU/G [rfpts 5.75 -47.0 3]]
    net en_bl -48.0 [concat MSCC/G MSCD/G MSCU/G [rfpts -28.5 -48.0 3]]
    net en_b -49.0 [concat MSTA/G MSTB/G MOp/G MOn/G [rfpts -30 -49.0 3]]

    # OOK inputs
    net oa_p -63.8 {MOp/D0 MOp/D2 ROAp/1}
    net oa_n -63.8 {MOn/D0 MOn/D2 ROAn/1}
    net ook_p -64.6 [concat MOp/S1 COAp/T [rfpts -95 -64.6 3]]
    net ook_n -64.6 [concat MOn/S1 COAn/T [rfpts 95 -64.6 3]]

    # below the tail row, then the channel to the bias and logic parts
    net vss -68.0 [concat [strips MTA S] [strips MTB S] MSCC/S MSTA/S MSCD/S MSCU/S MSTB/S \
        ROBp/1 ROBn/1 TS1/T TS2/T TS3/T TS4/T TS5/T [rfpts -92 -68.0 3 92 -68.0 3] [links vss]] 1.0
    net ub -69.2 [concat [strips MCC D] [rfpts 0 -69.2 3] [links ub]]
    net ccas -70.2 [concat [strips MCC S] MSCC/D [rfpts -40.5 -70.2 3]]
    net cdu -70.2 [concat [strips MCU S] MSCU/D [rfpts 40.5 -70.2 3]]
    net vccu -71.2 [concat [strips MCU D] [links vccu]]
    net vcc -72.2 [concat TOp/T TOn/T [rfpts 86.0 -72.2 3] [links vcc]]
    set y -73.2
    foreach {name x} {en_b -30  en_bl -28.5  tg -14.1  ubc 5.75  ubh -42  n3 -79  vccr -77  hold_bot -88.4
            vcch -89.6  keep 87.2  pdk 89.6  pdk_b 88.4  ibias 90.8  vbr -90.8  en_d ""  en_hold ""  vccb ""} {
        set points [links $name]
        if {$x ne ""} { lappend points "@$x,$y,3" }
        if {[llength $points]} { net $name $y $points }
        set y [expr {$y-1.0}]
    }

    # lanes
    foreach {x y1 y2 n} {
        0 -6.4 -69.2 ub   -40.5 -32.0 -70.2 ccas   40.5 -32.0 -70.2 cdu
        -79 -29.0 -78.2 n3   -77 -39.0 -79.2 vccr   -42 -42.0 -77.2 ubh
        -14.1 -46.0 -75.2 tg   5.75 -47.0 -76.2 ubc   -28.5 -48.0 -74.2 en_bl   -30 -49.0 -73.2 en_b
        -92 24.1 -68.0 vss   92 24.1 -68.0 vss   -90.8 -2.6 -86.2 vbr   -89.6 10.5 -81.2 vcch
        -88.4 -28.2 -80.2 hold_bot   86.0 26.9 -72.2 vcc   87.2 11.4 -82.2 keep
        88.4 22.3 -84.2 pdk_b   89.6 12.8 -83.2 pdk   90.8 25.5 -85.2 ibias} {
        join $x $y1 $y2 $n
    }
}

# a port pin: a 1 um metal3 square whose top edge is the cell's top edge, reached
# by a metal4 riser from y on the same x
proc pin {name x y top} {
    sq metal3 $x [expr {$top-0.5}] 1.0
    stack $x [expr {$top-0.5}] 3 4
    join $x $y [expr {$top-0.5}] $name
    note $name 3 [expr {$x-0.5}] [expr {$top-1}] [expr {$x+0.5}] $top
    box [um $x] [um [expr {$top-0.5}]] [um $x] [um [expr {$top-0.5}]]
    label $name c metal3
    port make
}

# enables, slow-off chain, headers and the keeper reservoir, drawn into pa_core_logic
proc draw_logic {} {
    set top 106

    # reservoir and the delay parts
    cap CK cmim_60 60 2.5 -4 1
    res RSD rhigh_0p5x92p5 0.5 23.125 66 2 4
    cap CS cmim_8 8 74.5 2 1
    res RDL rppd_1x60 1 30 85.5 2 2
    cap CDL cmim_10 10 68 30 1
    foreach {name x} {TL1 5 TL2 15 TL3 25 TL4 40 TL5 55} { tap $name ptap1 $x 57 }

    # inverters: each pmos over its nmos, gates, drains and sources on common columns
    foreach {nmos pmos x wn wp nfp} {MNI MPI 2.0 1 2 1  MNI2 MPI2 4.6 4 8 1  MNI3 MPI3 7.2 6 10 4
            MND MPD 12.2 2 4 1  MNS1 MPS1 14.8 1 2 1  MNS2 MPS2 17.4 2 4 1  MSIN MSIP 20.0 1 1 1
            MSIN2 MSIP2 22.6 2 4 1  MSIN3 MSIP3 25.2 4 8 1} {
        mos $nmos sg13_hv_nmos $x [expr {72.55-$wn-0.55}] w $wn l 0.45 nf 1
        mos $pmos sg13_hv_pmos [expr {$x-0.62}] 88.5 w $wp l 0.45 nf $nfp
    }
    mos MHB sg13_hv_nmos 34.0 62.0 w 10 l 0.45 nf 3
    foreach {name x w nf} {MSP 41.0 2 1  MPH 44.0 10 2  MPU 48.0 10 10  MPB 59.5 10 8  MPR 70.5 10 30} {
        mos $name sg13_hv_pmos $x 88.5 w $w l 0.45 nf $nf
    }
    ntie TW0 -0.5 94
    ntie TW1 30.0 91
    ntie TW2 69.1 91
    ntie TW3 98.5 94
    rect nwell -1.7 88.5 99.7 99.74

    # supplies and the rc parts
    set nvss {}
    foreach m {MNI MNI2 MNI3 MND MNS1 MNS2 MSIN MSIN2 MSIN3 MHB} { lappend nvss {*}[strips $m S] }
    net vss 59.0 [concat $nvss CK/B RSD/2 CS/B CDL/B TL1/T TL2/T TL3/T TL4/T TL5/T @-12,59.0,3] 1.0
    net en_s 46 {RSD/1 CS/T @37.5,46,3}
    net en_bl 47 {RDL/2 CDL/T @38.5,47,3}
    net en_b 48 {RDL/1 @39.5,48,3}
    join 37.5 46 83.2 en_s
    join 38.5 47 80.2 en_bl
    join 39.5 48 78.2 en_b
    set pvcc {}
    foreach m {MPI MPI2 MPI3 MPD MPS1 MPS2 MSP MSIP MSIP2 MSIP3 MPH MPU MPB MPR} { lappend pvcc {*}[strips $m S] }
    net vcc 74.0 [concat $pvcc TW0/T TW1/T TW2/T TW3/T @-10.5,74.0,3] 0.8

    # inverter chain in the channel between the rows
    net en 75.2 {MNI/G MPI/G @-9,75.2,3}
    net en_n1 76.2 [concat [strips MNI D] [strips MPI D] MNI2/G MPI2/G]
    net en_p2 77.2 [concat [strips MNI2 D] [strips MPI2 D] MNI3/G MPI3/G]
    net en_b 78.2 [concat [strips MNI3 D] [strips MPI3 D] MND/G MPD/G MSP/G MPU/G MPB/G MPR/G @39.5,78.2,3 @-7.5,78.2,3]
    net en_d 79.2 [concat [strips MND D] [strips MPD D] @-6,79.2,3]
    net en_bl 80.2 [concat MNS1/G MPS1/G @38.5,80.2,3 @-4.5,80.2,3]
    net en_s1 81.2 [concat [strips MNS1 D] [strips MPS1 D] MNS2/G MPS2/G]
    net en_hold 82.2 [concat [strips MNS2 D] [strips MPS2 D] @-3,82.2,3]
    net en_s 83.2 [concat [strips MSP D] MSIN/G MSIP/G @37.5,83.2,3]
    net en_sb 84.2 [concat [strips MSIN D] [strips MSIP D] MSIN2/G MSIP2/G]
    net en_s2 85.2 [concat [strips MSIN2 D] [strips MSIP2 D] MSIN3/G MSIP3/G MHB/G]
    net en_s3 86.2 [concat [strips MSIN3 D] [strips MSIP3 D] MPH/G]
    net hold_bot 87.2 [concat [strips MHB D] @-1.5,87.2,3]

    # header outputs above the pmos row
    net vcch 100.5 [concat [strips MPH D] @26,100.5,3]
    net vccu 101.5 [concat [strips MPU D] @27.5,101.5,3]
    net vccb 102.5 [concat [strips MPB D] @29,102.5,3]
    net vccr 103.5 [concat [strips MPR D] @30.5,103.5,3] 0.8

    # ports on the top edge
    foreach {name x y} {vss -12 59.0  vcc -10.5 74.0  en -9 75.2  en_b -7.5 78.2  en_d -6 79.2
            en_bl -4.5 80.2  en_hold -3 82.2  hold_bot -1.5 87.2  vcch 26 100.5  vccu 27.5 101.5
            vccb 29 102.5  vccr 30.5 103.5} {
        pin $name $x $y $top
    }
    lassign [term CK/T] kx ky
    stack $kx $ky 4 5
    pin keep $kx $ky $top
}

# bias section, drawn into the subcell pa_core_bias

# bias MOS: gate contacts on top only, the gate picked off above its contact; w is per finger
proc bias_mos {inst gen x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    set botc [expr {$gen eq "sg13_hv_pmos"}]
    magic::gencell sg13g2::$gen $inst topc 1 botc $botc viagate 0 {*}$args
    select cell $inst
    set bb [box values]
    select clear
    set cy [expr {([lindex $bb 1]+[lindex $bb 3])/2.0}]
    # gate contact brought up on metal1, clear of the strips' metal2
    foreach g {G G0 G1 G2 G3 G4 G5 G6 G7 G8 G9} {
        box -999um -999um -999um -999um
        findlabel $inst/$g
        set b [box values]
        if {[lindex $b 0] == -999} continue
        set gx [expr {([lindex $b 0]+[lindex $b 2])/2.0}]
        set gy [expr {([lindex $b 1]+[lindex $b 3])/2.0}]
        rect metal1 [expr {$gx-0.13}] [expr {$gy-0.1}] [expr {$gx+0.13}] [expr {$gy+0.7}]
        setterm $inst $g $gx [expr {$gy+0.5}] 1
        if {$botc} {
            set by [expr {2*$cy-$gy}]
            rect metal1 [expr {$gx-0.13}] [expr {$by-0.7}] [expr {$gx+0.13}] [expr {$by+0.1}]
        }
    }
    # well tie ring: a metal1 tab at its lower left
    box -999um -999um -999um -999um
    findlabel $inst/B
    set b [box values]
    if {[lindex $b 0] != -999} {
        box -999um -999um -999um -999um
        select cell $inst
        set bb [box values]
        set bx [expr {[lindex $bb 0]+0.9}]
        set by [expr {([lindex $b 1]+[lindex $b 3])/2.0}]
        rect metal1 [expr {$bx-0.21}] [expr {$by-0.3}] [expr {$bx+0.21}] [expr {$by+0.08}]
        setterm $inst B $bx [expr {$by-0.1}] 1
        select clear
    }
}

# diode connection on metal1, for units drawn with bs -1 and cs 1
proc bias_diode {inst} {
    lassign $::TERM($inst/E) x y
    rect metal1 [expr {$x-1.61}] [expr {$y-1.25}] [expr {$x-1.19}] [expr {$y+1.26}]
    rect metal1 [expr {$x-1.61}] [expr {$y+1.02}] [expr {$x-0.9}] [expr {$y+1.26}]
}

# The gate contact sits 0.415 um from the strips on either side, too close for
# a strip to pass it on metal4. The tab moves the gate pick-off sideways.
proc bias_tab {inst side {length 1.2}} {
    lassign [term $inst/G] gx gt
    set gy [expr {$gt-0.5}]
    set tx [expr {$gx+$side*$length}]
    rect metal1 $gx [expr {$gy-0.08}] $tx [expr {$gy+0.08}]
    sq metal1 $tx $gy 0.42
    setterm $inst GX $tx $gy 1
}

# Strips of the 0.3 and 0.5 um devices fall below the metal1 and metal2
# minimum area. A metal1 extension and a metal2 pad bring them up to it.
proc bias_pad {inst t dx dy} {
    lassign [term $inst/$t] x y
    if {$dx != 0} { rect metal1 $x [expr {$y-0.105}] [expr {$x+$dx}] [expr {$y+0.105}] }
    if {$dy != 0} { rect metal1 [expr {$x-0.15}] $y [expr {$x+0.15}] [expr {$y+$dy}] }
    sq metal2 $x $y 0.42
}

# strip k of a multi-finger device (the generator leaves the last one unlabelled)
proc bias_strip {inst k} {
    lassign [term $inst/D0] x0 y
    lassign [term $inst/S1] x1
    return "@[expr {$x0+$k*($x1-$x0)}],$y,2"
}

# substrate tie centred on a vss trunk
proc bias_tie {inst x y} {
    tap $inst ptap1 [expr {$x-0.39}] [expr {$y-0.39}]
    return $inst/T
}

# top-edge pin and its drop points
proc bias_pin {name x w top} {
    rect metal3 [expr {$x-$w/2.}] [expr {$top-1}] [expr {$x+$w/2.}] $top
    box [um [expr {$x-$w/2.}]] [um [expr {$top-1}]] [um [expr {$x+$w/2.}]] [um $top]
    label $name c metal3
    port make
    set y [expr {$top-0.8}]
    if {$w < 2} { return [list "@$x,$y,3"] }
    return [list "@[expr {$x-1}],$y,3" "@$x,$y,3" "@[expr {$x+1}],$y,3"]
}

# point on the bottom plate of a MIM (its B terminal on metal5)
proc bias_plate {inst x y} {
    lassign $::TERM($inst/B) bx by
    lassign $::TERM($inst/T) tx ty
    set half [expr {$ty-$by-2.1+0.6}]
    if {abs($x-$bx) > $half-0.3 || abs($y-$by) > $half-0.3} { error "$x,$y is off the plate of $inst" }
    return "@$x,$y,5"
}

# wide metal4 rail between trunks of one net
proc bias_rail {x y1 y2 w} { vwire metal4 $x $y1 $y2 $w }

proc draw_bias {} {
    set H 57.5
    set pitch 6.7
    set x0 8.0

    # follower and replica rows
    set yF 32.2
    set yG 24.3
    foreach name {QF_1 QF_2 QFR_1 QF_3 QF_4 QFR_2 QF_5 QF_6} i {0 1 2 3 4 5 6 7} {
        npn $name [expr {$x0+$i*$pitch}] $yF
    }
    foreach name {QGB QG_1 QG_2 QGR QG_3 QG_4 QRT} p {0 1.5 2.5 3.5 4.5 5.5 7} {
        npn $name [expr {$x0+0.5+$p*$pitch}] $yG 1 -1
    }

    # load and pull-down arrays
    foreach name {RL_1 RL_2 RL_3 RL_4 RLR RL_5 RL_6 RL_7 RL_8} k {0 1 2 3 4 5 6 7 8} {
        res $name rppd_1x5p92 1 5.92 [expr {60+2*$k}] 31.3
    }
    res RCR rppd_1x4p9 1 4.9 78 31.3
    foreach name {RPD_1 RPD_2 RPDR_1 RPD_3 RPD_4 RPDR_2 RPD_5 RPD_6} k {0 1 2 3 4 5 6 7} {
        res $name rppd_1x6p56 1 6.56 [expr {60+2*$k}] 17.8
    }

    # pull-down devices and switches
    set yM 4.5
    bias_mos MGS sg13_hv_nmos 10.647 $yM w 10 l 0.45 nf 4 conn_gates 1
    bias_mos MG sg13_hv_nmos 20.048 $yM w 12.175 l 0.45 nf 8 conn_gates 1
    bias_mos MGR sg13_hv_nmos 29.148 $yM w 12 l 0.45 nf 1
    bias_mos MSGR sg13_hv_nmos 31.798 6.0 w 1 l 0.45 nf 1
    bias_mos MN3R sg13_hv_nmos 35.848 6.0 w 0.5 l 0.45 nf 1
    bias_mos MN3 sg13_hv_nmos 44.448 6.0 w 1 l 0.45 nf 1
    bias_tab MGS -1
    # MG's tab runs from its first gate past all eight
    bias_tab MG 1 [expr {1.2+7*0.83}]
    bias_tab MGR -1
    bias_tab MSGR 1
    bias_tab MN3 1
    bias_tab MN3R 1
    bias_pad MN3R D 0 0
    bias_pad MN3R S 0 0

    # clamp row
    set yD2 39.7
    foreach name {QM_1 QM_2 QM2_1 QM2_2} i {0 1 2 3} {
        npn $name [expr {$x0+$i*$pitch}] $yD2
        bias_diode $name
    }
    res RC rppd_4x4p35 4 4.35 33.5 38.05
    bias_mos MSCQ sg13_hv_nmos 39.5 39.0 w 1 l 0.45 nf 1
    bias_tab MSCQ -1

    # upper-base divider row
    set yD1 47.2
    res RU1 rppd_4x2p9 4 2.9 4.5 45.0
    foreach name {QDU1_1 QDU1_2 QDU1_3 QDU2_1 QDU2_2 QDU2_3} i {0 1 2 3 4 5} {
        npn $name [expr {13.0+$i*$pitch}] $yD1
        bias_diode $name
    }
    res RU2 rppd_4x3p2 4 3.2 51.0 45.0
    bias_mos MUB sg13_hv_nmos 57.0 38.0 w 14 l 0.45 nf 1
    bias_mos MSUX sg13_hv_nmos 59.5 45.0 w 1 l 0.45 nf 1
    bias_mos MSDU sg13_hv_nmos 62.5 45.0 w 1 l 0.45 nf 1
    bias_mos MKU sg13_hv_nmos 65.5 45.0 w 0.3 l 0.45 nf 1
    bias_mos MKUB sg13_hv_pmos 68.5 45.0 w 0.3 l 0.45 nf 1
    foreach name {MSUX MSDU MKU} { bias_tab $name 1 }
    bias_tab MKUB 1 1.5
    bias_pad MKU D 0 -0.5
    bias_pad MKU S 0 -0.5
    bias_pad MKUB D -0.45 0
    bias_pad MKUB S 0.45 0
    ntie TKUB 72.5 45.77
    rect nwell 70.8 45.0 71.4 46.54

    # Tail mirror. MPM2 is drawn as six fingers of the MPM1 unit to keep the
    # mirror ratio on matched fingers.
    bias_mos MTD sg13_hv_nmos 40.0 6.5 w 4 l 0.45 nf 1
    bias_mos MSTG sg13_hv_nmos 47.5 6.0 w 1 l 0.45 nf 1
    bias_mos MSPM sg13_hv_nmos 55.0 6.0 w 1 l 0.45 nf 1
    bias_tab MTD -1
    bias_tab MSTG 1
    bias_tab MSPM 1
    bias_mos MPM1 sg13_hv_pmos 60.378 6.5 w 2 l 1 nf 1
    bias_mos MPM2 sg13_hv_pmos 63.92 6.5 w 2 l 1 nf 6 conn_gates 1
    rect nwell 63.2 6.5 64.0 9.74
    ntie TPM 75.5 8.12
    rect nwell 73.6 6.92 74.4 9.32
    cap CTG cmim_10 10 82.0 1.0

    # gb reference and tail resistors
    foreach {name cell l} {RGB rppd_1x30p68 30.68 RGB1 rppd_1x26 26 RGB2 rppd_1x30p68 30.68 RRT rppd_1x31p46 31.46} x {82 84 86 88} {
        res $name $cell 1 $l $x 23.1
    }

    # capacitor column
    cap CUC cmim_20 20 94.1 0.6
    cap CCQ cmim_18p3 18.3 94.1 25.1
    cap CH cmim_5p8 5.8 94.1 45.0
    cap CGB cmim_8 8 105.6 45.0

    # cascode reference
    res RUC2 rppd_1x92 1 23 116.0 23.1 4
    res RUC1 rppd_1x12 1 12 124.0 42.72
    res RUC3 rppd_1x18p2 1 18.2 126.0 35.82
    cap CUH cmim_10 10 116.3 1.0
    bias_mos MSUC sg13_hv_nmos 127.348 6.0 w 2 l 0.45 nf 1
    bias_tab MSUC 1

    # loop amplifier
    res RI rppd_1x19p2 1 19.2 128.0 23.1
    res RZ rppd_1x10 1 10 130.0 23.1
    bias_mos MIB sg13_hv_nmos 130.0 6.0 w 1 l 0.45 nf 1
    bias_tab MIB 1
    npn QI 135.5 11.0
    res REI rppd_1x3p6 1 3.6 139.5 7.0
    cap CC cmim_8p1 8.1 132.5 26.0

    # substrate ties
    set ties {}
    foreach x {17.0 38.0 52.0 58.1 70.0 115.2 128.33 137.0} {
        lappend ties [bias_tie TS[expr {[llength $ties]+1}] $x 1.5]
    }
    set tie_clamp [bias_tie TSC 45.5 36.8]
    set tie_loads [bias_tie TSR 76.5 16.5]
    set tie_top [bias_tie TST 90.5 54.84]

    # pins
    foreach {name x w} {
        en_b 0.6 1  vb 2.0 1  n3 3.4 1  en_hold 4.8 1  ub 9.5 1  vccu 16.4 3  vccb 36.45 3
        keep 65.8 1  vcc 74.5 3  tg 77.5 1  vccr 80.3 3  vbr 83.5 1  vss 90.5 3
        ubc 125.5 1  ubh 127.5 1  ibias 141.0 1
    } {
        set pin($name) [bias_pin $name $x $w $H]
    }
    set pin(en_d) [bias_pin en_d [lindex [term MUB/G] 0] 1 $H]
    set pin(en_bl) [bias_pin en_bl [lindex [term MSUX/GX] 0] 1 $H]
    set pin(pdk) [bias_pin pdk [lindex [term MKU/GX] 0] 1 $H]
    set pin(pdk_b) [bias_pin pdk_b [lindex [term MKUB/GX] 0] 1 $H]

    # upper-base divider
    net ux 49.7 {QDU2_1/E QDU2_2/E QDU2_3/E RU2/2 MSUX/D}
    net du 50.5 {QDU1_1/E QDU1_2/E QDU1_3/E QDU2_1/C QDU2_2/C QDU2_3/C MSDU/D}
    net ub 51.3 [concat {RU1/2 QDU1_1/C QDU1_2/C QDU1_3/C MSUX/S MSDU/S MKU/D MKUB/S} $pin(ub)]
    net keep 52.1 [concat {MKU/S MKUB/D} $pin(keep)]
    net en_bl 52.9 [concat {MSUX/GX MSDU/GX} $pin(en_bl)]
    net pdk 52.9 [concat {MKU/GX} $pin(pdk)]
    net pdk_b 52.9 [concat {MKUB/GX} $pin(pdk_b)]
    net en_d 53.7 [concat {MUB/G} $pin(en_d)]
    net vcc 53.7 [concat {TKUB/T TPM/T} $pin(vcc)] 1.0
    net vccu 43.7 [concat {RU1/1} $pin(vccu)] 1.0
    net ubot 44.0 {RU2/1 MUB/D}

    # clamp
    net vccb 43.7 [concat {RC/2} $pin(vccb)] 1.0
    net cq 34.5 {QM_1/C QM_2/C RC/1 MSCQ/D QF_1/C QF_2/C QF_3/C QF_4/C QF_5/C QF_6/C CCQ/T} 1.2
    net cm 35.8 {QM_1/E QM_2/E QM2_1/C QM2_2/C}

    # follower, replica and loads
    net n3 30.3 [concat {QF_1/B QF_2/B QF_3/B QF_4/B QF_5/B QF_6/B QG_1/C QG_2/C QG_3/C QG_4/C MN3/D} \
        {RL_1/1 RL_2/1 RL_3/1 RL_4/1 RL_5/1 RL_6/1 RL_7/1 RL_8/1} $pin(n3)] 0.6
    net n3r 29.4 {QFR_1/B QFR_2/B QGR/C RLR/1 MN3R/D}
    net cfr 28.6 {QFR_1/C QFR_2/C RCR/1}
    net vbr 27.8 [concat {QFR_1/E QFR_2/E RPDR_1/2 RPDR_2/2 QRT/B} $pin(vbr)]
    net vb 26.6 [concat {QF_1/E QF_2/E QF_3/E QF_4/E QF_5/E QF_6/E} \
        {RPD_1/2 RPD_2/2 RPD_3/2 RPD_4/2 RPD_5/2 RPD_6/2} $pin(vb)] 1.2

    # trunks under the QG row
    set gd [list QG_1/E QG_2/E QG_3/E QG_4/E]
    foreach k {1 3 5 7} { lappend gd [bias_strip MG $k] }
    foreach k {1 3} { lappend gd [bias_strip MGS $k] }
    net en_hold 18.1 [concat {MGS/GX} $pin(en_hold)]
    net gb 18.9 {QGB/C QG_1/B QG_2/B QGR/B QG_3/B QG_4/B RGB/1 RGB1/1 CGB/T}
    net gbm 19.7 {QGB/B @85.5,19.7,3}
    net h 20.5 {MG/GX MGR/GX QI/C RI/1 RZ/1 CH/T}
    net gd 21.3 $gd
    net gdr 22.1 {QGR/E MGR/D MSGR/D}
    net pm 21.3 {QRT/C MSPM/D MPM1/D MPM1/G MPM2/G}
    net ert 22.1 {QRT/E RRT/1}

    # gb reference tops
    net gbm 55.6 {RGB1/2 RGB2/2 @85.5,55.6,3}
    join 85.5 19.7 55.6

    # tail mirror
    set tg [list MTD/D MTD/GX MSTG/D CTG/T]
    foreach k {0 2 4 6} { lappend tg [bias_strip MPM2 $k] }
    net tg 5.5 [concat $tg $pin(tg)]

    # cascode reference
    net ubc 24.0 [concat {CUC/T RUC2/1 RUC3/1 MSUC/D} $pin(ubc)]
    net ubh 55.8 [concat {RUC1/2 RUC3/2 CUH/T} $pin(ubh)]

    # loop amplifier
    net hz 35.3 {RZ/2 CC/T}
    net ei 13.0 {QI/E REI/2}
    net ibias 4.5 [concat {QI/B MIB/D} [bias_plate CC 133.0 27.0] $pin(ibias)]

    # vccr trunks on one rail
    set rail 80.3
    set vccr [list MPM1/S [bias_plate CTG 83.5 8.0]]
    foreach k {1 3 5} { lappend vccr [bias_strip MPM2 $k] }
    net vccr 4.3 [concat $vccr [list @$rail,4.3,3]] 1.0
    net vccr 38.8 [concat {RL_1/2 RL_2/2 RL_3/2 RL_4/2 RLR/2 RL_5/2 RL_6/2 RL_7/2 RL_8/2 RCR/2} \
        [list @$rail,38.8,3] {RUC1/1 RI/2} [bias_plate CH 95.2 46.2] [bias_plate CGB 106.5 45.5]] 1.5
    net vccr 55.3 [concat {RGB/2} [list @$rail,55.3,3] $pin(vccr)] 1.5
    bias_rail $rail 4.3 55.3 1.0

    # vss trunks on two rails
    set left 58.1
    set right 92.9
    set vss [list QGB/E MGR/S MSGR/S MN3/S MN3R/S MTD/S MSTG/S MSPM/S RUC2/2 MSUC/S MIB/S REI/1 \
        [bias_plate CUC 95.0 3.0] [bias_plate CUH 117.0 3.0]]
    foreach k {0 2 4 6 8} { lappend vss [bias_strip MG $k] }
    foreach k {0 2 4} { lappend vss [bias_strip MGS $k] }
    net vss 1.5 [concat $vss $ties [list @$left,1.5,3 @$right,1.5,3]] 1.5
    net vss 16.5 [concat {RPD_1/1 RPD_2/1 RPDR_1/1 RPD_3/1 RPD_4/1 RPDR_2/1 RPD_5/1 RPD_6/1 RGB2/1} \
        $tie_loads [list @$left,16.5,3]] 1.2
    net vss 36.8 [concat {QM2_1/E QM2_2/E MSCQ/S MUB/S} $tie_clamp [list @$left,36.8,3]] 1.0
    net vss 30.0 [list [bias_plate CCQ 94.2 30.0] @$right,30.0,3] 1.0
    net vss 54.84 [concat {RRT/2} $tie_top [list @$right,54.84,3] $pin(vss)] 1.0
    bias_rail $left 1.5 36.8 0.6
    bias_rail $right 1.5 54.84 0.6

    # en_b, top and bottom trunks on the edge lane
    net en_b 52.1 [concat {MSCQ/GX @0.6,52.1,3} $pin(en_b)]
    net en_b 3.0 {MSGR/GX MN3/GX MN3R/GX MSTG/GX MSPM/GX MSUC/GX MIB/GX @0.6,3.0,3}
    join 0.6 3.0 52.1
}

# subcells below the channel: the top edge of each sits at TOP, and the channel
# trunks drop onto their pins
set TOP -91.0
proc part {cell draw x} {
    set ::NOTES {}
    load $cell -silent
    $draw
    if {[check_nets]} { error "$cell: nets too close, see the CLASH lines" }
    select top cell
    set bb [box values]
    set dy [expr {$::TOP-[lindex $bb 3]}]
    load pa_core -silent
    box [um $x] [um $dy] [um $x] [um $dy]
    getcell $cell child 0 0 parent [um $x] [um $dy]
    return $dy
}
proc pins {x depth names} {
    foreach {name px} $names {
        lappend ::links($name) "@[expr {$x+$px}],[expr {$::TOP-$depth}],3"
        set ::pin($name) [list [expr {$x+$px}] [expr {$::TOP-$depth}]]
    }
}

set LOGIC_X 27
part pa_core_logic draw_logic $LOGIC_X
pins $LOGIC_X 0.5 {vss -12 vcc -10.5 en -9 en_b -7.5 en_d -6 en_bl -4.5 en_hold -3 hold_bot -1.5
    vcch 26 vccu 27.5 vccb 29 vccr 30.5 keep 32.5}
set BIAS_X -128
part pa_core_bias draw_bias $BIAS_X
pins $BIAS_X 0.8 {en_b 0.6 vb 2.0 n3 3.4 en_hold 4.8 ub 9.5 vccu 16.4 vccb 36.45 en_d 57.57 en_bl 61.27
    keep 65.8 pdk 67.27 pdk_b 71.19 vcc 74.5 tg 77.5 vccr 80.3 vbr 83.5 vss 90.5 ubc 125.5 ubh 127.5 ibias 141.0}

# the output stage in the top cell
set NOTES {}
load pa_core -silent
rf_axis
set side -1
rf_side p
set side 1
rf_side n
rf_ook
rf_nets
if {[check_nets]} { error "pa_core: nets too close, see the CLASH lines" }

# ports of pa_core, in the schematic's order, each on its own metal3
foreach {name x y} [list in_p -66.2 -9.0  in_n 66.2 -9.0  vb [lindex $pin(vb) 0] [lindex $pin(vb) 1] \
        out_p -70.6 7.4  out_n 70.6 7.4  ook_p -95 -64.6  ook_n 95 -64.6  ibias 90.8 -85.2 \
        en [lindex $pin(en) 0] [lindex $pin(en) 1]  pdk 89.6 -83.2  pdk_b 88.4 -84.2  keep 87.2 -82.2 \
        vcc 86.0 -72.2  vss 92 -68.0] {
    sq metal3 $x $y 0.4
    box [um $x] [um $y] [um $x] [um $y]
    label $name c metal3
    port make
}

gds write pa_core.gds
quit -noprompt
