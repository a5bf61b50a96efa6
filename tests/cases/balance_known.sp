* linear balance, crossing at code 43.3 beside a quadrature part
.param crossing = 43.3 slope = 0.01
.include ../../bench/balance.inc
.include balance_stand_in.inc
.end
