import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic" / "logic_sim.py"

_spec = importlib.util.spec_from_file_location("logic_sim", SCRIPT)
logic_sim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic_sim)

GOOD_OUTPUT = """\
random run: 12000 frames, 122 resets
FAIL at 100 ns, after rising edge: outputs 0001, expected 0010
checks = 187414
failures = 1
unknown_outputs = 2
"""


# PARSING

def test_good_output():
    assert logic_sim.parse_figures(GOOD_OUTPUT) == {"checks": 187414, "failures": 1, "unknown_outputs": 2}


@pytest.mark.parametrize("name", ["checks", "failures", "unknown_outputs"])
def test_missing_line(name):
    text = "".join(line for line in GOOD_OUTPUT.splitlines(True) if not line.startswith(name))
    with pytest.raises(logic_sim.BenchError, match=name):
        logic_sim.parse_figures(text)


@pytest.mark.parametrize(
    "old, new",
    [
        ("failures = 1", "failures = "),
        ("failures = 1", "failures = 1x"),
        ("failures = 1", "failures: 1"),
        ("failures = 1", "failures = -1"),
        ("unknown_outputs = 2", "unknown_outputs = x"),
        ("checks = 187414", "checks = 1.5"),
    ],
)
def test_garbled_line(old, new):
    with pytest.raises(logic_sim.BenchError, match="garbled"):
        logic_sim.parse_figures(GOOD_OUTPUT.replace(old, new))


def test_repeated_line():
    with pytest.raises(logic_sim.BenchError, match="twice"):
        logic_sim.parse_figures(GOOD_OUTPUT + "failures = 0\n")


def test_no_checks():
    with pytest.raises(logic_sim.BenchError, match="no checks"):
        logic_sim.parse_figures(GOOD_OUTPUT.replace("checks = 187414", "checks = 0"))


@pytest.mark.parametrize("returncode", [1, -11])
def test_crash(returncode):
    with pytest.raises(logic_sim.BenchError, match="exited"):
        logic_sim.read_simulation("gate", returncode, GOOD_OUTPUT)


# WHOLE SCRIPT WITH STAND-IN TOOLS

FAKE_YOSYS = '#!/bin/sh\n: > "$SYNTH_OUT/mode_reg.v"\n'
FAKE_IVERILOG = '#!/bin/sh\nwhile [ $# -gt 0 ]; do [ "$1" = -o ] && : > "$2"; shift; done\n'
FAKE_VVP = '#!/bin/sh\nprintf "checks = 10\\nfailures = 1\\nunknown_outputs = 0\\n"\n'


@pytest.fixture
def fake_tools(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name, text in [("yosys", FAKE_YOSYS), ("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)]:
        (tools / name).write_text(text)
        (tools / name).chmod(0o755)

    pdk = tmp_path / "pdk"
    models = pdk / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    models.mkdir(parents=True)
    for name in ("primitives.v", "sky130_fd_sc_hd.v"):
        (models / name).write_text("")

    monkeypatch.setenv("PATH", str(tools))
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    return tools


def test_sums_both_runs(fake_tools, tmp_path, capsys):
    assert logic_sim.main(["logic_sim.py", str(tmp_path / "work")]) == 0
    assert capsys.readouterr().out == "failures = 2\nunknown_outputs = 0\n"


def test_simulator_crash_fails(fake_tools, tmp_path, capsys):
    (fake_tools / "vvp").write_text(FAKE_VVP + "kill -SEGV $$\n")
    assert logic_sim.main(["logic_sim.py", str(tmp_path / "work")]) != 0
    assert capsys.readouterr().out == ""


def test_missing_tool_fails(fake_tools, tmp_path, capsys):
    os.remove(fake_tools / "iverilog")
    assert logic_sim.main(["logic_sim.py", str(tmp_path / "work")]) != 0
    assert "iverilog" in capsys.readouterr().err


def test_missing_netlist_fails(fake_tools, tmp_path, capsys):
    (fake_tools / "yosys").write_text("#!/bin/sh\nexit 0\n")
    assert logic_sim.main(["logic_sim.py", str(tmp_path / "work")]) != 0
    assert "synthesis failed" in capsys.readouterr().err
