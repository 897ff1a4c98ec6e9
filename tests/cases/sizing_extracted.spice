* extracted cells with wiring capacitors, as signoff hands them to a command bench
.subckt osc_cmc VDD VSS VB1 VB2 RST RAMP Q OUT
Cw0 RAMP VSS 2.0e-15
Cw1 Q RAMP 0.5e-15
Cw2 Q__1 OUT 0.25e-15
Cw3 Q VSS 1.0e-15
.ends
.subckt osc_latch VDD VSS C1 C2 EN READY RST1 RST2 CLK
Cw0 C1 VSS 3.0e-15
Cw1 C2 VSS 1.0e-15
.ends
.subckt osc32m VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK
.ends
