# ------------------------------------------------------------------------------
# lna_core.tcl  -  drawn LNA core: lna, trim_dac and replica
# ------------------------------------------------------------------------------

# ---------------------------------------------------------------- devices
# MOS: name type W L nf units drain gate source body (W and nf are totals)
# resistors: name res width L count end_a end_b; MIM: name mim W L count top bottom
# Names taken twice in the schematics get .lna or .r (replica) here.
set devices {
    M1          nfet   320    0.15  80   8   out          gate      vss          vss
    MB          nfet    64    0.15  16   4   i_lna        xlna_vb        vsb          vss
    M1_dummy    nfet    32    0.15   8   8   vss          vss            vss          vss
    MBN         nfet     8    0.15   2   1   xlna_bleed   xlna_vb        vss          vss
    MBD         pfet    16    0.15   4   1   xlna_bleed   xlna_bleed     vdd          vdd
    MBL         pfet   480    0.15 120   6   out          xlna_bleed     vbleed       vbleed
    MK          nfet     6    2      3   3   xlna_pt      itrim          vss          vss
    MA1         pfet   128    0.5   32   1   xlna_amp_mirror xlna_drain_sense xlna_amp_tail xlna_amp_tail
    MA2         pfet   128    0.5   32   1   xlna_vb      xlna_out_sense xlna_amp_tail xlna_amp_tail
    MN1         nfet     8    2      2   1   xlna_amp_mirror xlna_amp_mirror vss        vss
    MN2         nfet     8    2      2   1   xlna_vb      xlna_amp_mirror vss          vss
    MT.lna      pfet    64    0.5   16   1   xlna_amp_tail xlna_pt       vdd          vdd
    MTD.lna     pfet    16    0.5    4   1   xlna_pt      xlna_pt        vdd          vdd
    RL          res     5.73  9.27   5       out          ld
    RF          res     5.73  7.0    1       xlna_fb      out
    RB          res     0.69  1      1       gate    xlna_vb
    RD1.lna     res     0.69 110     1       i_lna        xlna_drain_1
    RD2.lna     res     0.69 110     1       xlna_drain_1 xlna_drain_2
    RD3.lna     res     0.69 110     1       xlna_drain_2 xlna_drain_sense
    RD4.lna     res     0.69 113     1       xlna_drain_sense vss
    RO1         res     0.69 110     1       out          xlna_out_1
    RO2         res     0.69 110     1       xlna_out_1   xlna_out_2
    RO3         res     0.69 110     1       xlna_out_2   xlna_out_sense
    RO4         res     0.69 110     1       xlna_out_sense vss
    CF          mim    30    30      3       gate    xlna_fb
    CIN         mim    30    25      2       rf_g         gate
    CB          mim    30    30      1       xlna_vb      vss
    CO          mim    20    20      1       xlna_out_sense vss

    MI          nfet    52    2     26  26   itrim        itrim          vss          vss
    MC          nfet     8    2      4   4   xdac_pbias   itrim          vss          vss
    MPD         pfet   480    1      6   1   xdac_pbias   xdac_pbias     vdd          vdd
    MPL         pfet  5080    1     80   8   i_lna        xdac_pbias     vdd          vdd
    MPR         pfet   340    1      5   1   i_tail       xdac_rep_gate  vdd          vdd
    MPG         pfet   346    1      5   1   i_gate       xdac_rep_gate  vdd          vdd
    MSN         nfet     2    0.15   1   1   xdac_pbias   rep_en         xdac_rep_gate vss
    MSP         pfet     2    0.15   1   1   xdac_pbias   xdac_rep_en_n  xdac_rep_gate vdd
    MPU.dac     pfet     1    0.15   1   1   xdac_rep_gate rep_en        vdd          vdd
    MNA_rep_en  nfet     0.5  0.15   1   1   xdac_rep_en_n rep_en        vss          vss
    MPA_rep_en  pfet     1    0.15   1   1   xdac_rep_en_n rep_en        vdd          vdd

    MRP         nfet    80    0.15  20  10   rep_p        rep_gn        xrep_tail    vss
    MRN         nfet    80    0.15  20  10   rep_n        rep_gp        xrep_tail    vss
    PAIR_dummy  nfet     8    0.15   2   2   vss          vss            vss          vss
    MT          nfet  4760    0.7  170  17   xrep_tail    i_tail         vss          vss
    MTD         nfet   112    0.7    4   1   i_tail       i_tail         vss          vss
    MD          nfet   100.8  0.7    3   1   xrep_dummy   i_tail         vss          vss
    MG          nfet     4    0.15   1   1   xrep_gdiode  xrep_gdiode    vss          vss
    MSI         nfet    32    4      4   1   istring      istring        vss          vss
    MSB         nfet    32    4      4   1   xrep_sg_bot  istring        vss          vss
    MSK         nfet    33.1  4      4   1   xrep_sk_bot  istring        vss          vss
    MSF         nfet    32    4      4   1   xrep_sf      istring        vss          vss
    MSBS        nfet     2    0.15   1   1   xrep_gbot    xrep_on        xrep_sg_bot  vss
    MSKS        nfet     2    0.15   1   1   xrep_ref_bot xrep_on        xrep_sk_bot  vss
    MSFS        nfet     2    0.15   1   1   xrep_pstring xrep_on        xrep_sf      vss
    MPS         pfet    60    0.5    6   1   xrep_pstring xrep_pstring   vdd          vdd
    MPSG        pfet   190    0.5    5   1   i_gate       xrep_pstring   vdd          vdd
    MPOFF       pfet     1    0.15   1   1   xrep_pstring xrep_on        vdd          vdd
    RRP         res     5.73  9.27  10       rep_p        xrep_load_p
    RRPT        res     5.73  9.27  10       xrep_load_p  vdd
    RRN         res     5.73  9.27  10       rep_n        xrep_load_n
    RRNT        res     5.73  9.27  10       xrep_load_n  vdd
    RG          res     1.41  1.6    1       xrep_gdiode  i_gate
    RSG1        res     5.73 19.5    1       xrep_g1      i_gate
    RSG2        res     5.73 19.5    1       xrep_gbot    xrep_g1
    RSK1        res     5.73 19.5    1       xrep_k1      xrep_dummy
    RSK2        res     5.73 19.5    1       xrep_k2      xrep_k1
    RSK3        res     5.73 19.5    1       xrep_k3      xrep_k2
    RSK4        res     5.73 19.5    1       xrep_ref_bot xrep_k3
    RD1         res     5.73  9.27   1       xrep_d1      vdd
    RD2         res     5.73  9.27   1       xrep_dummy   xrep_d1
    RES_dummy   res     5.73  9.27   2       vss          vss
}

