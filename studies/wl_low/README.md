# WL-low time by hand

wl_low.sh times how long a stored 0 survives with WL low in a transient of
one extracted leaf, beside a hand estimate from the capacitance on Q (AC)
and the current into Q (operating points). It checks the figures of the
WL-low bench in doc/wl_low.rst, Section 5, and gave the figures of finding
C1 in doc/design_review.rst and of doc/cell_study.rst, Section 5.
studies/cell_study/cell_study.sh runs it on each candidate.

## Figures

From the project root, after
`signoff extract signoff/gadsel.toml gadsel_bit8t`, at 0.7 V and 1.8 V:

    studies/wl_low/wl_low.sh build/extracted/gadsel_bit8t.spice fs 85 0.7
    studies/wl_low/wl_low.sh build/extracted/gadsel_bit8t.spice fs 85 1.8
