* Behavioural osc_trim for the mirror testbench: the MSB leg 5 nA short, so the step from 15 to 16 is 0.9 LSB
.subckt osc_trim VDD VSS EN VP T0 T1 T2 T3 T4 VB1 VB2
bcode code 0 v=(v(t0)>0.6)+2*(v(t1)>0.6)+4*(v(t2)>0.6)+8*(v(t3)>0.6)+16*(v(t4)>0.6)
b1 VDD VB1 v=0.2 + (4.2e-6 + 50e-9*v(code) - 5e-9*(v(code) > 15.5))/4e-5
b2 VDD VB2 v=0.2 + 4.5e-6/1e-5
rs1 S1 VSS 1k
rng NG VSS 1k
.ends
