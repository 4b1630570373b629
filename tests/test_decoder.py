import os
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from jabtile import devices, netlists, prims, rules, sizes
from jabtile.cells import decoder, pr9t, pr9t2, rowdrv

import spice
from test_column8 import wide_balancer  # noqa: F401
from test_pr9t import device_lines

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "extracted", "decoder.spice")
CLEAR = decoder.EDGE_CLEAR
KEEP_CLEAR = ("activ", "gatpoly", "cont", "metal1", "via1", "metal2", "via2", "metal3")


@pytest.fixture(scope="module")
def drawn():
    return decoder.draw()


def frame_of_sizes(library=devices.DEVICES_GDS):
    """pr9t's rails, outline and pair step, and rowdrv's SEL track and n-well, from the sizes file as it stands."""
    bitcell = pr9t.draw(library=library)
    driver = rowdrv.draw(library=library)
    return {"VDD": bitcell.ports["VDD"][0][1], "VSS": bitcell.ports["VSS"][0][1],
            "outline": prims.boxes(bitcell.cell, "boundary")[0], "SEL": driver.ports["SEL"][0][1],
            "nwell": prims.boxes(driver.cell, "nwell"), "step": pr9t2.step(pr9t2.draw(library=library))}


@pytest.fixture(scope="module")
def frame():
    return frame_of_sizes()


def region(drawn, name):
    return db.Region(drawn.cell.begin_shapes_rec(prims.layer(drawn.layout, name))).merged()


def right_edge(drawn):
    return prims.boxes(drawn.cell, "boundary")[0].right


def rows(frame):
    return [decoder.row_trans(row, frame["VDD"], frame["step"]) for row in range(decoder.ROWS)]


def edge_faults(drawn, frame):
    """What the tiler could not rely on at the decoder's edges, one line each."""
    right = right_edge(drawn)
    faults = []

    # SEL on rowdrv's track of each row, ending at the right edge
    metal2 = region(drawn, "metal2")
    sels = db.Region()
    for row, trans in enumerate(rows(frame)):
        track = frame["SEL"].transformed(trans)
        edge = db.Region(db.Box(right - 1, track.bottom - 500, right, track.top + 500))
        at_edge = [polygon.bbox() for polygon in (metal2 & edge).each()]
        if len(at_edge) != 1 or (at_edge[0].bottom, at_edge[0].top) != (track.bottom, track.top):
            faults.append(f"SEL{row} at the edge {at_edge}")
        (metal, port), = drawn.ports[f"SEL{row}"]
        if metal != "metal2" or (port.bottom, port.top, port.right) != (track.bottom, track.top, right):
            faults.append(f"SEL{row} port {metal} {port}")
        sels += db.Region(db.Box(right - CLEAR, track.bottom, right, track.top))

    # both rails of every row across the whole width
    metal1 = region(drawn, "metal1")
    rails = db.Region()
    for row, trans in enumerate(rows(frame)):
        for name in ("VDD", "VSS"):
            rail = frame[name].transformed(trans)
            full = db.Region(db.Box(0, rail.bottom, right, rail.top))
            if not (full - metal1).is_empty():
                faults.append(f"row {row} {name} rail does not span 0 to {right}")
            rails += full

    # nothing else near the right edge, and nothing past it
    strip = db.Region(db.Box(right - CLEAR, -10 ** 6, right + 10 ** 6, 10 ** 6))
    allowed = {"metal1": rails, "metal2": sels}
    for name in KEEP_CLEAR:
        left_over = (region(drawn, name) & strip) - allowed.get(name, db.Region())
        if not left_over.is_empty():
            faults.append(f"{name} within {CLEAR} nm of the right edge at {left_over.bbox()}")

    # the n-well meets the edge as rowdrv's band does in every row
    band = db.Region()
    for trans in rows(frame):
        band += db.Region([box.transformed(trans) for box in frame["nwell"]])
    edge = db.Box(right - 1, -10 ** 6, right, 10 ** 6)
    mine = region(drawn, "nwell") & db.Region(edge)
    theirs = band.merged() & db.Region(edge)
    if not (mine ^ theirs).is_empty():
        faults.append(f"n-well at the right edge {mine.bbox()} is not rowdrv's {theirs.bbox()}")
    return faults


