# ==========================================================================
#  adc.py   whole-converter bench with weights from block runs
# ==========================================================================

import os
import re
import resource
import subprocess
import sys

import numpy as np

from measure.data import MeasureError, emit, main_guard, read_columns, run_folder
from measure.residue import fit_residue
from measure.spectrum import analyse
from measure.weights import hex_words, quantise, weights

ROOT = os.getcwd()
PERIOD = 50e-9
POINTS = 64
SIGNAL_BIN = 31
SETTLE_PERIODS = 8
LEVEL_DBFS = -0.5
COMMON_MODE = 0.45
REFP = 1.55
REFN = 1.05
IBIAS = 20e-6
BLOCK_LEVELS = 25
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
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

* supplies, references and bias
Vdd      vdd      0 {{vdd}}
Vrefp    refp_src 0 {REFP}
Rrefp    refp_src refp 5
Vrefn    refn_src 0 {REFN}
Rrefn    refn_src refn 5
Ibias    vdd      ibias {IBIAS}
Rbias    vdd      ibias 10Meg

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
                                stderr=subprocess.STDOUT, timeout=1800)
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
    points_p, points_n = ["0 {:.5f}".format(COMMON_MODE + levels[0] / 2)], \
                         ["0 {:.5f}".format(COMMON_MODE - levels[0] / 2)]
    for index, level in enumerate(levels[1:], start=1):
        change = index * PERIOD - PERIOD / 4
        for points, value in ((points_p, COMMON_MODE + level / 2), (points_n, COMMON_MODE - level / 2)):
            previous = points[-1].split()[1]
            points.append(f"{change:.5g} {previous}")
            points.append(f"{change + 100e-12:.5g} {value:.5f}")
    hold_reads = " ".join(f"{(index + 1) * PERIOD - 1e-9:.5g}" for index in range(BLOCK_LEVELS))
    stop = (BLOCK_LEVELS + 1) * PERIOD
    return preamble("converter block runs") + f"""
* input staircase through 50 ohm a side
Vinp inp_src 0 pwl({' '.join(points_p)})
Vinn inn_src 0 pwl({' '.join(points_n)})
Rinp inp_src inp 50
Rinn inn_src inn 50

Xclock clk P1 P1B P1E P1R P2 P2B P2E P2R CK1 CK2 vdd 0 clockgen
Xbias  ibias refp refn vbn refp_ls refn_ls vdd 0 bias
Xflash s2p s2n refp_ls refn_ls CK2 t3 t5 f0 f1 f2 f3 f4 f5 f6 vdd 0 flash
Xsample inp inn s0p s0n P1 P1B P1E P1R P2 P2B vbn refp refn vdd 0 sha
Xslice1 s0p s0n s1p s1n P2 P2B P2E P2R P1 P1B CK2 t3 t5 vbn refp refn dh dl vdd 0 slice
Xslice2 s1p s1n s2p s2n P1 P1B P1E P1R P2 P2B CK1 t3 t5 vbn refp refn dh2 dl2 vdd 0 slice

.save v(inp) v(inn) v(s0p) v(s0n) v(s1p) v(s1n) v(dh) v(dl) v(refp_ls) v(refn_ls)
+ v(xflash.t1) v(xflash.t2) v(t3) v(xflash.t4) v(t5) v(xflash.t6) v(xflash.t7)
.tran 20p {stop:.5g}
.control
set wr_singlescale
set wr_vecnames=false
run
linearize
let hold = vector({BLOCK_LEVELS})
compose holdtimes values {hold_reads}
let inputs = vector({BLOCK_LEVELS})
let held = vector({BLOCK_LEVELS})
let residues = vector({BLOCK_LEVELS})
let high = vector({BLOCK_LEVELS})
let low = vector({BLOCK_LEVELS})
let index = 0
while index < {BLOCK_LEVELS}
  let sample_time = holdtimes[index] - {PERIOD / 2:.5g}
  let hold_time = holdtimes[index]
  let amplify_time = holdtimes[index] + {PERIOD / 2:.5g}
  meas tran vin_now find v(inp,inn) at=$&sample_time
  meas tran vhold_now find v(s0p,s0n) at=$&hold_time
  meas tran vres_now find v(s1p,s1n) at=$&amplify_time
  meas tran vhigh_now find v(dh) at=$&amplify_time
  meas tran vlow_now find v(dl) at=$&amplify_time
  let inputs[index] = vin_now
  let held[index] = vhold_now
  let residues[index] = vres_now
  let high[index] = vhigh_now
  let low[index] = vlow_now
  let index = index + 1
end
wrdata blocks.txt inputs held residues high low
meas tran span_at find v(refp_ls,refn_ls) at={stop - 1e-9:.5g}
wrdata taps.txt v(xflash.t1) v(xflash.t2) v(t3) v(xflash.t4) v(t5) v(xflash.t6) v(xflash.t7)
.endc
.end
"""


