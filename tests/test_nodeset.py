import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("nodeset", ROOT / "tools" / "nodeset.py")
nodeset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(nodeset)


def write_run(folder, vdd, rng, nodes):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at tt\n.param vdd={vdd}\n.temp 27\n.param rng={rng}\n")
    names = " ".join(nodes)
    values = " ".join(f"{value:g}" for value in nodes.values())
    (folder / "listing.dat").write_text(f" time {names}\n 1e-6 {values}\n 2e-6 {values}\n")


def write_corners(root, nodes):
    for vdd in (2.97, 3.3, 3.63):
        for rng in (0, 1):
            write_run(root / f"{vdd}_{rng}", vdd, rng, nodes)


def test_merged_runs_keep_both_netlists_and_the_first_folder_wins(tmp_path):
    write_corners(tmp_path / "extracted", {"xdut.xblocks.xcore.sense1": 2.30, "xdut.xblocks.xcore.x214.t": 0.001})
    write_corners(tmp_path / "schematic", {"xdut.xblocks.xcore.sense1": 2.10, "xdut.xblocks.xcore.xcfilter.1": 2.32})
    table = nodeset.collect([tmp_path / "extracted", tmp_path / "schematic"])
    _, nodes = table[(("vdd", 3.3), 0)]
    assert nodes == {"xdut.xblocks.xcore.sense1": 2.30, "xdut.xblocks.xcore.x214.t": 0.001,
                     "xdut.xblocks.xcore.xcfilter.1": 2.32}
    # the other order takes the schematic's value where both hold the node
    _, nodes = nodeset.collect([tmp_path / "schematic", tmp_path / "extracted"])[(("vdd", 3.3), 0)]
    assert nodes["xdut.xblocks.xcore.sense1"] == 2.10


def test_two_runs_of_one_set_in_one_folder_fail(tmp_path):
    write_corners(tmp_path / "runs", {"xdut.vptat": 0.42})
    write_run(tmp_path / "runs" / "again", 3.3, 0, {"xdut.vptat": 0.43})
    with pytest.raises(SystemExit):
        nodeset.collect([tmp_path / "runs"])


def test_a_missing_corner_or_an_empty_folder_fails(tmp_path):
    write_run(tmp_path / "runs" / "only", 3.3, 0, {"xdut.vptat": 0.42})
    with pytest.raises(SystemExit):
        nodeset.collect([tmp_path / "runs"])
    (tmp_path / "empty").mkdir()
    with pytest.raises(SystemExit):
        nodeset.collect([tmp_path / "empty"])
