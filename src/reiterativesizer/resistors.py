"""Kit resistors: model cards read from the kit, resistance in both readings, and lengths

Two readings of a resistor's temperature coefficient are kept apart. "Simulated" is what ngspice 45 does with
the kit: it drops the coefficient of the res_xhigh_po body, whose resistance is an expression of node voltages,
and keeps every other coefficient. "Declared" applies every coefficient that the model card declares.
"""
import ast
import os
import re
from pathlib import Path

# Families of kit resistors that the design may use, each with the kit cell that holds its card
XHIGH, HIGH, ND = "res_xhigh_po", "res_high_po", "res_generic_nd"
FAMILIES = (XHIGH, HIGH, ND)
CELL = {XHIGH: "sky130_fd_pr__res_xhigh_po", HIGH: "sky130_fd_pr__res_high_po", ND: "sky130_fd_pr__res_generic_nd"}
# Model of the body and of the head in each cell; the n-diffusion resistor has no head and a global model
BODY = {XHIGH: "resbody", HIGH: "rbody_model", ND: "rndiff"}
HEAD = {XHIGH: "reshead", HIGH: "rhead_model", ND: None}
SHEET = {XHIGH: "sw_sky130_fd_pr__res_xhigh_po_rs", HIGH: "sw_sky130_fd_pr__res_high_po_rs", ND: "sw_rdn"}
HEAD_FACTOR = "sw_poly_head_res"
# Fixed-width cells of the poly families; the n-diffusion resistor takes any width
POLY_WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
MODEL = re.compile(r"^(res_xhigh_po|res_high_po)_(\d)p(\d+)$")
WRAPPERS = "rescap/sky130_fd_pr__model__res.model.spice"
MODELS = "continuous/models_resistors.spice"

# Geometry of the cards' own expressions, in um
XHIGH_HEAD_OHM_UM, XHIGH_HEAD_WIDTH_UM = 188.2, 1.41
XHIGH_LENGTH_LOSS_UM, XHIGH_WIDTH_LOSS_UM = 0.0592, 0.056
HIGH_HEAD_OHM_SQ, HIGH_HEAD_WIDTH_UM, HIGH_BODY_DW_UM, HIGH_LENGTH_GAIN_UM = 345.8312, 0.1558, -0.001, 0.247
CROWDING_UM, CROWDING_WIDTH_UM = 0.0672, 0.69
ND_FOM_DW_UM = 0.017
# ngspice does not read the card's tref, so a coefficient without tnom counts from its own nominal temperature
SIMULATOR_TNOM = 27.0

ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\"[^\"]*\"|[^\s=]+)")
PARAMETER_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([0-9.eE+-]+)\s*\+\s*corner_factor\s*\*\s*([0-9.eE+-]+)\s*\}")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class ResistorError(Exception):
    pass


def family_of(model):
    """The family and drawn width in um of a model name; the n-diffusion resistor's width is the element's own."""
    if model == ND:
        return ND, None
    found = MODEL.match(model or "")
    if not found or f"{found[2]}p{found[3]}" not in POLY_WIDTHS:
        raise ResistorError(f"resistor model {model!r} is none of {', '.join((f'{XHIGH}_W', f'{HIGH}_W', ND))} "
                            f"with W one of {', '.join(POLY_WIDTHS)}")
    return found[1], float(f"{found[2]}.{found[3]}")


def width_of(element):
    family, width = family_of(element["model"])
    if width is None:
        width = element.get("w")
        if isinstance(width, bool) or not isinstance(width, (int, float)) or width <= 0:
            raise ResistorError(f"{element['model']} needs a width w in um")
    return float(width)


# Card reading


def _statements(text):
    """SPICE statements with their continuation lines joined and comments dropped, in lower case."""
    statements = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)
    return [statement.lower() for statement in statements]


def _number(text):
    found = NUMBER.match(text.strip())
    if not found:
        return None
    return float(found[1]) * SUFFIX.get((found[2] or "").lower(), 1.0)


