"""Thermometer sources of the encoder bench.

Prints the Vt1..Vt15 PWL sources that bench/enc.sp holds between its generated-source
comments, and the nominal code and bubble flag of each slot.
"""

PERIOD_NS = 100
EDGE_NS = 0.2
LINE_WIDTH = 95


def thermometer(code):
    return [1] * code + [0] * (15 - code)


def bubble(code, position, value):
    pattern = thermometer(code)
    pattern[position - 1] = value
    return pattern, code, 1


def slots():
    """Each slot is (T1..T15, nominal code, bubble flag)."""
    plain = [0, 15, 0] + list(range(1, 16)) + [8, 7, 8]
    result = [(thermometer(code), code, 0) for code in plain]
    result += [bubble(8, 5, 0), bubble(8, 10, 1), bubble(3, 2, 0), bubble(12, 14, 1),
               bubble(1, 3, 1), bubble(14, 13, 0)]
    result += [(thermometer(code), code, 0) for code in (15, 0, 15, 0)]
    return result


def wrap(text):
    lines, current = [], ""
    for token in text.split(" "):
        if len(current) + len(token) > LINE_WIDTH:
            lines.append(current)
            current = "+ " + token
        else:
            current = f"{current} {token}" if current else token
    lines.append(current)
    return "\n".join(lines)


def sources(table):
    """One PWL a input; an inv_1 stands between source and T, so a 1 is a source at 0 V."""
    lines = []
    for bit in range(15):
        points, previous = [], None
        for index, (pattern, _, _) in enumerate(table):
            level = "0" if pattern[bit] else "{vdd}"
            start = index * PERIOD_NS
            if previous is None:
                points.append(f"0 {level}")
            elif level != previous:
                points.append(f"{start}n {previous} {start + EDGE_NS:.1f}n {level}")
            previous = level
        lines.append(wrap(f"Vt{bit + 1} t{bit + 1}_src 0 pwl(" + " ".join(points) + ")"))
    return "\n".join(lines)


if __name__ == "__main__":
    table = slots()
    print(sources(table))
    print("* nominal", " ".join(str(code) for _, code, _ in table))
    print("* bubble", " ".join(str(flag) for _, _, flag in table))
