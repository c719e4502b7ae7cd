# Bias section of pa_core (cell pa_core_bias), drawn by draw_bias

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
    mos MGS sg13_hv_nmos 10.647 $yM w 10 l 0.45 nf 4 conn_gates 1
    mos MG sg13_hv_nmos 20.048 $yM w 12.175 l 0.45 nf 8 conn_gates 1
    mos MGR sg13_hv_nmos 29.148 $yM w 12 l 0.45 nf 1
    mos MSGR sg13_hv_nmos 31.798 6.0 w 1 l 0.45 nf 1
    mos MN3R sg13_hv_nmos 35.848 6.0 w 0.5 l 0.45 nf 1
    mos MN3 sg13_hv_nmos 44.448 6.0 w 1 l 0.45 nf 1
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
    mos MSCQ sg13_hv_nmos 39.5 39.0 w 1 l 0.45 nf 1
    bias_tab MSCQ -1

    # upper-base divider row
    set yD1 47.2
    res RU1 rppd_4x2p9 4 2.9 4.5 45.0
    foreach name {QDU1_1 QDU1_2 QDU1_3 QDU2_1 QDU2_2 QDU2_3} i {0 1 2 3 4 5} {
        npn $name [expr {13.0+$i*$pitch}] $yD1
        bias_diode $name
    }
    res RU2 rppd_4x3p2 4 3.2 51.0 45.0
    mos MUB sg13_hv_nmos 57.0 38.0 w 14 l 0.45 nf 1
    mos MSUX sg13_hv_nmos 59.5 45.0 w 1 l 0.45 nf 1
    mos MSDU sg13_hv_nmos 62.5 45.0 w 1 l 0.45 nf 1
    mos MKU sg13_hv_nmos 65.5 45.0 w 0.3 l 0.45 nf 1
    mos MKUB sg13_hv_pmos 68.5 45.0 w 0.3 l 0.45 nf 1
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
    mos MTD sg13_hv_nmos 40.0 6.5 w 4 l 0.45 nf 1
    mos MSTG sg13_hv_nmos 47.5 6.0 w 1 l 0.45 nf 1
    mos MSPM sg13_hv_nmos 55.0 6.0 w 1 l 0.45 nf 1
    bias_tab MTD -1
    bias_tab MSTG 1
    bias_tab MSPM 1
    mos MPM1 sg13_hv_pmos 60.378 6.5 w 2 l 1 nf 1
    mos MPM2 sg13_hv_pmos 63.92 6.5 w 2 l 1 nf 6 conn_gates 1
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
    mos MSUC sg13_hv_nmos 127.348 6.0 w 2 l 0.45 nf 1
    bias_tab MSUC 1

    # loop amplifier
    res RI rppd_1x19p2 1 19.2 128.0 23.1
    res RZ rppd_1x10 1 10 130.0 23.1
    mos MIB sg13_hv_nmos 130.0 6.0 w 1 l 0.45 nf 1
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
