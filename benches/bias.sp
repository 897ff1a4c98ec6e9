osc32m at code 0 with x LSB currents drawn out of VB1

.param maxstep=0.1n
.param x=0
.param unit_l=30.78u
.param t_on=50n
.param tstop=4.3u
.param edge=1n

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 0 {t_on} 0 {t_on + edge} {vdd})

* osc32m's cells wired as in its schematic with every trim bit off
xref vdd vss en vp ready osc_ref
xtrim vdd vss en vp vss vss vss vss vss vb1 vb2 osc_trim
xh1 vdd vss vb1 vb2 rst1 ramp1 q1 c1 osc_cmc
xh2 vdd vss vb1 vb2 rst2 ramp2 q2 c2 osc_cmc
xlatch vdd vss c1 c2 en ready rst1 rst2 clk osc_latch
cload clk 0 20f

* A copy of one trim unit on the array's own NG, with its drain held at S1 as the array's units
* are, carries I_lsb, so that x follows the reference's resistor corner as the array does. The copy
* has no mismatch of its own, and gx draws x times its current, sensed across 1 kohm, out of VB1,
* where the array's current would arrive through the cascode. A current-controlled source in place
* of gx made every KLU step about 15 times as slow.
xuc uc xtrim.ng vss vss sg13_lv_nmos w=0.5u l={unit_l} ng=1 m=1 mm_ok=0
rsense ucd uc 1k
eds ucd 0 xtrim.s1 0 1
gx vb1 vss ucd uc {x/1k}

* KLU solves the matrix of the extracted cells several times as fast as Sparse
.option klu
.tran 0.1n {tstop} 0 {maxstep}

.control
set num_threads=1
save vdd clk ucd uc
run
let mid = v(vdd)[0]/2
let t_from = 2.5e-6
let t_end = time[length(time) - 1]

* I_lsb of the copy while CLK is measured
meas tran v_top avg v(ucd) from=$&t_from to=$&t_end
meas tran v_bottom avg v(uc) from=$&t_from to=$&t_end
let lsb_na = (v_top - v_bottom)/1e3*1e9
echo lsb_na = $&lsb_na

* 32 periods from 2.5 us, down to 17.8 MHz, in two halves that must agree within 0.1 %. At
* slow_hot and x = 35 the halves from 2 us were still 0.12 % apart.
let t_a = -1
let t_b = -1
let t_c = -1
meas tran t_a when v(clk)=$&mid rise=1 td=$&t_from
meas tran t_b when v(clk)=$&mid rise=17 td=$&t_from
meas tran t_c when v(clk)=$&mid rise=33 td=$&t_from
* a measure that found nothing leaves -1, and one at t_from may land a few fs before it
let edges = (t_a gt 0) + (t_b gt t_a) + (t_c gt t_b)
if edges eq 0
  echo bias: CLK does not oscillate
end
if edges gt 0 and edges lt 3
  echo bias: CLK gives fewer than 33 rising edges after 2.5 us
end
if edges eq 3
  let drift = abs((t_c - t_b)/(t_b - t_a) - 1)
  if drift gt 1e-3
    echo bias: the two halves of the periods differ by more than 0.1 %
  else
    let freq_mhz = 32/(t_c - t_a)*1e-6
    echo freq_mhz = $&freq_mhz
  end
end

* print the simulated span and the CPU time
let sim_us = t_end*1e6
echo sim_us = $&sim_us
shell python3 $ROOT/benches/cpu_time.py
.endc
.end
