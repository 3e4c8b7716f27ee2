import json
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from guidra.__main__ import from_file, main
from guidra.instances import INSTANCES
from guidra.primitives.cap_array import CapArray
from guidra.primitives.cascode_mirror import CascodeMirror
from guidra.primitives.device_row import DeviceRow
from guidra.primitives.diff_pair import DiffPair
from guidra.primitives.guard_ring import RingCell
from guidra.primitives.pnp_array import PnpArray
from guidra.primitives.res_ratio_array import ResRatioArray

ROOT = Path(__file__).resolve().parent.parent
PRIMITIVES = {DiffPair: "diff_pair", CascodeMirror: "cascode_mirror", ResRatioArray: "res_ratio_array",
              CapArray: "cap_array", PnpArray: "pnp_array", RingCell: "guard_ring", DeviceRow: "device_row"}


def guidra(*args, cwd):
    return subprocess.run([sys.executable, "-m", "guidra", *args], cwd=cwd, capture_output=True, text=True,
                          timeout=300)


@pytest.fixture
def refuse(tmp_path, monkeypatch, capsys):
    """Run one command in process, from tmp_path, and return its message; it must exit 2."""
    monkeypatch.chdir(tmp_path)

    def run(*args):
        capsys.readouterr()
        with pytest.raises(SystemExit) as leave:
            sys.exit(main(list(args)))
        assert leave.value.code == 2
        return capsys.readouterr().err

    return run


def files_under(path):
    return sorted(str(p.relative_to(path)) for p in path.rglob("*") if p.is_file())


def views_of(cell):
    return sorted([f"gds/{cell}.gds", f"spice/{cell}.spice", f"pins/{cell}.json"])


def test_list_names_every_instance_with_its_primitive(tmp_path):
    result = guidra("list", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].split()[:2] == ["cell", "primitive"]
    assert len(lines) == len(INSTANCES) + 1
    for params, line in zip(INSTANCES, lines[1:]):
        assert line.split()[:2] == [params.name, PRIMITIVES[type(params)]]
    assert "ratios=4,1,1,1,1,8,8,2" in result.stdout
    assert files_under(tmp_path) == []


