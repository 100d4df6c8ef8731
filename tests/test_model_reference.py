# ==============================================================================
# test_model_reference.py    transistor reference split on known waveforms
# ==============================================================================

import pytest

from measure.wrdata import MeasureError
from model import reference
from tests import test_read_measure as synthetic

# fast read of row 15 after reset, then a robust read of row 0
PROGRAM = [(False, True, 15, False), (False, False, 0, False)]


@pytest.fixture(autouse=True)
def preset_words(monkeypatch):
    monkeypatch.setattr(synthetic, "WORDS", {row: reference.preset_word(row) for row in (0, 15)})


def splits(tmp_path, **changes):
    path = tmp_path / "reference.data"
    synthetic.write(path, synthetic.run(program=changes.pop("program", PROGRAM), **changes))
    return reference.splits(path, synthetic.VDD)


def test_preset_words():
    assert reference.preset_word(0) == 0xAAAA
    assert reference.preset_word(15) == 0x5555
    assert reference.preset_word(2) == 0xAAAA


def test_known_splits(tmp_path):
    # 0.2 V/ns from 0.5 ns, sae at 1.0 ns (fast) and 1.5 ns (robust)
    found = splits(tmp_path)
    assert found["fast"] == pytest.approx(0.100, abs=5e-4)
    assert found["robust"] == pytest.approx(0.200, abs=5e-4)


def test_least_column_in_either_order(tmp_path):
    found = splits(tmp_path, slopes={(0, 4): 0.1e9, (1, 9): 0.15e9})
    assert found["fast"] == pytest.approx(0.050, abs=5e-4)
    assert found["robust"] == pytest.approx(0.150, abs=5e-4)
    found = splits(tmp_path, slopes={(0, 9): 0.15e9, (1, 4): 0.1e9})
    assert found["fast"] == pytest.approx(0.075, abs=5e-4)
    assert found["robust"] == pytest.approx(0.100, abs=5e-4)


def test_column_against_the_word_is_negative(tmp_path):
    assert splits(tmp_path, swap_column=6)["fast"] == pytest.approx(-0.100, abs=5e-4)


def test_program_with_a_write_fails(tmp_path):
    with pytest.raises(MeasureError):
        splits(tmp_path, program=[(True, True, 15, False), (False, False, 0, False)])


def test_two_fast_reads_fail(tmp_path):
    with pytest.raises(MeasureError):
        splits(tmp_path, program=[(False, True, 15, False), (False, True, 0, False)])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        reference.splits(tmp_path / "absent.data", synthetic.VDD)
    garbled = tmp_path / "garbled.data"
    garbled.write_text(" time v(wl_en)\n 0 1 2\n")
    with pytest.raises(MeasureError):
        reference.splits(garbled, synthetic.VDD)


@pytest.mark.parametrize("line, fatal", [
    ("bit_errors = 0", False),
    ("Error: unknown subckt: column", True),
    ("d_cosim failed to load simulation binary x.so.", True),
    ("Cannot open shared library x.so", True),
])
def test_fatal_log_lines(line, fatal):
    assert bool(reference.FATAL.search(line)) is fatal
