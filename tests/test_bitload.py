# Bitline load deck on stand-in cells

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bitload.sp"
VDD = 1.2

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# Stand-in cells: a capacitor from BL to ground and one from BL to SAE
STAND_IN = """
.subckt sa BL BLB SAE OUT OUTB TA TB VDD VSS
cground BL VSS {ground}f
csae BL SAE {coupling}f
cgroundb BLB VSS {ground}f
rout OUT VSS 1meg
routb OUTB VSS 1meg
rta TA VDD 1meg
rtb TB VDD 1meg
.ends
.subckt trim TA TB SAE T3 T2 T1 T0 VDD VSS
.ends
.subckt doutlat OUT OUTB SAE RST_N Q VDD VSS
rq Q VSS 1meg
.ends
"""


class DeckError(RuntimeError):
    pass


def run(tmp_path, cells):
    lines = DECK.read_text().splitlines()
    text = "\n".join([lines[0], f".param vdd={VDD}", cells] + lines[1:]) + "\n"
    deck = tmp_path / "bitload.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    print(output[-2000:])
    if result.returncode != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise DeckError("ngspice failed")
    figures = {}
    for name in ("bl_load_ff", "bl_sense_charge_fc", "bl_net_charge_fc"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
        if not match:
            raise DeckError(f"no {name} in the output")
        figures[name] = float(match.group(1))
    return figures


@pytest.mark.parametrize("ground, coupling", [(7.0, 1.0), (1.0, 3.0)])
def test_known_capacitors(tmp_path, ground, coupling):
    figures = run(tmp_path, STAND_IN.format(ground=ground, coupling=coupling))
    print(figures)
    # SAE is held at 0 V during the step, so both capacitors load BL
    assert figures["bl_load_ff"] == pytest.approx(ground + coupling, rel=0.02)
    # The rising SAE pushes charge into BL, which the deck counts as negative
    assert figures["bl_sense_charge_fc"] == pytest.approx(-coupling * VDD, rel=0.02)
    assert figures["bl_net_charge_fc"] == pytest.approx(0.0, abs=0.02)


def test_missing_cell(tmp_path):
    cells = STAND_IN.format(ground=7.0, coupling=1.0)
    cells = cells[:cells.index(".subckt doutlat")]
    with pytest.raises(DeckError):
        run(tmp_path, cells)
