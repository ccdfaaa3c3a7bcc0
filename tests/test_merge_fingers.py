import pytest

from layout import merge_fingers

MAGIC = """* cell, extracted by Magic
.subckt cell A B G VDD VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=1p ps=6u w=2u l=0.4u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=1p pd=6u as=0.5p ps=3u w=2u l=0.4u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.4u pre_layout=0
X3 VSS VSS VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.4u pre_layout=0
X4 A B cap_cmim w=12.86u l=12.86u
X5 A B cap_cmim w=12.86u l=12.86u
X6 VSS VSS cap_cmim w=12.86u l=12.86u
X7 B VSS VSS rhigh w=1u l=20u
Cw0 A B 1.5e-15
.ends cell
"""


def merged(text=MAGIC):
    lines, fingers, devices = merge_fingers.merge(text.splitlines())
    return lines, fingers, devices


def test_fingers_of_one_device_merge_with_areas_summed_and_flipped():
    lines, fingers, devices = merged()
    first = next(line for line in lines if line.startswith("X0 "))
    assert "w=4u" in first and "ng=2" in first
    # X1 faces the other way, so its drain area adds to X0's source area
    assert "ad=1p" in first and "as=2p" in first and "pd=6u" in first and "ps=12u" in first
    assert not any(line.startswith("X1 ") for line in lines)
    assert fingers == 4 and devices == 2


def test_fingers_in_two_subcircuits_stay_in_their_own():
    text = MAGIC + MAGIC.replace(".subckt cell", ".subckt other").replace(".ends cell", ".ends other")
    lines, fingers, devices = merged(text)
    assert fingers == 8 and devices == 4
    second = lines.index(".subckt other A B G VDD VSS")
    assert sum(line.startswith("X0 ") and "ng=2" in line for line in lines[second:]) == 1


def test_a_finger_of_another_width_stays_apart():
    lines, _, _ = merged()
    assert any(line.startswith("X2 ") and "w=1u" in line and "ng=1" in line for line in lines)


def test_dummies_on_one_net_are_dropped_and_capacitor_units_kept():
    lines, _, _ = merged()
    names = [line.split()[0] for line in lines if line.startswith("X")]
    assert "X3" not in names and "X6" not in names
    assert "X4" in names and "X5" in names and "X7" in names
    assert any(line.startswith("Cw0 ") for line in lines)


def test_a_finger_without_its_areas_is_refused():
    with pytest.raises(merge_fingers.NetlistError, match="no ad"):
        merged(MAGIC.replace("ad=0.5p pd=3u as=1p", "pd=3u as=1p"))


def test_a_device_that_is_already_merged_is_refused():
    with pytest.raises(merge_fingers.NetlistError, match="already has m or ng"):
        merged(MAGIC.replace("w=1u l=0.4u", "w=1u l=0.4u m=2"))


def test_an_unreadable_number_is_refused():
    with pytest.raises(merge_fingers.NetlistError, match="can't read the number"):
        merged(MAGIC.replace("w=1u l=0.4u", "w=1x l=0.4u"))


def test_main_fails_on_a_netlist_without_mos(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(".subckt cell A B\nX4 A B cap_cmim w=12.86u l=12.86u\n.ends cell\n")
    assert merge_fingers.main([str(source), "--out", str(tmp_path / "out.spice")]) == 2
    assert not (tmp_path / "out.spice").exists()


def test_main_fails_on_a_missing_netlist(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "out.spice")]) == 2


def test_main_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(MAGIC)
    assert merge_fingers.main([str(source), "--out", str(tmp_path / "out.spice")]) == 0
    text = (tmp_path / "out.spice").read_text()
    assert text.startswith("* written by layout/merge_fingers.py") and "4 fingers as 2 devices" in text
