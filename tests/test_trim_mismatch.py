"""One ngspice process keeps one mismatch draw through a trim search."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "trim"))
from ember_trim import Ngspice  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

DECK = """DAC output under mismatch
.lib {kit} tt_mm
.option seed={seed}
.include {root}/circuit/ember_dac.spice
vsupply vdd 0 dc 1.8
ibench vdd ibias dc 50n
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vib vib 0 dc 1.25
vsense vib ib dc 0
xdac vdd 0 ibias t0 t1 t2 t3 ib vbn ember_dac
.end
"""


def output_current(session, code):
    for bit in range(4):
        session.command(f"alter vt{bit} dc={1.8 if (code >> bit) & 1 else 0}")
    session.command("op")
    return session.value("i(vsense)")


def sample(tmp_path, seed, codes):
    deck = tmp_path / f"dac_{seed}.sp"
    deck.write_text(DECK.format(kit=KIT, seed=seed, root=ROOT))
    session = Ngspice(deck, tmp_path / f"dac_{seed}.log")
    try:
        return [output_current(session, code) for code in codes]
    finally:
        session.close()


def test_codes_of_one_search_see_one_draw(tmp_path):
    assert KIT.is_file(), f"the kit's library is missing: {KIT}"
    first, other, again = sample(tmp_path, 11, [5, 9, 5])
    assert again == pytest.approx(first, rel=1e-9)
    assert other != pytest.approx(first, rel=1e-3)
    different_seed = sample(tmp_path, 12, [5])[0]
    assert different_seed != pytest.approx(first, rel=1e-6)
