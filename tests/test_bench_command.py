import os
import stat
import subprocess
import sys

import pytest

from conftest import ROOT


def blemra(*arguments, path=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "blemra", "bench", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, env=environment)


@pytest.fixture
def recorder(tmp_path):
    """A stand-in signoff on PATH that records its command line, so the command can be read without a run."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f"#!/bin/sh\necho \"$@\" > {tmp_path / 'called'}\necho 'write_margin_mv = 1'\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)

    def called():
        return (tmp_path / "called").read_text().split()
    return f"{folder}:{os.environ['PATH']}", called


@pytest.mark.parametrize("arguments, expected", [
    (["write", "--corner", "ss", "--temp", "125"],
     ["sim", "signoff/sram11t.toml", "write", "--corner", "ss_125", "--schematic"]),
    (["snm", "--corner", "fs", "--temp", "-40", "--extracted"],
     ["sim", "signoff/sram11t.toml", "snm", "--corner", "fs_m40"]),
    (["write", "--corner", "tt", "--temp", "27", "--vdd", "1.1"],
     ["sim", "signoff/sram11t.toml", "write", "--corner", "tt_27", "--schematic", "--at", "vdd=1.1"]),
    (["read", "--corner", "ss", "--temp", "-40", "--extracted"],
     ["sim", "signoff/sram11t.toml", "read", "--corner", "ss_m40"]),
])
def test_command_line(recorder, arguments, expected):
    path, called = recorder
    done = blemra(*arguments, path=path)
    assert done.returncode == 0, done.stderr
    assert called() == expected
    assert "write_margin_mv = 1" in done.stdout


def test_leak_runs_at_the_supply_of_its_row(recorder):
    path, called = recorder
    config = (ROOT / "signoff" / "sram11t.toml").read_text()
    if 'name = "leak"' not in config:
        pytest.fail("the configuration has no leak bench")
    done = blemra("leak", "--corner", "tt", "--temp", "27", path=path)
    assert done.returncode == 0, done.stderr
    assert called()[-2:] == ["--at", "vdd=0.6"]


@pytest.mark.parametrize("arguments, message", [
    (["nobench", "--corner", "ss", "--temp", "125"], "no bench named 'nobench'"),
    (["write", "--corner", "xx", "--temp", "27"], "invalid choice: 'xx'"),
    (["write", "--corner", "ss", "--temp", "100"], "no corner at ss and 100 C"),
    (["write", "--corner", "ss", "--temp", "hot"], "invalid int value: 'hot'"),
    (["write", "--corner", "ss", "--temp", "27", "--vdd", "0"], "--vdd 0.0 V is outside"),
])
def test_bad_names_exit_2_and_run_nothing(recorder, tmp_path, arguments, message):
    path, called = recorder
    done = blemra(*arguments, path=path)
    assert done.returncode == 2
    assert message in done.stderr
    assert not (tmp_path / "called").exists()


def test_missing_configuration_fails(recorder, tmp_path):
    path, called = recorder
    done = blemra("write", "--corner", "ss", "--temp", "27", "--config", "signoff/missing.toml", path=path)
    assert done.returncode == 1
    assert "signoff/missing.toml does not exist" in done.stderr
    assert not (tmp_path / "called").exists()


def test_missing_signoff_fails(tmp_path):
    done = blemra("write", "--corner", "tt", "--temp", "27", path=str(tmp_path))
    assert done.returncode == 1
    assert "signoff is not on PATH" in done.stderr


def test_runs_the_write_bench():
    done = blemra("write", "--corner", "tt", "--temp", "27")
    assert done.returncode == 0, done.stderr
    assert "write_margin_mv=" in done.stdout.replace(" ", "")
