import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset_shares  # noqa: E402

PHOTORECEPTOR = """* test photoreceptor
.subckt logsense_pr vdda vss pd
Xfeedback vdda feedback pd vss sg13_lv_nmos w=1u l=1u ng=1
Xreplica vdda vmid vref vss sg13_lv_nmos w=1u l=1u ng=1
Xinverting first pd tail tail sg13_lv_pmos w=1u l=1u ng=1
Xnoninverting stage1 vref tail tail sg13_lv_pmos w=1u l=1u ng=1
Xmirror_diode first first vss vss sg13_lv_nmos w=1u l=1u ng=1
Xmirror_out stage1 first vss vss sg13_lv_nmos w=1u l=1u ng=1
Xhold vref en_b vss vss sg13_hv_nmos w=0.3u l=1u ; thick oxide
Xcf feedback pd cap_cmim w=13u l=13u
Xinner a b inner_cell
.ends logsense_pr
"""

BIAS = """.subckt logsense_bias vdda vss
Xm1_1 gate_n gate_n vss vss sg13_lv_nmos w=2u l=2u
Xm2_01 core_drain gate_n core_source vss sg13_lv_nmos w=2u l=2u
Xm3_1 gate_p gate_p vdda vdda sg13_lv_pmos w=1u l=2u
Xm4_1 gate_n gate_p vdda vdda sg13_lv_pmos w=1u l=2u
Xrcore1 core_source vss vss rhigh w=0.5u l=73.33u b=0
Xiref1 iref gate_n vss vss sg13_lv_nmos w=2u l=2u
Xlower01 vss vmid vss rhigh w=0.5u l=73.33u b=0
Xupper01 vmid divider_top vss rhigh w=0.5u l=73.33u b=0
Xdivider_enable divider_top en_b vdda vdda sg13_lv_pmos w=1u l=0.5u
Xstart gate_n ready start_supply vdda sg13_lv_pmos w=0.15u l=10u
.ends logsense_bias
"""

BUFFER = """.subckt logsense_buf vdda vss in out
Xtail tail ib vss vss sg13_lv_nmos w=1u l=4u
.ends logsense_buf
"""


def circuits(folder, photoreceptor=PHOTORECEPTOR, bias=BIAS, buffer=BUFFER):
    folder.mkdir(parents=True, exist_ok=True)
    for cell, text in (("logsense_pr", photoreceptor), ("logsense_bias", bias), ("logsense_buf", buffer)):
        (folder / f"{cell}.spice").write_text(text)
    return folder


def switched_off(text):
    return {line.split()[0] for line in text.splitlines() if "mm_ok=0" in line}


# copies

def test_each_group_keeps_only_its_own_mismatch(tmp_path):
    offset_shares.write(circuits(tmp_path / "in"), tmp_path / "out")
    feedback = (tmp_path / "out" / "feedback" / "logsense_pr.spice").read_text()
    assert switched_off(feedback) == {"Xinverting", "Xnoninverting", "Xmirror_diode", "Xmirror_out", "Xhold", "Xcf"}
    # the other cells lose all of theirs, and an instance of a non-kit cell is left alone
    bias = (tmp_path / "out" / "feedback" / "logsense_bias.spice").read_text()
    assert len(switched_off(bias)) == 10
    assert "mm_ok" not in [line for line in feedback.splitlines() if line.startswith("Xinner")][0]


def test_remainder_group_takes_what_no_group_names(tmp_path):
    offset_shares.write(circuits(tmp_path / "in"), tmp_path / "out")
    other = (tmp_path / "out" / "bias_other" / "logsense_bias.spice").read_text()
    kept = {line.split()[0] for line in other.splitlines() if line.startswith("X")} - switched_off(other)
    assert kept == {"Xstart"}
    iref = (tmp_path / "out" / "iref_stack" / "logsense_bias.spice").read_text()
    kept = {line.split()[0] for line in iref.splitlines() if line.startswith("X")} - switched_off(iref)
    assert kept == {"Xiref1"}


def test_reference_copy_is_unchanged(tmp_path):
    offset_shares.write(circuits(tmp_path / "in"), tmp_path / "out")
    assert (tmp_path / "out" / "all" / "logsense_pr.spice").read_text() == PHOTORECEPTOR


