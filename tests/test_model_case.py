# ----------------------------------------------------------------------------
# test_model_case.py   committed model case against its generator's fields
# ----------------------------------------------------------------------------

import importlib.util
import json
import sys
import types

import numpy as np
import pytest

from spice import root as ROOT

CASE      = ROOT / "tests" / "cases" / "model_tt.json"
GENERATOR = ROOT / "tests" / "cases" / "make_model_case.py"


def module_from(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def generated_fields(tmp_path_factory):
    """Fields that the generator writes, from its run on the least source that it takes."""
    generator = module_from(GENERATOR, "make_model_case")
    folder = tmp_path_factory.mktemp("generated")
    source, target = folder / "source.json", folder / "target.json"
    source.write_text(json.dumps({key: 1.0 for key in generator.KEYS}))
    generator.main(source, target)
    return set(json.loads(target.read_text()))


def lacking(case, fields):
    return sorted(fields - set(case))


# ============================================================================
# Generator
# ============================================================================

def test_generator_writes_its_mark_and_every_required_field(generated_fields):
    generator = module_from(GENERATOR, "make_model_case")
    assert generated_fields == {"generator", *generator.KEYS}


def test_generator_refuses_a_source_lacking_a_field(tmp_path):
    generator = module_from(GENERATOR, "make_model_case")
    source = {key: 1.0 for key in generator.KEYS}
    del source["duty_per_code"]
    (tmp_path / "source.json").write_text(json.dumps(source))
    with pytest.raises(SystemExit, match="duty_per_code"):
        generator.main(tmp_path / "source.json", tmp_path / "target.json")


def test_generator_requires_every_field_of_the_bench_case(generated_fields):
    # The model bench's case from stand-in block runs, so that a field the bench
    # adds later cannot pass the generator unchecked.
    sys.argv, argv = ["lane.py"], sys.argv
    try:
        bench = module_from(ROOT / "benches" / "lane.py", "lane_bench")
    finally:
        sys.argv = argv
    wave = np.linspace(0.0, 1.0, 5)
    steps = types.SimpleNamespace(time=wave, rise=wave, fall=1 - wave, low=0.0, high=0.24,
                                  neighbour={1: (wave, wave), 3: (wave, wave)})
    blocks = types.SimpleNamespace(steps=steps, vref=0.12, delays=np.zeros(64), duty=np.full(64, 1e-12),
                                   odd_delay_error=-1e-12, sampling=1e-12, scan_sampling=2e-12, trim_lsb=1e-3,
                                   offsets={"even": 0.0, "odd": 0.0, "scan": 0.0})
    corner = types.SimpleNamespace(name="tt", vdd=0.7)
    case = bench.model_inputs(blocks, corner)
    assert set(case) == generated_fields - {"generator"}


# ============================================================================
# Cases
# ============================================================================

def test_planted_case_lacking_any_field_fails(generated_fields):
    complete = {field: 1.0 for field in generated_fields}
    assert lacking(complete, generated_fields) == []
    for field in sorted(generated_fields):
        planted = {key: value for key, value in complete.items() if key != field}
        assert lacking(planted, generated_fields) == [field]


def test_committed_case_holds_every_generated_field(generated_fields):
    case = json.loads(CASE.read_text())
    assert lacking(case, generated_fields) == [], f"{CASE.name} is stale, rewrite it with make model-case"
