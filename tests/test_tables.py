# Device tables
from concurrent.futures import ThreadPoolExecutor

import pytest

from readyramp import kit, spec, spice, tables

# Small grid around one checked point, so a corner builds in well under a second
TINY = {
    "l": [0.3, 0.5, 0.7, 1.0],
    "vgs": [0.35, 0.65, 0.025],
    "vds": [0.225, 0.825, 0.2],
    "vsb": [0.0, 0.2, 0.4, 0.6],
    "temp": [-40.0, 27.0, 85.0, 125.0],
}
OPERATING_POINT = ("ids", "gm", "gds", "vth", "vdss", "cgg", "cgd", "cgsol", "cgdol", "cdd", "cjd")
POINT = {"l": 0.5, "vgs": 0.5, "vds": 0.625, "vsb": 0.4, "temp": 125.0}

OP_DECK = """operating point of one device of each kind
.lib cornerMOSlv.lib mos_tt
.temp {temp}
vg g 0 {vgs}
vd d 0 {vds}
vb b 0 {nvsb}
vgp gp 0 {nvgs}
vdp dp 0 {nvds}
vbp bp 0 {vsb}
xn d g 0 b sg13_lv_nmos w=1u l={l}u
xp dp gp 0 bp sg13_lv_pmos w=1u l={l}u
.control
set num_threads=1
op
{prints}
.endc
.end
"""


@pytest.fixture(scope="module")
def corner(request):
    root = request.config.rootpath
    return spec.load(root / "signoff" / "osc32m.limits.toml").corner("tt")


@pytest.fixture(scope="module")
def tiny(tmp_path_factory, corner):
    root = tmp_path_factory.mktemp("tables")
    print("building a tiny table at tt")
    with ThreadPoolExecutor(max_workers=1) as executor:
        assert tables.build([corner], root, executor, grid=TINY) == {"tt": "built"}
    return root


def direct_op(folder):
    """Run the kit's devices at POINT in their own ngspice process; return the tables' quantities."""
    prints, names = [], []
    for kind in tables.KINDS:
        for quantity in OPERATING_POINT:
            name = f"{kind}_{quantity}"
            names.append(name)
            prints += [f"let {name} = @n.x{kind[0]}.nsg13_lv_{kind}[{quantity}]", f"echo {name} = $&{name}"]
    deck = OP_DECK.format(nvsb=-POINT["vsb"], nvgs=-POINT["vgs"], nvds=-POINT["vds"], prints="\n".join(prints),
                          **POINT)
    values = spice.run(deck, folder, figures=names).values
    expected = {}
    for kind in tables.KINDS:
        value = lambda quantity, kind=kind: values[f"{kind}_{quantity}"]
        expected[kind] = tables.op_quantities(value)
        expected[kind]["gm_id"] = value("gm") / abs(value("ids"))
    return expected


def test_table_matches_operating_point(tiny, tmp_path):
    table = tables.load("tt", tiny)
    expected = direct_op(tmp_path / "op")
    for kind in tables.KINDS:
        for quantity in tables.QUANTITIES:
            found = table.lookup(kind, quantity, **POINT)
            print(f"{kind} {quantity}: table {found:.6g}, operating point {expected[kind][quantity]:.6g}")
            assert found == pytest.approx(expected[kind][quantity], rel=0.01)


def test_vgs_for_inverts_lookup(tiny):
    table = tables.load("tt", tiny)
    for kind in tables.KINDS:
        current = table.lookup(kind, "id_w", 0.6, 0.45, 0.5, 0.3, 80.0)
        assert table.vgs_for(kind, current, 0.6, 0.5, 0.3, 80.0) == pytest.approx(0.45, abs=1e-5)


@pytest.mark.parametrize("query, axis", [
    ({"l": 0.2}, "l"),
    ({"vgs": 0.7}, "vgs"),
    ({"vds": 0.1}, "vds"),
    ({"vsb": 0.7}, "vsb"),
    ({"temp": -50.0}, "temp"),
])
def test_query_outside_grid_raises(tiny, query, axis):
    table = tables.load("tt", tiny)
    with pytest.raises(tables.TableError, match=f"asked at {axis} = "):
        table.lookup("nmos", "gm_id", **{**POINT, **query})


def test_current_outside_table_raises(tiny):
    table = tables.load("tt", tiny)
    with pytest.raises(tables.TableError, match="outside the table of corner tt"):
        table.vgs_for("nmos", 1e-3, 0.5, 0.625)
    with pytest.raises(tables.TableError, match="outside the table of corner tt"):
        table.vgs_for("pmos", 1e-12, 0.5, 0.625)


