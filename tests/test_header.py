"""hauvra.qbench.mismatch_sample: a run is a mismatch sample when signoff's header switches the kit's mismatch on."""

import pytest

from hauvra.qbench import mismatch_sample


@pytest.mark.parametrize("line, sample", [(".param MC_MM_SWITCH=1", True), (".param MC_MM_SWITCH=0", False),
                                          (".param mc_mm_switch = 1", True)])
def test_header_decides(tmp_path, monkeypatch, line, sample):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n{line}\n.param MC_PR_SWITCH=0\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert mismatch_sample() is sample


def test_no_header_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        mismatch_sample()
