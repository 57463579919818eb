#!/usr/bin/env python3
"""Replica check of a tripled netlist against its plain one.

The tripled netlist must hold three flip-flops for each flip-flop of the plain one, and its flip-flops must fall
into groups of exactly three replicas. Replicas share the signals on their data and reset pins, seen through
buffers, tie cells and cloned gates. A flip-flop whose data comes from another flip-flop belongs to the group
that follows that one's group, so that the three chains of a synchroniser group stage by stage. A merged replica
leaves a group of two.

Each replica of a group that another group follows feeds only the D pin of its own replica there. The three
outputs of a last group feed only their voter: a cone of gates that reads nothing else and has a net that is the
majority of the three, by the cells' Liberty functions.

    tmr_check.py LIBERTY [LIBERTY ...] --plain NETLIST --tripled NETLIST
"""
import sys
from collections import defaultdict

import netlist

# The signal of a net recurses through the logic in front of it
sys.setrecursionlimit(20000)


def fail(message):
    print(f"tmr_check: error: {message}", file=sys.stderr)
    sys.exit(1)


class Design:
    def __init__(self, path, cells, instances=None):
        self.path = path
        self.instances = netlist.instances(path) if instances is None else instances
        self.driver = {}
        for cell, name, pins in self.instances:
            if cell not in cells:
                raise netlist.NetlistError(f"{path}: cell {cell} of {name} is in no Liberty file given")
            for pin, net in pins.items():
                if pin in cells[cell].outputs and net:
                    if net in self.driver:
                        raise netlist.NetlistError(f"{path}: net {net} has two drivers, {self.driver[net][1]} and {name}")
                    self.driver[net] = (cell, name, pin, pins)
        self.cells = cells
        self.signals, self.gates, self.pending = {}, {}, set()
        self.flops = [(cell, name, pins) for cell, name, pins in self.instances if cells[cell].flip_flop]
        self.readers = defaultdict(list)
        for index, (cell, name, pins) in enumerate(self.instances):
            for pin, net in pins.items():
                if pin in cells[cell].inputs and net:
                    self.readers[net].append((index, pin))

    def loads(self, net):
        """The input pins that NET reaches, through any buffers, as (instance index, pin)."""
        found, nets, seen = [], [net], set()
        while nets:
            current = nets.pop()
            if current in seen:
                continue
            seen.add(current)
            for index, pin in self.readers.get(current, []):
                cell, _, pins = self.instances[index]
                copied = [output for output, source in self.cells[cell].copies.items() if source == pin and pins.get(output)]
                if copied:
                    nets += [pins[output] for output in copied]
                else:
                    found.append((index, pin))
        return found

    def source(self, net):
        """The net behind any chain of buffers that drives NET, or the constant of a tie cell."""
        seen = set()
        while net in self.driver:
            cell, name, pin, pins = self.driver[net]
            if self.cells[cell].functions.get(pin) in ("0", "1"):
                return f"1'b{self.cells[cell].functions[pin]}"
            copied = self.cells[cell].copies.get(pin)
            if copied is None or copied not in pins or net in seen:
                break
            seen.add(net)
            net = pins[copied]
        return net

    def signal(self, net):
        """What NET carries: a port, a constant, a flip-flop's output, or a gate of the kit on the signals of its
        inputs, so that a gate and its clone carry the same signal."""
        net = self.source(net)
        if net in self.signals:
            return self.signals[net]
        found = net
        if net in self.driver and net not in self.pending:
            cell, name, pin, pins = self.driver[net]
            if not self.cells[cell].flip_flop and pin in self.cells[cell].functions:
                self.pending.add(net)
                inputs = tuple((input_pin, self.signal(pins[input_pin])) for input_pin in sorted(self.cells[cell].inputs) if pins.get(input_pin))
                self.pending.discard(net)
                found = ("gate", self.gates.setdefault((cell, pin, inputs), len(self.gates)))
        self.signals[net] = found
        return found