def test_switch_goes_before_an_inline_comment(tmp_path):
    offset_shares.write(circuits(tmp_path / "in"), tmp_path / "out")
    text = (tmp_path / "out" / "feedback" / "logsense_pr.spice").read_text()
    line = [line for line in text.splitlines() if line.startswith("Xhold")][0]
    assert line == "Xhold vref en_b vss vss sg13_hv_nmos w=0.3u l=1u mm_ok=0 ; thick oxide"


def test_missing_netlist_fails(tmp_path):
    folder = circuits(tmp_path / "in")
    (folder / "logsense_buf.spice").unlink()
    with pytest.raises(offset_shares.SharesError):
        offset_shares.write(folder, tmp_path / "out")


def test_pattern_that_matches_nothing_fails(tmp_path):
    # a renamed device must not silently leave its group empty
    folder = circuits(tmp_path / "in", bias=BIAS.replace("Xiref1", "Xsink1"))
    with pytest.raises(offset_shares.SharesError, match="Xiref"):
        offset_shares.write(folder, tmp_path / "out")


def test_continuation_line_and_own_mm_ok_fail(tmp_path):
    continued = PHOTORECEPTOR.replace("ng=1\nXreplica", "\n+ ng=1\nXreplica", 1)
    with pytest.raises(offset_shares.SharesError, match="continues"):
        offset_shares.write(circuits(tmp_path / "a", photoreceptor=continued), tmp_path / "out")
    own = PHOTORECEPTOR.replace("Xcf feedback pd cap_cmim w=13u l=13u", "Xcf feedback pd cap_cmim w=13u l=13u mm_ok=1")
    with pytest.raises(offset_shares.SharesError, match="mm_ok"):
        offset_shares.write(circuits(tmp_path / "b", photoreceptor=own), tmp_path / "out")


# logs and table

def log(folder, name, corner="typ", sigma="4.05"):
    path = folder / f"{name}.log"
    path.write_text(f"offset {corner} mismatch: output_1n=0.61..0.63(sigma 0.00405), "
                    f"vout_mv=618.73..636.98(sigma {sigma})\nrow offset_sigma, met on the schematic\n")
    return path


def test_sigma_known_answer(tmp_path):
    assert offset_shares.sigma(log(tmp_path, "a", sigma="4.05"), "typ") == pytest.approx(4.05)
    # the line of another corner is not read
    assert offset_shares.sigma(log(tmp_path, "b", corner="ss_cold", sigma="2.5"), "ss_cold") == pytest.approx(2.5)
    with pytest.raises(offset_shares.SharesError):
        offset_shares.sigma(tmp_path / "b.log", "typ")


def test_sigma_missing_or_garbled_log_fails(tmp_path):
    with pytest.raises(offset_shares.SharesError):
        offset_shares.sigma(tmp_path / "none.log", "typ")
    garbled = tmp_path / "garbled.log"
    garbled.write_text("offset typ mismatch: vout_mv=618.73..636.98(sigma)\n")
    with pytest.raises(offset_shares.SharesError):
        offset_shares.sigma(garbled, "typ")
    twice = tmp_path / "twice.log"
    twice.write_text(log(tmp_path, "c").read_text() * 2)
    with pytest.raises(offset_shares.SharesError):
        offset_shares.sigma(twice, "typ")


def test_root_sum_square_known_answer():
    assert offset_shares.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    assert offset_shares.root_sum_square([4.0, 3.0]) == pytest.approx(5.0)
    assert offset_shares.root_sum_square([-3.0, 4.0]) == pytest.approx(5.0)


def test_table_lists_every_group_and_fails_on_a_missing_one(tmp_path):
    pairs = [(group, log(tmp_path, group, sigma="1.00")) for group in offset_shares.group_names()]
    text = offset_shares.table(pairs, "typ")
    assert len(text.splitlines()) == len(offset_shares.group_names()) + 2
    # nine groups of 1 mV each
    assert text.splitlines()[-1].split() == ["root_sum_square", "3.00"]
    with pytest.raises(offset_shares.SharesError, match="buffer"):
        offset_shares.table(pairs[:-1], "typ")


def test_command_line_rejects_unknown_group(tmp_path, capsys):
    assert offset_shares.main(["table", "--corner", "typ", f"nogroup={log(tmp_path, 'x')}"]) == 1
    assert "nogroup" in capsys.readouterr().err
