"""List of built corners."""
import pytest

from conftest import UNBUILT, BuildMissing, built_corner, read_built_corners


def test_two_corners_in_order(tmp_path):
    path = tmp_path / "corners"
    path.write_text("hot_low_supply\ntt_025C_1v80\n")
    names = read_built_corners(path)
    print(f"{path}: {names}")
    assert names == ["hot_low_supply", "tt_025C_1v80"]


def test_missing_list_fails(tmp_path):
    with pytest.raises(BuildMissing, match=r"corners is missing: run `make lib` \(or `make all`\) first"):
        read_built_corners(tmp_path / "corners")


def test_empty_list_fails(tmp_path):
    path = tmp_path / "corners"
    path.write_text("\n")
    with pytest.raises(BuildMissing, match="names no corner: run `make lib`"):
        read_built_corners(path)


def test_unknown_corner_fails(tmp_path):
    path = tmp_path / "corners"
    path.write_text("hot_low_supply\nnokit_025C_1v80\n")
    with pytest.raises(BuildMissing, match="names nokit_025C_1v80, which .*corners.yaml lacks"):
        read_built_corners(path)


def test_corner_named_twice_fails(tmp_path):
    path = tmp_path / "corners"
    path.write_text("hot_low_supply\nhot_low_supply\n")
    with pytest.raises(BuildMissing, match="names hot_low_supply more than once"):
        read_built_corners(path)


def test_placeholder_fails_the_test():
    with pytest.raises(pytest.fail.Exception):
        built_corner(UNBUILT)
