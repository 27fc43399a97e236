import pytest

from osmira import ROOT, spef

CASE = ROOT / "tests" / "cases" / "routed_race" / "skewed.spef.txt"
ROUTED = ROOT / "tests" / "fixtures" / "routed_race" / "6_final.spef.txt"


def text():
    return CASE.read_text()


def changed(old, new, count=1):
    source = text()
    assert source.count(old) >= count
    return source.replace(old, new, count)


# OPENRCX OUTPUT
def test_routed_demo():
    parasitics = spef.read(ROUTED)
    assert parasitics.design == '"osm_demo"'
    assert len(parasitics.nets) == 85
    assert parasitics.ports["clk"] == "I"
    race0 = parasitics.net("race0")
    assert {pin.name: pin.direction for pin in race0.pins} == {"stage0:A": "I", "stage0:B": "I", "launch_ff:Q": "O"}
    assert race0.driver().cell == "sg13g2_dfrbp_1"
    assert race0.total == pytest.approx(0.644478e-15)
    assert ("race0:8", "stage0:B", 21.6148) in race0.resistors
    race_b4 = parasitics.net("race_b4")
    assert ("arb:B", "cap_q:D", pytest.approx(0.127293e-15)) in race_b4.coupling
    assert parasitics.owner("stage3:C") == "c3"
    assert parasitics.owner("race_b3:10") == "race_b3"
    assert parasitics.owner("arb:A") == "race_a4"
    assert parasitics.owner("nowhere:1") is None


# UNITS
def test_picofarads_and_ohms():
    net = spef.parse(text()).net("race_b1")
    assert net.total == pytest.approx(3.5e-15)
    assert net.ground["race_b1:1"] == pytest.approx(3.2e-15)
    assert net.resistors[0] == ("stage0:Y_B", "race_b1:1", 20.0)


def test_femtofarads_and_kilohms():
    source = text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    net = spef.parse(source).net("race_b1")
    assert net.ground["race_b1:1"] == pytest.approx(3.2e-18)
    assert net.resistors[0][2] == pytest.approx(20e3)


@pytest.mark.parametrize("old, new", [
    ("*C_UNIT 1 PF", "*C_UNIT 1 AF"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM"),
    ("*T_UNIT 1 NS", "*T_UNIT 1 FS"),
    ("*C_UNIT 1 PF", "*C_UNIT 0 PF"),
    ("*C_UNIT 1 PF", "*C_UNIT PF"),
])
def test_unknown_unit(old, new):
    with pytest.raises(spef.SpefError, match="unit|range"):
        spef.parse(changed(old, new))


def test_net_before_units():
    with pytest.raises(spef.SpefError, match="before"):
        spef.parse(changed("*C_UNIT 1 PF\n", ""))


# COUPLING
def test_coupling_own_node_first():
    parasitics = spef.parse(text())
    assert parasitics.net("race_a4").coupling == [("race_a4:1", "race_b4:1", pytest.approx(2e-16))]
    assert parasitics.net("race_b4").coupling[0][:2] == ("race_b4:1", "race_a4:1")
    assert parasitics.net("c3").coupling[0][:2] == ("c3:1", "race_b4:1")


def test_coupling_with_no_own_node():
    with pytest.raises(spef.SpefError, match="own"):
        spef.parse(changed("4 *8:1 *9:1 0.0002", "4 *7:1 *9:1 0.0002"))


# TOTALS
def test_total_just_inside():
    # race_b1 adds to 0.0035 pF; 0.99% off is accepted
    net = spef.parse(changed("*D_NET *3 0.0035", "*D_NET *3 0.0035345")).net("race_b1")
    assert net.total == pytest.approx(3.5345e-15)


def test_total_just_past():
    with pytest.raises(spef.SpefError, match="states"):
        spef.parse(changed("*D_NET *3 0.0035", "*D_NET *3 0.0035355"))


# REFUSED
@pytest.mark.parametrize("old, new", [
    ("2 *1:1 *12:A 20", "2 *1:1 *12:A"),                 # resistor with no value
    ("2 *1:1 *12:A 20", "2 *1:1 *12:A twenty"),          # not a number
    ("2 *1:1 *12:A 20", "2 *1:1 *12:A 0"),               # no resistance
    ("2 *1:1 *12:A 20", "2 *1:1 *12:A 10:20:30"),        # corner triplet
    ("4 *1:1 0.0002", "4 *1:1 -0.0002"),                 # negative cap
    ("4 *1:1 0.0002", "4 *1:1 0.0002 0.0001 7"),         # five fields
    ("*RES\n1 *11:Q", "*INDUC\n1 *11:Q"),                # section not read
    ("*I *11:Q O", "*I *11:Q X"),                        # direction
    ("*I *11:Q O *D sg13g2_dfrbp_1", "*I *11:Q O *D"),   # driving cell missing
    ("*CONN\n*I *12:B", "*CONN\n*Q *12:B"),              # unknown entry
    ("*D_NET *1 0.0006\n*CONN", "*D_NET *1 0.0006\n*I *12:B I\n*CONN"),  # before any section
    ("*1 race0\n", "*1 race0 extra\n"),                  # name map entry
    ("*2 race_a1\n", "*1 race_a1\n"),                    # name map index twice
    ("clk I\n", "clk\n"),                                # port with no direction
    ("*SPEF", "*SPAF"),                                  # unknown header
])
def test_garbled_line(old, new):
    with pytest.raises(spef.SpefError):
        spef.parse(changed(old, new))


def test_unmapped_name():
    with pytest.raises(spef.SpefError, match=r"\*99 is not in \*NAME_MAP"):
        spef.parse(changed("2 *1:1 *12:A 20", "2 *1:1 *99:A 20"))


def test_missing_end_at_the_close():
    source = text().rstrip()
    assert source.endswith("*END")
    with pytest.raises(spef.SpefError, match="no \\*END"):
        spef.parse(source[:-len("*END")])


def test_missing_end_before_the_next_net():
    with pytest.raises(spef.SpefError):
        spef.parse(changed("*END\n\n*D_NET *2", "\n*D_NET *2"))


def test_net_twice():
    with pytest.raises(spef.SpefError, match="twice"):
        spef.parse(changed("*D_NET *3 0.0035", "*D_NET *2 0.0035"))


def test_empty():
    with pytest.raises(spef.SpefError):
        spef.parse("")


# LOOKUPS
def test_net_not_in_the_file():
    parasitics = spef.parse(text())
    with pytest.raises(spef.SpefError, match="race_c1"):
        parasitics.net("race_c1")


def test_pin_not_in_the_net():
    net = spef.parse(text()).net("race_a1")
    assert net.pin("stage1:A").direction == "I"
    with pytest.raises(spef.SpefError, match="stage1:B"):
        net.pin("stage1:B")


@pytest.mark.parametrize("direction", ["I", "O"])
def test_driver_not_single(direction):
    source = changed("*I *12:Y_A O", f"*I *12:Y_A {direction}\n*I *13:B {'O' if direction == 'O' else 'I'}")
    net = spef.parse(source).net("race_a1")
    with pytest.raises(spef.SpefError, match="output pins"):
        net.driver()
