# Drawn gate inductor, read for the sizing's prediction

import pytest

from sickle import sizing

TOP = """\
.subckt lna_open rfin out iref en b2 b1 b0 x fb xn1 sense1 xp1 sense2 xp2 sense3 fr sense4 vdd vss
xlg rfin rf inductor_q10 l={value}
xlsn sn vss inductor_q10 l=3.46n
.ends lna_open
"""


def test_reads_the_drawn_value(tmp_path):
    path = tmp_path / "lna_top.sp"
    path.write_text(TOP.format(value="6.35n"))
    assert sizing.drawn_lg(path) == pytest.approx(6.35e-9)


def test_project_top_level():
    value = sizing.drawn_lg()
    print(f"drawn Lg {value * 1e9:.3f} nH")
    assert 1e-9 < value < 20e-9


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.drawn_lg(tmp_path / "lna_top.sp")


@pytest.mark.parametrize("text", [
    TOP.format(value="6.0"),
    TOP.format(value="6.0n") + "xlg a b inductor_q10 l=5n\n",
    TOP.replace("xlg", "* xlg").format(value="6.0n"),
])
def test_unreadable_or_doubled_lg_fails(tmp_path, text):
    path = tmp_path / "lna_top.sp"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match="xlg"):
        sizing.drawn_lg(path)
