# ==========================================================================
#  headroom.py   least switch overdrive and sink margin over the swing
# ==========================================================================

import os
import re

import numpy as np

from measure.data import MeasureError, emit, main_guard, run_folder

STAGE = "ip/stage.spice"
SAMPLE_HOLD = "ip/sha.spice"
BENCH = "benches/headroom.sp"
SETTLE = 150e-9
# A gate within 3% of its rail counts as fully on. Only the second half of
# each on interval is judged, because in the first half the nets still
# slew from the previous phase. At 10% the 0.25 ns grid now and then put a
# sample on a reset pulse's falling edge, where every switch opens.
ON_FRACTION = 0.97

# replica, its model and the IP devices that it stands for
REPLICAS = {
    "xrs1":   ("nfet_01v8_lvt", [(STAGE, "XS1X"), (STAGE, "XS1G")]),
    "xrsg":   ("nfet_01v8_lvt", [(STAGE, "XSG")]),
    "xrrst":  ("nfet_01v8_lvt", [(STAGE, "XRA"), (STAGE, "XRB")]),
    "xrr2":   ("nfet_01v8_lvt", [(STAGE, "XR2")]),
    "xrs0":   ("nfet_01v8_lvt", [(STAGE, "XS0A"), (STAGE, "XS0B")]),
    "xrs02":  ("nfet_01v8_lvt", [(STAGE, "XS02")]),
    "xrso":   ("nfet_01v8_lvt", [(STAGE, "XSO")]),
    "xrs3":   ("nfet_01v8",     [(STAGE, "XS3")]),
    "xrs4":   ("pfet_01v8_lvt", [(STAGE, "XS4")]),
    "xrdac":  ("pfet_01v8_lvt", [(STAGE, "XLA"), (STAGE, "XLAX"), (STAGE, "XLB"), (STAGE, "XLBX")]),
    "xrhin":  ("nfet_01v8_lvt", [(SAMPLE_HOLD, "XS1")]),
    "xrhsg":  ("nfet_01v8_lvt", [(SAMPLE_HOLD, "XSG")]),
    "xrhrst": ("nfet_01v8_lvt", [(SAMPLE_HOLD, "XRA"), (SAMPLE_HOLD, "XRB")]),
    "xrhs0":  ("nfet_01v8_lvt", [(SAMPLE_HOLD, "XS0A"), (SAMPLE_HOLD, "XS0B")]),
    "xrhs3":  ("nfet_01v8",     [(SAMPLE_HOLD, "XS3")]),
    "xrhold": ("pfet_01v8_lvt", [(SAMPLE_HOLD, "XHA"), (SAMPLE_HOLD, "XHB")]),
    "xrk":    ("nfet_01v8",     [(STAGE, "XK1"), (STAGE, "XK2"), (STAGE, "XK3")]),
    "xrhk":   ("nfet_01v8",     [(SAMPLE_HOLD, "XK1"), (SAMPLE_HOLD, "XK2"), (SAMPLE_HOLD, "XK3")]),
}
SINK_REPLICAS = ("xrk", "xrhk")

SLICES = {
    "xs1": {"in": ("s0p", "s0n"), "out": ("s1p", "s1n"), "ps": "p2", "psr": "p2r", "pa": "p1", "pab": "p1b"},
    "xs2": {"in": ("s1p", "s1n"), "out": ("s2p", "s2n"), "ps": "p1", "psr": "p1r", "pa": "p2", "pab": "p2b"},
}


