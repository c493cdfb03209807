#!/usr/bin/env python3
"""Copy of a subcircuit with a 0 V source in each block's ground return."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from open_loop import logical_lines, write_generated  # noqa: E402

# Kit devices are leaves of the PDK, not blocks, and have no subcircuit in the project.
KIT_DEVICE = re.compile(r"sg13_\w+|sg13g2_\w+|npn13g2\w*|pnpmpa|rsil|rppd|rhigh|cap_\w*cmim|rfcmim|[np]tap1|"
                        r"dp?antenna|diodev(dd|ss)_\w+|nmoscl_\d|schottky_nbl1|isolbox|bondpad|inductor\d?|cparasitic",
                        re.I)
TOKEN = re.compile(r"""(?:[^\s{'"]+|\{[^}]*\}|'[^']*'|"[^"]*")+""")


class ProbeError(Exception):
    pass


def split_comment(line):
    """Code and inline comment ($ or ; after white space) of one statement."""
    match = re.search(r"\s(\$|;)", line)
    return (line[:match.start()], line[match.start():]) if match else (line, "")


def tokens(code):
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", code))


def instance_parts(code):
    """(name, nodes, cell, parameters) of an X line."""
    words = [word for word in tokens(code) if word.lower() != "params:"]
    plain = [word for word in words if "=" not in word]
    if len(plain) < 2:
        raise ProbeError(f"cannot read the instance line: {code.strip()}")
    return plain[0], plain[1:-1], plain[-1], [word for word in words if "=" in word]


def subckt_ports(text, source):
    """{cell in lower case: (ports, source)} of every .subckt in a file."""
    found = {}
    for line in logical_lines(text):
        words = tokens(split_comment(line)[0])
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ProbeError(f"{source}: .subckt without a name")
            name = words[1].lower()
            if name in found:
                raise ProbeError(f"{source}: .subckt {words[1]} is defined twice")
            found[name] = ([word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"], source)
    return found


def library_files(source, folders):
    """The source first, then every .sp file of the folders."""
    if not source.is_file():
        raise ProbeError(f"{source} not found")
    for folder in folders:
        if not folder.is_dir():
            raise ProbeError(f"library folder {folder} not found")
    found = sorted({path for folder in folders for path in folder.glob("*.sp")})
    return [source, *(path for path in found if path.resolve() != source.resolve())]


def read_library(paths):
    """Port lists of the cells defined in the given files, each cell defined once."""
    cells = {}
    for path in paths:
        if not path.is_file():
            raise ProbeError(f"{path} not found")
        for name, (ports, source) in subckt_ports(path.read_text(), path).items():
            if name in cells:
                raise ProbeError(f".subckt {name} is defined in both {cells[name][1]} and {source}")
            cells[name] = (ports, source)
    return cells


def probe_grounds(text, subckt, cells, pin="vss", probed=None):
    """Return (body, probes): SUBCKT renamed, each block's PIN through its own 0 V source."""
    lines = logical_lines(text)
    probed = probed or f"{subckt}_currents"

    # find the subcircuit
    starts = [i for i, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(subckt)}\s", line, re.I)]
    if len(starts) != 1:
        raise ProbeError(f"expected one .subckt {subckt}, found {len(starts)}")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if re.match(r"\s*\.(ends|subckt)\b", lines[i], re.I)]
    if not ends or not re.match(r"\s*\.ends\b", lines[ends[0]], re.I):
        raise ProbeError(f".subckt {subckt} has no .ends before the next .subckt")
    end = ends[0]
    taken = {word.lower() for line in lines[start:end] for word in tokens(split_comment(line)[0])}

    # rewrite each block's ground pin
    body, probes = [], []
    for line in lines[start + 1:end]:
        code, comment = split_comment(line)
        if not code.strip() or code.lstrip()[0].lower() != "x":
            body.append(line)
            continue
        name, nodes, cell, parameters = instance_parts(code)
        if KIT_DEVICE.fullmatch(cell):
            body.append(line)
            continue
        if cell.lower() not in cells:
            raise ProbeError(f"{name}: no .subckt {cell} in the files read")
        ports, source = cells[cell.lower()]
        if len(nodes) != len(ports):
            raise ProbeError(f"{name} has {len(nodes)} nodes, but {cell} in {source} has {len(ports)} ports")
        if pin not in ports:
            body.append(line)
            continue
        index = ports.index(pin)
        node, source_name = f"{name}_{pin}", f"V{name}"
        if node.lower() in taken or source_name.lower() in taken:
            raise ProbeError(f"{name}: {node} or {source_name} is already used in {subckt}")
        net = nodes[index]
        nodes = nodes[:index] + [node] + nodes[index + 1:]
        body.append(" ".join([name, *nodes, cell, *parameters]) + comment)
        body.append(f"{source_name} {node} {net} 0")
        probes.append((name, cell, net))

    if not probes:
        raise ProbeError(f"no instance in {subckt} has a port {pin}")

    # rename the subcircuit
    header = lines[start].split()
    header[1] = probed
    return "\n".join([" ".join(header), *body, f".ends {probed}"]), probes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="file that holds the subcircuit")
    parser.add_argument("subckt")
    parser.add_argument("output")
    parser.add_argument("--library", type=Path, action="append", default=[],
                        help="folder whose .sp files define the cells instantiated (repeatable)")
    parser.add_argument("--pin", default="vss", help="ground port of the blocks")
    parser.add_argument("--name", help="name of the probed subcircuit (default SUBCKT_currents)")
    args = parser.parse_args(argv)
    target = Path(args.output)
    print(f"ground_probe: reading {args.source} and the cells in {', '.join(map(str, args.library)) or 'it'}")
    try:
        files = library_files(Path(args.source), args.library)
        body, probes = probe_grounds(files[0].read_text(), args.subckt, read_library(files), args.pin.lower(), args.name)
    except ProbeError as error:
        print(f"ground_probe: error: {error}", file=sys.stderr)
        return 1
    write_generated(target, f"{args.subckt} with a 0 V source in each block's {args.pin} return",
                    "benches/ground_probe.py", args.source, body)
    for name, cell, net in probes:
        print(f"ground_probe: V{name} between {name} ({cell}) and {net}")
    print(f"ground_probe: wrote {target} ({len(probes)} probes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
