# Cell study

Sizing of the leaf gadsel_bit8t: the candidate sizes, their hold, leak and
WL-low figures, their writes and reads on the schematic, and the hold rows
at the corner crossings that the table leaves out. The figures are in
doc/cell_study.rst. Every command runs from the project root after
`make views`.

| File | What |
|------|------|
| candidates/ | the candidates, each a copy of lib/sizes.tcl with other sizes |
| cell_study.sh | builds one candidate into build/study/NAME, checks DRC and LVS, runs the hold and leak rows and studies/wl_low/wl_low.sh |
| study_summary.tcl | the worst figure of each row of one candidate, which cell_study.sh prints last |
| study_access.sh | access_check.sh at every corner and supply on a candidate's schematic |
| access_check.sh, access_figures.tcl | the shortest write pulse of each bit and the read swing of one corner |
| crossings.sh | the hold bench at fs and ff, -40 C and at sf and ss, 85 C |

## Figures

Section 3, one candidate a run (about 211 hold runs each):

    studies/cell_study/cell_study.sh NAME studies/cell_study/candidates/NAME.tcl layout 4

Section 4, on the schematic built by the run above, the chosen leaf at every
corner and the other candidates at their worst:

    studies/cell_study/study_access.sh H
    studies/cell_study/study_access.sh NAME 1 "ss_0.7 sf_0.7 ss_1.8"

Section 5, on the leaf that `make` extracts:

    studies/cell_study/crossings.sh

tests/study.test holds the readers of study_summary.tcl and access_figures.tcl
and the argument checks of the shell scripts, because the tables of the
document rest on them.