def switch_list():
    """Every switch as class, replica, polarity, gate and its two channel nets."""
    switches = []
    halves = (("xhp", "vinp", "s0p", "xsh.bap", "xsh.bbp"), ("xhn", "vinn", "s0n", "xsh.ban", "xsh.bbn"))
    for half, vin, out, bottom_a, bottom_b in halves:
        gate = f"xsh.{half}.g"
        switches += [
            ("sh_input", "xrhin", "n", "p1", vin, gate),
            ("sg", "xrhsg", "n", "p1", gate, out),
            ("reset", "xrhrst", "n", "p1r", vin, bottom_a),
            ("reset", "xrhrst", "n", "p1r", vin, bottom_b),
            ("sh_hold", "xrhold", "p", "p2b", bottom_a, "refp"),
            ("sh_hold", "xrhold", "p", "p2b", bottom_b, "refn"),
            ("s3", "xrhs3", "n", "p2", f"xsh.{half}.ks", "0"),
        ]
    switches += [("s0", "xrhs0", "n", "xsh.s0g", "xsh.bap", "xsh.ban"),
                 ("s0", "xrhs0", "n", "xsh.s0g", "xsh.bbp", "xsh.bbn")]

    for name, phases in SLICES.items():
        stage = f"{name}.xst"
        references = {"xhp": ("refn", "refp"), "xhn": ("refp", "refn")}
        for side, half in enumerate(("xhp", "xhn")):
            vin, out = phases["in"][side], phases["out"][side]
            suffix = "p" if half == "xhp" else "n"
            x, gate, source = f"{stage}.{half}_x", f"{stage}.{half}_g", f"{stage}.{half}_source"
            sink = f"{stage}.{half}_sink"
            bottom_a, bottom_b, bottom_2 = (f"{stage}.ba{suffix}", f"{stage}.bb{suffix}",
                                            f"{stage}.b2{suffix}")
            high, opposite = references[half]
            switches += [
                ("s1", "xrs1", "n", phases["ps"], vin, x),
                ("s1", "xrs1", "n", phases["ps"], vin, gate),
                ("sg", "xrsg", "n", phases["ps"], gate, source),
                ("so", "xrso", "n", phases["pa"], source, out),
                ("reset", "xrrst", "n", phases["psr"], vin, bottom_a),
                ("reset", "xrrst", "n", phases["psr"], vin, bottom_b),
                ("reset", "xrr2", "n", phases["psr"], vin, bottom_2),
                ("s4", "xrs4", "p", phases["pab"], x, bottom_2),
                ("dac", "xrdac", "p", f"{stage}.nh", bottom_a, high),
                ("dac", "xrdac", "p", f"{stage}.nhb", bottom_a, opposite),
                ("dac", "xrdac", "p", f"{stage}.nl", bottom_b, high),
                ("dac", "xrdac", "p", f"{stage}.nlb", bottom_b, opposite),
                ("s3", "xrs3", "n", phases["pa"], source, sink),
            ]
        switches += [("s0", "xrs0", "n", f"{stage}.s0g", f"{stage}.bap", f"{stage}.ban"),
                     ("s0", "xrs0", "n", f"{stage}.s0g", f"{stage}.bbp", f"{stage}.bbn"),
                     ("s0", "xrs02", "n", f"{stage}.s0g", f"{stage}.b2p", f"{stage}.b2n")]
    return switches


def sink_list():
    """Every follower sink as class, replica, drain, source and the gate of its S3."""
    sinks = [("sh_sink", "xrhk", out, f"xsh.{half}.ks", "p2")
             for half, out in (("xhp", "s0p"), ("xhn", "s0n"))]
    for name, phases in SLICES.items():
        for side, half in enumerate(("xhp", "xhn")):
            sinks.append(("stage_sink", "xrk", f"{name}.xst.{half}_sink", "0", phases["pa"]))
    return sinks


def read_table(path):
    """Columns of a wrdata file with a header line, by vector name."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
    if not header:
        raise MeasureError(f"{path}: no header")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != len(header):
        raise MeasureError(f"{path}: {table.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    columns = {}
    for name, column in zip(header, table.T):
        name = re.sub(r"^v\((.*)\)$", r"\1", name)
        if name in columns and name != "time":
            raise MeasureError(f"{path}: {name} appears twice")
        columns.setdefault(name, column)
    return columns


def replica_column(columns, replica, figure):
    for name, column in columns.items():
        if name.startswith(f"@m.{replica}.") and name.endswith(f"[{figure}]"):
            return column
    raise MeasureError(f"no {figure} of replica {replica}")


class Nets:
    def __init__(self, columns):
        if "time" not in columns:
            raise MeasureError("the net record has no time")
        self.columns = columns
        self.time = columns["time"]

    def __getitem__(self, name):
        if name == "0":
            return np.zeros_like(self.time)
        if name not in self.columns:
            raise MeasureError(f"net {name} is missing from the record")
        return self.columns[name]


def settled(on):
    """The second half of every run of True samples."""
    kept = np.zeros_like(on)
    edges = np.flatnonzero(np.diff(np.concatenate(([0], on.astype(int), [0]))))
    for start, stop in zip(edges[0::2], edges[1::2]):
        kept[(start + stop) // 2:stop] = True
    return kept


def overdrive(nets, thresholds, switch, supply, window):
    """Least overdrive of one switch while its gate sits at the on rail."""
    _, replica, polarity, gate, one, other = switch
    sweep, threshold = thresholds[replica]
    gate_v, first, second = nets[gate], nets[one], nets[other]
    if polarity == "n":
        on = window & settled(gate_v >= ON_FRACTION * supply)
        source = np.minimum(first, second)
        drive = gate_v - source - np.interp(source, sweep, threshold)
    else:
        on = window & settled(gate_v <= (1 - ON_FRACTION) * supply)
        source = np.maximum(first, second)
        drive = source - gate_v - np.interp(source, sweep, threshold)
    if not np.any(on):
        raise MeasureError(f"{gate} never turns {one}-{other} on")
    index = np.argmin(np.where(on, drive, np.inf))
    return float(drive[index]), float(source[index])


def margin(nets, saturation, sink, supply, window):
    """Least drain-source voltage above saturation while the sink conducts."""
    _, replica, drain, source, switch_gate = sink
    gate_sweep, vdsat = saturation[replica]
    on = window & settled(nets[switch_gate] >= ON_FRACTION * supply)
    if not np.any(on):
        raise MeasureError(f"the sink at {drain} never conducts")
    gate_source = nets["vbn"] - nets[source]
    spare = nets[drain] - nets[source] - np.interp(gate_source, gate_sweep, vdsat)
    index = np.argmin(np.where(on, spare, np.inf))
    return float(spare[index]), float(nets[drain][index])


def worst_by_class(results):
    """Lowest figure of each class with the element that sets it."""
    worst = {}
    for name, value, where in results:
        if name not in worst or value < worst[name][0]:
            worst[name] = (value, where)
    return worst


def sizes(path, names):
    """Model, w and l of the named MOSFET instances in a netlist."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    found = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].upper() in names:
                model = re.search(r"sky130_fd_pr__(\w+)", line)
                width = re.search(r"\bw=([0-9.]+)", line)
                length = re.search(r"\bl=([0-9.]+)", line)
                if not (model and width and length):
                    raise MeasureError(f"{path}: {fields[0]} has no model, w or l")
                found[fields[0].upper()] = (model.group(1), float(width.group(1)), float(length.group(1)))
    missing = set(names) - set(found)
    if missing:
        raise MeasureError(f"{path}: no instance {', '.join(sorted(missing))}")
    return found


