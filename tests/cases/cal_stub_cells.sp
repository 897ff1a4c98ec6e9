* Behavioural cells for the cal testbench, written for the tests. osc_trim puts the code on VB1 as a
* voltage, each comparator half passes it to its OUT, and osc_latch runs an XSPICE d_osc on C1 whose
* frequency is 32 MHz at code centre and rises 1.2 % a code. From drift_from on, VB1 also climbs by
* drift codes a microsecond, so that the frequency creeps after the calibration. CLK stays low until
* start.
.param centre=11 drift=0 drift_from=1 start=0

.subckt osc_ref VDD VSS EN VP READY
bready READY VSS v=v(EN, VSS)
rvp VP VSS 1k
.ends

.subckt osc_trim VDD VSS EN VP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VB1 VB2
bcode VB1 VSS v=(v(TRIM0, VSS) + 2*v(TRIM1, VSS) + 4*v(TRIM2, VSS) + 8*v(TRIM3, VSS)
+ + 16*v(TRIM4, VSS))/v(VDD, VSS) + drift*1e6*max(0, time - drift_from)
rvb2 VB2 VSS 1k
.ends

.subckt osc_cmc VDD VSS VB1 VB2 RST RAMP Q OUT
eout OUT VSS VB1 VSS 1
rramp RAMP VSS 1k
rq Q VSS 1k
.ends

.subckt osc_latch VDD VSS C1 C2 EN READY RST1 RST2 CLK
aosc C1 dclk vco
.model vco d_osc(cntl_array=[-1 32] freq_array=[{32e6*(1 - 0.012*(1 + centre))} {32e6*(1 + 0.012*(32 - centre))}]
+ duty_cycle=0.5 init_phase=0)
aclk [dclk] [raw] level
.model level dac_bridge(out_low=0 out_high=1.2 t_rise=0.2n t_fall=0.2n)
bclk CLK VSS v=time > start ? v(raw, VSS) : 0
rrst1 RST1 VSS 1k
rrst2 RST2 VSS 1k
.ends
