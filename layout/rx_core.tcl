# rx_core common-centroid layout

file mkdir build/layout
cd build/layout
load rx_core
snap internal
box 0 0 0 0

# Paint a box or draw a kit via, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {kind x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sky130::${kind}_draw
}

# Place a generated device with its centre at (x, y)
proc place {device name x y args} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$args
    centre $name $x $y
}

# Move a placed cell so that its centre lands at (x, y)
proc centre {name x y} {
    select cell $name
    set bbox [box values]
    set dx [expr {round(2 * $x / 0.005) - ([lindex $bbox 0] + [lindex $bbox 2])}]
    set dy [expr {round(2 * $y / 0.005) - ([lindex $bbox 1] + [lindex $bbox 3])}]
    move e [expr {$dx / 2}]i
    move n [expr {$dy / 2}]i
    select clear
}

# Channel tracks run on metal3 from their own trunk column to the far
# units, main (_a) from the left and dummy (_b) from the right, equal in
# length. Shared tracks (no suffix) span both. A gap (|) of 2 um keeps the
# main tracks away from the dummy ones.
set edge 13.3
set reach 8.6
set pitch 0.8
set tracks [dict create]

proc channel {bottom names} {
    global pitch tracks edge reach
    set y [expr {$bottom + 0.5}]
    foreach name $names {
        if {$name eq "|"} {
            set y [expr {$y + 2.0}]
            continue
        }
        if {[string match *_a $name]} {
            rect m3 -$edge [expr {$y - 0.2}] $reach [expr {$y + 0.2}]
        } elseif {[string match *_b $name]} {
            rect m3 -$reach [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
        } else {
            rect m3 -$edge [expr {$y - 0.2}] $edge [expr {$y + 0.2}]
        }
        dict set tracks $name $y
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + 0.5}]
}

# Run a metal2 stub from a device across a channel, via2 on its track
proc stub {x from to name} {
    global tracks
    rect m2 [expr {$x - 0.14}] [expr {min($from, $to)}] [expr {$x + 0.14}] [expr {max($from, $to)}]
    set y [dict get $tracks $name]
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Run a metal2 stub from a device to its own track and no further
proc drop {x from name} {
    global tracks
    set y [dict get $tracks $name]
    set to [expr {$y + ($y > $from ? 0.14 : -0.14)}]
    stub $x $from $to $name
}

# Join two tracks of one net with a metal4 trunk
proc trunk {x from to} {
    global tracks
    set y0 [dict get $tracks $from]
    set y1 [dict get $tracks $to]
    rect m4 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}]
    foreach y [list $y0 $y1] {
        via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    }
}

# Draw a transistor unit with its gate straps and its metal2 drain and
# source straps. Drains sit on the odd strips, on the side given by up.
proc unit {name nf w x y up {device sky130_fd_pr__nfet_01v8}} {
    place $device $name $x $y w $w l 0.15 nf $nf guard 0
    set half [expr {$w / 2.0}]
    set first [expr {$x - $nf * 0.24}]
    set last [expr {$x + $nf * 0.24}]
    set link [expr {$first - 0.6}]
    foreach side {1 -1} {
        set y0 [expr {$y + $side * ($half + 0.16)}]
        set y1 [expr {$y + $side * ($half + 0.39)}]
        rect m1 $link [expr {min($y0, $y1)}] [expr {$last - 0.335}] [expr {max($y0, $y1)}]
    }
    rect m1 $link [expr {$y - $half - 0.39}] [expr {$link + 0.26}] [expr {$y + $half + 0.39}]
    via via1 $link [expr {$y - 0.18}] [expr {$link + 0.26}] [expr {$y + 0.18}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$first + $i * 0.48}]
        set side [expr {($i % 2) ? $up : -$up}]
        set y0 [expr {$y + $side * 0.3}]
        set y1 [expr {$y + $side * ($half - 0.25)}]
        via via1 [expr {$xs - 0.13}] [expr {min($y0, $y1)}] [expr {$xs + 0.13}] [expr {max($y0, $y1)}]
    }
    foreach side [list $up [expr {-$up}]] from [list [expr {$first + 0.35}] [expr {$first - 0.13}]] \
            to [list [expr {$last - 0.35}] [expr {$last + 0.13}]] {
        set y0 [expr {$y + $side * 0.25}]
        set y1 [expr {$y + $side * ($half - 0.2)}]
        rect m2 $from [expr {min($y0, $y1)}] $to [expr {max($y0, $y1)}]
    }
}

# Draw a low-threshold pfet switch unit, laid out as a transistor unit
# with the wider finger pitch of l 0.35. One finger needs no straps.
proc lvtunit {name nf w x y up} {
    place sky130_fd_pr__pfet_01v8_lvt $name $x $y w $w l 0.35 nf $nf guard 0
    set half [expr {$w / 2.0}]
    set first [expr {$x - $nf * 0.32}]
    set last [expr {$x + $nf * 0.32}]
    set link [expr {$first - 0.6}]
    foreach side {1 -1} {
        set y0 [expr {$y + $side * ($half + 0.205)}]
        set y1 [expr {$y + $side * ($half + 0.435)}]
        rect m1 $link [expr {min($y0, $y1)}] [expr {$last - 0.165}] [expr {max($y0, $y1)}]
    }
    rect m1 $link [expr {$y - $half - 0.435}] [expr {$link + 0.26}] [expr {$y + $half + 0.435}]
    via via1 $link [expr {$y - 0.18}] [expr {$link + 0.26}] [expr {$y + 0.18}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$first + $i * 0.64}]
        set side [expr {($i % 2) ? $up : -$up}]
        set y0 [expr {$y + $side * 0.3}]
        set y1 [expr {$y + $side * ($half - 0.25)}]
        via via1 [expr {$xs - 0.13}] [expr {min($y0, $y1)}] [expr {$xs + 0.13}] [expr {max($y0, $y1)}]
    }
    if {$nf > 1} {
        foreach side [list $up [expr {-$up}]] from [list [expr {$first + 0.51}] [expr {$first - 0.13}]] \
                to [list [expr {$last - 0.51}] [expr {$last + 0.13}]] {
            set y0 [expr {$y + $side * 0.25}]
            set y1 [expr {$y + $side * ($half - 0.2)}]
            rect m2 $from [expr {min($y0, $y1)}] $to [expr {max($y0, $y1)}]
        }
    }
}

