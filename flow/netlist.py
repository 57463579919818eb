"""Reader of the flat gate-level Verilog that Yosys and OpenROAD write, and of cell classes in Liberty."""
import re

DECLARATIONS = ("input", "output", "inout", "wire", "assign", "supply0", "supply1")
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*(?:\[\d+\])?)"


class NetlistError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}")


def instances(path):
    """Every instance of the one module in PATH, as (cell, name, {pin: net}), statement by statement."""
    text = re.sub(r"//[^\n]*", "", read(path))
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    module = re.search(r"^\s*module\s+\w+\s*\([^;]*\);", text, re.M)
    end = text.find("endmodule")
    if not module or end < 0:
        raise NetlistError(f"{path}: no module")
    if text.find("module", end) >= 0 and re.search(r"^\s*module\s", text[end:], re.M):
        raise NetlistError(f"{path}: more than one module")
    found = []
    for statement in text[module.end():end].split(";"):
        statement = " ".join(statement.split())
        if not statement or statement.split()[0] in DECLARATIONS:
            continue
        match = re.match(rf"^(\w+) ({IDENTIFIER}) ?\((.*)\)$", statement)
        if not match:
            raise NetlistError(f"{path}: unparsed statement '{statement[:60]}'")
        cell, name, body = match.groups()
        pins = {}
        body = body.strip()
        while body:
            pin = re.match(rf"^\.(\w+) ?\( ?({IDENTIFIER}|\d+'b[01]|) ?\) ?(,|$) ?", body)
            if not pin:
                raise NetlistError(f"{path}: unparsed connection of {name}: '{body[:60]}'")
            if pin.group(1) in pins:
                raise NetlistError(f"{path}: pin {pin.group(1)} of {name} is connected twice")
            pins[pin.group(1)] = pin.group(2).strip()
            body = body[pin.end():]
        found.append((cell, name.rstrip(), pins))
    if not found:
        raise NetlistError(f"{path}: no instance")
    return found


class Cell:
    def __init__(self, name, area, flip_flop, inputs, outputs, functions, three_state):
        self.name = name
        self.area = area
        self.flip_flop = flip_flop
        self.inputs = inputs
        self.outputs = outputs
        self.functions = functions
        # Outputs that copy one input: buffers, where a tristate driver is none
        self.copies = {} if three_state else {
            pin: function for pin, function in functions.items() if function in inputs}


def block(text, start):
    """The text between the brace at START and its partner."""
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:index]
    raise NetlistError("unbalanced braces")


def top_level(body):
    """BODY without its nested groups, so that only its own attributes are left."""
    out, depth = [], 0
    for character in body:
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
        elif depth == 0:
            out.append(character)
    return "".join(out)


def liberty_cells(path):
    """Each cell of a Liberty file: its area, whether it holds an ff group, its input and output pins, and
    the logic function of each output."""
    text = read(path)
    starts = [match for match in re.finditer(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", text, re.M)]
    if not starts:
        raise NetlistError(f"{path}: no cell")
    cells = {}
    for start in starts:
        name = start.group(1)
        try:
            body = block(text, start.end() - 1)
        except NetlistError:
            raise NetlistError(f"{path}: cell {name} has unbalanced braces")
        area = re.search(r"^\s*area\s*:\s*([\d.eE+-]+)\s*;", top_level(body), re.M)
        if not area:
            raise NetlistError(f"{path}: cell {name} has no area")
        inputs, outputs, functions = set(), set(), {}
        three_state = False
        for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", body):
            attributes = top_level(block(body, pin.end() - 1))
            direction = re.search(r"\bdirection\s*:\s*\"?(\w+)\"?", attributes)
            if not direction:
                raise NetlistError(f"{path}: pin {pin.group(1)} of {name} has no direction")
            if direction.group(1) == "input":
                inputs.add(pin.group(1))
            elif direction.group(1) == "output":
                outputs.add(pin.group(1))
                function = re.search(r"\bfunction\s*:\s*\"([^\"]*)\"", attributes)
                if function:
                    functions[pin.group(1)] = function.group(1).strip()
            three_state = three_state or re.search(r"\bthree_state\s*:", attributes) is not None
        flip_flop = re.search(r"^\s*ff\s*\(", body, re.M) is not None
        cells[name] = Cell(name, float(area.group(1)), flip_flop, inputs, outputs, functions, three_state)
    return cells


def evaluate(function, values):
    """The value of a Liberty logic function, with VALUES giving each pin; ! and ' invert, ^ is exclusive
    or, * & and a space are and, + and | are or."""
    tokens = re.findall(r"\w+|[!'^*&+|()]", function)
    if "".join(tokens) != re.sub(r"\s", "", function):
        raise NetlistError(f"unparsed function '{function}'")
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def primary():
        token = take() if peek() is not None else None
        if token == "!":
            value = not primary()
        elif token == "(":
            value = alternatives()
            if peek() != ")":
                raise NetlistError(f"unbalanced function '{function}'")
            take()
        elif token in ("0", "1"):
            value = token == "1"
        elif token is not None and re.match(r"^\w+$", token):
            if token not in values:
                raise NetlistError(f"function '{function}' names {token}, which has no value")
            value = values[token]
        else:
            raise NetlistError(f"unparsed function '{function}'")
        while peek() == "'":
            take()
            value = not value
        return value

    def exclusive():
        value = primary()
        while peek() == "^":
            take()
            value = value != primary()
        return value

    def product():
        value = exclusive()
        while peek() in ("*", "&") or (peek() is not None and (peek() in ("!", "(") or re.match(r"^\w+$", peek()))):
            if peek() in ("*", "&"):
                take()
            value = exclusive() and value
        return value

    def alternatives():
        value = product()
        while peek() in ("+", "|"):
            take()
            value = product() or value
        return value

    result = alternatives()
    if position != len(tokens):
        raise NetlistError(f"unparsed function '{function}'")
    return result
