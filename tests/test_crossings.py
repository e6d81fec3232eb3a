# Crossings script: selection and the table of what ran

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

ROW = {"name": "gain", "status": "met on the schematic", "value": "12.8 dB", "limit": "at least 12", "detail": ""}


def record(bench, crossing, rows=(), figures=None, error=""):
    return {"bench": bench, "crossing": crossing, "command": ["signoff", "sim", bench], "figures": figures or {},
            "rows": list(rows), "netlists": "Schematic of inductor_q10, lna_bias", "error": error}


def test_every_crossing_names_known_benches_and_ip3_runs_hot_at_high_supply():
    for name, _, _, benches in crossings.CROSSINGS:
        assert set(benches) <= set(crossings.BENCHES), name
    by_name = {name: benches for name, _, _, benches in crossings.CROSSINGS}
    assert "ip3" in by_name["fast_hot_high"] and "ip3" in by_name["typ_hot_high"]
    assert "fast_hot_low" not in by_name


def test_select_narrows_and_rejects_unknown_names():
    chosen = crossings.select(crossings.CROSSINGS, ["slow_fastpass"], ["sparam", "ip3"])
    assert [(name, benches) for name, _, _, benches in chosen] == [("slow_fastpass", ["sparam"])]
    with pytest.raises(ValueError, match="nocrossing"):
        crossings.select(crossings.CROSSINGS, ["nocrossing"], [])
    with pytest.raises(ValueError, match="no crossing runs"):
        crossings.select(crossings.CROSSINGS, ["slow_fastpass"], ["ip3"])


def test_doc_marks_rows_of_benches_that_did_not_run(tmp_path):
    chosen = crossings.select(crossings.CROSSINGS, ["fast_hot_high", "slow_fastpass"], ["sparam", "ip3"])
    iip3 = dict(ROW, name="iip3", value="-1.0 dBm", limit="at least -10")
    records = [record("sparam", "fast_hot_high", [ROW], {"gain_db": "12.8"}),
               record("sparam", "slow_fastpass", [ROW], {"gain_db": "12.5"}),
               record("ip3", "fast_hot_high", [iip3], {"iip3_dbm": "-1.0"})]
    table = {name: ("`x`", "ff", "1.32 V", "85 C", "bcs", ", ".join(benches)) for name, _, _, benches in chosen}
    doc = tmp_path / "crossings.md"
    crossings.write_doc(records, chosen, table, set(), set(), doc)
    text = doc.read_text()
    print(text)
    assert "| fast_hot_high | `x` | ff | 1.32 V | 85 C | bcs | sparam, ip3 |" in text
    assert "| slow_fastpass | `x` | ff | 1.32 V | 85 C | bcs | sparam |" in text
    assert "| iip3 | at least -10 | -1.0 dBm, met | not run |" in text
    assert "| ip3.iip3_dbm | -1.0 | not run |" in text
    assert "| ip3 | slow_fastpass |" not in text
