#!/usr/bin/env bash
set -euo pipefail
curve=build/sweep/sweep.txt
[ -s "$curve" ] || { echo "no $curve: run make sweep first" >&2; exit 1; }

# MARKERS
# The curve's first line holds the extractor's fr, Q and band edges.
read -r fr q lower upper off < <(awk 'NR == 1 {
    for (i = 1; i <= NF; i++) {
        if ($i == "fr") fr = $(i + 1)
        if ($i == "Q") q = $(i + 1)
        if ($i == "at") { lower = $(i + 1); upper = $(i + 3) }
        if ($i == "off") off = $(i + 1)
    }
    gsub(/,/, "", q)
    print fr, q, lower, upper, off
}' "$curve")
[ -n "$off" ] || { echo "$curve has no fr, Q and band line" >&2; exit 1; }

# DRAW
gnuplot <<PLOT
set terminal pngcairo size 800,420 font ",10" noenhanced
set output "doc/plots/model_sweep.png"
set xlabel "frequency (MHz)"
set ylabel "det above drive off (mV)"
set grid
set arrow from $fr / 1e6, graph 0 to $fr / 1e6, graph 1 nohead dt 2
set arrow from $lower / 1e6, graph 0 to $lower / 1e6, graph 1 nohead dt 3 lc rgb "gray40"
set arrow from $upper / 1e6, graph 0 to $upper / 1e6, graph 1 nohead dt 3 lc rgb "gray40"
set label sprintf("fr %.4f MHz, Q %.1f", $fr / 1e6, $q) at graph 0.03, graph 0.92
plot "$curve" using (\$1 / 1e6):((\$2 - $off) * 1e3) with linespoints pt 7 ps 0.5 lw 1 title "model, calibrated code"
PLOT
echo "wrote doc/plots/model_sweep.png"
