"""The crossed-corner record keeps the sections of benches that are not run again."""

import pytest

from puctapline import crossed


RECORD = """# Crossed corners

| Corner | MOS |
|---|---|

## compress

`signoff sim compress` exited 0 after 10 CPU seconds.

```
compress slow_high: gain_change_db=-0.03
```

## vce

`signoff sim vce` exited 1 after 20 CPU seconds.

```
vce fast_low vdd=3.465: max_vce_v=1.26
```
"""


def test_sections_by_bench_in_order():
    found = crossed.sections(RECORD)
    assert list(found) == ["compress", "vce"]
    assert "gain_change_db=-0.03" in "\n".join(found["compress"])
    assert "max_vce_v=1.26" in "\n".join(found["vce"])
    assert "max_vce_v" not in "\n".join(found["compress"])


def test_unknown_bench_fails():
    with pytest.raises(SystemExit, match="no crossed bench named nobench"):
        crossed.main(["nobench"])


def test_missing_section_fails(tmp_path, monkeypatch):
    record = tmp_path / "crossed.md"
    record.write_text(RECORD)
    monkeypatch.setattr(crossed, "RECORD", record)
    monkeypatch.setattr(crossed, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="no section for"):
        crossed.main(["compress"])
