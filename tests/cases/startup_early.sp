* start-up measurement, 10 uA reached 3.2 us before the supply's 90%
vsupply vdd 0 pwl(0 0 10u 1.8)
vmeas bias 0 0
isink vdd bias pwl(0 0 4u 0 6u 10u)
.include ../../bench/startup_time.inc
.end
