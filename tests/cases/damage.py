"""Deliberate test bugs: planted faults the tests apply to copies of our cells and views
(test inputs written by the project; nothing of the product uses them). Each function
says what it breaks; each must be caught by its check."""
from __future__ import annotations

import re

import klayout.db as db

UM = 1000  # dbu per um
# the kit's values (tests/test_drc.py holds them to kit_rule): its manufacturing grid (one
# step past a limit), Metal1 width (M1.a) and space (M1.b)
GRID_UM = 0.005
M1_WIDTH_UM = 0.16
M1_SPACE_UM = 0.18


def kit_rule(key: str) -> float:
    """A value of the kit's KLayout rule-deck JSON (e.g. "M1_b", "grid"), in um."""
    import json
    from uvtspcslice import pdk
    path = pdk.kit_dir() / "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    if not path.exists():
        raise pdk.SetupError(f"kit DRC rule values not found: {path}")

    def find(d, k):
        if isinstance(d, dict):
            if k in d:
                return d[k]
            for v in d.values():
                r = find(v, k)
                if r is not None:
                    return r
        return None
    v = find(json.loads(path.read_text()), key)
    if v is None:
        raise pdk.SetupError(f"{key} not in {path}")
    return float(v)


def _layer(ly: db.Layout, l: int, d: int = 0) -> int:
    return ly.layer(l, d)


def m1_bar_beside_pin(ly: db.Layout, cells: dict, cell: str, gap: float) -> str:
    """A deliberate test bug: breaks Metal1 spacing (the layout of the committed report
    fixtures tests/fixtures/drc_or2_*_full.lyrdb): a Metal1 bar `gap` um right of the
    cell's X Metal1.pin bar, over y 1.0..2.0 um. X's drawn Metal1 reaches past its pin
    mark there, so the space to it is less than `gap`."""
    c = cells[cell]
    m1 = _layer(ly, 8, 0)
    pin = _layer(ly, 8, 2)
    bars = [s.bbox() for s in c.shapes(pin).each() if s.bbox().height() > 2000]
    x_bar = max(bars, key=lambda b: b.right)          # the rightmost tall pin: X
    x0 = x_bar.right + int(gap * UM)
    c.shapes(m1).insert(db.Box(x0, 1000, x0 + 200, 2000))
    return f"Metal1 bar {gap} um from X's pin mark in {cell}"


def drc_m1_spacing_cut(ly: db.Layout, cells: dict, cell: str = "uts_or2_conv_x1",
                       gap: float = M1_SPACE_UM - GRID_UM) -> str:
    """A deliberate test bug: breaks Metal1 spacing: a Metal1 bar placed `gap` um right
    of the drawn Metal1 of the cell's X pin, over y 1.0..2.0 um (M1.b is 0.18 um; a gap
    of M1.b itself is the passing twin)."""
    c = cells[cell]
    m1 = _layer(ly, 8, 0)
    pin = _layer(ly, 8, 2)
    bars = [s.bbox() for s in c.shapes(pin).each() if s.bbox().height() > 2000]
    x_bar = max(bars, key=lambda b: b.right)          # the rightmost tall pin: X
    band = db.Region(db.Box(x_bar.left - 1000, 1000, x_bar.right + 2000, 2000))
    drawn = db.Region(c.shapes(m1)).merged().interacting(db.Region(x_bar))   # X's drawn Metal1
    x0 = (drawn & band).bbox().right + round(gap * UM)
    c.shapes(m1).insert(db.Box(x0, 1000, x0 + 200, 2000))
    return f"Metal1 bar {gap} um from X's Metal1 in {cell}"


def _boxes(c: db.Cell, li: int) -> list[db.Box]:
    return [s.bbox() for s in c.shapes(li).each()]


