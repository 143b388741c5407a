"""The typical parameter table against the digest of the sources it is measured from."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import measure_blocks  # noqa: E402

TABLE = ROOT / "model/params_tt.txt"
RING_PATCH = ROOT / "tests/cases/digest_ring_device.patch"
SMALL = {"circuits/one.spice": b"abc\n", "circuits/two.spice": b"* two\n"}
SMALL_DIGEST = "df111eb6f2fb3d39faab105d9e0776e0a4ced2da6641739894576bc002871b49"


def write_files(folder, files):
    for name, content in files.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_bytes(content)


def copy_sources(folder):
    for name in measure_blocks.digest_sources():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, folder / name)


# TABLE IN THE TREE

def test_typical_table_matches_its_sources():
    try:
        measure_blocks.check_digest(TABLE)
    except measure_blocks.MeasureError as error:
        pytest.fail(str(error), pytrace=False)


def test_digest_covers_every_deck_that_the_measurement_runs():
    source = (ROOT / "scripts/measure_blocks.py").read_text()
    assert set(re.findall(r'run_deck\("(\w+)"', source)) == set(measure_blocks.DECKS)
    for name in measure_blocks.digest_sources():
        assert (ROOT / name).is_file(), name


def test_deck_outside_the_digest_is_refused(tmp_path):
    with pytest.raises(measure_blocks.MeasureError, match="not in DECKS"):
        measure_blocks.run_deck("ring", tmp_path)


# DIGEST FUNCTION

def test_known_files_give_a_fixed_digest(tmp_path):
    write_files(tmp_path, SMALL)
    assert measure_blocks.source_digest(tmp_path, list(SMALL)) == SMALL_DIGEST


def test_one_changed_byte_changes_the_digest(tmp_path):
    write_files(tmp_path, dict(SMALL, **{"circuits/two.spice": b"* twO\n"}))
    assert measure_blocks.source_digest(tmp_path, list(SMALL)) != SMALL_DIGEST


def test_renamed_file_changes_the_digest(tmp_path):
    renamed = {"circuits/one.spice": SMALL["circuits/one.spice"], "circuits/three.spice": SMALL["circuits/two.spice"]}
    write_files(tmp_path, renamed)
    assert measure_blocks.source_digest(tmp_path, list(renamed)) != SMALL_DIGEST


def test_missing_source_is_an_error(tmp_path):
    write_files(tmp_path, {"circuits/one.spice": SMALL["circuits/one.spice"]})
    with pytest.raises(measure_blocks.MeasureError, match="circuits/two.spice"):
        measure_blocks.source_digest(tmp_path, list(SMALL))

    copy_sources(tmp_path)
    (tmp_path / "scripts/merge_fingers.py").unlink()
    with pytest.raises(measure_blocks.MeasureError, match="merge_fingers.py"):
        measure_blocks.check_digest(TABLE, tmp_path)


# DIGEST LINE

def test_table_without_a_digest_line_fails(tmp_path):
    table = tmp_path / "params.txt"
    table.write_text("".join(line + "\n" for line in TABLE.read_text().splitlines()
                             if not line.startswith(measure_blocks.DIGEST_MARK)))
    with pytest.raises(measure_blocks.MeasureError, match="one is needed"):
        measure_blocks.check_digest(table)


def test_digest_line_sits_under_the_header_and_reads_back(tmp_path):
    params = measure_blocks.read_parameters(TABLE)
    table = tmp_path / "params.txt"
    table.write_text(measure_blocks.format_parameters(params, "# test table", SMALL_DIGEST))
    assert table.read_text().splitlines()[1] == f"{measure_blocks.DIGEST_MARK} {SMALL_DIGEST}"
    assert measure_blocks.table_digest(table) == SMALL_DIGEST
    assert measure_blocks.read_parameters(table)["lpf_r"] == params["lpf_r"]


# PLANTED RING CHANGE

def test_changed_ring_device_is_reported(tmp_path):
    copy_sources(tmp_path)
    assert measure_blocks.source_digest(tmp_path) == measure_blocks.source_digest()

    with RING_PATCH.open() as patch:
        applied = subprocess.run(["/usr/bin/patch", "-p1", "--forward", "--batch", "-d", str(tmp_path)], stdin=patch,
                                 capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert "patching file circuits/ring.spice" in applied.stdout
    assert (tmp_path / "circuits/ring.spice").read_bytes() != (ROOT / "circuits/ring.spice").read_bytes()

    assert measure_blocks.source_digest(tmp_path) != measure_blocks.source_digest()
    with pytest.raises(measure_blocks.MeasureError, match="regenerate it") as caught:
        measure_blocks.check_digest(TABLE, tmp_path)
    assert "model/params_tt.txt" in str(caught.value)
    assert "--write-table model/params_tt.txt" in str(caught.value)
