# ngspice behaviour

Two checks of ngspice itself with the kit's models.

| File | What |
|------|------|
| model_load.sh | the time of one ngspice run that loads the models at a corner and solves one operating point of the schematic leaf |
| mismatch_redraw.sh | the drain current of one nfet with mismatch, solved again after each way of stepping its supply |

## Figures

From the project root after `make views`. doc/budget.rst, Section 1, on a
machine with no other work, five runs at tt and three at ss and ff:

    RUNS=5 studies/ngspice/model_load.sh tt
    studies/ngspice/model_load.sh ss
    studies/ngspice/model_load.sh ff

Finding C2 of doc/design_review.rst:

    studies/ngspice/mismatch_redraw.sh

model_load.sh pins ngspice to core 0, or to the core named by CORE.