def evaluate(expression, names, where):
    """Value of a card's expression of numbers, names and + - * /, or an error naming where it stands."""
    text = expression.strip().strip("{}'\"").strip()
    plain = _number(text)
    if plain is not None:
        return plain
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise ResistorError(f"{where}: cannot read {expression!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise ResistorError(f"{where}: {expression!r} names {node.id}, which has no value")
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / right if right else float("nan")}[type(node.op)]
        raise ResistorError(f"{where}: cannot read {expression!r}")

    value = walk(tree)
    if value != value:
        raise ResistorError(f"{where}: {expression!r} divides by zero")
    return value


def _constants(statements):
    """The plain numbers of every .param statement."""
    found = {}
    for statement in statements:
        if statement.startswith(".param"):
            for name, value in ASSIGNMENT.findall(statement[len(".param"):]):
                number = _number(value.strip("{}'\" "))
                if number is not None:
                    found[name] = number
    return found


def _model(statements, name, cell, path):
    """Assignments of a resistor model, looked for inside the cell first and then at the top level."""
    inside, models, top = None, {}, {}
    for statement in statements:
        words = statement.split()
        if words[0] == ".subckt":
            inside = words[1]
        elif words[0] == ".ends":
            inside = None
        elif words[0] == ".model" and len(words) > 2 and words[1] == name and words[2] == "r":
            pairs = dict(ASSIGNMENT.findall(" ".join(words[3:])))
            if inside == cell:
                models = pairs
            elif inside is None:
                top = pairs
    found = models or top
    if not found:
        raise ResistorError(f"{path}: no resistor model {name} for {cell}")
    return found


