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
