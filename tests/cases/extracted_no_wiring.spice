* small_cell, extracted by Magic
.subckt small_cell VDD VSS RAMP Q
X0 RAMP VSS cap_cmim l=10u w=10u
.ends small_cell
