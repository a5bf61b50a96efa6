#!/usr/bin/env bash
set -euo pipefail
corners=("$@")
[ ${#corners[@]} -gt 0 ] || corners=(tt ss ss_cold ff)

# SWEEPS FROM MAKE DATASHEET
curves=()
for corner in "${corners[@]}"; do
    data=build/datasheet/transimpedance/$corner/spec/transimpedance/$corner/transimpedance.txt
    [ -s "$data" ] || { echo "no transimpedance sweep at $corner ($data): run make datasheet first" >&2; exit 1; }
    points=$(awk 'NF == 2 && $1 + 0 > 0 {n++} END {print n + 0}' "$data")
    [ "$points" -ge 50 ] || { echo "$data holds $points points, not a sweep from 1 to 30 MHz" >&2; exit 1; }
    curves+=("\"$data\" using (\$1/1e6):2 with lines lw 2 title \"$corner\"")
done
plot=$(IFS=,; echo "${curves[*]}")

# DRAW
gnuplot <<PLOT
set terminal pngcairo size 800,480 font ",10" noenhanced
set output "doc/plots/transimpedance.png"
set logscale x
set xrange [1:30]
set xtics (1, 2, 3, 5, 10, 20, 30)
set xlabel "frequency (MHz)"
set ylabel "transimpedance (kOhm)"
set yrange [0:*]
set grid
set key top right
set arrow from 9.88, graph 0 to 9.88, graph 1 nohead dt 2
set label "9.88 MHz" at 9.88, graph 0.06 offset 0.5,0
set title "TIA with C0 of 6.0 pF and the whole array, tia bench circuit"
plot $plot
PLOT
echo "wrote doc/plots/transimpedance.png"
