osc_ref start-up, current and enable

.param tstop=10u

* feed the reference and a load leg like the trim's input
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 0 1u 0 1.01u {vdd} 6u {vdd} 6.01u 0 8u 0 8.01u {vdd})

xdut vdd vss en vp ready osc_ref
xload il vp vdd vdd sg13_lv_pmos w=2u l=2u
vload il ilx 0
xsink ilx ilx vss vss sg13_lv_nmos w=4u l=1u

.tran 1n {tstop} 0 2n

.control
set num_threads=1
run

* settled current and nodes
meas tran iload_a find i(vload) at=5u
meas tran supply_a avg i(vdd) from=4u to=5.9u
meas tran gate_v find v(xdut.g) at=5u
meas tran x_v find v(xdut.x) at=5u
meas tran off_a avg i(vdd) from=7u to=7.9u

* start-up and the READY handoff
meas tran t_current when i(vload)=0.8*iload_a rise=1
meas tran t_ready when v(ready)={vdd/2} rise=1
meas tran ready_early max v(ready) from=0.99u to=1.01u
meas tran t_restart when v(ready)={vdd/2} rise=2
meas tran ready_off max v(ready) from=6.2u to=7.99u

* print the figures
let iload_ua = iload_a*1e6
let supply_ua = -supply_a*1e6 - iload_ua
let standby_na = -off_a*1e9
let start_ns = (t_current - 1u)*1e9
let ready_ns = (t_ready - 1u)*1e9
let ready_lag_ns = (t_ready - t_current)*1e9
let restart_ns = (t_restart - 8u)*1e9
echo iload_ua = $&iload_ua
echo ref_supply_ua = $&supply_ua
echo gate_v = $&gate_v
echo x_v = $&x_v
echo standby_na = $&standby_na
echo start_ns = $&start_ns
echo ready_ns = $&ready_ns
echo ready_lag_ns = $&ready_lag_ns
echo ready_glitch_v = $&ready_early
echo ready_while_off_v = $&ready_off
echo restart_ns = $&restart_ns
.endc
.end
