import pytest

from malor import offset_bench, op_bench
from malor.data import BadInput

SCHEMATIC = op_bench.SCHEMATIC.read_text()


def found():
    return op_bench.find_devices(SCHEMATIC, SCHEMATIC, offset_bench.DEVICES)


def printed(counts):
    return "\n".join(f"{name} = {index + 0.25:.4e}" for name, count in counts.items() for index in range(count))


# DECK
def test_template_takes_every_probe_in_each_case():
    title, body = op_bench.filled(found(), offset_bench.TEMPLATE, offset_bench.PATHS)
    assert title.startswith("MALOR")
    assert "${" not in body and ".end\n" not in body
    assert "save @m.xdut.xafe.xbuf.xskn.msky130_fd_pr__nfet_01v8[vds]" in body
    line = "let xskn_dut_margin = @m.xdut.xafe.xbuf.xskn.msky130_fd_pr__nfet_01v8[vds]"
    assert body.count(line) == 4


def test_every_case_alters_the_one_instance():
    _, body = op_bench.filled(found(), offset_bench.TEMPLATE, offset_bench.PATHS)
    assert "reset" not in body.lower().replace("* ", "")
    assert body.count("\nop\n") == 10
    assert body.count("xdut ") == 1


def test_template_without_a_placeholder_fails(tmp_path):
    template = tmp_path / "offset.sp"
    text = offset_bench.TEMPLATE.read_text()
    template.write_text(text.replace("${device_saves}", ""))
    with pytest.raises(BadInput, match="device_saves"):
        op_bench.filled(found(), template, offset_bench.PATHS)
    template.write_text(text.replace("${device_saves}", "${device_saves}\n${other}"))
    with pytest.raises(BadInput, match="unknown placeholder"):
        op_bench.filled(found(), template, offset_bench.PATHS)


def test_schematic_holds_every_probed_device():
    assert list(found()) == list(offset_bench.DEVICES)


# LOG
def test_log_gives_each_figure_in_order():
    values = op_bench.figures("ngspice banner\n" + printed(offset_bench.FIGURES), offset_bench.FIGURES, "offset")
    assert len(values) == sum(offset_bench.FIGURES.values())
    margins = [value for name, value in values if name == "sink_margin_one_v"]
    assert margins == [0.25, 1.25]
    assert ("offset_mv", 0.25) in values


@pytest.mark.parametrize("name", ["out_cm_v", "cs_margin_zero_v", "sink_margin_one_v", "offset_mv"])
def test_missing_value_fails(name):
    short = dict(offset_bench.FIGURES, **{name: offset_bench.FIGURES[name] - 1})
    with pytest.raises(BadInput, match=f"offset deck printed {name}"):
        op_bench.figures(printed(short), offset_bench.FIGURES, "offset")


def test_garbled_or_empty_log_fails():
    with pytest.raises(BadInput):
        op_bench.figures("", offset_bench.FIGURES, "offset")
    garbled = printed(offset_bench.FIGURES).replace("cs_margin_zero_v = 1.2500e+00", "cs_margin_zero_v = nan")
    with pytest.raises(BadInput, match="cs_margin_zero_v"):
        op_bench.figures(garbled, offset_bench.FIGURES, "offset")