# Draw a minimum hold device, the pfet that holds the clamp gates at vdd or
# the nfet that holds the copy gates at vss. Its source runs up to its tap
# on metal1, its drain and gate get via1 pads below,
# and its unused upper gate pad is widened to the metal1 minimum area.
proc holdoff {name x y tap {device sky130_fd_pr__pfet_01v8}} {
    place $device $name $x $y w 0.42 l 0.15 nf 1 guard 0
    rect m1 [expr {$x - 1.0}] [expr {$y - 0.21}] [expr {$x - 0.105}] [expr {$y + 0.21}]
    rect m1 [expr {$x - 1.0}] [expr {$y - 0.21}] [expr {$x - 0.74}] $tap
    rect m1 [expr {$x + 0.105}] [expr {$y - 0.21}] [expr {$x + 1.0}] [expr {$y + 0.21}]
    rect m1 [expr {$x + 0.74}] [expr {$y - 1.2}] [expr {$x + 1.0}] [expr {$y + 0.21}]
    via via1 [expr {$x + 0.74}] [expr {$y - 1.2}] [expr {$x + 1.0}] [expr {$y - 0.94}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 1.5}] [expr {$x + 0.145}] [expr {$y - 0.415}]
    rect m1 [expr {$x - 0.145}] [expr {$y + 0.415}] [expr {$x + 0.145}] [expr {$y + 0.75}]
    via via1 [expr {$x - 0.13}] [expr {$y - 1.5}] [expr {$x + 0.13}] [expr {$y - 1.24}]
}

# Draw an n-well tap strip with a metal1 bar out to the vdd trunks
proc ntap {x0 x1 y} {
    global vddx
    box ${x0}um [expr {$y - 0.085}]um ${x1}um [expr {$y + 0.085}]um
    paint nsc
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint nsd
    box ${x0}um [expr {$y - 0.085}]um ${x1}um [expr {$y + 0.085}]um
    sky130::mcon_draw
    rect m1 [lindex $vddx 0] [expr {$y - 0.17}] [lindex $vddx 3] [expr {$y + 0.17}]
    foreach {left right} $vddx {
        rect m2 [expr {$left + 0.1}] [expr {$y - 0.2}] [expr {$right - 0.1}] [expr {$y + 0.2}]
        via via1 [expr {$left + 0.15}] [expr {$y - 0.13}] [expr {$left + 0.55}] [expr {$y + 0.13}]
        via via2 [expr {$right - 0.55}] [expr {$y - 0.14}] [expr {$right - 0.15}] [expr {$y + 0.14}]
    }
}

# Find a head's metal1 pad, 0.025 to 2.13 um beyond the body
proc head {y body side} {
    set near [expr {$y + $side * ($body / 2.0 + 0.025)}]
    set far [expr {$y + $side * ($body / 2.0 + 2.13)}]
    return [list [expr {min($near, $far)}] [expr {max($near, $far)}]]
}

# Short both heads of a dummy strip with metal1
proc short {x y width body} {
    lassign [head $y $body -1] y0
    lassign [head $y $body 1] - y1
    rect m1 [expr {$x - $width / 2.0 + 0.05}] $y0 [expr {$x + $width / 2.0 - 0.05}] $y1
}

# Tie a shorted dummy strip to the substrate ring on metal1, so that it
# does not float
proc ground {x y} {
    global ring
    set side [expr {$x < 0 ? -1 : 1}]
    rect m1 [expr {min($x, $side * $ring)}] [expr {$y - 0.2}] [expr {max($x, $side * $ring)}] [expr {$y + 0.2}]
}

# Drop a via1 on a head, under a rail or at the foot of a stub
proc headvia {x y body side half} {
    lassign [head $y $body $side] y0 y1
    via via1 [expr {$x - $half}] [expr {$y0 + 0.3}] [expr {$x + $half}] [expr {$y1 - 0.3}]
}

# Draw a substrate tap strip under a vss rail
proc tap {x0 x1 y} {
    box ${x0}um [expr {$y - 0.085}]um ${x1}um [expr {$y + 0.085}]um
    sky130::subconn_draw
    sky130::mcon_draw
    via via1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}

# Set the unit centres (A outer, B inner) and the strip centres
set units {{a0 -7.4} {b0 -2.6} {b1 2.6} {a1 7.4}}
set narrow {-4.725 -2.835 -0.945 0.945 2.835 4.725}
set wide {-8.325 -4.995 -1.665 1.665 4.995 8.325}
set ring 18.6
set vssx {-17.6 -16.0 16.0 17.6}
set vddx {-15.6 -14.0 14.0 15.6}

# Place a resistor row D A B B A D and short its dummies
proc resrow {device name width body y pitchlist} {
    place $device $name 0 $y l [expr {$body + 0.16}] nx 6 guard 0
    short [lindex $pitchlist 0] $y $width $body
    short [lindex $pitchlist 5] $y $width $body
}

