# textbook constants with kp_n of zero
set kp_n     0.0
set kp_p     50e-6  ;# A/V2
set vt_n     0.7    ;# V
set vt_p     0.7    ;# V, magnitude
set lambda_n 0.04   ;# 1/V
set lambda_p 0.05   ;# 1/V
