import pytest

from timingstrip import spice
from timingstrip.characterize import CharacterizeError, kitpoint
from timingstrip.characterize import liberty as reader
from timingstrip.characterize.chaincheck import KIT_BUFFER, kit_library

HEADER = {
    "input_threshold_pct_rise": "50", "input_threshold_pct_fall": "50",
    "output_threshold_pct_rise": "50", "output_threshold_pct_fall": "50",
    "slew_lower_threshold_pct_rise": "20", "slew_lower_threshold_pct_fall": "20",
    "slew_upper_threshold_pct_rise": "80", "slew_upper_threshold_pct_fall": "80",
    "slew_derate_from_library": "1", "nom_voltage": "1.8", "nom_temperature": "25",
    "default_operating_conditions": '"tt_025C_1v80"',
}
# a straight ramp across the swing in slew / 0.6 at slews of 0.06 and 0.6 ns
RAMP = ["0, 0.05, 0.1", "0, 0.5, 1"]
TABLE = 'index_1 ("0.1, 0.2"); index_2 ("{1}"); values ("{0}, 0.2", "0.3, 0.4");'
LOADS = "0.01, 0.05"


def library(header=None, ramp=None, cell_ramp="ramp", last_loads=LOADS):
    """A small Liberty with the kit's header, its driver waveform and one buffer, whose last
    table may have other loads."""
    attributes = "\n".join(f"  {k} : {v};" for k, v in (header or HEADER).items())
    waveform = ", ".join(f'"{row}"' for row in (ramp or RAMP))
    loads = [LOADS] * (len(kitpoint.TABLES) - 1) + [last_loads]
    tables = "\n".join(f'      {kind} ("t") {{ {TABLE.format(0.1 + n / 100, axis)} }}'
                        for n, (kind, axis) in enumerate(zip(kitpoint.TABLES, loads)))
    return reader.parse(f"""library ("small") {{
{attributes}
  normalized_driver_waveform ("w") {{
    index_1 ("0.06, 0.6"); index_2 ("0, 0.5, 1"); driver_waveform_name : "ramp";
    values ({waveform});
  }}
  cell ("{KIT_BUFFER}") {{
    driver_waveform_rise : "{cell_ramp}"; driver_waveform_fall : "ramp";
    pin ("X") {{
      timing () {{
{tables}
      }}
    }}
  }}
}}""")


def test_conditions_of_the_kit_liberty():
    assert kitpoint.conditions(kit_library()) == spice.Corner("tt", 1.8, 25.0)


def test_conditions_of_a_small_liberty():
    assert kitpoint.conditions(library()) == spice.Corner("tt", 1.8, 25.0)


@pytest.mark.parametrize("key, value, message", [
    ("input_threshold_pct_rise", "50.1", "input_threshold_pct_rise is 50.1"),
    ("output_threshold_pct_fall", "49.9", "output_threshold_pct_fall is 49.9"),
    ("slew_lower_threshold_pct_fall", "10", "slew_lower_threshold_pct_fall is 10"),
    ("slew_upper_threshold_pct_rise", "80.1", "slew_upper_threshold_pct_rise is 80.1"),
    ("slew_derate_from_library", "0.6", "slew_derate_from_library is 0.6"),
    ("slew_upper_threshold_pct_rise", "eighty", "not a number"),
    ("nom_temperature", "27", "differ from corner tt_025C_1v80"),
    ("nom_voltage", "1.79", "differ from corner tt_025C_1v80"),
    ("default_operating_conditions", '"typical"', "default_operating_conditions"),
])
def test_conditions_off_the_arc_deck(key, value, message):
    with pytest.raises(CharacterizeError, match=message):
        kitpoint.conditions(library(dict(HEADER, **{key: value})))


def test_conditions_missing():
    header = dict(HEADER)
    del header["slew_derate_from_library"]
    with pytest.raises(CharacterizeError, match="no slew_derate_from_library"):
        kitpoint.conditions(library(header))


@pytest.mark.parametrize("ramp", [["0, 0.05, 0.1", "0, 0.5, 1.001"], ["0, 0.051, 0.1", "0, 0.5, 1"]])
def test_driver_waveform_that_is_no_straight_ramp(ramp):
    with pytest.raises(CharacterizeError, match="no straight ramp"):
        kitpoint.conditions(library(ramp=ramp))


def test_grid_point_of_a_small_liberty():
    slew, load, entries = kitpoint.grid_point(library(), 0, 1)
    assert (slew, load) == (0.1, 0.05)
    assert entries == {kind: 0.2 for kind in kitpoint.TABLES}
    _, _, entries = kitpoint.grid_point(library(), 0, 0)
    assert entries == {kind: pytest.approx(0.1 + n / 100) for n, kind in enumerate(kitpoint.TABLES)}


@pytest.mark.parametrize("point", [(2, 0), (0, 2), (-1, 0)])
def test_grid_point_outside(point):
    with pytest.raises(CharacterizeError, match="outside"):
        kitpoint.grid_point(library(), *point)


def test_grid_point_needs_shared_axes_and_the_straight_ramp():
    with pytest.raises(CharacterizeError, match="fall_transition has other axes"):
        kitpoint.grid_point(library(last_loads="0.01, 0.0501"), 0, 0)
    with pytest.raises(CharacterizeError, match="driver_waveform_rise"):
        kitpoint.grid_point(library(cell_ramp="other"), 0, 0)


def test_grid_point_of_the_kit_liberty():
    slew, load, entries = kitpoint.grid_point(kit_library())
    assert (slew, load) == (0.223607, 0.232079)
    assert entries == {"cell_rise": 0.2955609, "cell_fall": 0.2958042,
                       "rise_transition": 0.2517448, "fall_transition": 0.135135}


# the arc deck's output at one point, 1.8 V, rising edge first
OUTPUT = {"d1": "2.3e-10", "s1": "1.6e-10", "e1": "-4.7e-13", "q1": "-2.6e-14", "u1": "1e-08", "y1": "1.8",
          "d2": "2.5e-10", "s2": "7.7e-11", "e2": "-7.8e-14", "q2": "2.6e-14", "u2": "1.8", "y2": "1e-08"}


def output(**changed):
    values = dict(OUTPUT, **changed)
    return "banner\n" + "".join(f"ts: {name} 0 0 {value}\n" for name, value in values.items() if value is not None)


def read(text):
    return kitpoint.figures(text, 1.8, 0.2, 0.23, [[1.3]])


def test_figures_read():
    assert read(output()) == pytest.approx({"cell_rise": 0.23, "rise_transition": 0.16,
                                            "cell_fall": 0.25, "fall_transition": 0.077})


@pytest.mark.parametrize("changed, message", [
    ({"d2": None}, "missing"),
    ({"s1": None}, "missing"),
    ({"d1": "2.3e-10 targ"}, "cannot be read"),
    ({"s2": "abc"}, "cannot be read"),
    ({"d1": "nan"}, "is nan"),
    ({"y1": "1.7"}, "not at its rail"),
])
def test_figures_missing_or_garbled(changed, message):
    with pytest.raises(CharacterizeError, match=message):
        read(output(**changed))


def test_figures_after_a_failed_measure():
    with pytest.raises(CharacterizeError, match="ngspice reported"):
        read(output() + "Error: measure  d1_0_0  (TRAN) : failed\n")


def test_main_fails_without_a_netlist(tmp_path, capsys):
    assert kitpoint.main(["--netlist", str(tmp_path / "none.spice"), "--folder", str(tmp_path / "run")]) == 1
    assert "extracted netlist missing" in capsys.readouterr().err
