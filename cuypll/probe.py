"""Copies of a subcircuit with chosen device terminals moved off a net and brought out as ports."""

import re

MOSFET_TERMINALS = {"d": 1, "g": 2, "s": 3, "b": 4}
KIT_FET = re.compile(r"sky130_fd_pr__[np]fet\w*$", re.IGNORECASE)


class ProbeError(ValueError):
    """A device, terminal or net that the copy cannot be cut at."""


def logical_lines(text):
    """Lines with their '+' continuations joined, comments and blanks kept as they are."""
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines and not lines[-1].lstrip().startswith("*"):
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line)
    return lines


def split_comment(line):
    for marker in (";", " $ "):
        if marker in line:
            code, rest = line.split(marker, 1)
            return code, marker + rest
    return line, ""


def subckt_body(text, cell):
    """(ports, body lines) of one .subckt, which must be defined exactly once and closed."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.IGNORECASE)]
    if not starts:
        raise ProbeError(f"no .subckt {cell}")
    if len(starts) > 1:
        raise ProbeError(f".subckt {cell} is defined {len(starts)} times")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if re.match(r"\s*\.subckt\b", lines[end], re.IGNORECASE):
            break
        if re.match(r"\s*\.ends\b", lines[end], re.IGNORECASE):
            header = split_comment(lines[start])[0].split()[2:]
            ports = [word for word in header if "=" not in word]
            return ports, lines[start + 1:end]
    raise ProbeError(f".subckt {cell} has no .ends")


def node_index(words, terminal):
    """Position of a terminal among an element line's words: d, g, s or b of a kit MOSFET, or a node number."""
    if terminal in MOSFET_TERMINALS:
        if len(words) < 6 or not KIT_FET.match(words[5]):
            raise ProbeError(f"{words[0]} is not a kit MOSFET, so it has no terminal {terminal}")
        return MOSFET_TERMINALS[terminal]
    if not str(terminal).isdigit() or int(terminal) < 1:
        raise ProbeError(f"unknown terminal {terminal!r} on {words[0]}")
    index = int(terminal)
    if index >= len(words) - 1:
        raise ProbeError(f"{words[0]} has no node {index}")
    return index


def nets_of(body):
    """Every node name that an element line of the body names."""
    nets = set()
    for line in body:
        words = split_comment(line)[0].split()
        if words and not words[0].startswith(("*", ".")):
            nets.update(word.lower() for word in words[1:] if "=" not in word)
    return nets


def cut_copy(text, cell, name, cuts):
    """A copy of cell, renamed name, in which each cut (net, [(device, terminal), ...], new_net) moves those
    terminals from net to new_net. new_net and net are added to the ports in that order, net only once.

    Returns (subcircuit text, ports)."""
    ports, body = subckt_body(text, cell)
    body = list(body)
    lower_ports = [port.lower() for port in ports]
    added = []
    for net, terminals, new_net in cuts:
        if net.lower() in lower_ports:
            raise ProbeError(f"{net} is a port of {cell}; only inner nets are cut")
        if new_net.lower() in nets_of(body) or new_net.lower() in lower_ports + [port.lower() for port in added]:
            raise ProbeError(f"{new_net} is already a net of {cell}")
        if not terminals:
            raise ProbeError(f"the cut of {net} moves no terminal")
        for device, terminal in terminals:
            found = [index for index, line in enumerate(body)
                     if [word.lower() for word in split_comment(line)[0].split()[:1]] == [device.lower()]]
            if not found:
                raise ProbeError(f"no device {device} in {cell}")
            if len(found) > 1:
                raise ProbeError(f"device {device} appears {len(found)} times in {cell}")
            code, comment = split_comment(body[found[0]])
            words = code.split()
            index = node_index(words, terminal)
            if words[index].lower() != net.lower():
                raise ProbeError(f"{device} terminal {terminal} is on {words[index]}, not on {net}")
            words[index] = new_net
            body[found[0]] = " ".join(words) + (" " + comment if comment else "")
        added.append(new_net)
        if net.lower() not in [port.lower() for port in added]:
            added.append(net)
    ports = ports + added
    text = "\n".join([f".subckt {name} " + " ".join(ports), *body, ".ends"]) + "\n"
    return text, ports


def terminal_nets(text, cell, device):
    """{terminal: net} of one kit MOSFET of cell."""
    _, body = subckt_body(text, cell)
    for line in body:
        words = split_comment(line)[0].split()
        if words and words[0].lower() == device.lower():
            return {terminal: words[node_index(words, terminal)] for terminal in MOSFET_TERMINALS}
    raise ProbeError(f"no device {device} in {cell}")