# Place the dummy_in MIM left of centre with its bottom plate on the vss
# bar, mirrored so that its bottom plate contact faces outward
rect m3 -17.6 0.8 17.6 1.8
place sky130_fd_pr__cap_mim_m3_1 cmim -5.0 6.95 w 5.5 l 8.5
select cell cmim
sideways
select clear
rect m3 -9.3 1.8 -1.1 2.6

# Place the MIM's series resistor right of it, its body under the clamp
# lines and its heads clear of them: dummy_in at the top, the MIM's top
# plate at the bottom
set body 7.24
set yrc 7.0
place sky130_fd_pr__res_high_po_2p85 rcmim 1.0 $yrc l [expr {$body + 0.16}] guard 0
# Each head drops to metal4 at x = 0.6, 1.2 um clear of the bottom plate,
# whose metal3 keeps that spacing from other metal3
foreach y {3.1 11.83} {
    via via1 0.47 [expr {$y - 0.13}] 0.73 [expr {$y + 0.13}]
    rect m2 0.4 [expr {$y - 0.2}] 0.8 [expr {$y + 0.2}]
    via via2 0.46 [expr {$y - 0.14}] 0.74 [expr {$y + 0.14}]
    rect m3 0.4 [expr {$y - 0.35}] 0.8 [expr {$y + 0.35}]
    via via3 0.44 [expr {$y - 0.16}] 0.76 [expr {$y + 0.16}]
}
rect m4 -2.6 2.9 0.8 3.3
rect m4 -0.2 11.63 0.8 12.03

# Open the clamp channel above the MIM and the clamps
set switches {-3.6 -1.2 1.2 3.6}
set top [channel 12.3 {clamp_a n2_a gl_a glb_a gl_b glb_b n2_b clamp_b}]
foreach side {-1 1} pair {a b} {
    set y [dict get $tracks n2_$pair]
    rect m3 [expr {min($side * 13.0, $side * 15.1)}] [expr {$y - 0.2}] [expr {max($side * 13.0, $side * 15.1)}] [expr {$y + 0.2}]
    set y [dict get $tracks clamp_$pair]
    rect m3 [expr {min($side * 13.0, $side * 15.1)}] [expr {$y - 0.2}] [expr {max($side * 13.0, $side * 15.1)}] [expr {$y + 0.2}]
}

# Place the clamp switches, xclampon A B B A between the hold devices
set yon [expr {$top + 0.4 + 2.44}]
set ywell [expr {$yon + 2.89}]
foreach x $switches pair {a b b a} index {0 0 1 1} {
    lvtunit clampon$pair$index 1 4 $x $yon 1
    drop [expr {$x - 0.79}] $yon gl_$pair
    drop [expr {$x - 0.32}] [expr {$yon - 0.3}] n2_$pair
    drop [expr {$x + 0.32}] [expr {$yon + 1.0}] clamp_$pair
}
foreach x {-6.0 6.0} pair {a b} {
    holdoff clampoff$pair $x $yon $ywell
    drop $x [expr {$yon - 1.37}] glb_$pair
    drop [expr {$x + 0.87}] [expr {$yon - 1.07}] clamp_$pair
}

# Tie the switch well to vdd between the two switch rows
ntap -8.4 8.4 $ywell
set low [expr {$ywell - 0.2}]

# Place the range switches, xlowsw A B B A, drains on in
set ylow [expr {$ywell + 0.45 + 2.935}]
set top [expr {$ylow + 2.935 + 0.4}]
foreach x {-6.6 -2.2 2.2 6.6} pair {a b b a} index {0 0 1 1} {
    lvtunit lowsw$pair$index 4 5 $x $ylow 1
}
rect nwell -8.8 [expr {$yon - 2.7}] 8.8 [expr {$ylow + 3.1}]
set top [channel $top {inl_a inl_b glbl_a glbl_b low_a low_b}]
foreach x {-6.6 -2.2 2.2 6.6} pair {a b b a} {
    drop [expr {$x - 1.75}] $ylow glbl_$pair
    drop $x [expr {$ylow + 0.25}] inl_$pair
    drop [expr {$x + 1.28}] [expr {$ylow - 0.5}] low_$pair
}

# Place the low range Rf strips, four in parallel each in a row
# D B A A B B A A B D, low_tap below and fb above
set body 0.84
set yrl [expr {$top + 0.3 + $body / 2.0 + 2.16}]
place sky130_fd_pr__res_high_po_1p41 rlow 0 $yrl l [expr {$body + 0.16}] nx 10 guard 0
foreach x {-8.505 8.505} {
    short $x $yrl 1.41 $body
    ground $x $yrl
}
lassign [head $yrl $body -1] - ylower
lassign [head $yrl $body 1] yupper
set top [channel [expr {[lindex [head $yrl $body 1] 1] + 0.3}] {fbl_a | fbl_b}]
foreach x {-6.615 -4.725 -2.835 -0.945 0.945 2.835 4.725 6.615} pair {b a a b b a a b} {
    headvia $x $yrl $body -1 0.14
    drop $x [expr {$ylower - 0.25}] low_$pair
    headvia $x $yrl $body 1 0.14
    drop $x [expr {$yupper + 0.25}] fbl_$pair
}

# Place the MIMs across Rlow, bottom plates outward. Each bottom plate
# drops on metal4 from its outer contact to low_tap, each top plate to fb.
set ycl [expr {$top + 6.2}]
place sky130_fd_pr__cap_mim_m3_1 clow_a -6.5 $ycl w 9 l 9
select cell clow_a
sideways
select clear
place sky130_fd_pr__cap_mim_m3_1 clow_b 6.5 $ycl w 9 l 9
foreach side {-1 1} pair {a b} {
    set x [expr {$side * 11.67}]
    set y [dict get $tracks low_$pair]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$ycl - 4.0}]
    via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    set x [expr {$side * 6.5}]
    set y [dict get $tracks fbl_$pair]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$ycl - 3.0}]
    via via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
