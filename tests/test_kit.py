import pytest

from gapass.kit import KitError, find_kit


def test_unknown_kit_is_nokit():
    with pytest.raises(KitError, match=r"^nokit") as e:
        find_kit("nokit")
    assert "'nokit'" in str(e.value)       # the name asked for, not only the prefix


def test_missing_kit_is_nokit(tmp_path):
    with pytest.raises(KitError, match=r"^nokit"):
        find_kit("ihp-sg13g2", pdk_root=str(tmp_path))


def test_incomplete_kit_is_nokit(tmp_path):
    (tmp_path / "ihp-sg13g2" / "libs.tech").mkdir(parents=True)
    with pytest.raises(KitError, match=r"^nokit"):
        find_kit("ihp-sg13g2", pdk_root=str(tmp_path))


def test_kit_found():
    kit = find_kit("ihp-sg13g2")
    assert all(p.exists() for p in kit.osdi)
    assert "set num_threads=1" in kit.spiceinit()
