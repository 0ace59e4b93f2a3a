#!/bin/sh
if [ "$1" = "--version" ]; then
    echo "** stub"
    exit 0
fi
grep -i '^\.tran' "$2" >> attempts.log
if grep -qE ' (5|2)p' "$2" || [ -e always ]; then
    echo "doAnalyses: TRAN:  Timestep too small; time = 1e-10, timestep = 1.25e-22: trouble with node \"x1.n_m0_g\""
    exit 1
fi
echo "No. of Data Rows : 5064"
echo "  Measurements for Transient Analysis"
echo "tdel                =  1.000000e-11 targ=  2.000000e-11 trig=  1.000000e-11"
echo "Total analysis time (seconds) = 0.5"
