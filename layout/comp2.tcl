# comp2 layout: kit device generators placed in three rows, wired in m1 (vertical), m2 (tracks), m3 (trunks)

drc off

# start from an empty cell: load would otherwise read the last build's comp2.mag and paint over it
file delete -force comp2.mag
load comp2
cellname delete (UNNAMED)

# drawing helpers, all in um
source [file join [file dirname [info script]] draw.tcl]

proc track {y x1 x2} {
    rect m2 [expr {min($x1, $x2) - 0.16}] [expr {$y - 0.13}] [expr {max($x1, $x2) + 0.16}] [expr {$y + 0.13}]
}

proc trunk {x y1 y2} {
    rect m3 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.17}] [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.17}]
}

proc tag {name layer x y {port 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name center $layer
    if {$port > 0} {
        port make $port
    }
}

# Place one nf=1 device with its diffusion from ybase up and centred on x, and return
# {left column x, right column x, column bottom, column top, gate pad bottom, gate pad top}.
# The offsets are those of the kit generator, which puts the instance's bounding box at the box corner.
proc device {name type w l x ybase gate} {
    set half_l [expr {$l / 2.0}]
    if {$type eq "nfet"} {
        set left [expr {$x - $half_l - 0.29}]
        if {$gate eq "bot"} {
            set bottom [expr {$ybase - 0.44}]
            set pad [list [expr {$ybase - 0.39}] [expr {$ybase - 0.16}]]
        } else {
            set bottom [expr {$ybase - 0.13}]
            set pad [list [expr {$ybase + $w + 0.16}] [expr {$ybase + $w + 0.39}]]
        }
    } else {
        set left [expr {$x - $half_l - 0.47}]
        set bottom [expr {$ybase - 0.5}]
        set pad [list [expr {$ybase - 0.435}] [expr {$ybase - 0.205}]]
    }
    set top_contact [expr {$gate eq "top"}]
    set bottom_contact [expr {$gate eq "bot"}]
    box [um $left] [um $bottom] [um $left] [um $bottom]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $name w $w l $l nf 1 m 1 guard 0 \
        topc $top_contact botc $bottom_contact
    set offset [expr {$half_l + 0.145}]
    return [concat [expr {$x - $offset}] [expr {$x + $offset}] $ybase [expr {$ybase + $w}] $pad]
}

# Connect a terminal at column x, whose metal ends at yend, to a track at ytrack.
proc drop {x yend ytrack} {
    stub $x $yend $ytrack
    via1 $x $ytrack
}

# rows and tracks
set y_row1 2.6
set y_row2 9.1
set y_row3 15.2
set y_rail_p 0.0
set y_rail_n 19.9
set edge 9.05

set track_a [dict create inp 1.2 inn 1.7]
set track_b [dict create shield 5.1 dp 5.6 tail 6.1 dn 6.6 vssa 7.1 op 7.6 on 7.6 sp 8.1 sn 8.1 out_b 8.6 out 8.6]
set track_c [dict create out 11.9 op 12.4 clk 12.9 on 13.4 out_b 13.9 sp 14.4 sn 14.4]
set track_d [dict create op 17.2 on 17.2 dp 17.7 dn 17.7 sp 18.2 sn 18.2 sa 18.7 sb 18.7 out_b 19.2 out 19.2]

# Every net's track ends, collected while wiring and drawn at the end
set reach [dict create]
proc reach {channel net x} {
    global reach
    dict lappend reach "$channel $net" $x
}

# Input pair: ABBA BAAB at a 1.5 um pitch, common-centroid, with the right half a mirror image of the
# left (drain and source columns swapped). Each side then has two fingers in each orientation, and dp
# sees exactly the neighbours that dn sees. Every drain and source stub runs up to the dn track,
# whichever track it lands on, so that dp and dn also get the same crossings with tail.
set y_stub_top [expr {[dict get $track_b dn] + 0.16}]
set pair {
    xinp1 -5.25 dp inp
    xinn1 -3.75 dn inn
    xinn2 -2.25 dn inn
    xinp2 -0.75 dp inp
    xinn3  0.75 dn inn
    xinp3  2.25 dp inp
    xinp4  3.75 dp inp
    xinn4  5.25 dn inn
}
foreach {name x drain gate} $pair {
    lassign [device $name nfet 2 0.3 $x $y_row1 bot] left right low high pad_low pad_high
    set nets [expr {$x < 0 ? [list tail $drain] : [list $drain tail]}]
    foreach column [list $left $right] net $nets {
        stub $column [expr {$high - 0.2}] $y_stub_top
        via1 $column [dict get $track_b $net]
        reach b $net $column
    }
    stub $x $pad_high [dict get $track_a $gate] 0.26
    via1 $x [dict get $track_a $gate]
    reach a $gate $x
}

# dummies: gate, source and drain tied to the substrate rail below
foreach {name x} {xdum1 -6.75 xdum2 6.75} {
    lassign [device $name nfet 2 0.3 $x $y_row1 bot] left right low high pad_low pad_high
    rect m1 [expr {$left - 0.115}] $pad_low [expr {$right + 0.115}] [expr {$low + 0.1}]
    stub $x $pad_low $y_rail_p 0.29
}

# NMOS row: latch, tail halves, output inverters and SR latch pull-downs, mirrored about x = 0.
# The dp, dn and tail columns sit midway between pair fingers, because their stubs pass the pair's own.
set nmos {
    xlnp   2   -1.28 dp    op   on
    xtail1 2   -2.78 tail  vssa clk
    xbpn   0.5 -5.2  sp    vssa op
    xsb3   0.5 -6.4  out_b vssa sp
    xsb4   0.5 -7.6  out_b vssa out
    xlnn   2    1.28 on    dn   op
    xtail2 2    2.78 vssa  tail clk
    xbnn   0.5  5.2  vssa  sn   on
    xsa3   0.5  6.4  vssa  out  sn
    xsa4   0.5  7.6  vssa  out  out_b
}
set gate_pad [dict create]
foreach {name w x net_left net_right gate} $nmos {
    lassign [device $name nfet $w 0.15 $x $y_row2 top] left right low high pad_low pad_high
    foreach column [list $left $right] net [list $net_left $net_right] {
        # latch sources and tail drains all reach down past the dp track, to match their crossings
        if {$net in {dp dn tail}} {
            stub $column $low [expr {[dict get $track_b dp] - 0.16}]
        }

        drop $column [expr {$low + 0.2}] [dict get $track_b $net]
        reach b $net $column
    }
    dict set gate_pad $x $pad_high
}

# PMOS row, each device above the NMOS that shares its gate
set pmos {
    xlpp 1.5 -1.28 vdda  op   on
    xrop 1   -2.78 vdda  op   clk
    xrdp 1   -3.98 dp    vdda clk
    xbpp 1   -5.2  sp    vdda op
    xsb1 1   -6.4  sb    vdda sp
    xsb2 1   -7.6  out_b sb   out
    xlpn 1.5  1.28 on    vdda op
    xron 1    2.78 on    vdda clk
    xrdn 1    3.98 vdda  dn   clk
    xbnp 1    5.2  vdda  sn   on
    xsa1 1    6.4  vdda  sa   sn
    xsa2 1    7.6  sa    out  out_b
}
foreach {name w x net_left net_right gate} $pmos {
    lassign [device $name pfet $w 0.15 $x $y_row3 bot] left right low high pad_low pad_high
    foreach column [list $left $right] net [list $net_left $net_right] {
        if {$net eq "vdda"} {
            stub $column [expr {$high - 0.2}] $y_rail_n
        } else {
            drop $column [expr {$high - 0.2}] [dict get $track_d $net]
            reach d $net $column
        }
    }

    # gate line down to the NMOS below, or to the clock track where there is none
    set y_gate [dict get $track_c $gate]
    if {[dict exists $gate_pad $x]} {
        set y_end [dict get $gate_pad $x]
    } else {
        set y_end [expr {$y_gate - 0.16}]
    }
    stub $x $y_end $pad_high 0.26
    via1 $x $y_gate
    reach c $gate $x
}

# Trunks join a net's tracks across the rows, P nets on the left and N nets on the right
set trunks {
    dp    -4.6 {b d}
    op    -3.5 {b c d}
    sp    -5.8 {b c d}
    out_b -7.0 {b c d}
    dn     4.6 {b d}
    on     3.5 {b c d}
    sn     5.8 {b c d}
    out    7.0 {b c d}
}
foreach {net x channels} $trunks {
    set ys {}
    foreach channel $channels {
        set y [dict get [set track_$channel] $net]
        via2 $x $y
        reach $channel $net $x
        lappend ys $y
    }
    # dn's trunk also runs down to the dp track, as dp's does
    if {$net in {dp dn}} {
        lappend ys [dict get $track_b dp]
    }
    trunk $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# Both vssa tracks reach the side taps. The lower one shields dp as the upper one does dn, and
# dp and dn run the same length, so that both see the same wiring capacitance.
foreach net {shield vssa} {
    foreach x [list [expr {-$edge + 0.25}] [expr {$edge - 0.25}]] {
        via1 $x [dict get $track_b $net]
        reach b $net $x
    }
}
foreach net {dp dn} {
    reach b $net -5.6
    reach b $net 5.6
}

dict for {key xs} $reach {
    lassign $key channel net
    track [dict get [set track_$channel] $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# Substrate ties: a rail under the pair and a strip up each side of the NMOS rows
tap_strip psd psc [expr {-$edge + 0.165}] [expr {$y_rail_p - 0.085}] [expr {$edge - 0.165}] [expr {$y_rail_p + 0.085}]
foreach side {-1 1} {
    set x [expr {$side * ($edge - 0.25)}]
    tap_strip psd psc [expr {$x - 0.085}] [expr {$y_rail_p - 0.085}] [expr {$x + 0.085}] 11.3
}

# n-well and its tap rail over the PMOS row
rect nwell [expr {-$edge - 0.3}] [expr {$y_row3 - 0.5}] [expr {$edge + 0.3}] [expr {$y_rail_n + 0.5}]
tap_strip nsd nsc [expr {-$edge + 0.165}] [expr {$y_rail_n - 0.085}] [expr {$edge - 0.165}] [expr {$y_rail_n + 0.085}]

# ports, then the inner nets that benches probe
tag inp m2 -4.0 [dict get $track_a inp] 1
tag inn m2 -3.0 [dict get $track_a inn] 2
tag clk m2 0.0 [dict get $track_c clk] 3
tag out m2 0.0 [dict get $track_c out] 4
tag out_b m2 0.0 [dict get $track_c out_b] 5
tag vdda m1 -1.5 18.45 6
tag vssa m1 -6.75 0.9 7
foreach {net x channel} {tail 0.0 b dp 0.0 b dn 0.0 b op -2.0 b on 2.0 b sp -6.1 c sn 6.1 c sa 7.0 d sb -7.0 d} {
    tag $net m2 $x [dict get [set track_$channel] $net]
}

select top cell
writeall force
gds write comp2.gds
quit -noprompt
