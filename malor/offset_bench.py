"""Offset testbench: untrimmed offset, correction currents and the buffer's margins, each sample one part."""

from . import deck, op_bench
from .data import emit, main_guard

TEMPLATE = deck.BENCHES / "offset.sp"
PATHS = {"dut": "xdut.xafe.xbuf"}
DEVICES = ("xcsp", "xcsn", "xsa", "xsb", "xst", "xskn", "xskp")

# Figures and how many values the deck prints of each
FIGURES = {"offset_hi_mv": 1, "correction_hi_ua": 1, "offset_dark_hi_mv": 1, "offset_dark_lo_mv": 1,
           "offset_lo_mv": 1, "correction_lo_ua": 1, "offset_top_lo_mv": 1, "offset_top_hi_mv": 1, "offset_mv": 1,
           "out_cm_v": 8, "servo_pair_margin_v": 6, "cs_margin_zero_v": 2, "sink_margin_one_v": 2}


def main():
    environment = deck.Environment()
    found = op_bench.find_devices(op_bench.SCHEMATIC.read_text(), environment.netlist.read_text(), DEVICES)
    title, body = op_bench.filled(found, TEMPLATE, PATHS)
    log = deck.run(deck.assemble(title, op_bench.PARTS, body, environment), environment.folder, "offset")
    for name, value in op_bench.figures(log, FIGURES, "offset"):
        emit(name, value)


if __name__ == "__main__":
    main_guard(main)
