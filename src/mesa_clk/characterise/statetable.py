"""Clock mux statetable"""

import functools
import itertools

CELL = "mesa_clk__mux2_1"
INPUTS = ("A0", "A1", "S", "RESET_B")
NODES = ("q01", "en0b", "q11", "en1b", "hs")
MOST_PASSES = 4

# Rows are read in order and the first row that fits is taken. Each case below therefore covers only the
# steps that the cases above it leave, and it fixes A0, A1 and RESET_B alone (S and the nodes are filled in).
CASES = (
    ("-", "-", "L"),  # reset
    ("F", "-", "-"),  # A0 falls
    ("-", "F", "-"),  # A1 falls
    ("-", "-", "-"),  # select latch only
)
CLOCKS = ("A0", "A1", "RESET_B")


def transparent(nodes: dict) -> bool:
    """Whether the select latch is open with RESET_B high."""
    return not nodes["en1b"] if nodes["hs"] else not nodes["en0b"]


def latch(nodes: dict, select: int) -> int:
    """hs after one pass of the select latch."""
    return select if transparent(nodes) else nodes["hs"]


def next_state(before: dict, now: dict, nodes: dict) -> dict:
    """The settled nodes after the inputs change from before to now."""
    if not now["RESET_B"]:
        return {"q01": 1, "en0b": 1, "q11": 1, "en1b": 1, "hs": now["S"]}
    after = dict(nodes)

    # clock the synchroniser whose clock fell
    if before["A0"] and not now["A0"]:
        after["q01"] = int(not (not nodes["hs"] and nodes["en1b"]))
        after["en0b"] = nodes["q01"]
    if before["A1"] and not now["A1"]:
        after["q11"] = int(not (nodes["hs"] and nodes["en0b"]))
        after["en1b"] = nodes["q11"]

    # settle the select latch
    for _ in range(MOST_PASSES):
        held = latch(after, now["S"])
        if held == after["hs"]:
            return after
        after["hs"] = held
    raise RuntimeError(f"the select latch does not settle from {nodes} with inputs {now}")


def steps():
    """Every (before, now) input pair in which at most one input changes."""
    found = []
    for levels in itertools.product((0, 1), repeat=len(INPUTS)):
        before = dict(zip(INPUTS, levels))
        found.append((before, dict(before)))
        found += [(before, before | {name: 1 - before[name]}) for name in INPUTS]
    return found


def fits(symbol: str, before, now) -> bool:
    """Whether an input or node symbol fits a level that goes from before to now."""
    change = (before, now)
    return {"L": now == 0, "H": now == 1, "R": change == (0, 1), "F": change == (1, 0),
            "~R": change != (0, 1), "~F": change != (1, 0)}.get(symbol, True)


def _allowed(before: int, after: int) -> frozenset:
    """Next node symbols that give after from before."""
    symbols = {"H" if after else "L"}
    if after == before:
        symbols.add("N")
    return frozenset(symbols)


def _reaches(pattern: tuple, earlier: list, before: dict, now: dict) -> bool:
    """Whether a step fits this case and none of the earlier ones."""
    def fitted(symbols):
        return all(fits(symbol, before[name], now[name]) for symbol, name in zip(symbols, CLOCKS))

    return fitted(pattern) and not any(fitted(other) for other in earlier)


def _merge(cubes: list) -> list:
    """Join pairs of cubes that differ in one column only and can share their next symbols."""
    cubes = list(cubes)
    joined = True
    while joined:
        joined = False
        for first, second in itertools.combinations(range(len(cubes)), 2):
            (left, left_next), (right, right_next) = cubes[first], cubes[second]
            differ = [at for at in range(len(left)) if left[at] != right[at]]
            if len(differ) != 1 or {left[differ[0]], right[differ[0]]} != {"L", "H"}:
                continue
            shared = tuple(one & other for one, other in zip(left_next, right_next))
            if not all(shared):
                continue
            column = left[:differ[0]] + ("-",) + left[differ[0] + 1:]
            cubes[first] = (column, shared)
            del cubes[second]
            joined = True
            break
    return cubes


def _cubes(pattern: tuple, earlier: list) -> list:
    """(S and node symbols, allowed next symbols) for each S level and node combination in one case."""
    cubes = []
    for levels in itertools.product((0, 1), repeat=1 + len(NODES)):
        select, nodes = levels[0], dict(zip(NODES, levels[1:]))
        allowed = [frozenset("NLH")] * len(NODES)

        # gather the steps that reach this case
        for before, now in steps():
            if now["S"] != select or not _reaches(pattern, earlier, before, now):
                continue
            after = next_state(before, now, nodes)
            allowed = [have & _allowed(nodes[name], after[name]) for have, name in zip(allowed, NODES)]

        if not all(allowed):
            raise ValueError(f"the case {pattern} is too coarse for S = {select} and nodes {nodes}")
        cubes.append((tuple("LH"[level] for level in levels), tuple(allowed)))

    # list by node levels, then by S
    return sorted(_merge(cubes), key=lambda cube: ["LH-".index(symbol) for symbol in cube[0][1:] + cube[0][:1]])


@functools.cache
def _rows() -> tuple:
    found, earlier = [], []
    for pattern in CASES:
        for (select, *current), allowed in _cubes(pattern, earlier):
            inputs = " ".join((pattern[0], pattern[1], select, pattern[2]))
            after = " ".join(next(symbol for symbol in "NLH" if symbol in each) for each in allowed)
            found.append((inputs, " ".join(current), after))
        earlier.append(pattern)
    return tuple(found)


def rows() -> list[tuple[str, str, str]]:
    """(inputs, current nodes, next nodes) of each row, in the order a reader must try them."""
    return list(_rows())


def liberty_group(indent: str = "    ") -> str:
    """The statetable group, each line starting with indent."""
    inner = indent + "  "
    opening = 'table : "'
    table = f", \\\n{inner}{' ' * len(opening)}".join(" : ".join(row) for row in rows())
    return (f'{indent}statetable ("{" ".join(INPUTS)}", "{" ".join(NODES)}") {{\n'
            f"{inner}{opening}{table}\" ;\n"
            f"{indent}}}\n")
