osc_cmc half at mid-code, loaded by osc_latch

.param ibias1=5u
.param ibias2=10u
.param trip_v=0.41183
.param edge=0.58n
.param t_step=40n
.param maxstep=0.025n
.param tstop=100n

* feed the half, the latch and the bias diodes apart, so that idd_ua is the half's alone
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0

* bias the sources, with the diodes' own mismatch off so that samples vary the cells alone
xdiode1 vb1 vb1 vddb vddb sg13_lv_pmos w=16u l=4u ng=4 mm_ok=0
ib1 vb1 0 {ibias1}
xdiode2 vb2 vb2 vddb vddb sg13_lv_pmos w=4u l=2u mm_ok=0
ib2 vb2 0 {ibias2}

* Let the latch own RST, as in the core. EN releases the first ramp, whose trip resets the
* half, and the step on C2 releases the second one, which is the ramp that is measured.
ven en 0 pwl(0 0 5n 0 {5n + edge/0.8} {vdd})
vready ready 0 {vdd}
vc2 c2 0 pwl(0 0 {t_step} 0 {t_step + edge/0.8} {vdd} {t_step + 5n} {vdd} {t_step + 5n + edge/0.8} 0)

* carry the static trip voltage into the control block
vtrip trip 0 {trip_v}

xdut vdd vss vb1 vb2 rst ramp q out osc_cmc
xlatch vddl vss out c2 en ready rst rst2 clk osc_latch
xload2 vss rst2 vss vss sg13_lv_nmos w=1u l=0.13u mm_ok=0
cclk clk 0 20f

* A maximum step of exactly 0.01 ns stops ngspice-45 at a source breakpoint ("timestep
* too small"), so keep to steps such as 0.025 ns and 0.0125 ns.
.tran 0.1n {tstop} 0 {maxstep}

.control
set num_threads=1
run

* find the measured release
let mid = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let level = v(trip)[0]
let before = level - 0.1
meas tran t_c2 when v(c2)=$&mid rise=1
meas tran t_release when v(rst)=$&mid fall=1 td=$&t_c2

* hold current, which is Ibias1 through the reset switch
let hold_from = t_c2 - 10e-9
let hold_to = t_c2 - 1e-9
meas tran i_hold avg i(vdd) from=$&hold_from to=$&hold_to

* ramp slope and trip
meas tran t_ramp_low when v(ramp)=0.1 rise=1 td=$&t_release
meas tran t_ramp_high when v(ramp)=0.3 rise=1 td=$&t_release
meas tran t_trip when v(ramp)=$&level rise=1 td=$&t_release
meas tran t_out when v(out)=$&mid rise=1 td=$&t_release
meas tran ramp_at_out_v find v(ramp) at=$&t_out

* Read the resting level of Q 0.1 V of ramp below the static trip, where NM0 still
* carries only a small part of Ibias2.
meas tran q_rest_v find v(q) when v(ramp)=$&before rise=1 td=$&t_release
meas tran q_at_trip_v find v(q) at=$&t_trip

* OUT edge
meas tran t_out_low when v(out)=$&low rise=1 td=$&t_release
meas tran t_out_high when v(out)=$&high rise=1 td=$&t_release

* Average the supply over the ramp and an equal hold, as at 50 % duty in the core.
meas tran t_reset when v(rst)=$&mid rise=1 td=$&t_release
let t_active = t_reset - t_release
let t_cycle_end = t_release + 2*t_active
meas tran q_cycle integ i(vdd) from=$&t_release to=$&t_cycle_end

* latch delays behind the real OUT edge
meas tran t_other_release when v(rst2)=$&mid fall=1 td=$&t_out

* print the figures
let supply_v = v(vdd)[0]
let slope_v_per_ns = 0.2/(t_ramp_high - t_ramp_low)*1e-9
let t_out_ns = (t_out - t_release)*1e9
let t_trip_ns = (t_trip - t_release)*1e9
let t_cmp_ns = (t_out - t_trip)*1e9
let out_rise_ns = (t_out_high - t_out_low)*1e9
let t_active_ns = t_active*1e9
let idd_ua = -q_cycle/(2*t_active)*1e6
let hold_ua = -i_hold*1e6
let latch_release_ns = (t_other_release - t_out)*1e9
let latch_reset_ns = (t_reset - t_out)*1e9
echo supply_v = $&supply_v
echo trip_v = $&level
echo slope_v_per_ns = $&slope_v_per_ns
echo t_out_ns = $&t_out_ns
echo t_trip_ns = $&t_trip_ns
echo t_cmp_ns = $&t_cmp_ns
echo out_rise_ns = $&out_rise_ns
echo t_active_ns = $&t_active_ns
echo idd_ua = $&idd_ua
echo hold_ua = $&hold_ua
echo latch_release_ns = $&latch_release_ns
echo latch_reset_ns = $&latch_reset_ns
.endc
.end
