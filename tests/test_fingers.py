import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fingers  # noqa: E402

CASE = Path(__file__).parent / "cases" / "fingers_block.spice"


def instances(text):
    """name: (nodes, model, {key: value}) of every kit MOSFET line."""
    found = {}
    for line in text.splitlines():
        parsed = fingers.parse_instance(line + "\n")
        if parsed:
            name, nodes, model, parameters, _ = parsed
            found[name] = (nodes, model, {k.lower(): float(v) for k, v in parameters})
    return found


@pytest.fixture
def case():
    text, split, warnings = fingers.transform(CASE.read_text(), "fingers_block")
    return text, split, warnings


def test_multi_finger_instances_become_their_fingers(case):
    text, split, _ = case
    assert split == [("XMN", 4), ("XCM", 2)]
    devices = instances(text)
    for index in range(1, 5):
        nodes, model, values = devices[f"XMN_{index}"]
        assert nodes == ["B", "A", "VSS", "VSS"]
        assert model == "sky130_fd_pr__nfet_01v8"
        assert values["w"] == pytest.approx(2.0)
        assert values["l"] == pytest.approx(0.5)
        assert values["nf"] == 1
    assert "XMN" not in devices and "XMN_5" not in devices


def test_fingers_share_out_the_formula_junctions(case):
    text, _, _ = case
    devices = instances(text)
    formula = fingers.written_formula("0.29*W*(nf+1)/(2*nf)", "(nf+1)*(W/nf+0.29)")
    whole = formula(8.0, 4)
    for key in fingers.JUNCTIONS:
        total = sum(devices[f"XMN_{index}"][2][key] for index in range(1, 5))
        assert total == pytest.approx(whole[key], rel=1e-5)


def test_single_junctions_give_each_finger_its_own_strips():
    text, _, _ = fingers.transform(CASE.read_text(), "fingers_block", junctions="single")
    values = instances(text)["XMN_1"][2]
    assert values["ad"] == pytest.approx(0.29 * 2.0)
    assert values["pd"] == pytest.approx(2 * (2.0 + 0.29))


def test_mos_capacitor_on_a_continuation_line_is_split(case):
    text, _, _ = case
    devices = instances(text)
    assert devices["XCM_1"][0] == ["VDD", "B", "VDD", "VDD"]
    assert devices["XCM_2"][2]["w"] == pytest.approx(10.0)
    assert "+ nf=2" not in text


def test_every_other_line_is_kept_byte_for_byte(case):
    text, _, _ = case
    source = CASE.read_text().splitlines(keepends=True)
    split_lines = {i for i, line in enumerate(source)
                   if line.startswith(("XMN ", "XCM ", "+ nf=2"))}
    kept = [line for i, line in enumerate(source) if i not in split_lines]
    out = [line for line in text.splitlines(keepends=True)
           if not line.startswith(("XMN_", "XCM_"))]
    assert out == kept


def test_xschem_formula_gives_the_bias_mirror_junctions():
    junctions = fingers.xschem_formula(0.29)(20.0, 4)
    assert junctions == pytest.approx({"ad": 2.9, "as": 4.35, "pd": 21.16, "ps": 31.74})


def test_written_junctions_that_miss_the_formula_are_noted():
    text = CASE.read_text().replace("ad=1.45 as=1.45", "ad=1.16 as=1.45")
    _, _, warnings = fingers.transform(text, "fingers_block")
    assert len(warnings) == 1 and warnings[0].startswith("XMN: ad=1.16")


def test_a_file_without_a_junction_formula_is_refused():
    text = "".join(line for line in CASE.read_text().splitlines(keepends=True)
                   if not line.startswith("* Junction areas:"))
    with pytest.raises(fingers.FingerError):
        fingers.transform(text, "fingers_block")


def test_the_blocks_transform():
    for block in fingers.BLOCKS:
        source = (fingers.ROOT / "spice" / f"{block}.spice").read_text()
        text, split, _ = fingers.transform(source, block)
        devices = instances(text)
        assert all(values["nf"] == 1 for _, _, values in devices.values())
        assert len(split) > 0


def test_comparison_reads_deck_and_post_figures(tmp_path):
    run = tmp_path / "spec" / "gainlaw" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("Circuit: gainlaw\nzt_code63_dbohm = 78.57\n"
                                 "isa0                =  5.542017e-06\nNote: x = y\n")
    (run / "post.log").write_text("linear_range_db = 45.58\n")
    (tmp_path / "spec" / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n"
        "| span | at least 30 | 45.58 | dB | tt | 45.58 | 45.58 | met on the schematic |\n")
    values, rows = fingers.figures(tmp_path)
    assert values == {("gainlaw", "tt", "zt_code63_dbohm"): 78.57,
                      ("gainlaw", "tt", "isa0"): pytest.approx(5.542017e-06),
                      ("gainlaw", "tt", "linear_range_db"): 45.58}
    assert rows == {"span": ("45.58", "tt", "met on the schematic")}