# DAC bit slices: mirror units, gate switch, gate clamp and code inverters
foreach {bit units} {code0 8 code1 16 code2 32 code3 64 half 4} {
    append devices "
    MC_$bit     nfet  [expr {2 * $units}]    2  $units $units   xdac_pbias    xdac_g_$bit    vss          vss
    MS_$bit     nfet     4    0.15   1   1   itrim         xdac_on_$bit   xdac_g_$bit  vss
    MOFF_$bit   nfet     0.5  0.15   1   1   xdac_g_$bit   xdac_off_$bit  vss          vss
    MNA_$bit    nfet     0.5  0.15   1   1   xdac_off_$bit $bit           vss          vss
    MPA_$bit    pfet     1    0.15   1   1   xdac_off_$bit $bit           vdd          vdd
    MNB_$bit    nfet     0.5  0.15   1   1   xdac_on_$bit  xdac_off_$bit  vss          vss
    MPB_$bit    pfet     1    0.15   1   1   xdac_on_$bit  xdac_off_$bit  vdd          vdd"
}

# replica inverters and swap transmission gates
foreach {stage input} {rep_en rep_en swap swap} {
    set first [expr {$stage eq "rep_en" ? "off" : "straight"}]
    set second [expr {$stage eq "rep_en" ? "on" : "crossed"}]
    append devices "
    MNA_$stage.r nfet    0.5  0.15   1   1   xrep_$first   $input         vss          vss
    MPA_$stage.r pfet    1    0.15   1   1   xrep_$first   $input         vdd          vdd
    MNB_$stage.r nfet    0.5  0.15   1   1   xrep_$second  xrep_$first    vss          vss
    MPB_$stage.r pfet    1    0.15   1   1   xrep_$second  xrep_$first    vdd          vdd"
}
foreach {name out nGate pGate source nW nnf pW pnf} {
    GT0 rep_gp straight crossed i_gate        8 2 16 4
    GB0 rep_gn straight crossed xrep_gbot     8 2 16 4
    GT1 rep_gn crossed  straight i_gate       8 2 16 4
    GB1 rep_gp crossed  straight xrep_gbot    8 2 16 4
    RT0 ref_p   straight crossed xrep_dummy   4 1  8 2
    RB0 ref_n   straight crossed xrep_ref_bot 4 1  8 2
    RT1 ref_n   crossed  straight xrep_dummy  4 1  8 2
    RB1 ref_p   crossed  straight xrep_ref_bot 4 1  8 2
} {
    append devices "
    MN$name     nfet    $nW   0.15  $nnf 1   $out  xrep_$nGate  $source  vss
    MP$name     pfet    $pW   0.15  $pnf 1   $out  xrep_$pGate  $source  vdd"
}

# ---------------------------------------------------------------- floorplan
# Each name places the next unit of that device; rows face the routing channel
# between them (row 1 below it, row 2 above it). The replica pair and its loads
# repeat in mirrored groups, so each side has the same centroid.
set pair_row [concat PAIR_dummy [lrepeat 5 MRP MRN MRN MRP] PAIR_dummy]
set resistor_row [concat RES_dummy [lrepeat 5 RRP RRN RRPT RRNT RRNT RRPT RRN RRP] RD1 RD2 RSG1 RSG2 RSK1 RSK2 RSK3 RSK4 RES_dummy]
# The DAC mirror is one common-centroid array of single-finger units, in
# dac_rows rows inside a ring of dummies.
set dac_array {MI MC MK MC_code0 MC_code1 MC_code2 MC_code3 MC_half}
set dac_rows  9

set row1 [concat MBD MBN RD1.lna RD2.lna RD3.lna RD4.lna RO1 RO2 RO3 RO4 MN1 MN2 $pair_row \
    [lrepeat 17 MT] MTD MD \
    $resistor_row RG MG MSI MSB MSK MSF MSBS MSKS MSFS]
