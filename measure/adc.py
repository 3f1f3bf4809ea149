# ==========================================================================
#  adc.py   whole-converter bench with weights from block runs
# ==========================================================================

import os
import re
import resource
import subprocess

import numpy as np

from measure.data import MeasureError, emit, main_guard, read_columns, run_folder
from measure.residue import decisions_at, fit_residue
from measure.spectrum import analyse
from measure.weights import STAGES, hex_words, quantise, weights

ROOT = os.getcwd()
PERIOD = 50e-9
POINTS = 64
SIGNAL_BIN = 31
SETTLE_PERIODS = 8
FULL_SCALE = 1.0
LEVEL_DBFS = -0.5
COMMON_MODE = 0.45
BLOCK_LEVELS = 25
WARMUP_PERIODS = 2
TAPS = ["xadc.xflash.t1", "xadc.xflash.t2", "xadc.t3", "xadc.xflash.t4", "xadc.t5", "xadc.xflash.t6",
        "xadc.xflash.t7"]
# S/H output, slice 1's output and its decisions H (D1) and L (D0)
BLOCK_NODES = ["inp", "inn", "xadc.s0p", "xadc.s0n", "xadc.s1p", "xadc.s1n", "d1", "d0", *TAPS]
STAGE_DECISIONS = [f"d{index}" for index in range(12)]
FLASH_DECISIONS = [f"f{index}" for index in range(7)]
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


# --------------------------------------------------------------------------
#  Shared bench pieces
# --------------------------------------------------------------------------

def preamble(title):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return f"""* {title}
.include {header}
.include {netlist}
.include {ROOT}/ip/slice.spice
.include {ROOT}/ip/flash.spice
.include {ROOT}/ip/adc.spice
.include {ROOT}/benches/levels.spice

* supplies, references and bias
Vdd      vdd      0 {{vdd}}
Vrefp    refp_src 0 {{refp}}
Rrefp    refp_src refp 5
Vrefn    refn_src 0 {{refn}}
Rrefn    refn_src refn 5
Ibias    vdd      ibias {{ibias}}

* clock through 100 ohm, 100 ps edges, high in the first half period
Vclock   clock_src 0 pulse(0 {{vdd}} 0 100p 100p {PERIOD / 2 - 100e-12:.4g} {PERIOD:.4g})
Rclock   clock_src clk 100
"""


def simulate(folder, name, deck):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICE_INIT)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = open(log).read()
    if result.returncode != 0 or re.search(r"^Error|fatal|Timestep too small", text, re.M | re.I):
        raise MeasureError(f"ngspice failed on {name}; see {log}")
    return text


def figure(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M | re.I)
    if not match:
        raise MeasureError(f"{name} missing from the ngspice output")
    return float(match.group(1))


# --------------------------------------------------------------------------
#  Block runs for the weights
# --------------------------------------------------------------------------

def block_deck():
    levels = np.linspace(-0.5, 0.5, BLOCK_LEVELS)
    points_p = [f"0 {COMMON_MODE:.5f}"]
    points_n = [f"0 {COMMON_MODE:.5f}"]
    for index, level in enumerate(levels):
        change = (index + WARMUP_PERIODS) * PERIOD - PERIOD / 4
        for points, value in ((points_p, COMMON_MODE + level / 2), (points_n, COMMON_MODE - level / 2)):
            previous = points[-1].split()[1]
            points.append(f"{change:.5g} {previous}")
            points.append(f"{change + 100e-12:.5g} {value:.5f}")
    stop = (BLOCK_LEVELS + WARMUP_PERIODS + 1) * PERIOD
    return preamble("converter block runs") + f"""
* input staircase through 50 ohm a side
Vinp inp_src 0 pwl({' '.join(points_p)})
Vinn inn_src 0 pwl({' '.join(points_n)})
Rinp inp_src inp 50
Rinn inn_src inn 50

* The whole converter, read at the S/H and slice 1. The S/H's gain follows
* the clock lines' load, and the S/H with two slices alone read it 1.1%
* higher than the converter gives, which cost a code at each end of the
* range.
Xadc inp inn clk ibias refp refn vdd 0 {" ".join(STAGE_DECISIONS)} {" ".join(FLASH_DECISIONS)} adc

.save {" ".join(f"v({name})" for name in BLOCK_NODES)}
* floating capacitor nodes need the tighter reltol to hold their charge
.options klu reltol=1e-4
.tran 0.1n {stop:.5g} 0 1n
.control
set wr_singlescale
set wr_vecnames=false
run
wrdata blocks.txt {" ".join(f"v({name})" for name in BLOCK_NODES)}
.endc
.end
"""


def block_figures(folder, vdd):
    simulate(folder, "blocks", block_deck())
    table = read_columns(os.path.join(folder, "blocks.txt"), len(BLOCK_NODES) + 1)
    time, trace = table[0], dict(zip(BLOCK_NODES, table[1:]))
    if time[-1] < (BLOCK_LEVELS + WARMUP_PERIODS) * PERIOD + PERIOD / 2:
        raise MeasureError(f"the block run stopped at {time[-1]:.4g} s")

    def at(name, moments):
        return np.interp(moments, time, trace[name])

    # level k is sampled at the end of P1 of its period and held in P2
    ends = (np.arange(BLOCK_LEVELS) + WARMUP_PERIODS + 1) * PERIOD
    sampled = ends - PERIOD / 2 - 1e-9
    held_at = ends - 1e-9
    amplified_at = ends + PERIOD / 2 - 1e-9
    inputs = at("inp", sampled) - at("inn", sampled)
    held = at("xadc.s0p", held_at) - at("xadc.s0n", held_at)
    residues = at("xadc.s1p", amplified_at) - at("xadc.s1n", amplified_at)
    decisions = decisions_at(amplified_at, time, trace["d1"], trace["d0"], vdd / 2)

    sample_gain = float(np.polyfit(inputs, held, 1)[0])
    fitted = fit_residue(held, residues, decisions)
    taps = [trace[name][-1] for name in TAPS]
    thresholds = np.array([taps[k] - taps[6 - k] for k in range(7)])
    flash_step = float(np.mean(np.diff(thresholds)))
    return sample_gain, fitted, flash_step


