import os
import stat

import pytest


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts a shell script named ngspice with the given body first on PATH, and returns a deck with one transient."""
    def install(body):
        script = tmp_path / "ngspice"
        script.write_text("#!/bin/sh\n" + body)
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
        deck = tmp_path / "run.sp"
        deck.write_text(".tran 5p 40n 0 6.25p\n")
        return deck

    return install
