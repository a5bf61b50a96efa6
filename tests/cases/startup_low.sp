* start-up measurement, a bias that ends just over 5 uA
vsupply vdd 0 pwl(0 0 10u 1.8)
vmeas bias 0 0
isink vdd bias pwl(0 0 12u 0 14u 6u)
.include ../../bench/startup_time.inc
.end