def labels(drawn):
    """Port name to the metal under its text in the top cell."""
    found = {}
    for metal in ("metal1", "metal2", "metal3"):
        shapes = region(drawn, metal)
        for shape in drawn.cell.shapes(prims.layer(drawn.layout, f"{metal}.text")).each():
            point = shape.text.trans.disp
            if shapes.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))):
                found[shape.text.string] = (metal, point)
    return found


def test_drawn_netlist_equals_the_rendered_schematic(drawn):
    schematic = netlists.render("decoder").splitlines()
    assert device_lines(drawn.netlist) == device_lines(schematic)
    assert [line for line in schematic if line.startswith(".subckt")] == [drawn.netlist[0]]
    # three inverters, and a NAND3 and an inverter a row
    assert len(device_lines(drawn.netlist)) == 6 + 8 * 8


def test_each_row_takes_its_own_address(drawn):
    for row in range(decoder.ROWS):
        gates = sorted(line.split()[2] for line in drawn.netlist if line.startswith(f"XNAND{row}_N"))
        bits = [(row >> bit) & 1 for bit in range(3)]
        assert gates == sorted(f"ADDR{bit}" if bits[bit] else f"ADDR{bit}_N" for bit in range(3)), row


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn, frame):
    found = labels(drawn)
    assert sorted(found) == sorted(decoder.PORTS)
    assert {found[f"SEL{row}"][0] for row in range(decoder.ROWS)} == {"metal2"}
    assert found["VDD"][0] == found["VSS"][0] == "metal1"
    for bit in range(3):
        metal, point = found[f"ADDR{bit}"]
        assert metal == "metal3" and point.y < frame["outline"].bottom


def test_the_edges_are_what_the_tiler_abuts(drawn, frame):
    assert edge_faults(drawn, frame) == []


def test_rows_stand_at_the_pair_step(drawn, frame):
    outline = prims.boxes(drawn.cell, "boundary")[0]
    assert outline.left == 0
    assert outline.top == frame["outline"].transformed(rows(frame)[-1]).top
    assert outline.bottom < frame["outline"].bottom
    step = frame["step"]
    vss = sorted({frame["VSS"].transformed(trans).center().y for trans in rows(frame)})
    assert [b - a for a, b in zip(vss, vss[1:])] == [step] * 4
    assert even_rows(drawn) == [pair * step for pair in range(4)]
    assert [cell.name for cell in drawn.layout.top_cells()] == ["decoder"]


def even_rows(drawn):
    """Heights at which the decoder places rows 0, 2, 4 and 6, which are not mirrored."""
    placed = {instance.cell.name: instance.trans for instance in drawn.cell.each_inst()}
    return [placed[f"decoder_row{row}"].disp.y for row in range(0, decoder.ROWS, 2)]


def select_clearance(drawn, row):
    """The least second-metal space from row `row`'s SEL to any other second metal."""
    (_, sel), = drawn.ports[f"SEL{row}"]
    metal2 = region(drawn, "metal2")
    own = metal2.interacting(db.Region(sel))
    pairs = own.separation_check(metal2 - own, 1000)
    return min(pair.distance() for pair in pairs.each())


LOW_PADS_NAND_P = rules.check("sg13_lv_pmos", 0.6, 0.13)


@pytest.fixture(scope="module")
def low_pads():
    """The decoder with NAND_P at 0.6 um, whose Y bar holds the address pads 75 nm under SEL's cap."""
    return decoder.draw(dict(sizes.load("decoder"), NAND_P=LOW_PADS_NAND_P))


def test_rows_follow_a_taller_bitcell(drawn, low_pads, wide_balancer):
    # MAD at twice AC1's width moves each of pr9t's rails out by the rise, so the pairs stand four rises
    # further apart
    library = wide_balancer.library
    wide = decoder.draw(library=library)
    frame = frame_of_sizes(library)
    step = wide_balancer.step + 4 * wide_balancer.rise
    vss = sorted({frame["VSS"].transformed(trans).center().y for trans in rows(frame)})
    assert [b - a for a, b in zip(vss, vss[1:])] == [step] * 4
    assert even_rows(wide) == [pair * step for pair in range(4)]
    assert prims.boxes(wide.cell, "boundary")[0].top == frame["outline"].transformed(rows(frame)[-1]).top
    assert edge_faults(wide, frame) == []
    assert device_lines(wide.netlist) == device_lines(netlists.render("decoder").splitlines())

    # The address pads rise with the VDD rail until C's stub stands M2.b under the start of SEL. C's stub
    # reaches under SEL in rows 0 to 3, which take the complement of bit 2 at the right. The present
    # cell's pads already stand there, so NAND_P at 0.6 um lowers the Y bar, and the pads 75 nm under that
    # cap, to show them rise.
    assert [select_clearance(drawn, row) for row in (0, 3)] == [decoder.M2_SPACE] * 2
    assert [select_clearance(wide, row) for row in (0, 3)] == [decoder.M2_SPACE] * 2
    assert [select_clearance(low_pads, row) for row in (0, 3)] == [decoder.M2_SPACE + 75] * 2
    risen = decoder.draw(dict(sizes.load("decoder"), NAND_P=LOW_PADS_NAND_P), library=library)
    assert [select_clearance(risen, row) for row in (0, 3)] == [decoder.M2_SPACE] * 2


