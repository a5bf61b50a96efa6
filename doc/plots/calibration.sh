#!/usr/bin/env bash
set -euo pipefail
corner=${1:-tt}
run=$(ls -d build/cal/"$corner"/spec/cal/*/ | head -n 1)
[ -f "$run/calibration.sp" ] || { echo "no calibration deck under build/cal/$corner: run make cal first" >&2; exit 1; }
work=$(mktemp -d)

# RERUN WITH WAVEFORMS
sed -e '/^\.save /d' -e '/^\.meas /d' -e 's/^\.end$//' "$run/calibration.sp" > "$work/plot.sp"
cat >> "$work/plot.sp" <<'DECK'
.control
run
let code = (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4) + 32 * v(b5) + 64 * v(b6)) / v(vdd)
wrdata plot.txt v(xdut.tia_out) code v(vref)
.endc
.end
DECK
# ngspice takes signoff's start-up file from the make cal run (one thread, hsa behaviour).
init=build/cal/"$corner"/spice
[ -f "$init/.spiceinit" ] || { echo "no $init/.spiceinit: run make cal first" >&2; exit 1; }
init=$(cd "$init" && pwd)
(cd "$run" && SPICE_USERINIT_DIR="$init" ngspice -b "$work/plot.sp" > "$work/plot.log" 2>&1 && mv plot.txt "$work/")

# DRAW
gnuplot <<PLOT
set terminal pngcairo size 800,480 font ",10" noenhanced
set output "doc/plots/calibration.png"
set multiplot layout 2,1
set xlabel "time (us)"
set ylabel "TIA output (V)"
set grid
plot "$work/plot.txt" using (\$1*1e6):2 with lines lw 1 title "tia_out", "" using (\$1*1e6):6 with lines lw 1 title "vref"
set ylabel "array code"
set yrange [0:128]
plot "$work/plot.txt" using (\$1*1e6):4 with steps lw 2 title "code"
unset multiplot
PLOT
rm -rf "$work"
echo "wrote doc/plots/calibration.png"
