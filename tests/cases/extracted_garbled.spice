* small_cell, extracted by Magic
.subckt small_cell VDD VSS RAMP Q
Cw0 Q RAMP 2.0e-15
Cw1 RAMP VSS two_femto
.ends small_cell