def check_replicas(bench=BENCH, stage=STAGE, sample_hold=SAMPLE_HOLD):
    """Every replica has the model and size of each device that it stands for."""
    paths = {STAGE: stage, SAMPLE_HOLD: sample_hold}
    bench_sizes = sizes(bench, {name.upper() for name in REPLICAS})
    for replica, (model, originals) in REPLICAS.items():
        copy = bench_sizes[replica.upper()]
        if copy[0] != model:
            raise MeasureError(f"{bench}: {replica} is {copy[0]}, expected {model}")
        for source, instance in originals:
            original = sizes(paths[source], {instance})[instance]
            if original != copy:
                raise MeasureError(f"{bench}: {replica} is {copy}, but {instance} in "
                                   f"{paths[source]} is {original}")


def figures(nets, thresholds, saturation):
    supply = float(np.median(nets["vdd"]))
    window = nets.time >= SETTLE
    if not np.any(window):
        raise MeasureError("the record ends before the settling time")
    switches = [(switch[0], *overdrive(nets, thresholds, switch, supply, window))
                for switch in switch_list()]
    sinks = [(sink[0], *margin(nets, saturation, sink, supply, window)) for sink in sink_list()]
    return worst_by_class(switches), worst_by_class(sinks)


def main():
    check_replicas()
    folder = run_folder()
    nets = Nets(read_table(os.path.join(folder, "nets.txt")))
    threshold_columns = read_table(os.path.join(folder, "thresholds.txt"))
    sweep = threshold_columns.get("v-sweep")
    if sweep is None:
        raise MeasureError("thresholds.txt has no sweep column")
    thresholds = {replica: (sweep, np.abs(replica_column(threshold_columns, replica, "vth")))
                  for replica in REPLICAS if replica not in SINK_REPLICAS}
    saturation_columns = read_table(os.path.join(folder, "saturation.txt"))
    gate_sweep = saturation_columns.get("v-sweep")
    if gate_sweep is None:
        raise MeasureError("saturation.txt has no sweep column")
    saturation = {replica: (gate_sweep, replica_column(saturation_columns, replica, "vdsat"))
                  for replica in SINK_REPLICAS}

    switches, sinks = figures(nets, thresholds, saturation)
    for name, (value, where) in switches.items():
        print(f"{name}: least overdrive at a source of {where:.3f} V")
        emit(f"{name}_overdrive_v", value)
    for name, (value, where) in sinks.items():
        print(f"{name}: least margin at a drain of {where:.3f} V")
        emit(f"{name}_margin_v", value)
    emit("worst_overdrive_v", min(value for value, _ in switches.values()))
    emit("worst_sink_margin_v", min(value for value, _ in sinks.values()))


if __name__ == "__main__":
    main_guard(main)