set row2 [concat CB CO MA1 MA2 MT.lna MTD.lna \
    DAC_ARRAY MSN MSP MPU.dac MS_code0 MS_code1 MS_code2 MS_code3 MS_half \
    MOFF_code0 MOFF_code1 MOFF_code2 MOFF_code3 MOFF_half \
    MNA_code0 MNB_code0 MNA_code1 MNB_code1 MNA_code2 MNB_code2 MNA_code3 MNB_code3 MNA_half MNB_half \
    MNA_rep_en MNA_rep_en.r MNB_rep_en.r MNA_swap.r MNB_swap.r \
    MNGT0 MNGB0 MNGT1 MNGB1 MNRT0 MNRB0 MNRT1 MNRB1 \
    MPA_code0 MPB_code0 MPA_code1 MPB_code1 MPA_code2 MPB_code2 MPA_code3 MPB_code3 MPA_half MPB_half \
    MPA_rep_en MPA_rep_en.r MPB_rep_en.r MPA_swap.r MPB_swap.r \
    MPGT0 MPGB0 MPGT1 MPGB1 MPRT0 MPRB0 MPRT1 MPRB1 \
    MPOFF MPD [lrepeat 8 MPL] MPR MPG MPS MPSG]

# ---------------------------------------------------------------- channel
# m2 track widths in um: wide nets get a track each, the others share packed tracks
set track_width {vss 3.0 vdd 3.0 i_lna 1.0}
set track_default 0.4
set track_space   0.5
set lane          0.4
set out_dir       build/layout

# ---------------------------------------------------------------- drawing helpers
proc u {value} { return [expr {round($value * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1,$x2)}]] [u [expr {min($y1,$y2)}]] [u [expr {max($x1,$x2)}]] [u [expr {max($y1,$y2)}]]
    paint $layer
}

proc centered {layer x y w h} { rect $layer [expr {$x-$w/2}] [expr {$y-$h/2}] [expr {$x+$w/2}] [expr {$y+$h/2}] }

# via1 with m1 long in y and m2 long in x
proc via1 {x y} {
    centered m1 $x $y 0.26 0.40
    centered m2 $x $y 0.40 0.26
    centered via1 $x $y 0.26 0.26
}
proc column_via {x y} {
    centered m1 $x $y 0.26 0.40
    centered m2 $x $y 0.26 0.40
    centered via1 $x $y 0.26 0.26
}
proc via2 {x y} {
    centered m2 $x $y 0.40 0.30
    centered m3 $x $y 0.40 0.40
    centered via2 $x $y 0.28 0.28
}
proc via3 {x y} {
    centered m3 $x $y 0.50 0.50
    centered m4 $x $y 0.50 0.50
    centered via3 $x $y 0.32 0.32
}
proc mcon {x y} {
    centered li $x $y 0.40 0.17
    centered m1 $x $y 0.40 0.40
    centered mcon $x $y 0.17 0.17
}

# device placed with its bounding box from x0 on; returns its center and box
proc place {gen inst x0 yref align params} {
    box values [u $x0] [u $yref] [u $x0] [u $yref]
    magic::gencell sky130::$gen $inst {*}$params
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[u $x0] - $x1}]
    set dy [expr {$align eq "top" ? [u $yref] - $y2 : [u $yref] - $y1}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    foreach v {x1 y1 x2 y2} { set $v [expr {[set $v] / 200.0}] }
    return [list [expr {($x1+$x2)/2}] [expr {($y1+$y2)/2}] $x1 $y1 $x2 $y2]
}

# ---------------------------------------------------------------- device table
array set spec {}
set words [regexp -all -inline {\S+} $devices]
set order {}
for {set i 0} {$i < [llength $words]} {} {
    set name [lindex $words $i]
    set type [lindex $words [expr {$i+1}]]
    set size [expr {$type in {nfet pfet} ? 10 : 7}]
    set spec($name) [lrange $words [expr {$i+1}] [expr {$i+$size-1}]]
    lappend order $name
    incr i $size
}

load lna_core
snap internal
set lanes {}

proc lane_to {row x y net} {
    lappend ::lanes [list $x $y $net]
}

# ---------------------------------------------------------------- MOS unit
proc draw_mos {key inst row x0 yref} {
    lassign $::spec($key) type w l nf units drain gate source body
    set l [expr {double($l)}]
    set nf_unit [expr {$nf / $units}]
    set w_unit [expr {double($w) / $nf}]
    set w_unit [expr {round($w_unit * 200.0) / 200.0}]
    set align [expr {$row == 1 ? "top" : "bottom"}]
    lassign [place sky130_fd_pr__${type}_01v8 $inst [expr {$x0 + 0.9}] $yref $align \
        [list w $w_unit l $l nf $nf_unit guard 1]] xc yc x1 y1 x2 y2
    set pitch [expr {max($l + 0.29, 0.48)}]
    set top [expr {$yc + $w_unit / 2}]
    set pmos [expr {$type eq "pfet"}]

    # gate: poly bar over the top ends, m1 bar over the top contacts
    set first [expr {$xc - ($nf_unit - 1) / 2.0 * $pitch - $l / 2}]
    set last  [expr {$xc + ($nf_unit - 1) / 2.0 * $pitch + $l / 2}]
    rect poly $first [expr {$top + 0.10}] $last [expr {$top + ($pmos ? 0.485 : 0.44)}]
    set gy [expr {$top + ($pmos ? 0.32 : 0.275)}]
    set gx [expr {$xc - 0.4}]
    rect m1 [expr {min($first - 0.2, $gx - 0.2)}] [expr {$gy - 0.115}] [expr {max($last + 0.2, $gx + 0.2)}] [expr {$gy + 0.115}]
    centered m1 $gx $gy 0.40 0.26
    set gb [expr {2 * $yc - $gy}]
    rect m1 [expr {$first - 0.2}] [expr {$gb - 0.115}] [expr {$last + 0.2}] [expr {$gb + 0.115}]
    centered m2 $gx $gy 0.40 0.26
    centered via1 $gx $gy 0.26 0.26
    via2 $gx $gy
    lane_to $row $gx $gy $gate

    # body: guard ring's top side
    set by [expr {$top + ($pmos ? 0.83 : 0.785)}]
    set bx [expr {$xc + 0.4}]
    mcon $bx $by
    via1 $bx $by
    via2 $bx $by
    lane_to $row $bx $by $body

    # source and drain: a via on each column, m2 bars out to the side lanes
    set ys [expr {$w_unit >= 1 ? -$w_unit / 4 : 0}]
    set sx [expr {$x1 - 0.5}]
    set dx [expr {$x2 + 0.5}]
    set slast $sx
    set dfirst $dx
    for {set c 0} {$c <= $nf_unit} {incr c} {
        set cx [expr {$xc + ($c - $nf_unit / 2.0) * $pitch}]
        if {$c % 2 == 0} {
            column_via $cx [expr {$yc + $ys}]
            set slast $cx
        } else {
            column_via $cx [expr {$yc - $ys}]
            if {$dfirst == $dx} { set dfirst $cx }
        }
    }
    rect m2 $sx [expr {$yc + $ys - 0.13}] [expr {$slast + 0.13}] [expr {$yc + $ys + 0.13}]
    rect m2 [expr {$dfirst - 0.13}] [expr {$yc - $ys - 0.13}] $dx [expr {$yc - $ys + 0.13}]
    via2 $sx [expr {$yc + $ys}]
    via2 $dx [expr {$yc - $ys}]
    lane_to $row $sx [expr {$yc + $ys}] $source
    lane_to $row $dx [expr {$yc - $ys}] $drain
    return [expr {$dx + 0.5}]
}

