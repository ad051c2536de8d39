#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path


class MergeError(Exception):
    pass


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_instance(words):
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    return nodes[:-1], nodes[-1], parameters


def transistor_key(nodes, model, parameters):
    """Devices of one key are the same device in parallel. Drain and source may be swapped, with
    their areas and perimeters."""
    if len(nodes) != 4:
        raise MergeError(f"{model} with {len(nodes)} terminals")
    drain, gate, source, body = nodes
    fixed = tuple(sorted((name, value) for name, value in parameters.items() if name not in ("ad", "as", "pd", "ps")))
    forward = (drain, parameters.get("ad"), parameters.get("pd"), source, parameters.get("as"), parameters.get("ps"))
    backward = (source, parameters.get("as"), parameters.get("ps"), drain, parameters.get("ad"), parameters.get("pd"))
    return (model, gate, body, fixed, min(forward, backward))


def merge(text):
    """The netlist with equal transistors in parallel as one device with m, and with every device
    whose terminals are all one net left out. Everything else passes unchanged."""
    out = []
    groups = {}
    order = []
    counts = {"devices": 0, "dropped": 0}
    for line in joined_lines(text):
        words = line.split()
        if not words or not words[0][0] in "Xx":
            out.append(line)
            continue
        nodes, model, parameters = split_instance(words)
        if "m" in parameters or "mult" in parameters:
            raise MergeError(f"{words[0]} already carries a multiplier")
        counts["devices"] += 1
        if len(set(nodes)) == 1:
            counts["dropped"] += 1
            continue
        if "fet" not in model:
            out.append(line)
            continue
        key = transistor_key(nodes, model, parameters)
        if key not in groups:
            groups[key] = [words, 0]
            order.append(key)
            out.append(key)
        groups[key][1] += 1

    text_out = []
    for item in out:
        if isinstance(item, tuple):
            words, count = groups[item]
            line = " ".join(words)
            if count > 1:
                # m multiplies the device, and mult scales the kit's mismatch to the merged area
                line += f" mult={count} m={count}"
            text_out.append(line)
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n", counts["devices"], counts["dropped"], len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description="an extracted netlist with equal parallel transistors merged")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        text, devices, dropped, kept = merge(arguments.netlist.read_text())
    except (OSError, MergeError, ValueError) as error:
        print(f"merge.py: {error}", file=sys.stderr)
        return 1
    if kept == 0:
        print(f"merge.py: {arguments.netlist} holds no transistor", file=sys.stderr)
        return 1
    header = (f"* written by layout/merge.py from {arguments.netlist}: {devices} devices, {dropped} with all "
              f"terminals on one net left out, {kept} transistors after merging\n")
    arguments.out.write_text(header + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
