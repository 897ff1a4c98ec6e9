* Behavioural osc_trim for the trim step testbench: Ibias1 settles with a 20 ns time constant
* and creeps by 0.15 % a microsecond throughout,
* so that Ibias1 moves by 0.075 % over the last 0.5 us of a hold
.subckt osc_trim VDD VSS EN VP T0 T1 T2 T3 T4 VB1 VB2
bcode code 0 v=(v(t0)>0.6)+2*(v(t1)>0.6)+4*(v(t2)>0.6)+8*(v(t3)>0.6)+16*(v(t4)>0.6)
btarget target 0 v=(4.2e-6 + 50e-9*v(code))*(1 + 1.5e3*time)*(v(en)>0.6)
rlag target lag {20e-9/1e-12}
clag lag 0 1p
b1 VDD VB1 v=(0.2 + v(lag)/4e-5)*(v(en)>0.6)
b2 VDD VB2 v=(0.2 + 4.5e-6/1e-5)*(v(en)>0.6)
bsupply VDD VSS i=4*v(lag)
.ends