set top [expr {$ycl + 4.7}]

# Place the feedback resistors, two series segments each
set body 2.96
set yrf [expr {$top + 0.3 + $body / 2.0 + 2.16}]
resrow sky130_fd_pr__res_high_po_1p41 rf 1.41 $body $yrf $narrow
set yrf_top [expr {$yrf + $body / 2.0 + 2.16}]

# Place the feedback capacitors beside them, mirrored
place sky130_fd_pr__cap_mim_m3_1 cf_a -8.2 [expr {$yrf + 1.36}] w 2.6 l 2.6
place sky130_fd_pr__cap_mim_m3_1 cf_b 8.2 [expr {$yrf + 1.36}] w 2.6 l 2.6
select cell cf_b
sideways
select clear

# Open the feedback channel
set ch [expr {$yrf_top + 0.3}]
set top [channel $ch {in_a fb_a | fb_b in_b}]
set feedback $top

# Link the series segments at the lower heads, equal length for both
lassign [head $yrf $body -1] y0 y1
foreach x {-2.835 2.835} { via via1 [expr {$x - 0.5}] [expr {$y0 + 0.3}] [expr {$x + 0.5}] [expr {$y0 + 0.9}] }
foreach x {-0.945 0.945} { via via1 [expr {$x - 0.5}] [expr {$y1 - 0.9}] [expr {$x + 0.5}] [expr {$y1 - 0.3}] }
rect m2 -3.335 [expr {$y0 + 0.25}] 3.335 [expr {$y0 + 0.95}]
rect m2 -3.335 [expr {$y1 - 0.95}] 3.335 [expr {$y1 - 0.25}]

# Take A1 and B1 to fb, B2 and A2 to in
foreach x {-2.835 -0.945 0.945 2.835} net {fb_a fb_b in_b in_a} {
    headvia $x $yrf $body 1 0.14
    lassign [head $yrf $body 1] y0 y1
    stub $x [expr {$y0 + 0.25}] $top $net
}

# Bring the capacitor plates up to their tracks on metal4
foreach x {-9.0 -6.23} net {fb_a in_a} {
    rect m4 [expr {$x - 0.2}] [expr {$yrf + 0.86}] [expr {$x + 0.2}] [expr {$top - 0.1}]
    set yt [dict get $tracks $net]
    via via3 [expr {$x - 0.16}] [expr {$yt - 0.16}] [expr {$x + 0.16}] [expr {$yt + 0.16}]
}
foreach x {9.0 6.23} net {fb_b in_b} {
    rect m4 [expr {$x - 0.2}] [expr {$yrf + 0.86}] [expr {$x + 0.2}] [expr {$top - 0.1}]
    set yt [dict get $tracks $net]
    via via3 [expr {$x - 0.16}] [expr {$yt - 0.16}] [expr {$x + 0.16}] [expr {$yt + 0.16}]
}
rect m4 -0.2 11.63 0.2 [expr {$top - 0.1}]
set yt [dict get $tracks in_b]
via via3 -0.16 [expr {$yt - 0.16}] 0.16 [expr {$yt + 0.16}]

# Lay the ground rail with a tap under the first source resistors
set rail [expr {$top + 0.4}]
set ytap [expr {$rail + 0.5}]
tap -9.5 9.5 $ytap
foreach x {-4.725 4.725} {
    headvia $x $yrf $body 1 0.14
    lassign [head $yrf $body 1] y0
    rect m2 [expr {$x - 0.14}] [expr {$y0 + 0.25}] [expr {$x + 0.14}] [expr {$rail + 0.5}]
}
set body 0.92
set ys1 [expr {$ytap + 0.685 + $body / 2.0 + 2.16}]
resrow sky130_fd_pr__res_high_po_2p85 rs1 2.85 $body $ys1 $wide
foreach x $wide { headvia $x $ys1 $body -1 1.0 }
lassign [head $ys1 $body -1] - y1
set rails [list [list vss $rail [expr {$y1 - 0.2}]]]

# Take a row's strips to their tracks, source strips or drain load strips
proc strips {xs y body side names} {
    global top
    lassign [head $y $body $side] y0 y1
    foreach x $xs net $names {
        if {$side > 0} {
            via via1 [expr {$x - 0.14}] [expr {$y1 - 0.9}] [expr {$x + 0.14}] [expr {$y1 - 0.3}]
            stub $x [expr {$y1 - 0.95}] $top $net
        } else {
            via via1 [expr {$x - 0.14}] [expr {$y0 + 0.3}] [expr {$x + 0.14}] [expr {$y0 + 0.9}]
            stub $x [expr {$y0 + 0.95}] $top $net
        }
    }
}

proc sourcestubs {y body side names} {
    strips {-5.6 -2.5 2.5 4.395} $y $body $side $names
}

proc drainstubs {y body side names} {
    strips {-3.335 -0.545 0.545 3.335} $y $body $side $names
}

