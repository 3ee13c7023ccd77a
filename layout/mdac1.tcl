# Layout of mdac1, the stage-1 MDAC core, written to build/gds/mdac1.gds by Magic in batch

# Device sizes, from cells/mdac1.sp, cells/ota.sp and cells/sccmfb.sp at k = ko = 1
set cap_unit_w 4.85
set cap_unit_l 4.85

set in_n_w 12
set in_p_w 36
set sw_n_w 6
set sw_p_w 12
set sum_n_w 3
set sum_p_w 6
set rst_n_w 4
set rst_p_w 8
set sw_n_l 0.15
set sw_p_l 0.35
set cm_n_w 0.42
set cm_p_w 0.84

set tail_w 14
set tail_l 1
set in_w 20
set in_l 0.5
set ncasc_w 20
set ncasc_l 0.5
set load_w 16
set load_l 1
set pcasc_w 80
set pcasc_l 0.5
set out_p_w 33
set out_p_l 0.5
set out_n_w 48
set out_n_l 1

set ra_w 0.35
set ra_l 1000
set ra_segment_l 50
set ca_w 4
set ca_l 10.5
set rz_w 0.69
set rz_l 10
set cc_w 13.05
set cc_l 13.11
set cs_w 2
set cs_l 8.96
set cr_l 8.96

# Track pitch of every channel
set track_pitch 0.7

# Drawing procedures
proc f {v} { return [format %.3f $v] }

