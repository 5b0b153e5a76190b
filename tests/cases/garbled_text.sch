ovr_srdff_1 wn_clk=0.74 wp_clk=1.12
