# Layout of mdac1, the stage-1 MDAC core, written to build/gds/mdac1.gds by Magic in batch

# Device sizes, from cells/mdac1.sp, cells/ota.sp and cells/sccmfb.sp at k = ko = 1
set cap_unit_w 4.85
set cap_unit_l 4.85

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

set tail_w 32
set tail_l 4
set in_w 20
set in_l 0.5
set load_w 10
set load_l 0.5
set out_p_w 60
set out_p_l 0.5
set out_n_w 40
set out_n_l 1

set ra_w 0.35
set ra_l 500
set ra_segments 10
set ca_w 4
set ca_l 4
set rz_w 1.41
set rz_l 6.5
set cc_w 13.05
set cc_l 13.11
set cs_w 2
set cs_l 11.24

# Grid and rules used by the wiring
set track_pitch 0.7
set track_w 0.32

# Drawing helpers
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
    via4 {1.18 1.6 1.6 m4 m5}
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
    global devcells top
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
    load $top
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
    vwire m4 $x $y1 [expr {$y + ($y < $y1 ? -0.5 : 0.5)}] 1.0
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
    via mcon [expr {$xspine}] $y
    via via1 $xspine $y
    via via2 $xspine $y
}

# MIM capacitor drawn by hand: met3 plate, capm, contact and met4 top.
# The kit generator adds a met4 strap to the bottom plate beside every unit, which would cross the summing straps.
proc mim {x y w l {below 0.2} {left 0.2} {right 0.2} {above 0.2}} {
    rect m3 [expr {$x - $left}] [expr {$y - $below}] [expr {$x + $w + $right}] [expr {$y + $l + $above}]
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcc [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $w - 0.2}] [expr {$y + $l - 0.2}]
}

set top mdac1
load $top
snap internal

# Floorplan, bottom to top: amplifier, switch rows, capacitor array
set vdda_spine 1.0
set vssa_spine 4.0
set ys0 60.0

# Switch block rows
set n_gate_nets {ph1 ph1e ph2 selp selz seln}
set p_gate_nets {ph1b ph1eb ph2b selpb selzb selnb}
set channel_nets {cmo vbn rbn rtn rbp rtp outn outp sumn b1n fbn inn b2n refn vcm refp b2p fbp inp b1p vcmi sump}
for {set k 0} {$k < 6} {incr k} {
    track sw/[lindex $n_gate_nets $k] [expr {$ys0 + 0.5 + $k * $track_pitch}]
}
set ptap_y [expr {$ys0 + 4.9}]
set yN [expr {$ys0 + 12.0}]
for {set k 0} {$k < [llength $channel_nets]} {incr k} {
    track sw/[lindex $channel_nets $k] [expr {$yN + 0.8 + $k * $track_pitch}]
}
set yP [expr {$yN + 1.6 + [llength $channel_nets] * $track_pitch}]
set ntap_y [expr {$yP + 7.2}]
for {set k 0} {$k < 6} {incr k} {
    track sw/[lindex $p_gate_nets $k] [expr {$yP + 8.0 + $k * $track_pitch}]
}
set switch_top [expr {$yP + 8.0 + 6 * $track_pitch}]

# One transmission gate: PMOS above the channel, NMOS below it and to the right.
# Net a is on the outer columns, net b on the inner one.
proc tg {name x nw pw pnf a b g gb} {
    global yN yP sw_n_l sw_p_l
    set p [mos XP$name sky130_fd_pr__pfet_01v8_lvt $pw $sw_p_l $pnf up $x $yP]
    set xn [expr {$x + $pnf * ($sw_p_l + 0.29) + 0.29 + 0.5}]
    set n [mos XN$name sky130_fd_pr__nfet_01v8_lvt $nw $sw_n_l 1 down $xn [expr {$yN - $nw}]]
    gate_to $p 0 sw/$gb
    gate_to $n 0 sw/$g
    for {set k 0} {$k <= $pnf} {incr k} {
        sd_to $p $k sw/[expr {$k % 2 ? $b : $a}]
    }
    sd_to $n 0 sw/$a
    sd_to $n 1 sw/$b
}

# Switches, left to right, mirrored about the output reset
set tg_pitch 3.4
set xs0 8.0
set switches {
    SP  sum  sump vcmi ph1e ph1eb
    I1P sw   b1p  inp  ph1  ph1b
    F1P sw   b1p  fbp  ph2  ph2b
    I2P sw   b2p  inp  ph1  ph1b
    DPP sw   b2p  refp selp selpb
    DZP sw   b2p  vcm  selz selzb
    DNP sw   b2p  refn seln selnb
    RS  rst  outp outn ph1  ph1b
    DNN sw   b2n  refp seln selnb
    DZN sw   b2n  vcm  selz selzb
    DPN sw   b2n  refn selp selpb
    I2N sw   b2n  inn  ph1  ph1b
    F1N sw   b1n  fbn  ph2  ph2b
    I1N sw   b1n  inn  ph1  ph1b
    SN  sum  sumn vcmi ph1e ph1eb
    1   cm   rtp  vcm  ph1  ph1b
    3   cm   rbp  vbn  ph1  ph1b
    5   cm   rtp  outp ph2  ph2b
    7   cm   rbp  cmo  ph2  ph2b
    8   cm   rbn  cmo  ph2  ph2b
    6   cm   rtn  outn ph2  ph2b
    4   cm   rbn  vbn  ph1  ph1b
    2   cm   rtn  vcm  ph1  ph1b
}
set x $xs0
foreach {name kind a b g gb} $switches {
    switch $kind {
        sw  { tg $name $x $sw_n_w $sw_p_w 2 $a $b $g $gb }
        sum { tg $name $x $sum_n_w $sum_p_w 2 $a $b $g $gb }
        rst { tg $name $x $rst_n_w $rst_p_w 2 $a $b $g $gb }
        cm  { tg $name $x $cm_n_w $cm_p_w 1 $a $b $g $gb }
    }
    set x [expr {$x + $tg_pitch}]
}
set switch_right [expr {$x - $tg_pitch + 3.2}]

