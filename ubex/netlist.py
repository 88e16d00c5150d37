"""SPICE and CDL reading shared by the characteriser, the hand calculation and the datasheets."""

import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def logical_lines(text):
    """Lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell, kind):
    """(ports, body lines) of .SUBCKT cell; SPICE names are matched without regard to case."""
    lines = logical_lines(text)
    for at, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            for inner in lines[at + 1:]:
                if inner.split()[:1] and inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise NetlistError(f"{kind}: .SUBCKT {cell} has no .ENDS")
    raise NetlistError(f"{kind} has no .SUBCKT {cell}")


def element_lines(body):
    """(line, words) of each element, with comments and dot cards left out."""
    for line in body:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        yield line, words