# ---------------------------------------------------------------- resistor unit
proc draw_res {key inst row x0 yref} {
    lassign $::spec($key) type width l count end_a end_b
    set l [expr {double($l)}]
    set code [dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $width]
    set align [expr {$row == 1 ? "top" : "bottom"}]
    lassign [place sky130_fd_pr__res_high_po_$code $inst [expr {$x0 + 0.9}] $yref $align \
        [list l $l guard 1]] xc yc x1 y1 x2 y2
    set pad [expr {$l / 2 + 1.0}]
    set ax [expr {$x1 - 0.5}]
    set bx [expr {$x2 + 0.5}]
    foreach {x y net} [list $ax [expr {$yc + $pad}] $end_a $bx [expr {$yc - $pad}] $end_b] {
        via1 $xc $y
        rect m2 $xc [expr {$y - 0.13}] $x [expr {$y + 0.13}]
        via2 $x $y
        lane_to $row $x $y $net
    }
    set ry [expr {$yc + $l / 2 + 2.645}]
    mcon $xc $ry
    via1 $xc $ry
    via2 $xc $ry
    lane_to $row $xc $ry vss
    return [expr {$bx + 0.5}]
}

# ---------------------------------------------------------------- MIM unit
# Row 2 only: the units of one capacitor stand in one array with their plates
# joined, and both plates leave from the bottom edge, the top plate through m4.
proc draw_mim {key inst row x0 yref} {
    lassign $::spec($key) type w l count top bottom
    lassign [place sky130_fd_pr__cap_mim_m3_1 $inst [expr {$x0 + 1.5}] $yref bottom \
        [list w $w l $l nx $count ny 1]] xc yc x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 + 1.2) / $count}]
    set ty [expr {$y1 - 2.0}]

    # top plates: a stub from each down to an m4 bus below the array
    for {set k 0} {$k < $count} {incr k} {
        set stub [expr {$x1 + $k * $pitch + 4.0}]
        rect m4 [expr {$stub - 0.5}] $ty [expr {$stub + 0.5}] [expr {$y1 + 3.0}]
    }
    rect m4 [expr {$x1 + 3.5}] [expr {$ty - 0.5}] [expr {$stub + 0.5}] [expr {$ty + 0.5}]
    set tx [expr {$x1 + 4.0}]
    via3 $tx $ty
    centered m3 $tx $ty 0.40 0.50
    lane_to $row $tx $ty $top

    # bottom plates: m3 across the gaps, one stub out
    for {set k 1} {$k < $count} {incr k} {
        set gap [expr {$x1 + $k * $pitch}]
        rect m3 [expr {$gap - 1.3}] [expr {$y1 + 2.0}] [expr {$gap + 0.1}] [expr {$y1 + $l - 2.0}]
    }
    set bx [expr {$x1 + 8.0}]
    rect m3 [expr {$bx - 0.5}] [expr {$y1 - 1.0}] [expr {$bx + 0.5}] [expr {$y1 + 1.0}]
    lane_to $row $bx [expr {$y1 - 1.0}] $bottom
    return [expr {$x2 + 1.1}]
}

