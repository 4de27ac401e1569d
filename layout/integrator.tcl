drc off
snap internal
units microns
set output build/layout/integrator.gds

# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc wire {layer x1 y1 x2 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc via {layers x y {size 0.4}} {
    foreach layer $layers {
        wire $layer $x $y $x $y $size
    }
}

proc label_at {text layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $text FreeSans 0.5um 0 0 0 c $layer
}

# devices
# a mos is kept as {x y width height l w nf}, with its lower left on its guard ring

proc mos {name kind x y w l {nf 1}} {
    global device
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    set params [dict merge [sg13g2::${kind}_defaults] \
        [list w $w l $l nf $nf guard 1]]
    magic::gencell sg13g2::$kind $name {*}$params
    set device($name) [list $x $y [expr {$nf * ($l + 0.38) + 1.02}] [expr {$w + 1.18}] $l $w $nf]
}

proc geometry {name field} {
    global device
    lindex $device($name) [lsearch {x y width height l w nf} $field]
}

proc strip {name k} {
    expr {[geometry $name x] + 0.51 + $k * ([geometry $name l] + 0.38)}
}

proc last_strip {name} {
    strip $name [geometry $name nf]
}

proc middle {name} {
    expr {[geometry $name y] + [geometry $name height] / 2.0}
}

proc gate_x {name} {
    expr {[geometry $name x] + 0.51 + ([geometry $name l] + 0.38) / 2.0}
}

proc gate_top {name} {
    expr {[geometry $name y] + [geometry $name height] - 0.37}
}

proc gate_bottom {name} {
    expr {[geometry $name y] + 0.37}
}

# a source or dummy terminal tied to the device's own guard ring in metal1
proc bridge {name k} {
    set x [strip $name $k]
    set ring [expr {$k == 0 ? [geometry $name x] : [geometry $name x] + [geometry $name width]}]
    set y [middle $name]
    rect metal1 $x [expr {$y - 0.3}] $ring [expr {$y + 0.3}]
}

proc finger_x {name k} {
    expr {[gate_x $name] + $k * ([geometry $name l] + 0.38)}
}

proc dummy {name} {
    bridge $name 0
    bridge $name [geometry $name nf]
    set top [expr {[geometry $name y] + [geometry $name height]}]
    for {set k 0} {$k < [geometry $name nf]} {incr k} {
        set x [finger_x $name $k]
        rect metal1 [expr {$x - 0.3}] [expr {$top - 0.4}] [expr {$x + 0.3}] $top
    }
    if {[geometry $name nf] > 1} {
        strap $name {0 1 2} 2.0
    }
}

# the generator leaves the gates of a multi-finger device apart, so they are joined in metal3
proc gate_strap {name} {
    set y [gate_top $name]
    for {set k 0} {$k < [geometry $name nf]} {incr k} { via via2 [finger_x $name $k] $y }
    wire metal3 [finger_x $name 0] $y [finger_x $name [expr {[geometry $name nf] - 1}]] $y
}

# series segments joined in metal2 over their shared ring
proc jumper {left right} {
    set y [middle $left]
    wire metal2 [last_strip $left] $y [strip $right 0] $y
}

# strips of one device (or two neighbours) joined in metal3 inside the row
proc strap {name strips offset {other {}} {other_strips {}}} {
    set y [expr {[middle $name] + $offset}]
    set xs {}
    foreach k $strips { lappend xs [strip $name $k] }
    foreach k $other_strips { lappend xs [strip $other $k] }
    foreach x $xs { via via2 $x $y }
    wire metal3 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# channels and lanes
# a lane is a metal3 track in a channel between rows, and a tap drops a metal4 line onto it

proc channel {name base lanes} {
    global lane lane_extent
    set i 0
    foreach item $lanes {
        incr i
        set lane($name/$item) [expr {$base + 0.8 * $i}]
        set lane_extent($name/$item) {}
    }
    expr {$base + 0.8 * ($i + 1)}
}

proc tap {x y key {layers {via2 via3}}} {
    global lane lane_extent
    via $layers $x $y
    wire metal4 $x $y $x $lane($key)
    via via3 $x $lane($key)
    lappend lane_extent($key) $x
}

proc draw_lanes {} {
    global lane lane_extent
    foreach key [array names lane] {
        set xs $lane_extent($key)
        if {[llength $xs] == 0} { continue }
        wire metal3 [tcl::mathfunc::min {*}$xs] $lane($key) [tcl::mathfunc::max {*}$xs] $lane($key)
    }
    array unset lane
    array unset lane_extent
}

# a spine is a metal4 line on the cell's inner side that joins a net's lanes
proc spine {net x keys {low {}} {high {}}} {
    global lane lane_extent spine_x
    set ys {}
    foreach key $keys {
        via via3 $x $lane($key)
        lappend lane_extent($key) $x
        lappend ys $lane($key)
    }
    if {$low ne {}} { lappend ys $low }
    if {$high ne {}} { lappend ys $high }
    wire metal4 $x [tcl::mathfunc::min {*}$ys] $x [tcl::mathfunc::max {*}$ys]
    label_at $net metal4 $x [tcl::mathfunc::min {*}$ys]
    set spine_x($net) $x
}

# resistors, one straight rppd piece each, bulk on the substrate
proc resistor {name x y w l} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    set params [dict merge [sg13g2::rppd_defaults] [list w $w l $l bar 0 guard 0]]
    magic::gencell sg13g2::rppd $name {*}$params
}

