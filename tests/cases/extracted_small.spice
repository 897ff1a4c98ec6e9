* small_cell, extracted by Magic
.subckt small_cell VDD VSS RAMP Q
X0 RAMP VSS cap_cmim l=10u w=10u
Cw0 Q RAMP 2.0e-15
Cw1 RAMP VSS 1.5e-15
Cw2 Q untied_substrate 1.0e-15
.ends small_cell