# Draw a transistor row A B B A with its stubs
proc row {stage nf y up gatetop drainend sourceend {finger 2.5} {drains ""}} {
    global units ring
    if {$drains eq ""} {
        set drains $stage
    }

    # Tap the substrate beside the units and strap the taps to the ring,
    # which keeps every transistor within the 15 um latch-up distance
    foreach side {-1 1} {
        set x [expr {$side * 9.9}]
        box [expr {$x - 0.085}]um [expr {$y - 1.2}]um [expr {$x + 0.085}]um [expr {$y + 1.2}]um
        sky130::subconn_draw
        sky130::mcon_draw
        rect m1 [expr {min($x, $side * $ring)}] [expr {$y - 0.2}] [expr {max($x, $side * $ring)}] [expr {$y + 0.2}]
    }
    set gate [expr {$nf * 0.24 + 0.47}]
    set source [expr {$nf == 6 ? 0.96 : 0.8}]
    foreach pair $units {
        lassign $pair side x
        set pair [string index $side 0]
        unit m${stage}$side $nf $finger $x $y $up
        stub [expr {$x - $gate}] $y $gatetop g${stage}_$pair
        set drain [expr {$pair eq "b" ? ($x < 0 ? 0.47 : -0.47) : 0}]
        stub [expr {$x + $drain}] [expr {$y + $up * 0.25}] $drainend d${drains}_$pair
        stub [expr {$x + $source}] [expr {$y - $up * 0.25}] $sourceend s${stage}_$pair
    }
}

# Build an upright stage above its source strips: source channel,
# transistors, drain channel, drain loads. Returns the load row's centre.
proc upright {stage nf ys source load} {
    global top narrow
    set bottom [expr {$ys + $source / 2.0 + 2.16 + 0.3}]
    set top [channel $bottom [list g${stage}_a s${stage}_a | s${stage}_b g${stage}_b]]
    sourcestubs $ys $source 1 [list s${stage}_a s${stage}_b s${stage}_b s${stage}_a]
    set yt [expr {$top + 0.4 + 1.69}]
    set lower $bottom
    set bottom [expr {$yt + 1.69 + 0.4}]
    set upper [channel $bottom [list d${stage}_a | d${stage}_b]]
    row $stage $nf $yt 1 $lower $upper $lower
    set top $upper
    set yd [expr {$top + 0.3 + $load / 2.0 + 2.16}]
    resrow sky130_fd_pr__res_high_po_1p41 rd$stage 1.41 $load $yd $narrow
    set top $bottom
    drainstubs $yd $load -1 [list d${stage}_a d${stage}_b d${stage}_b d${stage}_a]
    return $yd
}

# Build stage 1
set yd1 [upright 1 6 $ys1 $body 3.26]
set body 3.26

# Share a supply rail between the first and second drain loads
foreach x $narrow { headvia $x $yd1 $body 1 0.5 }
lassign [head $yd1 $body 1] y0
set body 5.61
set yd2 [expr {$yd1 + 3.26 / 2.0 + 2.16 + 1.0 + $body / 2.0 + 2.16}]
resrow sky130_fd_pr__res_high_po_1p41 rd2 1.41 $body $yd2 $narrow
foreach x $narrow { headvia $x $yd2 $body -1 0.5 }
lassign [head $yd2 $body -1] - y1
lappend rails [list vdd [expr {$y0 + 0.2}] [expr {$y1 - 0.2}]]

# Build stage 2 upside down, drains below and sources above
set bottom [expr {$yd2 + $body / 2.0 + 2.16 + 0.3}]
set top [channel $bottom {g2_a d2_a | d2_b g2_b}]
drainstubs $yd2 $body 1 {d2_a d2_b d2_b d2_a}
set yt2 [expr {$top + 0.4 + 1.69}]
set lower $bottom
set bottom [expr {$yt2 + 1.69 + 0.4}]
set upper [channel $bottom {s2_a | s2_b}]
row 2 4 $yt2 -1 $lower $lower $upper
set top $upper
set body 2.09
set ys2 [expr {$top + 0.3 + $body / 2.0 + 2.16}]
resrow sky130_fd_pr__res_high_po_2p85 rs2 2.85 $body $ys2 $wide
set top $bottom
sourcestubs $ys2 $body -1 {s2_a s2_b s2_b s2_a}

# Lay a ground rail with a tap between the second and third source rows
foreach x $wide { headvia $x $ys2 $body 1 1.0 }
lassign [head $ys2 $body 1] y0
set ytap [expr {$ys2 + $body / 2.0 + 2.16 + 0.685}]
tap -9.5 9.5 $ytap
set ys3 [expr {$ytap + 0.685 + $body / 2.0 + 2.16}]
resrow sky130_fd_pr__res_high_po_2p85 rs3 2.85 $body $ys3 $wide
foreach x $wide { headvia $x $ys3 $body -1 1.0 }
lassign [head $ys3 $body -1] - y1
lappend rails [list vss [expr {$y0 + 0.2}] [expr {$y1 - 0.2}]]

# Build stage 3
set yd3 [upright 3 4 $ys3 $body 5.61]
set body 5.61
foreach x $narrow { headvia $x $yd3 $body 1 0.5 }
lassign [head $yd3 $body 1] y0 y1
lappend rails [list vdd [expr {$y0 + 0.2}] [expr {$y1 + 0.3}]]

# Place the local feedback strips above stage 3, two series segments each,
# linked at the lower heads
set body 2.34
set yloc [expr {$yd3 + 5.61 / 2.0 + 2.16 + 1.0 + $body / 2.0 + 2.16}]
resrow sky130_fd_pr__res_high_po_1p41 rloc 1.41 $body $yloc $narrow
foreach x {-4.725 4.725} { ground $x $yloc }
lassign [head $yloc $body -1] y0 y1
foreach x {-2.835 2.835} { via via1 [expr {$x - 0.5}] [expr {$y0 + 0.3}] [expr {$x + 0.5}] [expr {$y0 + 0.9}] }
foreach x {-0.945 0.945} { via via1 [expr {$x - 0.5}] [expr {$y1 - 0.9}] [expr {$x + 0.5}] [expr {$y1 - 0.3}] }
rect m2 -3.335 [expr {$y0 + 0.25}] 3.335 [expr {$y0 + 0.95}]
rect m2 -3.335 [expr {$y1 - 0.95}] 3.335 [expr {$y1 - 0.25}]

