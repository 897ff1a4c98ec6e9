# Device tables

The sizing model reads sg13_lv_nmos and sg13_lv_pmos from tables rather than from ngspice. `ready-ramp tables` builds one table file per corner of the specification under build/tables/. Each corner is one ngspice process with one model load: the deck holds one device of each kind at every width and length, and its control block steps the temperature with `option temp` and the body bias with `alter`, running a two-source DC sweep of VGS and VDS at each step and writing it with `wrdata`.

## Grid

| Axis | Values |
|---|---|
| W | 0.5, 1, 2, 4 um |
| L | 0.13, 0.15, 0.18, 0.22, 0.26, 0.3, 0.4, 0.5, 0.7, 1, 1.4, 2, 3, 4, 6, 8, 12, 16, 24, 32 um |
| \|VGS\| | 0 to 1.35 V in 25 mV (55 points) |
| \|VDS\| | 25 mV to 1.325 V in 50 mV (27 points) |
| \|VSB\| | 0, 0.2, 0.4, 0.6 V |
| Temperature | −40, 0, 27, 85 and 125 °C, and the corner's own temperature |

The lengths are denser below 0.3 um, where the threshold voltage of both devices changes fastest with L. They reach 32 um because the trim unit needs that length (*Trim unit mismatch*). The temperatures include 0 and 85 °C because characterisation adds them to the drift study.

## Quantities

PMOS values are magnitudes, so you use the same sign convention for both kinds.

| Quantity | Unit | Definition |
|---|---|---|
| id_w | A/um | \|ids\| / W, the channel current of the PSP model |
| gm_id | 1/V | d ln(id_w) / d\|VGS\| of the interpolated table |
| vth | V | \|vth\| of the PSP model |
| vdsat | V | \|vdss\| of the PSP model |
| gds_w | S/um | gds / W |
| cgg_w | F/um | (cgg + cgsol + cgdol) / W, intrinsic gate capacitance with both overlaps |
| cdd_w | F/um | (cdd + cgdol + cjd) / W, with the drain overlap and the drain junction of a one-finger device at the kit's default drain area |

gm/ID is taken as the slope of ln ID rather than as the model's gm over ID. Where the channel current is tiny (down to 2e-17 A/um for PMOS below 0.15 V of \|VGS\|), leakage terms make the model's gm negative, and gm over ID reaches about −1e5 1/V. A spline through those points rings into the bias points around them. The slope of ln ID agrees with the model's gm over ID to within 0.25 % at every checked point above 0.25 V.

## Using the tables

    from readyramp import tables
    table = tables.load("tt")
    table.lookup("nmos", "gm_id", l=0.5, vgs=0.45, vds=0.6, vsb=0.0, temp=27.0)
    table.vgs_for("nmos", id_w=2e-6, l=0.5, vds=0.6, vsb=0.0, temp=27.0)

| Call | Returns |
|---|---|
| `tables.load(corner, root="build/tables")` | the tables of one corner (a name or a corner of the specification) |
| `.lookup(kind, quantity, l, vgs, vds, vsb=0.0, temp=27.0, w=1.0)` | one quantity at one point, w and l in um and voltages as magnitudes |
| `.vgs_for(kind, id_w, l, vds, vsb=0.0, temp=27.0, w=1.0)` | the \|VGS\| at which the device carries id_w, solved with scipy's brentq |
| `tables.build(corners, root="build/tables", executor=None)` | builds or reuses every corner, on a process pool of min(cores, corners) by default |

Every quantity is a tensor-product cubic spline (scipy NdBSpline, not-a-knot) over temperature, VSB, ln W, ln L, VGS and VDS, with id_w and gds_w splined as logarithms. A query outside the grid raises TableError and is never extrapolated, and so does a current outside the table's range in `vgs_for`. Below 25 mV of VDS the caller must supply its own form. Widths between the grid points are interpolated in ln W, and a width outside 0.5 to 4 um raises.

## Cache

A table file stores the sha256 of every kit file that the corner's deck reads (cornerMOSlv.lib and the files it includes, the kit's .spiceinit and the OSDI models that it loads), the grid and the deck text, in one key. `ready-ramp tables` rebuilds a corner when its key changes and reuses it otherwise. `tables.load` refuses a file whose key no longer matches the installed kit, so stale tables are never read. The run folder of each corner (build/tables/run/) keeps the deck and the ngspice log.

## Build time

The five corners of the specification were built on 2026-12-24 on an 8-core AMD EPYC machine, five corners side by side:

    rm -rf build/tables
    time python3 -m readyramp.cli tables

| Figure | Value |
|---|---|
| Wall time | 152 s |
| ngspice CPU time, all corners | 594 core-s (113 to 127 per corner) |
| CPU time with Python reading and writing | 685 core-s |
| A second run with nothing changed | under 1 s, every corner reused |
| Table files | about 900 MB for five corners |

