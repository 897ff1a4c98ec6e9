* Behavioural osc_ref for the ref testbench, written for the tests: VP sits 0.4 V under a 10 ns lagged
* copy of VDD while EN is high, so the stub load PMOS carries 2 uA and a supply step kicks it, and
* READY rises a fixed delay after EN, set by the parameter delay through an RC timer that EN low
* empties within nanoseconds.
.subckt osc_ref VDD VSS EN VP READY delay=1u
bon on VSS v=v(en, VSS) > 0.6 ? 1 : 0
bcharge VSS tmr i=v(on) > 0.5 ? (1 - v(tmr))*1e-12/({delay}/0.693147) : -v(tmr)/1e3
ctmr tmr VSS 1p
bready READY VSS v=(v(tmr) > 0.5 ? 1 : 0)*v(on)*v(VDD, VSS)
rlag VDD lag 10k
clag lag VSS 1p
bvp VP VSS v=v(lag, VSS) - 0.4*v(on)
vg g VSS 0.35
vx x VSS 0.01
.ends
