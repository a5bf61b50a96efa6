* start-up measurement, a current that dips after its first rise
vsupply vdd 0 pwl(0 0 10u 1.8)
vmeas bias 0 0
isink vdd bias pwl(0 0 1u 0 3u 20u 18u 20u 20u 5u 22u 20u)
.include ../../bench/startup_time.inc
.end
