import os
import shutil
import subprocess
from pathlib import Path

import pytest

from malor import op_bench
from malor.data import BadInput

CASES = Path(__file__).parent / "cases" / "op"
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
STAGE = (CASES / "stage.spice").read_text()


def find(netlist_file, names=("xn", "xp")):
    return op_bench.find_devices(STAGE, (CASES / netlist_file).read_text(), names, "stage")


# MATCHING
def test_schematic_finds_itself():
    assert find("stage.spice") == {"xn": [("xn", 1, "sky130_fd_pr__nfet_01v8")],
                                   "xp": [("xp", 1, "sky130_fd_pr__pfet_01v8")]}


def test_extracted_fingers_and_orientation():
    found = find("stage_extracted.spice")
    assert sorted((name, sign) for name, sign, _ in found["xn"]) == [("x0", -1), ("x2", 1)]
    assert sorted((name, sign) for name, sign, _ in found["xp"]) == [("x1", -1), ("x3", 1), ("x4", 1), ("x5", -1)]


def test_buffer_schematic_finds_every_probed_device():
    schematic = op_bench.SCHEMATIC.read_text()
    found = op_bench.find_devices(schematic, schematic)
    assert list(found) == list(op_bench.DEVICES)
    assert all(fingers == [(name, 1, fingers[0][2])] for name, fingers in found.items())


def test_missing_device_fails():
    with pytest.raises(BadInput, match="xp .* not found"):
        find("stage_missing.spice")


def test_twin_in_the_schematic_is_ambiguous():
    with pytest.raises(BadInput, match="xt1 matches ambiguously: xt2"):
        find("stage_extracted.spice", ("xt1",))


def test_lost_finger_does_not_add_up():
    with pytest.raises(BadInput, match="xn matches ambiguously: 1 devices of 5 um"):
        find("stage_short.spice")


def test_garbled_netlist_and_unknown_name_fail():
    with pytest.raises(BadInput):
        find("stage_garbled.spice")
    with pytest.raises(BadInput, match="not a MOS device"):
        find("stage.spice", ("xq",))
    with pytest.raises(BadInput, match="no subcircuit"):
        op_bench.find_devices(STAGE, "* empty\n", ("xn",), "stage")


# PROBES THROUGH NGSPICE
DECK = """stage probes
.lib {kit} tt
.temp 27
.include {netlist}
vdd vdd 0 1.8
vt vt 0 0
vs vss 0 0
vin in 0 0.7
vbias bias 0 0.6
vout out 0 0.9
xa in out bias vdd vss vt stage
.control
save i(vdd) i(vs) v(out)
{saves}
op
{lets}
let supply_a = abs(i(vdd))
let ground_a = abs(i(vs))
let out_v = v(out)
print xn_a_margin xn_a_vdsat xn_a_id xp_a_margin xp_a_vdsat xp_a_id supply_a ground_a out_v
.endc
.end
"""


