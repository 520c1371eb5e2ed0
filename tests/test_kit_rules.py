"""Kit rule script on small drawn cases."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "kit_rules.py"
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0), "M1": (8, 0), "M2": (10, 0),
          "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}
RULES = ["LU.b"] + [f"M{n}.{band}" for n in range(1, 6) for band in "ef"] + ["TM2.bR"]

# Contacted tie at the origin, N+ active 5 um away, a PMOS and an ntap in an NWell
BASE = [("Activ", 0, 0, 1, 1), ("pSD", -0.2, -0.2, 1.2, 1.2), ("Cont", 0.4, 0.4, 0.56, 0.56),
        ("Activ", 6, 0, 7, 1), ("NWell", 30, -5, 50, 5), ("Activ", 32, 0, 33, 1), ("pSD", 31.8, -0.2, 33.2, 1.2),
        ("Activ", 45, 0, 46, 1)]


def line_pair(layer, width, gap, run, neighbour=None, y=20):
    """A wide line and a neighbour above it, both running along x."""
    neighbour = neighbour or width
    return [(layer, 0, y, run, y + width), (layer, 0, y + width + gap, run, y + width + gap + neighbour)]


def nplus_at(distance):
    """N+ active level with the tie, its far side at the given distance from the tie."""
    return [("Activ", distance, 0, distance + 1, 1)]


CASES = {
    "clean": ([], None),
    "tie_25um": (nplus_at(26), "LU.b"),
    "tie_uncontacted": ([("Activ", 10, 0, 11, 1), ("pSD", 9.8, -0.2, 11.2, 1.2)] + nplus_at(26), "LU.b"),
    "m1_gap_0.20": (line_pair("M1", 0.5, 0.2, 2, 0.2), "M1.e"),
    "m2_gap_0.22": (line_pair("M2", 0.5, 0.22, 2, 0.2), "M2.e"),
    "m4_gap_0.22": (line_pair("M4", 0.5, 0.22, 2, 0.2), "M4.e"),
    "m1_band_10um": (line_pair("M1", 12, 0.5, 12), "M1.f"),
    "m3_band_10um": (line_pair("M3", 12, 0.5, 12), "M3.f"),
    "tm2_gap_4": (line_pair("TM2", 6, 4, 60, 2), "TM2.bR"),
    "tie_19um": (nplus_at(19), None),
    "m1_gap_0.22": (line_pair("M1", 0.5, 0.22, 2, 0.2), None),
    "m1_width_0.30": (line_pair("M1", 0.3, 0.2, 2, 0.2), None),
    "m1_run_1um": (line_pair("M1", 0.5, 0.2, 1, 0.2), None),
    "m5_gap_0.24": (line_pair("M5", 0.5, 0.24, 2, 0.2), None),
    "m3_band_0.6": (line_pair("M3", 12, 0.6, 12), None),
    "m3_band_run_10um": (line_pair("M3", 12, 0.5, 10), None),
    "tm2_gap_5": (line_pair("TM2", 6, 5, 60, 2), None),
    "tm2_run_50um": (line_pair("TM2", 6, 4, 50, 2), None),
}


def draw(path, shapes, top="diffusor_array"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    counts = dict(re.findall(r"^(\S+)(?: wide spacing)?: (\d+) violations$", result.stdout, re.M))
    return result.returncode, {rule: int(count) for rule, count in counts.items()}


@pytest.mark.parametrize("case", CASES)
def test_case(case, tmp_path):
    # Draw the case and measure it
    shapes, planted = CASES[case]
    print(f"case {case}, planted {planted or 'nothing'}")
    code, counts = run(draw(tmp_path / f"{case}.gds", BASE + shapes))

    # Expect one count on the planted rule alone
    assert sorted(counts) == sorted(RULES)
    assert counts == {rule: int(rule == planted) for rule in RULES}
    assert (code == 0) == (planted is None)


def test_bad_inputs(tmp_path):
    # Write a garbled file and a drawing without N+ active
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS file\n" * 20)
    metal_only = draw(tmp_path / "metal_only.gds", line_pair("M1", 0.5, 0.3, 2))
    drawn = draw(tmp_path / "drawn.gds", BASE)

    # Expect a clear failure for each
    for arguments, message in [((tmp_path / "missing.gds",), "no such file"), ((garbled,), "cannot read"),
                               ((metal_only,), "no N+ active"), ((drawn, "--top", "nokit"), "no cell named")]:
        print(f"bad input {arguments[0].name} {arguments[1:]}")
        result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                                capture_output=True, text=True, timeout=120)
        assert result.returncode != 0
        assert message in result.stderr
        assert "violations" not in result.stdout


def test_pmos_only(tmp_path):
    # Draw a PMOS in its NWell alone, then add N+ active outside it
    pmos = [("NWell", 30, -5, 50, 5), ("Activ", 32, 0, 33, 1), ("pSD", 31.8, -0.2, 33.2, 1.2), ("Activ", 45, 0, 46, 1)]
    alone = draw(tmp_path / "pmos.gds", pmos)
    mixed = draw(tmp_path / "mixed.gds", BASE)

    # Expect LU.b left out for the PMOS cell and a failure where N+ is found
    code, counts = run(alone, "--pmos-only")
    assert code == 0
    assert sorted(counts) == sorted(rule for rule in RULES if rule != "LU.b")
    result = subprocess.run([sys.executable, str(SCRIPT), str(mixed), "--pmos-only"],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "lie outside NWell" in result.stderr