def test_stub_check_refuses_a_select_5_nm_inside_m2b():
    pads = [(805, 830), (1315, 1240), (1825, 830)]
    lines = [1085, 2105, 3125]
    stub_top = 830 + decoder.LINE // 2
    for gap, refused in ((decoder.M2_SPACE, False), (decoder.M2_SPACE - 5, True)):
        layout = prims.new_layout()
        cell = layout.create_cell("row")
        sel = db.Box(3200, stub_top + gap, 3800, stub_top + gap + decoder.LINE)
        if refused:
            with pytest.raises(rules.RuleError, match="an address stub of row 0 comes within M2.b of SEL"):
                decoder._stubs(cell, pads, lines, 0, sel)
        else:
            decoder._stubs(cell, pads, lines, 0, sel)


def _without(copy, name, cut):
    """Cut `cut` out of the layer `name` everywhere in the drawing, flattened."""
    copy.cell.flatten(True)
    layer = prims.layer(copy.layout, name)
    kept = db.Region(copy.cell.shapes(layer)) - db.Region(cut)
    copy.cell.shapes(layer).clear()
    copy.cell.shapes(layer).insert(kept)
    return copy


def test_edge_check_sees_a_select_5_nm_short_or_off(frame):
    right = right_edge(decoder.draw())
    for row in (0, 5):
        copy = decoder.draw()
        track = frame["SEL"].transformed(rows(frame)[row])
        _without(copy, "metal2", db.Box(right - 5, track.bottom, right, track.top))
        assert [fault.split()[0] for fault in edge_faults(copy, frame)] == [f"SEL{row}"], row
    copy = decoder.draw()
    track = frame["SEL"].transformed(rows(frame)[3])
    _without(copy, "metal2", db.Box(right - CLEAR, track.top - 5, right, track.top))
    assert [fault.split()[0] for fault in edge_faults(copy, frame)] == ["SEL3"]


def test_edge_check_sees_a_rail_5_nm_short_at_either_edge(frame):
    right = right_edge(decoder.draw())
    for row, name, x in ((2, "VDD", 0), (7, "VSS", right - 5)):
        copy = decoder.draw()
        rail = frame[name].transformed(rows(frame)[row])
        _without(copy, "metal1", db.Box(x, rail.bottom, x + 5, rail.top))
        assert any(fault.startswith(f"row {row} {name} rail") for fault in edge_faults(copy, frame)), (row, name)


def test_edge_check_sees_a_shape_5_nm_inside_the_clearance(frame):
    for name in ("gatpoly", "metal3", "activ"):
        copy = decoder.draw()
        right = right_edge(copy)
        prims.rect(copy.cell, name, right - CLEAR - 200, 20000, right - CLEAR + 5, 20300)
        faults = edge_faults(copy, frame)
        assert [fault.split()[0] for fault in faults] == [name], faults
    copy = decoder.draw()
    right = right_edge(copy)
    prims.rect(copy.cell, "metal3", right - CLEAR - 200, 20000, right - CLEAR, 20300)
    assert edge_faults(copy, frame) == []


def test_edge_check_sees_a_well_that_stops_short(frame):
    copy = decoder.draw()
    right = right_edge(copy)
    # across the band that rows 2 and 3 share about their VDD rail
    middle = frame["VDD"].transformed(rows(frame)[2]).center().y
    _without(copy, "nwell", db.Box(right - 5, middle - 250, right, middle + 250))
    assert [fault.split()[0] for fault in edge_faults(copy, frame)] == ["n-well"]


def test_a_size_table_without_the_select_driver_is_refused():
    size_of = sizes.load("decoder")
    del size_of["DRIVE_P"]
    with pytest.raises(rules.RuleError, match="lacks DRIVE_P"):
        decoder.draw(size_of)


