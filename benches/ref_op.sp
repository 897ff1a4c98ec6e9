osc_ref operating point started from either rail

* rail = 0 starts the solver with the loop off (D, G and SD at VSS, VP and X at VDD), rail = 1
* with it driven hard (D, G and SD at VDD, VP and X at VSS)
.param rail=0

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

xdut vdd vss en vp ready osc_ref
xload il vp vdd vdd sg13_lv_pmos w=2u l=2u
vload il ilx 0
xsink ilx ilx vss vss sg13_lv_nmos w=4u l=1u

.nodeset v(xdut.d)={rail*vdd} v(xdut.g)={rail*vdd} v(xdut.sd)={rail*vdd}
.nodeset v(vp)={(1 - rail)*vdd} v(xdut.x)={(1 - rail)*vdd}

.control
set num_threads=1
op
let iload_ua = i(vload)*1e6
let gate_v = v(xdut.g)
let x_v = v(xdut.x)
let ready_v = v(ready)
echo iload_ua = $&iload_ua
echo gate_v = $&gate_v
echo x_v = $&x_v
echo ready_v = $&ready_v
.endc
.end