proc terminal {path} {
    box 0 0 0 0
    goto $path
    lrange [box values] 0 1
}

# transconductor, drawn once and placed twice

load transconductor -silent
box 0 0 0 0

set nmos sg13_hv_nmos
set pmos sg13_hv_pmos
set left 24.0
set quad_pitch 8.5
set copy_pitch 9.4
set sink_pitch 17.78

set y [channel k0 0 {ib s}]
foreach {row names} {0 {sink_dummy_1 m9a_d m9a_s m8_d m9b_d m9b_s sink_dummy_2}
                     1 {sink_dummy_3 m9c_d m9c_s m8_s m9d_d m9d_s sink_dummy_4}} {
    set column 0
    foreach name $names {
        mos $name $nmos [expr {$left + $column * $sink_pitch}] [expr {$y + $row * 9.18}] 8 8 2
        incr column
    }
}
set y [channel k1 [expr {$y + 2 * 9.18}] {ib s vss}]

mos m6 $nmos $left $y 8 8 4
mos m7 $nmos [expr {$left + 34.54}] $y 8 8 4
mos m13 $nmos [expr {$left + 70.08}] $y 1 1
mos m14 $nmos [expr {$left + 72.48}] $y 1 1
set y [channel k2 [expr {$y + 9.18}] {d6 s enb ib vss vcm inp inn avdd d4 s3c s2b s1b s3d}]

set quad_top {quad_dummy_1 m3a_d m3a_s m1a_d m1a_s m2a_d m2a_s m3b_d m3b_s quad_dummy_2}
set quad_bottom {quad_dummy_3 m3c_d m3c_s m2b_d m2b_s m1b_d m1b_s m3d_d m3d_s quad_dummy_4}
set column 0
foreach top $quad_top bottom $quad_bottom {
    mos $bottom $nmos [expr {$left + $column * $quad_pitch}] $y 4.2 7.1
    mos $top $nmos [expr {$left + $column * $quad_pitch}] [expr {$y + 5.38}] 4.2 7.1
    incr column
}
set y [channel k3 [expr {$y + 2 * 5.38}] \
    {s3a s1a s2a s3b outn outp inn inp vcm avdd cmi en d6 d4 load_outn load_outp}]

set copy_load {load_dummy_1 m10p_d m10p_s m10n_d m10n_s load_dummy_2}
set copy_lower {copy_dummy_1 m5a_d m5a_s m4a_d m4a_s m5b_d m5b_s copy_dummy_2}
set copy_upper {copy_dummy_3 m5c_d m5c_s m4b_d m4b_s m5d_d m5d_s copy_dummy_4}
set column 1
foreach name $copy_load {
    mos $name $pmos [expr {$left + $column * $copy_pitch}] $y 7.2 8
    incr column
}
set column 0
foreach lower $copy_lower upper $copy_upper {
    mos $lower $pmos [expr {$left + $column * $copy_pitch}] [expr {$y + 8.38}] 8 8
    mos $upper $pmos [expr {$left + $column * $copy_pitch}] [expr {$y + 8.38 + 9.18}] 8 8
    incr column
}
set x_small [expr {$left + 7 * $copy_pitch + 1.0}]
mos m11p $pmos $x_small $y 1 4
mos m11n $pmos [expr {$x_small + 5.4}] $y 1 4
mos m12 $pmos [expr {$x_small + 10.8}] $y 1 1

# degeneration resistors, a bank on the outer side