# ---------------------------------------------------------------- DAC array
# Units are dealt out in point-symmetric pairs from the center, each pair to the
# member with the smallest share so far, so every member's centroid is the
# array's center. Each array row has a small channel below it, and risers on
# the left join the channels and run down into the main channel.
proc dac_assign {rows} {
    set total 0
    foreach name $::dac_array {
        set count($name) [lindex $::spec($name) 3]
        set given($name) 0
        incr total $count($name)
    }
    set odd [lmap name $::dac_array { expr {$count($name) % 2 ? $name : [continue]} }]
    if {[llength $odd] > 1} { error "DAC array: only one member may have an odd unit count ($odd)" }
    set columns [expr {($total + $rows - 1) / $rows}]
    if {$columns % 2 == 0} { incr columns }
    set ci [expr {($rows - 1) / 2}]
    set cj [expr {($columns - 1) / 2}]
    set pairs {}
    for {set i 0} {$i < $rows} {incr i} {
        for {set j 0} {$j < $columns} {incr j} {
            set key [expr {$i * $columns + $j}]
            set mirror [expr {($rows - 1 - $i) * $columns + ($columns - 1 - $j)}]
            if {$key >= $mirror} { continue }
            lappend pairs [list [expr {hypot(($i - $ci) * 2.0, $j - $cj)}] $key $mirror]
        }
    }
    set cells [lrepeat [expr {$rows * $columns}] dummy]
    if {[llength $odd]} {
        lset cells [expr {$ci * $columns + $cj}] $odd
        incr given($odd)
    }
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair distance key mirror
        set best ""
        foreach name $::dac_array {
            if {$count($name) - $given($name) < 2} { continue }
            set share [expr {double($given($name)) / $count($name)}]
            if {$best eq "" || $share < $best_share} { set best $name; set best_share $share }
        }
        if {$best eq ""} { break }
        lset cells $key $best
        lset cells $mirror $best
        incr given($best) 2
    }
    foreach name $::dac_array {
        if {$given($name) != $count($name)} { error "DAC array: $name got $given($name) of $count($name) units" }
    }
    for {set i [expr {$rows - 1}]} {$i >= 0} {incr i -1} {
        set line [lmap member [lrange $cells [expr {$i * $columns}] [expr {($i + 1) * $columns - 1}]] {
            expr {$member eq "dummy" ? "." : [lsearch $::dac_array $member]}
        }]
        puts "DAC array row $i: [join $line {}]"
    }
    return [list $columns $cells]
}

proc draw_dac_array {x0} {
    set rows $::dac_rows
    lassign [dac_assign $rows] columns cells
    set name0 [lindex $::dac_array 0]
    lassign $::spec($name0) type w l nf
    set ::spec(dac.dummy) [list nfet [expr {double($w) / $nf}] $l 1 1 vss vss vss vss]
    set nets {vss}
    foreach name $::dac_array {
        lassign $::spec($name) type w l nf units drain gate source body
        set ::spec(dac.$name) [list $type [expr {double($w) / $nf}] $l 1 1 $drain $gate $source $body]
        foreach net [list $drain $gate $source $body] { if {$net ni $nets} { lappend nets $net } }
    }
    set riser_x {}
    foreach net $nets { lappend riser_x [expr {$x0 + 0.6 + 0.9 * [llength $riser_x]}] }
    set left [expr {[lindex $riser_x end] + 0.8}]

    set saved $::lanes
    set y 0.5
    set index 0
    for {set i -1} {$i <= $rows} {incr i} {
        set keys {}
        for {set j -1} {$j <= $columns} {incr j} {
            set key dac.dummy
            if {$i >= 0 && $i < $rows && $j >= 0 && $j < $columns} {
                set member [lindex $cells [expr {$i * $columns + $j}]]
                if {$member ne "dummy"} { set key dac.$member }
            }
            lappend keys $key
        }
        set track_nets [lsort -unique [concat {*}[lmap key $keys { lrange $::spec($key) 5 8 }]]]
        set base [expr {$y + [llength $track_nets] * 0.9 + 0.5}]

        set ::lanes {}
        set x $left
        foreach key $keys { set x [draw_mos $key dac_[incr index] 2 $x $base] }
        set units $::lanes

        # channel below the units: one track a net, joined to its riser
        set top $base
        foreach net $track_nets {
            set ty [expr {$y + 0.45 + 0.9 * [lsearch $track_nets $net]}]
            set rx [lindex $riser_x [lsearch $nets $net]]
            set reach $rx
            foreach entry $units {
                lassign $entry ux uy unet
                set top [expr {max($top, $uy)}]
                if {$unet ne $net} { continue }
                rect m3 [expr {$ux - 0.2}] [expr {$uy + 0.2}] [expr {$ux + 0.2}] [expr {$ty - 0.2}]
                via2 $ux $ty
                set reach [expr {max($reach, $ux)}]
            }
            rect m2 [expr {$rx - 0.3}] [expr {$ty - 0.2}] [expr {$reach + 0.3}] [expr {$ty + 0.2}]
            via2 $rx $ty
            lappend low($net) $ty
        }
        set y [expr {$top + 0.9}]
    }
    set ::lanes $saved
    foreach net $nets {
        set rx [lindex $riser_x [lsearch $nets $net]]
        set ys [lsort -real $low($net)]
        rect m3 [expr {$rx - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$rx + 0.2}] [expr {[lindex $ys end] + 0.2}]
        lane_to 2 $rx [lindex $ys 0] $net
    }
    return $x
}

# ---------------------------------------------------------------- rows
proc draw_row {row names yref} {
    set x 0.0
    array set used {}
    foreach name $names {
        set n [expr {[info exists used($name)] ? $used($name) : 0}]
        set used($name) [expr {$n + 1}]
        set inst "[string map {. _} $name]_$n"
        switch [expr {$name eq "DAC_ARRAY" ? "array" : [lindex $::spec($name) 0]}] {
            nfet - pfet { set x [draw_mos $name $inst $row $x $yref] }
            res         { set x [draw_res $name $inst $row $x $yref] }
            mim         { set x [draw_mim $name $inst $row $x $yref] }
            array       { set x [draw_dac_array $x] }
        }
    }
    foreach name [array names used] {
        if {$name eq "DAC_ARRAY"} { continue }
        set want [switch [lindex $::spec($name) 0] { nfet - pfet { lindex $::spec($name) 4 } res { lindex $::spec($name) 3 } mim { expr 1 } }]
        if {$used($name) != $want} { error "$name: $used($name) units placed, $want in the table" }
    }
    return $x
}