def parameters(path, names):
    """Parameters of a kit file at corner_factor = 1, as every model header sets it."""
    if not path.is_file():
        raise ResistorError(f"model file missing: {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = PARAMETER_LINE.match(line.strip())
        if match and match[1] in names:
            found[match[1]] = float(match[2]) + float(match[3])
    missing = [name for name in names if name not in found]
    if missing:
        raise ResistorError(f"{path} has no readable line of {missing[0]}")
    return found


def _library(pdk_root):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ResistorError("PDK_ROOT is not set")
    return Path(pdk_root) / "sky130A" / "libs.tech" / "combined"


def check_model(model, pdk_root=None):
    """Refuse a model name that the kit's library does not define."""
    family, width = family_of(model)
    library = _library(pdk_root)
    path = library / (MODELS if width is None else WRAPPERS)
    if not path.is_file():
        raise ResistorError(f"model file missing: {path}")
    name = CELL[family] if width is None else f"sky130_fd_pr__{model}"
    if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", path.read_text(), re.IGNORECASE | re.MULTILINE):
        raise ResistorError(f"the kit defines no {name} in {path}")


def coefficient(pairs, names, where, tnom):
    """tc1, tc2 and the nominal temperature of a model's assignments; a missing tc1 is an error."""
    if "tc1" not in pairs:
        raise ResistorError(f"{where} declares no temperature coefficient tc1")
    tc1 = evaluate(pairs["tc1"], names, f"{where} tc1")
    tc2 = evaluate(pairs["tc2"], names, f"{where} tc2") if "tc2" in pairs else 0.0
    nominal = evaluate(pairs["tnom"], names, f"{where} tnom") if "tnom" in pairs else tnom
    return tc1, tc2, nominal


def _model_statements(pdk_root):
    """The path and the statements of the kit's resistor models."""
    path = _library(pdk_root) / MODELS
    if not path.is_file():
        raise ResistorError(f"model file missing: {path}")
    return path, _statements(path.read_text())


def _body(family, sheet, path, statements):
    names = _constants(statements) | {SHEET[family]: sheet}
    return coefficient(_model(statements, BODY[family], CELL[family], path), names,
                       f"{path}: model {BODY[family]} of {CELL[family]}", SIMULATOR_TNOM)


def body_coefficient(family, sheet, pdk_root=None):
    """tc1, tc2 and the nominal temperature that a family's card declares for its body at a sheet resistance."""
    return _body(family, sheet, *_model_statements(pdk_root))


def read_card(family, corner, pdk_root=None):
    """A family's card at a corner: sheet and head resistance, width corrections and both coefficients."""
    if family not in FAMILIES:
        raise ResistorError(f"no card for resistor family {family!r}")
    folder = _library(pdk_root) / "continuous"
    res = {"typical": "nom"}.get(corner["res"], corner["res"])
    found = parameters(folder / f"parameters_res_{res}.spice", (SHEET[family], HEAD_FACTOR))
    found |= parameters(folder / f"parameters_fet_{corner['process']}.spice", ("sw_polycd", "sw_activecd"))
    path, statements = _model_statements(pdk_root)
    body = _body(family, found[SHEET[family]], path, statements)
    names = _constants(statements)
    head = None
    if HEAD[family]:
        pairs = _model(statements, HEAD[family], CELL[family], path)
        # A head model without tc1 declares a flat head
        head = (coefficient(pairs, names, f"{path}: model {HEAD[family]} of {CELL[family]}", SIMULATOR_TNOM)
                if "tc1" in pairs else (0.0, 0.0, SIMULATOR_TNOM))
    return {"family": family, "corner": corner["name"], "temp": corner["temp"], "sheet": found[SHEET[family]],
            "head": found[HEAD_FACTOR], "polycd": found["sw_polycd"], "activecd": found["sw_activecd"],
            "body_tc": body, "head_tc": head}


def factor(tc, temp):
    tc1, tc2, nominal = tc
    delta = temp - nominal
    return 1 + tc1 * delta + tc2 * delta * delta


def _body_factor(card, temp, declared):
    # ngspice drops the coefficient of the res_xhigh_po body and keeps every other
    if card["family"] == XHIGH and not declared:
        return 1.0
    return factor(card["body_tc"], temp)


def parts(card, length, width, declared=False, temp=None):
    """Head and body ohms of one resistor at the card's corner, or at another temperature."""
    temp = card["temp"] if temp is None else temp
    family = card["family"]
    if family == XHIGH:
        # The card adds sw_polycd, given in metres, to a width in micrometres, and so does this
        body_width = width - XHIGH_WIDTH_LOSS_UM + 2 * card["polycd"] - CROWDING_UM * max(CROWDING_WIDTH_UM - width, 0)
        head = 2 * XHIGH_HEAD_OHM_UM / (body_width + XHIGH_HEAD_WIDTH_UM) * card["head"]
        body = card["sheet"] * (length - XHIGH_LENGTH_LOSS_UM) / body_width
    elif family == HIGH:
        body_width = (width + HIGH_BODY_DW_UM + card["polycd"] * 2e6 - CROWDING_UM * max(CROWDING_WIDTH_UM - width, 0)
                      + 2 * card["polycd"])
        head = HIGH_HEAD_OHM_SQ * card["head"] / (body_width + HIGH_HEAD_WIDTH_UM)
        body = card["sheet"] * (length + HIGH_LENGTH_GAIN_UM) / body_width
    else:
        # The card's dw is -sw_activecd - nfom_dw/2 on each side, in metres, which ngspice reads as um here
        body_width = width + 2 * (card["activecd"] * 1e6 + ND_FOM_DW_UM / 2)
        head = 0.0
        body = card["sheet"] * length / body_width
    head *= factor(card["head_tc"], temp) if card["head_tc"] else 1.0
    return head, body * _body_factor(card, temp, declared)


def resistance(card, length, width, declared=False, temp=None):
    """Ohms of one resistor."""
    return sum(parts(card, length, width, declared, temp))


def element_ohms(card, element, declared=False, temp=None):
    """Ohms of a design element, its parallel units counted."""
    return resistance(card, element["l"], width_of(element), declared, temp) / element.get("units", 1)


def length_for(card, ohms, width, declared=False, temp=None):
    """Length in um of one resistor of a value; resistance is linear in length."""
    first, second = (resistance(card, length, width, declared, temp) for length in (1.0, 2.0))
    slope = second - first
    length = 1.0 + (ohms - first) / slope
    floor = resistance(card, 0.0, width, declared, temp) if card["family"] != XHIGH else \
        resistance(card, XHIGH_LENGTH_LOSS_UM, width, declared, temp)
    if ohms <= floor or length <= 0:
        raise ResistorError(f"{ohms:.0f} ohm is less than the heads of one {card['family']} of {width:g} um "
                            f"({floor:.0f} ohm)")
    return length


def chord(card, width, length, cold, hot, declared=True):
    """Change of one resistor's value from cold to hot, over its value at 27 C."""
    return ((resistance(card, length, width, declared, hot) - resistance(card, length, width, declared, cold))
            / resistance(card, length, width, declared, 27.0))
