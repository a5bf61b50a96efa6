* start-up measurement, a bias that never starts
vsupply vdd 0 pwl(0 0 10u 1.8)
vmeas bias 0 0
isink vdd bias 2.8p
.include ../../bench/startup_time.inc
.end
