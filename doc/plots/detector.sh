#!/usr/bin/env bash
set -euo pipefail
log=build/datasheet/detector/spec/detector_sweep/tt/command.log
[ -s "$log" ] || { echo "no detector sweep ($log): run make datasheet first" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# FIGURES OF THE DETECTOR_SWEEP BENCH (SENSE AT FIVE POINTS)
awk '$2 == "=" && match($1, /^det_[0-9]+k_v$/) {rm = substr($1, 5) + 0; print rm, $3}' "$log" | sort -n > "$work/det.txt"
code=$(awk '$1 == "code" && $2 == "=" {print $3}' "$log")
points=$(wc -l < "$work/det.txt")
[ "$points" -eq 5 ] || { echo "$log holds $points detector points, not 5" >&2; exit 1; }
[ -n "$code" ] || { echo "$log holds no calibrated code" >&2; exit 1; }

# DRAW
gnuplot <<PLOT
set terminal pngcairo size 800,480 font ",10" noenhanced
set output "doc/plots/detector.png"
set xlabel "Rm (kOhm)"
set ylabel "det (V)"
set xrange [36.5:41.5]
set format y "%.3f"
set grid
set key off
set title "Detector output at 9.88 MHz, tt, C0 of 4.15 pF, code $code"
plot "$work/det.txt" using 1:2 with linespoints lw 2 pt 7
PLOT
echo "wrote doc/plots/detector.png"
