* start-up measurement, no vmeas in the deck
vsupply vdd 0 pwl(0 0 10u 1.8)
isink vdd 0 pwl(0 0 12u 0 14u 20u)
.include ../../bench/startup_time.inc
.end
