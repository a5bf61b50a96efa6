* linear balance, crossing at code 84.9, floored to 84
.param crossing = 84.9 slope = 0.01
.include ../../bench/balance.inc
.include balance_stand_in.inc
.end
