import sys
from pathlib import Path

FLOPS_CASE = Path(__file__).parent / "cases" / "seq" / "flops.spice"


def command_bench(tmp_path, monkeypatch, fake_ngspice, band="0"):
    """A run folder for a command bench, with a fake ngspice first on PATH."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    fake = bin_folder / "ngspice"
    fake.write_text(fake_ngspice.format(python=sys.executable))
    fake.chmod(0o755)
    for name in ("header.spice", "cells.spice", "top.spice", "harness.spice", "load.spice"):
        (tmp_path / name).write_text(f"* {name}\n")
    (tmp_path / "seq.spice").write_text(FLOPS_CASE.read_text())

    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_BAND", band)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "work"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    return ["--top", str(tmp_path / "top.spice"), "--harness", str(tmp_path / "harness.spice"),
            "--load", str(tmp_path / "load.spice"), "--sequencer", str(tmp_path / "seq.spice")]
