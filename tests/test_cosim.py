# ==============================================================================
# test_cosim.py    driver and checker against a behavioural RAM
# ==============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    ROOT / "tests/cases/cosim_rtl_bench.sv",
    ROOT / "tests/cases/cosim_ram_model.sv",
    ROOT / "cosim/sram_test_driver.sv",
    ROOT / "rtl/sram_sequencer.sv",
]
RESULT_NAMES = ("bit_errors", "bits_checked", "skew_bit_errors",
                "skew_bits_checked", "program_done")


def run_bench(tmp_path, **parameters):
    image = tmp_path / "bench.vvp"
    overrides = [f"-Pcosim_rtl_bench.{name}={value}"
                 for name, value in parameters.items()]
    subprocess.run(["iverilog", "-g2012", "-s", "cosim_rtl_bench", *overrides,
                    "-o", str(image), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    log = subprocess.run(["vvp", "-n", str(image)], check=True,
                         capture_output=True, text=True).stdout
    lines = result_lines(log)
    return lines, {name: int(value) for name, value in
                   (re.fullmatch(r"(\w+) = (\d+)", line).groups()
                    for line in lines)}


def result_lines(log):
    return [line for line in log.splitlines()
            if line.split(" = ")[0] in RESULT_NAMES]


def run_trace(tmp_path, program):
    image = tmp_path / "trace.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "cosim_rtl_bench",
                    f"-Pcosim_rtl_bench.PROGRAM={program}",
                    "-Pcosim_rtl_bench.TRACE=1",
                    "-o", str(image), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    log = subprocess.run(["vvp", "-n", str(image)], check=True,
                         capture_output=True, text=True).stdout
    return [(kind, speed, int(address), int(data, 16))
            for _, kind, speed, address, data in
            (line.split() for line in log.splitlines()
             if line.startswith("access"))]


def checkerboard(address):
    return 0xAAAA if address % 2 else 0x5555


def inverse(address):
    return checkerboard(address) ^ 0xFFFF


def write_then_read(word):
    return ([("write", "robust", address, word(address)) for address in range(16)]
            + [("read", "fast", address, word(address) ^ 0xFFFF) for address in range(16)]
            + [("read", "robust", address, word(address) ^ 0xFFFF) for address in range(16)])


# Clean array
@pytest.mark.parametrize("program, bits", [(0, 1552), (1, 1040), (2, 192),
                                           (3, 32), (4, 16)])
def test_clean_array_reads_back(tmp_path, program, bits):
    lines, results = run_bench(tmp_path, PROGRAM=program)
    skew = ["skew_bit_errors = 0", "skew_bits_checked = 32"] if program == 2 else []
    assert lines == ["bit_errors = 0", f"bits_checked = {bits}", *skew,
                     "program_done = 1"]


# Planted stuck cells
# Counts by hand: word 5 holds AAAA (checkerboard), 5555 (inverse) and 0020
# (walking one), and each word is read twice. Word 0 of the read program
# holds 5AA5 and is read six times on time. The reference program reads the
# preset 5555 at address 15 and AAAA at address 0 once each, and the power-up
# program reads 5AA5 at address 15 once.
@pytest.mark.parametrize("program, address, bit, value, errors", [
    (0, 5, 3, 0, 2),
    (0, 5, 3, 1, 4),
    (0, 5, 5, 0, 4),
    (1, 5, 3, 0, 2),
    (1, 5, 5, 1, 2),
    (2, 0, 0, 0, 6),
    (2, 0, 1, 0, 0),
    (3, 0, 1, 0, 1),
    (3, 0, 0, 0, 0),
    (3, 15, 0, 0, 1),
    (3, 15, 1, 1, 1),
    (4, 15, 0, 0, 1),
    (4, 15, 1, 1, 1),
    (4, 0, 1, 0, 0),
])
def test_stuck_cell_count(tmp_path, program, address, bit, value, errors):
    _, results = run_bench(tmp_path, PROGRAM=program, STUCK_ADDRESS=address,
                           STUCK_BIT=bit, STUCK_VALUE=value)
    assert results["bit_errors"] == errors


# Missing data
def test_floating_dout_is_all_errors(tmp_path):
    _, results = run_bench(tmp_path, PROGRAM=0, DRIVE_DOUT=0)
    assert results["bits_checked"] == 1552
    assert results["bit_errors"] == 1552


@pytest.mark.parametrize("program, bits", [(0, 1552), (2, 192), (3, 32), (4, 16)])
def test_echoed_din_is_all_errors(tmp_path, program, bits):
    _, results = run_bench(tmp_path, PROGRAM=program, ECHO_DIN=1)
    assert results["bits_checked"] == bits
    assert results["bit_errors"] == bits


# An unused select runs nothing and must leave the figures missing.
@pytest.mark.parametrize("program", [5, 7])
def test_unused_program_prints_nothing(tmp_path, program):
    lines, _ = run_bench(tmp_path, PROGRAM=program)
    assert lines == []


# Step lists
# The checkerboard's robust reads end at row 15, and the fast read of row 14
# after them reads the complement.
REVERSAL = [("read", "fast", 14, checkerboard(14) ^ 0xFFFF)]


def test_patterns_program_order(tmp_path):
    assert run_trace(tmp_path, 0) == (write_then_read(checkerboard) + REVERSAL
                                      + write_then_read(inverse)
                                      + write_then_read(lambda address: 1 << address))


# The inverse pattern of the corners program reads each word right after its
# write, even words fast then robust and odd words robust then fast, and the
# write takes the speed opposite to the read after it.
def test_corners_program_order(tmp_path):
    mode_change = []
    for address in range(16):
        first, second = ("fast", "robust") if address % 2 == 0 else ("robust", "fast")
        word = inverse(address)
        mode_change += [("write", second, address, word),
                        ("read", first, address, word ^ 0xFFFF),
                        ("read", second, address, word ^ 0xFFFF)]
    trace = run_trace(tmp_path, 1)
    assert trace == write_then_read(checkerboard) + REVERSAL + mode_change
    speeds = [speed for _, speed, _, _ in trace[49:]]
    assert all(now != before for before, now in zip(speeds, speeds[1:]))
    after_write = {trace[step + 1][1] for step in range(49, 97, 3)}
    assert after_write == {"fast", "robust"}


def stored_words(trace):
    """The word that each read of trace expects, from the writes before it."""
    memory, words = {}, []
    for kind, _, address, data in trace:
        if kind == "write":
            memory[address] = data
        words.append(memory.get(address) if kind == "read" else None)
    return words


def reversals(trace):
    """Steps of fast reads right after a robust read of the complement."""
    words = stored_words(trace)
    return [step for step in range(1, len(trace))
            if trace[step][:2] == ("read", "fast") and trace[step - 1][:2] == ("read", "robust")
            and words[step] ^ words[step - 1] == 0xFFFF]


# Every function program reads fast right after a robust read of the
# complement, and the read program does it between addresses 0 and 15,
# which differ in every bit, so that the read is timed.
@pytest.mark.parametrize("program, steps", [(0, [48]), (1, [48]), (2, [10])])
def test_fast_read_after_robust_read_of_the_complement(tmp_path, program, steps):
    trace = run_trace(tmp_path, program)
    assert reversals(trace) == steps
    if program == 2:
        assert {trace[step][2] ^ trace[step - 1][2] for step in steps} == {15}


# The read program reads rows other than 0, 2 and 15 right after a write of
# another row with the inverse word, in both modes.
def test_read_program_reads_inner_rows_after_a_write(tmp_path):
    trace = run_trace(tmp_path, 2)
    words = stored_words(trace)
    cases = {(trace[step][1], trace[step][2]) for step in range(1, len(trace))
             if trace[step][0] == "read" and trace[step - 1][0] == "write"
             and trace[step - 1][2] != trace[step][2]
             and trace[step - 1][3] ^ words[step] == 0xFFFF
             and trace[step][2] not in (0, 2, 15)}
    assert {speed for speed, _ in cases} == {"fast", "robust"}


def test_reference_program_order(tmp_path):
    assert run_trace(tmp_path, 3) == [("read", "fast", 15, 0xAAAA),
                                      ("read", "robust", 0, 0x5555)]


def test_power_up_program_order(tmp_path):
    assert run_trace(tmp_path, 4) == [("write", "robust", 15, 0x5AA5),
                                      ("read", "robust", 15, 0xA55A)]


# Two-state simulation, as inside d_cosim
def test_verilator_counts_stuck_cell(tmp_path):
    subprocess.run(["verilator", "--binary", "--timing",
                    "--top-module", "cosim_rtl_bench", "--Mdir", str(tmp_path),
                    "-GPROGRAM=0", "-GSTUCK_ADDRESS=5", "-GSTUCK_BIT=5",
                    *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    log = subprocess.run([str(tmp_path / "Vcosim_rtl_bench")], check=True,
                         capture_output=True, text=True).stdout
    assert result_lines(log) == ["bit_errors = 4", "bits_checked = 1552",
                     "program_done = 1"]


# Skewed-address section of the read program
# Word 2 holds 3C3C and is read once under skew, so a stuck bit 2 at 0 is one
# skew error and no ordinary error.
def test_skew_section_counts_apart(tmp_path):
    _, results = run_bench(tmp_path, PROGRAM=2, STUCK_ADDRESS=2, STUCK_BIT=2,
                           STUCK_VALUE=0)
    assert results["bit_errors"] == 0
    assert results["skew_bit_errors"] == 1
    assert results["skew_bits_checked"] == 32


# Reads right after a write
# A RAM that returns the data of the write before it fails every bit of the
# six reads that follow a write, four on time and two under skew, because
# each of those writes carries the inverse of the word read next.
def test_read_after_write_returns_the_write_data(tmp_path):
    _, results = run_bench(tmp_path, PROGRAM=2, ECHO_WRITE=1)
    assert results["bit_errors"] == 64
    assert results["skew_bit_errors"] == 32


# Fast reads right after a robust read
# A RAM that repeats a robust read's word in the fast read after it fails
# every bit of the one such read in each program, which reads the complement.
@pytest.mark.parametrize("program", [0, 1, 2])
def test_fast_read_repeating_the_robust_word_fails(tmp_path, program):
    _, results = run_bench(tmp_path, PROGRAM=program, ECHO_ROBUST=1)
    assert results["bit_errors"] == 16