set resistor_nets {s3a s1a s2a s3b s3c s2b s1b s3d}
set column 0
foreach net $resistor_nets {
    resistor r_$net [expr {2.0 + 2.0 * $column}] 0 1 60
    incr column
}
set shift [expr {$lane(k0/s) - [lindex [terminal r_s3a/R2] 1]}]
select cell r_s3a
foreach net [lrange $resistor_nets 1 end] { select more cell r_$net }
move [expr {$shift < 0 ? "down" : "up"}] [format %.3fum [expr {abs($shift)}]]
select clear
foreach net $resistor_nets {
    set group [expr {[lsearch {s3a s1a s2a s3b} $net] >= 0 ? "k3" : "k2"}]
    lassign [terminal r_$net/R1] x y
    tap $x $y $group/$net
    lassign [terminal r_$net/R2] x y
    via via2 $x $y
    lappend lane_extent(k0/s) $x
}

# ib mirror and its sink, one to four

foreach name {sink_dummy_1 sink_dummy_2 sink_dummy_3 sink_dummy_4} { dummy $name }
foreach name {m9a_s m9b_s m9c_s m9d_s m8_s} {
    bridge $name 0
    bridge $name 2
}
foreach {upper lower} {m9a_d m9a_s m9b_d m9b_s m9c_d m9c_s m9d_d m9d_s} {
    strap $upper {0 2} 2.0 $lower {1}
}
strap m8_d {0 2} 2.0
set x [strip m8_d 1]
wire metal4 $x [expr {[middle m8_d] + 2.0}] $x [middle m8_s]
via via3 $x [expr {[middle m8_d] + 2.0}]
via {via2 via3} $x [middle m8_s]

foreach name {m9a_d m9a_s m8_d m9b_d m9b_s m9c_d m9c_s m8_s m9d_d m9d_s} {
    gate_strap $name
}
foreach name {m9a_d m9a_s m8_d m9b_d m9b_s} {
    tap [gate_x $name] [gate_top $name] k0/ib
}
foreach name {m9c_d m9c_s m8_s m9d_d m9d_s} {
    tap [gate_x $name] [gate_top $name] k1/ib
}
tap [strip m8_d 1] [middle m8_d] k0/ib
tap [strip m9a_d 1] [middle m9a_d] k0/s
tap [strip m9b_d 1] [middle m9b_d] k0/s
tap [strip m9c_d 1] [middle m9c_d] k1/s
tap [strip m9d_d 1] [middle m9d_d] k1/s
tap [expr {[geometry sink_dummy_3 x] - 0.02}] [middle sink_dummy_3] k1/vss {via1 via2 via3}

# copy sink and power-down clamps

foreach name {m6 m7} {
    bridge $name 0
    bridge $name 4
    strap $name {0 2 4} 2.0
    strap $name {1 3} -2.0
    gate_strap $name
    tap [gate_x $name] [gate_top $name] k2/d6
}
tap [strip m6 1] [middle m6] k2/d6
tap [strip m7 1] [middle m7] k2/s
foreach {name drain} {m13 d6 m14 ib} {
    bridge $name 1
    tap [strip $name 0] [middle $name] k2/$drain
    tap [gate_x $name] [gate_top $name] k2/enb
}
set y [expr {[geometry m13 y] + 1.09}]
rect metal1 [expr {[geometry m7 x] + [geometry m7 width]}] [expr {$y - 0.2}] [geometry m13 x] [expr {$y + 0.2}]
tap [expr {[geometry m6 x] - 0.02}] [middle m6] k2/vss {via1 via2 via3}

# input quad and m3, common-centroid

foreach name {quad_dummy_1 quad_dummy_2 quad_dummy_3 quad_dummy_4} { dummy $name }
foreach {upper lower} {m3a_d m3a_s m1a_d m1a_s m2a_d m2a_s m3b_d m3b_s
                       m3c_d m3c_s m2b_d m2b_s m1b_d m1b_s m3d_d m3d_s} {
    jumper $upper $lower
}
foreach {channel edge devices} {
    k3 gate_top {m3a avdd s3a vcm  m1a outn s1a inp  m2a outp s2a inn  m3b avdd s3b vcm}
    k2 gate_bottom {m3c avdd s3c vcm  m2b d4 s2b inn  m1b d4 s1b inp  m3d avdd s3d vcm}} {
    foreach {name drain source gate} $devices {
        tap [strip ${name}_d 0] [middle ${name}_d] $channel/$drain
        tap [strip ${name}_s 1] [middle ${name}_s] $channel/$source
        tap [gate_x ${name}_d] [$edge ${name}_d] $channel/$gate
        tap [gate_x ${name}_s] [$edge ${name}_s] $channel/$gate
    }
}
tap [expr {[geometry quad_dummy_3 x] - 0.02}] [middle quad_dummy_3] k2/vss {via1 via2 via3}

