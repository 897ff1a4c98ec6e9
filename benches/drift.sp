osc32m drift over temperature and supply at mid-code

.param maxstep=0.1n
.csparam step={maxstep}

* step the supply inside one run at each temperature, over a range that also holds the corner's own supply
.param low={min(vdd, 1.08)} high={max(vdd, 1.32)}
vdd vdd 0 pwl(0 {low} 3.0u {low} 3.02u 1.2 3.8u 1.2 3.82u {high})
.csparam low={low}
.csparam high={high}
vss vss 0 0
venable enable 0 pwl(0 0 50n 0 60n 1)
ben en 0 v = v(vdd)*v(enable)
bmsb t4 0 v = v(vdd)
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

xdut vdd vss en t0 t1 t2 t3 t4 clk osc32m
cload clk 0 20f

.control
set num_threads=1

* measure 10 settled periods at each supply: the first 2.5 us after EN, 0.95 us past the slowest
* start-up to within 1 % of the settled period (1.55 us at slow_hot), and the others 0.38 us after
* each step
foreach t -40 27 125
  option temp=$t
  tran 0.05n 4.6u 0 $&step
  meas tran a1 when v(clk)=0.54 rise=1 td=2.55u
  meas tran b1 when v(clk)=0.54 rise=11 td=2.55u
  meas tran a2 when v(clk)=0.54 rise=1 td=3.4u
  meas tran b2 when v(clk)=0.54 rise=11 td=3.4u
  meas tran a3 when v(clk)=0.54 rise=1 td=4.2u
  meas tran b3 when v(clk)=0.54 rise=11 td=4.2u
  let f1 = 10/(b1 - a1)*1e-6
  let f2 = 10/(b2 - a2)*1e-6
  let f3 = 10/(b3 - a3)*1e-6
  let late1 = (a1 - 2.55u)*1e9
  let late2 = (a2 - 3.4u)*1e9
  let late3 = (a3 - 4.2u)*1e9
  echo drift_point = $t $&low $&f1 $&late1
  echo drift_point = $t 1.2 $&f2 $&late2
  echo drift_point = $t $&high $&f3 $&late3
  destroy all
end
.endc
.end
