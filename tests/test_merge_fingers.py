import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

CASE = (Path(__file__).parent / "cases" / "fingers.spice").read_text()


def devices(text):
    found = {}
    for line in text.splitlines():
        match = merge_fingers.MOS.match(line)
        if match:
            fields = dict(item.split("=") for item in match.group(7).split())
            found[match.group(1)] = (match.groups()[1:6], fields)
    return found


def test_fingers_join_with_their_count():
    merged = devices(merge_fingers.merge(CASE))
    counts = sorted(int(fields["m"]) for _, fields in merged.values())
    assert counts == [1, 2, 3]


def test_each_net_keeps_its_junction_area():
    merged = devices(merge_fingers.merge(CASE))
    (ends, fields), = [value for value in merged.values() if value[1]["w"] == "4u"]
    first, second = ends[0], ends[2]
    area = {first: float(fields["ad"]) * 3, second: float(fields["as"]) * 3}
    # d carries 0.76 + 0.76 + 0.76 pF-um and s carries 1.36 + 0.76 + 1.36
    assert area["d"] == pytest.approx(2.28e-12)
    assert area["s"] == pytest.approx(3.48e-12)


def test_finger_order_does_not_matter():
    lines = CASE.splitlines()
    body = lines[2:8]
    swapped = "\n".join(lines[:2] + body[::-1] + lines[8:])
    assert len(devices(merge_fingers.merge(CASE))) == 3
    assert sorted(map(repr, devices(merge_fingers.merge(swapped)).values())) == \
        sorted(map(repr, devices(merge_fingers.merge(CASE)).values()))


def test_other_lines_pass_unchanged():
    merged = merge_fingers.merge(CASE)
    assert "C0 d s 1.5f" in merged
    assert re.search(r"(?m)^\.ends fingers$", merged)


def test_a_device_without_its_junctions_fails():
    broken = CASE.replace("ad=0.5p pd=3u as=0.5p ps=3u w=2u", "w=2u", 1)
    with pytest.raises(ValueError):
        merge_fingers.merge(broken)


def test_a_garbled_value_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(CASE.replace("ad=0.76p", "ad=0.7x6p", 1))
