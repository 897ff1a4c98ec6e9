osc32m trim sweep over all 32 codes

.param maxstep=0.05n
.param t_on=50n
.param t0=2.5u
.param hold=1u
.param long=1u
.param edge=0.5n
.param skew=0.1n
.param tstop={t0 + 32*hold + 3*long}

* feed the oscillator apart from the control pins, so that idd_ua is its own
vdd vdd 0 {vdd}
vctl vctl 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 0 {t_on} 0 {t_on + edge} {vdd})

* Step the code up by one every hold time from t0, TRIM4 being the MSB. Codes 8, 16 and 24,
* which follow a step of 15 or 31 legs, are held for hold + long, and code 0 is also held
* from EN rising to t0, while the bias starts. Each bit switches skew after the one below
* it, because ngspice-45 stopped with "timestep too small" at code steps where two TRIM
* sources had a corner at the same time.
vtrim0 trim0 0 pwl(0 0 {t0 + 1*hold} 0 {t0 + 1*hold + edge} {vdd} {t0 + 2*hold} {vdd}
+ {t0 + 2*hold + edge} 0 {t0 + 3*hold} 0 {t0 + 3*hold + edge} {vdd} {t0 + 4*hold} {vdd}
+ {t0 + 4*hold + edge} 0 {t0 + 5*hold} 0 {t0 + 5*hold + edge} {vdd} {t0 + 6*hold} {vdd}
+ {t0 + 6*hold + edge} 0 {t0 + 7*hold} 0 {t0 + 7*hold + edge} {vdd} {t0 + 8*hold} {vdd}
+ {t0 + 8*hold + edge} 0 {t0 + 9*hold + long} 0 {t0 + 9*hold + long + edge} {vdd}
+ {t0 + 10*hold + long} {vdd} {t0 + 10*hold + long + edge} 0 {t0 + 11*hold + long} 0
+ {t0 + 11*hold + long + edge} {vdd} {t0 + 12*hold + long} {vdd} {t0 + 12*hold + long + edge} 0
+ {t0 + 13*hold + long} 0 {t0 + 13*hold + long + edge} {vdd} {t0 + 14*hold + long} {vdd}
+ {t0 + 14*hold + long + edge} 0 {t0 + 15*hold + long} 0 {t0 + 15*hold + long + edge} {vdd}
+ {t0 + 16*hold + long} {vdd} {t0 + 16*hold + long + edge} 0 {t0 + 17*hold + 2*long} 0
+ {t0 + 17*hold + 2*long + edge} {vdd} {t0 + 18*hold + 2*long} {vdd}
+ {t0 + 18*hold + 2*long + edge} 0 {t0 + 19*hold + 2*long} 0
+ {t0 + 19*hold + 2*long + edge} {vdd} {t0 + 20*hold + 2*long} {vdd}
+ {t0 + 20*hold + 2*long + edge} 0 {t0 + 21*hold + 2*long} 0
+ {t0 + 21*hold + 2*long + edge} {vdd} {t0 + 22*hold + 2*long} {vdd}
+ {t0 + 22*hold + 2*long + edge} 0 {t0 + 23*hold + 2*long} 0
+ {t0 + 23*hold + 2*long + edge} {vdd} {t0 + 24*hold + 2*long} {vdd}
+ {t0 + 24*hold + 2*long + edge} 0 {t0 + 25*hold + 3*long} 0
+ {t0 + 25*hold + 3*long + edge} {vdd} {t0 + 26*hold + 3*long} {vdd}
+ {t0 + 26*hold + 3*long + edge} 0 {t0 + 27*hold + 3*long} 0
+ {t0 + 27*hold + 3*long + edge} {vdd} {t0 + 28*hold + 3*long} {vdd}
+ {t0 + 28*hold + 3*long + edge} 0 {t0 + 29*hold + 3*long} 0
+ {t0 + 29*hold + 3*long + edge} {vdd} {t0 + 30*hold + 3*long} {vdd}
+ {t0 + 30*hold + 3*long + edge} 0 {t0 + 31*hold + 3*long} 0
+ {t0 + 31*hold + 3*long + edge} {vdd})
vtrim1 trim1 0 pwl(0 0 {t0 + 2*hold + skew} 0 {t0 + 2*hold + skew + edge} {vdd}
+ {t0 + 4*hold + skew} {vdd} {t0 + 4*hold + skew + edge} 0 {t0 + 6*hold + skew} 0
+ {t0 + 6*hold + skew + edge} {vdd} {t0 + 8*hold + skew} {vdd} {t0 + 8*hold + skew + edge} 0
+ {t0 + 10*hold + long + skew} 0 {t0 + 10*hold + long + skew + edge} {vdd}
+ {t0 + 12*hold + long + skew} {vdd} {t0 + 12*hold + long + skew + edge} 0
+ {t0 + 14*hold + long + skew} 0 {t0 + 14*hold + long + skew + edge} {vdd}
+ {t0 + 16*hold + long + skew} {vdd} {t0 + 16*hold + long + skew + edge} 0
+ {t0 + 18*hold + 2*long + skew} 0 {t0 + 18*hold + 2*long + skew + edge} {vdd}
+ {t0 + 20*hold + 2*long + skew} {vdd} {t0 + 20*hold + 2*long + skew + edge} 0
+ {t0 + 22*hold + 2*long + skew} 0 {t0 + 22*hold + 2*long + skew + edge} {vdd}
+ {t0 + 24*hold + 2*long + skew} {vdd} {t0 + 24*hold + 2*long + skew + edge} 0
+ {t0 + 26*hold + 3*long + skew} 0 {t0 + 26*hold + 3*long + skew + edge} {vdd}
+ {t0 + 28*hold + 3*long + skew} {vdd} {t0 + 28*hold + 3*long + skew + edge} 0
+ {t0 + 30*hold + 3*long + skew} 0 {t0 + 30*hold + 3*long + skew + edge} {vdd})
vtrim2 trim2 0 pwl(0 0 {t0 + 4*hold + 2*skew} 0 {t0 + 4*hold + 2*skew + edge} {vdd}
+ {t0 + 8*hold + 2*skew} {vdd} {t0 + 8*hold + 2*skew + edge} 0 {t0 + 12*hold + long + 2*skew} 0
+ {t0 + 12*hold + long + 2*skew + edge} {vdd} {t0 + 16*hold + long + 2*skew} {vdd}
+ {t0 + 16*hold + long + 2*skew + edge} 0 {t0 + 20*hold + 2*long + 2*skew} 0
+ {t0 + 20*hold + 2*long + 2*skew + edge} {vdd} {t0 + 24*hold + 2*long + 2*skew} {vdd}
+ {t0 + 24*hold + 2*long + 2*skew + edge} 0 {t0 + 28*hold + 3*long + 2*skew} 0
+ {t0 + 28*hold + 3*long + 2*skew + edge} {vdd})
vtrim3 trim3 0 pwl(0 0 {t0 + 8*hold + 3*skew} 0 {t0 + 8*hold + 3*skew + edge} {vdd}
+ {t0 + 16*hold + long + 3*skew} {vdd} {t0 + 16*hold + long + 3*skew + edge} 0
+ {t0 + 24*hold + 2*long + 3*skew} 0 {t0 + 24*hold + 2*long + 3*skew + edge} {vdd})
vtrim4 trim4 0 pwl(0 0 {t0 + 16*hold + long + 4*skew} 0
+ {t0 + 16*hold + long + 4*skew + edge} {vdd})

