"""A lone res_high_po must give 4kT/R in ngspice before the noise testbench is trusted."""

import os
import shutil
import subprocess

import numpy as np
import pytest

BOLTZMANN = 1.380649e-23
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

DECK = """res_high_po thermal noise
.lib {kit} tt
.temp 27
.options sparse
itest 0 a dc 0 ac 1
xr a 0 0 sky130_fd_pr__res_high_po w=0.69 l={length}
.control
ac lin 1 10meg 10meg
let resistance = real(v(a))
print resistance
noise v(a) itest lin 1 10meg 10meg
setplot noise1
let density = onoise_spectrum
print density
.endc
.end
"""


@pytest.mark.parametrize("length", [2.0, 20.0])
def test_res_high_po_thermal_noise(tmp_path, length):
    assert shutil.which("ngspice"), "ngspice is not installed"
    assert os.path.isfile(KIT), f"the kit's models are not at {KIT}"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (tmp_path / "noise.sp").write_text(DECK.format(kit=KIT, length=length))
    done = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=300)
    values = {}
    for line in done.stdout.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in ("resistance", "density"):
            values[words[0]] = float(words[1])
    assert set(values) == {"resistance", "density"}, done.stdout[-2000:] + done.stderr[-2000:]
    assert 500 < values["resistance"] < 50e3
    expected = np.sqrt(4 * BOLTZMANN * 300.15 * values["resistance"])
    assert values["density"] == pytest.approx(expected, rel=0.10)