def lvs_remove_gate_contact(ly: db.Layout, cell: db.Cell, pin: str = "A") -> str:
    """A deliberate test bug: breaks an input: removes the only Cont of the input gate
    node `pin`, the one under the pin's Metal1."""
    cont = _layer(ly, 6, 0)
    poly = db.Region(cell.shapes(_layer(ly, 5, 0)))
    text = _layer(ly, 8, 25)
    m1 = db.Region(cell.shapes(_layer(ly, 8, 0))).merged()
    label = [s.text for s in cell.shapes(text).each() if s.is_text() and s.text.string == pin][0]
    pt = label.trans.disp
    net_m1 = m1.interacting(db.Region(db.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1)))
    victims = [s for s in cell.shapes(cont).each()
               if net_m1.interacting(db.Region(s.bbox())).count()
               and poly.interacting(db.Region(s.bbox())).count()]
    if len(victims) != 1:
        raise AssertionError(f"expected one gate contact on {pin}, found {len(victims)}")
    cell.shapes(cont).erase(victims[0])
    return f"only contact of the {pin} gate removed"


# where each cell's dynamic-node (DN) Metal1 wire runs horizontally: (x, y) in um
DN_WIRE = {"uts_or2_conv_x1": (2.07, 1.50), "uts_or2_dio_x1": (3.19, 1.50)}


def lvs_cut_inner_node(ly: db.Layout, cell: db.Cell) -> str:
    """A deliberate test bug: breaks the dynamic node: cuts its Metal1 wire with a 0.3
    um slot; the wire must split."""
    x, y = DN_WIRE[cell.name]
    m1 = _layer(ly, 8, 0)
    before = db.Region(cell.shapes(m1)).merged()
    xx, yy = int(x * UM), int(y * UM)
    cut = db.Region(db.Box(xx - 150, yy - 120, xx + 150, yy + 120))
    after = (before - cut).merged()
    if after.count() <= before.count():
        raise AssertionError(f"cut at ({x}, {y}) did not split a wire in {cell.name}")
    cell.shapes(m1).clear()
    cell.shapes(m1).insert(after)
    return f"DN wire cut at x={x:.2f} um"


def model_swap_ports(verilog: str, module: str, a: str = "CLK", b: str = "A") -> str:
    """A deliberate test bug: breaks the model: swaps two inputs inside a module (the
    pins keep their names, the behaviour sees them exchanged), as if the two pins were
    wired crosswise."""
    start = verilog.index(f"module {module} ")
    end = verilog.index("endmodule", start)
    body = verilog[start:end]
    head, rest = body.split(";", 1)
    tmp = "__SWAP__"
    rest = re.sub(rf"\b{a}\b", tmp, rest)
    rest = re.sub(rf"\b{b}\b", a, rest)
    rest = rest.replace(tmp, b)
    return verilog[:start] + head + ";" + rest + verilog[end:]


def strip_tie_contacts(ly: db.Layout, cell: db.Cell) -> str:
    """A deliberate test bug: breaks the ties: removes every Cont of a (fill) cell, its
    ties become contact-free diffusion."""
    cell.shapes(_layer(ly, 6, 0)).clear()
    return f"tie contacts of {cell.name} removed"


def swap_pin_labels(ly: db.Layout, cell: db.Cell, a: str = "D", b: str = "SE") -> str:
    """A deliberate test bug: breaks a cell copy's pin assignment: the text labels of
    two pins trade places (the Metal1 and Metal1.pin shapes stay), as if the pins had
    been wired crosswise."""
    text = _layer(ly, 8, 25)
    found = {}
    for s in cell.shapes(text).each():
        if s.is_text() and s.text.string in (a, b):
            found[s.text.string] = s
    if set(found) != {a, b}:
        raise AssertionError(f"{cell.name}: labels {a}/{b} not both found")
    ta, tb = found[a].text.dup(), found[b].text.dup()
    ta.string, tb.string = b, a
    found[a].text = ta
    found[b].text = tb
    return f"{a} and {b} labels swapped in {cell.name}"


def fill_rail_bridge(ly: db.Layout, cell: db.Cell) -> str:
    """A deliberate test bug: breaks the supply: a Metal1 bar from the VSS rail to the
    VDD rail, on the cell's first site."""
    cell.shapes(_layer(ly, 8, 0)).insert(db.Box(int(0.16 * UM), 0, int(0.32 * UM), int(3.78 * UM)))
    return f"Metal1 bridge VSS-VDD in {cell.name}"


