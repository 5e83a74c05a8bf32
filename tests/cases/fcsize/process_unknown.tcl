# textbook constants with vt_p under an unknown name
set kp_n     110e-6 ;# A/V2
set kp_p     50e-6  ;# A/V2
set vt_n     0.7    ;# V
set vt_x     0.7    ;# V, magnitude
set lambda_n 0.04   ;# 1/V
set lambda_p 0.05   ;# 1/V
