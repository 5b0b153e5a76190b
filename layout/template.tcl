# Physical template of every ovrgen row cell, in um from the lower left corner
# of the unflipped cell. The reasons behind each value are in doc/design.rst.

namespace eval ::ovrgen::template {
    # ROW
    variable height 3.78
    variable site 0.48

    # RAILS AND TIES
    variable vss_rail {-0.22 0.22}
    variable vdd_rail {3.56 4.00}
    variable sub_tie {-0.15 0.15}
    variable well_tie {3.63 3.93}

    # VDDV NWELL
    variable nwell_band {1.75 4.17}
    variable nwell_overhang 0.24        ;# beyond the left and right cell edges
    variable nwell_strip {3.39 4.17}    ;# over island columns, holds the rail's well tie

    # VDDR ISLAND
    variable island {0.39 1.59}
    variable island_edge_clearance 2.10
    variable island_nwell_clearance 1.80
    variable island_pmos {0.70 1.28}
    variable island_nmos {1.90 3.08}

    # VDDR TRACK AND PINS
    variable vddr_track {0.79 1.19}
    variable pin_reach 1.61
}
