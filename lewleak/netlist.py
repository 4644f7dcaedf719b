"""Edits of a bench's copy of the netlist."""

import re


def split_node(text, subckt, instance, node, new):
    """Move one port of one instance inside subckt from node to new.

    Used to break a loop: a probe then joins node and new.
    """
    pattern = re.compile(r"^\.subckt\s+%s\b.*?^\.ends" % re.escape(subckt), re.M | re.S | re.I)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError("subcircuit %s appears %d times" % (subckt, len(found)))
    body = found[0]
    lines = body.splitlines()
    hits = [k for k, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(hits) != 1:
        raise ValueError("instance %s appears %d times in %s" % (instance, len(hits), subckt))
    words = lines[hits[0]].split()
    ports = [k for k, word in enumerate(words[1:-1], 1) if word == node]
    if len(ports) != 1:
        raise ValueError("%s has %d ports on %s" % (instance, len(ports), node))
    words[ports[0]] = new
    lines[hits[0]] = " ".join(words)
    return text.replace(body, "\n".join(lines))