# ---------------------------------------------------------------- RF arrays
# Units come from the table generators; their pads are joined here instead of
# in the channel.
proc next_instance {name} {
    set n [expr {[info exists ::rf_used($name)] ? $::rf_used($name) : 0}]
    set ::rf_used($name) [expr {$n + 1}]
    return "[string map {. _} $name]_$n"
}

proc unit_pads {kind key x0 y0} {
    set saved $::lanes
    set ::lanes {}
    set x [draw_$kind $key [next_instance $key] 2 $x0 $y0]
    set pads $::lanes
    set ::lanes $saved
    return [list $x $pads]
}

proc via_stack {layers x y} {
    foreach layer $layers { $layer $x $y }
}

# Rows of identical unit sequences, bottom row at y0. Each row has its body line
# (m2) on its top edge, its gate bus (m4) just above and its output bus (m4)
# just below. A source or drain on the body net drops to the body line of the
# row below. Pads on any other net run up to the top as m3 spines, which only
# works because every row repeats the same sequence.
proc draw_array {rows x0 y0 top gate_net out_net body_net} {
    set y $y0
    set below [expr {$y0 - 3.0}]
    set result [dict create body [list $below] gate {} out {} spines {}]
    foreach row $rows {
        set x $x0
        set out_y [expr {$y - 1.5}]
        set units {}
        foreach key $row {
            lassign [unit_pads mos $key $x $y] x pads
            lappend units $pads
        }
        set body_y [lindex $units 0 1 1]
        set gate_y [expr {$body_y + 1.165}]
        foreach pads $units {
            lassign $pads gate body source drain
            lassign $gate gx gy net
            lassign $body bx by
            centered m3 $bx [expr {$by + 0.15}] 0.4 0.7
            if {$net eq $gate_net} {
                rect m3 [expr {$gx - 0.2}] [expr {$gy - 0.2}] [expr {$gx + 0.2}] $gate_y
                via3 $gx $gate_y
            } elseif {$net eq $body_net} {
                rect m3 [expr {$gx - 0.2}] [expr {$gy - 0.2}] [expr {$bx + 0.2}] [expr {$by + 0.2}]
            } else {
                dict lappend result spines [list $net $gx $gy]
            }
            foreach pad [list $source $drain] {
                lassign $pad px py net
                if {$net eq $out_net} {
                    rect m3 [expr {$px - 0.2}] $out_y [expr {$px + 0.2}] [expr {$py + 0.2}]
                    via3 $px $out_y
                } elseif {$net eq $body_net} {
                    rect m3 [expr {$px - 0.2}] $below [expr {$px + 0.2}] [expr {$py + 0.2}]
                    via2 $px $below
                } else {
                    dict lappend result spines [list $net $px $py]
                }
            }
        }
        set right [lindex $units end 3 0]
        dict lappend result body $body_y
        dict lappend result gate $gate_y
        dict lappend result out $out_y
        set below $body_y
        set y [expr {$body_y + 0.265 + 5.6}]
    }

    # spines: from the lowest pad of each column to the top
    set columns {}
    foreach spine [dict get $result spines] {
        lassign $spine net x y
        set key [format %.3f $x]
        if {![dict exists $columns $key]} { dict set columns $key [list $net $y] }
    }
    dict for {key entry} $columns {
        lassign $entry net y
        rect m3 [expr {$key - 0.2}] [expr {$y - 0.2}] [expr {$key + 0.2}] $top
    }
    dict set result spines $columns
    dict set result left [expr {$x0 + 0.4}]
    dict set result right $right
    return $result
}

proc hbus {layer y half x1 x2} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vbus {layer x half y1 y2} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# The patch keeps the label on paint of the top cell over a generator's plate.
proc port_label {net layer x y} {
    centered $layer $x $y 0.5 0.5
    box values [u $x] [u $y] [u $x] [u $y]
    label $net c $layer
}

# ---------------------------------------------------------------- placement
foreach name [concat $row1 $row2 $dac_array M1 MB M1_dummy MBL RL RF RB CF CIN] { set placed($name) 1 }
foreach name $order {
    if {![info exists placed($name)]} { error "$name is in the table but in no row" }
}

# ---------------------------------------------------------------- RF block
# Hand-placed left of row 1: CIN and CF against M1's gate side, RF between the
# CF bottom plates and M1's output spine, MBL and RL on the output side.
# Coordinates in um; rf_top is where its straps leave for the channel.
set rf_x       -112.0
set rf_y        -46.0
set rf_top       -2.4
set mbl_y       -22.8
set rl_y        -43.1
set rf_res_y    -75.0

set m1_rows  [lrepeat 4 {M1_dummy M1 MB M1 M1_dummy}]
set mbl_rows [lrepeat 2 {MBL MBL MBL}]

# M1 with MB
set m1 [draw_array $m1_rows $rf_x $rf_y $rf_top gate out vss]
set m1_right [dict get $m1 right]
set vss_x    [expr {$m1_right + 0.9}]
set out_x    [expr {$m1_right + 2.5}]
set gate_x   [expr {$rf_x - 4.5}]
foreach y [dict get $m1 body] {
    hbus m2 $y 0.15 [dict get $m1 left] $vss_x
    via2 $vss_x $y
}
foreach y [dict get $m1 gate] { hbus m4 $y 0.5 $gate_x [expr {$m1_right - 0.5}] }
foreach y [dict get $m1 out]  { hbus m4 $y 0.5 [dict get $m1 left] $out_x }
dict for {x entry} [dict get $m1 spines] {
    lassign $entry net
    set spine($net) $x
}