RAIL_BANDS = {"VSS": (-0.22, 0.22), "VDD": (3.56, 4.00)}     # the slice's Metal1 rails (um)


def rail_cut(ly: db.Layout, cell: db.Cell, rail: str = "VDD", gap: float = 0.10,
             at: float | None = None) -> str:
    """A deliberate test bug: breaks a rail: a `gap` um slot across the cell's Metal1
    that carries `rail` (its drawn and pin shapes), over that shape's whole height,
    starting `at` um from the cell's left edge, or by default at the position nearest
    the cell's middle where the slot splits it in two (a rail open)."""
    m1, pin = _layer(ly, 8, 0), _layer(ly, 8, 2)
    y0, y1 = (int(v * UM) for v in RAIL_BANDS[rail])
    before = db.Region(cell.shapes(m1)).merged()
    shape = before.interacting(db.Region(db.Box(-10 * UM, y0, 100 * UM, y1)))
    if shape.count() != 1:
        raise AssertionError(f"{cell.name}: {shape.count()} Metal1 shapes on the {rail} rail")
    box = shape.bbox()
    w = int(gap * UM)
    mid = box.center().x if at is None else int(at * UM) + w // 2
    for dx in sorted(range(box.left - mid, box.right - mid, 10), key=abs)[:None if at is None else 1]:
        slot = db.Region(db.Box(mid + dx - w // 2, box.bottom, mid + dx + w // 2, box.top))
        if box.left < mid + dx - w // 2 and mid + dx + w // 2 < box.right and \
                (shape - slot).merged().count() == 2:
            for li in (m1, pin):
                rest = (db.Region(cell.shapes(li)).merged() - slot)
                cell.shapes(li).clear()
                cell.shapes(li).insert(rest)
            return (f"{rail} rail of {cell.name} cut at x {(mid + dx - w // 2) / UM:.3f}.."
                    f"{(mid + dx + w // 2) / UM:.3f} um")
    raise AssertionError(f"{cell.name}: no {gap} um slot splits the {rail} rail")


def schematic_param_step(text: str, cell: str, param: str, step_um: float, device: str | None = None) -> str:
    """A deliberate test bug: breaks a device size in a copy of a schematic: `param` (w
    or l) of `device` (default the cell's last device) grown by step_um."""
    m = re.search(rf"^\.SUBCKT {cell} .*?^\.ENDS", text, re.S | re.M | re.I)
    if not m:
        raise AssertionError(f"no .SUBCKT {cell}")
    body = m.group(0)
    devs = [ln for ln in body.splitlines() if re.match(r"^M\w*\s", ln)]
    line = next(ln for ln in devs if ln.split()[0] == device) if device else devs[-1]
    p = re.search(rf"\b{param}=([\d.]+)u\b", line, re.I)
    if not p:
        raise AssertionError(f"{cell}: no {param}= in {line!r}")
    new = line[:p.start(1)] + f"{float(p.group(1)) + step_um:.4f}".rstrip("0") + line[p.end(1):]
    return text[:m.start()] + body.replace(line, new, 1) + text[m.end():]


def layout_widen_gate(ly: db.Layout, cell: db.Cell, step_um: float) -> str:
    """A deliberate test bug: breaks a transistor's width in a copy of a cell: the Activ
    under one gate (the leftmost channel of the lowest row of channels) extended by
    step_um beyond its upper edge, over the gate and 50 nm of diffusion on each side:
    that device's W grows by step_um, its neighbours' stay."""
    act = db.Region(cell.shapes(_layer(ly, 1, 0)))
    poly = db.Region(cell.shapes(_layer(ly, 5, 0)))
    chans = sorted(((act & poly).merged()).each(), key=lambda p: (p.bbox().bottom, p.bbox().left))
    if not chans:
        raise AssertionError(f"{cell.name}: no channel")
    b = chans[0].bbox()
    s = int(round(step_um * UM))
    cell.shapes(_layer(ly, 1, 0)).insert(db.Box(b.left - 50, b.top, b.right + 50, b.top + s))
    return f"gate at x {b.left / UM:.3f}..{b.right / UM:.3f} um of {cell.name} {step_um * 1000:g} nm wider"
