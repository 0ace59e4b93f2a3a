#!/bin/sh
if [ "$1" = "--version" ]; then
    echo "** stub"
    exit 0
fi
grep -i '^\.tran' "$2" >> attempts.log
if [ ! -e stalled ]; then
    touch stalled
    exec sleep 30
fi
echo "  Measurements for Transient Analysis"
echo "tdel                =  1.000000e-11 targ=  2.000000e-11 trig=  1.000000e-11"
echo "Total analysis time (seconds) = 0.5"
