# resamp layout: kit device generators in five rows, wired in m1 (vertical), m2 (tracks), m3 (trunks)

drc off

# start from an empty cell: load would otherwise read the last build's resamp.mag and paint over it
file delete -force resamp.mag
load resamp
cellname delete (UNNAMED)

# drawing helpers, all in um
source [file join [file dirname [info script]] draw.tcl]

proc tag {name layer x y {port 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
    if {$port > 0} {
        port make $port
    }
}

# Place a device with its gate contacts below the diffusion, its bounding box from x up and its
# diffusion from ybase up, and return {columns fingers pad_low pad_high}. The offsets are those of
# the kit generator (guard 0), which puts the bounding box at the box corner.
proc device {name type w l nf x ybase} {
    set pitch [expr {$l + 0.29}]
    if {[string match n* $type]} {
        set column0 [expr {$x + 0.145}]
        set finger0 [expr {$x + 0.29 + $l / 2.0}]
        set bottom [expr {$ybase - 0.44}]
        set pad [list [expr {$ybase - 0.39}] [expr {$ybase - 0.16}]]
    } else {
        set column0 [expr {$x + 0.325}]
        set finger0 [expr {$x + 0.47 + $l / 2.0}]
        set bottom [expr {$ybase - 0.5}]
        set pad [list [expr {$ybase - 0.435}] [expr {$ybase - 0.205}]]
    }
    box [um $x] [um $bottom] [um $x] [um $bottom]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf m 1 guard 0 topc 0 botc 1

    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$column0 + $k * $pitch}]
    }
    set fingers {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend fingers [expr {$finger0 + $k * $pitch}]
    }

    # one m1 bar over all gate contacts
    if {$nf > 1} {
        set half [expr {max($l / 2.0 - 0.02, 0.145)}]
        rect m1 [expr {[lindex $fingers 0] - $half}] [lindex $pad 0] \
            [expr {[lindex $fingers end] + $half}] [lindex $pad 1]
    }
    return [list $columns $fingers {*}$pad]
}

# Tracks: every channel lists its track rows from the bottom up, each row holding nets whose spans
# never overlap. A channel's lower rows take the column stubs of the row below, its upper rows the
# gate stubs of the row above, so that the two kinds of stub never meet. A net with two tracks in
# one channel is written net#suffix.
set track [dict create]
set reach [dict create]

proc channel {id ystart rows} {
    global track
    set y $ystart
    foreach row $rows {
        foreach key $row {
            dict set track "$id $key" $y
        }
        set y [expr {$y + 0.5}]
    }
    return [expr {$y - 0.5}]
}

proc ty {id key} {
    global track
    return [dict get $track "$id $key"]
}

proc reach {id key x} {
    global reach
    dict lappend reach "$id $key" $x
}

# Join a terminal at x, whose metal ends at yend, to its track
proc drop {x yend id key} {
    set y [ty $id $key]
    stub $x $yend $y
    via1 $x $y
    reach $id $key $x
}

# Place a row: columns up to the channel above, gates down to the channel below
proc row {type ybase below above devices} {
    foreach {name w l nf x nets gate} $devices {
        lassign [device $name $type $w $l $nf $x $ybase] columns fingers pad_low pad_high
        set top [expr {$ybase + $w - 0.2}]
        foreach column $columns net $nets {
            drop $column $top $above $net
        }
        set middle [lindex $fingers [expr {$nf / 2}]]
        drop $middle $pad_high $below $gate
    }
}

# Trunks join a net's tracks across channels. A registry of drawn trunks stops the build on
# two nets whose trunks would touch.
set trunks {}
proc trunk {net x keys} {
    set ys {}
    foreach key $keys {
        lassign [split $key :] id name
        set y [ty $id $name]
        via2 $x $y
        reach $id $name $x
        lappend ys $y
    }
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.17}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.17}]
    riser $net $x $low $high
}