proc rect {layer x1 y1 x2 y2} {
    box [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 {w 0.32}} {
    set h [expr {$w / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 {w 0.32}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# A contact centred on (x, y) with its metal pads: contact, lower pad, upper pad, the two layers
set contacts {
    mcon {0.17 0.17 0.29 li m1}
    via1 {0.26 0.32 0.32 m1 m2}
    via2 {0.28 0.4 0.4 m2 m3}
    via3 {0.32 0.5 0.4 m3 m4}
    via4 {1.18 1.18 1.6 m4 m5}
}
proc via {type x y} {
    global contacts
    lassign [dict get $contacts $type] cut lower upper lower_layer upper_layer
    foreach {layer size} [list $lower_layer $lower $upper_layer $upper $type $cut] {
        set h [expr {$size / 2.0}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc pin {name layer x y} {
    box [f [expr {$x - 0.1}]]um [f [expr {$y - 0.1}]]um [f [expr {$x + 0.1}]]um [f [expr {$y + 0.1}]]um
    label $name c $layer
}

# Each device variant is generated once and placed by its diffusion's lower-left corner.
set devcells [dict create]
proc devcell {gen args} {
    global devcells top_cell
    set key "$gen $args"
    if {[dict exists $devcells $key]} {
        return [dict get $devcells $key]
    }
    box 0um 0um 0um 0um
    magic::gencell sky130::$gen scratch {*}$args
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    load $cell
    select top cell
    set whole [box values]
    select clear
    box values {*}$whole
    select area ndiff,ndiffc,nfet,nfetlvt,pdiff,pdiffc,pfetlvt,ppres,xpc
    set found [select bbox]
    select clear
    load $top_cell
    set info [list $cell {*}[lmap v $found {expr {$v * 0.005}}]]
    dict set devcells $key $info
    return $info
}

proc place {name info x y} {
    lassign $info cell llx lly
    box [f [expr {$x - $llx}]]um [f [expr {$y - $lly}]]um [f [expr {$x - $llx}]]um [f [expr {$y - $lly}]]um
    getcell $cell child 0 0
    identify $name
}

# A MOS with W split into nf fingers of equal width, gate contacts on side up or down.
# Returns the source/drain column x list, the gate x list, and the diffusion's y range.
proc mos {name model w l nf side x y} {
    set finger [expr {double($w) / $nf}]
    if {$side eq "up"} { set pads "topc 1 botc 0" } else { set pads "topc 0 botc 1" }
    set info [place $name [devcell $model w $finger l $l nf $nf guard 0 {*}$pads] $x $y]
    set pitch [expr {$l + 0.29}]
    set columns {}
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [expr {$x + 0.145 + $k * $pitch}]
        if {$k < $nf} { lappend gates [expr {$x + 0.145 + ($k + 0.5) * $pitch}] }
    }
    return [dict create columns $columns gates $gates bottom $y top [expr {$y + $finger}] side $side]
}

# Join the gate pads of a device with a metal1 bar and return the bar's y
proc gatebar {dev} {
    set gates [dict get $dev gates]
    if {[dict get $dev side] eq "up"} {
        set y1 [expr {[dict get $dev top] + 0.205}]
        set y2 [expr {[dict get $dev top] + 0.39}]
    } else {
        set y1 [expr {[dict get $dev bottom] - 0.39}]
        set y2 [expr {[dict get $dev bottom] - 0.205}]
    }
    if {[llength $gates] > 1} {
        rect m1 [expr {[lindex $gates 0] - 0.1}] $y1 [expr {[lindex $gates end] + 0.1}] $y2
    }
    return [expr {($y1 + $y2) / 2.0}]
}

# Metal2 tracks are named group/net. Each records the x of everything that lands on it
# and is drawn once at the end, from its first landing to its last.
set tracks [dict create]
set reach [dict create]
proc track {key y} {
    global tracks
    dict set tracks $key $y
}
proc land {key x} {
    global tracks reach
    dict lappend reach $key $x
    return [dict get $tracks $key]
}
proc draw_tracks {} {
    global tracks reach
    dict for {key y} $tracks {
        if {![dict exists $reach $key]} continue
        set xs [lsort -real [dict get $reach $key]]
        hwire m2 $y [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
    }
}

# Metal1 from gate pad k (or the bar) to a metal2 track
proc gate_to {dev k key} {
    set bar [gatebar $dev]
    set x [lindex [dict get $dev gates] $k]
    set y [land $key $x]
    vwire m1 $x $bar $y 0.26
    via via1 $x $y
}

# Metal1 from source/drain column k to a metal2 track, on the side away from the gates
proc sd_to {dev k key} {
    set x [lindex [dict get $dev columns] $k]
    if {[dict get $dev side] eq "up"} {
        set y0 [expr {[dict get $dev bottom] + 0.3}]
    } else {
        set y0 [expr {[dict get $dev top] - 0.3}]
    }
    set y [land $key $x]
    vwire m1 $x $y0 $y 0.23
    via via1 $x $y
}

# A metal3 line from (x, y1) down or up onto a metal2 track
proc drop3 {key x y1} {
    set y [land $key $x]
    vwire m3 $x $y1 $y 0.4
    via via2 $x $y
}

# A metal4 line onto a metal2 track, through via3 and via2
proc drop4 {key x y1} {
    set y [land $key $x]
    vwire m4 $x $y1 [expr {$y + ($y < $y1 ? -0.2 : 0.2)}] 0.5
    via via3 $x $y
    via via2 $x $y
}

# A dummy's gate goes to the tap strip next to its pads
proc gate_to_tap {dev ytap} {
    set bar [gatebar $dev]
    set x [lindex [dict get $dev gates] 0]
    vwire m1 $x $bar $ytap 0.26
    via mcon $x $ytap
}

# Tap strips: a row of contacts on li, tied at its left end to a metal3 spine
proc tapstrip {type y x1 x2 xspine} {
    set diffusion [dict get {psc psd nsc nsd} $type]
    rect $diffusion [expr {$x1 - 0.15}] [expr {$y - 0.21}] [expr {$x2 + 0.15}] [expr {$y + 0.21}]
    rect $type $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li $xspine [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    via mcon $xspine $y
    via via1 $xspine $y
    via via2 $xspine $y
}

# MIM capacitors are drawn by hand: met3 plate, capm, contacts and met4.
# The kit generator adds a met4 strap to the bottom plate beside every unit, which would cross the summing straps.
# The top plate is reached through a 1 um patch of contacts below its top edge at xc, not a full met4 cover:
# the extraction counts met4 over the bottom plate on top of the capacitor itself (about 0.08 fF/um2).
# The plate has a 1.2 um margin on the left for its met3 arm.
proc mim {x y w l xc} {
    rect m3 [expr {$x - 1.2}] [expr {$y - 0.2}] [expr {$x + $w + 0.2}] [expr {$y + $l + 0.2}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    set x1 [expr {max($xc - 0.5, $x + 0.3)}]
    set x2 [expr {min($xc + 0.5, $x + $w - 0.3)}]
    rect mimcc $x1 [expr {$y + $l - 1.0}] $x2 [expr {$y + $l - 0.3}]
    rect m4 [expr {$x1 - 0.05}] [expr {$y + $l - 1.05}] [expr {$x2 + 0.05}] [expr {$y + $l - 0.25}]
}

# A sampling unit takes its top plate through a band of contacts across its middle, under the strap
proc sampling_unit {x y w l} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 1.2}] [expr {$x + $w + 0.2}] [expr {$y + $l + 0.2}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    set yc [expr {$y + $l / 2.0}]
    rect mimcc [expr {$x + 0.3}] [expr {$yc - 0.35}] [expr {$x + $w - 0.3}] [expr {$yc + 0.35}]
}

set top_cell mdac1
load $top_cell
snap internal

# Floorplan, bottom to top: amplifier, switch rows, capacitor array, with the supply spines on the left.
# Every row height below follows from the sizes above.
set vdda_spine 1.0
set vssa_spine 4.0
# The averaging resistors are an even number of segments each, so that both ends come out at the top
set ra_segments [expr {2 * int(ceil($ra_l / $ra_segment_l / 2.0))}]
set ra_pitch [expr {$ra_w + 0.48}]
set ra_left 5.8
set x_ota [expr {$ra_left + 2 * $ra_segments * $ra_pitch + 4.6}]

# amplifier rows and their channels
set unit_n2 [expr {$out_n_w / 2.0}]
set unit_n1 [expr {$in_w / 2.0}]
set unit_nc [expr {$ncasc_w / 2.0}]
set unit_p1 [expr {$load_w / 2.0}]
set unit_pc [expr {$pcasc_w / 2.0}]
set unit_p2 [expr {$out_p_w / 2.0}]
set p_finger 5.0
set load_fingers [expr {max(1, int(round($unit_p1 / $p_finger)))}]
set pcasc_fingers [expr {max(1, int(round($unit_pc / $p_finger)))}]
set out_fingers [expr {max(1, int(round($unit_p2 / $p_finger)))}]
# Sinks and tail take fingers near the bias block's 4 um reference device, which they mirror
set n_finger 4.0
set sink_fingers [expr {max(1, int(round($unit_n2 / $n_finger)))}]
set tail_fingers [expr {max(1, int(round($tail_w / $n_finger)))}]
set n2_finger [expr {max($unit_n2 / $sink_fingers, $tail_w / $tail_fingers)}]
set n1_finger [expr {max($unit_n1 / 2.0, $unit_nc / 2.0, $sum_n_w)}]
set p1_finger [expr {max($unit_p1 / $load_fingers, $unit_pc / $pcasc_fingers, $sum_p_w / 2.0)}]
set p2_finger [expr {$unit_p2 / $out_fingers}]

track ng2/vbn 1.0
track ng2/cmi 1.7
set ptap_n2 2.8
set yN2t [expr {$ptap_n2 + 1.2 + $n2_finger}]
# A channel's lower row lands on its low tracks (nl) and its upper row on its high ones (nh), so that
# stubs from the two rows never overlap. A net that both rows use gets a track on each side.
# The summing-node switches sit in rows N1 and P1, next to the input pair. Their tracks keep a quiet
# net or an empty slot on each side, and none runs beside x1 or x2.
foreach {net slot} {nl/outp 0 nl/vssa 1 nl/outn 2 nl/tail 3 nh/tail 4 nh/x1 5 nh/d1 6 nh/d2 7 nh/x2 8 nh/vssa 9
                    nh/sump 10 nh/vcmi 11 nh/sumn 12} {
    track $net [expr {$yN2t + 0.8 + $slot * $track_pitch}]
}
set yN1b [expr {$yN2t + 1.6 + 12 * $track_pitch}]
set ptap_n1 [expr {$yN1b + $n1_finger + 1.2}]
foreach {net slot} {ph1e 0 sumn 2 vbnc 3 sump 4 ph1eb 6 c1i 7 vbpc 8} {
    track np/$net [expr {$ptap_n1 + 0.8 + $slot * $track_pitch}]
}
set ntap_p1 [expr {$ptap_n1 + 1.7 + 8 * $track_pitch}]
set yP1t [expr {$ntap_p1 + 1.1 + $p1_finger}]
foreach {net slot} {pl/sump 0 pl/vcmi 1 pl/sumn 2 pl/vdda 3 pl/x1 4 pl/y1 5 pl/y2 6 pl/x2 7 ph/vdda 8 ph/outp 9 ph/outn 11} {
    track $net [expr {$yP1t + 0.8 + $slot * $track_pitch}]
}
set yP2b [expr {$yP1t + 1.6 + 11 * $track_pitch}]
set ntap_p2 [expr {$yP2b + $p2_finger + 1.1}]
foreach {net slot} {x1 0 c1o 1 x2 2} {
    track pg2/$net [expr {$ntap_p2 + 0.8 + $slot * $track_pitch}]
}
set ra_top [expr {$ntap_p2 + 0.8 + 2 * $track_pitch + 0.6}]

# Switch rows: N gate tracks, N row, source/drain channel, P row, P gate tracks.
# The nets that leave the channel downwards take its lowest tracks, those arriving from the array its highest.
set ys0 [expr {$ra_top + 1.3}]
set n_gate_nets {ph1 ph2 selp selz seln}
set p_gate_nets {ph1b ph2b selpb selzb selnb}
set channel_nets {cmo outn vbo rbn rtn rbp rtp outp vcm refp b1n fbn inn b2n refn b2p fbp inp b1p}
# Switch fingers are at most sw_finger tall, so a wide gate grows along the row.
set sw_finger 6.0
proc fingers {w} { return [expr {max(1, int(ceil($w / $::sw_finger - 1e-9)))}] }
set n_tallest 0
set p_tallest 0
foreach w {in_n_w sw_n_w rst_n_w cm_n_w} {
    set n_tallest [expr {max($n_tallest, [set $w] / [fingers [set $w]])}]
}
foreach w {in_p_w sw_p_w rst_p_w cm_p_w} {
    set p_tallest [expr {max($p_tallest, [set $w] / [fingers [set $w]])}]
}
for {set k 0} {$k < [llength $n_gate_nets]} {incr k} {
    track sw/[lindex $n_gate_nets $k] [expr {$ys0 + 0.5 + $k * $track_pitch}]
}
set ptap_y [expr {$ys0 + 1.0 + [llength $n_gate_nets] * $track_pitch}]
set yN [expr {$ptap_y + 1.1 + $n_tallest}]
for {set k 0} {$k < [llength $channel_nets]} {incr k} {
    track sw/[lindex $channel_nets $k] [expr {$yN + 0.8 + $k * $track_pitch}]
}
set yP [expr {$yN + 1.6 + [llength $channel_nets] * $track_pitch}]
set ntap_y [expr {$yP + $p_tallest + 1.2}]
for {set k 0} {$k < [llength $p_gate_nets]} {incr k} {
    track sw/[lindex $p_gate_nets $k] [expr {$ntap_y + 0.8 + $k * $track_pitch}]
}
set switch_top [expr {$ntap_y + 0.8 + [llength $p_gate_nets] * $track_pitch}]

# One transmission gate: PMOS above the channel, NMOS below it and beside it, to the right or,
# mirrored, to the left. Source/drain columns alternate between nets a and b, starting with a at the
# outer edge. Returns the gate's width.
# A wide NMOS is split into separate single-finger devices: with two fingers at l = 0.15 the
# generator puts every other gate contact on the channel side, where the source/drain stubs run.
proc tg {name x nw pw a b g gb mirrored} {
    global yN yP sw_n_l sw_p_l
    set pnf [fingers $pw]
    set nnf [fingers $nw]
    set n_unit [expr {$sw_n_l + 0.58}]
    set p_width [expr {$pnf * ($sw_p_l + 0.29) + 0.29}]
    set n_width [expr {$nnf * $n_unit + ($nnf - 1) * 0.5}]
    if {$mirrored} {
        set xn $x
        set xp [expr {$x + $n_width + 0.5}]
        set p_first [expr {$pnf % 2 ? $b : $a}]
    } else {
        set xp $x
        set xn [expr {$x + $p_width + 0.5}]
        set p_first $a
    }
    set p_second [expr {$p_first eq $a ? $b : $a}]
    set p [mos XP$name sky130_fd_pr__pfet_01v8_lvt $pw $sw_p_l $pnf up $xp $yP]
    gate_to $p 0 sw/$gb
    for {set k 0} {$k <= $pnf} {incr k} {
        sd_to $p $k sw/[expr {$k % 2 ? $p_second : $p_first}]
    }
    for {set j 0} {$j < $nnf} {incr j} {
        set nets [expr {$j % 2 ? [list $b $a] : [list $a $b]}]
        set offset [expr {$j * ($n_unit + 0.5)}]
        if {$mirrored} {
            set offset [expr {$n_width - $n_unit - $offset}]
            set nets [lreverse $nets]
        }
        set n [mos XN$name$j sky130_fd_pr__nfet_01v8_lvt [expr {double($nw) / $nnf}] $sw_n_l 1 down \
            [expr {$xn + $offset}] [expr {$yN - double($nw) / $nnf}]]
        gate_to $n 0 sw/$g
        sd_to $n 0 sw/[lindex $nets 0]
        sd_to $n 1 sw/[lindex $nets 1]
    }
    return [expr {$p_width + 0.5 + $n_width}]
}

# Switches, left to right, mirrored about the output reset and about the middle of the CMFB.
# The summing-node switches are in the amplifier rows.
set tg_gap 0.6
set xs0 8.0
set switches {
    I1P in   b1p  inp  ph1  ph1b  0
    F1P sw   b1p  fbp  ph2  ph2b  0
    I2P in   b2p  inp  ph1  ph1b  0
    DPP sw   b2p  refp selp selpb 0
    DZP sw   b2p  vcm  selz selzb 0
    DNP sw   b2p  refn seln selnb 0
    RS  rst  outp outn ph1  ph1b  0
    DNN sw   b2n  refp seln selnb 1
    DZN sw   b2n  vcm  selz selzb 1
    DPN sw   b2n  refn selp selpb 1
    I2N in   b2n  inn  ph1  ph1b  1
    F1N sw   b1n  fbn  ph2  ph2b  1
    I1N in   b1n  inn  ph1  ph1b  1
    1   cm   rtp  vcm  ph1  ph1b  0
    3   cm   rbp  vbo  ph1  ph1b  0
    5   cm   rtp  outp ph2  ph2b  0
    7   cm   rbp  cmo  ph2  ph2b  0
    8   cm   rbn  cmo  ph2  ph2b  1
    6   cm   rtn  outn ph2  ph2b  1
    4   cm   rbn  vbo  ph1  ph1b  1
    2   cm   rtn  vcm  ph1  ph1b  1
}
set x $xs0
set tg_at [dict create]
foreach {name kind a b g gb mirrored} $switches {
    set width [tg $name $x [set ${kind}_n_w] [set ${kind}_p_w] $a $b $g $gb $mirrored]
    dict set tg_at $name [list $x $width]
    set x [expr {$x + $width + $tg_gap}]
}
set switch_right [expr {$x - $tg_gap}]

# Switch block taps and well
tapstrip psc $ptap_y $xs0 $switch_right $vssa_spine
tapstrip nsc $ntap_y $xs0 $switch_right $vdda_spine
rect nwell [expr {$xs0 - 1.0}] [expr {$yP - 1.0}] [expr {$switch_right + 1.0}] [expr {$ntap_y + 0.6}]

# Switch block ports on their tracks
foreach net [concat $n_gate_nets $p_gate_nets {inp inn fbp fbn refp refn vcm}] {
    pin $net m2 [lindex [lsort -real [dict get $reach sw/$net]] 0] [dict get $tracks sw/$net]
}

# C1/C2 array, rows 0 to 5 from the top and columns 0 to 5 from the left, the outer ring dummies.
# A and B are C1 and C2 of the positive side, C and D those of the negative side.
set cap_gap 3.0
set cap_pitch [expr {$cap_unit_w + $cap_gap}]
lassign [dict get $tg_at RS] reset_x reset_width
set switch_axis [expr {$reset_x + $reset_width / 2.0}]
set xa0 [expr {$switch_axis - 2.5 * $cap_pitch - $cap_unit_w / 2.0}]
set ya5 [expr {$switch_top + 4.5}]
proc unit_x {c} { global xa0 cap_pitch; return [expr {$xa0 + $c * $cap_pitch}] }
proc unit_y {r} { global ya5 cap_pitch; return [expr {$ya5 + (5 - $r) * $cap_pitch}] }
set letters {
    A B C D
    C D A B
    B A D C
    D C B A
}
set bottom_net {A b1p B b2p C b1n D b2n}
# Bottom-plate tracks under each column. A summing trunk in a gap faces the outer track of the column
# on each side: sump in the centre gap faces b1n and b2n, sumn in the outer gaps b1p and b2p, so that
# what one side couples from the other adds to its C1 and its C2 alike.
proc column_offset {c net} {
    if {$c <= 2} {
        return [dict get {b1p 0.6 b2p 1.8 b2n 3.0 b1n 4.2} $net]
    }
    return [dict get {b2n 0.6 b1n 1.8 b1p 3.0 b2p 4.2} $net]
}
set array_exit [expr {$ya5 - 2.2}]

# Inner units and their column tracks
for {set r 1} {$r <= 4} {incr r} {
    for {set c 1} {$c <= 4} {incr c} {
        set letter [lindex $letters [expr {($r - 1) * 4 + $c - 1}]]
        set x [unit_x $c]
        set y [unit_y $r]
        sampling_unit $x $y $cap_unit_w $cap_unit_l
        via via2 [expr {$x + [column_offset $c [dict get $bottom_net $letter]]}] [expr {$y - 0.65}]
    }
}
for {set c 1} {$c <= 4} {incr c} {
    foreach net {b1p b2p b1n b2n} {
        set x [expr {[unit_x $c] + [column_offset $c $net]}]
        vwire m2 $x [expr {[unit_y 1] - 0.4}] [expr {$array_exit - 0.2}] 0.25
        via via2 $x $array_exit
        drop3 sw/$net $x $array_exit
    }
}

# Dummy ring: one met3 plate per side, top plates tied to it through via3 on the outer margin
set ring_left [expr {[unit_x 0] - 1.2}]
set ring_right [expr {[unit_x 5] + $cap_unit_w + 1.2}]
set ring_bottom [expr {[unit_y 5] - 1.2}]
set ring_top [expr {[unit_y 0] + $cap_unit_l + 1.2}]
rect m3 $ring_left [expr {[unit_y 0] - 0.2}] $ring_right $ring_top
rect m3 $ring_left $ring_bottom $ring_right [expr {[unit_y 5] + $cap_unit_l + 0.2}]
rect m3 $ring_left $ring_bottom [expr {[unit_x 0] + $cap_unit_w + 0.2}] $ring_top
rect m3 [expr {[unit_x 5] - 0.2}] $ring_bottom $ring_right $ring_top
for {set r 0} {$r <= 5} {incr r} {
    for {set c 0} {$c <= 5} {incr c} {
        if {$r > 0 && $r < 5 && $c > 0 && $c < 5} continue
        set x [unit_x $c]
        set y [unit_y $r]
        set x1 [expr {$x + 0.15}]
        set y1 [expr {$y + 0.15}]
        set x2 [expr {$x + $cap_unit_w - 0.15}]
        set y2 [expr {$y + $cap_unit_l - 0.15}]
        rect mimcap $x $y [expr {$x + $cap_unit_w}] [expr {$y + $cap_unit_l}]
        rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $cap_unit_w - 0.2}] [expr {$y + $cap_unit_l - 0.2}]
        if {$r == 0} {
            set y2 [expr {$y + $cap_unit_l + 0.95}]
            set via_at [list [expr {$x + $cap_unit_w / 2.0}] [expr {$y + $cap_unit_l + 0.65}]]
        } elseif {$r == 5} {
            set y1 [expr {$y - 0.95}]
            set via_at [list [expr {$x + $cap_unit_w / 2.0}] [expr {$y - 0.65}]]
        } elseif {$c == 0} {
            set x1 [expr {$x - 0.95}]
            set via_at [list [expr {$x - 0.65}] [expr {$y + $cap_unit_l / 2.0}]]
        } else {
            set x2 [expr {$x + $cap_unit_w + 0.95}]
            set via_at [list [expr {$x + $cap_unit_w + 0.65}] [expr {$y + $cap_unit_l / 2.0}]]
        }
        rect m4 $x1 $y1 $x2 $y2
        via via3 {*}$via_at
    }
}
hwire m3 [expr {[unit_y 3] + $cap_unit_l / 2.0}] [expr {$vssa_spine - 1.0}] $ring_left 1.0

# Summing straps on met4: sump down the centre gap, sumn down both outer gaps, joined above the ring.
# sumn leaves through the right-hand gap, over the amplifier's right half where its switch is.
set sump_x [expr {[unit_x 3] - $cap_gap / 2.0}]
set sumn_left [expr {[unit_x 1] - $cap_gap / 2.0}]
set sumn_right [expr {[unit_x 5] - $cap_gap / 2.0}]
set sumn_join [expr {$ring_top + 1.0}]
for {set r 1} {$r <= 4} {incr r} {
    set y [expr {[unit_y $r] + $cap_unit_l / 2.0}]
    if {$r % 2} {
        hwire m4 $y [expr {[unit_x 1] + 0.25}] $sump_x 1.0
        hwire m4 $y [expr {[unit_x 3] + 0.25}] $sumn_right 1.0
    } else {
        hwire m4 $y $sump_x [expr {[unit_x 4] + $cap_unit_w - 0.25}] 1.0
        hwire m4 $y $sumn_left [expr {[unit_x 2] + $cap_unit_w - 0.25}] 1.0
    }
}
set sum_exit [expr {$ring_bottom - 1.0}]
set sum_w 0.5
vwire m4 $sump_x [expr {[unit_y 1] + $cap_unit_l / 2.0 + 0.5}] $sum_exit $sum_w
vwire m4 $sumn_right [expr {$sumn_join + $sum_w / 2}] $sum_exit $sum_w

# Below the array sumn steps into the gap before the negative flip switch, where the nearest
# plates are b2n and fbn: over the flip switch itself it would add to C1 alone.
set sumn_x [expr {[lindex [dict get $tg_at F1N] 0] - $tg_gap / 2.0}]
hwire m4 $sum_exit [expr {min($sumn_x, $sumn_right) - $sum_w / 2}] [expr {max($sumn_x, $sumn_right) + $sum_w / 2}] $sum_w
vwire m4 $sumn_left [expr {$sumn_join + $sum_w / 2}] [expr {[unit_y 4] + $cap_unit_l / 2.0 - 0.5}] $sum_w
hwire m4 $sumn_join $sumn_left $sumn_right $sum_w

# Summing-node balance. sumn runs beside the grounded dummy ring for two gaps and across its top, and
# so carries about 9 fF more wiring than sump, which turns the output common mode's start-up into a
# differential residue. sump takes it back from a met5 plate over the top row of dummies, centred on
# its strap and joined to it by via4 in the centre gap. The plate's width is set from the extraction.
set balance_w 17.0
vwire m4 $sump_x [expr {[unit_y 1] + $cap_unit_l / 2.0}] [expr {[unit_y 0] + $cap_unit_l / 2.0}] $sum_w
via via4 $sump_x [expr {[unit_y 0] + $cap_unit_l / 2.0}]
rect m5 [expr {$sump_x - $balance_w / 2.0}] [expr {[unit_y 0] - 0.2}] \
    [expr {$sump_x + $balance_w / 2.0}] [expr {[unit_y 0] + $cap_unit_l + 0.2}]


# Amplifier rows, bottom to top: N2 (output sinks and tail), N1 (input pair, cascodes),
# P1 (loads, cascodes), P2 (output sources). Each row is 1-D common centroid with a dummy at each end.
proc row {x y side gap units} {
    foreach unit $units {
        lassign $unit name model nf w l source drain gate
        set finger [expr {double($w) / $nf}]
        set yb [expr {$side eq "up" ? $y : $y - $finger}]
        set dev [mos $name $model $w $l $nf $side $x $yb]
        dict set ::devs $name $dev
        set x [expr {$x + $nf * ($l + 0.29) + 0.29 + $gap}]
    }
    return $x
}
proc wire_unit {name sdgroup gategroup source drain gate {ytap 0}} {
    set dev [dict get $::devs $name]
    set count [llength [dict get $dev columns]]
    for {set k 0} {$k < $count} {incr k} {
        sd_to $dev $k $sdgroup/[expr {$k % 2 ? $drain : $source}]
    }
    if {$gate eq "tap"} {
        gate_to_tap $dev $ytap
    } else {
        gate_to $dev 0 $gategroup/$gate
    }
}

set n_model sky130_fd_pr__nfet_01v8
set nlvt_model sky130_fd_pr__nfet_01v8_lvt
set plvt_model sky130_fd_pr__pfet_01v8_lvt
set n2 [list \
    [list XDN2A $n_model 1 [expr {$unit_n2 / $sink_fingers}] $out_n_l vssa vssa tap] \
    [list XM8A $n_model $sink_fingers $unit_n2 $out_n_l vssa outp cmi] \
    [list XM9A $n_model $sink_fingers $unit_n2 $out_n_l vssa outn cmi] \
    [list XM5 $n_model $tail_fingers $tail_w $tail_l vssa tail vbn] \
    [list XM9B $n_model $sink_fingers $unit_n2 $out_n_l vssa outn cmi] \
    [list XM8B $n_model $sink_fingers $unit_n2 $out_n_l vssa outp cmi] \
    [list XDN2B $n_model 1 [expr {$unit_n2 / $sink_fingers}] $out_n_l vssa vssa tap]]
set n1 [list \
    [list XNSP $nlvt_model 1 $sum_n_w $sw_n_l sump vcmi ph1e] \
    [list XDN1A $nlvt_model 1 [expr {$unit_n1 / 2}] $in_l vssa vssa tap] \
    [list XM1A $nlvt_model 2 $unit_n1 $in_l tail d1 sumn] \
    [list XM2A $nlvt_model 2 $unit_n1 $in_l tail d2 sump] \
    [list XM2B $nlvt_model 2 $unit_n1 $in_l tail d2 sump] \
    [list XM1B $nlvt_model 2 $unit_n1 $in_l tail d1 sumn] \
    [list XDN1B $nlvt_model 1 [expr {$unit_n1 / 2}] $in_l vssa vssa tap] \
    [list XNSN $nlvt_model 1 $sum_n_w $sw_n_l sumn vcmi ph1e] \
    [list XDN1C $nlvt_model 1 [expr {$unit_n1 / 2}] $in_l vssa vssa tap] \
    [list XM1CA $nlvt_model 2 $unit_nc $ncasc_l d1 x1 vbnc] \
    [list XM2CA $nlvt_model 2 $unit_nc $ncasc_l d2 x2 vbnc] \
    [list XM2CB $nlvt_model 2 $unit_nc $ncasc_l d2 x2 vbnc] \
    [list XM1CB $nlvt_model 2 $unit_nc $ncasc_l d1 x1 vbnc] \
    [list XDN1D $nlvt_model 1 [expr {$unit_nc / 2}] $ncasc_l vssa vssa tap]]
# Each PMOS takes fingers near 5 um: 4 um for the loads and 5.5 um for the output sources. The model
# bins by finger width, so cells/ota.sp gives every device these finger counts.
set p1 [list \
    [list XPSP $plvt_model 2 $sum_p_w $sw_p_l sump vcmi ph1eb] \
    [list XDP1A $plvt_model 1 [expr {$unit_p1 / $load_fingers}] $load_l vdda vdda tap] \
    [list XM3A $plvt_model $load_fingers $unit_p1 $load_l vdda y1 c1i] \
    [list XM4A $plvt_model $load_fingers $unit_p1 $load_l vdda y2 c1i] \
    [list XM4B $plvt_model $load_fingers $unit_p1 $load_l vdda y2 c1i] \
    [list XM3B $plvt_model $load_fingers $unit_p1 $load_l vdda y1 c1i] \
    [list XDP1B $plvt_model 1 [expr {$unit_p1 / $load_fingers}] $load_l vdda vdda tap] \
    [list XPSN $plvt_model 2 $sum_p_w $sw_p_l sumn vcmi ph1eb] \
    [list XDP1C $plvt_model 1 [expr {$unit_pc / $pcasc_fingers}] $pcasc_l vdda vdda tap] \
    [list XM3CA $plvt_model $pcasc_fingers $unit_pc $pcasc_l y1 x1 vbpc] \
    [list XM4CA $plvt_model $pcasc_fingers $unit_pc $pcasc_l y2 x2 vbpc] \
    [list XM4CB $plvt_model $pcasc_fingers $unit_pc $pcasc_l y2 x2 vbpc] \
    [list XM3CB $plvt_model $pcasc_fingers $unit_pc $pcasc_l y1 x1 vbpc] \
    [list XDP1D $plvt_model 1 [expr {$unit_pc / $pcasc_fingers}] $pcasc_l vdda vdda tap]]
set p2 [list \
    [list XDP2A $plvt_model 1 $p2_finger $out_p_l vdda vdda tap] \
    [list XM6A $plvt_model $out_fingers $unit_p2 $out_p_l vdda outp x1] \
    [list XM7A $plvt_model $out_fingers $unit_p2 $out_p_l vdda outn x2] \
    [list XM7B $plvt_model $out_fingers $unit_p2 $out_p_l vdda outn x2] \
    [list XM6B $plvt_model $out_fingers $unit_p2 $out_p_l vdda outp x1] \
    [list XDP2B $plvt_model 1 $p2_finger $out_p_l vdda vdda tap]]

set devs [dict create]
set n2_right [row $x_ota $yN2t down 0.8 $n2]
set n1_right [row $x_ota $yN1b up 0.5 $n1]
set p1_right [row $x_ota $yP1t down 0.5 $p1]
set p2_right [row [expr {$x_ota + 4 * ($out_p_l + 0.29)}] $yP2b up 0.5 $p2]
foreach unit $n2 {
    lassign $unit name model nf w l source drain gate
    wire_unit $name nl ng2 $source $drain $gate $ptap_n2
}
foreach unit $n1 {
    lassign $unit name model nf w l source drain gate
    wire_unit $name nh np $source $drain $gate $ptap_n1
}
foreach unit $p1 {
    lassign $unit name model nf w l source drain gate
    wire_unit $name pl np $source $drain $gate $ntap_p1
}
foreach unit $p2 {
    lassign $unit name model nf w l source drain gate
    wire_unit $name ph pg2 $source $drain $gate $ntap_p2
}

# Amplifier taps, each tied at its left end to the supply track of the nearest channel
proc rowtap {type y x1 x2 key} {
    set diffusion [dict get {psc psd nsc nsd} $type]
    rect $diffusion [expr {$x1 - 0.15}] [expr {$y - 0.21}] [expr {$x2 + 0.15}] [expr {$y + 0.21}]
    rect $type $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    set xend [expr {$x1 - 0.8}]
    rect li $xend [expr {$y - 0.165}] $x2 [expr {$y + 0.165}]
    via mcon $xend $y
    set yt [land $key $xend]
    vwire m1 $xend $y $yt 0.29
    via via1 $xend $yt
}
set ota_right [expr {max($n2_right, $n1_right, $p1_right, $p2_right)}]
rowtap psc $ptap_n2 $x_ota $n2_right nl/vssa
rowtap psc $ptap_n1 $x_ota $n1_right nh/vssa
rowtap nsc $ntap_p1 $x_ota $p1_right pl/vdda
rowtap nsc $ntap_p2 $x_ota $p2_right ph/vdda
rect nwell [expr {$x_ota - 1.5}] [expr {$ntap_p1 - 0.5}] [expr {$ota_right + 0.5}] [expr {$ntap_p2 + 0.5}]

# Amplifier ties: supplies to the spines, inter-row risers on metal3 at the left edge
foreach {key spine} [list nl/vssa $vssa_spine nh/vssa $vssa_spine pl/vdda $vdda_spine ph/vdda $vdda_spine] {
    via via2 $spine [land $key $spine]
}
set riser_x [expr {$x_ota - 2.2}]
proc riser {x keys} {
    set ys {}
    foreach key $keys {
        lappend ys [land $key $x]
    }
    set ys [lsort -real $ys]
    vwire m3 $x [lindex $ys 0] [lindex $ys end] 0.4
    foreach key $keys {
        via via2 $x [dict get $::tracks $key]
    }
}
riser [expr {$riser_x - 2.4}] {nl/tail nh/tail}
riser [expr {$riser_x - 1.6}] {nl/outp ph/outp sw/outp}
riser $riser_x {nl/outn ph/outn sw/outn}
riser [expr {$ota_right + 0.8}] {nh/x1 pl/x1 pg2/x1}
riser [expr {$ota_right + 2.4}] {nh/x2 pl/x2 pg2/x2}
foreach group {pl np nh} {
    drop4 $group/sump $sump_x $sum_exit
    drop4 $group/sumn $sumn_x $sum_exit
}
riser [expr {$riser_x - 3.2}] {nh/vcmi pl/vcmi}
foreach net {cmi vbn vbnc c1i vbpc ph1e ph1eb} group {ng2 ng2 np np np np np} {
    pin $net m2 [lindex [lsort -real [dict get $reach $group/$net]] 0] [dict get $tracks $group/$net]
}

# First-stage averaging resistors, left of the amplifier, in segments joined at their heads.
# Every terminal ends at the top, where the x1, x2 and c1o tracks pass over the heads.
set ra_segment [expr {double($ra_l) / $ra_segments}]
set ra_info [devcell sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $ra_w]] l $ra_segment nx [expr {2 * $ra_segments}] guard 0]
set ra_bottom [expr {$ra_top - ([lindex $ra_info 4] - [lindex $ra_info 2])}]
place XRA $ra_info $ra_left $ra_bottom
proc stripe {k} { return [expr {$::ra_left + $::ra_w / 2.0 + $k * $::ra_pitch}] }
proc jumper {k y} { rect m1 [expr {[stripe $k] - 0.125}] [expr {$y - 0.15}] [expr {[stripe [expr {$k + 1}]] + 0.125}] [expr {$y + 0.15}] }
set last [expr {2 * $ra_segments - 1}]
for {set k 0} {$k < $last} {incr k} {
    jumper $k [expr {$k % 2 ? $ra_top - 1.5 : $ra_bottom + 1.0}]
}
foreach {k key} [list 0 pg2/x1 $last pg2/x2 [expr {$ra_segments - 1}] pg2/c1o] {
    via via1 [stripe $k] [land $key [stripe $k]]
}

# CMFB capacitors and the first-stage bypass capacitors, right of the amplifier.
# A top plate is reached by met4 from a via3 1.5 um clear of its capm; a bottom plate by a met3 arm to its left.
proc top_drop {x ycap key} {
    set yv [expr {$ycap + 1.8}]
    land $key $x
    vwire m3 $x [dict get $::tracks $key] $yv 0.4
    via via2 $x [dict get $::tracks $key]
    via via3 $x $yv
    rect m4 [expr {$x - 0.5}] [expr {$ycap - 1.0}] [expr {$x + 0.5}] [expr {$yv + 0.2}]
}
proc plate_drop {x ycap key} {
    set y [land $key $x]
    vwire m3 $x [expr {$ycap - 0.5}] $y 0.4
    via via2 $x $y
}
set x_passive [expr {$ota_right + 5.3}]
set cm_top [expr {[dict get $tracks pg2/x1] - 2.2}]
set cm_pitch [expr {$cs_w + 3.0}]
foreach {slot upper lower length} [list 0 outp cmo $cs_l 1 outn cmo $cs_l 2 rtp rbp $cr_l 3 rtn rbn $cr_l] {
    set x [expr {$x_passive + $slot * $cm_pitch}]
    mim $x [expr {$cm_top - $length}] $cs_w $length [expr {$x + $cs_w / 2.0}]
    top_drop [expr {$x + $cs_w / 2.0}] $cm_top sw/$upper
    plate_drop [expr {$x - 0.7}] $cm_top sw/$lower
}
set ca_top [expr {$cm_top - 0.5}]
foreach {slot upper} {0 x1 1 x2} {
    set x [expr {$x_passive + 4 * $cm_pitch + $slot * ($ca_w + 3.0)}]
    set xt [expr {$x + $ca_w / 2.0}]
    mim $x [expr {$ca_top - $ca_l}] $ca_w $ca_l $xt
    set yt [land pg2/$upper $xt]
    rect m4 [expr {$xt - 0.5}] [expr {$ca_top - 1.0}] [expr {$xt + 0.5}] [expr {$yt + 0.2}]
    via via3 $xt $yt
    via via2 $xt $yt
    plate_drop [expr {$x - 0.7}] $ca_top pg2/c1o
}

# Miller capacitors below, nulling resistors above them; z1 and z2 rise on met4 to the resistor heads
set cc_top [expr {[dict get $tracks nl/outp] - 1.19}]
set cc_bottom [expr {$cc_top - $cc_l}]
set rz_info [devcell sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $rz_w]] l $rz_l guard 0]
set rz_bottom [expr {[dict get $tracks nh/vssa] + 1.3}]
set rz_top [expr {$rz_bottom + [lindex $rz_info 4] - [lindex $rz_info 2]}]
foreach {slot out side rz} {0 outp x1 XRZ1 1 outn x2 XRZ2} {
    set x [expr {$x_passive + $slot * ($cc_w + 4.0)}]
    mim $x $cc_bottom $cc_w $cc_l [expr {$x + 7.0}]
    set y [land nl/$out [expr {$x + 1.0}]]
    vwire m3 [expr {$x + 1.0}] [expr {$cc_top - 0.5}] $y 0.4
    via via2 [expr {$x + 1.0}] $y
    set xr [expr {$x + 7.0}]
    place $rz $rz_info [expr {$xr - $rz_w / 2.0}] $rz_bottom
    set y [land nh/$side $xr]
    vwire m1 $xr $y [expr {$rz_bottom + 0.8}] 0.5
    via via1 $xr $y
    set yz [expr {$rz_top - 0.8}]
    via via1 $xr $yz
    via via2 $xr $yz
    via via3 $xr $yz
    vwire m4 $xr [expr {$cc_top - 1.0}] [expr {$yz + 0.2}] 1.0
}
# vbp reaches no device in this stage, so its port is a labelled stub of its own
hwire m2 [dict get $tracks np/vbpc] [expr {$x_ota - 8.0}] [expr {$x_ota - 6.0}]
pin vbp m2 [expr {$x_ota - 7.0}] [dict get $tracks np/vbpc]

# Supply spines, ports and tracks
set layout_top [expr {$sumn_join + 1.0}]
vwire m3 $vdda_spine 0 $layout_top 2.0
vwire m3 $vssa_spine 0 $layout_top 2.0
pin vdda m3 $vdda_spine [expr {$layout_top - 1.0}]
pin vssa m3 $vssa_spine [expr {$layout_top - 1.0}]
pin sump m4 $sump_x $sum_exit
pin sumn m4 $sumn_x $sum_exit
foreach {net key} {outp sw/outp outn sw/outn vbo sw/vbo cmo sw/cmo c1o pg2/c1o vcmi pl/vcmi} {
    pin $net m2 [lindex [lsort -real [dict get $reach $key]] end] [dict get $tracks $key]
}
draw_tracks

file mkdir build/gds
gds write build/gds/mdac1.gds
quit -noprompt
