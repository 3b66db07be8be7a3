v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_tile.sch  Tile with its edge cells, written by tile_schematic.tcl
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/tile_schematic.tcl from the tile plan of lib/sizes.tcl.} -300 -700 0 0 0.4 0.4 {}
T {Cell xKRC sits in row R and column C, row 0 at the bottom; rows 0 and 5 are dummies.} -300 -660 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 -560 0 0 {name=p1 lab=WL0}
C {devices/ipin.sym} -300 -520 0 0 {name=p2 lab=WL1}
C {devices/ipin.sym} -300 -480 0 0 {name=p3 lab=WL2}
C {devices/ipin.sym} -300 -440 0 0 {name=p4 lab=WL3}
C {devices/ipin.sym} -300 -400 0 0 {name=p5 lab=WWL0}
C {devices/ipin.sym} -300 -360 0 0 {name=p6 lab=WWL1}
C {devices/ipin.sym} -300 -320 0 0 {name=p7 lab=WWL2}
C {devices/ipin.sym} -300 -280 0 0 {name=p8 lab=WWL3}
C {devices/ipin.sym} -300 -240 0 0 {name=p9 lab=RWL0}
C {devices/ipin.sym} -300 -200 0 0 {name=p10 lab=RWL1}
C {devices/ipin.sym} -300 -160 0 0 {name=p11 lab=RWL2}
C {devices/ipin.sym} -300 -120 0 0 {name=p12 lab=RWL3}
C {devices/ipin.sym} -300 -80 0 0 {name=p13 lab=D0}
C {devices/ipin.sym} -300 -40 0 0 {name=p14 lab=D1}
C {devices/ipin.sym} -300 0 0 0 {name=p15 lab=D2}
C {devices/ipin.sym} -300 40 0 0 {name=p16 lab=WE}
C {devices/ipin.sym} -300 80 0 0 {name=p17 lab=PCHB}
C {devices/iopin.sym} -300 120 0 0 {name=p18 lab=RBL0}
C {devices/iopin.sym} -300 160 0 0 {name=p19 lab=RBL1}
C {devices/iopin.sym} -300 200 0 0 {name=p20 lab=RBL2}
C {devices/iopin.sym} -300 240 0 0 {name=p21 lab=VDD}
C {devices/iopin.sym} -300 280 0 0 {name=p22 lab=VSS}
C {gadsel_rowend.sym} 0 1200 0 0 {name=x_r0_e0}
C {devices/lab_pin.sym} -60 1180 0 0 {name=l23 sig_type=std_logic lab=DWL0}
C {devices/lab_pin.sym} -60 1200 0 0 {name=l24 sig_type=std_logic lab=DWWL0}
C {devices/lab_pin.sym} -60 1220 0 0 {name=l25 sig_type=std_logic lab=DRWL0}
C {devices/lab_pin.sym} 60 1170 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 1190 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 1210 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 1230 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {gadsel_rowend.sym} 0 1000 0 0 {name=x_r1_e0}
C {devices/lab_pin.sym} -60 980 0 0 {name=l30 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} -60 1000 0 0 {name=l31 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} -60 1020 0 0 {name=l32 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 60 970 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 990 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 1010 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 1030 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {gadsel_rowend.sym} 0 800 0 0 {name=x_r2_e0}
C {devices/lab_pin.sym} -60 780 0 0 {name=l37 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} -60 800 0 0 {name=l38 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} -60 820 0 0 {name=l39 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 60 770 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 790 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 810 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 830 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {gadsel_rowend.sym} 0 600 0 0 {name=x_r3_e0}
C {devices/lab_pin.sym} -60 580 0 0 {name=l44 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} -60 600 0 0 {name=l45 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} -60 620 0 0 {name=l46 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 60 570 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 590 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 610 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 630 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {gadsel_rowend.sym} 0 400 0 0 {name=x_r4_e0}
C {devices/lab_pin.sym} -60 380 0 0 {name=l51 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} -60 400 0 0 {name=l52 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} -60 420 0 0 {name=l53 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 60 370 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 390 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 410 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 430 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {gadsel_rowend.sym} 0 200 0 0 {name=x_r5_e0}
C {devices/lab_pin.sym} -60 180 0 0 {name=l58 sig_type=std_logic lab=DWL5}
C {devices/lab_pin.sym} -60 200 0 0 {name=l59 sig_type=std_logic lab=DWWL5}
C {devices/lab_pin.sym} -60 220 0 0 {name=l60 sig_type=std_logic lab=DRWL5}
C {devices/lab_pin.sym} 60 170 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 190 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 60 210 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 230 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 400 1200 0 0 {name=x_r0_d1}
C {devices/lab_pin.sym} 320 1160 0 0 {name=l65 sig_type=std_logic lab=DWL0}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l66 sig_type=std_logic lab=DWWL0}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l67 sig_type=std_logic lab=DRWL0}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1240 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1160 0 1 {name=l70 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1180 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1200 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1220 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 400 1000 0 0 {name=x_r1_d1}
C {devices/lab_pin.sym} 320 960 0 0 {name=l74 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 320 980 0 0 {name=l75 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l76 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 320 1020 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 960 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 980 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1000 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1020 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 400 800 0 0 {name=x_r2_d1}
C {devices/lab_pin.sym} 320 760 0 0 {name=l83 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 320 780 0 0 {name=l84 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} 320 800 0 0 {name=l85 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 320 820 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 840 0 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 760 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 780 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 800 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 820 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 400 600 0 0 {name=x_r3_d1}
C {devices/lab_pin.sym} 320 560 0 0 {name=l92 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 320 580 0 0 {name=l93 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} 320 600 0 0 {name=l94 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 320 620 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 640 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 560 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 580 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 600 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 620 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 400 400 0 0 {name=x_r4_d1}
C {devices/lab_pin.sym} 320 360 0 0 {name=l101 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 320 380 0 0 {name=l102 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} 320 400 0 0 {name=l103 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 320 420 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 440 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 360 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 380 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 400 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 420 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 400 200 0 0 {name=x_r5_d1}
C {devices/lab_pin.sym} 320 160 0 0 {name=l110 sig_type=std_logic lab=DWL5}
C {devices/lab_pin.sym} 320 180 0 0 {name=l111 sig_type=std_logic lab=DWWL5}
C {devices/lab_pin.sym} 320 200 0 0 {name=l112 sig_type=std_logic lab=DRWL5}
C {devices/lab_pin.sym} 320 220 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 240 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 160 0 1 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 180 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 200 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 220 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 800 1200 0 0 {name=x_r0_c0}
C {devices/lab_pin.sym} 720 1160 0 0 {name=l119 sig_type=std_logic lab=DWL0}
C {devices/lab_pin.sym} 720 1180 0 0 {name=l120 sig_type=std_logic lab=DWWL0}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l121 sig_type=std_logic lab=DRWL0}
C {devices/lab_pin.sym} 720 1220 0 0 {name=l122 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 720 1240 0 0 {name=l123 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 880 1160 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1180 0 1 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 1200 0 1 {name=l126 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1220 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 800 1000 0 0 {name=x_r1_c0}
C {devices/lab_pin.sym} 720 960 0 0 {name=l128 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 720 980 0 0 {name=l129 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l130 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 720 1020 0 0 {name=l131 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 720 1040 0 0 {name=l132 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 880 960 0 1 {name=l133 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 980 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 1000 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1020 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 800 800 0 0 {name=x_r2_c0}
C {devices/lab_pin.sym} 720 760 0 0 {name=l137 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 720 780 0 0 {name=l138 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} 720 800 0 0 {name=l139 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 720 820 0 0 {name=l140 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 720 840 0 0 {name=l141 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 880 760 0 1 {name=l142 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 780 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 800 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 820 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 800 600 0 0 {name=x_r3_c0}
C {devices/lab_pin.sym} 720 560 0 0 {name=l146 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 720 580 0 0 {name=l147 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} 720 600 0 0 {name=l148 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 720 620 0 0 {name=l149 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 720 640 0 0 {name=l150 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 880 560 0 1 {name=l151 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 580 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 600 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 620 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 800 400 0 0 {name=x_r4_c0}
C {devices/lab_pin.sym} 720 360 0 0 {name=l155 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 720 380 0 0 {name=l156 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} 720 400 0 0 {name=l157 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 720 420 0 0 {name=l158 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 720 440 0 0 {name=l159 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 880 360 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 380 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 400 0 1 {name=l162 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 420 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 800 200 0 0 {name=x_r5_c0}
C {devices/lab_pin.sym} 720 160 0 0 {name=l164 sig_type=std_logic lab=DWL5}
C {devices/lab_pin.sym} 720 180 0 0 {name=l165 sig_type=std_logic lab=DWWL5}
C {devices/lab_pin.sym} 720 200 0 0 {name=l166 sig_type=std_logic lab=DRWL5}
C {devices/lab_pin.sym} 720 220 0 0 {name=l167 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 720 240 0 0 {name=l168 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 880 160 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 180 0 1 {name=l170 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 200 0 1 {name=l171 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 220 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {gadsel_pch.sym} 800 0 0 0 {name=x_pch_c0}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l173 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 720 -10 0 0 {name=l174 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 720 10 0 0 {name=l175 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 880 -30 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -10 0 1 {name=l177 sig_type=std_logic lab=VSS}
C {gadsel_wdrv.sym} 800 1600 0 0 {name=x_drv_c0}
C {devices/lab_pin.sym} 720 1560 0 0 {name=l178 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 720 1580 0 0 {name=l179 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 880 1560 0 1 {name=l180 sig_type=std_logic lab=WBL0}
C {devices/lab_pin.sym} 880 1580 0 1 {name=l181 sig_type=std_logic lab=RBL0}
C {devices/lab_pin.sym} 880 1620 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 1640 0 1 {name=l183 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 1200 1200 0 0 {name=x_r0_c1}
C {devices/lab_pin.sym} 1120 1160 0 0 {name=l184 sig_type=std_logic lab=DWL0}
C {devices/lab_pin.sym} 1120 1180 0 0 {name=l185 sig_type=std_logic lab=DWWL0}
C {devices/lab_pin.sym} 1120 1200 0 0 {name=l186 sig_type=std_logic lab=DRWL0}
C {devices/lab_pin.sym} 1120 1220 0 0 {name=l187 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 1120 1240 0 0 {name=l188 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 1280 1160 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 1180 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l191 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 1220 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 1200 1000 0 0 {name=x_r1_c1}
C {devices/lab_pin.sym} 1120 960 0 0 {name=l193 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 1120 980 0 0 {name=l194 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} 1120 1000 0 0 {name=l195 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 1120 1020 0 0 {name=l196 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 1120 1040 0 0 {name=l197 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 1280 960 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 980 0 1 {name=l199 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 1000 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 1020 0 1 {name=l201 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 1200 800 0 0 {name=x_r2_c1}
C {devices/lab_pin.sym} 1120 760 0 0 {name=l202 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 1120 780 0 0 {name=l203 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l204 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 1120 820 0 0 {name=l205 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 1120 840 0 0 {name=l206 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 1280 760 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 820 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 1200 600 0 0 {name=x_r3_c1}
C {devices/lab_pin.sym} 1120 560 0 0 {name=l211 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 1120 580 0 0 {name=l212 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} 1120 600 0 0 {name=l213 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 1120 620 0 0 {name=l214 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 1120 640 0 0 {name=l215 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 1280 560 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 580 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 620 0 1 {name=l219 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 1200 400 0 0 {name=x_r4_c1}
C {devices/lab_pin.sym} 1120 360 0 0 {name=l220 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 1120 380 0 0 {name=l221 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} 1120 400 0 0 {name=l222 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l223 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 1120 440 0 0 {name=l224 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 1280 360 0 1 {name=l225 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 380 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l227 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 420 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 1200 200 0 0 {name=x_r5_c1}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l229 sig_type=std_logic lab=DWL5}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l230 sig_type=std_logic lab=DWWL5}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l231 sig_type=std_logic lab=DRWL5}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l232 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 1120 240 0 0 {name=l233 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 1280 160 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 180 0 1 {name=l235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {gadsel_pch.sym} 1200 0 0 0 {name=x_pch_c1}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l238 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 1120 -10 0 0 {name=l239 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 1120 10 0 0 {name=l240 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -10 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {gadsel_wdrv.sym} 1200 1600 0 0 {name=x_drv_c1}
C {devices/lab_pin.sym} 1120 1560 0 0 {name=l243 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1120 1580 0 0 {name=l244 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1280 1560 0 1 {name=l245 sig_type=std_logic lab=WBL1}
C {devices/lab_pin.sym} 1280 1580 0 1 {name=l246 sig_type=std_logic lab=RBL1}
C {devices/lab_pin.sym} 1280 1620 0 1 {name=l247 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 1640 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {gadsel_tap.sym} 1600 1200 0 0 {name=x_r0_t4}
C {devices/lab_pin.sym} 1540 1180 0 0 {name=l249 sig_type=std_logic lab=DWL0}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=l250 sig_type=std_logic lab=DWWL0}
C {devices/lab_pin.sym} 1540 1220 0 0 {name=l251 sig_type=std_logic lab=DRWL0}
C {devices/lab_pin.sym} 1660 1190 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 1210 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {gadsel_tap.sym} 1600 1000 0 0 {name=x_r1_t4}
C {devices/lab_pin.sym} 1540 980 0 0 {name=l254 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 1540 1000 0 0 {name=l255 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} 1540 1020 0 0 {name=l256 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 1660 990 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 1010 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {gadsel_tap.sym} 1600 800 0 0 {name=x_r2_t4}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l259 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 1540 800 0 0 {name=l260 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} 1540 820 0 0 {name=l261 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 1660 790 0 1 {name=l262 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 810 0 1 {name=l263 sig_type=std_logic lab=VSS}
C {gadsel_tap.sym} 1600 600 0 0 {name=x_r3_t4}
C {devices/lab_pin.sym} 1540 580 0 0 {name=l264 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 1540 600 0 0 {name=l265 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} 1540 620 0 0 {name=l266 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 1660 590 0 1 {name=l267 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 610 0 1 {name=l268 sig_type=std_logic lab=VSS}
C {gadsel_tap.sym} 1600 400 0 0 {name=x_r4_t4}
C {devices/lab_pin.sym} 1540 380 0 0 {name=l269 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 1540 400 0 0 {name=l270 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} 1540 420 0 0 {name=l271 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 1660 390 0 1 {name=l272 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 410 0 1 {name=l273 sig_type=std_logic lab=VSS}
C {gadsel_tap.sym} 1600 200 0 0 {name=x_r5_t4}
C {devices/lab_pin.sym} 1540 180 0 0 {name=l274 sig_type=std_logic lab=DWL5}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l275 sig_type=std_logic lab=DWWL5}
C {devices/lab_pin.sym} 1540 220 0 0 {name=l276 sig_type=std_logic lab=DRWL5}
C {devices/lab_pin.sym} 1660 190 0 1 {name=l277 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 210 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {gadsel_pch_tap.sym} 1600 0 0 0 {name=x_pch_t4}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l279 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 1660 -10 0 1 {name=l280 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 10 0 1 {name=l281 sig_type=std_logic lab=VSS}
C {gadsel_wdrv_tap.sym} 1600 1600 0 0 {name=x_drv_t4}
C {devices/lab_pin.sym} 1540 1600 0 0 {name=l282 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 1660 1590 0 1 {name=l283 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1660 1610 0 1 {name=l284 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 2000 1200 0 0 {name=x_r0_c2}
C {devices/lab_pin.sym} 1920 1160 0 0 {name=l285 sig_type=std_logic lab=DWL0}
C {devices/lab_pin.sym} 1920 1180 0 0 {name=l286 sig_type=std_logic lab=DWWL0}
C {devices/lab_pin.sym} 1920 1200 0 0 {name=l287 sig_type=std_logic lab=DRWL0}
C {devices/lab_pin.sym} 1920 1220 0 0 {name=l288 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 1920 1240 0 0 {name=l289 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 2080 1160 0 1 {name=l290 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 1180 0 1 {name=l291 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 1200 0 1 {name=l292 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 1220 0 1 {name=l293 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 2000 1000 0 0 {name=x_r1_c2}
C {devices/lab_pin.sym} 1920 960 0 0 {name=l294 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 1920 980 0 0 {name=l295 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} 1920 1000 0 0 {name=l296 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 1920 1020 0 0 {name=l297 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 1920 1040 0 0 {name=l298 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 2080 960 0 1 {name=l299 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 980 0 1 {name=l300 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 1000 0 1 {name=l301 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 1020 0 1 {name=l302 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 2000 800 0 0 {name=x_r2_c2}
C {devices/lab_pin.sym} 1920 760 0 0 {name=l303 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 1920 780 0 0 {name=l304 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} 1920 800 0 0 {name=l305 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 1920 820 0 0 {name=l306 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 1920 840 0 0 {name=l307 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 2080 760 0 1 {name=l308 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 780 0 1 {name=l309 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 800 0 1 {name=l310 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 820 0 1 {name=l311 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 2000 600 0 0 {name=x_r3_c2}
C {devices/lab_pin.sym} 1920 560 0 0 {name=l312 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 1920 580 0 0 {name=l313 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} 1920 600 0 0 {name=l314 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 1920 620 0 0 {name=l315 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 1920 640 0 0 {name=l316 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 2080 560 0 1 {name=l317 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 580 0 1 {name=l318 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 600 0 1 {name=l319 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 620 0 1 {name=l320 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 2000 400 0 0 {name=x_r4_c2}
C {devices/lab_pin.sym} 1920 360 0 0 {name=l321 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 1920 380 0 0 {name=l322 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l323 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 1920 420 0 0 {name=l324 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 1920 440 0 0 {name=l325 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 2080 360 0 1 {name=l326 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 380 0 1 {name=l327 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 400 0 1 {name=l328 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 420 0 1 {name=l329 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 2000 200 0 0 {name=x_r5_c2}
C {devices/lab_pin.sym} 1920 160 0 0 {name=l330 sig_type=std_logic lab=DWL5}
C {devices/lab_pin.sym} 1920 180 0 0 {name=l331 sig_type=std_logic lab=DWWL5}
C {devices/lab_pin.sym} 1920 200 0 0 {name=l332 sig_type=std_logic lab=DRWL5}
C {devices/lab_pin.sym} 1920 220 0 0 {name=l333 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 1920 240 0 0 {name=l334 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 2080 160 0 1 {name=l335 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 180 0 1 {name=l336 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 200 0 1 {name=l337 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 220 0 1 {name=l338 sig_type=std_logic lab=VSS}
C {gadsel_pch.sym} 2000 0 0 0 {name=x_pch_c2}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l339 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 1920 -10 0 0 {name=l340 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 1920 10 0 0 {name=l341 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 2080 -30 0 1 {name=l342 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -10 0 1 {name=l343 sig_type=std_logic lab=VSS}
C {gadsel_wdrv.sym} 2000 1600 0 0 {name=x_drv_c2}
C {devices/lab_pin.sym} 1920 1560 0 0 {name=l344 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1920 1580 0 0 {name=l345 sig_type=std_logic lab=WE}
C {devices/lab_pin.sym} 2080 1560 0 1 {name=l346 sig_type=std_logic lab=WBL2}
C {devices/lab_pin.sym} 2080 1580 0 1 {name=l347 sig_type=std_logic lab=RBL2}
C {devices/lab_pin.sym} 2080 1620 0 1 {name=l348 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 1640 0 1 {name=l349 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 2400 1200 0 0 {name=x_r0_d6}
C {devices/lab_pin.sym} 2320 1160 0 0 {name=l350 sig_type=std_logic lab=DWL0}
C {devices/lab_pin.sym} 2320 1180 0 0 {name=l351 sig_type=std_logic lab=DWWL0}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=l352 sig_type=std_logic lab=DRWL0}
C {devices/lab_pin.sym} 2320 1220 0 0 {name=l353 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 1240 0 0 {name=l354 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 1160 0 1 {name=l355 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 1180 0 1 {name=l356 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 1200 0 1 {name=l357 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 1220 0 1 {name=l358 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 2400 1000 0 0 {name=x_r1_d6}
C {devices/lab_pin.sym} 2320 960 0 0 {name=l359 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 2320 980 0 0 {name=l360 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} 2320 1000 0 0 {name=l361 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 2320 1020 0 0 {name=l362 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 1040 0 0 {name=l363 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 960 0 1 {name=l364 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 980 0 1 {name=l365 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 1000 0 1 {name=l366 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 1020 0 1 {name=l367 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 2400 800 0 0 {name=x_r2_d6}
C {devices/lab_pin.sym} 2320 760 0 0 {name=l368 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 2320 780 0 0 {name=l369 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} 2320 800 0 0 {name=l370 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 2320 820 0 0 {name=l371 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 840 0 0 {name=l372 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 760 0 1 {name=l373 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 780 0 1 {name=l374 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 800 0 1 {name=l375 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 820 0 1 {name=l376 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 2400 600 0 0 {name=x_r3_d6}
C {devices/lab_pin.sym} 2320 560 0 0 {name=l377 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 2320 580 0 0 {name=l378 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} 2320 600 0 0 {name=l379 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 2320 620 0 0 {name=l380 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 640 0 0 {name=l381 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 560 0 1 {name=l382 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 580 0 1 {name=l383 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 600 0 1 {name=l384 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 620 0 1 {name=l385 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 2400 400 0 0 {name=x_r4_d6}
C {devices/lab_pin.sym} 2320 360 0 0 {name=l386 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 2320 380 0 0 {name=l387 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} 2320 400 0 0 {name=l388 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 2320 420 0 0 {name=l389 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 440 0 0 {name=l390 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 360 0 1 {name=l391 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 380 0 1 {name=l392 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 400 0 1 {name=l393 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 420 0 1 {name=l394 sig_type=std_logic lab=VSS}
C {gadsel_dummy.sym} 2400 200 0 0 {name=x_r5_d6}
C {devices/lab_pin.sym} 2320 160 0 0 {name=l395 sig_type=std_logic lab=DWL5}
C {devices/lab_pin.sym} 2320 180 0 0 {name=l396 sig_type=std_logic lab=DWWL5}
C {devices/lab_pin.sym} 2320 200 0 0 {name=l397 sig_type=std_logic lab=DRWL5}
C {devices/lab_pin.sym} 2320 220 0 0 {name=l398 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 240 0 0 {name=l399 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 160 0 1 {name=l400 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 180 0 1 {name=l401 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 200 0 1 {name=l402 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 220 0 1 {name=l403 sig_type=std_logic lab=VSS}
C {gadsel_rowend.sym} 2800 1200 0 0 {name=x_r0_e7}
C {devices/lab_pin.sym} 2740 1180 0 0 {name=l404 sig_type=std_logic lab=DWL0}
C {devices/lab_pin.sym} 2740 1200 0 0 {name=l405 sig_type=std_logic lab=DWWL0}
C {devices/lab_pin.sym} 2740 1220 0 0 {name=l406 sig_type=std_logic lab=DRWL0}
C {devices/lab_pin.sym} 2860 1170 0 1 {name=l407 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 1190 0 1 {name=l408 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2860 1210 0 1 {name=l409 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 1230 0 1 {name=l410 sig_type=std_logic lab=VSS}
C {gadsel_rowend.sym} 2800 1000 0 0 {name=x_r1_e7}
C {devices/lab_pin.sym} 2740 980 0 0 {name=l411 sig_type=std_logic lab=WL0}
C {devices/lab_pin.sym} 2740 1000 0 0 {name=l412 sig_type=std_logic lab=WWL0}
C {devices/lab_pin.sym} 2740 1020 0 0 {name=l413 sig_type=std_logic lab=RWL0}
C {devices/lab_pin.sym} 2860 970 0 1 {name=l414 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 990 0 1 {name=l415 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2860 1010 0 1 {name=l416 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 1030 0 1 {name=l417 sig_type=std_logic lab=VSS}
C {gadsel_rowend.sym} 2800 800 0 0 {name=x_r2_e7}
C {devices/lab_pin.sym} 2740 780 0 0 {name=l418 sig_type=std_logic lab=WL1}
C {devices/lab_pin.sym} 2740 800 0 0 {name=l419 sig_type=std_logic lab=WWL1}
C {devices/lab_pin.sym} 2740 820 0 0 {name=l420 sig_type=std_logic lab=RWL1}
C {devices/lab_pin.sym} 2860 770 0 1 {name=l421 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 790 0 1 {name=l422 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2860 810 0 1 {name=l423 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 830 0 1 {name=l424 sig_type=std_logic lab=VSS}
C {gadsel_rowend.sym} 2800 600 0 0 {name=x_r3_e7}
C {devices/lab_pin.sym} 2740 580 0 0 {name=l425 sig_type=std_logic lab=WL2}
C {devices/lab_pin.sym} 2740 600 0 0 {name=l426 sig_type=std_logic lab=WWL2}
C {devices/lab_pin.sym} 2740 620 0 0 {name=l427 sig_type=std_logic lab=RWL2}
C {devices/lab_pin.sym} 2860 570 0 1 {name=l428 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 590 0 1 {name=l429 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2860 610 0 1 {name=l430 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 630 0 1 {name=l431 sig_type=std_logic lab=VSS}
C {gadsel_rowend.sym} 2800 400 0 0 {name=x_r4_e7}
C {devices/lab_pin.sym} 2740 380 0 0 {name=l432 sig_type=std_logic lab=WL3}
C {devices/lab_pin.sym} 2740 400 0 0 {name=l433 sig_type=std_logic lab=WWL3}
C {devices/lab_pin.sym} 2740 420 0 0 {name=l434 sig_type=std_logic lab=RWL3}
C {devices/lab_pin.sym} 2860 370 0 1 {name=l435 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 390 0 1 {name=l436 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2860 410 0 1 {name=l437 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 430 0 1 {name=l438 sig_type=std_logic lab=VSS}
C {gadsel_rowend.sym} 2800 200 0 0 {name=x_r5_e7}
C {devices/lab_pin.sym} 2740 180 0 0 {name=l439 sig_type=std_logic lab=DWL5}
C {devices/lab_pin.sym} 2740 200 0 0 {name=l440 sig_type=std_logic lab=DWWL5}
C {devices/lab_pin.sym} 2740 220 0 0 {name=l441 sig_type=std_logic lab=DRWL5}
C {devices/lab_pin.sym} 2860 170 0 1 {name=l442 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 190 0 1 {name=l443 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2860 210 0 1 {name=l444 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2860 230 0 1 {name=l445 sig_type=std_logic lab=VSS}
C {gadsel_guard.sym} 3200 0 0 0 {name=x_guard}
C {devices/lab_pin.sym} 3260 0 0 1 {name=l446 sig_type=std_logic lab=VSS}
