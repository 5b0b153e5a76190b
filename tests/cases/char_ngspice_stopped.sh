#!/bin/sh
cat <<'LOG'
1 : condition met: stop  after 400000
doAnalyses: pause requested

tran simulation interrupted

Note: No compatibility mode selected!


Circuit: * clock_0, ovr_srdff_1 at typ_1p20v_25c

  Measurements for Transient Analysis

i0_clk_rise_q_delay =  2.051688e-10 targ=  1.417169e-09 trig=  1.212000e-09

ngspice-45 done
LOG
