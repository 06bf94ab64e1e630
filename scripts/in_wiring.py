import os
import re
import sys

CELL = "lm_tia"
NET = "in"
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    number, scale = match.groups()
    return float(number) * SCALE[scale.lower()] if scale else float(number)


def statements(text):
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


# Sum of every capacitor between the net and any other net, in farads.
def wiring(text, cell=CELL, net=NET):
    inside = found = False
    total = 0.0
    count = 0
    for line in statements(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(words) != 4:
                raise ValueError(f"capacitor line not understood: {line}")
            first, second = words[1].lower(), words[2].lower()
            farads = value(words[3])
            if (first == net) != (second == net):
                total += farads
                count += 1
    if not found:
        raise ValueError(f"no subcircuit {cell}")
    if count == 0:
        raise ValueError(f"no capacitor on {net}")
    return total


def main():
    path = os.environ.get("SIGNOFF_NETLIST", "")
    try:
        with open(path) as netlist:
            text = netlist.read()
        total = wiring(text)
    except (OSError, ValueError) as error:
        sys.exit(f"in_wiring: {error}")
    print(f"in_wiring_ff = {total * 1e15:.2f}")


if __name__ == "__main__":
    main()
