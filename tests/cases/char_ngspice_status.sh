#!/bin/sh
cat <<'LOG'

Note: No compatibility mode selected!

Error: unknown subckt: x0 clk_0 d_0 si_0 a_0 b_0 restore_0 q_0 so_0 vdd_0 vddr_0 vss_0 ovr_srdff_9
    Simulation interrupted due to error!

LOG
exit 1
