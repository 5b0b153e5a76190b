#!/bin/sh
echo "OpenROAD 26Q2"
echo "[INFO DRT-0165] Start pin access."
echo "pins: placement u_0_R0_0 row 0 orient R0 phase 0 access found"
