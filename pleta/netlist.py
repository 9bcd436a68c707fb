"""Small readers of SPICE netlists: subcircuits and the MOS devices under an instance."""

import re

from .waveform import MeasurementError

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Map of subcircuit name to its instance lines, each as a list of words."""
    found, current = {}, None
    for line in join_continuations(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            found[current].append([word for word in words if "=" not in word])
    return found


def mos_paths(text, top, prefix=""):
    """ngspice names of every kit MOS below subcircuit top, in netlist order."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise MeasurementError(f"subcircuit {top} not found")
    paths = []
    for words in cells[top.lower()]:
        name, model = words[0].lower(), words[-1].lower()
        if model in MOS_MODELS:
            paths.append((prefix + name, model))
        elif model in cells:
            paths.extend(mos_paths(text, model, prefix + name + "."))
    return paths


def device_name(path, model):
    """The PSP instance inside the kit's MOS subcircuit."""
    return f"n.{path}.n{model}"


def substitute(text, values):
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z_]+@", text)
    if leftover:
        raise MeasurementError(f"template placeholders left: {', '.join(sorted(set(leftover)))}")
    return text