# current copies and loads

foreach name {load_dummy_1 load_dummy_2 copy_dummy_1 copy_dummy_2 copy_dummy_3 copy_dummy_4} {
    dummy $name
}
foreach {upper lower} {m10p_d m10p_s m10n_d m10n_s m5a_d m5a_s m4a_d m4a_s m5b_d m5b_s
                       m5c_d m5c_s m4b_d m4b_s m5d_d m5d_s} {
    jumper $upper $lower
    bridge $lower 1
}
foreach {name drain} {m10p_d load_outp m10n_d load_outn m5a_d d6 m4a_d d4 m5b_d d6
                      m5c_d d6 m4b_d d4 m5d_d d6} {
    tap [strip $name 0] [middle $name] k3/$drain
}
foreach name [concat [lrange $copy_load 1 end-1] [lrange $copy_lower 1 end-1] [lrange $copy_upper 1 end-1]] {
    tap [gate_x $name] [gate_bottom $name] k3/d4
}
foreach {name drain gate} {m11p load_outp cmi m11n load_outn cmi m12 d4 en} {
    bridge $name 1
    tap [strip $name 0] [middle $name] k3/$drain
    tap [gate_x $name] [gate_top $name] k3/$gate
}
set y [expr {[geometry m11p y] + 1.09}]
rect metal1 [expr {[geometry load_dummy_2 x] + [geometry load_dummy_2 width]}] [expr {$y - 0.2}] \
    [geometry m11p x] [expr {$y + 0.2}]
tap [expr {[geometry load_dummy_2 x] + [geometry load_dummy_2 width] + 0.02}] [middle load_dummy_2] k3/avdd {via1 via2 via3}

# spines on the inner side, ports reaching the bottom edge

set x [expr {$left + 7 * $sink_pitch + 2.0}]
foreach {net keys} {
    vss {k1/vss k2/vss}  avdd {k2/avdd k3/avdd}  vcm {k2/vcm k3/vcm}
    inp {k2/inp k3/inp}  inn {k2/inn k3/inn}  ib {k0/ib k1/ib k2/ib}
    enb {k2/enb}  en {k3/en}  cmi {k3/cmi}
    outp {k3/outp k3/load_outp}  outn {k3/outn k3/load_outn}} {
    spine $net $x $keys 0
    set x [expr {$x + 0.8}]
}
foreach {net keys} {s {k0/s k1/s k2/s}  d6 {k2/d6 k3/d6}  d4 {k2/d4 k3/d4}} {
    spine $net $x $keys
    set x [expr {$x + 0.8}]
}
set transconductor_width [expr {$x + 1.0}]
draw_lanes

# integrator top, gm_b mirrored from gm_a about the centre line and the cmfb between them

load integrator -silent
box 0 0 0 0

proc place_transconductor {name centre mirrored} {
    global spine_x
    box 0 0 0 0
    getcell transconductor
    identify $name
    if {$mirrored} { sideways }
    lassign [terminal $name/outp] x y
    set target [expr {$mirrored ? 2 * $centre - $spine_x(outp) : $spine_x(outp)}]
    select cell $name
    move right [format %.3fum [expr {$target - $x}]]
    move up [format %.3fum [expr {-$y}]]
    select clear
}

set centre [expr {$transconductor_width + 29.0}]
place_transconductor gm_a $centre 0
place_transconductor gm_b $centre 1

set y [channel t -8.8 {vss avdd en enb vcm cmi vbn outn outp}]
foreach name {gm_a gm_b} {
    foreach net {vss avdd en enb vcm cmi outn outp} {
        lassign [terminal $name/$net] x y
        wire metal4 $x $y $x $lane(t/$net)
        via via3 $x $lane(t/$net)
        lappend lane_extent(t/$net) $x
    }
}
foreach {port name net} {ina_p gm_a inp  ina_n gm_a inn  iba gm_a ib
                         inb_p gm_b inp  inb_n gm_b inn  ibb gm_b ib} {
    lassign [terminal $name/$net] x y
    wire metal4 $x [expr {$y - 0.3}] $x $y
    label_at $port metal4 $x [expr {$y - 0.3}]
}

# cmfb amplifier
# the input pairs sit mirrored about the centre line, with the vcm devices inside