def test_a_two_finger_nand_device_is_refused():
    size_of = sizes.load("decoder")
    size_of["NAND_N"] = rules.check("sg13_lv_nmos", 1.6, 0.13, 2)
    with pytest.raises(rules.RuleError) as caught:
        decoder.draw(size_of)
    assert str(caught.value) == "decoder: NAND_N in 2 fingers is not drawn; one is"


@pytest.fixture(scope="module")
def limits_library(tmp_path_factory):
    """Devices one 5 nm step inside and outside the generator's limits."""
    library = tmp_path_factory.mktemp("decoder_limits") / "devices.gds"
    devices.build(devices.design_items() + list(LIMIT_SIZES.values()), library)
    return library


LIMIT_SIZES = {
    "nand_fits": rules.check("sg13_lv_nmos", 1.855, 0.13),
    "nand_wide": rules.check("sg13_lv_nmos", 1.86, 0.13),
    "finger_fits": rules.check("sg13_lv_pmos", 2.0, 0.13, 2),
    "finger_wide": rules.check("sg13_lv_pmos", 2.01, 0.13, 2),
}


def test_nand_devices_one_step_too_wide_for_the_pads_are_refused(limits_library):
    # SEL's track holds the lower two pads' bottom at 0.805 um while NAND_P is 0.525 um or less, so NAND_N
    # may rise 1.855 um from the NMOS edge at -1.23 um and keep M1.b under them
    size_of = sizes.load("decoder")
    assert size_of["NAND_P"].w_nm == 300
    decoder.draw(dict(size_of, NAND_N=LIMIT_SIZES["nand_fits"]), library=limits_library)
    with pytest.raises(rules.RuleError) as caught:
        decoder.draw(dict(size_of, NAND_N=LIMIT_SIZES["nand_wide"]), library=limits_library)
    assert str(caught.value) == ("decoder: NAND_N of W 1.86 um and NAND_P of W 0.3 um leave no room for the "
                                 "three input pads")


def test_a_select_pmos_finger_one_step_past_the_well_band_is_refused(limits_library):
    size_of = sizes.load("decoder")
    decoder.draw(dict(size_of, DRIVE_P=LIMIT_SIZES["finger_fits"]), library=limits_library)
    with pytest.raises(rules.RuleError) as caught:
        decoder.draw(dict(size_of, DRIVE_P=LIMIT_SIZES["finger_wide"]), library=limits_library)
    assert str(caught.value) == "decoder: DRIVE_P of W 2.01 um in 2 fingers reaches below the n-well"


def test_main_takes_no_argument(capsys):
    assert decoder.main(["pair"]) == 2
    assert capsys.readouterr().err.strip() == "decoder: takes no arguments, not pair"


def test_the_command_line_draws_it(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jabtile.cli", "cell", "decoder", "-o",
                             str(tmp_path / "decoder.gds")], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "decoder.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["decoder"]


# the extracted decoder in ngspice

CORNERS = {"ss": (1.08, 125), "tt": (1.2, 25)}
LOAD_F = 15e-15
# ADDR is set at tick 0 and the strobes rise at tick 1, 1.25 ns later, so SEL must settle and pass
# rowdrv's NAND2 gates in that time
DELAY_S = 0.8e-9
EDGE_S = 50e-12
HOLD_S = 1.2e-9
# 0 to 7 in order and back to 0, so that every SEL rises once and falls once
SEQUENCE = list(range(8)) + [0]


def _ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not os.path.isfile(EXTRACTED):
        pytest.fail(f"{EXTRACTED} is missing; run `make extracted` first")
    folder.mkdir(parents=True, exist_ok=True)
    return spice.run(folder, deck)


def _header(corner):
    vdd, temp = CORNERS[corner]
    models = rules.pdk_root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    return "\n".join([f"* decoder at {corner}, {temp} C", f".lib {models} mos_{corner}", f".temp {temp}",
                      f".param vdd={vdd}", ".option gmin=1e-15 abstol=1e-15",
                      f".include {EXTRACTED}", "Vdd vdd 0 {vdd}",
                      "Xdec a0 a1 a2 " + " ".join(f"s{row}" for row in range(8)) + " vdd 0 decoder"]) + "\n"