def probed(folder, netlist_file):
    """The let vectors of both devices in one operating point of the stage from `netlist_file`."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.path.isfile(KIT), f"the kit's models are not at {KIT}"
    saves, lets = op_bench.probe_text(find(netlist_file), {"a": "xa"})
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "stage.sp").write_text(DECK.format(kit=KIT, netlist=CASES / netlist_file, saves=saves, lets=lets))
    done = subprocess.run(["ngspice", "-b", "stage.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=300)
    values = {}
    for line in done.stdout.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2:
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                pass
    return values


def test_split_and_swapped_fingers_read_as_the_device(tmp_path):
    values = probed(tmp_path, "stage_extracted.spice")
    for name in ("xn_a_margin", "xn_a_vdsat", "xn_a_id", "xp_a_margin", "xp_a_vdsat", "xp_a_id"):
        assert name in values, f"{name} not printed"

    # Currents summed over every finger, swapped ones included, against the terminal currents
    assert values["xn_a_id"] == pytest.approx(values["ground_a"], rel=1e-3)
    assert values["xp_a_id"] == pytest.approx(values["supply_a"], rel=1e-3)
    assert values["xn_a_id"] > 1e-6

    # Vds in the schematic's orientation: 0.9 V for the input, Vsd of 0.9 V for the load, less the few mV
    # that the models drop in their series resistance
    vds_n = values["xn_a_margin"] + values["xn_a_vdsat"]
    vsd_p = values["xp_a_margin"] + values["xp_a_vdsat"]
    assert vds_n == pytest.approx(0.9, abs=0.01)
    assert vsd_p == pytest.approx(0.9, abs=0.01)
    assert 0.02 < values["xn_a_vdsat"] < 0.5 and 0.02 < values["xp_a_vdsat"] < 0.5


# DECK AND LOG
def test_template_takes_every_probe():
    found = op_bench.find_devices(op_bench.SCHEMATIC.read_text(), op_bench.SCHEMATIC.read_text())
    title, body = op_bench.filled(found)
    assert title.startswith("MALOR")
    assert "$" not in body and ".end\n" not in body
    for copy in op_bench.COPIES:
        assert f"let xskn_{copy}_margin = @m.x{copy}.xafe.xbuf.xskn.msky130_fd_pr__nfet_01v8[vds]" in body


def printed(counts):
    return "\n".join(f"{name} = {index + 0.5:.4e}" for name, count in counts.items() for index in range(count))


def test_log_needs_each_figure_as_often_as_printed():
    values = op_bench.figures("noise line\n" + printed(op_bench.FIGURES))
    assert len(values) == sum(op_bench.FIGURES.values())
    assert values[0] == ("power_mw", 0.5) and values[1] == ("power_mw", 1.5)
    for name in ("sink_margin_one_v", "servo_pair_margin_v"):
        short = dict(op_bench.FIGURES, **{name: op_bench.FIGURES[name] - 1})
        with pytest.raises(BadInput, match=name):
            op_bench.figures(printed(short))
    with pytest.raises(BadInput):
        op_bench.figures("")


def test_multiplier_counts_in_the_width():
    found = find("stage_multiplied.spice")
    assert sorted((name, sign) for name, sign, _ in found["xp"]) == [("x1", 1), ("x2", -1)]
    with pytest.raises(BadInput, match="no readable w"):
        op_bench.find_devices(STAGE, ".subckt stage in out bias vdd vss vt\n"
                              "X0 out in vss vss sky130_fd_pr__nfet_01v8 w=ten l=1\n.ends stage\n", ("xn",), "stage")


# WORST OVER FINGERS
def evaluate(lets, values):
    """The let lines run in order, with each probe replaced by its value in `values`."""
    names = dict(values)
    for line in lets.splitlines():
        target, expression = line[len("let "):].split(" = ", 1)
        for probe, value in values.items():
            expression = expression.replace(probe, f"({value!r})")
        names[target] = eval(expression, {"abs": abs}, names)
    return names


@pytest.mark.parametrize("first, second", [((0.5, 0.10, 2e-6), (0.3, 0.20, 3e-6)),
                                           ((0.3, 0.20, 3e-6), (0.5, 0.10, 2e-6))])
def test_fingers_give_the_worst_margin_and_vdsat_and_the_summed_current(first, second):
    found = {"xn": [("x0", -1, "nfet"), ("x2", 1, "nfet")]}
    _, lets = op_bench.probe_text(found, {"a": "xa"})
    values = {}
    for finger, sign, (vds, vdsat, current) in (("x0", -1, first), ("x2", 1, second)):
        values[op_bench.probe("xa", finger, "nfet", "vds")] = sign * vds
        values[op_bench.probe("xa", finger, "nfet", "vdsat")] = vdsat
        values[op_bench.probe("xa", finger, "nfet", "id")] = current
    names = evaluate(lets, values)
    assert names["xn_a_margin"] == pytest.approx(0.1)
    assert names["xn_a_vdsat"] == pytest.approx(0.2)
    assert names["xn_a_id"] == pytest.approx(5e-6)
