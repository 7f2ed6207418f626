"""LEF headers of sites and macros"""

import re
from dataclasses import dataclass, field
from pathlib import Path


class InputError(RuntimeError):
    """An input of the audit is missing, empty or can't be parsed."""


@dataclass(frozen=True)
class Site:
    name: str
    width: int  # nm
    height: int
    symmetry: tuple[str, ...] = ()
    source: str = ""


@dataclass(frozen=True)
class PinHeader:
    name: str
    direction: str
    use: str


@dataclass
class MacroHeader:
    name: str
    source: str
    line: int
    cls: str = ""
    origin: tuple[int, int] = (0, 0)
    size: tuple[int, int] | None = None
    site: str | None = None
    symmetry: tuple[str, ...] = ()
    pins: dict[str, PinHeader] = field(default_factory=dict)


# statements of one line, at the top level and inside a macro, that the audit does not read
TOP_STATEMENTS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "NOWIREEXTENSIONATPIN",
                  "MANUFACTURINGGRID", "USEMINSPACING", "CLEARANCEMEASURE", "FIXEDMASK", "MAXVIASTACK"}
TOP_BLOCKS = {"UNITS", "PROPERTYDEFINITIONS", "SPACING"}  # closed by END and their own keyword
NAMED_BLOCKS = {"LAYER", "VIA", "VIARULE", "NONDEFAULTRULE"}  # closed by END and their name
MACRO_STATEMENTS = {"FOREIGN", "EEQ", "LEQ", "SOURCE", "PROPERTY", "FIXEDMASK"}
PIN_STATEMENTS = {"SHAPE", "TAPERRULE", "NETEXPR", "SUPPLYSENSITIVITY", "GROUNDSENSITIVITY", "MUSTJOIN", "PROPERTY"}
DIRECTIONS = {"INPUT", "OUTPUT", "INOUT", "FEEDTHRU"}
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK", "SCAN", "TIEOFF"}


def nm(text: str, where: str) -> int:
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise InputError(f"{where}: {text!r} is not a number") from None


class Tokens:
    """The statements of a LEF file as (token, line) pairs, with comments removed."""

    def __init__(self, path: Path):
        self.path = path
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise InputError(f"can't read LEF {path}: {error.strerror}") from None
        if not text.strip():
            raise InputError(f"{path} is empty")
        self.items = []
        for number, line in enumerate(text.splitlines(), 1):
            found = re.findall(r'"[^"]*"|#.*$|;|[^\s;]+', line)
            self.items += [(token, number) for token in found if not token.startswith("#")]
        self.index = 0

    def where(self) -> str:
        line = self.items[min(self.index, len(self.items) - 1)][1] if self.items else 0
        return f"{self.path}:{line}"

    def done(self) -> bool:
        return self.index >= len(self.items)

    def next(self) -> str:
        if self.done():
            raise InputError(f"{self.path}: the file ends inside a statement")
        token = self.items[self.index][0]
        self.index += 1
        return token

    def peek(self) -> str | None:
        return None if self.done() else self.items[self.index][0]

    def statement(self) -> list[str]:
        """The tokens up to the next semicolon, which is consumed."""
        found = []
        while (token := self.next()) != ";":
            found.append(token)
        return found

    def skip_to_end(self, *closing: str) -> None:
        """Skip past END followed by closing (nothing for a bare END)."""
        while True:
            if self.next() == "END" and all(self.next() == word for word in closing):
                return


def read_headers(path: Path) -> tuple[dict[str, Site], dict[str, MacroHeader]]:
    """Sites and macro headers of one LEF file; refuses a statement it does not know."""
    tokens = Tokens(path)
    sites, macros = {}, {}
    while not tokens.done():
        where = tokens.where()
        keyword = tokens.next()
        if keyword == "END" and tokens.peek() == "LIBRARY":
            break
        if keyword in TOP_STATEMENTS:
            tokens.statement()
        elif keyword in TOP_BLOCKS:
            tokens.skip_to_end(keyword)
        elif keyword == "BEGINEXT":
            while tokens.next() != "ENDEXT":
                pass
        elif keyword in NAMED_BLOCKS:
            tokens.skip_to_end(tokens.next())
        elif keyword == "SITE":
            site = read_site(tokens, tokens.next(), str(path))
            sites[site.name] = site
        elif keyword == "MACRO":
            macro = read_macro(tokens, tokens.next(), str(path), int(where.rsplit(":", 1)[1]))
            if macro.name in macros:
                raise InputError(f"{where}: macro {macro.name} is defined twice")
            macros[macro.name] = macro
        else:
            raise InputError(f"{where}: unknown LEF statement {keyword!r}")
    return sites, macros


