# Precharge sizing

pch_study.sh sizes the RBL precharge gadsel_pch on a column of 16 extracted
leaves: the restore of RBL after PCHB falls, the precharge against one read,
and its load and leakage on RBL. With `candidates` it builds and extracts
each candidate width into build/study/pch, with `corners` it runs the size
of lib/sizes.tcl at the five corners, with checks at a tenth of the step
and by hand, and with `all` it does both. The figures are in doc/pch.rst,
Sections 3 and 5 to 8.

## Figures

From the project root, after `make views` and
`signoff extract signoff/gadsel.toml gadsel_bit8t gadsel_pch`
(doc/pch.rst, Section 4):

    taskset -c 4,5 studies/pch/pch_study.sh all
    taskset -c 4,5 studies/pch/pch_study.sh corners 2

The first takes about 9 minutes on two cores, the second about 4.