Each corner holds 160 devices at 1485 bias points for each of 20 temperature and body-bias steps. Before the width axis and the lengths above 8 um were added, the same build took 30 s and 109 core-s at W = 1 um alone. The model's figures in *Model against the extracted core* came out the same on the extended tables. On a 2-core machine you can expect about 5 minutes.

## Cost against one run per point

`benches/table_cost.py` measures, in one run, the same grid slice built both ways at tt: a table of one length (1 um, both kinds), VSB = 0 V and 27 °C over 28 VGS points (50 mV steps) by 14 VDS points (100 mV steps), against 392 ngspice runs, one for each operating point, with the same two devices. CPU time is read with `resource.getrusage(RUSAGE_CHILDREN)` around each half, so it counts the ngspice processes only. The `wait4` figure of every run gives the same totals.

    /usr/bin/time -f "wall %e s, user %U s, system %S s" python3 benches/table_cost.py > runs/raw/tables_cost.txt 2>&1

Run on 2026-12-24:

| Figure | Table | One run per point |
|---|---|---|
| ngspice runs | 1 | 392 |
| CPU time | 0.209 core-s | 58.1 core-s |
| Ratio | 1 | 278 |

The table half is a single run of about 0.2 s, so its CPU time moves with the load of the machine. Two more runs of the same command that day (with `--off-grid 25`) gave ratios of 362 and 331. Nearly all of a single-point run is the model load, so the ratio grows with the size of the slice.

The two methods agree to within 0.0005 % in every quantity but gm/ID, which differs by up to 0.27 % above 0.25 V of VGS because the slice's VGS step is 50 mV rather than the tables' 25 mV.

## Accuracy between grid points

These accuracy figures were measured at W = 1 um on the tables built before the width axis was added, and were not measured again since. The same script runs 100 random operating points of the tt table (fixed seed 1, L from 0.13 to 8 um on a log scale, \|VGS\| from 0.25 to 1.3 V, \|VDS\| from 0.05 to 1.3 V, \|VSB\| from 0 to 0.6 V and −40 to 125 °C), each in its own ngspice process, and compares them with the tables.

| Quantity | NMOS median | NMOS largest | PMOS median | PMOS largest |
|---|---|---|---|---|
| id_w | 0.006 % | 0.73 % | 0.010 % | 0.83 % |
| gm_id | 0.003 % | 0.15 % | 0.007 % | 0.22 % |
| vth | 0.001 % | 0.06 % | 0.001 % | 0.01 % |
| vdsat | 0.001 % | 0.03 % | 0.002 % | 0.15 % |
| gds_w | 0.010 % | 1.85 % | 0.029 % | 1.26 % |
| cgg_w | 0.004 % | 0.09 % | 0.006 % | 0.35 % |
| cdd_w | 0.002 % | 0.56 % | 0.001 % | 0.87 % |

The largest errors sit at low VDS (below about 0.15 V) and at short lengths, where the current and gds change fastest between grid points. A bias point at a grid temperature and a grid VSB, which includes every corner, is interpolated in L, VGS and VDS only.

## Width

The kit's devices do not scale exactly with W, and near threshold the difference is large. The same script compares \|ID\|/W of single devices of other widths with the W = 1 um table, at \|VDS\| = 0.6 V, 27 °C and tt, with \|VGS\| = 0.5 V for NMOS and 0.6 V for PMOS (both near threshold at short L).

| Device | L (um) | W = 0.15 um | W = 0.3 um | W = 0.5 um | W = 2 um | W = 5 um |
|---|---|---|---|---|---|---|
| nmos | 0.13 | +62.1 % | −19.2 % | −15.3 % | +19.4 % | +53.7 % |
| nmos | 0.5 | +21.9 % | +0.9 % | −1.9 % | +6.0 % | +21.2 % |
| nmos | 2 | +14.6 % | +3.1 % | +0.1 % | +3.8 % | +15.4 % |
| pmos | 0.13 | +40.1 % | −15.8 % | −7.7 % | +2.9 % | +3.1 % |
| pmos | 0.5 | +11.5 % | +7.7 % | +5.3 % | −4.9 % | −9.4 % |
| pmos | 2 | +13.5 % | +13.5 % | +8.0 % | −6.2 % | −11.4 % |

Width is therefore an axis of the tables, with the four widths above. The lengths and widths of the design all fall inside it (0.5 to 4 um). With the W = 1 um table alone, the model put Vgs0 of NM0 (w=2u l=1u) 5.5 mV high at tt, and with the width axis it agrees with the trip bench to within 0.02 % (*Model against the extracted core*).