def test_unknown_kind_and_quantity_raise(tiny):
    table = tables.load("tt", tiny)
    with pytest.raises(tables.TableError, match="device kind"):
        table.lookup("npn", "id_w", **POINT)
    with pytest.raises(tables.TableError, match="table quantity"):
        table.lookup("nmos", "gmb", **POINT)


def test_cache_reused_then_rebuilt_on_new_checksum(tiny, corner, monkeypatch):
    path = tiny / "tt.npz"
    stamp = path.stat().st_mtime_ns
    with ThreadPoolExecutor(max_workers=1) as executor:
        assert tables.build([corner], tiny, executor, grid=TINY) == {"tt": "reused"}
    assert path.stat().st_mtime_ns == stamp

    # change one model file's checksum as an updated kit would
    original = kit.checksums

    def changed(corner, parts=kit.PARTS):
        sums = original(corner, parts)
        sums["libs.tech/ngspice/models/sg13g2_moslv_parm.lib"] = "0" * 64
        return sums

    monkeypatch.setattr(kit, "checksums", changed)
    with pytest.raises(tables.TableError, match="out of date"):
        tables.load("tt", tiny)
    with ThreadPoolExecutor(max_workers=1) as executor:
        assert tables.build([corner], tiny, executor, grid=TINY) == {"tt": "built"}
    assert path.stat().st_mtime_ns != stamp
    tables.load("tt", tiny)


def test_cache_rebuilt_on_new_grid(tmp_path, corner):
    with ThreadPoolExecutor(max_workers=1) as executor:
        assert tables.build([corner], tmp_path, executor, grid=TINY) == {"tt": "built"}
        wider = {**TINY, "vsb": [0.0, 0.2, 0.4, 0.5]}
        assert tables.build([corner], tmp_path, executor, grid=wider) == {"tt": "built"}
        assert tables.build([corner], tmp_path, executor, grid=wider) == {"tt": "reused"}
    assert list(tables.load("tt", tmp_path).axes["vsb"]) == [0.0, 0.2, 0.4, 0.5]


def test_missing_corner_raises(tiny):
    with pytest.raises(tables.TableError, match="no device tables for corner 'slow_hot'"):
        tables.load("slow_hot", tiny)


def test_nokit_raises(tiny, corner, tmp_path):
    wrong = {**corner, "kit": "nokit"}
    with pytest.raises(kit.KitError, match="kit 'nokit' is not one that ready-ramp can use"):
        tables.load(wrong, tiny)
    with pytest.raises(kit.KitError, match="kit 'nokit'"):
        tables.build([wrong], tmp_path, grid=TINY)
    with pytest.raises(kit.KitError, match="kit 'nokit'"):
        kit.corner_libraries(wrong)


def test_corner_model_sections(corner):
    slow_hot = {"name": "slow_hot", "kit": "ihp-sg13g2", "process": "ss", "res": "wcs", "cap": "typ"}
    assert kit.corner_libraries(slow_hot) == [
        ".lib cornerMOSlv.lib mos_ss",
        ".lib cornerRES.lib res_wcs",
        ".lib cornerCAP.lib cap_typ",
    ]
    names = [path.name for path in kit.corner_files(corner, ("mos",))]
    assert names[:3] == ["cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib"]
    assert "psp103.osdi" in names
    sums = kit.checksums(corner, ("mos",))
    assert all(len(value) == 64 for value in sums.values())
    with pytest.raises(kit.KitError, match="process 'xx'"):
        kit.corner_libraries({**corner, "process": "xx"})


def test_command_line_refuses_nokit(cases, tmp_path, capsys):
    from readyramp import cli
    with pytest.raises(SystemExit) as stop:
        cli.main(["tables", "--spec", str(cases / "spec_nokit.toml"), "--out", str(tmp_path)])
    assert stop.value.code == 2
    assert "kit 'nokit'" in capsys.readouterr().err


@pytest.mark.parametrize("earlier", [False, True])
def test_command_line_without_ngspice_leaves_nothing(cases, tmp_path, capsys, monkeypatch, earlier):
    from readyramp import cli
    out = tmp_path / "tables"
    if earlier:
        (out / "run" / "tt").mkdir(parents=True)
        (out / "run" / "tt" / "run.log").write_text("log of an earlier run\n")
    empty = tmp_path / "bin"
    empty.mkdir()
    before = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*"))
    monkeypatch.setenv("PATH", str(empty))
    print(f"building tt into {out} with PATH={empty}")
    with pytest.raises(SystemExit) as stop:
        # build in a pool of tables' own, and in the one that --jobs makes
        cli.main(["tables", "--out", str(out), "--corner", "tt", *(["--jobs", "1"] if earlier else [])])
    assert stop.value.code == 2
    assert "ngspice is not on PATH" in capsys.readouterr().err
    assert sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*")) == before
    if earlier:
        assert (out / "run" / "tt" / "run.log").read_text() == "log of an earlier run\n"