xdut vdd vss en trim0 trim1 trim2 trim3 trim4 clk osc32m
cload clk 0 20f

.tran 0.05n {tstop} 0 {maxstep}

.control
set num_threads=1
run

* Measure the last 8 periods before each code step and require at least 8 periods
* skipped before them. A step of the trim array moves the period for several hundred
* nanoseconds, and for over a microsecond at slow_hot after the larger steps.
let count = 8
let skip_min = 8
let settle_limit = 0.1
let mid = v(vctl)[0]/2
let t_end = time[length(time) - 1]
let failed = 0

* read the code steps from TRIM0
meas tran t_code1 when v(trim0)=$&mid cross=1
meas tran t_code2 when v(trim0)=$&mid cross=2
let hold = t_code2 - t_code1
let starts = vector(33)
let starts[0] = t_code1 - hold
let starts[32] = t_end
let k = 1
while k lt 32
  let t_code = -1
  meas tran t_code when v(trim0)=$&mid cross=$&k
  if t_code lt 0
    echo trim: the step to code $&k is missing
    let failed = 1
  end
  let starts[$&k] = t_code
  let k = k + 1
end

* measure every code
let freqs = vector(32)
let idds = vector(32)
let skipped = vector(32)
let settle_max = 0
let middle = 1 + count/2
let last = 1 + count
let k = 0
while k lt 32
  let next = k + 1
  let t_start = starts[$&k]
  let t_stop = starts[$&next]

  * check the applied code halfway through its hold
  let t_check = (t_start + t_stop)/2
  let code = 0
  let bit = 0
  while bit lt 5
    let level = -1
    meas tran level find v(trim$&bit) at=$&t_check
    if level lt -0.5
      echo trim: TRIM$&bit is not read at code $&k
      let failed = 1
    end
    let code = code + (level gt mid)*2^bit
    let bit = bit + 1
  end
  if code ne k
    echo trim: code $&code is applied where code $&k is expected
    let failed = 1
  end

  * estimate the period 150 ns before the next step
  let t_probe = t_stop - 150e-9
  let t_probe_a = -1
  let t_probe_b = -1
  meas tran t_probe_a when v(clk)=$&mid rise=1 td=$&t_probe
  meas tran t_probe_b when v(clk)=$&mid rise=2 td=$&t_probe
  let period = t_probe_b - t_probe_a
  let t_window = t_stop - (count + 2)*period
  if t_probe_a lt 0 or period le 0
    echo trim: no period of code $&k is found before the next step
    let failed = 1
  end

  let t_a = -1
  let t_m = -1
  let t_b = -1
  meas tran t_a when v(clk)=$&mid rise=1 td=$&t_window
  meas tran t_m when v(clk)=$&mid rise=$&middle td=$&t_window
  meas tran t_b when v(clk)=$&mid rise=$&last td=$&t_window
  if t_a lt 0 or t_m lt t_a or t_b lt t_m
    echo trim: rising edges of code $&k are missing
    let failed = 1
  end
  if t_b ge t_stop
    echo trim: the measured periods of code $&k overrun the next code
    let failed = 1
  end
  let skipped[$&k] = (t_a - t_start)*count/(t_b - t_a)
  if skipped[$&k] lt skip_min
    echo trim: fewer than $&skip_min periods of code $&k are skipped
    let failed = 1
  end

  * compare the two halves of the measured periods
  let settle = 100*abs((t_m - t_a)/(t_b - t_m) - 1)
  if settle gt settle_max
    let settle_max = settle
  end
  if settle gt settle_limit
    echo trim: the period of code $&k moves by $&settle % within its measurement
    let failed = 1
  end

  meas tran q_code integ i(vdd) from=$&t_a to=$&t_b
  let freqs[$&k] = count/(t_b - t_a)*1e-6
  let idds[$&k] = -q_code/(t_b - t_a)*1e6
  let k = k + 1
