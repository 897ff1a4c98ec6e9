osc_latch toggle delays and charge

* The input edge is the 10 % to 90 % rise of osc_cmc's OUT under the latch load, from the
* half testbench at tt. The sources ramp linearly over edge/0.8 to give that 10-90 time.
.param edge=0.58n
.param width=5n
.param t_c1=20n
.param t_c2=40n
.param maxstep=0.008n
.param tstop=60n

* feed the latch
vdd vdd 0 {vdd}
vss vss 0 0

* enable at 5 ns, which leaves half 1 released (RST1 low, RST2 high)
ven en 0 pwl(0 0 5n 0 {5n + edge/0.8} {vdd})
vready ready 0 {vdd}

* drive C1, then C2, each as the pulse of OUT in the core
vc1 c1 0 pwl(0 0 {t_c1} 0 {t_c1 + edge/0.8} {vdd} {t_c1 + width} {vdd} {t_c1 + width + edge/0.8} 0)
vc2 c2 0 pwl(0 0 {t_c2} 0 {t_c2 + edge/0.8} {vdd} {t_c2 + width} {vdd} {t_c2 + width + edge/0.8} 0)

xdut vdd vss c1 c2 en ready rst1 rst2 clk osc_latch

* load each reset line with the gate of one reset switch, and CLK with 20 fF
xload1 vss rst1 vss vss sg13_lv_nmos w=1u l=0.13u mm_ok=0
xload2 vss rst2 vss vss sg13_lv_nmos w=1u l=0.13u mm_ok=0
cclk clk 0 20f

* A maximum step of exactly 0.01 ns stops ngspice-45 at a source breakpoint ("timestep
* too small"), so keep to steps such as 0.008 ns and 0.004 ns.
.tran 0.05n {tstop} 0 {maxstep}

.control
set num_threads=1
run

* C1 toggle, which resets half 1 and releases half 2
let mid = v(vdd)[0]/2
meas tran t_in1 when v(c1)=$&mid rise=1
meas tran t_release1 when v(rst2)=$&mid fall=1 td=$&t_in1
meas tran t_reset1 when v(rst1)=$&mid rise=1 td=$&t_in1
meas tran t_clk1 when v(clk)=$&mid fall=1 td=$&t_in1

* C2 toggle, which resets half 2 and releases half 1
meas tran t_in2 when v(c2)=$&mid rise=1
meas tran t_release2 when v(rst1)=$&mid fall=1 td=$&t_in2
meas tran t_reset2 when v(rst2)=$&mid rise=1 td=$&t_in2
meas tran t_clk2 when v(clk)=$&mid rise=1 td=$&t_in2

* Take the leakage of each state from the 4 ns before the next input edge, so that the
* charge of each toggle counts the rising and the falling input alike.
let quiet0_from = t_in1 - 5e-9
let quiet0_to = t_in1 - 1e-9
let quiet1_from = t_in2 - 5e-9
let quiet1_to = t_in2 - 1e-9
let quiet2_from = time[length(time) - 1] - 5e-9
let quiet2_to = time[length(time) - 1] - 1e-9
meas tran i_quiet0 avg i(vdd) from=$&quiet0_from to=$&quiet0_to
meas tran i_quiet1 avg i(vdd) from=$&quiet1_from to=$&quiet1_to
meas tran i_quiet2 avg i(vdd) from=$&quiet2_from to=$&quiet2_to
meas tran q_window1 integ i(vdd) from=$&quiet0_to to=$&quiet1_from
meas tran q_window2 integ i(vdd) from=$&quiet1_to to=$&quiet2_from

* print the figures
let supply_v = v(vdd)[0]
let t_release_c1_ns = (t_release1 - t_in1)*1e9
let t_reset_c1_ns = (t_reset1 - t_in1)*1e9
let t_clk_c1_ns = (t_clk1 - t_in1)*1e9
let t_release_c2_ns = (t_release2 - t_in2)*1e9
let t_reset_c2_ns = (t_reset2 - t_in2)*1e9
let t_clk_c2_ns = (t_clk2 - t_in2)*1e9
let leak1 = i_quiet0*(t_in1 - quiet0_to) + i_quiet1*(quiet1_from - t_in1)
let leak2 = i_quiet1*(t_in2 - quiet1_to) + i_quiet2*(quiet2_from - t_in2)
let q_toggle_c1_fc = -(q_window1 - leak1)*1e15
let q_toggle_c2_fc = -(q_window2 - leak2)*1e15
let leak_before_c1_na = -i_quiet0*1e9
let leak_before_c2_na = -i_quiet1*1e9
echo supply_v = $&supply_v
echo t_release_c1_ns = $&t_release_c1_ns
echo t_reset_c1_ns = $&t_reset_c1_ns
echo t_clk_c1_ns = $&t_clk_c1_ns
echo t_release_c2_ns = $&t_release_c2_ns
echo t_reset_c2_ns = $&t_reset_c2_ns
echo t_clk_c2_ns = $&t_clk_c2_ns
echo q_toggle_c1_fc = $&q_toggle_c1_fc
echo q_toggle_c2_fc = $&q_toggle_c2_fc
echo leak_before_c1_na = $&leak_before_c1_na
echo leak_before_c2_na = $&leak_before_c2_na
.endc
.end
