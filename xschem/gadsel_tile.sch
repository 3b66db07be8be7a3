v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_tile.sch  Four-row tiling proof with tap strip
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Leaf xbRC sits in row R and column C, row 0 at the bottom.} -300 -560 0 0 0.4 0.4 {}
T {Rows 0 and 2 are mirrored in the layout, so adjacent rows share their rails.} -300 -520 0 0 0.4 0.4 {}
T {The tap strip and both fillers carry no device.} -300 -480 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=WL0}
C {devices/ipin.sym} -300 -360 0 0 {name=p2 lab=WL1}
C {devices/ipin.sym} -300 -320 0 0 {name=p3 lab=WL2}
C {devices/ipin.sym} -300 -280 0 0 {name=p4 lab=WL3}
C {devices/ipin.sym} -300 -240 0 0 {name=p5 lab=WWL0}
C {devices/ipin.sym} -300 -200 0 0 {name=p6 lab=WWL1}
C {devices/ipin.sym} -300 -160 0 0 {name=p7 lab=WWL2}
C {devices/ipin.sym} -300 -120 0 0 {name=p8 lab=WWL3}
C {devices/ipin.sym} -300 -80 0 0 {name=p9 lab=RWL0}
C {devices/ipin.sym} -300 -40 0 0 {name=p10 lab=RWL1}
C {devices/ipin.sym} -300 0 0 0 {name=p11 lab=RWL2}
C {devices/ipin.sym} -300 40 0 0 {name=p12 lab=RWL3}
C {devices/ipin.sym} -300 80 0 0 {name=p13 lab=D0}
C {devices/ipin.sym} -300 120 0 0 {name=p14 lab=D1}
C {devices/ipin.sym} -300 160 0 0 {name=p15 lab=D2}
C {devices/ipin.sym} -300 200 0 0 {name=p16 lab=WE}
C {devices/ipin.sym} -300 240 0 0 {name=p17 lab=PCHB}
C {devices/iopin.sym} -300 280 0 0 {name=p18 lab=RBL0}
C {devices/iopin.sym} -300 320 0 0 {name=p19 lab=RBL1}
C {devices/iopin.sym} -300 360 0 0 {name=p20 lab=RBL2}
C {devices/iopin.sym} -300 400 0 0 {name=p21 lab=VDD}
C {devices/iopin.sym} -300 440 0 0 {name=p22 lab=VSS}
C {gadsel_pch.sym} 300 -200 0 0 {name=xp0}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 220 -210 0 0 {name=l2 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l3 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 380 -230 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -210 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {gadsel_pch.sym} 700 -200 0 0 {name=xp1}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l6 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 620 -210 0 0 {name=l7 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l8 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 780 -230 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -210 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {gadsel_pch.sym} 1500 -200 0 0 {name=xp2}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l11 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 1420 -210 0 0 {name=l12 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 1420 -190 0 0 {name=l13 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 1580 -230 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -210 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {gadsel_pch_tap.sym} 1100 -200 0 0 {name=xpt}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l16 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 1160 -210 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 -190 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 300 0 0 0 {name=xb30}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l19 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l20 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} 220 0 0 0 {name=l21 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 220 20 0 0 {name=l22 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 220 40 0 0 {name=l23 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 380 -40 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -20 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 0 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 20 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 700 0 0 0 {name=xb31}
C {devices/lab_pin.sym} 620 -40 0 0 {name=l28 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l29 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} 620 0 0 0 {name=l30 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 620 20 0 0 {name=l31 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 620 40 0 0 {name=l32 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 780 -40 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -20 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 0 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 20 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 1500 0 0 0 {name=xb32}
C {devices/lab_pin.sym} 1420 -40 0 0 {name=l37 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 1420 -20 0 0 {name=l38 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l39 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l40 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l41 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 1580 -40 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -20 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 20 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {gadsel_tap.sym} 1100 0 0 0 {name=xt3}
C {devices/lab_pin.sym} 1040 -20 0 0 {name=l46 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l47 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} 1040 20 0 0 {name=l48 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 1160 -10 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 10 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 300 200 0 0 {name=xb20}
C {devices/lab_pin.sym} 220 160 0 0 {name=l51 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 220 180 0 0 {name=l52 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} 220 200 0 0 {name=l53 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 220 220 0 0 {name=l54 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 220 240 0 0 {name=l55 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 380 160 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 180 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 200 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 220 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 700 200 0 0 {name=xb21}
C {devices/lab_pin.sym} 620 160 0 0 {name=l60 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 620 180 0 0 {name=l61 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} 620 200 0 0 {name=l62 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 620 220 0 0 {name=l63 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 620 240 0 0 {name=l64 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 780 160 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 180 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 200 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 220 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 1500 200 0 0 {name=xb22}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l69 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l70 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l71 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 1420 220 0 0 {name=l72 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 1420 240 0 0 {name=l73 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 1580 160 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 180 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {gadsel_tap.sym} 1100 200 0 0 {name=xt2}
C {devices/lab_pin.sym} 1040 180 0 0 {name=l78 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l79 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} 1040 220 0 0 {name=l80 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 1160 190 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 210 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 300 400 0 0 {name=xb10}
C {devices/lab_pin.sym} 220 360 0 0 {name=l83 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 220 380 0 0 {name=l84 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} 220 400 0 0 {name=l85 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 220 420 0 0 {name=l86 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 220 440 0 0 {name=l87 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 380 360 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 380 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 400 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 420 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 700 400 0 0 {name=xb11}
C {devices/lab_pin.sym} 620 360 0 0 {name=l92 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 620 380 0 0 {name=l93 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} 620 400 0 0 {name=l94 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 620 420 0 0 {name=l95 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 620 440 0 0 {name=l96 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 780 360 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 380 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 400 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 420 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 1500 400 0 0 {name=xb12}
C {devices/lab_pin.sym} 1420 360 0 0 {name=l101 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 1420 380 0 0 {name=l102 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l103 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l104 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 1420 440 0 0 {name=l105 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 1580 360 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 380 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 420 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {gadsel_tap.sym} 1100 400 0 0 {name=xt1}
C {devices/lab_pin.sym} 1040 380 0 0 {name=l110 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 1040 400 0 0 {name=l111 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} 1040 420 0 0 {name=l112 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 1160 390 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 410 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 300 600 0 0 {name=xb00}
C {devices/lab_pin.sym} 220 560 0 0 {name=l115 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 220 580 0 0 {name=l116 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} 220 600 0 0 {name=l117 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 220 620 0 0 {name=l118 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 220 640 0 0 {name=l119 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 380 560 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 580 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 600 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 620 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 700 600 0 0 {name=xb01}
C {devices/lab_pin.sym} 620 560 0 0 {name=l124 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 620 580 0 0 {name=l125 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} 620 600 0 0 {name=l126 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 620 620 0 0 {name=l127 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 620 640 0 0 {name=l128 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 780 560 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 580 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 600 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 620 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 1500 600 0 0 {name=xb02}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l133 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 1420 580 0 0 {name=l134 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l135 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 1420 620 0 0 {name=l136 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 1420 640 0 0 {name=l137 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 1580 560 0 1 {name=l138 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 580 0 1 {name=l139 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 620 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {gadsel_tap.sym} 1100 600 0 0 {name=xt0}
C {devices/lab_pin.sym} 1040 580 0 0 {name=l142 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 1040 600 0 0 {name=l143 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} 1040 620 0 0 {name=l144 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 1160 590 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 610 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {gadsel_wdrv.sym} 300 800 0 0 {name=xd0}
C {devices/lab_pin.sym} 220 760 0 0 {name=l147 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 220 780 0 0 {name=l148 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 380 760 0 1 {name=l149 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 380 780 0 1 {name=l150 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 380 820 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 840 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {gadsel_wdrv.sym} 700 800 0 0 {name=xd1}
C {devices/lab_pin.sym} 620 760 0 0 {name=l153 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 620 780 0 0 {name=l154 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 780 760 0 1 {name=l155 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 780 780 0 1 {name=l156 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 780 820 0 1 {name=l157 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 840 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {gadsel_wdrv.sym} 1500 800 0 0 {name=xd2}
C {devices/lab_pin.sym} 1420 760 0 0 {name=l159 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l160 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1580 760 0 1 {name=l161 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 1580 780 0 1 {name=l162 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 1580 820 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 840 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {gadsel_wdrv_tap.sym} 1100 800 0 0 {name=xdt}
C {devices/lab_pin.sym} 1040 800 0 0 {name=l165 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1160 790 0 1 {name=l166 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 810 0 1 {name=l167 sig_type=std_logic lab=VSS}
