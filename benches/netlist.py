"""One reader of SPICE netlists for the benches: lines, subcircuits, ports and instances.

What it reads (the part of ngspice's input that the project's netlists and decks use):
- Continuation: a line whose first non-blank character is '+' continues the last line before it
  that is neither blank nor a comment; the line break and the '+' become one space and the rest is
  kept as written (so 'a b\\n+ c' reads 'a b  c'). A continuation with nothing before it fails.
- Comments: a line whose first non-blank character is '*' is a comment; it is kept as a line of its
  own (kind "comment"), so that a bench that copies a subcircuit copies its comments with it.
  Inline comments ('$', ';') are not read: the netlists here use none.
- Control blocks: the lines from '.control' to '.endc' are kept (kind "control") and never read as
  elements; an unterminated block fails.
- Case: keywords, element and subcircuit names compare in lowercase (ngspice folds them); every
  line keeps its text as written.
- Words: split at blanks, except inside {...} and '...' (one word: '{a * b}'); a netlist line with
  an unbalanced brace or quote fails.
- Subcircuits: '.subckt NAME PORTS [params:] [k=v ...]' to '.ends [NAME]'. A .subckt without a
  name, a .subckt inside another, an .ends outside one or naming another, a subcircuit without its
  .ends, and a name defined twice fail. Ports: the words after the name up to 'params:' or the
  first k=v word; params: the k=v words after them.
- Instances: 'Xname NODES CELL [k=v ...]': the subcircuit is the last word before the parameters.
  An instance without a node and a subcircuit, or with a plain word after a parameter, fails.
Every failure raises NetlistError, naming the text (where) and the line number.
"""
from dataclasses import dataclass


class NetlistError(RuntimeError):
    """The netlist cannot be read as the rules above say, or what was asked for is not in it."""


@dataclass(frozen=True)
class Line:
    """One logical line: its first and last physical line numbers (from 1), its text (continuations
    joined) and its kind: "blank", "comment", "control" or "netlist"."""
    number: int
    last: int
    text: str
    kind: str

    @property
    def words(self):
        return words(self.text) if self.kind == "netlist" else self.text.split()

    @property
    def key(self):
        """The first word in lowercase ('' on a blank line)."""
        w = self.text.split()
        return w[0].lower() if w else ""


@dataclass(frozen=True)
class Subckt:
    """A subcircuit: its name and ports as written, its head's k=v parameters, its .subckt line,
    the lines between (comments and blank lines included) and its .ends line; source is the text
    of its physical lines from .subckt to .ends, as written."""
    name: str
    ports: tuple
    params: tuple
    head: Line
    body: tuple
    end: Line
    source: str

    def elements(self):
        """The body's element lines (no comment, blank or dot line)."""
        return [ln for ln in self.body if ln.kind == "netlist" and not ln.key.startswith(".")]


@dataclass(frozen=True)
class Netlist:
    """A whole text: its lines outside every subcircuit (top), and its subcircuits by lowercase
    name, in file order."""
    top: tuple
    subckts: dict


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    cell: str
    params: tuple


def words(text, where="netlist", number=0):
    """The words of a line: split at blanks outside {...} and '...'. Fails on an unbalanced brace
    or quote."""
    if "{" not in text and "}" not in text and "'" not in text:
        return text.split()
    out, cur, depth, quote = [], [], 0, False
    for ch in text:
        if ch.isspace() and depth == 0 and not quote:
            if cur:
                out.append("".join(cur))
                cur = []
            continue
        cur.append(ch)
        if ch == "'" and depth == 0:
            quote = not quote
        elif ch == "{" and not quote:
            depth += 1
        elif ch == "}" and not quote:
            depth -= 1
            if depth < 0:
                raise NetlistError(f"{where}:{number}: unbalanced braces: {text.strip()!r}")
    if depth or quote:
        raise NetlistError(f"{where}:{number}: unbalanced {'quote' if quote else 'braces'}: {text.strip()!r}")
    if cur:
        out.append("".join(cur))
    return out


