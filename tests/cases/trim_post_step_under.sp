* Behavioural osc32m for the trim testbench: a step of 1.48 % from code 20 to 21, just inside the limit
.subckt osc32m VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK
bcode code 0 v=(v(trim0)>0.6)+2*(v(trim1)>0.6)+4*(v(trim2)>0.6)+8*(v(trim3)>0.6)+16*(v(trim4)>0.6)
bfreq 0 phase i=(40e6 + 0.4e6*v(code) + 0.3104e6*(v(code)>20.5))*(v(en)>0.6)
cphase phase 0 1
rphase phase 0 1e12
bclk clk 0 v=0.6+0.6*tanh(20*sin(6.283185307*v(phase)))
bsupply vdd vss i=1e-6*(30 + v(code))*(v(en)>0.6)
.ends
