"""Every copy of M1 and M4 uses their finger width and length, since the kit fits each width
bin of nfet_01v8 apart and a copy in another bin no longer tracks the device it copies."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# each copy by netlist and instance, with the device that it copies
COPIES = {
    ("spice/lna_sense.spice", "XM1A"): "XM1",
    ("spice/lna_sense.spice", "XM1B"): "XM1",
    ("spice/lna_sense.spice", "XM4A"): "XM4",
    ("spice/lna_sense.spice", "XM4B"): "XM4",
    ("spice/lna_dac.spice", "XM1C"): "XM1",
}
ORIGINALS = "spice/lna_gain.spice"


def devices(path):
    """Finger width, length and model of every MOS instance, by instance name."""
    found = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] not in "xX" or len(fields) < 6 or "fet" not in fields[5]:
            continue
        values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if "w" not in values or "l" not in values:
            raise ValueError(f"{path}: {fields[0]} has no w or l")
        width = float(values["w"]) / float(values.get("nf", 1))
        found[fields[0]] = (width, float(values["l"]), fields[5])
    return found


def mismatches(copies, originals):
    """The copies whose finger width, length or model differ from their original's."""
    wrong = []
    for (path, name), original in copies.items():
        copy = devices(path).get(name)
        if copy is None:
            raise ValueError(f"{path}: no instance {name}")
        if copy[2] != originals[original][2] or copy[:2] != pytest.approx(originals[original][:2]):
            wrong.append((path, name, copy, originals[original]))
    return wrong


def test_copies_take_the_finger_of_m1_and_m4():
    originals = devices(ROOT / ORIGINALS)
    copies = {(str(ROOT / path), name): original for (path, name), original in COPIES.items()}
    assert mismatches(copies, originals) == []


def test_every_commented_copy_is_listed():
    # an instance whose comment names M1 or M4 as what it copies is listed, and every listed one says so
    named = set()
    for path in ("spice/lna_sense.spice", "spice/lna_dac.spice"):
        for line in (ROOT / path).read_text().splitlines():
            if re.search(r"\$.*\b(of|as) M[14]\b", line):
                named.add((path, line.split()[0]))
    assert named == {key for key in COPIES if key[0].startswith("spice/")}


def test_a_five_micron_copy_fails():
    originals = devices(ROOT / ORIGINALS)
    wrong = mismatches({(str(CASES / "fingers_five_micron.spice"), "XM1A"): "XM1"}, originals)
    assert [entry[1] for entry in wrong] == ["XM1A"]


def test_a_longer_copy_fails():
    originals = devices(ROOT / ORIGINALS)
    wrong = mismatches({(str(CASES / "fingers_five_micron.spice"), "XM4A"): "XM4"}, originals)
    assert [entry[1] for entry in wrong] == ["XM4A"]


def test_a_copy_without_width_fails():
    with pytest.raises(ValueError):
        devices(CASES / "fingers_no_width.spice")


def test_a_missing_copy_fails():
    originals = devices(ROOT / ORIGINALS)
    with pytest.raises(ValueError):
        mismatches({(str(CASES / "fingers_five_micron.spice"), "XM1B"): "XM1"}, originals)
