# ==============================================================================
# decks.py  logical lines and subcircuits of SPICE netlists
# ==============================================================================


class DeckError(ValueError):
    """A netlist whose lines or subcircuits cannot be read."""


def logical_lines(text):
    """Lines with continuations joined and comment and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DeckError("a continuation line comes before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: logical lines from its .subckt line to its .ends} of a netlist file."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise DeckError(f".subckt inside {current}")
            if len(words) < 2:
                raise DeckError(".subckt without a name")
            current = words[1].lower()
            if current in found:
                raise DeckError(f"{current} is defined twice")
            found[current] = [line]
        elif head == ".ends":
            if current is None:
                raise DeckError(".ends outside a subcircuit")
            found[current].append(line)
            current = None
        elif current is not None:
            found[current].append(line)
    if current is not None:
        raise DeckError(f"{current} has no .ends")
    return found


def instance_cell(line):
    """Subcircuit that an X line places, or None for any other element."""
    if line[:1].lower() != "x":
        return None
    words = [word for word in line.split("$")[0].split()[1:] if "=" not in word]
    if not words:
        raise DeckError(f"{line.split()[0]} places no subcircuit")
    return words[-1].lower()
