* start-up measurement, 20 uA reached 4.8 us after the supply's 90%
vsupply vdd 0 pwl(0 0 10u 1.8)
vmeas bias 0 0
isink vdd bias pwl(0 0 12u 0 14u 20u)
.include ../../bench/startup_time.inc
.end
