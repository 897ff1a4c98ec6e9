* small_cell, extracted by Magic with wire resistance
.subckt small_cell VDD VSS RAMP Q
X0 RAMP__label1xt0 VSS cap_cmim l=10u w=10u
Rw0 Q Q__label2xt0 12.5
Rw1 Q__label2xt0 Q__label2xn1 30.0
Rw2 RAMP RAMP__label1xt0 20.0
Cw0 Q__label2xt0 RAMP__label1xt0 1.5e-15
Cw1 Q__label2xn1 RAMP 0.5e-15
Cw2 RAMP__label1xt0 VSS 1.5e-15
Cw3 Q__label2xn1 VSS__label3xt0 0.25e-15
Cw4 Q__label2xt0 Q__label2xn1 4.0e-15
.ends small_cell
