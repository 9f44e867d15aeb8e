import os
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\ncat "$FAKE_NGSPICE_OUTPUT"\nexit "${FAKE_NGSPICE_STATUS:-0}"\n')
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    def use(name, status=0):
        monkeypatch.setenv("FAKE_NGSPICE_OUTPUT", str(CASES / name))
        monkeypatch.setenv("FAKE_NGSPICE_STATUS", str(status))

    return use
