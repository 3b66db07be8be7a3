# ----------------------------------------------------------------------------
# rules.tcl  Kit rule values used by the layout generators
# ----------------------------------------------------------------------------
# Values in um, from the sky130A Magic tech file (drc section) and the kit's
# periphery rules, named by the rule they come from. Magic draws contacts and
# vias as the enclosing square of its own contact types, so those two widths
# are the tech file's and not the mask layer's.

namespace eval gadsel::rule {
    variable value

    array set value {
        grid                0.005

        diff.gate_width     0.42
        diff.width          0.15
        diff.space          0.27
        diff.gate_overhang  0.25
        ndiff.nwell_space   0.34
        nwell.pdiff_encl    0.18
        nwell.ntap_encl     0.18
        nwell.ptap_space    0.13
        nwell.width         0.84
        tap.min_area        0.07011

        poly.width          0.15
        poly.space          0.21
        poly.diff_space     0.075
        poly.endcap         0.13

        licon.size          0.17
        licon.space         0.17
        licon.diff_encl     0.04
        licon.diff_encl_dir 0.06
        licon.tap_encl_dir  0.12
        licon.gate_space    0.055
        licon.poly_encl     0.05
        licon.poly_encl_dir 0.08
        licon.pc_ndiff      0.19
        licon.pc_pdiff      0.235

        li.width            0.17
        li.space            0.17
        li.encl_dir         0.08
        li.min_area         0.0561

        mcon.size           0.17
        mcon.space          0.19
        m1.mcon_encl        0.03
        m1.mcon_encl_dir    0.06
        m1.width            0.14
        m1.space            0.14
        m1.min_area         0.083

        via1.size           0.26
        via1.space          0.06
        via1.m1_encl_dir    0.03
        via1.m2_encl_dir    0.03
        m2.width            0.14
        m2.space            0.14
        m2.min_area         0.0676
    }

    # rule names, for messages and for readers of the values above
    variable name
    array set name {
        diff.gate_width     diff/tap.2
        diff.width          diff/tap.1
        diff.space          diff/tap.3
        diff.gate_overhang  poly.7
        ndiff.nwell_space   diff/tap.9
        nwell.pdiff_encl    diff/tap.8
        nwell.ntap_encl     diff/tap.10
        nwell.ptap_space    diff/tap.11
        nwell.width         nwell.1
        tap.min_area        nsd.10b
        poly.width          poly.1a
        poly.space          poly.2
        poly.diff_space     poly.4
        poly.endcap         poly.8
        licon.size          licon.1
        licon.space         licon.2
        licon.diff_encl     licon.5a
        licon.diff_encl_dir licon.5c
        licon.tap_encl_dir  licon.7
        licon.gate_space    licon.11
        licon.poly_encl     licon.8
        licon.poly_encl_dir licon.8a
        licon.pc_ndiff      licon.14
        licon.pc_pdiff      licon.9
        li.width            li.1
        li.space            li.3
        li.encl_dir         li.5
        li.min_area         li.6
        mcon.size           mcon.1
        mcon.space          mcon.2
        m1.mcon_encl        m1.4
        m1.mcon_encl_dir    m1.5
        m1.width            m1.1
        m1.space            m1.2
        m1.min_area         m1.6
        via1.size           via.1a
        via1.space          via.2
        via1.m1_encl_dir    via.5a
        via1.m2_encl_dir    m2.5
        m2.width            m2.1
        m2.space            m2.2
        m2.min_area         m2.6
    }
}

# ----------------------------------------------------------------------------
# Project values
# ----------------------------------------------------------------------------
# Not kit rules: the rail width shared by every row cell and the step of the
# project's own site, gadsel_site.

namespace eval gadsel::rule {
    variable value
    array set value {
        rail.width          0.24
        site.step           0.04
    }
}

proc gadsel::rule {key} {
    return $gadsel::rule::value($key)
}