def pin(path, name, pins, wanted):
    if not pins.get(wanted):
        raise netlist.NetlistError(f"{path}: flip-flop {name} has no net on {wanted}")
    return pins[wanted]


def groups(design):
    """The flip-flops of DESIGN by replica group: {key: [names]}."""
    by_output = {}
    for cell, name, pins in design.flops:
        by_output[pin(design.path, name, pins, "Q")] = (name, pins)
    keys = {}

    def key(name, pins, trail):
        if name in keys:
            return keys[name]
        if name in trail:
            raise netlist.NetlistError(f"{design.path}: flip-flops {', '.join(sorted(trail))} form a ring through their D pins")
        data = design.signal(pin(design.path, name, pins, "D"))
        reset = design.signal(pin(design.path, name, pins, "RESET_B"))
        if data in by_output:
            before_name, before_pins = by_output[data]
            found = ("after", key(before_name, before_pins, trail | {name}), reset)
        else:
            found = ("from", data, reset)
        keys[name] = found
        return found

    found = defaultdict(list)
    for cell, name, pins in design.flops:
        found[key(name, pins, frozenset())].append(name)
    return found


MAJORITY = [(a, b, c) for a in (False, True) for b in (False, True) for c in (False, True)]
CONE_LIMIT = 16


def voter(design, outputs):
    """The instances of the voter that reads the three nets OUTPUTS, or a reason why there is none."""
    known = {net: position for position, net in enumerate(outputs)}
    cone, waiting = [], {index for net in outputs for index, _ in design.loads(net)}
    grew = True
    while grew:
        grew = False
        for index in sorted(waiting):
            cell, name, pins = design.instances[index]
            sources = [design.source(pins[pin]) for pin in design.cells[cell].inputs if pins.get(pin)]
            if design.cells[cell].flip_flop or not all(net in known or net in ("1'b0", "1'b1") for net in sources):
                continue
            waiting.discard(index)
            cone.append(index)
            grew = True
            for pin in design.cells[cell].outputs:
                if pins.get(pin):
                    known[pins[pin]] = None
                    waiting |= {reader for reader, _ in design.loads(pins[pin])}
            if len(cone) > CONE_LIMIT:
                return None, f"the voter of {outputs[0]} would hold over {CONE_LIMIT} cells"

    # Evaluate every net of the cone for each of the eight replica values
    tables = defaultdict(list)
    for values in MAJORITY:
        value = {net: values[position] for net, position in known.items() if position is not None}
        value.update({"1'b0": False, "1'b1": True})
        for index in cone:
            cell, name, pins = design.instances[index]
            inputs = {pin: value[design.source(pins[pin])] for pin in design.cells[cell].inputs if pins.get(pin)}
            for pin, function in design.cells[cell].functions.items():
                if pins.get(pin):
                    value[pins[pin]] = netlist.evaluate(function, inputs)
                    tables[pins[pin]].append(value[pins[pin]])
    wanted = [(a and b) or (b and c) or (a and c) for a, b, c in MAJORITY]
    candidates = [net for net, table in tables.items() if table == wanted]
    if not candidates:
        return None, f"no net after the replicas of {outputs[0]} is their majority"

    # The voter is the fan-in of its majority net, and only the voter reads the replicas and its own nets
    drivers = {}
    for index in cone:
        cell, name, pins = design.instances[index]
        for pin in design.cells[cell].outputs:
            if pins.get(pin):
                drivers[pins[pin]] = index
    for vote in candidates:
        fan_in, nets = set(), [vote]
        while nets:
            net = nets.pop()
            if net in drivers and drivers[net] not in fan_in:
                fan_in.add(drivers[net])
                cell, _, pins = design.instances[drivers[net]]
                nets += [design.source(pins[pin]) for pin in design.cells[cell].inputs if pins.get(pin)]
        inside = {net for net, index in drivers.items() if index in fan_in and net != vote} | set(outputs)
        beside = sorted({design.instances[index][1] for net in inside for index, _ in design.loads(net) if index not in fan_in})
        if not beside:
            return sorted(fan_in), None
    return None, f"{beside[0]} reads a replica of {outputs[0]} or a net of its voter beside the vote"


