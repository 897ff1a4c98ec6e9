osc32m comparator core at mid-code

.param ibias=5u
.param maxstep=0.05n

* feed the core and, apart, the bias diode, so that idd_ua is the core's alone
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* bias both halves from diodes of the Ibias1 source's size and fingers and half the Ibias2 source's, with
* their own mismatch off so that samples vary the cells alone
xdiode1 vb1 vb1 vddb vddb sg13_lv_pmos w=16u l=4u ng=4 mm_ok=0
ibias1 vb1 0 {ibias}
xdiode2 vb2 vb2 vddb vddb sg13_lv_pmos w=2u l=2u mm_ok=0
ibias2 vb2 0 {ibias}

* enable at 100 ns
ven en 0 pwl(0 0 100n 0 110n {vdd})
vready ready 0 {vdd}

xhalf1 vdd vss vb1 vb2 rst1 ramp1 q1 c1 osc_cmc
xhalf2 vdd vss vb1 vb2 rst2 ramp2 q2 c2 osc_cmc
xlatch vdd vss c1 c2 en ready rst1 rst2 clk osc_latch
cload clk 0 20f

.tran 0.05n 1u 0 {maxstep}

.control
set num_threads=1
run

* measure 16 settled periods from the fourth rising edge
let mid = v(vdd)[0]/2
meas tran t_start when v(clk)=$&mid rise=4
meas tran t_stop when v(clk)=$&mid rise=20
meas tran t_last when v(clk)=$&mid rise=19
meas tran t_high when v(clk)=$&mid fall=19
meas tran q_core integ i(vdd) from=$&t_start to=$&t_stop

* print the figures
let freq_mhz = 16/(t_stop - t_start)*1e-6
let duty_pct = 100*(t_high - t_last)/(t_stop - t_last)
let idd_ua = -q_core/(t_stop - t_start)*1e6
echo freq_mhz = $&freq_mhz
echo duty_pct = $&duty_pct
echo idd_ua = $&idd_ua

* print the simulated span and the CPU time
let sim_us = time[length(time) - 1]*1e6
echo sim_us = $&sim_us
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