def transient_deck(corner):
    vdd, _ = CORNERS[corner]
    lines = [_header(corner)]
    for bit in range(3):
        levels = [vdd * ((address >> bit) & 1) for address in SEQUENCE]
        points = [f"0 {levels[0]}"]
        for step in range(1, len(SEQUENCE)):
            t = step * HOLD_S
            points.append(f"{t:.4g} {levels[step - 1]} {t + EDGE_S:.4g} {levels[step]}")
        lines.append(f"Va{bit} a{bit} 0 pwl({' '.join(points)})")
    lines += [f"Cl{row} s{row} 0 {LOAD_F}" for row in range(8)]
    # a 5 ps step moves the edges by under 0.5 ps against 2 ps, at a third of the time
    lines += [".control", f"tran 5p {len(SEQUENCE) * HOLD_S:.4g}"]
    # every SEL near the end of each hold
    for step in range(len(SEQUENCE)):
        at = (step + 1) * HOLD_S - 0.1e-9
        lines += [f"meas tran sel_{step}_{row} find v(s{row}) at={at:.4g}" for row in range(8)]
    # SEL k rises when the address steps from k-1 to k and falls a step later; 0 falls first
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    for row in range(8):
        rise_step = row if row else len(SEQUENCE) - 1
        fall_step = row + 1
        lines += [
            f"meas tran rise_{row} when v(s{row})={low} rise=1 td={rise_step * HOLD_S:.4g}",
            f"meas tran rise_end_{row} when v(s{row})={high} rise=1 td={rise_step * HOLD_S:.4g}",
            f"meas tran fall_{row} when v(s{row})={high} fall=1 td={fall_step * HOLD_S:.4g}",
            f"meas tran fall_end_{row} when v(s{row})={low} fall=1 td={fall_step * HOLD_S:.4g}",
            f"meas tran rise_mid_{row} when v(s{row})={half} rise=1 td={rise_step * HOLD_S:.4g}",
            f"meas tran fall_mid_{row} when v(s{row})={half} fall=1 td={fall_step * HOLD_S:.4g}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(log):
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M)
             if re.fullmatch(r"[-+0-9.eE]+", value)}
    return found


def edges(found):
    """Worst 20-80 % rise and fall of SEL, and worst delay from the address edge to SEL's midpoint."""
    result = {"rise_s": [], "fall_s": [], "rise_delay_s": [], "fall_delay_s": []}
    for row in range(8):
        rise_step = row if row else len(SEQUENCE) - 1
        fall_step = row + 1
        names = [f"{kind}_{row}" for kind in ("rise", "rise_end", "fall", "fall_end", "rise_mid", "fall_mid")]
        missing = [name for name in names if name not in found]
        if missing:
            raise AssertionError(f"ngspice measured no {', '.join(missing)}")
        result["rise_s"].append(found[f"rise_end_{row}"] - found[f"rise_{row}"])
        result["fall_s"].append(found[f"fall_end_{row}"] - found[f"fall_{row}"])
        # from the middle of the address edge
        result["rise_delay_s"].append(found[f"rise_mid_{row}"] - (rise_step * HOLD_S + EDGE_S / 2))
        result["fall_delay_s"].append(found[f"fall_mid_{row}"] - (fall_step * HOLD_S + EDGE_S / 2))
    return {name: max(values) for name, values in result.items()}


def selected(found, vdd):
    """For each hold, the rows whose SEL is high; a level between the rails is an error."""
    rows_high = []
    for step in range(len(SEQUENCE)):
        high = []
        for row in range(8):
            level = found[f"sel_{step}_{row}"]
            if 0.1 * vdd < level < 0.9 * vdd:
                raise AssertionError(f"SEL{row} rests at {level:.3f} V in hold {step}")
            if level >= 0.9 * vdd:
                high.append(row)
        rows_high.append(high)
    return rows_high


@pytest.fixture(scope="module")
def slow_run(tmp_path_factory):
    log = _ngspice(tmp_path_factory.mktemp("decoder_ss"), transient_deck("ss"))
    return figures(log)


def test_every_address_selects_its_row_and_no_other(slow_run):
    assert selected(slow_run, CORNERS["ss"][0]) == [[address] for address in SEQUENCE]


def late_selects(worst):
    """The worst delays to SEL that pass DELAY_S, one line each."""
    return [f"{name} {worst[name] * 1e12:.1f} ps is past {DELAY_S * 1e12:.0f} ps"
            for name in ("rise_delay_s", "fall_delay_s") if worst[name] > DELAY_S]


