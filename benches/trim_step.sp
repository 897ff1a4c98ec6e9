osc_trim settling after code steps and after EN falls

* The MSB step is the largest: 15 legs leave S1 and 16 others join it. VB1 and VB2 carry the
* sources of both osc_cmc halves, as in osc32m. Ibias1 of one half is copied into the middle of
* the ramp by a source of osc_cmc's size, and its settling is taken to 0.1 % of
* the value at the end of each code's hold. The reference still creeps by about 0.1 % a
* microsecond 3 us after EN at slow_hot, so the first step waits 3.4 us, and a hold whose last
* 0.5 us still moves by 0.05 % counts as not settled.
.param t_on=0.1u
.param t_up=3.5u
.param t_down=4.5u
.param t_off=5.5u
.param tstop=6u
.param edge=1n
.csparam t_up={t_up}
.csparam t_down={t_down}
.csparam t_off={t_off}

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 0 {t_on} 0 {t_on + edge} {vdd} {t_off} {vdd} {t_off + edge} 0)
* code 15 until t_up, 16 until t_down, then 15 again
vt0 t0 0 pwl(0 {vdd} {t_up} {vdd} {t_up + edge} 0 {t_down} 0 {t_down + edge} {vdd})
vt1 t1 0 pwl(0 {vdd} {t_up} {vdd} {t_up + edge} 0 {t_down} 0 {t_down + edge} {vdd})
vt2 t2 0 pwl(0 {vdd} {t_up} {vdd} {t_up + edge} 0 {t_down} 0 {t_down + edge} {vdd})
vt3 t3 0 pwl(0 {vdd} {t_up} {vdd} {t_up + edge} 0 {t_down} 0 {t_down + edge} {vdd})
vt4 t4 0 pwl(0 0 {t_up} 0 {t_up + edge} {vdd} {t_down} {vdd} {t_down + edge} 0)

xref vdd vss en vp ready osc_ref
xtrim vdd vss en vp t0 t1 t2 t3 t4 vb1 vb2 osc_trim
xp1 r1 vb1 vdd vdd sg13_lv_pmos w=16u l=4u ng=4
vr1 r1 0 0.2
xp2 r2 vb2 vdd vdd sg13_lv_pmos w=4u l=2u
vr2 r2 0 0.6
* the other half's sources
xp1b r1b vb1 vdd vdd sg13_lv_pmos w=16u l=4u ng=4
vr1b r1b 0 0.2
xp2b r2b vb2 vdd vdd sg13_lv_pmos w=4u l=2u
vr2b r2b 0 0.6

.option method=gear
.tran 1n {tstop} 0 2n

.control
set num_threads=1
run
let failed = 0

* Ibias1 at the end of each code's hold, and 0.5 us earlier
let t_b = t_down - 10n
let t_c = t_off - 10n
let t_b_early = t_b - 0.5u
let t_c_early = t_c - 0.5u
meas tran i16 find i(vr1) at=$&t_b
meas tran i15 find i(vr1) at=$&t_c
meas tran i16_early find i(vr1) at=$&t_b_early
meas tran i15_early find i(vr1) at=$&t_c_early

* last time after each step that Ibias1 stood more than 0.1 % from its new value
let out_up = (abs(i(vr1) - i16) gt 0.001*i16)*(time gt t_up)*(time lt t_b)
let out_down = (abs(i(vr1) - i15) gt 0.001*i15)*(time gt t_down)*(time lt t_c)
let t_up_settled = vecmax(out_up*time)
let t_down_settled = vecmax(out_down*time)
let creep = abs(i16 - i16_early) gt 0.0005*i16 or abs(i15 - i15_early) gt 0.0005*i15
if t_up_settled lt t_up or t_up_settled gt t_b - 0.2u or t_down_settled lt t_down or t_down_settled gt t_c - 0.2u or creep
  echo trim_step: Ibias1 does not settle within 0.1 % before the next step
  let failed = 1
end

* supply current after EN falls, against its running value
meas tran idd_run avg i(vdd) from=$&t_b to=$&t_c
let off_level = 0.01*abs(idd_run)
let on_after = (abs(i(vdd)) gt off_level)*(time gt t_off)
let t_stopped = vecmax(on_after*time)
let t_last = time[length(time) - 1]
if t_stopped gt t_last - 0.1u
  echo trim_step: the supply current does not fall under 1 % of its running value after EN falls
  let failed = 1
end

if failed eq 0
  let lsb_na = (i16 - i15)*1e9
  let settle_up_ns = (t_up_settled - t_up)*1e9
  let settle_down_ns = (t_down_settled - t_down)*1e9
  let off_ns = (t_stopped - t_off)*1e9
  let idd_run_ua = abs(idd_run)*1e6
  echo msb_step_na = $&lsb_na
  echo settle_up_ns = $&settle_up_ns
  echo settle_down_ns = $&settle_down_ns
  let settle_ns = settle_up_ns
  if settle_down_ns gt settle_ns
    let settle_ns = settle_down_ns
  end
  echo settle_ns = $&settle_ns
  echo off_ns = $&off_ns
  echo idd_run_ua = $&idd_run_ua
end
.endc
.end
