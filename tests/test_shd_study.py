import pytest

from timingstrip import netlist, shd_study, spice
from timingstrip.shd_study import StudyError

# the module's fixtures run once, on one worker
pytestmark = pytest.mark.xdist_group("shd_study")

TT = spice.CORNERS["tt_027C_1v80"]
ONE = ".subckt one A VGND VNB VPB VPWR Y\nxp1 a1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 m=3\n.ends\n"


def test_variant_changes_width():
    text = shd_study.variant(ONE, {"xp1": {"w": 1.2}})
    assert netlist.parse(text)["one"].mos[0].w == 1.2
    assert netlist.parse(text)["one"].mos[0].m == 3


def test_variant_missing_device_fails():
    with pytest.raises(StudyError, match="appears 0 times"):
        shd_study.variant(ONE, {"xp9": {"w": 1.2}})


def test_variant_missing_parameter_fails():
    with pytest.raises(StudyError, match="no parameter nf"):
        shd_study.variant(ONE, {"xp1": {"nf": 2}})


def test_total_width_against_its_devices():
    # two nfets of 0.65 um and two pfets of 0.89 um
    assert shd_study.total_width(netlist.load("decap_2h")) == pytest.approx(3.08)


def test_chain_last_stage():
    assert shd_study.chain_stage("xn4") == (0.65, 0.15, 34.0)
    assert shd_study.chain_stage("xp4") == (1.0, 0.15, 34.0)


def test_chain_stage_missing_fails(tmp_path):
    bench = tmp_path / "bench.sp"
    bench.write_text("title\n.subckt taper_chain A Y\nxn1 Y A 0 0 nfet w=0.65 l=0.15\n.ends\n")
    with pytest.raises(StudyError, match="no xn4"):
        shd_study.chain_stage("xn4", bench)
    bench.write_text("title\n")
    with pytest.raises(StudyError, match="no taper_chain"):
        shd_study.chain_stage("xn4", bench)


def test_sweep_leaves_out_narrow_fingers(table):
    points = dict(shd_study.sweep_points(netlist.load("shd_buf_x8"), table))
    assert "base" in points
    # xn1 has 0.5 um fingers, so 0.7 of it is under the least nfet width
    assert not any(tag.startswith("fall_0.7") for tag in points)
    assert "fall_1.4_1.4" in points


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return shd_study.factors(tmp_path_factory.mktemp("factors"), corners=[TT], workers=1)[0]


def test_final_stage_scaled_three_to_four(typical):
    # counted in saturation current at tt and 27 C; p3 is no wider than a factor of three allows
    assert 3.0 <= typical["n_factor"] <= 4.0
    assert 3.0 <= typical["p_factor"] <= 4.0


def test_factor_against_unit_devices(typical, tmp_path):
    # the factor from the final-stage deck against the currents of single fingers times their finger counts
    row = typical
    deck = shd_study.factor_deck(("nfet_01v8", 0.7, 0.15, 1), ("pfet_01v8", 1.03, 0.15, 1),
                                 ("nfet_01v8", 0.65, 0.15, 1), ("pfet_01v8_hvt", 1.0, 0.15, 1))
    unit = spice.run(deck, TT, tmp_path / "unit", expect=["i_n3_ua", "i_p3_ua", "i_chain_n_ua", "i_chain_p_ua"])
    assert row["n_factor"] == pytest.approx(34 * unit["i_chain_n_ua"] / (8 * unit["i_n3_ua"]), rel=0.01)
    assert row["p_factor"] == pytest.approx(34 * unit["i_chain_p_ua"] / (8 * unit["i_p3_ua"]), rel=0.01)


def test_kit_width_against_its_devices():
    # inv_1: one nfet of 0.65 um and one pfet of 1 um
    assert shd_study.kit_width("sky130_fd_sc_hd__inv_1") == pytest.approx(1.65)


def test_kit_width_missing_cell_fails():
    with pytest.raises(StudyError, match="no nokit_inv_1"):
        shd_study.kit_width("nokit_inv_1")


def test_chain_width_against_stage_sum():
    assert shd_study.chain_width() == pytest.approx((1 + 3.2 + 10.5 + 34) * (0.65 + 1.0))


def test_lef_area():
    text = "MACRO nokit_inv\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\nEND nokit_inv\n"
    assert shd_study.lef_area(text, "nokit_inv") == pytest.approx(3.7536)
    with pytest.raises(StudyError):
        shd_study.lef_area(text, "nokit_buf")


def test_reference_widths_against_table_sums():
    text = shd_study.reference_table({"taper": (80.355, None), "shd": (40.0, 50.0)})
    # Table I sums to 4511 um and Table II to 929.8 um
    assert "     - 4511" in text
    assert "     - 930" in text
    assert f"{4511 / 929.8:.2f}" in text
    assert "     - 2.01" in text


def test_compare_needs_extracted_netlists(tmp_path):
    with pytest.raises(StudyError, match="no extracted netlist"):
        shd_study.compare(tmp_path / "runs", tmp_path / "none")
