import math
import re
import shutil
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from dryphase import bank
from dryphase.draw import Canvas, DrawError
from dryphase.primitives import delay_bank
from simulation import SimulationError, printed_figures, read_figure, run_log, run_post, signoff_sim, simulate, write_wrdata

ROOT = Path(__file__).resolve().parents[1]

# One 19.27 um unit by hand, from the kit's cmim model: 1.5 fF/um2 of area and 0.04 fF/um of edge
UNIT_PF = (1.5 * 19.27 * 19.27 + 0.04 * 4 * 19.27) / 1000

# Allowed gap between the bench and the hand capacitance
TOLERANCE = 0.02

# Allowed gap between the bench's switch and 1/gds. The node between switch and units carries the
# switch's drain capacitance, which reads about 1.2% high.
SWITCH_TOLERANCE = 0.03

# Switch of each bit in the bench's schematic netlist, and the bank that turns it on alone
SWITCHES = {bit: (f"xcode{1 << bit}", f"xmmbit{bit}") for bit in range(bank.BITS)}


def agrees(measured, hand, tolerance):
    return abs(measured / hand - 1) <= tolerance


def limit(row, bound):
    """A bound of one of our rows in signoff/primitives.toml."""
    with open(ROOT / "signoff" / "primitives.toml", "rb") as handle:
        rows = [spec for spec in tomllib.load(handle)["spec"] if spec["name"] == row]
    if len(rows) != 1:
        raise SimulationError(f"signoff/primitives.toml has {len(rows)} rows {row}")
    return rows[0][bound]


# The bench on the schematic

@pytest.fixture(scope="module")
def schematic_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("delay_bank")
    output = signoff_sim(folder, "delay_bank", "--corner", "tt", "--samples", "0")
    run = folder / "spec" / "delay_bank" / "tt"
    run_log(run, output)
    post = run / "post.log"
    if not post.is_file():
        raise SimulationError(f"signoff left no {post}:\n{output[-1500:]}")
    return run, post.read_text()


def test_capacitance_of_each_code_agrees_with_units_by_hand(schematic_run):
    _, printed = schematic_run
    previous = 0.0
    for code in range(bank.CODES):
        measured = read_figure(printed, f"code{code}_pf")
        hand = (delay_bank.SIGNED_OFF["fixed"] + code) * UNIT_PF
        assert agrees(measured, hand, TOLERANCE), f"code {code}: {measured:.4f} pF against {hand:.4f} pF"
        assert measured > previous, f"code {code}: {measured:.4f} pF is not above code {code - 1}"
        previous = measured


def test_switch_resistance_agrees_with_its_conductance(schematic_run, kit):
    run, printed = schematic_run

    # 1/gds of each switch at the operating point of the same deck, gate at vdd and 0 V across
    probes = ["op"]
    for bit, (instance, device) in SWITCHES.items():
        probes += [f"let hand{bit}_ohm = 1 / @n.{instance}.{device}.nsg13_lv_nmos[gds]", f"print hand{bit}_ohm"]
    deck = (run / "run.sp").read_text()
    if deck.count("\n.endc") != 1:
        raise SimulationError(f"{run / 'run.sp'} has no single .endc to add the probes before")
    (run / "conductance.sp").write_text(deck.replace("\n.endc", "\n" + "\n".join(probes) + "\n.endc"))
    shutil.copy(kit.spiceinit, run)
    point = simulate(run, "conductance.sp", kit)

    for bit in SWITCHES:
        measured = read_figure(printed, f"bit{bit}_ohm")
        hand = read_figure(point, f"hand{bit}_ohm")
        assert agrees(measured, hand, SWITCH_TOLERANCE), f"bit {bit}: bench {measured:.2f} ohm, 1/gds {hand:.2f} ohm"


def test_agreement_ends_at_tolerance():
    assert agrees(UNIT_PF * (1 + 0.99 * TOLERANCE), UNIT_PF, TOLERANCE)
    assert not agrees(UNIT_PF * (1 + 1.01 * TOLERANCE), UNIT_PF, TOLERANCE)
    assert not agrees(UNIT_PF * (1 - 1.01 * TOLERANCE), UNIT_PF, TOLERANCE)
    assert not agrees(2 * 30.0, 30.0, SWITCH_TOLERANCE)
    assert not agrees(30.0 / 2, 30.0, SWITCH_TOLERANCE)


# The post script on planted tables

HAND_OHM = (120.0, 60.0, 30.0)


def hand_picofarads(code_steps=None):
    """Capacitance of each code: the binary bank, or code 0 at its fixed units and these rises in %."""
    fixed = delay_bank.SIGNED_OFF["fixed"]
    if code_steps is None:
        return [(fixed + code) * UNIT_PF for code in range(bank.CODES)]
    values = [fixed * UNIT_PF]
    for step in code_steps:
        values.append(values[-1] * (1 + step / 100))
    return values


