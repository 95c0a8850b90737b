import re

TOKEN = re.compile(r'''
    (?P<space>\s+|\\\r?\n)
  | (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[(){}:;,])
  | (?P<word>[^\s(){}:;,"]+)
''', re.X | re.S)


class LibertyError(Exception):
    pass


class Group:
    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.attributes = []
        self.complex = []
        self.groups = []

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def values(self, name):
        return [value for key, value in self.attributes if key == name]

    def value(self, name, default=None):
        found = self.values(name)
        if len(found) > 1:
            raise LibertyError(f"line {self.line}: {self.kind} ({self.name}) sets {name} {len(found)} times")
        return found[0] if found else default

    def number(self, name):
        text = self.value(name)
        if text is None:
            return None
        try:
            return float(text)
        except ValueError:
            raise LibertyError(f"line {self.line}: {self.kind} ({self.name}): {name} is not a number: {text}")

    def lists(self, name):
        return [args for key, args in self.complex if key == name]

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text):
    line, position = 1, 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"line {line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            value = match.group()
            if kind == "string":
                value = re.sub(r"\\\r?\n", "", value[1:-1])
            yield kind, value, line
        line += match.group().count("\n")
        position = match.end()


def parse(text):
    stream = list(tokens(text))
    position = 0

    def peek():
        return stream[position] if position < len(stream) else (None, None, stream[-1][2] if stream else 1)

    def take(*expected):
        nonlocal position
        kind, value, line = peek()
        if kind is None:
            raise LibertyError(f"line {line}: unexpected end of file")
        if expected and value not in expected:
            raise LibertyError(f"line {line}: expected {' or '.join(expected)}, found {value!r}")
        position += 1
        return kind, value, line

    def statements(group):
        while True:
            kind, value, line = peek()
            if kind is None:
                raise LibertyError(f"line {line}: unexpected end of file in {group.kind} ({group.name})")
            if value == "}" and kind == "punct":
                take("}")
                return
            if kind not in ("word", "string"):
                raise LibertyError(f"line {line}: unexpected {value!r}")
            take()
            mark = peek()[1]
            if mark == ":":
                take(":")
                value_kind, text, _ = take()
                if value_kind == "punct":
                    raise LibertyError(f"line {line}: {value} has no value")
                if peek()[1] == ";":
                    take(";")
                group.attributes.append((value, text))
            elif mark == "(":
                args = arguments()
                if peek()[1] == "{":
                    take("{")
                    child = Group(value, args, line)
                    statements(child)
                    group.groups.append(child)
                else:
                    if peek()[1] == ";":
                        take(";")
                    group.complex.append((value, args))
            else:
                raise LibertyError(f"line {line}: {value} is neither an attribute nor a group")

    def arguments():
        take("(")
        args = []
        while True:
            kind, value, line = take()
            if value == ")" and kind == "punct":
                return args
            if kind == "punct":
                raise LibertyError(f"line {line}: unexpected {value!r} in a list")
            args.append(value)
            if peek()[1] == ",":
                take(",")
            elif peek()[1] != ")":
                raise LibertyError(f"line {line}: {value} and {peek()[1]!r} are not separated by a comma")

    if not stream:
        raise LibertyError("line 1: empty file")
    kind, value, line = take()
    if value != "library":
        raise LibertyError(f"line {line}: expected library, found {value!r}")
    library = Group("library", arguments(), line)
    take("{")
    statements(library)
    if position != len(stream):
        raise LibertyError(f"line {stream[position][2]}: text after the library")
    return library


def read(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"cannot read: {error}")
    return parse(text)


def numbers(text, where):
    try:
        return [float(item) for item in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"{where}: not a list of numbers: {text!r}")


PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def unit(text, base, where):
    # "1ns", "10ps", "1mW"
    match = re.fullmatch(rf"(\d+(?:\.\d*)?)\s*([fpnum]?){base}", (text or "").strip())
    if match is None:
        raise LibertyError(f"{where}: {text!r} is not a unit of {base}")
    return float(match.group(1)) * PREFIXES[match.group(2)]
