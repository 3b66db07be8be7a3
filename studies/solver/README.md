# Solver checks

Each bench's figures again with abstol and gmin ten times tighter, beside
the figures at the bench's settings. Both scripts run the benches through
`signoff sim` at every corner without mismatch, then once more in a folder
of their own.

| File | What |
|------|------|
| solver_check.sh | the hold, leak and write benches, run again with -tighten on the same header and netlist |
| deck_solver.sh | the read, WL-low, truth and WE decks, copied with a ten times shorter largest step and itl1 at 1000, judged by the same post script |

## Figures

From the project root after `make views`:

    studies/solver/solver_check.sh
    studies/solver/deck_solver.sh

solver_check.sh gave doc/hold.rst, Section 3, doc/cell_study.rst, Section 5,
doc/write.rst, Section 6, and the row plan:solver:drv_ss of signoff/pending.
deck_solver.sh gave doc/read.rst, Section 7, doc/wl_low.rst, Section 5,
doc/truth.rst, Section 8, and finding D4 of doc/design_review.rst.
