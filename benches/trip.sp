osc_cmc trip voltage on a slow ramp

* Run the ramp at about 1/3300 of its working rate (1.5 nA against 5 uA), so the
* trip reads within 0.1 mV of its static value while Q slews through Vinv.
.param ibias2=10u
.param iramp=1.5n
.param tstop=100u

* feed the supply
vdd vdd 0 {vdd}
vss vss 0 0

* bias the sources, with the diodes' own mismatch off so that samples vary the cell alone
xdiode1 vb1 vb1 vdd vdd sg13_lv_pmos w=16u l=4u ng=4 mm_ok=0
iramp vb1 0 {iramp}
xdiode2 vb2 vb2 vdd vdd sg13_lv_pmos w=4u l=2u mm_ok=0
ib2 vb2 0 {ibias2}

* release the reset at 1 us
vrst rst 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)

xdut vdd vss vb1 vb2 rst ramp q out osc_cmc

.tran 50n {tstop} 0 50n

.control
set num_threads=1
run

* measure the trip and the ramp rate
let mid = v(vdd)[0]/2
meas tran trip_v find v(ramp) when v(out)=$&mid rise=1
meas tran ramp_10us find v(ramp) at=10u
meas tran ramp_30us find v(ramp) at=30u

* print the conditions of the run
let supply_v = v(vdd)[0]
let ibias2_ua = @ib2[dc]*1e6
let ramp_mv_per_us = (ramp_30us - ramp_10us)/20*1e3
echo supply_v = $&supply_v
echo ibias2_ua = $&ibias2_ua
echo ramp_mv_per_us = $&ramp_mv_per_us
.endc
.end
