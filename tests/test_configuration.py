import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kaods import crossings  # noqa: E402


def configuration(path):
    """Benches and rows of a configuration with everything it includes."""
    with open(ROOT / path, "rb") as handle:
        data = tomllib.load(handle)
    benches = {bench["name"] for bench in data.get("bench", [])}
    specs = list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_benches, more_specs = configuration(name)
        benches |= more_benches
        specs += more_specs
    return benches, specs


def test_vco_rows_come_from_the_model_bench():
    benches, specs = configuration("signoff/kaods.toml")
    assert "vco" not in benches
    figures = {spec["name"]: spec["figure"] for spec in specs}
    assert figures["vco_start_code0"] == "model.startup_code0_ns"
    assert figures["vco_tune_range"] == "model.tune_range_min_pct"


def test_crossings_run_benches_of_their_configuration():
    benches, _ = configuration(crossings.CONFIG)
    assert set(crossings.FIGURES) <= benches
