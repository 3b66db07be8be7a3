* ----------------------------------------------------------------------------
* cace_leaf_extracted.spice  Leaf as signoff extracts it
* ----------------------------------------------------------------------------
* gadsel_bit8t, extracted by Magic
.subckt gadsel_bit8t WL WWL RWL WBL RBL VDD VSS VPB VNB
X0 n2 qb n1 VNB sky130_fd_pr__nfet_01v8 ad=0.0882 pd=1.05 as=0.0882 ps=1.05 w=0.84 l=0.15
X1 qb q VSS VNB sky130_fd_pr__nfet_01v8 ad=0.12915 pd=1.185 as=0.1176 ps=1.12 w=0.84 l=0.15
X2 n1 WL q VNB sky130_fd_pr__nfet_01v8 ad=0.0882 pd=1.05 as=0.12075 ps=1.165 w=0.84 l=0.15
X3 RBL RWL qb VNB sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.12915 ps=1.185 w=0.42 l=0.15
X4 qb q VDD VPB sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1029 ps=0.91 w=0.42 l=0.3
X5 q WWL WBL VNB sky130_fd_pr__nfet_01v8 ad=0.12075 pd=1.165 as=0.1113 ps=1.37 w=0.42 l=0.15
X6 VDD qb q VPB sky130_fd_pr__pfet_01v8 ad=0.1029 pd=0.91 as=0.1659 ps=1.63 w=0.42 l=0.3
X7 VSS WL n2 VNB sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.12 as=0.0882 ps=1.05 w=0.84 l=0.15
Cw0 RBL RWL 5.108e-17
Cw1 RBL VDD 2.406e-17
Cw2 RBL VNB 2.0559e-16
Cw3 RBL VPB 1.254e-17
Cw4 RBL VSS 2.322e-17
Cw5 RBL WBL 7.212e-17
Cw6 RBL WL 4.831e-17
Cw7 RBL WWL 6.155e-17
Cw8 RBL n1 1.78e-18
Cw9 RBL n2 2.09e-18
Cw10 RBL q 1.414e-17
Cw11 RBL qb 4.6e-17
Cw12 RWL VDD 1.1919e-16
Cw13 RWL VNB 1.7714e-16
Cw14 RWL VPB 4.715e-17
Cw15 RWL VSS 1.18e-18
Cw16 RWL WBL 3.141e-17
Cw17 RWL WL 2.23e-18
Cw18 RWL WWL 3.6195e-16
Cw19 RWL q 8.09e-17
Cw20 RWL qb 8.465e-17
Cw21 VDD VNB 1.9104e-16
Cw22 VDD VPB 5.291e-17
Cw23 VDD WBL 2.235e-17
Cw24 VDD q 1.1529e-16
Cw25 VDD qb 5.887e-17
Cw26 VNB VPB 4.2874e-16
Cw27 VNB VSS 2.693e-16
Cw28 VNB WBL 2.0447e-16
Cw29 VNB WL 2.8966e-16
Cw30 VNB WWL 1.735e-16
Cw31 VNB q 2.6086e-16
Cw32 VNB qb 1.8971e-16
Cw33 VPB WBL 1.298e-17
Cw34 VPB WL 4.72e-18
Cw35 VPB WWL 1.429e-17
Cw36 VPB q 1.1976e-16
Cw37 VPB qb 5.805e-17
Cw38 VSS WBL 2.019e-17
Cw39 VSS WL 4.1015e-16
Cw40 VSS WWL 9.73e-18
Cw41 VSS n1 3.55e-18
Cw42 VSS n2 4.91e-18
Cw43 VSS q 2.298e-17
Cw44 VSS qb 4.527e-17
Cw45 WBL WL 4.931e-17
Cw46 WBL WWL 8.911e-17
Cw47 WBL n1 2.49e-18
Cw48 WBL n2 2.17e-18
Cw49 WBL q 5.013e-17
Cw50 WBL qb 9.14e-18
Cw51 WL WWL 8.398e-17
Cw52 WL n1 3.89e-18
Cw53 WL n2 3.89e-18
Cw54 WL q 3.578e-17
Cw55 WL qb 7.363e-17
Cw56 WWL n1 2.79e-18
Cw57 WWL n2 2.79e-18
Cw58 WWL q 6.092e-17
Cw59 WWL qb 5.243e-17
Cw60 n1 q 3.07e-18
Cw61 n1 qb 1.12e-18
Cw62 n2 q 1.82e-18
Cw63 n2 qb 2.62e-18
Cw64 q qb 1.6351e-16
.ends gadsel_bit8t
