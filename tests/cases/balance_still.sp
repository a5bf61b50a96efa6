* linear balance, an array that does not move the comparator input
.param crossing = 43.3 slope = 0
.include ../../bench/balance.inc
.include balance_stand_in.inc
.end
