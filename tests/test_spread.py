# ==============================================================================
#  test_spread.py  --  gain spread before and after trim
# ==============================================================================

import pytest

from conftest import ROOT
from ikal import spread

CONFIG = "tests/cases/spread_config.toml"

# Known set: tt untrimmed 18.90, 18.10, 19.70 and trimmed 17.60, 17.40, 17.90;
# ss_hot untrimmed 17.30, 16.50, 18.20 and trimmed 16.80, 16.20, 17.30.
KNOWN = {
    "tt":     (3, (18.10, 19.70, 1.60), (17.40, 17.90, 0.50)),
    "ss_hot": (3, (16.50, 18.20, 1.70), (16.20, 17.30, 1.10)),
    "all":    (6, (16.50, 19.70, 3.20), (16.20, 17.90, 1.70)),
}

BROKEN = {
    "spread_garbled":     "gain_6g5_db '17.3.1' is not a number",
    "spread_nan":         "untrimmed_db 'nan' is not finite",
    "spread_invalid":     "invalid instrument reading",
    "spread_missing":     "no gain_6g5_db line",
    "spread_repeated":    "untrimmed_db is repeated",
    "spread_missing_log": "command.log: cannot read",
}


def approx(summary):
    return {corner: (count, pytest.approx(before, abs=1e-9), pytest.approx(after, abs=1e-9))
            for corner, (count, before, after) in summary.items()}


@pytest.fixture
def at_root(monkeypatch):
    # Configuration includes are relative to the project root, as for signoff.
    monkeypatch.chdir(ROOT)


# ------------------------------------------------------------------------------
#  Known spread
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["spread_known", "spread_swapped"])
def test_known_spread(cases, case):
    assert spread.summarise(spread.collect(cases / case)) == approx(KNOWN)


def test_either_order(cases):
    runs = spread.collect(cases / "spread_known")
    assert spread.summarise(runs) == spread.summarise(reversed(runs))


def test_corner_order_from_config(cases, at_root):
    order, names = spread.expected_runs(CONFIG)
    assert order == ["tt", "ss_hot"]
    assert names == {"tt", "ss_hot", "tt_sample_1", "tt_sample_2", "ss_hot_sample_1", "ss_hot_sample_2"}
    summary = spread.summarise(spread.collect(cases / "spread_known"), order)
    assert list(summary) == ["tt", "ss_hot", "all"]


def test_command_line(cases, at_root, run_module):
    result = run_module("ikal.spread", cases / "spread_known", "--config", CONFIG)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[3:]}
    assert rows["ss_hot"] == ["3", "16.500", "18.200", "1.700", "16.200", "17.300", "1.100"]
    assert rows["all"] == ["6", "16.500", "19.700", "3.200", "16.200", "17.900", "1.700"]


# ------------------------------------------------------------------------------
#  Failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_run_fails(cases, case):
    with pytest.raises(spread.SpreadError, match=BROKEN[case]):
        spread.collect(cases / case)


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_run_exits(cases, run_module, case):
    result = run_module("ikal.spread", cases / case)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1


def test_missing_sample_fails(cases, at_root, run_module):
    runs = spread.collect(cases / "spread_missing_sample")
    _, names = spread.expected_runs(CONFIG)
    with pytest.raises(spread.SpreadError, match="missing trim runs: ss_hot_sample_2"):
        spread.check_complete(runs, names)
    assert run_module("ikal.spread", cases / "spread_missing_sample", "--config", CONFIG).returncode == 1


def test_run_outside_config_fails(cases, tmp_path):
    config = tmp_path / "one_sample.toml"
    config.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_hot"\n'
                      '[[spec]]\nfigure = "trim.gain_6g5_db"\n'
                      '[[spec]]\nfigure = "trim.gain_6g5_db"\nsamples = 1\n')
    _, names = spread.expected_runs(config)
    with pytest.raises(spread.SpreadError, match="outside the configuration: ss_hot_sample_2"):
        spread.check_complete(spread.collect(cases / "spread_known"), names)


def test_no_runs_fail(tmp_path, run_module):
    with pytest.raises(spread.SpreadError, match="no trim runs"):
        spread.collect(tmp_path)
    with pytest.raises(spread.SpreadError, match="no trim run folder"):
        spread.collect(tmp_path / "absent")
    with pytest.raises(spread.SpreadError, match="no trim runs"):
        spread.summarise([])
    assert run_module("ikal.spread", tmp_path).returncode == 1


def test_config_without_trim_row_fails(tmp_path):
    config = tmp_path / "no_trim.toml"
    config.write_text('[[corner]]\nname = "tt"\n[[spec]]\nfigure = "sp.s11_max_db"\n')
    with pytest.raises(spread.SpreadError, match="no row on the trim bench"):
        spread.expected_runs(config)
