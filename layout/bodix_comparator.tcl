# device sizes, W and L in um
set size(M1)  {4.2 0.25}
set size(M2)  {4.2 0.25}
set size(M3)  {0.42 0.5}
set size(M4)  {0.42 0.5}
set size(M5)  {0.84 0.15}
set size(M6)  {0.42 0.15}
set size(M7)  {0.42 0.15}
set size(M9)  {0.42 1}
set size(M10) {0.42 4}
set size(M11) {0.42 4}
set size(M12) {2.52 0.5}
set size(M13) {0.84 0.35}
set size(M15) {0.42 0.35}
set size(M17) {0.84 0.15}
set size(M18) {0.42 0.15}
set size(M19) {0.84 0.15}
set size(M20) {0.42 0.15}
set size(M21) {0.42 0.15}
set size(M22) {0.42 0.15}
set size(M23) {0.42 0.15}
set size(M24) {0.42 0.15}
set size(M25) {0.42 4}
set size(M26) {1.68 0.15}
set size(M27) {0.42 0.15}
set size(M28) {0.84 4}
set cap_unit_c12 2.58
set cap_unit_c345 2.0
set res_segment_l 7.02

# rows and rails
set row_n 7.8
set row_p 11.7
set width 24.6
set height 16.2

snap internal
tech unlock *
cellname delete bodix_comparator
load bodix_comparator -silent
box 0 0 0 0

proc r {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# vias centred on a point
proc via1 {x y} {
    r metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    r metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    r metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    r via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    r metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    r metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    r via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# vertical met1, horizontal met2
proc m1v {x y1 y2} { r metal1 [expr {$x - 0.07}] $y1 [expr {$x + 0.07}] $y2 }
proc m2h {y x1 x2} { r metal2 [expr {$x1 - 0.13}] [expr {$y - 0.13}] [expr {$x2 + 0.13}] [expr {$y + 0.13}] }

# A kit transistor is placed by the centres of its gate and its diffusion. Orientation 0
# has the gate contact above the diffusion, 90 to its right and 270 to its left.
proc fet {name model w l x y {orient 0}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 \
        guard 0 topc 1 botc 0]
    set offset [expr {[string match nfet* $model] ? 0.155 : 0.18}]
    switch $orient {
        0   { set ox $x; set oy [expr {$y + $offset}] }
        90  { set ox [expr {$x + $offset}]; set oy $y }
        270 { set ox [expr {$x - $offset}]; set oy $y }
    }
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${ox}um ${oy}um
    identify $name
}
proc device {name model x y {orient 0}} {
    global size
    fet $name $model {*}$size($name) $x $y $orient
}

# stub to a track
proc stub {x y1 y2} { m1v $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]; via1 $x $y2 }

# substrate ring on vssa
r psubdiff 0 0 $width 0.5
r psubdiff 0 [expr {$height - 0.5}] $width $height
r psubdiff 0 0 0.5 $height
r psubdiff [expr {$width - 0.5}] 0 $width $height
r locali 0.1 0.1 [expr {$width - 0.1}] 0.4
r locali 0.1 [expr {$height - 0.4}] [expr {$width - 0.1}] [expr {$height - 0.1}]
r locali 0.1 0.1 0.4 [expr {$height - 0.1}]
r locali [expr {$width - 0.4}] 0.1 [expr {$width - 0.1}] [expr {$height - 0.1}]
r psubdiffcont 0.4 0.165 [expr {$width - 0.4}] 0.335
r psubdiffcont 0.4 [expr {$height - 0.335}] [expr {$width - 0.4}] [expr {$height - 0.165}]
r psubdiffcont 0.165 0.4 0.335 [expr {$height - 0.4}]
r psubdiffcont [expr {$width - 0.335}] 0.4 [expr {$width - 0.165}] [expr {$height - 0.4}]
r viali 0.6 0.165 [expr {$width - 0.6}] 0.335
r viali 0.6 [expr {$height - 0.335}] [expr {$width - 0.6}] [expr {$height - 0.165}]
r viali 0.165 0.6 0.335 [expr {$height - 0.6}]
r viali [expr {$width - 0.335}] 0.6 [expr {$width - 0.165}] [expr {$height - 0.6}]
r metal1 0 0 $width 0.5
r metal1 0 [expr {$height - 0.5}] $width $height
r metal1 0 0 0.5 $height
r metal1 [expr {$width - 0.5}] 0 $width $height

