#!/bin/sh
echo "OpenROAD 26Q2"
echo "[INFO DRT-0165] Start pin access."
kill -s SEGV $$