def read_site(tokens: Tokens, name: str, source: str) -> Site:
    size, symmetry = None, ()
    while True:
        where = tokens.where()
        words = [tokens.next()]
        if words[0] == "END":
            if tokens.next() != name:
                raise InputError(f"{where}: SITE {name} is closed by another name")
            break
        words += tokens.statement()
        if words[0] == "SIZE":
            if len(words) != 4 or words[2] != "BY":
                raise InputError(f"{where}: SIZE of site {name} is not 'SIZE w BY h'")
            size = (nm(words[1], where), nm(words[3], where))
        elif words[0] == "SYMMETRY":
            symmetry = tuple(words[1:])
        elif words[0] not in ("CLASS", "ROWPATTERN"):
            raise InputError(f"{where}: unknown statement {words[0]!r} in SITE {name}")
    if size is None:
        raise InputError(f"{source}: site {name} has no SIZE")
    return Site(name, *size, symmetry, source)


def read_macro(tokens: Tokens, name: str, source: str, line: int) -> MacroHeader:
    macro = MacroHeader(name, source, line)
    while True:
        where = tokens.where()
        keyword = tokens.next()
        if keyword == "END":
            if tokens.next() != name:
                raise InputError(f"{where}: MACRO {name} is closed by another name")
            return macro
        if keyword == "PIN":
            pin = read_pin(tokens, tokens.next())
            macro.pins[pin.name] = pin
            continue
        if keyword == "OBS":
            skip_shapes(tokens, f"the OBS of {name}")
            continue
        if keyword == "DENSITY":
            tokens.skip_to_end()
            continue
        words = tokens.statement()
        if keyword == "CLASS":
            macro.cls = " ".join(words)
        elif keyword == "ORIGIN":
            if len(words) != 2:
                raise InputError(f"{where}: ORIGIN of {name} is not 'ORIGIN x y'")
            macro.origin = (nm(words[0], where), nm(words[1], where))
        elif keyword == "SIZE":
            if len(words) != 3 or words[1] != "BY":
                raise InputError(f"{where}: SIZE of {name} is not 'SIZE w BY h'")
            macro.size = (nm(words[0], where), nm(words[2], where))
        elif keyword == "SITE":
            if not words:
                raise InputError(f"{where}: SITE of {name} has no name")
            macro.site = words[0]
        elif keyword == "SYMMETRY":
            macro.symmetry = tuple(words)
        elif keyword not in MACRO_STATEMENTS:
            raise InputError(f"{where}: unknown statement {keyword!r} in MACRO {name}")


def read_pin(tokens: Tokens, name: str) -> PinHeader:
    direction, use = "INPUT", "SIGNAL"
    while True:
        where = tokens.where()
        keyword = tokens.next()
        if keyword == "END" and tokens.peek() == name:
            tokens.next()
            return PinHeader(name, direction, use)
        if keyword == "PORT":
            skip_shapes(tokens, f"a PORT of pin {name}")
            continue
        words = tokens.statement()
        if keyword == "DIRECTION":
            if not words or words[0] not in DIRECTIONS:
                raise InputError(f"{where}: pin {name} has an unknown DIRECTION {' '.join(words)!r}")
            direction = words[0]
        elif keyword == "USE":
            if not words or words[0] not in USES:
                raise InputError(f"{where}: pin {name} has an unknown USE {' '.join(words)!r}")
            use = words[0]
        elif keyword not in PIN_STATEMENTS and not keyword.startswith("ANTENNA"):
            raise InputError(f"{where}: unknown statement {keyword!r} in PIN {name}")


def skip_shapes(tokens: Tokens, owner: str) -> None:
    """Skip a PORT or OBS past its END; refuses a shape before any LAYER, which KLayout's reader drops unread."""
    layer = False
    while True:
        where = tokens.where()
        keyword = tokens.next()
        if keyword == "END":
            return
        tokens.statement()
        layer = layer or keyword == "LAYER"
        if keyword in ("RECT", "POLYGON", "PATH") and not layer:
            raise InputError(f"{where}: {keyword} before any LAYER in {owner}")