end

* find the largest step and any step that does not raise f
let step_max = -100
let step_code = -1
let monotonic = 1
let idd_max = 0
let k = 0
while k lt 31
  let next = k + 1
  let step = 100*(freqs[$&next]/freqs[$&k] - 1)
  if step gt step_max
    let step_max = step
    let step_code = k
  end
  if step le 0
    let monotonic = 0
  end
  let k = k + 1
end
let k = 0
while k lt 32
  if idds[$&k] gt idd_max
    let idd_max = idds[$&k]
  end
  let k = k + 1
end
let skipped_min = vecmin(skipped)

* print the figures only when every code was measured
if failed eq 0
  let k = 0
  while k lt 32
    set code = $&k
    let f_code = freqs[$&k]
    echo f_code{$code}_mhz = $&f_code
    let k = k + 1
  end
  let step_max_pct = step_max
  let settle_max_pct = settle_max
  let idd_max_ua = idd_max
  echo step_max_pct = $&step_max_pct
  echo step_max_code = $&step_code
  echo monotonic = $&monotonic
  echo idd_max_ua = $&idd_max_ua
  echo settle_max_pct = $&settle_max_pct
  echo skipped_min = $&skipped_min
end

* print the simulated span and the CPU time
let sim_us = t_end*1e6
echo sim_us = $&sim_us
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
