# ------------------------------------------------------------------------------
# test_mismatch_table.py : per-seed table and worst seed of a mismatch run
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import mismatch_table  # noqa: E402
from records import RecordError  # noqa: E402


def write_sample(folder, seed, image, offset=-55.0, skip=None, extra="", corner="typical"):
    path = folder / f"{corner}_sample_{seed}"
    path.mkdir(parents=True)
    figures = {"image_dbc": image, "offset_dbc": offset, "gain_diff_pct": 0.1,
               "offset_diff_mv": -1.5, "skew_ps": 2.0, "gate_skew_ps": 0.5,
               "spice_cpu_s": 55.0}
    lines = [f"{name} = {value}" for name, value in figures.items() if name != skip]
    (path / "command.log").write_text("\n".join(["ngspice done"] + lines) + "\n" + extra)


@pytest.mark.parametrize("images, worst", [((-60.0, -52.5, -70.0), 2),
                                           ((-52.5, -60.0, -70.0), 1),
                                           ((-70.0, -60.0, -52.5), 3)])
def test_worst_image_seed_in_any_order(tmp_path, images, worst):
    for seed, image in enumerate(images, start=1):
        write_sample(tmp_path, seed, image, offset=-40.5 - seed)
    samples = mismatch_table.read_run(str(tmp_path))
    assert mismatch_table.worst_seed(samples, "image_dbc") == worst
    assert mismatch_table.worst_seed(samples, "offset_dbc") == 1


def test_command_prints_the_worst_seed(tmp_path):
    for seed, image in enumerate((-61.0, -58.0), start=1):
        write_sample(tmp_path, seed, image)
    result = subprocess.run([sys.executable, "scripts/mismatch_table.py", str(tmp_path),
                             "--worst", "image_dbc"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.strip() == "2"


def test_corner_reads_its_own_samples(tmp_path):
    for seed, offset in enumerate((-45.0, -38.5), start=1):
        write_sample(tmp_path, seed, -60.0, offset=offset, corner="fast")
    for seed, offset in enumerate((-41.0, -47.0), start=1):
        write_sample(tmp_path, seed, -60.0, offset=offset)
    assert mismatch_table.worst_seed(mismatch_table.read_run(str(tmp_path), "fast"),
                                     "offset_dbc") == 2
    result = subprocess.run([sys.executable, "scripts/mismatch_table.py", str(tmp_path),
                             "--corner", "typical", "--worst", "offset_dbc"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.strip() == "1"
    with pytest.raises(RecordError, match="no slow sample"):
        mismatch_table.read_run(str(tmp_path), "slow")


def test_table_lists_every_seed(tmp_path):
    for seed in (1, 2):
        write_sample(tmp_path, seed, -60.0 - seed)
    text = mismatch_table.table(mismatch_table.read_run(str(tmp_path)))
    assert "worst image_dbc: -61.00 at seed 1" in text
    assert len(text.splitlines()) == 5


@pytest.mark.parametrize("damage", ["missing", "garbled", "twice"])
def test_missing_or_garbled_figure_fails(tmp_path, damage):
    write_sample(tmp_path, 1, -60.0)
    if damage == "missing":
        write_sample(tmp_path, 2, -60.0, skip="skew_ps")
    elif damage == "garbled":
        write_sample(tmp_path, 2, "-6O.0")
    else:
        write_sample(tmp_path, 2, -60.0, extra="image_dbc = -59.0\n")
    with pytest.raises(RecordError):
        mismatch_table.read_run(str(tmp_path))


def test_missing_seed_or_folder_fails(tmp_path):
    write_sample(tmp_path, 1, -60.0)
    write_sample(tmp_path, 3, -60.0)
    with pytest.raises(RecordError, match="seeds"):
        mismatch_table.read_run(str(tmp_path))
    with pytest.raises(RecordError):
        mismatch_table.read_run(str(tmp_path / "none"))
    result = subprocess.run([sys.executable, "scripts/mismatch_table.py", str(tmp_path / "none")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
