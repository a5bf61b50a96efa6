# Comparison operator in the smoke deck's control section

## What failed

The first run of bench/cosim_check.sp printed no code and reported "ambiguous output redirect". The final code was computed in the `.control` section with `let` and comparisons written as `>`.

## Cause

In an ngspice control section `>` is taken as output redirection, even inside a `let` expression, so the line was cut at the first comparison.

## Fix

The comparisons are written with `gt`. We also note that `rusage totcputime` printed nothing in batch mode here, so the deck's CPU time is taken from `/usr/bin/time` around the ngspice run.
