# Liberty reader for the model checks

import math
import re

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class Unreadable(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise Unreadable(f"{what}: '{text}' is no number")
    if not math.isfinite(value):
        raise Unreadable(f"{what}: '{text}' is not finite")
    return value


def spice_number(text, what):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise Unreadable(f"{what}: '{text}' is no SPICE number")
    return number(match.group(1), what) * SUFFIX.get(match.group(2) or "", 1.0)


# Liberty groups as a tree
class Group:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.children = kind, args, {}, []

    def attr(self, name):
        values = self.attrs.get(name, [])
        if len(values) != 1:
            raise Unreadable(f"{self.kind} ({', '.join(self.args)}): {len(values)} '{name}' attributes")
        return values[0]

    def find(self, kind, name=None, **attrs):
        found = [c for c in self.children if c.kind == kind and (name is None or c.args[:1] == [name])]
        found = [c for c in found if all(c.attrs.get(k) == [v] for k, v in attrs.items())]
        if len(found) != 1:
            raise Unreadable(f"{self.kind} ({', '.join(self.args)}): {len(found)} groups {kind} {name or ''} {attrs or ''}")
        return found[0]


def read_library(path):
    text = open(path).read()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = re.findall(r'"[^"]*"|[{}();:,]|[^\s{}();:,"]+', text)
    top = Group("file", [])
    stack, i = [top], 0
    try:
        while i < len(tokens):
            if tokens[i] == "}":
                stack.pop()
                i += 1
            elif tokens[i + 1] == ":":
                j = tokens.index(";", i)
                stack[-1].attrs.setdefault(tokens[i], []).append(" ".join(tokens[i + 2:j]).strip('"'))
                i = j + 1
            elif tokens[i + 1] == "(":
                j = tokens.index(")", i)
                args = [t.strip('"') for t in tokens[i + 2:j] if t != ","]
                if j + 1 < len(tokens) and tokens[j + 1] == "{":
                    group = Group(tokens[i], args)
                    stack[-1].children.append(group)
                    stack.append(group)
                    i = j + 2
                else:
                    stack[-1].attrs.setdefault(tokens[i], []).append(args)
                    i = j + 2 if j + 1 < len(tokens) and tokens[j + 1] == ";" else j + 1
            else:
                raise Unreadable(f"Liberty: unexpected '{tokens[i]} {tokens[i + 1]}'")
    except (IndexError, ValueError):
        raise Unreadable("Liberty: the file ends inside a group or statement")
    if len(stack) != 1:
        raise Unreadable("Liberty: unbalanced braces")
    library = top.find("library")
    units = (library.attr("time_unit"), library.attr("leakage_power_unit"), library.attr("capacitive_load_unit"))
    if units != ("1ns", "1pW", ["1", "pf"]):
        raise Unreadable(f"Liberty: units {units}, not 1ns, 1pW and (1,pf)")
    return library


def table_value(group, slew, load, what):
    index_1 = [number(v, what) for v in group.attr("index_1")[0].split(",")]
    index_2 = [number(v, what) for v in group.attr("index_2")[0].split(",")]
    rows = [[number(v, what) for v in row.split(",")] for row in group.attr("values")]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise Unreadable(f"{what}: the values do not fill {len(index_1)} x {len(index_2)}")
    near = lambda axis, x: [k for k, v in enumerate(axis) if abs(v - x) <= 1e-3 * x]
    i, j = near(index_1, slew), near(index_2, load)
    if len(i) != 1 or len(j) != 1:
        raise Unreadable(f"{what}: no index point at slew {slew:g} ns, load {load:g} pF")
    return rows[i[0]][j[0]]
