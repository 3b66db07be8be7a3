v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* gadsel_read_column.sch  Sixteen leaves on one RBL with their precharge
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Row x0, the farthest from the precharge, is the selected row.} -100 -560 0 0 0.3 0.3 {}
T {Rows x1 to x15 share the row lines WL, WWL and RWL of the unselected rows.} -100 -530 0 0 0.3 0.3 {}
C {devices/ipin.sym} -100 -440 0 0 {name=p1 lab=PCHB}
C {devices/ipin.sym} -100 -400 0 0 {name=p2 lab=WLS}
C {devices/ipin.sym} -100 -360 0 0 {name=p3 lab=RWLS}
C {devices/ipin.sym} -100 -320 0 0 {name=p4 lab=WL}
C {devices/ipin.sym} -100 -280 0 0 {name=p5 lab=RWL}
C {devices/ipin.sym} -100 -240 0 0 {name=p6 lab=WWL}
C {devices/iopin.sym} -100 -200 0 0 {name=p7 lab=WBL}
C {devices/iopin.sym} -100 -160 0 0 {name=p8 lab=RBL}
C {devices/iopin.sym} -100 -120 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -100 -80 0 0 {name=p10 lab=VSS}
C {gadsel_pch.sym} 400 -300 0 0 {name=xp}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l1 sig_type=std_logic lab=PCHB}
C {devices/lab_pin.sym} 320 -310 0 0 {name=l2 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l3 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -310 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 2300 0 0 {name=x0}
C {devices/lab_pin.sym} 320 2260 0 0 {name=l6 sig_type=std_logic lab=WLS}
C {devices/lab_pin.sym} 320 2280 0 0 {name=l7 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 2300 0 0 {name=l8 sig_type=std_logic lab=RWLS}
C {devices/lab_pin.sym} 320 2320 0 0 {name=l9 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 2340 0 0 {name=l10 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 2260 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 2280 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 2300 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 2320 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 2140 0 0 {name=x1}
C {devices/lab_pin.sym} 320 2100 0 0 {name=l15 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 2120 0 0 {name=l16 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 2140 0 0 {name=l17 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 320 2160 0 0 {name=l18 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 2180 0 0 {name=l19 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 2100 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 2120 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 2140 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 2160 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 1980 0 0 {name=x2}
C {devices/lab_pin.sym} 320 1940 0 0 {name=l24 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 1960 0 0 {name=l25 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 1980 0 0 {name=l26 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 320 2000 0 0 {name=l27 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 2020 0 0 {name=l28 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 1940 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1960 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1980 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 2000 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 1820 0 0 {name=x3}
C {devices/lab_pin.sym} 320 1780 0 0 {name=l33 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l34 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 1820 0 0 {name=l35 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 320 1840 0 0 {name=l36 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 1860 0 0 {name=l37 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 1780 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1800 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1820 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1840 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 1660 0 0 {name=x4}
C {devices/lab_pin.sym} 320 1620 0 0 {name=l42 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 1640 0 0 {name=l43 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 1660 0 0 {name=l44 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 320 1680 0 0 {name=l45 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 1700 0 0 {name=l46 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 1620 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1640 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1660 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1680 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 1500 0 0 {name=x5}
C {devices/lab_pin.sym} 320 1460 0 0 {name=l51 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 1480 0 0 {name=l52 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l53 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 320 1520 0 0 {name=l54 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 1540 0 0 {name=l55 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 1460 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1480 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1500 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1520 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 1340 0 0 {name=x6}
C {devices/lab_pin.sym} 320 1300 0 0 {name=l60 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 1320 0 0 {name=l61 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 1340 0 0 {name=l62 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 320 1360 0 0 {name=l63 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 1380 0 0 {name=l64 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 1300 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1320 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1340 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1360 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 1180 0 0 {name=x7}
C {devices/lab_pin.sym} 320 1140 0 0 {name=l69 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 1160 0 0 {name=l70 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 1180 0 0 {name=l71 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l72 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 1220 0 0 {name=l73 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 1140 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1160 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1180 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1200 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 1020 0 0 {name=x8}
C {devices/lab_pin.sym} 320 980 0 0 {name=l78 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l79 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 1020 0 0 {name=l80 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l81 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 1060 0 0 {name=l82 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 980 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1000 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 1020 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 1040 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 860 0 0 {name=x9}
C {devices/lab_pin.sym} 320 820 0 0 {name=l87 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 840 0 0 {name=l88 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 860 0 0 {name=l89 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 320 880 0 0 {name=l90 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 900 0 0 {name=l91 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 820 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 840 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 860 0 1 {name=l94 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 880 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 700 0 0 {name=x10}
C {devices/lab_pin.sym} 320 660 0 0 {name=l96 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 680 0 0 {name=l97 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 700 0 0 {name=l98 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 320 720 0 0 {name=l99 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 740 0 0 {name=l100 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 660 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 680 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 700 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 720 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 540 0 0 {name=x11}
C {devices/lab_pin.sym} 320 500 0 0 {name=l105 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 520 0 0 {name=l106 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 540 0 0 {name=l107 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 320 560 0 0 {name=l108 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 580 0 0 {name=l109 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 500 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 520 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 540 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 560 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 380 0 0 {name=x12}
C {devices/lab_pin.sym} 320 340 0 0 {name=l114 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 360 0 0 {name=l115 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 380 0 0 {name=l116 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 320 400 0 0 {name=l117 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 420 0 0 {name=l118 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 340 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 360 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 380 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 400 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 220 0 0 {name=x13}
C {devices/lab_pin.sym} 320 180 0 0 {name=l123 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 200 0 0 {name=l124 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 220 0 0 {name=l125 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 320 240 0 0 {name=l126 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 260 0 0 {name=l127 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 180 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 200 0 1 {name=l129 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 220 0 1 {name=l130 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 240 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 60 0 0 {name=x14}
C {devices/lab_pin.sym} 320 20 0 0 {name=l132 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 40 0 0 {name=l133 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 60 0 0 {name=l134 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 320 80 0 0 {name=l135 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 100 0 0 {name=l136 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 20 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 40 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 60 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 80 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {gadsel_bit8t.sym} 400 -100 0 0 {name=x15}
C {devices/lab_pin.sym} 320 -140 0 0 {name=l141 sig_type=std_logic lab=WL}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l142 sig_type=std_logic lab=WWL}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l143 sig_type=std_logic lab=RWL}
C {devices/lab_pin.sym} 320 -80 0 0 {name=l144 sig_type=std_logic lab=WBL}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l145 sig_type=std_logic lab=RBL}
C {devices/lab_pin.sym} 480 -140 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -120 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -80 0 1 {name=l149 sig_type=std_logic lab=VSS}
