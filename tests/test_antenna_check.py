import shutil
from pathlib import Path

import klayout.db as db
import pytest

from guidra.checks import antenna
from guidra.checks.layout import Connectivity, flat_copy
from guidra.checks.rings import CheckError
from guidra.pdk import LAYERS

# reports that Magic printed are fixtures; the garbled, cut-off and empty ones are made here from them
FIXTURES = Path(__file__).parent / "fixtures" / "antenna"
CASES = Path(__file__).parent / "cases" / "antenna"
ROOT = Path(__file__).resolve().parents[1]
FDOTA = ROOT / "build" / "gds" / "fdota.gds"

built = pytest.mark.skipif(not FDOTA.is_file(), reason="build/gds/fdota.gds is not built (make test builds it first)")


def case(name: str) -> str:
    path = FIXTURES / name
    return (path if path.is_file() else CASES / name).read_text()


# parser
def test_clean_report_has_no_violation():
    result = antenna.parse(case("clean.txt"))
    assert result.violations == []
    assert result.feedback == 0
    assert result.scale == pytest.approx(0.005)


def test_report_with_one_violation():
    result = antenna.parse(case("one_violation.txt"))
    (violation,) = result.violations
    assert violation.plane == "metal4"
    assert float(violation.ratio) > float(violation.limit) == 400
    assert violation.cell is not None
    assert result.feedback > 0


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "unreadable antenna output"),
    ("cut_off.txt", "stops before 'antennacheck finished.'"),
    ("empty.txt", "no antenna check ran"),
])
def test_broken_report_fails(name, message):
    with pytest.raises(CheckError, match=message):
        antenna.parse(case(name))


def test_missing_summary_fails():
    text = "\n".join(line for line in case("clean.txt").splitlines() if not line.startswith("antenna summary"))
    with pytest.raises(CheckError, match="0 summary lines"):
        antenna.parse(text)


def test_feedback_without_a_reported_violation_fails():
    text = case("clean.txt").replace("summary: 0 feedback", "summary: 3 feedback")
    with pytest.raises(CheckError, match="3 feedback entries but reported 0 violations"):
        antenna.parse(text)


# runs that cannot judge
def small_gds(folder: Path, cell: str = "blank") -> Path:
    layout = db.Layout()
    top = layout.create_cell(cell)
    top.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(0, 0, 1000, 1000))
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path


def fake_magic(folder: Path, body: str) -> None:
    tool = folder / "bin" / "magic"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\n{body}\n")
    tool.chmod(0o755)


def test_missing_gds_fails(tmp_path, capsys):
    assert antenna.main([str(tmp_path / "none.gds"), "fdota", "--runs", str(tmp_path)]) == 1
    assert capsys.readouterr().out.startswith("ERROR fdota:")
    with pytest.raises(CheckError, match="no such file"):
        antenna.check(tmp_path / "none.gds", "fdota", tmp_path)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(CheckError, match="no cell named fdota"):
        antenna.check(small_gds(tmp_path), "fdota", tmp_path)


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CheckError, match="magic is not on the PATH"):
        antenna.check(small_gds(tmp_path), "blank", tmp_path / "runs")


@pytest.mark.parametrize("script, words", [
    (f"cat '{FIXTURES / 'clean.txt'}'\nexit 1", "magic exited with status 1"),
    ("kill -SEGV $$", "killed by signal 11"),
    (f"cat '{FIXTURES / 'clean.txt'}'", "extracted no device"),
], ids=["nonzero exit", "crash", "no device extracted"])
def test_a_run_that_cannot_judge_fails(tmp_path, monkeypatch, script, words):
    fake_magic(tmp_path, script)
    monkeypatch.setenv("PATH", f"{tmp_path / 'bin'}:/usr/bin:/bin")
    with pytest.raises(CheckError, match=words):
        antenna.check(small_gds(tmp_path), "blank", tmp_path / "runs")


# planted wire
def um(value: float, dbu: float) -> int:
    return round(value / dbu)


def plant_wire(source: Path, target: Path, length: float = 500.0) -> None:
    """Join a met4 wire, running left out of the cell, to the gate of invert_n in row_n_left."""
    layout, cell, labels = flat_copy(source, "fdota")
    conn = Connectivity(layout, cell, labels)
    dbu = layout.dbu

    # the 0.42/0.15 NMOS gate on en
    nsdm = conn.flat("nsdm")
    gates = [gate.bbox() for gate in conn.gate.merged().each()
             if (gate.bbox().width(), gate.bbox().height()) == (um(0.15, dbu), um(0.42, dbu))
             and conn.name(conn.net(conn.regions["poly"], gate.bbox().center())) == "en"
             and not (nsdm & db.Region(gate.bbox())).is_empty()]
    assert len(gates) == 1, gates
    poly = conn.flat("poly").merged().interacting(db.Region(gates[0]))
    li = conn.flat("li").merged().interacting(conn.flat("licon") & poly)
    met1 = conn.flat("met1").merged().interacting(conn.flat("mcon") & li)
    assert met1.count() == 1

    # via stack on the gate's own met1, then the wire
    x, y = met1.bbox().center().x, met1.bbox().center().y
    half = {"via1": 0.075, "met2": 0.15, "via2": 0.1, "met3": 0.2, "via3": 0.1}
    added = {name: db.Box(x - um(h, dbu), y - um(h, dbu), x + um(h, dbu), y + um(h, dbu)) for name, h in half.items()}
    added["met4"] = db.Box(x - um(length, dbu), y - um(0.3, dbu), x + um(0.3, dbu), y + um(0.3, dbu))

    # nothing of another net within 0.3 um of what is added
    net = conn.l2n.probe_net(conn.regions["poly"], gates[0].center())
    for name in ("met2", "met3", "met4"):
        own = conn.l2n.shapes_of_net(net, conn.regions[name], True)
        others = conn.flat(name) - own
        assert others.interacting(db.Region(added[name]).sized(um(0.3, dbu))).is_empty(), name

    full = db.Layout()
    full.read(str(source))
    top = full.cell("fdota")
    for name, box in added.items():
        top.shapes(full.layer(*LAYERS[name])).insert(box)
    full.write(str(target))


@built
def test_planted_wire_on_a_minimum_gate_fails(tmp_path, capsys):
    planted = tmp_path / "fdota.gds"
    plant_wire(FDOTA, planted)
    assert antenna.main([str(planted), "fdota", "--runs", str(tmp_path / "runs")]) == 1
    (line,) = capsys.readouterr().out.splitlines()
    assert line.startswith("FAIL  fdota: metal4 antenna ratio "), line
    assert "> limit 400 on net en " in line, line
