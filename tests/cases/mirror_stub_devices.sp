* Behavioural devices for the mirror testbench: 10 uA a volt of overdrive past 0.2 V at W/L = 1
.subckt sg13_lv_pmos d g s b w=2u l=2u
bdrain s d i=max(v(s) - v(g) - 0.2, 0)*1e-5*w/l
.ends
.subckt sg13_lv_nmos d g s b w=2u l=2u
bdrain d s i=max(v(g) - v(s) - 0.2, 0)*1e-5*w/l
rleak d s 1e9
.ends
.subckt osc_ref VDD VSS EN VP READY
vvp VDD VP 0.5
vready READY VSS 1.2
.ends