def block_figures(folder):
    simulate(folder, "blocks", block_deck())
    _, inputs, held, residues, high, low = read_columns(os.path.join(folder, "blocks.txt"), 6)
    sample_gain = float(np.polyfit(inputs, held, 1)[0])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    decisions = (high > vdd / 2).astype(int) + (low > vdd / 2).astype(int) - 1
    fitted = fit_residue(held, residues, decisions)
    taps = read_columns(os.path.join(folder, "taps.txt"), 8)[1:, -1]
    thresholds = np.array([taps[k + 1 - 1] - taps[7 - k - 1] for k in range(7)])
    flash_step = float(np.mean(np.diff(thresholds)))
    return sample_gain, fitted, flash_step


# --------------------------------------------------------------------------
#  Whole converter
# --------------------------------------------------------------------------

def converter_deck(folder):
    frequency = SIGNAL_BIN / POINTS / PERIOD
    amplitude = 0.5 * 10 ** (LEVEL_DBFS / 20) / 2
    periods = SETTLE_PERIODS + POINTS
    stop = periods * PERIOD
    start = SETTLE_PERIODS * PERIOD
    bits = " ".join(f"d{index}" for index in range(12))
    flash = " ".join(f"f{index}" for index in range(7))
    digital_in = " ".join(f"clk_digital reset_digital "
                          + " ".join(f"d{index}_digital" for index in range(12)) + " "
                          + " ".join(f"f{index}_digital" for index in range(7)) for _ in [0])
    return preamble("whole converter, coherent sine") + f"""
* sine at {SIGNAL_BIN}/{POINTS} of fs, {LEVEL_DBFS} dBFS, 100 ohm differential source
Vinp inp_src 0 sin({COMMON_MODE} {amplitude:.6f} {frequency:.8g} 0 0 0)
Vinn inn_src 0 sin({COMMON_MODE} {-amplitude:.6f} {frequency:.8g} 0 0 0)
Rinp inp_src inp 50
Rinn inn_src inn 50

Xadc inp inn clk ibias refp refn vdd 0 {bits} {flash} adc

* correction logic in Icarus
Vreset reset_src 0 pwl(0 0 {2 * PERIOD:.4g} 0 {2 * PERIOD + 100e-12:.4g} {{vdd}})
Abridge [clk reset_src {bits} {flash}] [{digital_in}] bridge
.model bridge adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
Alogic [{digital_in}] [{" ".join(f"code{index}" for index in range(8))}] logic
.model logic d_cosim simulation="ivlng" sim_args=["adc_cosim"]

.save i(Vdd) {" ".join(f"v({name})" for name in bits.split() + flash.split())}
.tran 50p {stop:.5g}
.control
run
meas tran supply_current avg i(Vdd) from={start:.5g} to={stop:.5g}
echo "supply_a = $&supply_current"
rusage traniter tranpoints
.endc
.end
"""


def read_codes(folder):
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
    if len(codes) < POINTS:
        raise MeasureError(f"codes.txt holds {len(codes)} codes, fewer than {POINTS}")
    return np.array(codes[-POINTS:], dtype=float)


def main():
    folder = run_folder()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    sample_gain, fitted, flash_step = block_figures(folder)
    stage_gains = [fitted["gain"]] * 6
    stage_steps = [fitted["step"]] * 6
    stage_offsets = [fitted["offset"]] * 6
    words = quantise(weights(sample_gain, stage_gains, stage_steps, flash_step, stage_offsets))
    with open(os.path.join(folder, "weights.hex"), "w") as handle:
        handle.write("\n".join(hex_words(words)) + "\n")

    compiled = subprocess.run(["iverilog", "-g2012", "-o", os.path.join(folder, "adc_cosim"),
                               os.path.join(ROOT, "rtl", "adc_cosim.sv"),
                               os.path.join(ROOT, "rtl", "adc_correct.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()}")

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    output = simulate(folder, "converter", converter_deck(folder))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    figures = analyse(read_codes(folder) - 128, SIGNAL_BIN)
    power = (abs(figure(output, "supply_a")) + IBIAS) * vdd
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
