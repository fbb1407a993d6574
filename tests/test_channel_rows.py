# ----------------------------------------------------------------------------
# test_channel_rows.py   channel bench figures held to their limits
# ----------------------------------------------------------------------------

import re
import subprocess

import pytest

from spice import root

# Specification, section 2, and the locked channel_loss and channel_fext rows.
LOSS_DB = (3.8, 4.2)
FEXT_DB = (-26.0, -24.0)


def run_channel_bench(folder):
    """The channel bench deck as signoff runs it, less the transistor header it never uses."""
    deck = (root / "benches" / "channel.sp").read_text().replace("$ROOT", str(root))
    (folder / "channel.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    process = subprocess.run(["ngspice", "-b", "channel.sp"], cwd=folder, capture_output=True, text=True,
                             timeout=300, stdin=subprocess.DEVNULL)
    assert process.returncode == 0, process.stderr[-2000:]
    return process.stdout


def figures(log, name):
    return [float(value) for value in re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)]


@pytest.fixture(scope="module")
def channel_log(tmp_path_factory):
    return run_channel_bench(tmp_path_factory.mktemp("channel"))


def test_loss_within_limits(channel_log):
    loss = figures(channel_log, "loss_db")
    assert len(loss) == 1
    assert LOSS_DB[0] <= loss[0] <= LOSS_DB[1]


def test_coupling_from_each_neighbour_within_limits(channel_log):
    coupling = figures(channel_log, "fext_db")
    assert len(coupling) == 2
    for value in coupling:
        assert FEXT_DB[0] <= value <= FEXT_DB[1]
