# ==============================================================================
#  test_session.py  --  libngspice session, one process per test
# ==============================================================================

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
INIT  = CASES / "session_init"

# Every scenario below runs in a child process of its own, because libngspice
# keeps global state and allows one session per process.


# ------------------------------------------------------------------------------
#  Scenarios (child process)
# ------------------------------------------------------------------------------

def _session():
    from ikal.session import Session
    return Session()


def _values(array):
    return [[complex(value).real, complex(value).imag] for value in array]


def divider():
    session = _session()
    session.load(CASES / "session_divider.sp")
    op = session.run("op")
    result = {"plot": op.plot,
              "out": session.vector("out").tolist(),
              "v_out": session.vector("v(out)").tolist(),
              "branch": session.vector("v1#branch").tolist()}

    session.run("ac lin 3 1e3 1e6")
    result["ac_out"] = _values(session.vector("out"))
    result["ac_frequency"] = session.vector("frequency", real=True).tolist()

    session.alter_parameter("rtop", 1000)
    session.reset()
    session.run("op")
    result["altered_out"] = session.vector("out").tolist()
    return result


def deck_error():
    session = _session()
    session.load(CASES / "session_unknown_subckt.sp")


def command_error():
    session = _session()
    session.load(CASES / "session_divider.sp")
    session.command("no_such_command")


def missing_vector():
    session = _session()
    session.load(CASES / "session_divider.sp")
    session.run("op")
    session.vector("no_such_vector")


def not_finite():
    session = _session()
    session.load(CASES / "session_divider.sp")
    session.run("op")
    session.command("let not_finite = ln(0 * out)")
    session.vector("not_finite")


def failed_analysis():
    session = _session()
    session.load(CASES / "session_source_loop.sp")
    session.run("op")


def temperature():
    session = _session()
    session.load(CASES / "session_tc_resistor.sp")
    steps = []

    def step(label):
        analysis = session.run("op")
        steps.append([label, analysis.temperature, float(session.vector("v1#branch", real=True)[0])])

    step("deck")
    session.set_temperature(127)
    step("127")
    session.set_temperature(-23)
    step("-23")
    session.set_temperature(127)
    session.reset()
    step("127 after reset")
    return {"steps": steps}


def bare_reset():
    session = _session()
    session.load(CASES / "session_tc_resistor.sp")
    session.set_temperature(127)
    session.command("reset")
    session.run("op")


def init_file():
    session = _session()
    lines = session.command("echo $session_probe")
    return {"init_file": str(session.init_file), "echo": [text for _, text in lines]}


def second_session():
    _session()
    _session()


SCENARIOS = {function.__name__: function for function in (
    divider, deck_error, command_error, missing_vector, not_finite, failed_analysis,
    temperature, bare_reset, init_file, second_session)}


def _child(name):
    try:
        result = SCENARIOS[name]()
    except Exception as error:
        result = {"raised": type(error).__name__,
                  "base": [base.__name__ for base in type(error).__mro__],
                  "message": str(error)}
    print(json.dumps(result))


# ------------------------------------------------------------------------------
#  Runner (pytest process)
# ------------------------------------------------------------------------------

def scenario(name, folder, init=INIT):
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "python"), env.get("PYTHONPATH")]))
    env["SPICE_USERINIT_DIR"] = str(init)
    env["OMP_NUM_THREADS"] = "1"
    env["OPENBLAS_NUM_THREADS"] = "1"
    process = subprocess.run([sys.executable, __file__, name], cwd=folder, env=env,
                             capture_output=True, text=True, timeout=60)
    assert process.returncode == 0, process.stderr
    lines = process.stdout.strip().splitlines()
    assert lines, f"scenario {name} printed nothing; stderr: {process.stderr}"
    return json.loads(lines[-1])


def returned(result):
    assert "raised" not in result, f"{result['raised']}: {result['message']}"
    return result


def raised(result, kind, text):
    assert "raised" in result, f"no exception, got {result}"
    assert kind in result["base"], f"{result['raised']}: {result['message']}"
    assert text in result["message"]


# ------------------------------------------------------------------------------
#  Vectors
# ------------------------------------------------------------------------------

def test_divider_ratio(tmp_path):
    result = returned(scenario("divider", tmp_path))
    assert result["plot"] == "op1"
    assert result["out"] == pytest.approx([0.25], abs=1e-12)
    assert result["v_out"] == pytest.approx([0.25], abs=1e-12)
    assert result["branch"] == pytest.approx([-0.25e-3], abs=1e-15)


def test_divider_ac_is_complex(tmp_path):
    result = returned(scenario("divider", tmp_path))
    assert result["ac_frequency"] == pytest.approx([1e3, 500.5e3, 1e6], rel=1e-12)
    for real, imaginary in result["ac_out"]:
        assert real == pytest.approx(0.25, abs=1e-12)
        assert imaginary == pytest.approx(0.0, abs=1e-15)


def test_alterparam_and_reset(tmp_path):
    result = returned(scenario("divider", tmp_path))
    assert result["altered_out"] == pytest.approx([0.5], abs=1e-12)


def test_missing_vector(tmp_path):
    raised(scenario("missing_vector", tmp_path), "VectorError", "does not exist")


def test_not_finite_vector(tmp_path):
    raised(scenario("not_finite", tmp_path), "VectorError", "not finite")


# ------------------------------------------------------------------------------
#  Errors
# ------------------------------------------------------------------------------

def test_deck_error(tmp_path):
    raised(scenario("deck_error", tmp_path), "NgspiceError", "unknown subckt")


def test_command_error(tmp_path):
    raised(scenario("command_error", tmp_path), "NgspiceError", "no_such_command")


def test_failed_analysis(tmp_path):
    raised(scenario("failed_analysis", tmp_path), "AnalysisError", "op")


def test_second_session(tmp_path):
    raised(scenario("second_session", tmp_path), "NgspiceError", "one session per process")


# ------------------------------------------------------------------------------
#  Temperature
# ------------------------------------------------------------------------------

def test_temperature_between_analyses(tmp_path):
    steps = returned(scenario("temperature", tmp_path))["steps"]
    expected = [
        ("deck",            27.0,  -1.0e-3),
        ("127",             127.0, -0.5e-3),
        ("-23",             -23.0, -2.0e-3),
        ("127 after reset", 127.0, -0.5e-3),
    ]
    assert [step[0] for step in steps] == [label for label, _, _ in expected]
    for (label, reported, current), (_, temperature, branch) in zip(steps, expected):
        assert reported == pytest.approx(temperature, abs=1e-6), label
        assert current == pytest.approx(branch, rel=1e-9), label


def test_bare_reset_is_caught(tmp_path):
    # reset alone restores the deck's .temp, which the run check must notice.
    raised(scenario("bare_reset", tmp_path), "AnalysisError", "127 C was set")


# ------------------------------------------------------------------------------
#  Init file
# ------------------------------------------------------------------------------

def test_init_file_is_read(tmp_path):
    result = returned(scenario("init_file", tmp_path))
    assert result["init_file"] == str(INIT / ".spiceinit")
    assert result["echo"] == ["read"]


def test_init_folder_without_file(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    raised(scenario("init_file", tmp_path, init=empty), "NgspiceError", "holds no .spiceinit")


if __name__ == "__main__":
    _child(sys.argv[1])
