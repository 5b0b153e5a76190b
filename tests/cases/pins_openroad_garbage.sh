#!/bin/sh
echo "OpenROAD 26Q2"
echo "pins: placement u_0_R0_0 row 0 orient R0 phase 0 access maybe"
echo "pins: summary $PINS_CELL $PINS_PIN without 0 unpatterned 0 placed 224 unique 112 reported 0"