# Open the local feedback channel and take A1 and B1 to local_tap, B2 and A2 to out
lassign [head $yloc $body 1] y0 y1
set top [channel [expr {$y1 + 0.3}] {n2t_a local_a outt_a glbt_a glbt_b outt_b local_b n2t_b}]
foreach x {-2.835 -0.945 0.945 2.835} net {local_a local_b outt_b outt_a} {
    headvia $x $yloc $body 1 0.14
    drop $x [expr {$y0 + 0.25}] $net
}

# Place the local feedback switches, xlocsw A B B A, and tie their well to vdd
set yloc [expr {$top + 0.4 + 2.935}]
foreach x $switches pair {a b b a} index {0 0 1 1} {
    lvtunit locsw$pair$index 1 5 $x $yloc 1
    drop [expr {$x - 0.79}] $yloc glbt_$pair
    drop [expr {$x - 0.32}] [expr {$yloc - 0.3}] local_$pair
    drop [expr {$x + 0.32}] [expr {$yloc + 1.0}] n2t_$pair
}
set ywell [expr {$yloc + 2.935 + 0.45}]
ntap -10.4 10.4 $ywell

# Place the copy gate switches, xcopygate A B B A, drains up
set ygate [expr {$ywell + 0.45 + 2.935}]
foreach x {-7.8 -2.6 2.6 7.8} pair {a b b a} index {0 0 1 1} {
    lvtunit copygate$pair$index 6 5 $x $ygate 1
}
set top [channel [expr {$ygate + 2.935 + 0.4}] {n2u_a n2u_b cgu_a cgu_b glbu_a glbu_b loadu_a loadu_b}]
foreach x {-7.8 -2.6 2.6 7.8} pair {a b b a} {
    drop [expr {$x - 2.39}] $ygate glbu_$pair
    drop $x [expr {$ygate + 0.25}] cgu_$pair
    drop [expr {$x - 1.92}] [expr {$ygate - 0.5}] n2u_$pair
}

# Place the copy load switches, xcopyload A B B A, drains down and sources
# up to the top well tap
set yload [expr {$top + 0.4 + 2.89}]
set ytop [expr {$yload + 2.89 + 0.45}]
foreach x {-6.6 -2.2 2.2 6.6} pair {a b b a} index {0 0 1 1} {
    unit copyload$pair$index 4 5 $x $yload -1 sky130_fd_pr__pfet_01v8
    drop [expr {$x - 1.43}] $yload glbu_$pair
    drop $x [expr {$yload - 0.25}] loadu_$pair
    rect m2 [expr {$x + 0.82}] [expr {$yload + 0.25}] [expr {$x + 1.1}] $ytop
    via via1 [expr {$x + 0.83}] [expr {$ytop - 0.13}] [expr {$x + 1.09}] [expr {$ytop + 0.13}]
}
ntap -10.4 10.4 $ytop
rect nwell -10.8 [expr {$yloc - 3.1}] 10.8 [expr {$ytop + 0.4}]

# Open the hold channel above the switch well
set top [channel [expr {$ytop + 0.9}] {hold_a glb_copy_a glb_copy_b hold_b}]

# Place the copy gate hold devices under a ground rail
set ycopy [expr {$top + 0.4 + 1.6}]
set ytap [expr {$ycopy + 1.2}]
foreach x {-5.0 5.0} pair {a b} {
    holdoff copyoff$pair $x $ycopy $ytap sky130_fd_pr__nfet_01v8
    drop $x [expr {$ycopy - 1.37}] glb_copy_$pair
    drop [expr {$x + 0.87}] [expr {$ycopy - 1.07}] hold_$pair
}
tap -9.5 9.5 $ytap
lappend rails [list vss [expr {$ytap - 0.3}] [expr {$ytap + 0.3}]]
set top [expr {$ytap + 0.3}]

# Build the output stage copy: two source rows to the ground rail below,
# two rows of units A B B A about their drain channel, and load strips to
# copy_load above
set body 2.34
set ysa [expr {$top + 0.3 + $body / 2.0 + 2.16}]
set ysb [expr {$ysa + $body / 2.0 + 2.16 + 1.0 + $body / 2.0 + 2.16}]
foreach y [list $ysa $ysb] name {rs3ca rs3cb} {
    resrow sky130_fd_pr__res_high_po_2p85 $name 2.85 $body $y $wide
    foreach x {-8.325 8.325} { ground $x $y }
}
set bottom [expr {[lindex [head $ysb $body 1] 1] + 0.3}]
set top [channel $bottom {g3c_a s3c_a | s3c_b g3c_b}]

# Put both source rows in parallel: one line through each strip takes its
# upper heads to s3_copy clear of the unit stubs, another its lower heads
# down to the ground rail
foreach left {-5.8 -2.465 2.0 4.5} right {-4.2 -0.865 1.0 5.8} pair {a b b a} {
    foreach y [list $ysa $ysb] {
        lassign [head $y $body 1] y0 y1
        via via1 [expr {$left - 0.14}] [expr {$y0 + 0.3}] [expr {$left + 0.14}] [expr {$y1 - 0.3}]
        lassign [head $y $body -1] y0 y1
        via via1 [expr {$right - 0.14}] [expr {$y0 + 0.3}] [expr {$right + 0.14}] [expr {$y1 - 0.3}]
    }
    drop $left [expr {[lindex [head $ysa $body 1] 0] + 0.25}] s3c_$pair
    rect m2 [expr {$right - 0.14}] $ytap [expr {$right + 0.14}] [expr {[lindex [head $ysb $body -1] 1] - 0.25}]
}

