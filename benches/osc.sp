osc32m start, stop and restart at mid-code

.param maxstep=0.05n
.param t_on=50n
.param t_off=2.65u
.param t_restart=3.05u
.param tstop=5.65u
.param edge=1n
.param code=16

* feed the oscillator apart from the control pins, so that idd_ua is its own
vdd vdd 0 {vdd}
vctl vctl 0 {vdd}
vss vss 0 0

* hold the code, mid-code 16 unless --at sets another
vtrim0 trim0 0 {vdd*(code - 2*floor(code/2))}
vtrim1 trim1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtrim2 trim2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtrim3 trim3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtrim4 trim4 0 {vdd*floor(code/16)}

* enable, stop and restart
ven en 0 pwl(0 0 {t_on} 0 {t_on + edge} {vdd} {t_off} {vdd} {t_off + edge} 0
+ {t_restart} 0 {t_restart + edge} {vdd})

xdut vdd vss en trim0 trim1 trim2 trim3 trim4 clk osc32m
cload clk 0 20f

.tran 0.05n {tstop} 0 {maxstep}

.control
set num_threads=1
run

* read the bench timing
let mid = v(vctl)[0]/2
meas tran t_on when v(en)=$&mid rise=1
meas tran t_off when v(en)=$&mid fall=1
meas tran t_restart when v(en)=$&mid rise=2
let t_end = time[length(time) - 1]
let starts = vector(2)
let stops = vector(2)
let starts[0] = t_on
let stops[0] = t_off
let starts[1] = t_restart
let stops[1] = t_end

* results of the two runs
let window = 16
let ok = vector(2)
let freq = vector(2)
let duty = vector(2)
let idd = vector(2)
let startup = vector(2)
let spread = vector(2)
let rises = vector(600)

let run = 0
while run lt 2
  let ok[$&run] = 1
  let t_start = starts[$&run]
  let t_stop = stops[$&run]

  * estimate the period 150 ns before the run ends
  let t_probe = t_stop - 150e-9
  let t_probe_a = -1
  let t_probe_b = -1
  meas tran t_probe_a when v(clk)=$&mid rise=1 td=$&t_probe
  meas tran t_probe_b when v(clk)=$&mid rise=2 td=$&t_probe
  let t_window = t_stop - (window + 2)*(t_probe_b - t_probe_a)
  if t_probe_a lt t_probe or t_probe_b le t_probe_a
    echo osc: no period is found at the end of run $&run
    let ok[$&run] = 0
  end
  if t_window le t_start
    echo osc: run $&run is too short for $&window settled periods
    let ok[$&run] = 0
  end

  * collect every rising edge up to the last 16 periods of the run
  let first = 0
  let last = 599
  let k = 1
  if ok[$&run] eq 0
    let last = 0
  end
  while k le last
    let t_rise = -1
    meas tran t_rise when v(clk)=$&mid rise=$&k td=$&t_start
    if t_rise lt 0
      echo osc: rising edge $&k of run $&run is missing
      let ok[$&run] = 0
      break
    end
    let rises[$&k] = t_rise
    if first eq 0 and t_rise ge t_window
      let first = k
      let last = k + window
    end
    let k = k + 1
  end
  if first eq 0 and ok[$&run] eq 1
    echo osc: run $&run gives more than 600 edges
    let ok[$&run] = 0
  end

  * skip the figures of a run whose edges are missing
  if ok[$&run] eq 0
    let run = run + 1
    continue
  end
  let t_from = rises[$&first]
  let t_to = rises[$&last]
  if t_to ge t_stop
    echo osc: the settled periods of run $&run overrun EN falling
    let ok[$&run] = 0
  end

  * average the settled periods and check that each is within 1 %
  let period = (t_to - t_from)/window
  let high = 0
  let worst = 0
  let k = first
  while k lt last
    let next = k + 1
    let t_now = rises[$&k]
    let t_fall = -1
    meas tran t_fall when v(clk)=$&mid fall=1 td=$&t_now
    if t_fall lt t_now or t_fall ge rises[$&next]
      echo osc: falling edge after rising edge $&k of run $&run is missing
      let ok[$&run] = 0
    end
    let high = high + t_fall - t_now
    let deviation = abs((rises[$&next] - t_now)/period - 1)
    if deviation gt worst
      let worst = deviation
    end
    let k = k + 1
  end
  if worst gt 0.01
    echo osc: the last 16 periods of run $&run are not settled within 1 %
    let ok[$&run] = 0
  end
  meas tran q_settled integ i(vdd) from=$&t_from to=$&t_to

  * Start-up ends at the first period from which every later one stays within 1 % of the
  * settled period, so that a period that passes by chance during the bias ramp is not taken.
  let settled = 1
  let k = 1
  while k lt first
    let next = k + 1
    if abs((rises[$&next] - rises[$&k])/period - 1) gt 0.01
      let settled = next
    end
    let k = k + 1
  end

  let freq[$&run] = 1e-6/period
  let duty[$&run] = 100*high/(t_to - t_from)
  let idd[$&run] = -q_settled/(t_to - t_from)*1e6
  let startup[$&run] = (rises[$&settled] - t_start)*1e6
  let spread[$&run] = 100*worst
  let run = run + 1
end

* read back the applied code
let code = 0
let bit = 0
while bit lt 5
  meas tran level find v(trim$&bit) at=$&t_on
  let code = code + (level gt mid)*2^bit
  let bit = bit + 1
end
echo code = $&code

* check that CLK is low from 5 ns after EN falls until the restart
let t_quiet = t_off + 5e-9
let t_standby = t_restart - 100e-9
meas tran clk_stopped_max max v(clk) from=$&t_quiet to=$&t_restart
meas tran q_standby integ i(vdd) from=$&t_standby to=$&t_restart
let stopped_clk_high = clk_stopped_max gt mid
let standby_idd_ua = -q_standby/(t_restart - t_standby)*1e6
echo stopped_clk_high = $&stopped_clk_high
echo standby_idd_ua = $&standby_idd_ua

* print each run's figures only when all its edges were found
if ok[0] eq 1
  let freq_mhz = freq[0]
  let duty_pct = duty[0]
  let idd_ua = idd[0]
  let startup_us = startup[0]
  let settled_spread_pct = spread[0]
  echo freq_mhz = $&freq_mhz
  echo duty_pct = $&duty_pct
  echo idd_ua = $&idd_ua
  echo startup_us = $&startup_us
  echo settled_spread_pct = $&settled_spread_pct
end
if ok[1] eq 1
  let restart_freq_mhz = freq[1]
  let restart_duty_pct = duty[1]
  let restart_startup_us = startup[1]
  echo restart_freq_mhz = $&restart_freq_mhz
  echo restart_duty_pct = $&restart_duty_pct
  echo restart_startup_us = $&restart_startup_us
end

* print the simulated span and the CPU time
let sim_us = t_end*1e6
echo sim_us = $&sim_us
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