set y [channel c0 0 {vbn vss}]
mos cm_m1 $nmos [expr {$centre - 9.4}] $y 3 8
mos cm_m2 $nmos $centre $y 3 8
set y [channel c1 [expr {$y + 4.18}] {ta tb vss outp vcm outn}]
set column 0
foreach name {cm_m3 cm_m4 cm_m6 cm_m5} {
    mos $name $nmos [expr {$centre - 22.8 + 11.4 * $column}] $y 10 10
    incr column
}
set y [channel c2 [expr {$y + 11.18}] {x cmo en avdd}]
mos cm_m7 $pmos [expr {$centre - 9.4}] $y 8 8
mos cm_m8 $pmos $centre $y 8 8
mos cm_m10 $pmos [expr {$centre - 12.8}] $y 1 1
mos cm_m9 $pmos [expr {$centre + 10.4}] $y 1 1

foreach {name tail} {cm_m1 ta cm_m2 tb} {
    bridge $name 1
    tap [strip $name 0] [middle $name] c1/$tail
    tap [gate_x $name] [gate_bottom $name] c0/vbn
}
tap [expr {[geometry cm_m1 x] - 0.1}] [expr {[geometry cm_m1 y] + 1.0}] c0/vss {via1 via2 via3}
foreach {name drain tail gate} {cm_m3 x ta outp  cm_m4 cmo ta vcm  cm_m6 cmo tb vcm  cm_m5 x tb outn} {
    tap [strip $name 0] [middle $name] c2/$drain
    tap [strip $name 1] [middle $name] c1/$tail
    tap [gate_x $name] [gate_bottom $name] c1/$gate
}
tap [expr {[geometry cm_m3 x] - 0.1}] [expr {[geometry cm_m3 y] + 1.5}] c1/vss {via1 via2 via3}
foreach {name drain gate} {cm_m7 x x  cm_m8 cmo x  cm_m10 x en  cm_m9 cmo en} {
    bridge $name 1
    tap [strip $name 0] [middle $name] c2/$drain
    tap [gate_x $name] [gate_bottom $name] c2/$gate
}
set y [expr {[geometry cm_m9 y] + 1.09}]
rect metal1 [expr {[geometry cm_m10 x] + 2.4}] [expr {$y - 0.2}] [geometry cm_m7 x] [expr {$y + 0.2}]
rect metal1 [expr {[geometry cm_m8 x] + 9.4}] [expr {$y - 0.2}] [geometry cm_m9 x] [expr {$y + 0.2}]
tap [expr {[geometry cm_m8 x] + 9.42}] [middle cm_m8] c2/avdd {via1 via2 via3}

# capacitors
# a plate leaves its array by a tab, in metal5 for the bottom plate or in topmetal1
# with a topvia1 down to metal5 for the top plate, and then by via4 to metal4

proc capacitor {name x y size} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    set params [dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size]]
    magic::gencell sg13g2::cap_cmim $name {*}$params
    terminal $name/C1
}

proc plate_tab {centre half side length plate} {
    lassign $centre cx cy
    switch $side {
        down  { set dx 0; set dy -1 }
        up    { set dx 0; set dy 1 }
        left  { set dx -1; set dy 0 }
        right { set dx 1; set dy 0 }
    }
    set edge_x [expr {$cx + $dx * ($half + 0.6)}]
    set edge_y [expr {$cy + $dy * ($half + 0.6)}]
    set end_x [expr {$edge_x + $dx * $length}]
    set end_y [expr {$edge_y + $dy * $length}]
    set across_x [expr {$dx == 0 ? 1.0 : 0}]
    set across_y [expr {$dy == 0 ? 1.0 : 0}]
    set pad_x [expr {$end_x - $dx * 1.0}]
    set pad_y [expr {$end_y - $dy * 1.0}]
    if {$plate eq "bottom"} {
        rect metal5 [expr {$edge_x - $dx * 0.6 - $across_x}] [expr {$edge_y - $dy * 0.6 - $across_y}] \
            [expr {$end_x + $across_x}] [expr {$end_y + $across_y}]
    } else {
        rect metal6 [expr {$edge_x - $dx * 1.4 - $across_x}] [expr {$edge_y - $dy * 1.4 - $across_y}] \
            [expr {$end_x + $across_x}] [expr {$end_y + $across_y}]
        via via5 $pad_x $pad_y 1.4
    }
    via via4 $pad_x $pad_y
    list $pad_x $pad_y
}

# integrating capacitance, two antiparallel halves on the diagonals of a 2 x 2 array

