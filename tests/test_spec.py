# Specification reader
import pytest

from readyramp import spec


def test_locked_corners_are_read(root):
    limits = spec.load(root / "signoff" / "osc32m.limits.toml")
    found = {corner["name"]: (corner["process"], corner["vdd"], corner["temp"], corner["res"], corner["cap"])
             for corner in limits.corners}
    assert found == {
        "tt": ("tt", 1.2, 27.0, "typ", "typ"),
        "slow_hot": ("ss", 1.08, 125.0, "wcs", "typ"),
        "fast_cold": ("ff", 1.32, -40.0, "bcs", "typ"),
        "sf_cap_wcs": ("sf", 1.2, 27.0, "typ", "wcs"),
        "fs_cap_bcs": ("fs", 1.2, 27.0, "typ", "bcs"),
    }
    assert limits.kit == "ihp-sg13g2"
    assert "freq_mid" in [row["name"] for row in limits.rows]


def test_missing_file_raises(tmp_path):
    with pytest.raises(spec.SpecError, match="does not exist"):
        spec.load(tmp_path / "osc32m.limits.toml")


@pytest.mark.parametrize("name, says", [
    ("spec_no_process.toml", "corner 'slow_hot' has no process"),
    ("spec_no_vdd.toml", "corner 'tt' has no vdd"),
    ("spec_no_temp.toml", "corner 'tt' has no temp"),
    ("spec_unknown_process.toml", "corner 'slow_hot' has unknown process 'sss'"),
    ("spec_nokit.toml", "kit 'nokit' is not one that ready-ramp can use"),
    ("spec_garbled.toml", "is not valid TOML"),
    ("spec_unknown_row_corner.toml", "row 'freq_mid' names corner 'typical'"),
])
def test_bad_specification_raises(cases, name, says):
    with pytest.raises(spec.SpecError, match=says):
        spec.load(cases / name)


def test_unknown_corner_name_raises(root):
    limits = spec.load(root / "signoff" / "osc32m.limits.toml")
    with pytest.raises(spec.SpecError, match="no corner 'typical'"):
        limits.corner("typical")