proc riser {net x low high} {
    global trunks
    foreach other $trunks {
        lassign $other other_net other_x other_low other_high
        if {$other_net ne $net && abs($other_x - $x) < 0.64 && $low < $other_high + 0.3 && $other_low < $high + 0.3} {
            error "trunk $net at $x meets $other_net at $other_x"
        }
    }
    lappend trunks [list $net $x $low $high]
    rect m3 [expr {$x - 0.17}] $low [expr {$x + 0.17}] $high
}

# rows, channels and tracks, bottom up
set edge 49.0
set y_res 0.0
set y_rail 2.6

set last [channel 0 [expr {$y_rail + 0.9}] {{st} {vbnc vcm} {vbn}}]
set y_a [expr {$last + 1.0}]
set top_a [expr {$y_a + 10}]

set last [channel 1 [expr {$top_a + 0.6}] {
    {vssa} {nr tail nd nbx} {vbp det} {vbn rtail} {st rfold} {vbnc vbpc}
    {amp} {amp_b} {rstin} {rstin_b} {vssa#s} {inp} {inn} {vssa#t}
}]
set y_b [expr {$last + 1.0}]
set top_b [expr {$y_b + 8}]

set last [channel 2 [expr {$top_b + 0.6}] {
    {foldp} {foldn} {tail} {vssa} {inp inn} {topp topn} {vcm} {vdda} {} {}
    {rst} {vbnc} {cmc} {cmref det} {okb}
}]
set y_c [expr {$last + 1.0}]
set y_mim [expr {$y_c - 0.44}]
set top_c [expr {$y_mim + 12.5}]

set last [channel 3 [expr {$top_c + 1.5}] {
    {sinkn sinkp} {outn outp} {vssa} {vcm} {cmc okb} {cmref bias_ok} {rsink} {} {}
    {rst_b} {vbpc} {vbp} {det} {okb#g}
}]
set y_p2 [expr {$last + 1.0}]
set top_p2 [expr {$y_p2 + 40}]

set last [channel 4 [expr {$top_p2 + 0.6}] {
    {outn outp} {foldp foldn} {vdda} {vcm} {cmref} {cmc rfold} {st vbn} {det}
    {vbnc vbpc okb bias_ok} {pbx} {} {vbp}
}]
set y_p1 [expr {$last + 1.0}]
set top_p1 [expr {$y_p1 + 18}]

set last [channel 5 [expr {$top_p1 + 0.6}] {{foldp foldn} {vdda} {rfold}}]
set y_top [expr {$last + 0.8}]

# Row A: tail, reference and bias NMOS, all L 2 um and 10 um fingers except the start-up devices
# and the cascode bias stack.
# The tail's sources take the even columns, as in the schematic's junction areas.
proc alternate {nf even odd} {
    set nets {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend nets [expr {$k % 2 ? $odd : $even}]
    }
    return $nets
}
row nfet_01v8_lvt $y_a 0 1 [list \
    xtail     10  2   16 -18.465 [alternate 16 vssa tail] vbn \
    xref_n2   10  2   4  -28.315 [alternate 4 nr vbp] vbn \
    xref_n1   10  2   1  -31.295 {vbn vssa} vbn \
    xcb_n1    10  2   1  -34.275 {vbpc vssa} vbn \
    xst_sense 5   1   1  -36.255 {st vssa} vbn \
    xst_kick  1   1   1  -38.235 {vbp vbn} st \
    xcb_nd    4   1   1  -41.715 {vbnc nbx} vbnc \
    xcb_nc    0.7 1   1  -43.8   {nbx vssa} vbnc \
    xrep_tail 10  2   4   18.865 [alternate 4 vssa rtail] vbn \
    xrep_in   7.5 0.5 4   28.715 [alternate 4 rtail rfold] vcm \
    xok_n     10  2   4   32.565 [alternate 4 nd det] vbn \
    xok_clr   1   0.5 1   42.415 {det vssa} st \
]

# Row B: the input pair, 8 + 8 fingers A B B A A B B A | B A A B B A A B (A = inp, drain foldp;
# B = inn, drain foldn) with a dummy at each end. The right half is the mirror image of the left,
# with drain and source columns swapped, so that each input has four fingers in each orientation.
# Every pair stub runs up to the tail track, whichever track it lands on, so that foldp and foldn
# see the same crossings. The input switches sit at both ends, the PMOS in small n-wells.
set pattern {A B B A A B B A B A A B B A A B}
set pitch_pair 1.48
set x_pair -13.12
set y_pair_top [ty 2 tail]
for {set i 0} {$i < 18} {incr i} {
    set x [expr {$x_pair + $i * $pitch_pair}]
    if {$i == 0 || $i == 17} {
        lassign [device xdum$i nfet_01v8_lvt 7.5 0.5 1 $x $y_b] columns fingers pad_low pad_high
        lassign $columns left right
        rect m1 [expr {$left - 0.115}] $pad_low [expr {$right + 0.115}] [expr {$y_b + 0.1}]
        foreach column $columns {
            drop $column [expr {$y_b + 7.3}] 2 vssa
        }
        continue
    }
    set side [lindex $pattern [expr {$i - 1}]]
    set count [expr {[llength [lsearch -all [lrange $pattern 0 [expr {$i - 1}]] $side]]}]
    if {$side eq "A"} {
        set name xinp$count
        set drain foldp
        set gate inp
    } else {
        set name xinn$count
        set drain foldn
        set gate inn
    }
    if {$i <= 8} {
        set drain_right [expr {$i % 2}]
    } else {
        set drain_right [expr {(17 - $i) % 2 == 0}]
    }
    set nets [expr {$drain_right ? [list tail $drain] : [list $drain tail]}]
    lassign [device $name nfet_01v8_lvt 7.5 0.5 1 $x $y_b] columns fingers pad_low pad_high
    foreach column $columns net $nets {
        stub $column [expr {$y_b + 7.3}] [expr {$y_pair_top + 0.16}]
        via1 $column [ty 2 $net]
        reach 2 $net $column
    }
    set finger [lindex $fingers 0]
    stub $finger $pad_high [expr {[ty 1 inp] - 0.16}] 0.26
    via1 $finger [ty 1 $gate]
    reach 1 $gate $finger
}

row nfet_01v8_lvt $y_b 1 2 {
    xswrip_n 1 0.35 1 -14.45 {vcm inp} rstin
    xswap_n  4 0.35 1 -15.78 {topp inp} amp
    xswrin_n 1 0.35 1  13.52 {inn vcm} rstin
    xswan_n  4 0.35 1  14.85 {inn topn} amp
}
row pfet_01v8_lvt $y_b 1 2 {
    xswap_p  8 0.35 1 -17.59 {topp inp} amp_b
    xswrip_p 2 0.35 1 -18.88 {vcm inp} rstin_b
    xswan_p  8 0.35 1  16.30 {inn topn} amp_b
    xswrin_p 2 0.35 1  17.59 {inn vcm} rstin_b
}
foreach side {-1 1} {
    set x [expr {$side * 19.55}]
    rect nwell [expr {$side > 0 ? 16.30 : -20.1}] [expr {$y_b - 0.5}] [expr {$side > 0 ? 20.1 : -16.30}] [expr {$y_b + 8.31}]
    tap_strip nsd nsc [expr {$x - 0.085}] [expr {$y_b + 0.2}] [expr {$x + 0.085}] [expr {$y_b + 7.8}]
    drop $x [expr {$y_b + 7.6}] 2 vdda
}

# Row C: cascodes and sinks mirrored about the centre, the output switches, the CMFB preset switch,
# the replica's sink and cascode left of xsinkn, the detector's inverters, and the two sense
# capacitors at the ends
row nfet_01v8_lvt $y_c 2 3 [list \
    xncasn    5 1    8 -11.01 [alternate 8 sinkn outn] vbnc \
    xsinkn    5 1    8 -22.02 [alternate 8 vssa sinkn] cmc \
    xncasp    5 1    8   0.40 [alternate 8 sinkp outp] vbnc \
    xsinkp    5 1    8  11.41 [alternate 8 vssa sinkp] cmc \
    xswron_n  2 0.35 1 -23.35 {vcm outn} rst \
    xswcm_n   1 0.35 1 -24.68 {cmref cmc} rst \
    xrep_sink 5 1    4 -30.53 [alternate 4 vssa rsink] cmref \
    xrep_ncas 5 1    4 -36.38 [alternate 4 rsink cmref] vbnc \
    xswrop_n  2 0.35 1  22.42 {outp vcm} rst \
]
row nfet_01v8 $y_c 2 3 {
    xok_i1n 1 0.15 1 23.95 {okb vssa} det
    xok_i2n 1 0.15 1 25.08 {vssa bias_ok} okb
}

foreach {name x out} {xcsn -49.28 outn xcsp 35.32 outp} {
    box [um $x] [um $y_mim] [um $x] [um $y_mim]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 12.1 l 12.1

    # top plate up on m4 to the output track, bottom plate down on m3 to the sink gates' track.
    # The generator puts the capacitor's centre 6.98 um right of the box corner.
    set y_out [ty 3 $out]
    set plate_x [expr {$x + 6.25}]
    rect m4 [expr {$plate_x - 0.3}] [expr {$y_mim + 11.75}] [expr {$plate_x + 0.3}] $y_out
    via3 $plate_x $y_out
    via2 $plate_x $y_out
    reach 3 $out $plate_x
    set x_cmc [expr {$x + 6.98}]
    via2 $x_cmc [ty 2 cmc]
    reach 2 cmc $x_cmc
    riser cmc $x_cmc [expr {[ty 2 cmc] - 0.17}] [expr {$y_mim + 0.3}]
}

# Row P2: output cascodes mirrored about the centre, the replica, the reference mirror, the
# cascode bias, the start-up pull-up and the PMOS halves of the output and CMFB switches.
# The detector's standard-threshold inverters keep 0.5 um from the low-threshold devices.
row pfet_01v8_lvt $y_p2 3 4 [list \
    xpcasn    40   1.5  8 -15.57 [alternate 8 foldp outn] vbpc \
    xpcasp    40   1.5  8   0.60 [alternate 8 foldn outp] vbpc \
    xswron_p  4    0.35 1 -18.06 {vcm outn} rst_b \
    xswcm_p   2    0.35 1 -19.35 {cmref cmc} rst_b \
    xswrop_p  4    0.35 1  16.77 {outp vcm} rst_b \
    xrep_pcas 40   1.5  4  18.06 [alternate 4 rfold cmref] vbpc \
    xref_p1   24   2    1  25.87 {vdda vbp} vbp \
    xref_p2   24   2    1  28.81 {vbn vdda} vbp \
    xok_p     24   2    1  32.95 {vdda det} vbp \
    xcb_p2    24   2    1  35.89 {vbnc vdda} vbp \
    xcb_pb    20   1.5  1  38.83 {pbx vbpc} vbpc \
    xcb_pa    6    2    1  44.50 {pbx vdda} vbpc \
]
row pfet_01v8 $y_p2 3 4 {
    xok_i1p 2 0.15 1 41.80 {okb vdda} det
    xok_i2p 2 0.15 1 42.89 {vdda bias_ok} okb#g
}

# The row is too tall for the tap lines above and below it to reach its middle, so n-tap strips
# stand between the tall devices.
foreach x {-16.17 0.0 16.17 32.35} {
    rect nsd [expr {$x - 0.25}] [expr {$y_p2 + 0.2}] [expr {$x + 0.25}] [expr {$top_p2 - 0.2}]
    rect li [expr {$x - 0.165}] [expr {$y_p2 + 0.285}] [expr {$x + 0.165}] [expr {$top_p2 - 0.285}]
    rect nsc [expr {$x - 0.085}] [expr {$y_p2 + 0.37}] [expr {$x + 0.085}] [expr {$top_p2 - 0.37}]
}

# the start-up pull-up's gate goes to the vssa track of channel 3, clear of row C's stubs
lassign [device xst_pull pfet_01v8_lvt 0.42 20 1 -40.29 $y_p2] columns fingers pad_low pad_high
foreach column $columns net {vdda st} {
    drop $column [expr {$y_p2 + 0.22}] 4 $net
}
drop -38.85 $pad_high 3 vssa

# Row P1: the current sources, with the replica's source as two halves of four fingers at the ends
# so that its centroid stays on the centre line. LVS merges the halves.
row pfet_01v8_lvt $y_p1 4 5 [list \
    xsrcp 18 2 16 -37.39 [alternate 16 vdda foldp] vbp \
    xsrcn 18 2 16   0.10 [alternate 16 vdda foldn] vbp \
    xrep_src1 18 2 4 -47.40 [alternate 4 vdda rfold] vbp \
    xrep_src2 18 2 4  37.59 [alternate 4 vdda rfold] vbp \
]

# Poly resistors along the bottom, laid on their side. The reference resistor's nr end and the
# detector resistor's nd end come up on trunks; the far ends go to the substrate rail.
foreach {name l x far near x_trunk net} {
    xrref 29.5 -41.5 left right -24.735 nr
    xrok  35.6   1.5 right left  23.0   nd
} {
    box [um $x] [um $y_res] [um $x] [um $y_res]
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name l $l guard 0
    select cell $name
    rotate 90
    set length [expr {$l - 0.16 + 4.32}]
    set y_mid [expr {$y_res + 0.705}]
    set ends [dict create left [expr {$x + 1.08}] right [expr {$x + $length - 1.08}]]
    stub [dict get $ends $far] $y_mid $y_rail 0.6
    set x_end [dict get $ends $near]
    via1 $x_end $y_mid
    rect m2 [expr {min($x_end, $x_trunk) - 0.16}] [expr {$y_mid - 0.13}] [expr {max($x_end, $x_trunk) + 0.16}] [expr {$y_mid + 0.13}]
    via2 $x_trunk $y_mid
    via2 $x_trunk [ty 1 $net]
    reach 1 $net $x_trunk
    riser $net $x_trunk [expr {$y_mid - 0.17}] [expr {[ty 1 $net] + 0.17}]
}

# trunks
trunk tail 0.0 {1:tail 2:tail}
trunk tail -8.0 {1:tail 2:tail}
trunk tail 8.0 {1:tail 2:tail}
trunk inp -13.35 {1:inp 2:inp}
trunk inn 13.35 {1:inn 2:inn}
foreach x {-4.0 -11.0} {
    trunk foldp $x {2:foldp 4:foldp 5:foldp}
    trunk foldn [expr {-$x}] {2:foldn 4:foldn 5:foldn}
}
foreach x {-2.165 -9.325} {
    trunk outn $x {3:outn 4:outn}
    trunk outp [expr {-$x}] {3:outp 4:outp}
}
trunk cmc -23.695 {2:cmc 3:cmc 4:cmc}
trunk cmref -25.025 {2:cmref 3:cmref 4:cmref}
trunk vcm -16.085 {2:vcm 3:vcm 4:vcm}
trunk vcm 16.085 {2:vcm 3:vcm 4:vcm}
trunk vcm 32.235 {0:vcm 2:vcm}
trunk vdda -19.55 {2:vdda 4:vdda}
trunk vdda 19.55 {2:vdda 4:vdda}
trunk vbn -31.15 {0:vbn 1:vbn}
trunk vbn 27.485 {0:vbn 4:vbn}
trunk vbp -29.5 {1:vbp 4:vbp}
trunk vbp 26.0 {3:vbp 4:vbp}
trunk vbpc -28.6 {1:vbpc 3:vbpc}
trunk vbpc 40.945 {3:vbpc 4:vbpc}
trunk vbnc -41.57 {0:vbnc 1:vbnc 2:vbnc}
trunk vbnc 28.3 {2:vbnc 4:vbnc}
trunk det 24.115 {1:det 2:det 3:det}
trunk det 32.715 {3:det 4:det}
trunk okb 25.245 {2:okb 3:okb}
trunk okb 42.125 {3:okb 3:okb#g 4:okb}
trunk bias_ok 43.655 {3:bias_ok 4:bias_ok}
trunk st -36.11 {0:st 1:st}
trunk st -27.6 {1:st 4:st}
trunk rfold 21.465 {1:rfold 4:rfold 5:rfold}

# supply tracks and shields run out to the tap strips at both edges
foreach key {{1 vssa} {1 vssa#s} {1 vssa#t} {2 vssa} {3 vssa} {4 vdda} {5 vdda}} {
    lassign $key id name
    foreach x [list -$edge $edge] {
        via1 $x [ty $id $name]
        reach $id $name $x
    }
}

# tracks from their reach
dict for {key xs} $reach {
    set y [dict get $track $key]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.13}]
}

# Substrate ties: a rail between the resistors and row A, a strip up each edge to channel 3, and a
# line through channel 2. The n-well covers both PMOS rows and the upper half of channel 3, with a
# tap strip up each edge, a rail along the top and lines through channels 3 and 4. The lines are
# diffusion and li only, so the m1 stubs cross them freely; they keep every device within 15 um
# of a tap.
proc tap_line {diff contact y} {
    global edge
    set x1 [expr {-$edge - 0.085}]
    set x2 [expr {$edge + 0.085}]
    rect $diff [expr {$x1 - 0.165}] [expr {$y - 0.25}] [expr {$x2 + 0.165}] [expr {$y + 0.25}]
    rect li [expr {$x1 - 0.08}] [expr {$y - 0.165}] [expr {$x2 + 0.08}] [expr {$y + 0.165}]
    rect $contact $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}
tap_strip psd psc [expr {-$edge - 0.085}] [expr {$y_rail - 0.085}] [expr {$edge + 0.085}] [expr {$y_rail + 0.085}]
tap_line psd psc [expr {[ty 2 vdda] + 0.75}]
set y_well_tap [expr {[ty 3 rsink] + 0.75}]
set y_well [expr {$y_well_tap - 0.5}]
tap_line nsd nsc $y_well_tap
tap_line nsd nsc [expr {[ty 4 vbnc] + 0.75}]
foreach x [list -$edge $edge] {
    tap_strip psd psc [expr {$x - 0.085}] $y_rail [expr {$x + 0.085}] [ty 3 vssa]
    tap_strip nsd nsc [expr {$x - 0.085}] $y_well_tap [expr {$x + 0.085}] $y_top
}
tap_strip nsd nsc [expr {-$edge - 0.085}] [expr {$y_top - 0.085}] [expr {$edge + 0.085}] [expr {$y_top + 0.085}]
rect nwell [expr {-$edge - 0.5}] $y_well [expr {$edge + 0.5}] [expr {$y_top + 0.5}]

# ports, then the inner nets that benches probe
set number 0
foreach {net layer x id} {
    topp m2 -16.5 2   topn m2 16.5 2   outp m2 5.0 3   outn m2 -5.0 3   vcm m2 0.0 2
    amp m2 0.0 1   amp_b m2 0.0 1   rstin m2 0.0 1   rstin_b m2 0.0 1
    rst m2 0.0 2   rst_b m2 0.0 3   bias_ok m2 30.0 3   vdda m2 0.0 5   vssa m2 0.0 1
} {
    tag $net $layer $x [ty $id $net] [incr number]
}
foreach {net x id} {
    cmc 0.0 2   cmref 0.0 4   foldp 0.0 2   foldn 0.0 2   tail 0.0 2   vbn 0.0 0
    vbp 0.0 4   vbpc 0.0 3   vbnc 0.0 2   inp 0.0 1   inn 0.0 1   st -37.0 0
    det 30.0 3   sinkp 5.0 3   sinkn -5.0 3
} {
    tag $net m2 $x [ty $id $net]
}

select top cell
puts "resamp bounding box [box values]"
writeall force
gds write resamp.gds
quit -noprompt