def write_table(folder, picofarads=None, codes=range(bank.CODES), change=None, garble=None):
    """bank.txt as the deck writes it, at 1, 10 and 100 MHz.

    At 1 MHz each code is its capacitance. Above, each bit adds its units in series with HAND_OHM.
    """
    picofarads = picofarads or hand_picofarads()
    rows = []
    for frequency in (1e6, 1e7, 1e8):
        omega = 2 * math.pi * frequency
        row = {"frequency": frequency}
        for code in codes:
            if frequency == bank.CAPACITANCE_HZ:
                value = 1j * omega * picofarads[code] * 1e-12
            else:
                value = 1j * omega * picofarads[0] * 1e-12
                for bit in range(bank.BITS):
                    if code >> bit & 1:
                        group = (1 << bit) * UNIT_PF * 1e-12
                        value += 1 / (HAND_OHM[bit] + 1 / (1j * omega * group))
            real, imaginary = bank.columns(code)
            row[real], row[imaginary] = value.real, value.imag
        if change:
            change(row)
        rows.append(row)
    names = list(rows[0])
    table = {name: [row[name] for row in rows] for name in names}
    write_wrdata(folder / "bank.txt", table, names, garble)


def post(folder):
    done = run_post("delay_bank.py", folder)
    return done, printed_figures(done)


def test_planted_bank_gives_every_figure(tmp_path):
    write_table(tmp_path)
    done, printed = post(tmp_path)
    assert done.returncode == 0, done.stderr
    expected = {f"code{code}_pf": value for code, value in enumerate(hand_picofarads())}
    expected.update({f"bit{bit}_ohm": ohms for bit, ohms in enumerate(HAND_OHM)})
    fixed = delay_bank.SIGNED_OFF["fixed"]
    expected.update({"largest_step_pct": 100 / fixed, "smallest_step_pct": 100 / (fixed + 6)})
    assert printed == pytest.approx(expected, rel=1e-4)


# Largest step first and smallest second, then the same steps reversed
UNEQUAL = [9.0, 6.0, 7.0, 8.0, 7.5, 6.5, 8.5]


@pytest.mark.parametrize("code_steps", [UNEQUAL, UNEQUAL[::-1]], ids=["largest first", "largest last"])
def test_largest_and_smallest_steps_in_either_order(tmp_path, code_steps):
    write_table(tmp_path, hand_picofarads(code_steps))
    done, printed = post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed["largest_step_pct"] == pytest.approx(9.0, abs=1e-4)
    assert printed["smallest_step_pct"] == pytest.approx(6.0, abs=1e-4)


def test_steps_just_past_the_limits_read_past_them(tmp_path):
    largest = limit("bank_largest_step", "max")
    smallest = limit("bank_smallest_step", "min")
    write_table(tmp_path, hand_picofarads([largest + 0.01, 8.0, 7.0, smallest - 0.01, 6.0, 7.0, 8.0]))
    _, printed = post(tmp_path)
    assert printed["largest_step_pct"] > largest
    assert printed["smallest_step_pct"] < smallest

    write_table(tmp_path, hand_picofarads([largest - 0.01, 8.0, 7.0, smallest + 0.01, 6.0, 7.0, 8.0]))
    _, printed = post(tmp_path)
    assert printed["largest_step_pct"] <= largest
    assert printed["smallest_step_pct"] >= smallest


def test_a_code_below_the_one_before_is_a_negative_step(tmp_path):
    picofarads = hand_picofarads()
    picofarads[5], picofarads[6] = picofarads[6], picofarads[5]
    write_table(tmp_path, picofarads)
    _, printed = post(tmp_path)
    assert printed["smallest_step_pct"] < 0


def test_missing_code_leaves_out_what_needs_it(tmp_path):
    write_table(tmp_path, codes=[0, 1, 2, 3, 5, 6, 7])
    done, printed = post(tmp_path)
    assert done.returncode != 0
    assert "code 4 is missing from the table" in done.stderr
    assert "bit 2 needs codes 0 and 4" in done.stderr
    assert sorted(printed) == sorted([f"code{code}_pf" for code in (0, 1, 2, 3, 5, 6, 7)] + ["bit0_ohm", "bit1_ohm"])