def test_address_to_select_delay_fits_before_the_strobes_at_ss_hot(slow_run):
    worst = edges(slow_run)
    print(" ".join(f"{name}={value * 1e12:.1f}ps" for name, value in worst.items()))
    assert late_selects(worst) == []


def test_selection_check_sees_two_rows_high_or_a_row_between():
    found = {f"sel_{step}_{row}": 0.0 for step in range(len(SEQUENCE)) for row in range(8)}
    for step, address in enumerate(SEQUENCE):
        found[f"sel_{step}_{address}"] = 1.08
    assert selected(found, 1.08) == [[address] for address in SEQUENCE]
    found["sel_2_5"] = 1.0
    assert selected(found, 1.08)[2] == [2, 5]
    found["sel_2_5"] = 0.5
    with pytest.raises(AssertionError, match="SEL5 rests at 0.500 V in hold 2"):
        selected(found, 1.08)


def _measures():
    """Every SEL rising 100 ps and falling 95 ps after the middle of its address edge, in 50 ps and 40 ps."""
    found = {}
    for row in range(8):
        rise_step = row if row else len(SEQUENCE) - 1
        base = rise_step * HOLD_S
        found.update({f"rise_{row}": base + 100e-12, f"rise_end_{row}": base + 150e-12,
                      f"rise_mid_{row}": base + 125e-12, f"fall_{row}": (row + 1) * HOLD_S + 100e-12,
                      f"fall_end_{row}": (row + 1) * HOLD_S + 140e-12,
                      f"fall_mid_{row}": (row + 1) * HOLD_S + 120e-12})
    return found


def test_edge_figures_take_the_worst_row_and_refuse_a_missing_measure():
    found = _measures()
    found["rise_end_3"] += 10e-12
    found["fall_end_6"] += 20e-12
    # the worst rise in a late row and the worst fall in an early one
    found["rise_mid_2"] += 300e-12
    found["rise_mid_6"] += 500e-12
    found["fall_mid_1"] += 400e-12
    found["fall_mid_7"] += 200e-12
    worst = edges(found)
    assert worst["rise_s"] == pytest.approx(60e-12) and worst["fall_s"] == pytest.approx(60e-12)
    assert worst["rise_delay_s"] == pytest.approx(600e-12)
    assert worst["fall_delay_s"] == pytest.approx(495e-12)
    del found["fall_mid_4"]
    with pytest.raises(AssertionError, match="fall_mid_4"):
        edges(found)


def test_delay_check_refuses_a_select_1_ps_late():
    for kind, early, late in (("rise", 2, 6), ("fall", 5, 1)):
        found = _measures()
        at = {"rise": 100e-12, "fall": 95e-12}[kind]
        found[f"{kind}_mid_{early}"] += DELAY_S - at - 1e-12
        assert late_selects(edges(found)) == [], kind
        found[f"{kind}_mid_{late}"] += DELAY_S - at + 1e-12
        assert late_selects(edges(found)) == [f"{kind}_delay_s 801.0 ps is past 800 ps"], kind


# 0 as the array's standby bench holds it, and 7 with every true line high
ADDRESSES = (0, 5, 7)


def standby_deck(address):
    """The decoder at rest on `address`. A high address bit sits on the supply, as the array's inputs do in
    its standby bench, so that the gate current of the NAND3s on the true lines counts."""
    lines = [_header("tt")]
    lines += [f"Va{bit} a{bit} {'vdd' if (address >> bit) & 1 else 0} 0" for bit in range(3)]
    lines += [".control", "op", "print i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_standby_deck_puts_a_high_bit_on_the_supply():
    sources = [line for line in standby_deck(5).splitlines() if line.startswith("Va")]
    assert sources == ["Va0 a0 vdd 0", "Va1 a1 0 0", "Va2 a2 vdd 0"]


def test_standby_leakage_at_tt_stays_below_the_cells(tmp_path):
    cells_a = 64 * 37e-12
    currents = []
    for address in ADDRESSES:
        log = _ngspice(tmp_path / f"op{address}", standby_deck(address))
        found = re.findall(r"^i\(vdd\)\s*=\s*(\S+)", log, re.M)
        assert len(found) == 1, log[-2000:]
        currents.append(-float(found[0]))
    print(" ".join(f"address {a}: {i * 1e12:.1f} pA" for a, i in zip(ADDRESSES, currents)))
    assert all(0 < current < cells_a for current in currents)