# RB: gate end on the gate spine, bias end into the street under the top row
set street_y [expr {[lindex [dict get $m1 body] end-1] + 2.5}]
lassign [unit_pads res RB [expr {$rf_x - 4.4}] [expr {$street_y - 1.91}]] x pads
lassign $pads gate_end bias_end ring
lassign $gate_end end_x end_y
via3 $end_x $end_y
hbus m3 $end_y 0.3 [expr {$gate_x - 0.3}] [expr {$end_x + 0.25}]
hbus m2 $street_y 0.15 [lindex $bias_end 0] $spine(xlna_vb)
centered m3 [lindex $bias_end 0] [expr {$street_y + 0.15}] 0.4 0.7
via2 $spine(xlna_vb) $street_y
lassign $ring ring_x ring_y
vbus m3 $ring_x 0.2 $ring_y $rf_top
lane_to 1 $ring_x $rf_top vss

# CIN: its bottom plate strip lies under the gate spine
lassign [place sky130_fd_pr__cap_mim_m3_1 [next_instance CIN] [expr {$gate_x - 31.84}] -57.5 bottom \
    {w 30 l 25 nx 1 ny 2}] xc yc cin_x1 cin_y1 cin_x2 cin_y2
port_label rf_g metal4 [expr {$cin_x1 + 15.0}] $yc

# RF: output end on the output spine, feedback end towards CF
lassign [unit_pads res RF [expr {$out_x - 8.79}] $rf_res_y] x pads
lassign $pads fb_end out_end ring
lassign $fb_end fb_x fb_y
via3 $fb_x $fb_y
via3 {*}[lrange $out_end 0 1]
lassign $ring ring_x ring_y
hbus m3 $ring_y 0.2 [expr {$ring_x - 0.2}] [expr {$vss_x + 0.2}]

# CF: one column of 3 units, top plates (gate) joined by a bus above it
set cf_right [expr {$fb_x - 1.5}]
lassign [place sky130_fd_pr__cap_mim_m3_1 [next_instance CF] [expr {$cf_right - 31.86}] [expr {$cin_y1 - 3.0}] top \
    {w 30 l 30 nx 1 ny 3}] xc yc cf_x1 cf_y1 cf_x2 cf_y2
rect m4 [expr {$cf_x1 + 0.4}] [expr {$cf_y2 - 0.5}] [expr {$cf_x1 + 30.0}] [expr {$cf_y2 + 1.5}]
hbus m4 $fb_y 0.5 [expr {$cf_x2 - 0.52}] [expr {$fb_x + 0.25}]

# gate spine: CF bus up to the top gate bus, over CIN's bottom plate strip
vbus m4 $gate_x 0.5 [expr {$cf_y2 + 0.5}] [expr {[lindex [dict get $m1 gate] end] + 0.5}]
port_label gate metal4 $gate_x [expr {$cin_y1 + 2.0}]

# output spine and the vss spine beside it
vbus m4 $out_x 0.5 [lindex $out_end 1] $rf_top
vbus m3 $vss_x 0.2 $ring_y $rf_top
via3 $out_x $rf_top
lane_to 1 $out_x $rf_top out
lane_to 1 $vss_x $rf_top vss
port_label out metal4 $out_x [expr {$rf_top - 2.0}]

# MB's drain, gate and source spines
lane_to 1 $spine(i_lna) $rf_top i_lna
lane_to 1 $spine(xlna_vb) $rf_top xlna_vb
port_label vsb metal3 $spine(vsb) [expr {$rf_top - 0.3}]

# MBL
set mbl_x [expr {$out_x + 1.5}]
set mbl [draw_array $mbl_rows $mbl_x $mbl_y $rf_top xlna_bleed out vbleed]
set mbl_right [dict get $mbl right]
set vbleed_x [expr {$mbl_right + 0.9}]
set bleed_x  [expr {$mbl_right + 2.5}]
foreach y [dict get $mbl body] {
    hbus m2 $y 0.15 [dict get $mbl left] $vbleed_x
    via2 $vbleed_x $y
}
foreach y [dict get $mbl gate] { hbus m4 $y 0.5 [dict get $mbl left] $bleed_x }
foreach y [dict get $mbl out]  { hbus m4 $y 0.5 $out_x [expr {$mbl_right + 0.25}] }
vbus m3 $vbleed_x 0.2 [lindex [dict get $mbl body] 0] $rf_top
vbus m4 $bleed_x 0.5 [expr {[lindex [dict get $mbl gate] 0] - 0.5}] $rf_top
via3 $bleed_x $rf_top
lane_to 1 $bleed_x $rf_top xlna_bleed
port_label vbleed metal3 $vbleed_x [expr {$rf_top - 0.3}]