# threshold resistor segments
set res_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 \
    l $res_segment_l guard 0]
set res_x 6.67
set res_y {1.25 2.08 2.91 3.74 4.57}
set res_end [expr {$res_segment_l / 2.0 + 2.13}]
foreach segment {1 2 3 4 5} y $res_y {
    box 0 0 0 0
    getcell $res_cell 90 child 0 0 parent ${res_x}um ${y}um
    identify R_TH$segment
}
set right_bar [expr {$res_x + $res_end - 0.35}]
set left_bar [expr {$res_x - $res_end + 0.35}]
r metal1 1.5 1.125 2.8 1.375
foreach {lower upper bar} [list 0 1 $right_bar 1 2 $left_bar 2 3 $right_bar 3 4 $left_bar] {
    r metal1 [expr {$bar - 0.15}] [expr {[lindex $res_y $lower] - 0.125}] \
        [expr {$bar + 0.15}] [expr {[lindex $res_y $upper] + 0.125}]
}

# input capacitor array
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cap_unit_c12 l $cap_unit_c12]
foreach {name x y orient} {C1a 2.75 2.15 h C2a 8.33 2.15 0 C2b 2.75 6.27 h C1b 8.33 6.27 0} {
    box 0 0 0 0
    getcell $cap_cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# C1 plates to in
r metal4 0.55 0.1 1.03 0.78
r metal4 0.55 0.1 11.2 0.4
r metal4 10.85 0.1 11.2 6.3
r metal4 10.3 5.8 11.2 6.3

# C2 plates to thd
via2 9.53 2.15
via2 1.55 5.2
m2h 1.2 1.55 11.0
r metal2 1.42 1.2 1.68 5.2
r metal2 9.4 1.2 9.66 2.15
r metal2 10.87 1.2 11.13 4.57
via1 11.0 4.57

# coupling capacitors
# Unrelated metal3 must stay 1.34 um from every MiM capacitor, so top plates reach the
# circuit through small islands clear of the arrays. C4 sits over the ib_cmp2 mirror to
# keep d2 away from the clock lines.
set small_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w $cap_unit_c345 l $cap_unit_c345]
foreach {name x y orient} {C3 3.87 13.15 h C4 14.23 3.0 0 C5 19.27 14.6 h} {
    box 0 0 0 0
    getcell $small_cap $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# first stage and switch
device M3 nfet_01v8 1.35 [expr {$row_n + 0.21}]
device M6 nfet_01v8 2.6 [expr {$row_n + 0.21}]
device M5 nfet_01v8 3.8 [expr {$row_n + 0.42}]
device M7 nfet_01v8 5.0 [expr {$row_n + 0.21}]
device M1 nfet_01v8 8.04 [expr {$row_n + 0.385}] 270
device M23 nfet_01v8 11.2 [expr {$row_n + 0.21}]

# sink mirror with dummies
device M12 nfet_01v8 13.3 [expr {$row_n + 0.51}] 90
set block_y 3.15
fet DN1 nfet_01v8 {*}$size(M11) 13.1 $block_y 90
device M11 nfet_01v8 14.35 $block_y 90
fet DN2 nfet_01v8 {*}$size(M11) 15.6 $block_y 90

# precharge, decision, output
device M18 nfet_01v8 15.7 [expr {$row_n + 0.21}]
device M17 nfet_01v8 16.9 [expr {$row_n + 0.42}]
device M26 nfet_01v8 18.5 [expr {$row_n + 0.335}] 90
device M19 nfet_01v8 20.3 [expr {$row_n + 0.42}]
device M21 nfet_01v8 21.5 [expr {$row_n + 0.21}]

# pmos row
device M4 pfet_01v8 5.7 [expr {$row_p + 0.21}]
device M13 pfet_01v8_lvt 7.0 [expr {$row_p + 0.42}]
device M15 pfet_01v8_lvt 8.4 [expr {$row_p + 0.21}]
device M2 pfet_01v8 11.9 [expr {$row_p + 0.385}] 270
device M9 pfet_01v8 15.8 [expr {$row_p + 0.21}]
device M24 pfet_01v8 17.5 [expr {$row_p + 0.21}]
device M20 pfet_01v8 18.6 [expr {$row_p + 0.21}]
device M27 pfet_01v8 19.8 [expr {$row_p + 0.21}]
device M22 pfet_01v8 21.0 [expr {$row_p + 0.21}]

# ib_cmp1 mirror with dummies
set mirror_y 3.3
fet DP1 pfet_01v8 {*}$size(M10) 17.31 $mirror_y 90
device M10 pfet_01v8 18.58 $mirror_y 90
device M25 pfet_01v8 19.85 $mirror_y 90
device M28 pfet_01v8 21.33 $mirror_y 90
fet DP2 pfet_01v8 {*}$size(M10) 22.81 $mirror_y 90

# wells and n-well taps
r nwell 0.9 11.2 23.75 15.3
r nwell 16.37 0.8 23.55 5.8
r nsubdiff 1.1 14.75 23.0 15.05
r nsubdiffcont 1.3 14.815 22.8 14.985
r locali 1.1 14.75 23.0 15.05
r viali 1.5 14.815 22.6 14.985
r metal1 0.8 14.7 23.2 15.1
r nsubdiff 16.55 1.3 16.8 5.3
r nsubdiffcont 16.59 1.5 16.76 5.1
r locali 16.55 1.3 16.8 5.3
r viali 16.59 1.7 16.76 4.9
r metal1 16.55 0.7 16.8 5.3

# vssa track
m2h 6.75 0.25 16.0
r metal2 15.87 6.75 16.13 7.15
m2h 7.15 16.0 24.35
via1 0.25 6.75
via1 24.35 7.15
foreach x {0.955 8.0 10.98 12.5} { stub $x 7.8 6.75 }
foreach x {18.5 20.08 21.28} { stub $x 7.8 7.15 }

# g wiring
r metal1 3.905 7.35 5.78 7.8
r metal1 5.55 7.35 5.78 8.33
r metal1 4.33 7.35 4.47 10.35
via1 4.4 10.35
r metal3 4.15 10.1 4.65 10.6
via2 4.4 10.35
via3 4.4 10.35
r metal4 4.0 2.0 7.0 6.5
r metal4 4.0 6.5 4.5 10.6

# d1 wiring
r metal1 1.12 8.38 1.86 8.61
r metal1 1.63 8.22 1.86 8.38
r metal1 1.63 7.35 3.695 7.8
via1 3.0 7.55
r metal2 2.87 7.55 3.13 8.45
m2h 8.45 3.0 6.5
via1 6.5 8.455
r metal1 5.98 8.34 6.21 11.7
via1 6.095 11.9
via2 6.095 11.9
r metal3 5.6 11.74 6.26 12.2

# late wiring
r metal1 11.305 7.25 11.82 7.48
r metal1 11.305 7.25 11.535 7.8
stub 11.75 7.25 9.35
stub 2.6 8.61 9.35
stub 5.0 8.61 9.35
stub 15.7 8.61 9.35
r metal1 17.605 9.35 17.835 11.7
via1 17.72 9.35
m2h 9.35 2.6 17.72

# phi wiring
stub 3.8 9.03 9.85
stub 11.2 8.61 9.85
m1v 16.9 9.03 13.8
via1 16.9 9.85
via1 16.9 13.8
m2h 9.85 3.8 16.9
stub 8.4 12.555 13.8
stub 17.5 12.555 13.8
m2h 13.8 8.4 17.5

# p wiring
r metal1 15.365 7.4 16.795 7.8
stub 16.3 7.4 10.35
stub 20.3 9.03 10.35
m2h 10.35 16.3 20.3
r metal1 15.83 6.2 15.97 7.4
via1 15.9 6.2
r metal3 15.65 5.95 16.15 6.45
via2 15.9 6.2
via3 15.9 6.2
r metal4 13.8 3.8 14.3 6.45
r metal4 13.8 5.95 16.15 6.45

# pre wiring
r metal1 17.005 7.25 17.44 7.48
r metal1 17.005 7.25 17.235 7.8
r metal1 17.2 7.25 17.44 8.47
r metal1 17.2 8.24 17.7 8.47
r metal1 19.2 8.24 19.73 8.47
r metal1 19.55 5.33 19.78 8.28
stub 18.5 8.47 9.85
m2h 9.85 18.5 22.3
r metal3 22.05 9.6 22.55 10.1
via2 22.3 9.85
via3 22.3 9.85
r metal4 20.3 12.9 20.8 13.9
r metal4 20.3 12.9 22.5 13.4
r metal4 22.05 9.6 22.5 13.4

# x wiring
r metal1 20.405 7.25 20.97 7.48
r metal1 20.405 7.25 20.635 7.8
stub 20.9 7.25 10.85
stub 21.5 8.61 10.85
r metal1 18.705 11.3 19.695 11.7
stub 19.2 11.3 10.85
r metal1 20.33 12.325 21.145 12.555
stub 20.4 12.555 10.85
m2h 10.85 19.2 21.5

# out wiring
r metal1 21.605 7.25 22.17 7.48
r metal1 21.605 7.25 21.835 7.8
m1v 22.1 7.25 13.8
via1 22.1 13.8
r metal1 21.105 11.3 21.335 11.7
r metal1 21.105 11.3 22.17 11.53
stub 19.8 12.555 13.8
m2h 13.8 19.8 22.1

# d2 wiring
stub 6.68 11.7 10.85
r metal1 12.9 8.59 13.13 11.93
via1 13.0 10.85
m2h 10.85 6.68 13.0
r metal1 13.8 11.7 15.27 11.93
r metal1 14.75 12.325 15.32 12.555
r metal1 14.75 11.7 14.89 12.555
via1 12.6 8.705
via2 12.6 8.705
r metal3 12.45 4.0 12.75 8.705

# g2 wiring
r metal1 7.205 11.3 8.835 11.7
r metal1 8.6 11.87 9.6 12.12
via1 9.0 12.03
r metal3 8.75 11.78 9.25 12.28
via2 9.0 12.03
via3 9.0 12.03
r metal4 5.0 11.85 9.25 12.5

# ib_cmp2 wiring
r metal1 14.14 5.05 14.95 5.41
r metal1 14.72 5.05 14.95 8.54
r metal1 14.14 0.3 14.56 1.12
foreach x {13.1 15.6} {
    r metal1 [expr {$x - 0.21}] 5.05 [expr {$x + 0.6}] 5.41
    r metal1 [expr {$x - 0.21}] 0.89 [expr {$x + 0.6}] 1.25
    r metal1 [expr {$x - 0.21}] 0.3 [expr {$x + 0.21}] 1.12
}

# vdda wiring
foreach x {5.305 16.445 17.28 18.38 20.78} { stub $x 11.7 11.35 }
m2h 11.35 3.96 20.78
m1v 3.96 11.35 14.9
via1 3.96 11.35
m1v 11.9 12.47 14.9
r metal1 16.55 0.7 23.455 0.95
foreach x {17.31 18.58 19.85 21.33 22.81} w {0.42 0.42 0.42 0.84 0.42} {
    r metal1 [expr {$x - $w/2.0}] 0.7 [expr {$x + $w/2.0}] 1.27
}
foreach x {17.31 22.81} {
    r metal1 [expr {$x - 0.21}] 5.2 [expr {$x + 0.645}] 5.56
    r metal1 [expr {$x - 0.21}] 0.7 [expr {$x + 0.645}] 1.4
}
via1 16.675 3.0
via2 16.675 3.0
r metal3 16.525 3.0 16.825 11.35
via2 16.675 11.35

# ib_cmp1 wiring
r metal1 18.37 5.2 19.225 5.56
foreach x {19.11 20.38 22.07 23.8} { via1 $x 3.3 }
m2h 3.3 19.11 23.8
m1v 23.8 3.3 14.3
via1 23.8 14.3
stub 5.7 12.555 14.3
m2h 14.3 5.7 23.8

# phib wiring
stub 7.0 12.975 13.3
stub 18.6 12.555 13.3
m2h 13.3 7.0 18.6

# keep wiring
via1 20.02 11.91
via2 20.02 11.91
r metal3 19.85 11.74 21.5 12.08
via1 21.33 5.45
via2 21.33 5.45
r metal3 21.05 5.45 21.5 11.91

# C5 plate to vssa
via1 20.0 15.95
via2 20.0 15.95

# ports
foreach {name layer x y} {
    in metal4 5.0 0.25  th metal1 2.0 1.25  phi metal2 5.0 9.85  phib metal2 10.0 13.3
    out metal1 22.1 12.5  ib_cmp1 metal1 23.8 8.0  ib_cmp2 metal1 14.835 6.0
    vdda metal1 10.0 14.9  vssa metal1 10.0 0.25
} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

select top cell
gds write build/layout/bodix_comparator.gds
quit -noprompt