@pytest.mark.parametrize("value, message", [
    (float("nan"), "code 3 has no finite admittance"),
    (-1e-5, "code 3 reads -1.59155 pF, which is no capacitance"),
    (0.0, "code 3 reads 0 pF, which is no capacitance"),
])
def test_bad_capacitance_is_refused(tmp_path, value, message):
    def change(row):
        if row["frequency"] == bank.CAPACITANCE_HZ:
            row["code3_im"] = value

    write_table(tmp_path, change=change)
    done, printed = post(tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert "code3_pf" not in printed
    assert "largest_step_pct" not in printed and "smallest_step_pct" not in printed
    assert "bit0_ohm" in printed


def test_bad_resistance_is_refused(tmp_path):
    def change(row):
        if row["frequency"] == bank.RESISTANCE_HZ:
            row["code2_re"] = row["code0_re"] - 1.0

    write_table(tmp_path, change=change)
    done, printed = post(tmp_path)
    assert done.returncode != 0
    assert "which is no switch" in done.stderr
    assert "bit1_ohm" not in printed
    assert "bit0_ohm" in printed and "code2_pf" in printed


def test_missing_frequency_fails(tmp_path):
    def change(row):
        if row["frequency"] == bank.RESISTANCE_HZ:
            row["frequency"] = 2e8

    write_table(tmp_path, change=change)
    done, printed = post(tmp_path)
    assert done.returncode != 0
    assert "the table has 0 rows at 1e+08 Hz" in done.stderr
    assert not [name for name in printed if name.endswith("_ohm")]


@pytest.mark.parametrize("write, message", [
    (lambda folder: None, "bank.txt is missing"),
    (lambda folder: write_table(folder, garble=2), "line 3 does not parse"),
    (lambda folder: (folder / "bank.txt").write_text(" frequency code0_re\n"), "holds no samples"),
])
def test_bad_table_prints_nothing(tmp_path, write, message):
    write(tmp_path)
    done, printed = post(tmp_path)
    assert done.returncode != 0
    assert printed == {}
    assert re.search(message, done.stderr), done.stderr


def test_steps_need_every_code():
    with pytest.raises(ValueError, match="7 are missing"):
        bank.steps(dict(enumerate(hand_picofarads()[:-1])))


# Layout

@pytest.fixture(scope="module")
def drawn(kit, tmp_path_factory):
    canvas = Canvas(kit)
    return canvas, delay_bank.draw(canvas, tmp_path_factory.mktemp("delay_bank"))


def test_every_unit_of_the_bank_is_drawn(drawn):
    canvas, cell = drawn
    size = round(delay_bank.SIGNED_OFF["unit_size"] / canvas.layout.dbu)
    shapes = db.Region(cell.begin_shapes_rec(canvas.layer("MIM"))).merged()
    units = [polygon for polygon in shapes.each() if polygon.bbox().width() == size and polygon.bbox().height() == size]
    assert len(units) == delay_bank.SIGNED_OFF["fixed"] + sum(delay_bank.BIT_UNITS)


def test_each_switch_has_its_width(drawn):
    canvas, cell = drawn
    gates = (db.Region(cell.begin_shapes_rec(canvas.layer("GatPoly"))) & db.Region(cell.begin_shapes_rec(canvas.layer("Activ")))).merged()
    length = round(delay_bank.SIGNED_OFF["length"] / canvas.layout.dbu)
    widths = sorted(max(polygon.bbox().width(), polygon.bbox().height()) * canvas.layout.dbu for polygon in gates.each()
                    if min(polygon.bbox().width(), polygon.bbox().height()) == length)
    fingers = delay_bank.SIGNED_OFF["fingers"]
    assert len(widths) == sum(fingers)
    assert widths == pytest.approx([delay_bank.SIGNED_OFF["finger_width"]] * sum(fingers))


@pytest.mark.parametrize("options, message", [
    ({"fixed": 0}, "fixed group"),
    ({"fixed": 2.5}, "fixed group"),
    ({"fingers": (2, 4)}, "one switch per bit"),
    ({"fingers": (2, 4, 7)}, "odd"),
    ({"finger_width": 0.1}, "finger width"),
    ({"unit_size": 30.005}, "outside"),
])
def test_bad_parameters_are_refused_before_magic(kit, tmp_path, options, message):
    with pytest.raises(DrawError, match=message):
        delay_bank.draw(Canvas(kit), tmp_path, **options)
    assert not any(tmp_path.iterdir())


def test_lines_that_do_not_fit_on_their_plates_are_refused():
    plate = db.DBox(0, 0, 18, 18)
    with pytest.raises(DrawError, match="do not fit"):
        delay_bank._bands([plate, plate, plate, plate], [4.0, 4.0, 4.0])


@pytest.mark.parametrize("gap", [delay_bank.LINE_SPACE - 0.01, delay_bank.LINE_SPACE + 0.01])
def test_lines_on_neighbouring_plate_rows_keep_their_space(gap):
    feed = delay_bank.FEED_WIDTH
    bottom = feed + gap
    plates = [db.DBox(0, 0, 18, feed), db.DBox(0, bottom, 18, bottom + 2), db.DBox(0, 20, 18, 22), db.DBox(0, 30, 18, 32)]
    if gap < delay_bank.LINE_SPACE:
        with pytest.raises(DrawError, match="closer than"):
            delay_bank._bands(plates, [2.0, 2.0, 2.0])
    else:
        assert delay_bank._bands(plates, [2.0, 2.0, 2.0])[1] == pytest.approx((bottom, bottom + 2))