# RL: output ends up to a bus above the row, ld ends down to one below
set x $mbl_x
set rl_out_y [expr {$rl_y + 15.09 + 1.2}]
set rl_ld_y  [expr {$rl_y - 1.0}]
for {set k 0} {$k < 5} {incr k} {
    lassign [unit_pads res RL $x $rl_y] x pads
    lassign $pads out_pad ld_pad ring
    lassign $out_pad px py
    vbus m3 $px 0.2 [expr {$py - 0.2}] $rl_out_y
    via3 $px $rl_out_y
    lassign $ld_pad px py
    vbus m3 $px 0.2 $rl_ld_y [expr {$py + 0.2}]
    via3 $px $rl_ld_y
    lassign $ring ring_x ring_y
    centered m3 $ring_x [expr {$ring_y - 0.15}] 0.4 0.7
}
hbus m4 $rl_out_y 0.5 $out_x $px
hbus m4 $rl_ld_y 0.5 [expr {$mbl_x + 0.4}] $px
hbus m2 $ring_y 0.15 $vss_x $ring_x
via2 $vss_x $ring_y
port_label ld metal4 [expr {$px - 1.0}] $rl_ld_y

if {$x > -20.0 || $bleed_x > -20.0} { error "RF block reaches the channel risers (right edge at [format %.1f [expr {max($x, $bleed_x)}]] um)" }
foreach {name want} {M1 8 MB 4 M1_dummy 8 MBL 6 RL 5 RF 1 RB 1 CF 1 CIN 1} {
    if {$rf_used($name) != $want} { error "RF block: $rf_used($name) units of $name placed, $want expected" }
}

set width1 [draw_row 1 $row1 0.0]
set lanes1 $lanes

# row 2 is drawn in a cell of its own and placed once the channel is known
set lanes {}
load lna_core_row2
snap internal
set width2 [draw_row 2 $row2 0.0]
set lanes2 $lanes
select top cell
lassign [box values] row2_left row2_bottom
load lna_core

# ---------------------------------------------------------------- channel
# Row 1 straps reach the lower half, row 2 straps the upper half. A net in both
# halves is joined by a riser left of the rows, so no strap crosses another.
foreach row {1 2} {
    foreach entry [set lanes$row] {
        lassign $entry x y net
        lappend reach($row,$net) $x
    }
}
set risers {}
foreach key [lsort [array names reach 1,*]] {
    set net [string range $key 2 end]
    if {[info exists reach(2,$net)]} { lappend risers $net }
}
foreach net $risers {
    set x [expr {-1.0 - 0.9 * [lsearch $risers $net]}]
    lappend reach(1,$net) $x
    lappend reach(2,$net) $x
}

# tracks packed from each half's row side; wide nets get their own track
proc pack {row base} {
    upvar reach reach track track track_w track_w
    set spans {}
    foreach key [array names reach $row,*] {
        set net [string range $key 2 end]
        set xs [lsort -real $reach($key)]
        lappend spans [list $net [expr {[lindex $xs 0] - 0.6}] [expr {[lindex $xs end] + 0.6}]]
    }
    set y $base
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        if {![dict exists $::track_width $net]} { continue }
        set width [dict get $::track_width $net]
        set track($row,$net) [list [expr {$y + $width / 2}] $left $right]
        set track_w($row,$net) $width
        set y [expr {$y + $width + $::track_space}]
    }
    set slots {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        if {[dict exists $::track_width $net]} { continue }
        set slot 0
        while {$slot < [llength $slots] && [lindex $slots $slot] > $left - $::track_space} { incr slot }
        if {$slot == [llength $slots]} { lappend slots $right } else { lset slots $slot $right }
        set track($row,$net) [list [expr {$y + $slot * ($::track_default + $::track_space) + $::track_default / 2}] $left $right]
        set track_w($row,$net) $::track_default
    }
    return [expr {$y + [llength $slots] * ($::track_default + $::track_space)}]
}
set middle [pack 1 1.0]
set channel_top [pack 2 [expr {$middle + 1.0}]]
set row2_base [expr {$channel_top + 0.5}]
box values 0 0 0 0
getcell lna_core_row2
select cell lna_core_row2_0
lassign [box values] left bottom
set dx [expr {$row2_left - $left}]
set dy [expr {[u $row2_base] - ($bottom - $row2_bottom)}]
if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
move n $dy

# ---------------------------------------------------------------- straps
foreach row {1 2} {
    set shift [expr {$row == 2 ? $row2_base : 0.0}]
    foreach entry [set lanes$row] {
        lassign $entry x y net
        set y [expr {$y + $shift}]
        set ty [lindex $track($row,$net) 0]
        set sign [expr {$row == 1 ? 1 : -1}]
        rect m3 [expr {$x - $lane / 2}] [expr {$y - 0.2 * $sign}] [expr {$x + $lane / 2}] [expr {$ty + 0.2 * $sign}]
        via2 $x $ty
    }
}
foreach net $risers {
    set x [expr {-1.0 - 0.9 * [lsearch $risers $net]}]
    set low [lindex $track(1,$net) 0]
    set high [lindex $track(2,$net) 0]
    rect m3 [expr {$x - $lane / 2}] [expr {$low - 0.2}] [expr {$x + $lane / 2}] [expr {$high + 0.2}]
    via2 $x $low
    via2 $x $high
}
foreach key [array names track] {
    lassign $track($key) y left right
    set net [string range $key 2 end]
    set half [expr {$track_w($key) / 2}]
    rect m2 $left [expr {$y - $half}] $right [expr {$y + $half}]
    box values [u [expr {$left + 0.2}]] [u $y] [u [expr {$left + 0.2}]] [u $y]
    label $net c metal2
}

# ---------------------------------------------------------------- output
select top cell
file mkdir $out_dir
gds write $out_dir/lna_core.gds
puts "lna_core: [llength $lanes1] and [llength $lanes2] straps, [llength $risers] risers, rows [format %.1f $width1] and [format %.1f $width2] um, channel [format %.1f $channel_top] um"
quit -noprompt
