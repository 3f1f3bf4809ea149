# ==========================================================================
#  test_headroom.py   switch overdrive and sink margin on known nets
# ==========================================================================

import numpy as np
import pytest

from measure import headroom
from measure.data import MeasureError
from measure.headroom import (REPLICAS, SINK_REPLICAS, check_replicas, margin, overdrive, read_table,
                              settled, sink_list, switch_list)

SUPPLY = 1.8
TIME = np.linspace(0, 400e-9, 401)
SWEEP = np.linspace(0, 1.9, 39)
THRESHOLD = 0.4
SATURATION = 0.2
WINDOW = TIME >= 0


def thresholds(value=THRESHOLD):
    return {replica: (SWEEP, np.full(SWEEP.size, value)) for replica in REPLICAS if replica not in SINK_REPLICAS}


def all_nets(level=0.5):
    """Every net of the record: rails fixed, channel nets at one level."""
    nets = {"time": TIME, "vdd": np.full(TIME.size, SUPPLY), "refp": np.full(TIME.size, 1.67),
            "refn": np.full(TIME.size, 1.17), "vbn": np.full(TIME.size, 0.8)}
    for _, _, polarity, gate, one, other in switch_list():
        nets.setdefault(gate, np.full(TIME.size, SUPPLY if polarity == "n" else 0.0))
        for name in (one, other):
            nets.setdefault(name, np.full(TIME.size, level))
    for _, _, drain, source, gate in sink_list():
        nets.setdefault(drain, np.full(TIME.size, level))
        nets[source] = np.full(TIME.size, 0.01)
        nets.setdefault(gate, np.full(TIME.size, SUPPLY))
    nets.pop("0", None)
    return nets


def test_settled_keeps_the_second_half_of_each_run():
    on = np.array([0, 1, 1, 1, 1, 0, 0, 1, 1, 0], dtype=bool)
    assert settled(on).astype(int).tolist() == [0, 0, 0, 1, 1, 0, 0, 0, 1, 0]


def test_nmos_overdrive_takes_the_lower_channel_net():
    nets = headroom.Nets(all_nets())
    switch = ("s1", "xrs1", "n", "p2", "s0p", "xs1.xst.xhp_x")
    nets.columns["xs1.xst.xhp_x"] = np.full(TIME.size, 0.3)
    value, source = overdrive(nets, thresholds(), switch, SUPPLY, WINDOW)
    assert value == pytest.approx(SUPPLY - 0.3 - THRESHOLD)
    assert source == pytest.approx(0.3)


def test_a_sample_on_the_falling_edge_is_not_judged():
    nets = headroom.Nets(all_nets())
    gate = np.zeros(TIME.size)
    gate[100:200] = SUPPLY
    gate[200] = 0.92 * SUPPLY
    nets.columns["p2"] = gate
    switch = ("s1", "xrs1", "n", "p2", "s0p", "xs1.xst.xhp_x")
    value, _ = overdrive(nets, thresholds(), switch, SUPPLY, WINDOW)
    assert value == pytest.approx(SUPPLY - 0.5 - THRESHOLD)


