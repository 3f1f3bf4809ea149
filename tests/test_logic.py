# ==========================================================================
#  test_logic.py   correction logic in Icarus and through d_cosim
# ==========================================================================

import os
import shutil
import subprocess

import pytest

from measure.weights import correct, hex_words

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LOGIC = [os.path.join(ROOT, "rtl", "adc_correct.sv")]
WRAPPER = os.path.join(ROOT, "rtl", "adc_cosim.sv")

# ideal weights at G = 2, w0 = 125 LSB, wf = 0.75 LSB
SMOKE_WORDS = [8000, 4096, 2048, 1024, 512, 256, 128, 48]

# decisions of the smoke deck's two patterns, as its table gives them
PATTERN_A = ([1, 0, 0, 0, -1, 1], 4)
PATTERN_B = ([-1, 1, 1, -1, 0, 0], 2)

# codes registered after reset, 130 ns to 1200 ns
SMOKE_CODES = 21


def tool(name):
    """A missing tool fails the test rather than skipping it."""
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run(command, folder, timeout=300):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


@pytest.fixture(scope="module")
def bench_output(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    run([tool("iverilog"), "-g2012", "-o", "bench.vvp",
         os.path.join(CASES, "adc_correct_tb.sv"), *LOGIC], folder)
    return run([tool("vvp"), "-n", "bench.vvp"], folder)


def figure(output, name):
    for line in output.splitlines():
        if line.startswith(f"{name} = "):
            return int(line.split("=")[1])
    raise AssertionError(f"the bench printed no {name}")


def test_bench_passes(bench_output):
    assert figure(bench_output, "failures") == 0
    assert figure(bench_output, "unknown_outputs") == 0


def test_bench_matches_reference(bench_output):
    vectors = [line.split()[1:] for line in bench_output.splitlines() if line.startswith("vector ")]
    assert len(vectors) >= 3000
    for fields in vectors:
        numbers = [int(field) for field in fields]
        decisions, flash_sum, words, code = numbers[:6], numbers[6], numbers[7:15], numbers[15]
        assert correct(decisions, flash_sum, words) == code, fields


def test_cosim_smoke(tmp_path):
    tool("ngspice")
    run([tool("iverilog"), "-g2012", "-o", "adc_cosim", WRAPPER, *LOGIC], tmp_path)
    (tmp_path / "weights.hex").write_text("\n".join(hex_words(SMOKE_WORDS)) + "\n")
    shutil.copy(os.path.join(CASES, "cosim_smoke.sp"), tmp_path)
    run(["ngspice", "-b", "cosim_smoke.sp"], tmp_path)

    codes = [int(line) for line in (tmp_path / "codes.txt").read_text().split()]
    first = correct(*PATTERN_A, SMOKE_WORDS)
    second = correct(*PATTERN_B, SMOKE_WORDS)
    assert first != second
    assert len(codes) == SMOKE_CODES
    # the fifth code after reset is the first with every decision of pattern A
    assert codes[4:11] == [first] * 7
    assert codes[-5:] == [second] * 5
