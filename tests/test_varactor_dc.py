import numpy as np
import pytest

from cuyra import varactor_dc


def test_average_reads_the_dc_of_whole_cycles_on_an_offset_grid():
    # 2 mA of capacitor current on 5 ps points that miss the window's ends by 1.4 ps
    time = np.arange(0, 481e-9, 5e-12) + 1.4e-12
    values = 1e-8 + 2e-3 * np.cos(2 * np.pi * varactor_dc.F0 * time)
    for window in (varactor_dc.EARLY, varactor_dc.LATE):
        assert varactor_dc.average(time, values, *window) == pytest.approx(1e-8, abs=2e-10)


def test_deck_rewrites_only_the_settings():
    template = varactor_dc.DECK.read_text()
    case = varactor_dc.Case("x", "gear", "1p", "reltol=1e-6", temp=85, linear=True)
    text = varactor_dc.deck_text(case, template)
    assert text.splitlines()[0] == template.splitlines()[0]
    assert ".param tstep=1p tmax=1p" in text
    assert ".options method=gear maxord=2 reltol=1e-6" in text
    assert ".temp 85" in text
    assert "XMV " not in text and "CLIN vt gate" in text


def test_every_run_has_its_own_name():
    names = [case.name for case in varactor_dc.CASES]
    assert len(names) == len(set(names))
