#!/bin/sh
# every placement but u_15_R180_6, each with an access point
for row in 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15; do
    if [ $((row % 2)) -eq 0 ]; then orients="R0 MY"; else orients="MX R180"; fi
    for orient in $orients; do
        for phase in 0 1 2 3 4 5 6; do
            [ "$row $orient $phase" = "15 R180 6" ] && continue
            echo "pins: placement u_${row}_${orient}_$phase row $row orient $orient phase $phase access found"
        done
    done
done
echo "pins: summary $PINS_CELL $PINS_PIN without 0 unpatterned 0 placed 223 unique 112 reported 0"