# Switch block taps and well
tapstrip psc $ptap_y $xs0 $switch_right $vssa_spine
tapstrip nsc $ntap_y $xs0 $switch_right $vdda_spine
rect nwell [expr {$xs0 - 1.0}] [expr {$yP - 1.0}] [expr {$switch_right + 1.0}] [expr {$ntap_y + 0.6}]

# Switch block ports on their tracks
foreach net [concat $n_gate_nets $p_gate_nets {inp inn fbp fbn refp refn vcm vcmi}] {
    pin $net m2 [lindex [lsort -real [dict get $reach sw/$net]] 0] [dict get $tracks sw/$net]
}

# C1/C2 array, rows 0 to 5 from the top and columns 0 to 5 from the left, the outer ring dummies.
# A and B are C1 and C2 of the positive side, C and D those of the negative side.
set cap_gap 3.0
set cap_pitch [expr {$cap_unit_w + $cap_gap}]
set xa0 [expr {$xs0 + 7.5 * $tg_pitch - 2.5 * $cap_pitch - $cap_unit_w / 2.0}]
set ya5 [expr {$switch_top + 4.5}]
proc unit_x {c} { global xa0 cap_pitch; return [expr {$xa0 + $c * $cap_pitch}] }
proc unit_y {r} { global ya5 cap_pitch; return [expr {$ya5 + (5 - $r) * $cap_pitch}] }
set letters {
    A B C D
    C D A B
    B A D C
    D C B A
}
set top_net {A sump B sump C sumn D sumn}
set bottom_net {A b1p B b2p C b1n D b2n}
set column_offset {b1p 0.6 b2p 1.8 b1n 3.0 b2n 4.2}
set array_exit [expr {$ya5 - 2.2}]

# inner units: bottom plate reaches down for its via2, column tracks on metal2 below
for {set r 1} {$r <= 4} {incr r} {
    for {set c 1} {$c <= 4} {incr c} {
        set letter [lindex $letters [expr {($r - 1) * 4 + $c - 1}]]
        set x [unit_x $c]
        set y [unit_y $r]
        mim $x $y $cap_unit_w $cap_unit_l 1.2
        rect m4 [expr {$x + 0.15}] [expr {$y + 0.15}] [expr {$x + $cap_unit_w - 0.15}] [expr {$y + $cap_unit_l - 0.15}]
        via via2 [expr {$x + [dict get $column_offset [dict get $bottom_net $letter]]}] [expr {$y - 0.65}]
    }
}
for {set c 1} {$c <= 4} {incr c} {
    dict for {net offset} $column_offset {
        set x [expr {[unit_x $c] + $offset}]
        vwire m2 $x [expr {[unit_y 1] - 0.4}] [expr {$array_exit - 0.2}] 0.4
        via via2 $x $array_exit
        drop3 sw/$net $x $array_exit
    }
}

# dummy ring: one met3 plate per side, top plates tied to it through via3 on the outer margin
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

# summing straps on met4: sump down the centre gap, sumn down both outer gaps, joined above the ring
set sump_x [expr {[unit_x 3] - $cap_gap / 2.0}]
set sumn_left [expr {[unit_x 1] - $cap_gap / 2.0}]
set sumn_right [expr {[unit_x 5] - $cap_gap / 2.0}]
set sumn_join [expr {$ring_top + 1.0}]
set strap_y {}
for {set r 1} {$r <= 4} {incr r} {
    set y [expr {[unit_y $r] + $cap_unit_l / 2.0}]
    if {$r % 2} {
        hwire m4 $y [expr {[unit_x 1] + 0.15}] $sump_x 1.0
        hwire m4 $y [expr {[unit_x 3] + 0.15}] $sumn_right 1.0
    } else {
        hwire m4 $y $sump_x [expr {[unit_x 4] + $cap_unit_w - 0.15}] 1.0
        hwire m4 $y $sumn_left [expr {[unit_x 2] + $cap_unit_w - 0.15}] 1.0
    }
}
set sum_exit [expr {$ring_bottom - 1.0}]
vwire m4 $sump_x [expr {[unit_y 1] + $cap_unit_l / 2.0 + 0.5}] $sum_exit 1.0
vwire m4 $sumn_right [expr {[unit_y 3] + $cap_unit_l / 2.0 - 0.5}] [expr {$sumn_join + 0.5}] 1.0
vwire m4 $sumn_left [expr {$sumn_join + 0.5}] $sum_exit 1.0
hwire m4 $sumn_join $sumn_left $sumn_right 1.0

vwire m4 $sump_x $sum_exit [dict get $tracks sw/sump] 1.0
drop4 sw/sump $sump_x $sum_exit
drop4 sw/sumn $sumn_left $sum_exit

# Supply spines and the finish
set layout_top [expr {$sumn_join + 1.0}]
vwire m3 $vdda_spine 0 $layout_top 2.0
vwire m3 $vssa_spine 0 $layout_top 2.0
pin vdda m3 $vdda_spine [expr {$layout_top - 1.0}]
pin vssa m3 $vssa_spine [expr {$layout_top - 1.0}]
pin sump m4 $sump_x $sum_exit
pin sumn m4 $sumn_left $sum_exit
draw_tracks

select top cell
drc check
drc catchup
puts "DRC errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "DRC $why: [llength $boxes] first at [lmap v [lindex $boxes 0] {expr {$v * 0.005}}]"
}
file mkdir build/gds
gds write build/gds/mdac1.gds
quit -noprompt
