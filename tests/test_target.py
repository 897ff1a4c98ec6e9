# Target specification reader
import re

import pytest

from readyramp import spec


@pytest.mark.parametrize("name, ibias1, idd", [
    ("osc32m", 4.4, 80.0),
    ("osc32m_lp", 3.5, 60.0),
    ("osc32m_hc", 7.0, 80.0),
])
def test_committed_targets_are_read(root, name, ibias1, idd):
    target = spec.load_target(root / "specs" / f"{name}.toml")
    assert (target.name, target.kit) == (name, "ihp-sg13g2")
    assert (target.freq_mhz, target.accuracy_pct) == (32.0, 1.0)
    assert (target.vdd_min, target.vdd, target.vdd_max) == (1.08, 1.2, 1.32)
    assert (target.temp_min, target.temp_nominal, target.temp_max) == (-40.0, 27.0, 125.0)
    assert (target.trim_bits, target.step_max_pct, target.cal_step_pct) == (5, 1.5, 1.2)
    assert (target.idd_max_ua, target.clk_load_ff) == (idd, 20.0)
    assert (target.ibias1_ua, target.ramp_cap_l_um) == (ibias1, 10.0)

    # check the derived figures
    assert (target.codes, target.mid_code) == (32, 16)
    assert target.low_mhz == pytest.approx(31.68)
    assert target.high_mhz == pytest.approx(32.32)


def test_missing_target_raises(tmp_path):
    with pytest.raises(spec.TargetError, match="does not exist"):
        spec.load_target(tmp_path / "osc32m.toml")


def test_garbled_target_raises(cases):
    with pytest.raises(spec.TargetError, match="target_garbled.toml is not valid TOML"):
        spec.load_target(cases / "target_garbled.toml")


@pytest.mark.parametrize("old, new, says", [
    ("accuracy_pct = 1.0\n", "", "[frequency] accuracy_pct is missing"),
    ("step_max_pct = 1.5", "step_max_pc = 1.5", "[trim] step_max_pc is not a known key"),
    ("target_mhz = 32.0", "target_mhz = true", "[frequency] target_mhz must be a finite number, got True"),
    ("bits = 5", "bits = 2.5", "[trim] bits must be a positive integer, got 2.5"),
    ("bits = 5", "bits = 0", "[trim] bits must be from 1 to 8, got 0"),
    ("bits = 5", "bits = 9", "[trim] bits must be from 1 to 8, got 9"),
    ("ibias1_ua = 4.4", "ibias1_ua = -4.4", "[choice] ibias1_ua must be positive, got -4.4"),
    ("min_v = 1.08", "min_v = 1.25", "[supply] min_v (1.25) is above nominal_v (1.2)"),
    ("max_c = 125.0", "max_c = 20.0", "[temperature] max_c (20) is below nominal_c (27)"),
    ("cal_step_pct = 1.2", "cal_step_pct = 1.6", "[trim] cal_step_pct (1.6) is above step_max_pct (1.5)"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit 'nokit' is not one that ready-ramp can use (known: ihp-sg13g2)"),
    ('name = "osc32m"', 'name = "osc 32m"', "name must be a plain identifier"),
])
def test_bad_target_raises(root, tmp_path, old, new, says):
    # edit one line of the committed target
    text = (root / "specs" / "osc32m.toml").read_text()
    assert text.count(old) == 1
    path = tmp_path / "osc32m.toml"
    path.write_text(text.replace(old, new))

    with pytest.raises(spec.TargetError, match=re.escape(f"{path}: {says}")):
        spec.load_target(path)
