* linear balance, crossing above code 127
.param crossing = 140.6 slope = 0.01
.include ../../bench/balance.inc
.include balance_stand_in.inc
.end