def lines(text, where="netlist"):
    """The logical lines of a text (see the module's rules). Fails on a continuation with nothing
    before it, an unbalanced brace or quote, and a control block without its .endc."""
    out = []
    last_code = None          # index in out of the last line that a continuation may join
    in_control = None
    phys = text.split("\n")
    if phys[-1] == "":
        phys.pop()            # the newline that ends the last line starts no line of its own
    for k, raw in enumerate(phys, 1):
        s = raw.strip()
        if s.startswith("+"):
            if last_code is None:
                raise NetlistError(f"{where}:{k}: a continuation line with nothing before it")
            prev = out[last_code]
            out[last_code] = Line(prev.number, k, prev.text + " " + raw.lstrip()[1:], prev.kind)
            continue
        if in_control is not None:
            kind = "control"
            if s.lower().startswith(".endc"):
                in_control = None
        elif not s:
            kind = "blank"
        elif s.startswith("*"):
            kind = "comment"
        elif s.lower().split()[0] == ".control":
            kind, in_control = "control", k
        else:
            kind = "netlist"
        out.append(Line(k, k, raw, kind))
        if kind in ("netlist", "control"):
            last_code = len(out) - 1
    if in_control is not None:
        raise NetlistError(f"{where}:{in_control}: .control without its .endc")
    for ln in out:
        if ln.kind == "netlist":
            words(ln.text, where, ln.number)
    return out


def read(text, where="netlist"):
    """The whole text as a Netlist (see the module's rules for what fails)."""
    phys = text.split("\n")
    top, subs = [], {}
    cur = None                # (head line, name, body lines) of the open subcircuit
    for ln in lines(text, where):
        key = ln.key if ln.kind == "netlist" else ""
        if key == ".subckt":
            w = ln.words
            if len(w) < 2:
                raise NetlistError(f"{where}:{ln.number}: .subckt without a name")
            if cur is not None:
                raise NetlistError(f"{where}:{ln.number}: .subckt {w[1]} inside .subckt {cur[1]}")
            if w[1].lower() in subs:
                raise NetlistError(f"{where}:{ln.number}: subcircuit {w[1]} defined twice")
            cur = (ln, w[1], [])
        elif key == ".ends":
            w = ln.words
            if cur is None:
                raise NetlistError(f"{where}:{ln.number}: .ends outside a subcircuit")
            if len(w) > 1 and w[1].lower() != cur[1].lower():
                raise NetlistError(f"{where}:{ln.number}: .ends {w[1]} closes .subckt {cur[1]}")
            head, name, body = cur
            ports, params = head_ports(head.words[2:])
            subs[name.lower()] = Subckt(name, tuple(ports), tuple(params), head, tuple(body), ln,
                                        "\n".join(phys[head.number - 1:ln.last]))
            cur = None
        elif cur is not None:
            cur[2].append(ln)
        else:
            top.append(ln)
    if cur is not None:
        raise NetlistError(f"{where}:{cur[0].number}: .subckt {cur[1]} has no .ends")
    return Netlist(tuple(top), subs)


def head_ports(rest):
    """(ports, params) of the words after a subcircuit's name."""
    ports = []
    for k, w in enumerate(rest):
        if w.lower().startswith("params:") or "=" in w:
            params = [p for p in rest[k:] if "=" in p]
            return ports, params
        ports.append(w)
    return ports, []


def subckts(text, where="netlist"):
    """Every subcircuit of a text, in file order."""
    return list(read(text, where).subckts.values())


def subckt(text, name, where="netlist"):
    """Subcircuit NAME of a text (case folded); fails when the text does not define it."""
    found = read(text, where).subckts.get(name.lower())
    if found is None:
        raise NetlistError(f"{where}: no .subckt {name}")
    return found


def instance(line, where="netlist"):
    """An instance line (a Line or its text) as Instance(name, nodes, cell, params)."""
    number = line.number if isinstance(line, Line) else 0
    text = line.text if isinstance(line, Line) else line
    w = words(text, where, number)
    if not w or w[0][0].lower() != "x":
        raise NetlistError(f"{where}:{number}: not an instance line: {text.strip()!r}")
    plain = [x for x in w[1:] if "=" not in x and x.lower() != "params:"]
    params = [x for x in w[1:] if "=" in x]
    first_param = next((k for k, x in enumerate(w) if "=" in x), len(w))
    if len(plain) < 2 or any("=" not in x and x.lower() != "params:" for x in w[first_param:]):
        raise NetlistError(f"{where}:{number}: an instance needs nodes, then its subcircuit, then "
                           f"its parameters: {text.strip()!r}")
    return Instance(w[0], tuple(plain[:-1]), plain[-1], tuple(params))