@pytest.mark.parametrize("ramp", [np.linspace(0.2, 0.8, TIME.size), np.linspace(0.8, 0.2, TIME.size)])
def test_worst_overdrive_in_either_order(ramp):
    nets = headroom.Nets(all_nets())
    nets.columns["s0p"] = ramp
    nets.columns["xs1.xst.xhp_x"] = ramp + 0.05
    switch = ("s1", "xrs1", "n", "p2", "s0p", "xs1.xst.xhp_x")
    value, _ = overdrive(nets, thresholds(), switch, SUPPLY, WINDOW)
    assert value == pytest.approx(SUPPLY - ramp[TIME.size // 2:].max() - THRESHOLD)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_of_a_class_in_either_order(order):
    results = [("s1", 0.3, 0.7), ("s1", 0.2, 0.8), ("reset", 0.5, 0.6)][::order]
    worst = headroom.worst_by_class(results)
    assert worst["s1"] == (0.2, 0.8)
    assert worst["reset"] == (0.5, 0.6)


def test_pmos_overdrive_takes_the_higher_net_and_a_low_gate():
    nets = headroom.Nets(all_nets())
    switch = ("dac", "xrdac", "p", "xs1.xst.nh", "xs1.xst.bap", "refn")
    value, source = overdrive(nets, thresholds(), switch, SUPPLY, WINDOW)
    assert value == pytest.approx(1.17 - THRESHOLD)
    assert source == pytest.approx(1.17)
    nets.columns["xs1.xst.nh"] = np.full(TIME.size, SUPPLY)
    with pytest.raises(MeasureError, match="never turns"):
        overdrive(nets, thresholds(), switch, SUPPLY, WINDOW)


def test_sink_margin_and_a_sink_that_never_conducts():
    nets = headroom.Nets(all_nets())
    saturation = {replica: (SWEEP, np.full(SWEEP.size, SATURATION)) for replica in SINK_REPLICAS}
    sink = ("sh_sink", "xrhk", "s0p", "xsh.xhp.ks", "p2")
    value, _ = margin(nets, saturation, sink, SUPPLY, WINDOW)
    assert value == pytest.approx(0.5 - 0.01 - SATURATION)
    nets.columns["p2"] = np.zeros(TIME.size)
    with pytest.raises(MeasureError, match="never conducts"):
        margin(nets, saturation, sink, SUPPLY, WINDOW)


def write_table(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.9g}" for value in row) for row in np.array(columns).T]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, nets):
    names = list(nets)
    write_table(folder / "nets.txt", [name if name == "time" else f"v({name})" for name in names],
                [nets[name] for name in names])
    models = {replica: model for replica, (model, _) in REPLICAS.items()}
    switch_replicas = [replica for replica in REPLICAS if replica not in SINK_REPLICAS]
    write_table(folder / "thresholds.txt",
                ["v-sweep"] + [f"@m.{r}.msky130_fd_pr__{models[r]}[vth]" for r in switch_replicas],
                [SWEEP] + [np.full(SWEEP.size, -THRESHOLD if models[r].startswith("p") else THRESHOLD)
                           for r in switch_replicas])
    write_table(folder / "saturation.txt",
                ["v-sweep"] + [f"@m.{r}.msky130_fd_pr__nfet_01v8[vdsat]" for r in SINK_REPLICAS],
                [SWEEP] + [np.full(SWEEP.size, SATURATION) for _ in SINK_REPLICAS])


def run_main(tmp_path, monkeypatch, capsys, nets):
    write_run(tmp_path, nets)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(headroom, "check_replicas", lambda: None)
    headroom.main()
    printed = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed if " = " in line}


def test_main_on_known_nets(tmp_path, monkeypatch, capsys):
    figures = run_main(tmp_path, monkeypatch, capsys, all_nets())
    assert figures["s1_overdrive_v"] == pytest.approx(SUPPLY - 0.5 - THRESHOLD)
    assert figures["s3_overdrive_v"] == pytest.approx(SUPPLY - 0.5 - THRESHOLD)
    assert figures["sh_hold_overdrive_v"] == pytest.approx(1.17 - THRESHOLD)
    assert figures["s4_overdrive_v"] == pytest.approx(0.5 - THRESHOLD)
    assert figures["worst_overdrive_v"] == pytest.approx(0.5 - THRESHOLD)
    assert figures["stage_sink_margin_v"] == pytest.approx(0.5 - SATURATION)


def test_main_finds_the_low_sink(tmp_path, monkeypatch, capsys):
    nets = all_nets()
    nets["xs2.xst.xhn_sink"] = np.full(TIME.size, 0.15)
    figures = run_main(tmp_path, monkeypatch, capsys, nets)
    assert figures["worst_sink_margin_v"] == pytest.approx(0.15 - SATURATION)
    assert figures["sh_sink_margin_v"] == pytest.approx(0.5 - 0.01 - SATURATION)


def test_missing_net_and_garbled_tables_raise(tmp_path, monkeypatch):
    nets = all_nets()
    del nets["xs2.xst.b2n"]
    write_run(tmp_path, nets)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(headroom, "check_replicas", lambda: None)
    with pytest.raises(MeasureError, match="xs2.xst.b2n"):
        headroom.main()
    path = tmp_path / "table.txt"
    with pytest.raises(MeasureError, match="no such file"):
        read_table(str(tmp_path / "none.txt"))
    path.write_text("time v(a)\n0 0.1\n1e-9 high\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_table(str(path))
    path.write_text("time v(a) v(a)\n0 0.1 0.1\n1e-9 0.2 0.2\n")
    with pytest.raises(MeasureError, match="twice"):
        read_table(str(path))


STAGE = """XS1X IN PS X VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
XS1G IN PS G VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
"""


def test_bench_replicas_match_the_ip():
    check_replicas()


def test_replica_of_another_size_or_model_is_refused(tmp_path):
    stage = tmp_path / "stage.spice"
    text = open(headroom.STAGE).read()
    line = next(line for line in text.splitlines() if line.startswith("XS1X "))
    stage.write_text(text.replace(line, line.replace(" l=0.5 ", " l=0.6 ")))
    with pytest.raises(MeasureError, match="XS1X"):
        check_replicas(stage=str(stage))
    bench = tmp_path / "headroom.sp"
    bench.write_text(open(headroom.BENCH).read().replace("XRS3    rdn  vdd  rs  0    sky130_fd_pr__nfet_01v8 ",
                                                         "XRS3    rdn  vdd  rs  0    sky130_fd_pr__nfet_01v8_lvt "))
    with pytest.raises(MeasureError, match="xrs3"):
        check_replicas(bench=str(bench))
