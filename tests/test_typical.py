import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def make_values(*names):
    rule = "show-values: ; @echo " + " ".join(f"$({name})" for name in names)
    result = subprocess.run(["make", "-s", "--no-print-directory", "-C", str(ROOT), "--eval", rule, "show-values"],
                            capture_output=True, text=True, check=True)
    return result.stdout.split()


def benches_of(path):
    config = tomllib.loads(path.read_text())
    names = {bench["name"] for bench in config.get("bench", [])}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        names |= benches_of(ROOT / name)
    return names


def test_typical_runs_every_bench_of_every_configuration():
    listed = set(make_values("TYPICAL_CHANNEL", "TYPICAL_BOTH_MODES", "TYPICAL_OPAMP"))
    configured = set().union(*(benches_of(ROOT / config) for config in make_values("CONFIGS")))
    assert configured - listed == set(), "benches that make typical leaves out"
    assert listed - configured == set(), "benches that make typical names and no configuration holds"


def load_verdict():
    import importlib.util
    spec = importlib.util.spec_from_file_location("typical_verdict", ROOT / "tools" / "typical_verdict.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


TYPICAL_LOG = """pulse tt mode=1: baseline_uv=0.079, peak_v=0.499, recover_fires=0
row pulse_baseline, met on the schematic: 0.0791349 uV (at most 20) at tt mode=1
row pace_large, missed on the schematic: 304.975 uV (at most 100) at tt amplitude=0.7 mode=1 width=0.002
Not a sign-off. Schematic of bias; runs in build/typical/channel/spec
"""


def test_typical_verdict_passes_pending_misses_only():
    verdict = load_verdict()
    keys = ["biopreamp:spec:pace_large", "biopreamp:spec:dc_hold_room*"]
    assert verdict.verdict(TYPICAL_LOG, 0, "biopreamp", []) == []
    assert verdict.verdict(TYPICAL_LOG, 1, "biopreamp", keys) == []
    # the same miss, not pending, or in another configuration's name
    assert verdict.verdict(TYPICAL_LOG, 1, "biopreamp", keys[1:]) != []
    assert verdict.verdict(TYPICAL_LOG, 1, "opamp", keys) != []
    # a failed run leaves its rows not measured, and a crash prints no row at all
    failed = TYPICAL_LOG + "row gain_wb, not measured: 1 of 1 runs gave no value: at tt mode=1\n"
    assert verdict.verdict(failed, 1, "biopreamp", keys + ["biopreamp:spec:gain_wb"]) != []
    assert verdict.verdict("SIGNOFF ERROR: no such bench\n", 1, "biopreamp", keys) != []
    assert verdict.verdict(TYPICAL_LOG, 2, "biopreamp", keys) != []


def test_typical_verdict_reads_the_pending_list(tmp_path):
    verdict = load_verdict()
    pending = tmp_path / "pending"
    pending.write_text("biopreamp:spec:pace_large   304 uV at tt\n\n# a comment\n")
    assert verdict.pending_keys(pending) == ["biopreamp:spec:pace_large"]
    log = tmp_path / "channel.log"
    log.write_text(TYPICAL_LOG)
    assert verdict.main(["biopreamp", str(log), "1", "--pending", str(pending)]) == 0
    pending.write_text("")
    assert verdict.main(["biopreamp", str(log), "1", "--pending", str(pending)]) == 1
