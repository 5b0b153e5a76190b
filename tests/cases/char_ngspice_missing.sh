#!/bin/sh
cat <<'LOG'

Note: No compatibility mode selected!


Circuit: * clock_0, ovr_srdff_1 at typ_1p20v_25c

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Using KLU as Direct Linear Solver

No. of Data Rows : 2406

  Measurements for Transient Analysis

i0_clk_rise_q_delay =  2.051688e-10 targ=  1.417169e-09 trig=  1.212000e-09
ended               =  1.200000e+00

ngspice-45 done
LOG