# --------------------------------------------------------------------------
#  Weights and logic
# --------------------------------------------------------------------------

def calibrate(folder, vdd):
    """Weights from the block runs, written to weights.hex for the logic."""
    sample_gain, fitted, flash_step = block_figures(folder, vdd)
    stage_gains = [fitted["gain"]] * STAGES
    stage_steps = [fitted["step"]] * STAGES
    stage_offsets = [fitted["offset"]] * STAGES
    words = quantise(weights(sample_gain, stage_gains, stage_steps, flash_step, stage_offsets))
    with open(os.path.join(folder, "weights.hex"), "w") as handle:
        handle.write("\n".join(hex_words(words)) + "\n")
    return sample_gain, fitted, flash_step


def compile_logic(folder):
    compiled = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, "adc_cosim"),
                               os.path.join(ROOT, "rtl", "adc_cosim.sv"),
                               os.path.join(ROOT, "rtl", "adc_correct.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")


# --------------------------------------------------------------------------
#  Whole converter
# --------------------------------------------------------------------------

def converter_block():
    """The converter on inp and inn, its logic and the solver options."""
    analog = ["clk", "reset_src", *STAGE_DECISIONS, *FLASH_DECISIONS]
    digital = [f"{name}_digital" for name in analog]
    codes = [f"code{index}" for index in reversed(range(8))]
    return f"""Xadc inp inn clk ibias refp refn vdd 0 {" ".join(STAGE_DECISIONS)} {" ".join(FLASH_DECISIONS)} adc

* correction logic in Icarus, released after two periods
* The first node of a d_cosim vector is its most significant bit.
Vreset reset_src 0 pwl(0 0 {2 * PERIOD + 10e-9:.4g} 0 {2 * PERIOD + 10.1e-9:.4g} {{vdd}})
Abridge [{" ".join(analog)}]
+ [{" ".join(digital)}] bridge
.model bridge adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
Alogic [{" ".join(digital)}]
+ [{" ".join(codes)}] logic
.model logic d_cosim simulation="ivlng" sim_args=["adc_cosim"]

* XSPICE devices cut trtol to 1, which more than doubles the timepoints.
* The analog blocks alone run at the default of 7. The default reltol
* leaves charge errors on the S/H's floating nodes that read as a third
* harmonic of -37 dBc at ff_hot.
.options klu xtrtol=7 reltol=3e-4
"""


def converter_deck():
    frequency = SIGNAL_BIN / POINTS / PERIOD
    amplitude = FULL_SCALE * 10 ** (LEVEL_DBFS / 20) / 4
    stop = (SETTLE_PERIODS + POINTS) * PERIOD
    start = SETTLE_PERIODS * PERIOD
    return preamble("whole converter, coherent sine") + f"""
* sine at {SIGNAL_BIN}/{POINTS} of fs, {LEVEL_DBFS} dBFS, 100 ohm differential source
Vinp inp_src 0 sin({COMMON_MODE} {amplitude:.6f} {frequency:.8g} 0 0 0)
Vinn inn_src 0 sin({COMMON_MODE} {-amplitude:.6f} {frequency:.8g} 0 0 0)
Rinp inp_src inp 50
Rinn inn_src inn 50

{converter_block()}.save i(Vdd) {" ".join(f"v({name})" for name in STAGE_DECISIONS + FLASH_DECISIONS)}
.tran 0.1n {stop:.5g} 0 1n
.control
run
meas tran supply_current avg i(Vdd) from={start:.5g} to={stop:.5g}
echo "supply_a = $&supply_current"
rusage traniter tranpoints
.endc
.end
"""


def read_code_lines(folder):
    """Every code that the logic registered after reset, in order."""
    path = os.path.join(folder, "codes.txt")
    if not os.path.isfile(path):
        raise MeasureError("the logic wrote no codes.txt")
    codes = []
    for line in open(path):
        fields = line.split()
        if not fields:
            continue
        try:
            codes.append(int(fields[-1]))
        except ValueError:
            raise MeasureError(f"codes.txt: unreadable line {line.strip()!r}") from None
    return np.array(codes, dtype=int)


def read_codes(folder):
    codes = read_code_lines(folder)
    if len(codes) < POINTS:
        raise MeasureError(f"codes.txt holds {len(codes)} codes, fewer than {POINTS}")
    return np.array(codes[-POINTS:], dtype=float)


def main():
    folder = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    sample_gain, fitted, flash_step = calibrate(folder, vdd)
    compile_logic(folder)

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    output = simulate(folder, "converter", converter_deck())
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    figures = analyse(read_codes(folder) - 128, SIGNAL_BIN)
    # IBIAS is drawn from VDD, so i(Vdd) counts it
    power = abs(figure(output, "supply_a")) * vdd
    emit("sample_gain", sample_gain)
    emit("stage_gain", fitted["gain"])
    emit("stage_step", fitted["step"])
    emit("flash_step", flash_step)
    emit("sndr_db", figures["sndr_db"])
    emit("sfdr_db", figures["sfdr_db"])
    emit("power_mw", power * 1e3)
    emit("cpu_s", cpu)
    emit("timepoints", figure(output, "Transient timepoints"))


if __name__ == "__main__":
    main_guard(main)
