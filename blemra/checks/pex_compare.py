import re
from pathlib import Path

NETS = tuple(f"RBL[{column}]" for column in range(8)) + ("BL[0]",)
LIMIT = 20.0  # per cent of Magic's figure
EXTRACTORS = ("Magic", "kpex 2.5D")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)


class NetlistError(Exception):
    pass


def farads(text):
    """A SPICE number with an optional scale suffix and an optional trailing F (1.4e-17, 0.58f, 0.58fF)."""
    match = NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(text)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def canonical(name):
    """The spelling that both extractors' names of one net map to.

    Magic, as signoff writes it, gives the tile's nets in lower case with brackets (rbl[0]) and joins a flattened
    instance path with '_' (xr0c0_q). kpex keeps the label's case (RBL[0]), escapes '$' with a backslash and
    joins a subcircuit path with '.' ($10.Q). Both map to upper case, plain '$', '[i]' for a bus bit (also
    from '<i>') and '_' for every hierarchy separator ('.' and '/').
    """
    name = name.replace("\\", "").upper()
    name = re.sub(r"<(\d+)>", r"[\1]", name)
    return re.sub(r"[./]", "_", name)


def statements(path):
    """(line number, text) of each statement, with '+' continuations joined."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise NetlistError(f"{path} does not exist")
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path} can't be read: {error}")
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1][1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append([number, stripped])
    return joined


def capacitors(path):
    """(net, net, F) of every capacitor in a flat SPICE netlist."""
    found = []
    for number, line in statements(path):
        first = line[0].lower()
        if first == ".":
            continue
        if not first.isalpha():
            raise NetlistError(f"{path}:{number}: can't read '{line}'")
        if first != "c":
            continue
        fields = line.split()
        try:
            if len(fields) < 4 or any("=" not in field for field in fields[4:]):
                raise ValueError(line)
            value = farads(fields[3])
        except ValueError:
            raise NetlistError(f"{path}:{number}: can't read the capacitor '{line}'")
        found.append((fields[1], fields[2], value))
    return found


def totals(path, nets):
    """Each net's total capacitance in F: the sum of every capacitor with one terminal on the net and the other
    on any other net, coupling capacitors included."""
    wanted = {canonical(net): net for net in nets}
    total = dict.fromkeys(wanted, 0.0)
    spellings = {key: set() for key in wanted}
    for first, second, value in capacitors(path):
        ends = {canonical(first): first, canonical(second): second}
        if len(ends) == 1:
            continue
        for key, raw in ends.items():
            if key in total:
                total[key] += value
                spellings[key].add(raw)

    missing = [wanted[key] for key, names in spellings.items() if not names]
    if missing:
        raise NetlistError(f"{path} has no capacitor on {', '.join(missing)}")
    ambiguous = [f"{wanted[key]} ({', '.join(sorted(names))})" for key, names in spellings.items() if len(names) > 1]
    if ambiguous:
        raise NetlistError(f"{path} spells one net in more than one way: {'; '.join(ambiguous)}")
    return {wanted[key]: value for key, value in total.items()}


def compare(magic_path, kpex_path, nets=NETS, limit=LIMIT):
    """One row a net: (net, Magic's fF, kpex's fF, difference in % of Magic's figure, within the limit)."""
    if not nets:
        raise NetlistError("no nets to compare")
    for path in (magic_path, kpex_path):
        if not Path(path).is_file():
            raise NetlistError(f"{path} does not exist")
    magic = totals(magic_path, nets)
    kpex = totals(kpex_path, nets)
    rows = []
    for net in nets:
        reference, other = magic[net] * 1e15, kpex[net] * 1e15
        if reference <= 0:
            raise NetlistError(f"{magic_path} gives {net} {reference:g} fF, so no difference can be taken")
        difference = (other - reference) / reference * 100
        rows.append((net, reference, other, difference, abs(difference) <= limit))
    return rows


def worst(rows):
    return max(rows, key=lambda row: abs(row[3]))


def report(rows, limit=LIMIT):
    magic_name, kpex_name = EXTRACTORS
    width = max(len(row[0]) for row in rows)
    lines = [f"{net:<{width}}  {magic_name} {magic:8.3f} fF  {kpex_name} {kpex:8.3f} fF  {difference:+7.1f} %  "
             f"{'pass' if within else 'miss'}" for net, magic, kpex, difference, within in rows]
    name, _, _, difference, _ = worst(rows)
    misses = sum(not row[4] for row in rows)
    lines.append(f"summary: {len(rows)} nets, {len(rows) - misses} pass, {misses} miss against {limit:g} %; "
                 f"worst {name} at {difference:+.1f} %")
    return lines
