# ==============================================================================
#  test_returngain.py  --  gain with and without the drawn returns
# ==============================================================================

import pytest

from ikal import returngain, rf


def write_sp(path, rows, names=("S_2_1",)):
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    lines = [header] + [" ".join(f"{value!r}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def pair(tmp_path):
    # |8 + 6j| = 10 gives 20 dB, and 5 gives 13.9794 dB
    with_returns = write_sp(tmp_path / "with.txt", [(6e9, 8.0, 6.0), (7e9, 8.0, 6.0)])
    without_returns = write_sp(tmp_path / "without.txt", [(6e9, 5.0, 0.0), (7e9, 5.0, 0.0)])
    return with_returns, without_returns


# ------------------------------------------------------------------------------
#  Measurement
# ------------------------------------------------------------------------------

def test_known_answer(pair):
    with_db, without_db, delta_db = returngain.compare(*pair)
    assert with_db == pytest.approx(20.0, abs=1e-9)
    assert without_db == pytest.approx(13.979400, abs=1e-6)
    assert delta_db == pytest.approx(6.020600, abs=1e-6)


def test_both_orders(pair):
    forward = returngain.compare(*pair)
    backward = returngain.compare(*reversed(pair))
    assert backward[:2] == pytest.approx(forward[1::-1])
    assert backward[2] == pytest.approx(forward[2])


def test_interpolated_at_the_point(tmp_path):
    # 0 dB at 6 GHz and 20 dB at 7 GHz read 10 dB at 6.5 GHz
    path = write_sp(tmp_path / "sp.txt", [(6e9, 1.0, 0.0), (7e9, 10.0, 0.0)])
    assert returngain.gain_db(path) == pytest.approx(10.0, abs=1e-9)


def test_missing_file_fails(pair, tmp_path):
    with pytest.raises(rf.RfError):
        returngain.compare(pair[0], tmp_path / "absent.txt")


def test_garbled_file_fails(pair, tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency S_2_1 S_2_1\n6e9 8.0 six\n7e9 8.0 6.0\n")
    with pytest.raises(rf.RfError):
        returngain.compare(garbled, pair[1])


def test_missing_vector_fails(pair, tmp_path):
    other = write_sp(tmp_path / "s11.txt", [(6e9, 0.1, 0.0), (7e9, 0.1, 0.0)], names=("S_1_1",))
    with pytest.raises(rf.RfError):
        returngain.compare(pair[0], other)


def test_point_outside_the_sweep_fails(pair, tmp_path):
    low = write_sp(tmp_path / "low.txt", [(1e9, 5.0, 0.0), (2e9, 5.0, 0.0)])
    with pytest.raises(rf.RfError):
        returngain.compare(pair[0], low)


# ------------------------------------------------------------------------------
#  Decks
# ------------------------------------------------------------------------------

def test_swap_core(tmp_path):
    (tmp_path / "with.spice").write_text(".subckt ikal_core a b\n.ends ikal_core\n")
    netlist = f'* cells\n.include "{tmp_path / "with.spice"}"\n.subckt ikal_bias a b\n.ends ikal_bias\n'
    swapped = returngain.swap_core(netlist, tmp_path / "with.spice", tmp_path / "without.spice", tmp_path)
    assert f'.include "{tmp_path / "without.spice"}"' in swapped
    assert "with.spice" not in swapped
    assert ".subckt ikal_bias a b" in swapped


def test_swap_core_needs_the_include(tmp_path):
    with pytest.raises(returngain.BenchError):
        returngain.swap_core("* cells\n", tmp_path / "with.spice", tmp_path / "without.spice", tmp_path)


def test_sp_deck(tmp_path):
    deck = tmp_path / "benches" / "sp.sp"
    deck.parent.mkdir()
    deck.write_text("* sp deck\n.param vdd=1.5 vdig=1.2 code=8 other=2\n.include fixture.inc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 125\n.param vdd=1.425\n.param vdig=1.08\n.param code=15\n")
    text = returngain.sp_deck("title", deck, header, tmp_path / "cells.spice")
    lines = text.splitlines()
    assert lines[0] == "title"
    assert f'.include "{deck.parent / "fixture.inc"}"' in lines
    assert ".param other=2" in lines
    assert "code=8" not in text and "vdd=1.5" not in text


def test_sp_deck_needs_the_code(tmp_path):
    deck = tmp_path / "sp.sp"
    deck.write_text("* sp deck\n.param vdd=1.5 vdig=1.2 code=8\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.425\n.param vdig=1.08\n")
    with pytest.raises(returngain.BenchError):
        returngain.sp_deck("title", deck, header, tmp_path / "cells.spice")


def test_command_without_environment_fails(run_module, monkeypatch, tmp_path):
    for name in returngain.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    done = run_module("ikal.returngain", "--deck", tmp_path / "sp.sp",
                      "--with", tmp_path / "a.spice", "--without", tmp_path / "b.spice")
    assert done.returncode == 1
    assert done.stdout == ""
