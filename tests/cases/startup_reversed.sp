* start-up measurement, the current through vmeas reversed
vsupply vdd 0 pwl(0 0 10u 1.8)
vmeas bias 0 0
isink vdd bias pwl(0 0 12u 0 14u -20u)
.include ../../bench/startup_time.inc
.end
