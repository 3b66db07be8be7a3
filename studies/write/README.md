# Write pulses and write checks

The pulse study of the write bench, the device sweep behind the m4_shrunk
fault and the hand estimate of the write energy. The figures are in
doc/write.rst. Every command runs from the project root after `make views`.

| File | What |
|------|------|
| write_study.toml | signoff benches write_shortest and write_pulse, which run benches/write.tcl with -shortest or -pulse |
| device_sweep.sh | builds the leaf with one device at another W/L into build/study/DEVICE_W_L and runs the write bench at 0.7 V |
| energy_hand.tcl | C V2 of WBL, Q and QB from an extracted leaf, against energy_fj of the write bench |

## Figures

Section 2, the shortest pulses at each corner C, and the write-0 margin at
a pulse P:

    signoff sim studies/write/write_study.toml write_shortest --corner C --samples 40 --at vdd=0.7,1.8
    signoff sim studies/write/write_study.toml write_pulse -D pulse=P --at vdd=0.7

Section 4, on the extracted leaf of a signoff run:

    tclsh studies/write/energy_hand.tcl build/signoff/gadsel/netlists/gadsel_bit8t.spice 0.7

Section 5, M4 at 0.42 um and a length L:

    studies/write/device_sweep.sh M4 0.42 L

tests/study.test holds the capacitance sums of energy_hand.tcl, because
Section 4 compares them with a figure of the write bench.
