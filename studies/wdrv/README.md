# Write driver sizing

The sizing study of gadsel_wdrv, writes through the driver into a column of
16 extracted leaves at every corner and both supplies, and a hand estimate
of its WBL fall. The figures are in doc/wdrv.rst, Section 5.

| File | What |
|------|------|
| wdrv_study.sh | makes and extracts the leaf and driver (or builds them at the sizes of SIZES into build/study/wdrv-NAME), then runs 20 transients, two at a time |
| wdrv_hand.sh | C V / I of the WBL fall against a transient, at one corner |

## Figures

From the project root, Sections 5.3 and 5.4, and 5.5 with a copy of
lib/sizes.tcl holding the starting sizes:

    taskset -c 2,3 studies/wdrv/wdrv_study.sh
    taskset -c 2,3 studies/wdrv/wdrv_study.sh SIZES

Section 5.7, after `signoff extract signoff/gadsel.toml gadsel_bit8t gadsel_wdrv`:

    taskset -c 2,3 studies/wdrv/wdrv_hand.sh tt 27

KEEP=1 keeps the decks and logs of either script in their temporary folder.
