# ngspice runner and output readers
import pytest

from readyramp import spice

# RC step whose ninth rising crossing never comes
RC_DECK = """rc step
v1 a 0 pulse(0 1 10n 1n 1n 10n 40n)
r1 a b 1k
c1 b 0 1p
.tran 0.1n 100n
.control
set num_threads=1
run
meas tran t1 when v(b)=0.5 rise=1
meas tran t9 when v(b)=0.5 rise=9
echo first_ns = $&t1
.endc
.end
"""


def read(cases, name, figures=(), may_fail=()):
    return spice.parse((cases / name).read_text(), figures, may_fail, source=name)


def test_measure_allowed_to_fail_is_none(cases):
    values = read(cases, "spice_measure_failed.txt", ["f_mhz", "t1"], ["g_mhz"])
    assert values == {"f_mhz": 8.90042e7, "t1": 1.123543e-08, "g_mhz": None}


def test_same_failure_not_allowed_raises(cases):
    with pytest.raises(spice.SpiceError, match="no value for g_mhz"):
        read(cases, "spice_measure_failed.txt", ["f_mhz", "g_mhz"])


def test_failed_measure_without_a_missing_figure_raises(cases):
    with pytest.raises(spice.SpiceError, match="reports an error: meas tran t9"):
        read(cases, "spice_measure_failed.txt", ["f_mhz"])


@pytest.mark.parametrize("name, figures, may_fail, says", [
    ("spice_garbled.txt", ["f_mhz"], [], "f_mhz = '8.9004#2E\\+07', which is not a number"),
    ("spice_garbled.txt", [], ["f_mhz"], "which is not a number"),
    ("spice_twice.txt", ["f_mhz"], [], "gives f_mhz 2 times"),
    ("spice_other_error.txt", ["f_mhz"], ["g_mhz"], "no such command available in batch mode"),
    ("empty.txt", ["f_mhz"], [], "no value for f_mhz"),
])
def test_bad_output_raises(cases, name, figures, may_fail, says):
    with pytest.raises(spice.SpiceError, match=says):
        read(cases, name, figures, may_fail)


def test_run_allowed_measure_comes_back_none(tmp_path):
    run = spice.run(RC_DECK, tmp_path / "allowed", figures=["first_ns", "t1"], may_fail=["t9"])
    assert run.values["t9"] is None
    assert run.values["t1"] == pytest.approx(run.values["first_ns"])
    assert (tmp_path / "allowed" / ".spiceinit").is_file()
    assert run.cpu_seconds > 0


def test_run_measure_not_allowed_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="no value for t9"):
        spice.run(RC_DECK, tmp_path / "strict", figures=["t1", "t9"])


def test_run_with_unknown_section_raises(tmp_path):
    deck = RC_DECK.replace("v1 a 0", ".lib cornerMOSlv.lib mos_zz\nv1 a 0")
    with pytest.raises(spice.SpiceError, match="section definition mos_zz not found"):
        spice.run(deck, tmp_path / "section", figures=["t1"])


def test_run_past_time_out_raises(tmp_path):
    deck = RC_DECK.replace(".tran 0.1n 100n", ".tran 1f 10m 0 1f")
    with pytest.raises(spice.SpiceError, match="time-out of 0.5 s"):
        spice.run(deck, tmp_path / "slow", figures=["t1"], timeout=0.5)


def test_deck_without_one_thread_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="num_threads=1"):
        spice.run(RC_DECK.replace("set num_threads=1\n", ""), tmp_path / "threads", figures=["t1"])


def test_iteration_limits_are_written(tmp_path):
    spice.run(RC_DECK, tmp_path / "limits", figures=["t1"], may_fail=["t9"], iterations={"itl4": 20})
    lines = (tmp_path / "limits" / "deck.sp").read_text().splitlines()
    assert lines[:2] == ["rc step", ".option itl1=100 itl2=50 itl4=20"]


def test_wrdata_is_read(cases):
    columns = spice.read_wrdata(cases / "wrdata_good.txt", names=["v(d)"], rows=3)
    assert list(columns) == ["v-sweep", "@n.xn0.nsg13_lv_nmos[ids]", "v(d)"]
    assert columns["@n.xn0.nsg13_lv_nmos[ids]"][2] == pytest.approx(1.30905431e-11)


@pytest.mark.parametrize("name, rows, says", [
    ("wrdata_garbled.txt", 3, "line 3 holds '6.767#2384e-12', which is not a number"),
    ("wrdata_ragged.txt", 3, "line 3 has 2 columns, the header has 3"),
    ("wrdata_short.txt", 3, "has 2 rows, expected 3"),
    ("wrdata_header_only.txt", None, "holds no data rows"),
    ("empty.txt", None, "holds no data rows"),
    ("wrdata_no_header.txt", 3, "has no header"),
    ("wrdata_nan.txt", 3, "not finite"),
])
def test_bad_wrdata_raises(cases, name, rows, says):
    with pytest.raises(spice.SpiceError, match=says):
        spice.read_wrdata(cases / name, rows=rows)


def test_missing_wrdata_column_raises(cases):
    with pytest.raises(spice.SpiceError, match="no column v\\(g\\)"):
        spice.read_wrdata(cases / "wrdata_good.txt", names=["v(g)"])
