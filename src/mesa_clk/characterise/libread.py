"""Liberty reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\[ \t]*\r?\n|\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[{}():;,])
  | (?P<word>(?:[^\s{}():;,"\\/]|/(?!\*))+)
  | (?P<bad>.)
""", re.S | re.X)


class LibertyError(ValueError):
    """A Liberty file that can't be read, or a group or table it lacks."""


@dataclass
class Token:
    kind: str  # string, punct or word
    text: str
    line: int


@dataclass
class Group:
    kind: str
    names: list[str]
    line: int = 0
    attributes: dict[str, str] = field(default_factory=dict)
    complex: list[tuple[str, list[str]]] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)
    parent: "Group | None" = field(default=None, repr=False, compare=False)

    @property
    def name(self) -> str:
        return self.names[0] if self.names else ""

    def children(self, kind: str) -> list["Group"]:
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind: str, name: str | None = None) -> "Group | None":
        for group in self.groups:
            if group.kind == kind and (name is None or name in group.names):
                return group
        return None

    def complex_values(self, key: str) -> list[str] | None:
        """The arguments of the first complex attribute called key, or None."""
        for found, values in self.complex:
            if found == key:
                return values
        return None

    def root(self) -> "Group":
        group = self
        while group.parent is not None:
            group = group.parent
        return group


@dataclass
class Table:
    index_1: list[float]
    index_2: list[float]
    values: list  # list[float] for a 1-D table, list[list[float]] for a 2-D one

    @property
    def centre_indices(self) -> tuple[int, ...]:
        """The middle entry of each axis, the lower one for an even count."""
        if self.index_2:
            return (len(self.values) - 1) // 2, (len(self.values[0]) - 1) // 2
        return ((len(self.values) - 1) // 2,)

    def entry(self, *indices: int) -> float:
        value = self.values
        for index in indices:
            value = value[index]
        return value

    def centre(self) -> float:
        return self.entry(*self.centre_indices)


# split into tokens
def tokenise(text: str, source: str) -> list[Token]:
    tokens, line = [], 1
    for match in TOKEN.finditer(text):
        kind, value = match.lastgroup, match.group()
        if kind == "bad":
            if text.startswith("/*", match.start()):
                raise LibertyError(f"{source}:{line}: comment is never closed")
            if value == '"':
                raise LibertyError(f"{source}:{line}: string is never closed")
            raise LibertyError(f"{source}:{line}: unexpected character {value!r}")
        if kind == "string":
            tokens.append(Token(kind, re.sub(r"\\[ \t]*\r?\n", "", value[1:-1]), line))
        elif kind in ("punct", "word"):
            tokens.append(Token(kind, value, line))
        line += value.count("\n")
    return tokens


class Parser:
    def __init__(self, tokens: list[Token], source: str):
        self.tokens, self.source, self.at = tokens, source, 0

    def fail(self, message: str, token: Token | None = None) -> LibertyError:
        token = token or self.peek()
        where = f"{self.source}:{token.line}" if token else f"{self.source}: end of file"
        return LibertyError(f"{where}: {message}")

    def peek(self) -> Token | None:
        return self.tokens[self.at] if self.at < len(self.tokens) else None

    def take(self) -> Token:
        token = self.peek()
        if token is None:
            raise self.fail("file ends too early")
        self.at += 1
        return token

    def is_punct(self, text: str) -> bool:
        token = self.peek()
        return token is not None and token.kind == "punct" and token.text == text

    def expect(self, text: str, what: str) -> Token:
        token = self.peek()
        if token is None:
            raise self.fail(f"file ends where {text!r} was expected {what}")
        if not self.is_punct(text):
            raise self.fail(f"unexpected {token.text!r} where {text!r} was expected {what}")
        return self.take()

    def statement(self, parent: Group) -> None:
        key = self.take()
        if key.kind != "word":
            raise self.fail(f"unexpected {key.text!r} where an attribute or group name was expected", key)

        # read a simple attribute
        # A missing semicolon is accepted at the end of a line, as other Liberty readers do.
        if self.is_punct(":"):
            self.take()
            words = []
            while self.peek() is not None and self.peek().kind != "punct" and self.peek().line == key.line:
                words.append(self.take().text)
            if not words:
                raise self.fail(f"attribute {key.text} has no value")
            if self.is_punct(";"):
                self.take()
            elif self.peek() is not None and self.peek().line == key.line:
                raise self.fail(f"unexpected {self.peek().text!r} after attribute {key.text}")
            parent.attributes[key.text] = " ".join(words)
            return

        # read arguments
        opened = self.expect("(", f"after {key.text}")
        arguments, current = [], []
        while not self.is_punct(")"):
            token = self.peek()
            if token is None:
                raise self.fail(f"'(' of {key.text} at line {opened.line} is never closed")
            if token.kind == "punct" and token.text in "{};(":
                raise self.fail(f"unexpected {token.text!r} in the arguments of {key.text}")
            self.take()
            if token.text == "," and token.kind == "punct":
                arguments.append("".join(current))
                current = []
            else:
                current.append(token.text)
        self.take()
        if current or arguments:
            arguments.append("".join(current))

        if not self.is_punct("{"):
            if self.is_punct(";"):
                self.take()
            parent.complex.append((key.text, arguments))
            return

        # read the group body
        brace = self.take()
        group = Group(key.text, arguments, key.line, parent=parent)
        while not self.is_punct("}"):
            if self.peek() is None:
                title = f"{key.text} ({', '.join(arguments)})"
                raise self.fail(f"group {title} opened at line {brace.line} is never closed")
            self.statement(group)
        self.take()
        if self.is_punct(";"):
            self.take()
        parent.groups.append(group)


def parse(text: str, source: str = "<liberty>") -> Group:
    """The library group of a Liberty text."""
    parser = Parser(tokenise(text, source), source)
    top = Group("file", [])
    while parser.peek() is not None:
        if parser.is_punct("}"):
            raise parser.fail("'}' closes no group")
        parser.statement(top)
    library = top.child("library")
    if library is None or len(top.groups) != 1 or top.attributes or top.complex:
        raise LibertyError(f"{source}: a Liberty file must hold exactly one library group and nothing else")
    library.parent = None
    return library


def read(path: Path | str) -> Group:
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror}") from error
    return parse(text, str(path))


