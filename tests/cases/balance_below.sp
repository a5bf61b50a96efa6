* linear balance, crossing below code 0
.param crossing = -5.2 slope = 0.01
.include ../../bench/balance.inc
.include balance_stand_in.inc
.end
