NM0's gate capacitances at its trip

* NM0 of osc_cmc with Q held at 0.6 V, near its level when the comparator trips, read off with
* RAMP at 0 V and at the trip voltage. Both sources are off and the reset switch is open. The
* model takes NM0's gate-drain coupling from the tables as the PSP channel part plus the
* overlap; this bench shows how that compares with half the gate capacitance with the channel
* off.
.param vtrip=0.33
.csparam trip={vtrip}

vdd vdd 0 {vdd}
vss vss 0 0
vg ramp 0 0
vq q 0 0.6
xdut vdd vss vdd vdd vss ramp q out osc_cmc

.control
set num_threads=1
let found = vector(6)
op
let found[0] = (@n.xdut.xmn0.nsg13_lv_nmos[cgg] + @n.xdut.xmn0.nsg13_lv_nmos[cgsol] + @n.xdut.xmn0.nsg13_lv_nmos[cgdol])*1e15
let found[1] = @n.xdut.xmn0.nsg13_lv_nmos[cgd]*1e15
let found[2] = @n.xdut.xmn0.nsg13_lv_nmos[cgdol]*1e15
alter vg dc = trip
op
let found[3] = (@n.xdut.xmn0.nsg13_lv_nmos[cgg] + @n.xdut.xmn0.nsg13_lv_nmos[cgsol] + @n.xdut.xmn0.nsg13_lv_nmos[cgdol])*1e15
let found[4] = @n.xdut.xmn0.nsg13_lv_nmos[cgd]*1e15
let found[5] = @n.xdut.xmn0.nsg13_lv_nmos[cgdol]*1e15
let cgg_off_ff = found[0]
let cgd_off_ff = found[1]
let cgdol_off_ff = found[2]
let cgg_trip_ff = found[3]
let cgd_trip_ff = found[4]
let cgdol_trip_ff = found[5]
echo cgg_off_ff = $&cgg_off_ff
echo cgd_off_ff = $&cgd_off_ff
echo cgdol_off_ff = $&cgdol_off_ff
echo cgg_trip_ff = $&cgg_trip_ff
echo cgd_trip_ff = $&cgd_trip_ff
echo cgdol_trip_ff = $&cgdol_trip_ff
.endc
.end
