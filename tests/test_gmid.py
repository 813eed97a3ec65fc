import math

import pytest

from cuyra import gmid


def sweep_log(rows=None, done=True):
    lines = []
    for vgs in gmid.VGS_STEPS:
        for device in gmid.DEVICES:
            lines.append(f"gmid_row {device} {vgs:.2f} 1e-3 1e-5 1e-4 2e-15")
    if rows:
        lines = rows(lines)
    if done:
        lines.append("gmid_done")
    return "\n".join(lines)


def test_known_row():
    # gm 1 mS, gds 10 uS, ID 100 uA, cgg 2 fF on W = 2 um
    rows = gmid.parse(sweep_log())
    vgs, gm_id, id_w, gain, ft, cgg_w = gmid.table(rows["n1"])[0]
    assert gm_id == pytest.approx(10.0)
    assert id_w == pytest.approx(50.0)
    assert gain == pytest.approx(100.0)
    assert ft == pytest.approx(1e-3 / (2 * math.pi * 2e-15) * 1e-9)
    assert cgg_w == pytest.approx(1.0)


def test_pfet_signs_are_folded():
    rows = [(0.5, 1e-3, -1e-5, -1e-4, -2e-15)]
    assert gmid.table(rows)[0][1] == pytest.approx(10.0)


def test_unfinished_sweep_fails():
    with pytest.raises(gmid.TableError):
        gmid.parse(sweep_log(done=False))


def test_missing_row_fails():
    with pytest.raises(gmid.TableError):
        gmid.parse(sweep_log(rows=lambda lines: lines[:-1]))


def test_garbled_row_fails():
    with pytest.raises(gmid.TableError):
        gmid.parse(sweep_log(rows=lambda lines: lines[:5] + ["gmid_row n1 0.25 1e-3 oops 1e-4 2e-15"] + lines[6:]))


def test_nan_fails():
    with pytest.raises(gmid.TableError):
        gmid.parse(sweep_log(rows=lambda lines: [line.replace("1e-5", "nan", 1) if i == 3 else line
                                                 for i, line in enumerate(lines)]))


def test_zero_current_fails():
    with pytest.raises(gmid.TableError):
        gmid.table([(0.0, 1e-9, 1e-9, 0.0, 1e-15)])


def test_committed_tables_have_header_and_rows():
    for device in gmid.DEVICES:
        for corner in gmid.CORNERS:
            lines = (gmid.ROOT / "char" / "tables" / gmid.filename(device, corner)).read_text().splitlines()
            assert lines[0].startswith("# written by cuyra/gmid.py")
            assert lines[1].split(",") == gmid.COLUMNS
            assert len(lines) - 2 == len(gmid.VGS_STEPS) < 60
