osc32m calibrated by osc_cal from EN at an 8 MHz reference

.param maxstep=0.1n
.param t_on=50n
.param edge=1n
.param ref_period=125n
.param t_limit=60u
.param t_settle=1u
.param periods=32

* feed the oscillator and hold the state machine in reset for the first 20 ns
vdd vdd 0 {vdd}
vss vss 0 0
vref ref 0 pulse(0 {vdd} 0 {edge} {edge} {ref_period/2 - edge} {ref_period})
vrst rst_n 0 pwl(0 0 20n 0 {20n + edge} {vdd})

* EN starts the oscillator and the calibration together
ven en 0 pwl(0 0 {t_on} 0 {t_on + edge} {vdd})

* osc32m's cells wired as in its schematic, so that the drawn cells are simulated extracted
* while the top cell has no layout
xref vdd vss en vp ready osc_ref
xtrim vdd vss en vp trim0 trim1 trim2 trim3 trim4 vb1 vb2 osc_trim
xh1 vdd vss vb1 vb2 rst1 ramp1 q1 c1 osc_cmc
xh2 vdd vss vb1 vb2 rst2 ramp2 q2 c2 osc_cmc
xlatch vdd vss c1 c2 en ready rst1 rst2 clk osc_latch
cload clk 0 20f

* State machine, built from rtl/osc_cal.v by make cal-model. d_cosim takes the inputs in
* Verilator's order (ref_clk, rst_n, clk, en) and lists every vector MSB first.
aadc [ref rst_n clk en] [d_ref d_rst d_clk d_en] to_digital
acal [d_ref d_rst d_clk d_en]
+ [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_done
+  d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8
+  d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] osc_cal
atrim [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] [trim4 trim3 trim2 trim1 trim0] to_trim
aread [d_done
+  d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9 d_count8
+  d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ [done count15 count14 count13 count12 count11 count10 count9 count8
+  count7 count6 count5 count4 count3 count2 count1 count0] to_bit

.model osc_cal d_cosim simulation="$ROOT/build/cal/osc_cal.so"
.model to_digital adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model to_trim dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1n t_fall=1n)
.model to_bit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)

* KLU solves the matrix of the extracted cells several times as fast as Sparse
.option klu
.tran 0.1n {t_limit} 0 {maxstep}

.control
set num_threads=1

* XSPICE devices drop trtol to 1 unless xtrtol is set, so keep the default of the other benches
set xtrtol=7

* keep only what is measured, because a whole run of every node takes gigabytes
save vdd en clk done trim0 trim1 trim2 trim3 trim4 count0 count1 count2 count3 count4 count5 count6 count7
+ count8 count9 count10 count11 count12 count13 count14 count15

* run until DONE, then on for the settling time and the measured periods
stop when v(done) > 0.5
run
delete all
let t_stop = time[length(time) - 1] + 2.2e-6
stop when time > $&t_stop
resume
let t_end = time[length(time) - 1]
let t_read = t_end - 1e-9
let mid = v(vdd)[0]/2
let ok = 1

* read the bench timing
meas tran t_on when v(en)=$&mid rise=1
let t_done = -1
meas tran t_done when v(done)=0.5 rise=1
if t_done lt 0
  echo cal: DONE never rose
  let ok = 0
  let t_done = t_end
end

* read back the chosen code and the final count just before the end
let code = 0
let count = 0
let bit = 0
while bit lt 16
  if bit lt 5
    meas tran level find v(trim$&bit) at=$&t_read
    let code = code + (level gt mid)*2^bit
  end
  meas tran level find v(count$&bit) at=$&t_read
  let count = count + (level gt 0.5)*2^bit
  let bit = bit + 1
end

* frequency at the chosen code, in two halves of 16 periods after the settling time
let t_from = t_done + 1e-6
let t_a = -1
let t_b = -1
let t_c = -1
meas tran t_a when v(clk)=$&mid rise=1 td=$&t_from
meas tran t_b when v(clk)=$&mid rise=17 td=$&t_from
meas tran t_c when v(clk)=$&mid rise=33 td=$&t_from
if t_a lt 0 or t_b le t_a or t_c le t_b
  echo cal: 32 periods are not found after DONE
  let ok = 0
else
  let drift = abs((t_c - t_b)/(t_b - t_a) - 1)
  if drift gt 1e-3
    echo cal: the two halves of the final periods differ by more than 0.1 %
    let ok = 0
  end
end

* Start-up ends at the first period from which every later one stays within 1 % of the
* period before the first code step, as in the osc bench.
let t_step = -1
meas tran t_step when v(trim3)=$&mid rise=1
let rises = vector(300)
let edges = 0
let k = 1
while k lt 300
  let t_rise = -1
  meas tran t_rise when v(clk)=$&mid rise=$&k td=$&t_on
  if t_rise lt 0 or t_rise ge t_step
    break
  end
  let rises[$&k] = t_rise
  let edges = k
  let k = k + 1
end
if t_step lt 0 or edges lt 21
  echo cal: fewer than 20 periods before the first code step
  let ok = 0
else
  let last = edges
  let first = edges - 16
  let period = (rises[$&last] - rises[$&first])/16
  let settled = 1
  let k = 1
  while k lt last
    let next = k + 1
    if abs((rises[$&next] - rises[$&k])/period - 1) gt 0.01
      let settled = next
    end
    let k = k + 1
  end
  if settled gt first
    echo cal: the periods before the first code step are not settled within 1 %
    let ok = 0
  end
  let startup_us = (rises[$&settled] - t_on)*1e6
end

if ok eq 1
  let error_pct = 100*(32/(t_c - t_a)/32e6 - 1)
  let cal_us = (t_done - t_on)*1e6
  echo code = $&code
  echo count = $&count
  echo error_pct = $&error_pct
  echo startup_us = $&startup_us
  echo cal_us = $&cal_us
end

* print the simulated span and the CPU time
let sim_us = t_end*1e6
echo sim_us = $&sim_us
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