def test_own_ring_writes_exactly_its_three_views(tmp_path):
    result = guidra("build", "--primitive", "guard_ring", "--cell", "own_ring", "--param", "kind=ntap",
                    "--param", "inner=0,0,6,3", "--param", "width=0.8", "--out", "own", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "built own_ring"
    assert files_under(tmp_path) == [f"own/{path}" for path in views_of("own_ring")]
    pins = json.loads((tmp_path / "own/pins/own_ring.json").read_text())
    assert pins["params"] == {"kind": "ntap", "inner": [0.0, 0.0, 6.0, 3.0], "width": 0.8}
    layout = db.Layout()
    layout.read(str(tmp_path / "own/gds/own_ring.gds"))
    assert layout.cell("own_ring").dbbox().width() == pytest.approx(6.0 + 2 * 0.8 + 2 * 0.18)


def test_own_pair_writes_exactly_its_three_views(tmp_path):
    result = guidra("build", "--primitive", "diff_pair", "--cell", "own_pair", "--param", "device=nfet_01v8",
                    "--param", "w=1", "--param", "l=0.5", "--param", "fingers=2", "--param", "split_source=true",
                    "--out", "own", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert files_under(tmp_path / "own") == views_of("own_pair")
    pins = json.loads((tmp_path / "own/pins/own_pair.json").read_text())
    assert pins["params"]["split_source"] is True
    spice = (tmp_path / "own/spice/own_pair.spice").read_text()
    assert re.search(r"^\.SUBCKT own_pair\n\+ da db ga gb sa sb b\s*$", spice, re.M)


RESISTOR_FILE = """\
primitive = "res_ratio_array"
cell = "own_res"
width = "0p69"
l = 9
order = ["p", "n"]

[[branches]]
name = "p"
units = 1
joined = "series"
a = "pa"
b = "pb"

[[branches]]
name = "n"
units = 1
joined = "series"
a = "na"
b = "nb"
"""


def test_own_resistor_array_from_a_file(tmp_path):
    (tmp_path / "own_res.toml").write_text(RESISTOR_FILE)
    result = guidra("build", "--from", "own_res.toml", "--out", "own", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert files_under(tmp_path / "own") == views_of("own_res")
    pins = json.loads((tmp_path / "own/pins/own_res.json").read_text())
    assert [branch["name"] for branch in pins["params"]["branches"]] == ["p", "n"]


def test_own_device_row_writes_exactly_its_three_views(tmp_path):
    result = guidra("build", "--primitive", "device_row", "--cell", "own_row", "--param", "device=pfet_01v8",
                    "--param", "devices=up:1:0.15:out:in:vdd,hold:0.42:2:out:hold:vdd", "--out", "own", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert files_under(tmp_path / "own") == views_of("own_row")
    pins = json.loads((tmp_path / "own/pins/own_row.json").read_text())
    assert pins["rows"] == [["dummy", "up", "hold", "dummy"]]
    spice = (tmp_path / "own/spice/own_row.spice").read_text()
    assert re.search(r"^\.SUBCKT own_row\n\+ out in vdd hold b\s*$", spice, re.M)


ROW_FILE = """\
primitive = "device_row"
cell = "own_row"
device = "nfet_01v8"
inner = ["mid"]

[[devices]]
name = "stack"
w = 1
l = 0.5
d = "out"
g = "bias"
s = "mid"

[[devices]]
name = "stack"
w = 1
l = 1.0
d = "mid"
g = "bias"
s = "vss"
"""


def test_own_device_row_from_a_file(tmp_path):
    (tmp_path / "own_row.toml").write_text(ROW_FILE)
    result = guidra("build", "--from", "own_row.toml", "--out", "own", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    pins = json.loads((tmp_path / "own/pins/own_row.json").read_text())
    assert [port["name"] for port in pins["ports"]] == ["out", "bias", "vss", "b"]
    assert [(branch["name"], branch["devices"]) for branch in pins["branches"]] == [("stack", 2)]


PAIR = {"device": "nfet_01v8", "w": "1", "l": "0.5", "fingers": "2"}


def options(params: dict) -> list[str]:
    return [item for key, value in params.items() for item in ("--param", f"{key}={value}")]


@pytest.mark.parametrize(
    "changes, words",
    [
        (dict(w="two"), "w = 'two' is not a number; w takes a number"),
        (dict(w=""), "w = '' is not a number"),
        (dict(fingers="4.0"), "fingers = '4.0' is not an int"),
        (dict(w="1000"), "W = 1000.0 um is over the maximum 50.0 um; w takes a number from 0.42 to 50.0 um on the "
                         "5 nm grid"),
        (dict(l="0.152"), "L = 0.152 um is off the 5 nm grid"),
        (dict(l="1e6"), "L = 1000000.0 um is over the maximum 20.0 um"),
        (dict(w="nan"), "W = nan is not finite"),
        (dict(l="nan"), "L = nan is not finite"),
        (dict(ring_width="0.4"), "guard ring width 0.4 um is under the minimum 0.41 um"),
        (dict(kit="nokit"), "kit 'nokit' is not installed"),
        (dict(device="nfet_03v3_xyz"), "unknown device 'nfet_03v3_xyz'"),
        (dict(rows="2"), "4 fingers do not fill 2 ABBA rows"),
        (dict(split_source="maybe"), "split_source = 'maybe' is not true or false"),
        (dict(wide="3"), "unknown parameter 'wide' of diff_pair"),
    ],
)
def test_bad_own_pair_is_refused_and_writes_nothing(tmp_path, refuse, changes, words):
    message = refuse("build", "--primitive", "diff_pair", "--cell", "own_pair", *options(PAIR | changes),
                     "--out", "own")
    assert message.startswith("guidra: own_pair: ")
    assert words in message
    assert files_under(tmp_path) == []


def test_refusal_from_the_shell_exits_2_and_writes_nothing(tmp_path):
    result = guidra("build", "--primitive", "diff_pair", "--cell", "own_pair", *options(PAIR | {"w": "two"}),
                    "--out", "own", cwd=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr == "guidra: own_pair: w = 'two' is not a number; w takes a number\n"
    assert files_under(tmp_path) == []


@pytest.mark.parametrize(
    "args, words",
    [
        (["--primitive", "no_primitive", "--cell", "own"], "unknown primitive 'no_primitive'"),
        (["--primitive", "diff_pair", "--cell", "own", *options(PAIR), "--param", "w"], "--param 'w' has no '='"),
        (["--primitive", "diff_pair", "--cell", "own", *options(PAIR), "--param", "w=2"], "w is given twice"),
        (["--primitive", "guard_ring", "--cell", "own ring", "--param", "kind=ptap"], "cell name 'own ring'"),
        (["--primitive", "guard_ring", "--cell", "../own", "--param", "kind=ptap"], "cell name '../own'"),
        (["--primitive", "guard_ring", "--param", "kind=ptap"], "no cell name given"),
        (["--primitive", "guard_ring", "--cell", "own"], "parameter 'kind' of guard_ring is missing"),
        (["--primitive", "cap_array", "--cell", "own", "--param", "w=3", "--param", "l=3", "--param", "core=AB,AB"],
         "do not share the centroid"),
        (["--primitive", "pnp_array", "--cell", "own", "--param", "size=W3p40L3p40", "--param", "rows=17",
          "--param", "columns=17"], "rows = 17 is over the maximum 15"),
        (["--primitive", "cascode_mirror", "--cell", "own", "--param", "device=nfet_01v8", "--param", "w=1",
          "--param", "l=1", "--param", "ratios=1,x", "--param", "cascode_w=1", "--param", "cascode_l=0.5"],
         "ratios[1] = 'x' is not a number"),
        (["--primitive", "res_ratio_array", "--cell", "own", "--param", "width=0p69", "--param", "l=9",
          "--param", "branches=rb:0:series:a:b"], "units of branch rb = 0 is under the minimum 1"),
        (["--primitive", "device_row", "--cell", "own", "--param", "device=nfet_01v8",
          "--param", "devices=a:1:0.5:x:g"], "device 'a:1:0.5:x:g' is not NAME:W:L:D:G:S"),
        (["--primitive", "device_row", "--cell", "own", "--param", "device=nfet_01v8",
          "--param", "devices=a:one:0.5:x:g:s"], "devices[0].w = 'one' is not a number"),
        (["--primitive", "device_row", "--cell", "own", "--param", "device=pfet_01v8_lvt",
          "--param", "devices=a:1:0.15:x:g:s"], "L of device a = 0.15 um is under the kit minimum 0.35 um"),
        (["--primitive", "device_row", "--cell", "own", "--param", "device=nfet_01v8",
          "--param", "devices=a:1:0.5:b:g:s"], "net d of device a 'b' is the guard ring's port"),
    ],
)
def test_bad_own_instance_is_refused_and_writes_nothing(tmp_path, refuse, args, words):
    assert words in refuse("build", *args, "--out", "own")
    assert files_under(tmp_path) == []


@pytest.mark.parametrize(
    "text, words",
    [
        (RESISTOR_FILE.replace('units = 1\njoined = "series"\na = "na"', 'units = 1.5\njoined = "series"\na = "na"'),
         "branches[1].units"),
        (RESISTOR_FILE.replace('width = "0p69"', 'width = 0.69'), "res_xhigh_po width 0.69 is not a string"),
        (RESISTOR_FILE.replace('l = 9', 'l = "nine"'), "unit L = 'nine' is not a number"),
        (RESISTOR_FILE.replace('a = "pa"', 'a = "pa"\nohms = 5'), "unknown branch field 'ohms'"),
        (RESISTOR_FILE.replace('cell = "own_res"', 'cell = "own res"'), "cell name 'own res'"),
        (RESISTOR_FILE.replace('primitive = "res_ratio_array"\n', ''), "unknown primitive None"),
        (RESISTOR_FILE.replace('order = ["p", "n"]', 'order = ["p", "n"'), "cannot read own_res.toml"),
        (RESISTOR_FILE.replace("[[branches]]", "ohms = 5\n\n[[branches]]", 1), "unknown parameter 'ohms'"),
    ],
)
def test_bad_file_is_refused_and_writes_nothing(tmp_path, refuse, text, words):
    (tmp_path / "own_res.toml").write_text(text)
    assert words in refuse("build", "--from", "own_res.toml", "--out", "own")
    assert files_under(tmp_path) == ["own_res.toml"]


@pytest.mark.parametrize(
    "text, words",
    [
        (ROW_FILE.replace('l = 1.0', 'l = 1.0\nm = 2'), "unknown device field 'm'"),
        (ROW_FILE.replace('g = "bias"\ns = "vss"', 'g = "bias"'), "device field 's' is missing"),
        (ROW_FILE.replace('inner = ["mid"]', 'inner = ["out"]'), "inner net 'out' reaches 1 device terminals"),
        (ROW_FILE.replace('w = 1\nl = 1.0', 'w = "1"\nl = 1.0'), "devices[1].w"),
    ],
)
def test_bad_row_file_is_refused_and_writes_nothing(tmp_path, refuse, text, words):
    (tmp_path / "own_row.toml").write_text(text)
    assert words in refuse("build", "--from", "own_row.toml", "--out", "own")
    assert files_under(tmp_path) == ["own_row.toml"]


def test_named_instance_still_builds_alone(tmp_path):
    result = guidra("build", "--out", "out", "ring_ptap", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert files_under(tmp_path / "out") == views_of("ring_ptap")


def test_own_instance_and_instance_names_do_not_mix(tmp_path, refuse):
    assert "leave out the instance names" in refuse("build", "--primitive", "guard_ring", "--cell", "own",
                                                    "--param", "kind=ptap", "ring_ptap", "--out", "out")
    assert files_under(tmp_path) == []


def readme_example() -> str:
    text = (ROOT / "README.md").read_text()
    section = text.split("## Own instances", 1)[1]
    block = re.search(r"```sh\n(.*?)```", section, re.S).group(1)
    return " ".join(line.rstrip("\\").strip() for line in block.strip().splitlines())


def test_ci_runs_the_readme_example():
    example = readme_example()
    assert example.startswith(".venv/bin/python -m guidra build --primitive ")
    ci = " ".join(line.rstrip("\\").strip() for line in (ROOT / ".ci/run").read_text().splitlines())
    assert example in ci


def test_readme_file_example_is_accepted(tmp_path):
    text = (ROOT / "README.md").read_text()
    block = re.search(r"```toml\n(.*?)```", text.split("## Own instances", 1)[1], re.S).group(1)
    (tmp_path / "my_divider.toml").write_text(block)
    params = from_file(tmp_path / "my_divider.toml")
    assert (params.name, params.width, params.l) == ("my_divider", "0p69", 9.0)
    assert [branch.name for branch in params.branches] == ["upper", "lower"]