set unit 22.94
set half [expr {$unit / 2.0}]
set pitch [expr {$unit + 1.2 + 2.0}]
set array_right [expr {$centre - 35.0}]
set array_left [expr {$array_right - 2 * ($unit + 1.2) - 2.0}]
set array_top -12.0
set array_bottom [expr {$array_top - 2 * ($unit + 1.2) - 2.0}]
foreach {name column row} {c1a 0 0  c1b 1 1  c2a 1 0  c2b 0 1} {
    set centre_of($name) [capacitor $name [expr {$array_left + $column * $pitch}] \
        [expr {$array_bottom + $row * $pitch}] $unit]
}
channel b [expr {$array_bottom - 6.2}] {outn outp}
foreach {name side length plate key} {
    c1a down 3 top b/outp    c2a down 3 top b/outn
    c1b up 3 top t/outp      c2b up 3 top t/outn
    c1a left 3 bottom b/outn c2b left 5 bottom t/outp
    c2a right 3 bottom b/outp c1b right 5 bottom t/outn} {
    lassign [plate_tab $centre_of($name) $half $side $length $plate] x y
    tap $x $y $key {}
}
spine outp [expr {$array_left - 7.0}] {b/outp t/outp}
spine outn [expr {$array_left - 8.0}] {b/outn t/outn}

# rz, twelve straight pieces joined in metal2 at alternate ends

set rz_top -12.5
set rz_left [expr {$centre - 27.1}]
for {set k 0} {$k < 12} {incr k} {
    resistor rz$k [expr {$rz_left + 1.5 * $k}] -80 0.5 55
}
lassign [terminal rz0/R1] x y
select cell rz0
for {set k 1} {$k < 12} {incr k} { select more cell rz$k }
move right [format %.3fum [expr {$rz_left - $x}]]
move up [format %.3fum [expr {$rz_top - $y}]]
select clear
for {set k 0} {$k < 11} {incr k} {
    set end [expr {$k % 2 == 0 ? "R2" : "R1"}]
    lassign [terminal rz$k/$end] x1 y1
    lassign [terminal rz[expr {$k + 1}]/$end] x2 y2
    wire metal2 $x1 $y1 $x2 $y2 0.3
}

# compensation capacitor, four units with their plates joined, beside the array

set unit 30.0
set half [expr {$unit / 2.0}]
set pitch [expr {$unit + 1.2 + 2.0}]
set cc_left [expr {$centre + 29.0}]
set cc_bottom [expr {-12.0 - 2 * ($unit + 1.2) - 2.0}]
foreach {name column row} {cca 0 0  ccb 1 0  ccc 0 1  ccd 1 1} {
    set centre_of($name) [capacitor $name [expr {$cc_left + $column * $pitch}] \
        [expr {$cc_bottom + $row * $pitch}] $unit]
}
foreach {first second} {cca ccb  ccc ccd  cca ccc  ccb ccd} {
    lassign $centre_of($first) x1 y1
    lassign $centre_of($second) x2 y2
    wire metal5 $x1 $y1 $x2 $y2 10.0
    wire metal6 $x1 $y1 $x2 $y2 10.0
}
lassign [plate_tab $centre_of(ccc) $half left 2.9 bottom] x y
spine x $x {c2/x} $y
lassign [plate_tab $centre_of(cca) $half left 5.0 top] x y
lassign [terminal rz11/R1] x_rz y_rz
wire metal4 $x $y $x_rz $y
wire metal4 $x_rz $y $x_rz $y_rz
via {via2 via3} $x_rz $y_rz

# cmfb lines down to the shared channel

lassign [terminal rz0/R1] x y
via {via2 via3} $x $y
spine cmo $x {c2/cmo} $y
foreach {net offset keys} {
    outp -24.7 {c1/outp t/outp}  vcm -25.5 {c1/vcm t/vcm}  vss -26.3 {c0/vss c1/vss t/vss}
    outn 24.7 {c1/outn t/outn}  en 25.5 {c2/en t/en}  avdd 26.3 {c2/avdd t/avdd}} {
    spine $net [expr {$centre + $offset}] $keys
}

# ports

foreach net {outp outn vcm cmi en enb avdd vss} {
    lassign [terminal gm_a/$net] x y
    label_at $net metal3 $x $lane(t/$net)
}
label_at vbn metal3 [gate_x cm_m1] $lane(c0/vbn)
draw_lanes

file mkdir [file dirname $output]
gds write $output
quit -noprompt