def check_voting(design, replica_groups):
    """Voters of the groups of three, and what is wrong with the others' wiring, as ([cones], [problems])."""
    members = {name: key for key, names in replica_groups.items() for name in names}
    by_name = {name: pins for _, name, pins in design.flops}
    following = defaultdict(list)
    for key in replica_groups:
        if key[0] == "after":
            following[key[1]].append(key)
    cones, problems = [], []
    for key, names in sorted(replica_groups.items(), key=lambda item: sorted(item[1])):
        if len(names) != 3:
            continue
        outputs = [by_name[name]["Q"] for name in sorted(names)]
        if following[key]:
            # Each replica feeds the D pin of one replica of the next stage, a different one each
            fed = []
            for name, net in zip(sorted(names), outputs):
                loads = design.loads(net)
                targets = [design.instances[index][1] for index, pin in loads]
                if len(loads) != 1 or loads[0][1] != "D" or members.get(targets[0]) not in following[key]:
                    problems.append(f"{name} feeds {', '.join(sorted(targets)) or 'nothing'}, not the D pin of one replica of its next stage")
                fed += targets
            if len(set(fed)) != len(fed):
                problems.append(f"two replicas of {sorted(names)[0]}'s stage feed the same next replica")
            continue
        cone, problem = voter(design, outputs)
        if problem:
            problems.append(problem)
        else:
            cones.append(cone)
    return cones, problems


def main(arguments):
    libraries, plain_path, tripled_path = [], None, None
    index = 0
    while index < len(arguments):
        if arguments[index] in ("--plain", "--tripled") and index + 1 < len(arguments):
            if arguments[index] == "--plain":
                plain_path = arguments[index + 1]
            else:
                tripled_path = arguments[index + 1]
            index += 2
        elif arguments[index].startswith("--"):
            fail(f"unknown option {arguments[index]}")
        else:
            libraries.append(arguments[index])
            index += 1
    if not libraries or not plain_path or not tripled_path:
        fail("usage: tmr_check.py LIBERTY [LIBERTY ...] --plain NETLIST --tripled NETLIST")
    try:
        cells = {}
        for library in libraries:
            cells.update(netlist.liberty_cells(library))
        plain = Design(plain_path, cells)
        tripled = Design(tripled_path, cells)
        replica_groups = groups(tripled)
        cones, problems = check_voting(tripled, replica_groups)
    except netlist.NetlistError as error:
        fail(str(error))

    registers, replicas = len(plain.flops), len(tripled.flops)
    if registers == 0:
        fail(f"{plain_path} holds no flip-flop")
    print(f"tmr_check: {plain_path}: {registers} flip-flops")
    print(f"tmr_check: {tripled_path}: {replicas} flip-flops in {len(replica_groups)} groups")
    failures = 0
    if replicas != 3 * registers:
        print(f"tmr_check: FAIL: {replicas} flip-flops, where three for each of {registers} registers are {3 * registers}")
        failures += 1
    if len(replica_groups) != registers:
        print(f"tmr_check: FAIL: {len(replica_groups)} groups of replicas for {registers} registers")
        failures += 1
    for names in sorted(replica_groups.values()):
        if len(names) != 3:
            print(f"tmr_check: FAIL: a group of {len(names)} replicas: {' '.join(sorted(names))}")
            failures += 1
    for problem in problems:
        print(f"tmr_check: FAIL: {problem}")
        failures += 1
    if failures:
        sys.exit(1)
    print(f"tmr_check: pass: {len(replica_groups)} groups of three replicas, three for each register of the plain netlist, "
          f"{len(cones)} voters")


if __name__ == "__main__":
    main(sys.argv[1:])
