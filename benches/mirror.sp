osc_trim bias currents over the trim code

* The comparator's two sources, as drawn in osc_cmc, feed fixed levels: Ibias1 into the middle
* of the ramp and Ibias2 into Q at the inverter's threshold. A third copy of VP gives the
* reference current, and an NM0 of osc_cmc's size carries Ibias2 as a diode.
.param vramp=0.2
.param vq=0.6
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0

xref vdd vss en vp ready osc_ref
xtrim vdd vss en vp t0 t1 t2 t3 t4 vb1 vb2 osc_trim
xp1 r1 vb1 vdd vdd sg13_lv_pmos w=16u l=4u ng=4
vr1 r1 0 {vramp}
xp2 r2 vb2 vdd vdd sg13_lv_pmos w=4u l=2u
vr2 r2 0 {vq}
xpr rr vp vdd vdd sg13_lv_pmos w=2u l=2u
vrr rr 0 0.4
xp0 g0 vb2 vdd vdd sg13_lv_pmos w=4u l=2u
xn0 g0 g0 vss vss sg13_lv_nmos w=4.52u l=1u ng=2

.control
set num_threads=1
* results go into vectors made before the first op, because every op starts a new plot
let ibias1 = vector(32)
let at16 = vector(7)
let k = 0
while k lt 32
  * apply code k, TRIM4 the MSB
  let rest = k
  let bit = 0
  while bit lt 5
    let level = supply*(rest - 2*floor(rest/2))
    alter vt$&bit dc = $&level
    let rest = floor(rest/2)
    let bit = bit + 1
  end
  op
  let ibias1[k] = i(vr1)*1e6
  if k eq 16
    let at16[0] = i(vr2)*1e6
    let at16[1] = i(vrr)*1e6
    let at16[2] = v(g0)
    let at16[3] = v(xtrim.s1)
    let at16[4] = v(xtrim.ng)
    let at16[5] = v(vb1)
    let at16[6] = v(vb2)
  end
  let k = k + 1
end

* steps against the average LSB
let lsb = (ibias1[31] - ibias1[0])/31
let step_lsb = vector(31)
let k = 0
while k lt 31
  let next = k + 1
  let step_lsb[k] = (ibias1[next] - ibias1[k])/lsb
  let k = k + 1
end
let monotonic = vecmin(step_lsb) gt 0
let dnl_max = vecmax(abs(step_lsb - 1))

let ibias2_ua = at16[0]
let iref_ua = at16[1]
let vgs0_v = at16[2]
let s1_v = at16[3]
let ng_v = at16[4]
let vb1_v = at16[5]
let vb2_v = at16[6]
let ibias1_ua = ibias1[16]
let ibias1_code0_ua = ibias1[0]
let ibias1_code31_ua = ibias1[31]
let lsb_na = lsb*1e3
let msb_step_lsb = step_lsb[15]
let step0_pct = 100*(ibias1[1]/ibias1[0] - 1)
let gain = ibias1_ua/iref_ua
let ramp_ratio = ibias1_ua/vgs0_v
echo ibias1_ua = $&ibias1_ua
echo ibias1_code0_ua = $&ibias1_code0_ua
echo ibias1_code31_ua = $&ibias1_code31_ua
echo ibias2_ua = $&ibias2_ua
echo iref_ua = $&iref_ua
echo gain = $&gain
echo ramp_ratio = $&ramp_ratio
echo vgs0_v = $&vgs0_v
echo s1_v = $&s1_v
echo ng_v = $&ng_v
echo vb1_v = $&vb1_v
echo vb2_v = $&vb2_v
echo lsb_na = $&lsb_na
echo step0_pct = $&step0_pct
echo msb_step_lsb = $&msb_step_lsb
echo dnl_max_lsb = $&dnl_max
echo monotonic = $&monotonic
.endc
.end
