refine case: CLK held at a level, as from an oscillator that never started
vdd vdd 0 1.2
vclk clk 0 0.3
rload clk vdd 1meg
.tran 0.05n 3.6u 2.6u 0.1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(clk) i(vdd)
.endc
.end
