import shutil
import subprocess

import pytest

from retab import ROOT


@pytest.fixture
def project(tmp_path):
    """A copy of the Makefile whose virtual environment counts as built, so that stand-ins can take each group."""
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copy(ROOT / "pyproject.toml", tmp_path)
    (tmp_path / ".venv").mkdir()
    (tmp_path / ".venv" / "ready").touch()
    return tmp_path


def stand_in(folder, name, body):
    path = folder / name
    path.write_text("#!/bin/bash\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


def signoff(folder, lines, status):
    return stand_in(folder, "signoff", "".join(f"echo '{line}'\n" for line in lines) + f"exit {status}")


def make(project, *arguments, **variables):
    command = ["make", "--no-print-directory", *arguments, *(f"{name}={value}" for name, value in variables.items())]
    return subprocess.run(command, cwd=project, capture_output=True, text=True, timeout=120)


GROUPS = ["time builds", "time tests", "time signoff", "time pending"]


def times(output):
    return [line.split(":")[0] for line in output.split("\n") if line.startswith("time ")]


@pytest.mark.parametrize("verdict", ["SIGNOFF OPEN driver (not signed off)", "SIGNOFF PASS driver"])
def test_check_passes_when_every_group_passes(project, verdict):
    done = make(project, "check", PYTHON="true", PYTEST="true", SIGNOFF=signoff(project, ["PASS  drc", verdict], 0))
    assert done.returncode == 0, done.stdout + done.stderr
    assert times(done.stdout) == GROUPS


@pytest.mark.parametrize("python, pytest_command, lines, status", [
    ("false", "true", ["SIGNOFF OPEN driver"], 0),
    ("true", "false", ["SIGNOFF OPEN driver"], 0),
    ("true", "true", ["FAIL  spec", "SIGNOFF FAIL driver"], 1),
    ("true", "true", ["SIGNOFF ERROR signoff/driver.toml"], 2),
    ("true", "true", ["SIGNOFF PARTIAL driver"], 0),
    ("true", "true", ["PASS  drc"], 0),
    ("true", "true", ["SIGNOFF OPEN driver", "Traceback (most recent call last):"], 0),
    ("true", "true", [], 0),
], ids=["builds", "tests", "fail", "error", "partial", "no-verdict", "after-verdict", "silent"])
def test_check_fails_when_a_group_fails(project, python, pytest_command, lines, status):
    done = make(project, "check", PYTHON=python, PYTEST=pytest_command, SIGNOFF=signoff(project, lines, status))
    assert done.returncode != 0
    assert times(done.stdout) == GROUPS


def test_check_fails_when_the_pending_step_fails(project):
    # The stand-in takes `python -m retab.cli COMMAND`, so the builds pass and only the pending step fails.
    python = stand_in(project, "python", 'echo "$@" >> calls; test "$3" != pending')
    done = make(project, "check", PYTHON=python, PYTEST="true", SIGNOFF=signoff(project, ["SIGNOFF OPEN driver"], 0))
    assert done.returncode != 0
    assert times(done.stdout) == GROUPS
    assert (project / "calls").read_text().splitlines()[-1] == "-m retab.cli pending"


def test_tests_write_the_junit_report(project):
    done = make(project, "tests", PYTEST=stand_in(project, "pytest", 'echo "$@" > arguments'))
    assert done.returncode == 0, done.stdout + done.stderr
    assert "--junitxml=build/tests/junit.xml" in (project / "arguments").read_text().split()


def test_signoff_waits_for_the_builds(project):
    # The layout stand-in is the slow one, so that a sign-off started beside the builds finds no layout.
    python = stand_in(project, "python", 'if [ "$3" = layout ]; then sleep 1; fi; mkdir -p build; touch "build/$3"')
    check = 'test -e build/netlist -a -e build/layout && echo "SIGNOFF OPEN driver" || echo "SIGNOFF FAIL driver"'
    done = make(project, "-j2", "signoff", PYTHON=python, SIGNOFF=stand_in(project, "signoff", check))
    assert done.returncode == 0, done.stdout + done.stderr
