resistor load with an unclosed brace in its current source
.param iload=1u
.param rload=100k
v1 a 0 1
r1 a 0 {rload}
i1 0 a {iload
.control
set num_threads=1
op
let va = v(a)
echo va = $&va
.endc
.end
