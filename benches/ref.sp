osc_ref start-up, current, READY and enable

* READY comes up to 1.27 us after EN at the slowest crossing of the specification's ranges
* (ff, res wcs, 125 C, 1.32 V), so each event has 2 us or more after the one before. The run
* ends 1.95 us after the short drop of EN: a READY slower than that leaves its rise after the
* drop unfound, and so does a restart that the drop cut short.
.param tstop=9.5u
.param t_on=0.5u
.param t_off=4.5u
.param t_back=5.5u
.param t_blip=7.5u
.param blip=50n
.param edge=1n
.param t_step=3u
.param t_unstep=3.7u
.param vstep={vdd < 1.2 ? 0.04 : -0.04}
.csparam t_on={t_on}
.csparam t_off={t_off}
.csparam t_back={t_back}
.csparam t_blip={t_blip}
.csparam blip={blip}
.csparam t_step={t_step}
.csparam t_unstep={t_unstep}

* feed the reference and a load leg like the trim's input, with a supply step of 40 mV
* towards 1.2 V while it runs
vdd vdd 0 pwl(0 {vdd} {t_step} {vdd} {t_step + edge} {vdd + vstep} {t_unstep} {vdd + vstep}
+ {t_unstep + edge} {vdd})
vss vss 0 0
ven en 0 pwl(0 0 {t_on} 0 {t_on + edge} {vdd} {t_off} {vdd} {t_off + edge} 0 {t_back} 0
+ {t_back + edge} {vdd} {t_blip} {vdd} {t_blip + edge} 0 {t_blip + blip} 0 {t_blip + blip + edge} {vdd})

xdut vdd vss en vp ready osc_ref
xload il vp vdd vdd sg13_lv_pmos w=2u l=2u
vload il ilx 0
xsink ilx ilx vss vss sg13_lv_nmos w=4u l=1u

* Gear integration, because the trapezoidal rule rings by 2 % on the load diode between steps
.option method=gear
.tran 1n {tstop} 0 2n

.control
set num_threads=1
run
let failed = 0
let half = v(vdd)[0]/2

* settled current and nodes just before the supply step
let t_settled = t_step - 10n
let t_average = t_step - 0.3u
meas tran iload_a find i(vload) at=$&t_settled
meas tran supply_a avg i(vdd) from=$&t_average to=$&t_settled
meas tran gate_v find v(xdut.g) at=$&t_settled
meas tran x_v find v(xdut.x) at=$&t_settled
let t_quiet = t_back - 0.1u
let t_stop = t_off + 0.1u
meas tran off_a avg i(vdd) from=$&t_stop to=$&t_quiet

* last time before the step that the load current stood outside 2 % of its settled value
let band = 0.02*iload_a
let outside = (abs(i(vload) - iload_a) gt band)*(time lt t_settled)*(time gt t_on)
let t_settle = vecmax(outside*time)
if t_settle lt t_on or t_settle gt t_settled - 0.2u
  echo ref: the load current does not settle within 2 % before the supply step
  let failed = 1
end

* settling after the supply step, within 0.5 % of the current at the end of the step
let t_held = t_unstep - 10n
meas tran step_a find i(vload) at=$&t_held
let after = (abs(i(vload) - step_a) gt 0.005*step_a)*(time gt t_step)*(time lt t_held)
let t_step_settled = vecmax(after*time)
let peak = (time gt t_step)*(time lt t_held)*abs(i(vload)/step_a - 1)
let step_peak = 100*vecmax(peak)
if t_step_settled lt t_step or t_step_settled gt t_held - 0.2u
  echo ref: the load current does not settle within 0.5 % after the supply step
  let failed = 1
end

* READY against the current
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1
if t_ready lt t_on or t_ready gt t_off
  echo ref: READY does not rise while EN is high
  let failed = 1
end
meas tran i_ready find i(vload) at=$&t_ready
let t_early = t_on + 20n
meas tran ready_early max v(ready) from=$&t_on to=$&t_early
meas tran ready_off max v(ready) from=$&t_stop to=$&t_back

* restart, and a short drop of EN that READY must follow
let t_restart = -1
meas tran t_restart when v(ready)=$&half rise=2
let t_low_blip = t_blip + 10n
meas tran ready_blip min v(ready) from=$&t_blip to=$&t_low_blip
let t_after = t_blip + blip
let t_reready = -1
meas tran t_reready when v(ready)=$&half rise=1 td=$&t_after
if t_restart lt t_back or t_reready lt t_after
  echo ref: READY does not come back after EN rises again
  let failed = 1
end

* print the figures only when every event was found
if failed eq 0
  let iload_ua = iload_a*1e6
  let supply_ua = -supply_a*1e6 - iload_ua
  let standby_na = -off_a*1e9
  let settle_ns = (t_settle - t_on)*1e9
  let ready_ns = (t_ready - t_on)*1e9
  let ready_err_pct = 100*abs(i_ready/iload_a - 1)
  let restart_ns = (t_restart - t_back)*1e9
  let blip_ready_ns = (t_reready - t_after)*1e9
  echo iload_ua = $&iload_ua
  echo ref_supply_ua = $&supply_ua
  echo gate_v = $&gate_v
  echo x_v = $&x_v
  echo standby_na = $&standby_na
  echo settle_ns = $&settle_ns
  echo ready_ns = $&ready_ns
  echo ready_err_pct = $&ready_err_pct
  echo ready_glitch_v = $&ready_early
  echo ready_while_off_v = $&ready_off
  echo ready_blip_v = $&ready_blip
  echo restart_ns = $&restart_ns
  echo blip_ready_ns = $&blip_ready_ns
  let step_settle_ns = (t_step_settled - t_step)*1e9
  echo step_settle_ns = $&step_settle_ns
  echo step_peak_pct = $&step_peak
  let step_shift_pct = 100*(step_a/iload_a - 1)
  echo step_shift_pct = $&step_shift_pct
end
.endc
.end
