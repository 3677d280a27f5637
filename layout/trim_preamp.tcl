# Magic script that draws trim_preamp on SG13G2 and writes build/layout/trim_preamp.gds.
# Run from the project's root: magic -dnull -noconsole -rcfile <kit magicrc> layout/trim_preamp.tcl

units microns
drc off
set out [file normalize build/layout]
file mkdir $out
foreach old [glob -nocomplain $out/*.mag] { file delete $old }
cd $out

# Kit inverters keep their own GDS layers
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds

# Drawing helpers, snapped to the 5 nm grid

proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

# Vertical metal1 straps are remembered so the tie strips put their vias clear of them
set straps {}

proc strap {x y1 y2} {
    global straps
    lappend straps [list $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
    rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Horizontal metal2 tracks and vertical metal3 trunks collect their end points as
# they are used and are drawn at the end.
set tracks [dict create]
set trunks [dict create]


proc trunk {net x ys} {
    global trunks
    dict set trunks "$net@$x" [list $x $ys]
}

proc tap {net channel x} {
    global tracks
    dict lappend tracks "$channel:$net" $x
}

# Device cells from the kit's generators, one top contact so the drains and
# sources leave downwards and the gate upwards

proc device {name type params} {
    load $name -silent
    set all [dict merge [sg13g2::${type}_defaults] $params]
    set all [sg13g2::${type}_check $all]
    sg13g2::${type}_draw $all
    property gencell $type
    property parameters $all
    save $name
}

set mos {guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 nf 1}
device pair_unit sg13_lv_nmos [dict merge $mos {w 2 l 0.9}]
device tail_unit sg13_lv_nmos [dict merge $mos {w 4 l 2}]
device dac_unit sg13_lv_nmos [dict merge $mos {w 1 l 4}]
device switch_unit sg13_lv_nmos [dict merge $mos {w 0.5 l 0.13}]
device load_unit rppd {w 1 l 11.34 bar 0 guard 0 vias 0}

# Magic writes no EXTBlock (111/0) over an rppd, and without it the kit does not see
# the resistor. We write a one-shape GDS cell with that block and read it back
# read-only, so it goes out as it is.
proc gds_record {type data} {
    return [binary format SS [expr {4 + [string length $data]}] $type]$data
}

proc gds_block {path cell layer half_width half_length} {
    set date [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set w [expr {round($half_width * 1000)}]
    set l [expr {round($half_length * 1000)}]
    set name $cell[expr {[string length $cell] % 2 ? "\0" : ""}]
    set data [gds_record 0x0002 [binary format S 600]]
    append data [gds_record 0x0102 $date] [gds_record 0x0206 "LIB\0"]
    append data [gds_record 0x0305 [binary format H* 3E4189374BC6A7EF3944B82FA09B5A53]]
    append data [gds_record 0x0502 $date] [gds_record 0x0606 $name]
    append data [gds_record 0x0800 ""] [gds_record 0x0D02 [binary format S $layer]] [gds_record 0x0E02 [binary format S 0]]
    append data [gds_record 0x1003 [binary format I10 [list -$w -$l $w -$l $w $l -$w $l -$w -$l]]]
    append data [gds_record 0x1100 ""] [gds_record 0x0700 ""] [gds_record 0x0400 ""]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
}

gds_block rppd_extblock.gds rppd_extblock 111 0.68 6.28
gds read rppd_extblock.gds

load trim_preamp -silent
box values 0 0 0 0

proc place {cell x y} {
    getcell $cell child 0 0 parent [snap $x] [snap $y]
}

# Each row has a channel of tracks below it, the lowest one VSS over a substrate
# tie strip, and its gate tracks above it.
set pitch 0.6
set track_y [dict create]

proc channel {name nets top} {
    global track_y pitch
    set y $top
    foreach net $nets {
        dict set track_y "$name:$net" $y
        set y [expr {$y - $pitch}]
    }
}

proc ty {channel net} {
    global track_y
    return [dict get $track_y "$channel:$net"]
}

# A MOS unit at (x, yc) with width w and length l. Each of its drain, source and
# gate straps ends on the track of its net with a via.
proc unit {cell w l x yc lower upper drain source gate} {
    place $cell $x $yc
    set strap_bottom [expr {$yc - $w / 2 - 0.025}]
    foreach side {-1 1} net [list $drain $source] {
        set cx [expr {$x + $side * ($l / 2 + 0.19)}]
        set y [ty $lower $net]
        strap $cx [expr {$y - 0.18}] $strap_bottom
        via1 $cx $y
        tap $net $lower $cx
    }
    set pad_bottom [expr {$yc + $w / 2 + 0.045}]
    if {$gate eq "VSS"} {
        # dummy: gate, drain and source all on VSS
        rect metal1 [expr {$x - $l / 2 - 0.32}] [expr {$yc + $w / 2 - 0.4}] [expr {$x + $l / 2 + 0.32}] [expr {$pad_bottom + 0.16}]
        return
    }
    set y [ty $upper $gate]
    strap $x $pad_bottom [expr {$y + 0.18}]
    via1 $x $y
    tap $gate $upper $x
}

proc substrate_strip {y x1 x2} {
    rect ptap $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect ptapc [expr {$x1 + 0.12}] [expr {$y - 0.08}] [expr {$x2 - 0.12}] [expr {$y + 0.08}]
    global straps
    for {set x [expr {$x1 + 0.4}]} {$x < $x2 - 0.3} {set x [expr {$x + 0.5}]} {
        set clear 1
        foreach s $straps {
            lassign $s sx low high
            if {abs($sx - $x) < 0.8 && $low < $y + 0.5 && $high > $y - 0.5} { set clear 0 }
        }
        if {$clear} {
            via1 $x $y
            set x [expr {$x + 2.0}]
        }
    }
}

set vss_x 46.0

# Tail: 23 units around the pair's axis, a dummy at each end
set tail_w 4.0
set tail_l 2.0
set tail_pitch 3.3
set tail_y 0.0
set top [expr {$tail_y - $tail_w / 2 - 0.275 - 0.5}]
channel tail_low {tail VSS} $top
channel tail_gate {VBN} [expr {$tail_y + $tail_w / 2 + 0.205 + 0.45}]
for {set i -12} {$i <= 12} {incr i} {
    set x [expr {$i * $tail_pitch}]
    if {abs($i) == 12} {
        unit tail_unit $tail_w $tail_l $x $tail_y tail_low tail_gate VSS VSS VSS
    } else {
        unit tail_unit $tail_w $tail_l $x $tail_y tail_low tail_gate tail VSS VBN
    }
}
set tail_vss [ty tail_low VSS]
substrate_strip $tail_vss -41.5 41.5

# Input pair as A B B A with a dummy at each end, where A is M1 (INP to OUTN) and B is M2
set pair_w 2.0
set pair_l 0.9
set pair_pitch 2.2
# OUTN keeps one free track from the tie strip, so both outputs see the same neighbours
set pair_low_top [expr {[ty tail_gate VBN] + 0.8 + 4 * $pitch}]
channel pair_low {OUTP tail OUTN free VSS} $pair_low_top
set pair_y [expr {$pair_low_top + 0.5 + 0.275 + $pair_w / 2}]
channel pair_gate {INP INN} [expr {$pair_y + $pair_w / 2 + 0.205 + 0.45 + $pitch}]
set pair_units {{VSS VSS VSS} {OUTN tail INP} {OUTP tail INN} {OUTP tail INN} {OUTN tail INP} {VSS VSS VSS}}
foreach terminals $pair_units i {-2.5 -1.5 -0.5 0.5 1.5 2.5} {
    unit pair_unit $pair_w $pair_l [expr {$i * $pair_pitch}] $pair_y pair_low pair_gate {*}$terminals
}
set pair_vss [ty pair_low VSS]
substrate_strip $pair_vss -17.0 19.8

# Load resistors side by side with a dummy on each side; bottom ends on the
# output tracks, top ends on VDDA
set res_bottom [expr {$pair_y - $pair_w / 2 - 0.095 - 0.18}]
set res_y [expr {$res_bottom + 6.1}]
set vdda_y [expr {$res_y + 6.1 + 0.5}]
dict set track_y "res_top:VDDA" $vdda_y
foreach x {-9.0 -11.0 -13.0 -15.0} net {VSS OUTN OUTP VSS} {
    place load_unit $x $res_y
    place rppd_extblock $x $res_y
    set low [expr {$res_y - 5.95}]
    set high [expr {$res_y + 5.95}]
    if {$net eq "VSS"} {
        # dummy: both ends to the VSS track beside the body
        set side [expr {$x < -12 ? -1 : 1}]
        set sx [expr {$x + $side * 0.9}]
        rect metal1 [expr {min($x, $sx) - 0.13}] [expr {$high - 0.08}] [expr {max($x, $sx) + 0.13}] [expr {$high + 0.08}]
        strap $sx [expr {$pair_vss - 0.15}] [expr {$high + 0.08}]
        strap $x [expr {$pair_vss - 0.15}] $low
        continue
    }
    set y [ty pair_low $net]
    strap $x [expr {$y - 0.18}] $low
    via1 $x $y
    tap $net pair_low $x
    strap $x $high [expr {$vdda_y + 0.18}]
    via1 $x $vdda_y
    tap VDDA res_top $x
}

# Steering switches right of the pair, one pair per bit: M2k pulls OUTP when Dk is
# high, M3k pulls OUTN. Their channel shares the pair's VSS, OUTP and OUTN tracks.
set switch_w 0.5
set switch_l 0.13
set switch_pitch 1.4
set switch_x 9.0
set switch_low_top [expr {$pair_vss + 6 * $pitch}]
channel switch_low {bit0 bit1 OUTP bit2 OUTN bit3 VSS} $switch_low_top
set switch_y [expr {$switch_low_top + 0.5 + 0.275 + $switch_w / 2}]
channel switch_gate {D3_B D3 D2_B D2 D1_B D1 D0_B D0} [expr {$switch_y + $switch_w / 2 + 0.205 + 0.45 + 7 * $pitch}]
set i 0
foreach bit {0 1 2 3} {
    unit switch_unit $switch_w $switch_l [expr {$switch_x + $i * $switch_pitch}] $switch_y switch_low switch_gate OUTP bit$bit D$bit
    set i [expr {$i + 1}]
    unit switch_unit $switch_w $switch_l [expr {$switch_x + $i * $switch_pitch}] $switch_y switch_low switch_gate OUTN bit$bit D${bit}_B
    set i [expr {$i + 1}]
}
set switch_vss [ty switch_low VSS]
foreach net {OUTP OUTN} {
    tap $net pair_low 7.0
    tap $net switch_low 7.0
}

# Inverters on the VSS track of the switches, abutted
set inverter_x 21.5
for {set bit 0} {$bit < 4} {incr bit} {
    set x [expr {$inverter_x + 1.44 * $bit}]
    place sg13g2_inv_1 $x $switch_vss
    set ax [expr {$x + 0.47}]
    set ay [expr {$switch_vss + 1.685}]
    set yx [expr {$x + 0.97}]
    set yy [expr {$switch_vss + 2.7}]
    rect metal1 [expr {$x + 0.31}] [expr {$switch_vss + 1.52}] [expr {$x + 0.625}] [expr {$switch_vss + 1.85}]
    rect metal1 [expr {$x + 0.855}] [expr {$yy - 0.2}] [expr {$x + 1.085}] [expr {$yy + 0.2}]
    foreach px [list $ax $yx] py [list $ay $yy] net [list D$bit D${bit}_B] {
        rect via1 [expr {$px - 0.1}] [expr {$py - 0.1}] [expr {$px + 0.1}] [expr {$py + 0.1}]
        rect metal2 [expr {$px - 0.15}] [expr {$py - 0.25}] [expr {$px + 0.15}] [expr {$py + 0.25}]
        via2 $px $py
        set gy [ty switch_gate $net]
        trunk $net $px [list $py $gy]
        via2 $px $gy
        tap $net switch_gate $px
    }
}
rect metal1 19.8 [expr {$switch_vss - 0.15}] $inverter_x [expr {$switch_vss + 0.15}]
set vddd_y [expr {$switch_vss + 3.78}]

# DAC units: slot s of 1 to 15 carries the bit of its trailing zero count, so every
# bit is centred on slot 8; a dummy at each end
set dac_w 1.0
set dac_l 4.0
set dac_pitch 5.2
set dac_low_top [expr {max($vdda_y, [ty pair_gate INP], [ty switch_gate D3_B]) + 0.8 + 4 * $pitch}]
channel dac_low {bit0 bit1 bit2 bit3 VSS} $dac_low_top
set dac_y [expr {$dac_low_top + 0.5 + 0.275 + $dac_w / 2}]
channel dac_gate {VBD} [expr {$dac_y + $dac_w / 2 + 0.205 + 0.45}]
for {set s 0} {$s <= 16} {incr s} {
    set x [expr {($s - 8) * $dac_pitch}]
    if {$s == 0 || $s == 16} {
        unit dac_unit $dac_w $dac_l $x $dac_y dac_low dac_gate VSS VSS VSS
        continue
    }
    set zeros 0
    while {($s >> $zeros & 1) == 0} { incr zeros }
    unit dac_unit $dac_w $dac_l $x $dac_y dac_low dac_gate bit[expr {3 - $zeros}] VSS VBD
}
set dac_vss [ty dac_low VSS]
substrate_strip $dac_vss -44.0 44.0

# Trunks between the channels
foreach x {-2.2 2.2} {
    trunk tail $x [list [ty tail_low tail] [ty pair_low tail]]
}
foreach bit {0 1 2 3} x {9.7 12.5 15.3 18.1} {
    trunk bit$bit $x [list [ty switch_low bit$bit] [ty dac_low bit$bit]]
}
foreach x [list -$vss_x $vss_x] {
    trunk VSS $x [list $tail_vss $pair_vss $switch_vss $dac_vss]
}

dict for {key value} $trunks {
    lassign $value x ys
    set net [lindex [split $key @] 0]
    rect metal3 [expr {$x - 0.13}] [expr {[tcl::mathfunc::min {*}$ys] - 0.18}] [expr {$x + 0.13}] [expr {[tcl::mathfunc::max {*}$ys] + 0.18}]
    foreach y $ys {
        set channel ""
        dict for {name y_of} $track_y {
            if {abs($y_of - $y) < 1e-6 && [lindex [split $name :] 1] eq $net} { set channel [lindex [split $name :] 0] }
        }
        if {$channel ne ""} {
            via2 $x $y
            tap $net $channel $x
        }
    }
}

# Bias and supply lines reach the cell's left edge and the code lines its right
# edge; the signal ports are labelled where they are, to keep their wiring short.
set edge 47.0
foreach {channel net} {tail_gate VBN dac_gate VBD res_top VDDA} {
    tap $net $channel -$edge
}
foreach net {D0 D1 D2 D3} {
    tap $net switch_gate $edge
}
foreach channel {tail_low pair_low switch_low dac_low} {
    tap VSS $channel [expr {-$vss_x}]
    tap VSS $channel $vss_x
}

dict for {key xs} $tracks {
    lassign [split $key :] channel net
    set y [ty $channel $net]
    rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.15}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.15}]
}

# Port labels on metal in the top cell
proc port_label {net layer x y index} {
    box values [snap [expr {$x - 0.1}]] [snap [expr {$y - 0.1}]] [snap [expr {$x + 0.1}]] [snap [expr {$y + 0.1}]]
    label $net center $layer
    port make $index
}
set index 1
foreach {channel net} {pair_gate INP pair_gate INN switch_low OUTP switch_low OUTN switch_gate D0 switch_gate D1 \
                       switch_gate D2 switch_gate D3 tail_gate VBN dac_gate VBD res_top VDDA} {
    set x [tcl::mathfunc::min {*}[dict get $tracks "$channel:$net"]]
    port_label $net metal2 [expr {$x + 0.05}] [ty $channel $net] $index
    incr index
}
port_label VDDD metal1 [expr {$inverter_x + 0.3}] $vddd_y $index
incr index
port_label VSS metal2 [expr {1.0 - $vss_x}] $tail_vss $index

# Write the layout
select top cell
puts "trim_preamp bounding box [box values]"
save trim_preamp
gds write trim_preamp.gds
quit -noprompt
