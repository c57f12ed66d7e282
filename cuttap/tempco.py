# ==============================================================================
# tempco.py          the kit's temperature coefficient of the resistor body
# ==============================================================================
# ngspice leaves out the coefficient of res_xhigh_po, whose body resistance
# the kit writes as an expression of its own voltage, so the solver and the
# resistor study read it from the kit's model files.

import ast
import operator
import re
from pathlib import Path

from cuttap import kit
from cuttap.errors import CuttapError

UNIT  = "sky130_fd_pr__res_xhigh_po"
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(text, names):
    """Value of a kit expression of numbers, names and + - * /."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise CuttapError(f"unknown name {node.id} in '{text}'")
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        raise CuttapError(f"can't evaluate '{text}'")
    try:
        tree = ast.parse(text.strip().strip("{}"), mode="eval")
    except SyntaxError:
        raise CuttapError(f"can't evaluate '{text}'")
    return walk(tree)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CuttapError(f"{path}: can't be read ({error.strerror})")


def sheet_resistance(parameters_path):
    """Sheet resistance of the body at one passive corner, in ohm."""
    match = re.search(rf"^\.param\s+{SHEET}\s*=\s*(\{{[^}}]*\}})", read_text(parameters_path), re.MULTILINE)
    if not match:
        raise CuttapError(f"{parameters_path}: no {SHEET}")
    return evaluate(match[1], {"corner_factor": 1.0})


def body_coefficients(models_path, sheet):
    """tc1, tc2, tnom and the length taken off l for the body of the unit."""
    text = read_text(models_path)
    found = re.search(rf"^\.subckt\s+{UNIT}\s(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise CuttapError(f"{models_path}: no subcircuit {UNIT}")
    body = found[1]
    model = re.search(r"^\.model\s+resbody\s+r\s+tc1\s*=\s*(\{[^}]*\}|\S+)\s+tc2\s*=\s*(\S+)\s+tnom\s*=\s*(\S+)",
                      body, re.MULTILINE)
    offset = re.search(r"leff\s*=\s*\{\s*l\s*-\s*([0-9.]+)\s*\}", body)
    if not model or not offset:
        raise CuttapError(f"{models_path}: {UNIT} has no resbody model or no leff")
    names = {SHEET: sheet}
    return {"tc1": evaluate(model[1], names), "tc2": evaluate(model[2], names),
            "tnom": evaluate(model[3], names), "offset": float(offset[1])}


def coefficients(kit_name, passives="nom"):
    continuous = kit.kit_folder(kit_name) / "libs.tech" / "combined" / "continuous"
    sheet = sheet_resistance(continuous / f"parameters_res_{passives}.spice")
    found = body_coefficients(continuous / "models_resistors.spice", sheet)
    found["sheet"] = sheet
    return found


def factor(coefficient, temp):
    """Body resistance at temp against tnom."""
    delta = temp - coefficient["tnom"]
    return 1 + coefficient["tc1"] * delta + coefficient["tc2"] * delta ** 2