# look up cells, pins and timing groups
def cell(library: Group, name: str) -> Group:
    found = library.child("cell", name)
    if found is None:
        raise LibertyError(f"library {library.name} has no cell {name}")
    return found


def pins(cell_group: Group) -> dict[str, Group]:
    """{name: pin group}; a pin group that names several pins is listed under each."""
    found = {}
    for group in cell_group.children("pin"):
        for name in group.names:
            found[name] = group
    return found


def timings(pin_group: Group) -> list[Group]:
    return pin_group.children("timing")


# read tables
def numbers(texts: list[str], where: str) -> list[float]:
    found = []
    for text in texts:
        for item in re.split(r"[,\s]+", text.strip()):
            if not item:
                continue
            try:
                found.append(float(item))
            except ValueError:
                raise LibertyError(f"{where}: {item!r} is not a number") from None
    return found


def template_index(group: Group, key: str) -> list[str] | None:
    """The index of the table's lu_table_template, for a table that gives none of its own."""
    if not group.names:
        return None
    library = group.root()
    for kind in ("lu_table_template", "power_lut_template"):
        template = library.child(kind, group.name)
        if template is not None:
            return template.complex_values(key)
    return None


def table(timing: Group, kind: str) -> Table | None:
    """The table called kind (cell_rise, rise_constraint, ...) of a timing group, or None if it has none."""
    group = timing.child(kind)
    if group is None:
        return None
    where = f"{kind} at line {group.line}"
    if group.complex_values("index_3") is not None:
        raise LibertyError(f"{where}: 3-D tables are not read")

    # take indices, from the template if absent
    axes = []
    for key in ("index_1", "index_2"):
        texts = group.complex_values(key)
        if texts is None:
            texts = template_index(group, key)
        axes.append(numbers(texts, where) if texts is not None else [])
    index_1, index_2 = axes
    if index_2 and not index_1:
        raise LibertyError(f"{where}: index_2 without index_1")

    # read values, one string a row
    rows = group.complex_values("values")
    if rows is None:
        raise LibertyError(f"{where}: no values")
    if not index_2:
        values = numbers(rows, where)
        if len(values) != max(len(index_1), 1):
            raise LibertyError(f"{where}: {len(values)} values for an index of {len(index_1)}")
        return Table(index_1, [], values)
    values = [numbers([row], where) for row in rows]
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise LibertyError(f"{where}: values are not {len(index_1)} rows of {len(index_2)}")
    return Table(index_1, index_2, values)