# Place the copy units, 1.5 times xm3 each on stage 3's finger width, in
# two rows that share their drain channel
set yt [expr {$top + 0.4 + 1.69}]
set lower $bottom
set middle [expr {$yt + 1.69 + 0.4}]
set upper [channel $middle {d3c_a | d3c_b}]
row 3c 6 $yt 1 $lower $upper $lower
set yt [expr {$upper + 0.4 + 1.69}]
set bottom [expr {$yt + 1.69 + 0.4}]
set top [channel $bottom {g3d_a s3d_a d3e_a | d3e_b s3d_b g3d_b}]
row 3d 6 $yt -1 $top $middle $top 2.5 3c

# Place the copy load strips, lower heads to out and upper heads to copy_load
set body 3.28
set yd [expr {$top + 0.3 + $body / 2.0 + 2.16}]
resrow sky130_fd_pr__res_high_po_2p85 rd3c 2.85 $body $yd $wide
foreach x {-8.325 8.325} { ground $x $yd }
set top [channel [expr {[lindex [head $yd $body 1] 1] + 0.3}] {cl3c_a | cl3c_b}]
# Keep the drops clear of the second row's gate and source stubs
foreach x {-5.0 -1.0 1.6 5.0} pair {a b b a} {
    headvia $x $yd $body -1 0.14
    drop $x [expr {[lindex [head $yd $body -1] 1] - 0.25}] d3e_$pair
    headvia $x $yd $body 1 0.14
    drop $x [expr {[lindex [head $yd $body 1] 0] + 0.25}] cl3c_$pair
}
set ceiling [expr {$top + 1.0}]

# Join the stages with trunks, main on the left and dummy on the right.
# Above stage 3 the copy gate trunk, held at vss in the high range, runs
# between n2 and out to keep the Miller coupling across stage 3 small.
foreach side {-1 1} pair {a b} {
    trunk [expr {$side * 11.4}] in_$pair g1_$pair
    trunk [expr {$side * 12.2}] d1_$pair g2_$pair
    trunk [expr {$side * 13.0}] d2_$pair g3_$pair
    trunk [expr {$side * 13.0}] g3_$pair n2t_$pair
    trunk [expr {$side * 13.0}] n2t_$pair n2u_$pair
    trunk [expr {$side * 11.4}] d3_$pair outt_$pair
    trunk [expr {$side * 12.2}] cgu_$pair hold_$pair
    trunk [expr {$side * 11.4}] d3_$pair d3c_$pair
    trunk [expr {$side * 11.4}] d3c_$pair d3e_$pair
    trunk [expr {$side * 12.2}] hold_$pair g3c_$pair
    trunk [expr {$side * 12.2}] g3c_$pair g3d_$pair
    trunk [expr {$side * 9.0}] s3c_$pair s3d_$pair
    trunk [expr {$side * 10.6}] cl3c_$pair loadu_$pair

    # Bring n2 down to the clamp switches on a minimum metal4 line in the gap
    # between the channel ends and the vdd trunk. Over that trunk it gained
    # 15 fF to vdd.
    set x [expr {$side * 13.65}]
    set y0 [dict get $tracks n2_$pair]
    set yjog [dict get $tracks d2_b]
    rect m4 [expr {$x - 0.15}] [expr {$y0 - 0.2}] [expr {$x + 0.15}] [expr {$yjog + 0.2}]
    rect m4 [expr {min($x, $side * 13.0)}] [expr {$yjog - 0.2}] [expr {max($x, $side * 13.0)}] [expr {$yjog + 0.2}]
    via via3 [expr {$x - 0.16}] [expr {$y0 - 0.16}] [expr {$x + 0.16}] [expr {$y0 + 0.16}]
}

# Run glb up the middle on metal4 to the clamp, range and local switches
set y0 [dict get $tracks glb_a]
set y1 [dict get $tracks glb_copy_a]
rect m4 0.6 [expr {$y0 - 0.2}] 1.0 [expr {$y1 + 0.2}]
foreach net {glb_a glbl_a glb_copy_a glbt_a glbu_a} {
    set y [dict get $tracks $net]
    via via3 0.64 [expr {$y - 0.16}] 0.96 [expr {$y + 0.16}]
}

# Hold the dummy in the high range: its gl track runs out to the vss trunk
# below the vdd trunk's foot, its glb tracks out to the vdd trunk, and its
# clamp channel glb track up to the range channel's on metal4
set y [dict get $tracks gl_b]
rect m3 13.0 [expr {$y - 0.2}] 16.4 [expr {$y + 0.2}]
foreach net {glbl_b glbt_b glbu_b glb_copy_b} {
    set y [dict get $tracks $net]
    rect m3 13.0 [expr {$y - 0.2}] 14.4 [expr {$y + 0.2}]
}
set y0 [dict get $tracks glb_b]
set y1 [dict get $tracks glbl_b]
rect m4 9.4 [expr {$y0 - 0.2}] 9.8 [expr {$y1 + 0.2}]
foreach y [list $y0 $y1] {
    via via3 9.44 [expr {$y - 0.16}] 9.76 [expr {$y + 0.16}]
}

# Draw a clamp unit on its side with its n-tap ring. Local interconnect
# ties the source strip (on top for up 1) to the ring, so the well is on fb.
proc clamp {name x y up} {
    place sky130_fd_pr__pfet_01v8_lvt $name $x $y w 5 l 0.35 nf 1 guard 1
    select cell $name
    clockwise 90
    centre $name $x $y
    set near [expr {$y + $up * 0.3}]
    set far [expr {$y + $up * 0.85}]
    rect li [expr {$x - 2.0}] [expr {min($near, $far)}] [expr {$x + 2.0}] [expr {max($near, $far)}]

    # Widen both gate pads, which alone are under the metal1 minimum area
    foreach end {-1 1} {
        set x0 [expr {$x + $end * 2.705}]
        set x1 [expr {$x + $end * 3.08}]
        rect m1 [expr {min($x0, $x1)}] [expr {$y - 0.155}] [expr {max($x0, $x1)}] [expr {$y + 0.155}]
    }
}

# Run a metal2 riser with a via1 at each height in the list
proc riser {x y0 y1 vias} {
    rect m2 [expr {$x - 0.14}] [expr {min($y0, $y1)}] [expr {$x + 0.14}] [expr {max($y0, $y1)}]
    foreach y $vias {
        via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# Place the clamps as a cross-coupled quad beside the dummy MIM, main at
# upper left and lower right, dummy at lower left and upper right. Each
# upper unit takes its own side's nets, and metal1 lines under the MIM
# carry them to the lower unit of the far side.
set cx 12.0
set upper 12.0
set lower 2.0
set lines {in_a 10.3 gate_a 9.1 fb_a 7.9 in_b 6.1 gate_b 4.9 fb_b 3.7}
foreach side {-1 1} own {a b} far {b a} {
    clamp mc${own}[expr {$side > 0}] [expr {$side * $cx}] $upper 1
    clamp mc${far}[expr {$side > 0}] [expr {$side * $cx}] $lower -1

    # Take the clamp gate line up to its track in the clamp channel
    set x [expr {$side * ($cx + 2.9)}]
    set y [dict get $tracks clamp_$own]
    riser $x $y [dict get $lines gate_$own] [list $upper [dict get $lines gate_$own]]
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]

    # Wire the upper unit: gate at its outer end, drain and source to the
    # feedback channel and to their lines. The same stubs feed the range
    # switch and its strips on their way up.
    foreach net {in fb} dx {10.6 12.7} strip {-0.32 0.32} band {inl fbl} {
        set x [expr {$side * $dx}]
        set y [dict get $lines ${net}_$own]
        riser $x $y [expr {$upper + $strip}] [list $y [expr {$upper + $strip}]]
        stub $x [expr {$upper + $strip}] $feedback ${net}_$own
        set y [dict get $tracks ${band}_$own]
        via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }

    # Wire the lower unit up to the far side's lines, gate at its inner end
    foreach net {gate in fb} dx [list [expr {$cx - 2.9}] 13.8 11.65] strip {0 0.32 -0.32} {
        set y [dict get $lines ${net}_$far]
        riser [expr {$side * $dx}] [expr {$lower + $strip}] $y [list [expr {$lower + $strip}] $y]
    }
}

# Draw the lines from each upper unit to the far lower unit
foreach net {in fb gate} near {10.6 12.7 14.9} away {13.8 11.65 9.1} {
    foreach pair {a b} side {-1 1} {
        set y [dict get $lines ${net}_$pair]
        set x0 [expr {$side * $near}]
        set x1 [expr {-$side * $away}]
        rect m1 [expr {min($x0, $x1) - 0.25}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.25}] [expr {$y + 0.15}]
    }
}

# Draw the supply trunks on metal3 and the rails on metal2
foreach {x0 x1} $vssx { rect m3 $x0 0.8 $x1 $ceiling }
foreach {x0 x1} $vddx { rect m3 $x0 $low $x1 $ceiling }
foreach r $rails {
    lassign $r net y0 y1
    if {$net eq "vss"} {
        rect m2 -18.8 $y0 18.8 $y1
        foreach {x0 x1} $vssx { via via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] }
        foreach x [list -$ring $ring] { via via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}] }
    } else {
        rect m2 -15.6 $y0 15.6 $y1
        foreach {x0 x1} $vddx { via via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] }
    }
}

# Surround the core with a substrate ring
box -${ring}um 0um ${ring}um ${ceiling}um
sky130::subconn_guard_draw
foreach x [list -$ring $ring] {
    box [expr {$x - 0.085}]um 0.3um [expr {$x + 0.085}]um [expr {$ceiling - 0.3}]um
    sky130::mcon_draw
}
foreach y [list 0 $ceiling] {
    box [expr {-$ring + 0.3}]um [expr {$y - 0.085}]um [expr {$ring - 0.3}]um [expr {$y + 0.085}]um
    sky130::mcon_draw
}

# Label the ports on metal3
set ports {
    in      m3 -12.9 in_a
    dummy_in m3 12.9 in_b
    out     m3 -12.9 d3_a
    ref_out m3 12.9 d3_b
    fb      m3 -12.9 fb_a
    fb_ref  m3 12.9 fb_b
}
set index 0
foreach {name layer x track} $ports {
    set y [dict get $tracks $track]
    box [expr {$x - 0.1}]um [expr {$y - 0.1}]um [expr {$x + 0.1}]um [expr {$y + 0.1}]um
    label $name center $layer
    port make [incr index]
}
foreach name {gl glb} {
    set y [dict get $tracks ${name}_a]
    box -13.0um [expr {$y - 0.1}]um -12.8um [expr {$y + 0.1}]um
    label $name center m3
    port make [incr index]
}
foreach name {vdd vss} x {-14.8 -16.8} {
    box [expr {$x - 0.1}]um [expr {$ceiling - 2.0}]um [expr {$x + 0.1}]um [expr {$ceiling - 1.8}]um
    label $name center m3
    port make [incr index]
}

# Write every cell and the GDS
cellname delete (UNNAMED)
select top cell
writeall force
gds write rx_core
puts "rx_core written to [pwd]"
quit -noprompt
